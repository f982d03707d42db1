* Typed by hand in the format of Magic's extraction, for the 8T cell of cell8t_schematic.spice:
* devices numbered in layout order, source and drain as the layout sees them, the read stack's
* middle net unnamed, a resistor piece of qb, and wiring capacitors between nets.
.subckt cell8t WBL WBLB WWL RWL RBL VDD VSS
X0 WBLB WWL qb VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.36
X1 VSS qb q VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X2 qb q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 q WWL WBL VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.36
X4 qb q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 VDD qb q VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 VSS qb__1 a_612_n94# VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=0.71 w=0.84 l=0.15
X7 a_612_n94# RWL RBL VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=0.71 as=0.2436 ps=2.26 w=0.84 l=0.15
R0 qb qb__1 3.4
Cw0 WBL VSS 2.86e-16
Cw1 WBLB VSS 2.84e-16
Cw2 RBL VSS 3.1e-16
Cw3 WWL VSS 8.8e-16
Cw4 RWL VSS 7.9e-16
Cw5 VDD VSS 1.2e-15
Cw6 q VSS 2.5e-16
Cw7 qb VSS 2.7e-16
Cw8 q qb 1.08e-16
Cw9 RWL a_612_n94# 2.1e-17
Cw10 RBL RWL 4.4e-17
.ends cell8t
