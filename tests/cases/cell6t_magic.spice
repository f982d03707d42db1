* Hand-written netlist in the style of Magic's extraction of the 6T cell: ports in
* another order, upper-case storage nets, gates split over continuation lines, a
* parasitic resistor piece Q__1 on the gate side and coupling capacitors.
.subckt cell6t VDD VSS WL BL BLB
X0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 VSS Q__1 QB VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=840000u l=150000u
X2 Q
+ QB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
* the pull-up of qb
X3 VDD Q__1 QB VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=0.15
X4 BL WL Q VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 QB WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
R0 Q Q__1 1.2
C0 Q VSS 0.123f
C1 QB VSS 0.118f
C2 Q QB 0.05f
C3 WL Q 0.02f
.ends
