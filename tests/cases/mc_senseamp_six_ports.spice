* OUTB left out of the port list
.subckt senseamp BL BLB SAE OUT VDD VSS
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
.ends
