* Hand-written 6T cell with a split pull-down, a load capacitor and an off device on qb
.subckt cell6t BL BLB WL VDD VSS
XPU_L q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_L1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD_L2 VSS qb q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU_R qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_R qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPG_L q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG_R qb WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLOAD qb WL qb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOFF qb VSS BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cell6t
