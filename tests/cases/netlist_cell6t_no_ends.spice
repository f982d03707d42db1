** cell6t without its .ends line
.subckt cell6t BL BLB WL VDD VSS
*.PININFO BL:B BLB:B WL:I VDD:B VSS:B
XPU_L q qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
+ mult=1 m=1
XPD_L q qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ mult=1 m=1
XPU_R qb q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
+ mult=1 m=1
XPD_R qb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ mult=1 m=1
XPG_L BL WL q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ mult=1 m=1
XPG_R BLB WL qb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ mult=1 m=1
.end
