* Hand-written 6T cell with a port EN that no device reaches, only a wiring capacitor
.subckt cell6t BL BLB WL EN VDD VSS
XPU_L q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_L q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU_R qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_R qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG_L q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XPG_R qb WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
C0 EN VSS 0.1f
.ends cell6t
