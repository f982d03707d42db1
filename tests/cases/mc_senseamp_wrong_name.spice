* The seven ports under another cell's name
.subckt strongarm BL BLB SAE OUT OUTB VDD VSS
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
.ends
