* Typed by hand in the format of Magic's extraction of cell6t: devices numbered in
* layout order rather than by role, source and drain as the layout sees them, and
* wiring capacitors Cw between every pair of nets.
.subckt cell6t BL BLB WL VDD VSS
X0 VSS q qb VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.42 l=0.15
X1 qb WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.36
X2 VDD qb q VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 BL WL q VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.36
X4 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.42 l=0.15
X5 qb q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 BL VSS 0.5f
Cw1 BLB VSS 0.5f
Cw2 WL VSS 0.9f
Cw3 q VSS 0.25f
Cw4 qb VSS 0.3f
Cw5 q qb 0.3f
Cw6 VDD VSS 1f
.ends cell6t
