* Hand-written two-port cell: a 6T core with a second pair of pass gates on WL1, which the
* bench parks, a drain-only pfet on each storage net with its gate on WL0, and a dummy nfet
* with its gate on VSS
.subckt cell_two_ports BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
XPU_L s sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_L s sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPU_R sb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD_R sb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPG0_L BL0 WL0 s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XPG0_R sb WL0 BLB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XPG1_L s WL1 BL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XPG1_R BLB1 WL1 sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36
XCAP_L s WL0 s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCAP_R sb WL0 sb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XDUMMY BL0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cell_two_ports
