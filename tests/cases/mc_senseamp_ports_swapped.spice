* BL and BLB in the wrong order, which would flip the sign of every offset
.subckt senseamp BLB BL SAE OUT OUTB VDD VSS
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
.ends
