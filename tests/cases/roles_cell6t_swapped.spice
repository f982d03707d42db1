* Hand-written 6T cell with source and drain swapped on one device of each role
.subckt cell6t BL BLB WL VDD VSS
XPU_L VDD qb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_L VSS qb q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPU_R qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_R qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPG_L BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG_R qb WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cell6t
