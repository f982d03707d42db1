* Hand-written 8T cell with source and drain swapped on both pass gates and on the read
* access device, and the read driver's middle net named n7
.subckt cell8t WBL WBLB WWL RWL RBL VDD VSS
XPU_L q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_L q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU_R qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_R qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG_L q WWL WBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XPG_R qb WWL WBLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XRD VSS qb n7 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRA n7 RWL RBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends cell8t
