* Typed by hand: balance_cell6t.spice with its storage net qb renamed b, so that it has no qb.
.subckt cell6t BL BLB WL VDD VSS
X0 BLB WL b VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 q b VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 VSS q__1 b VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 VDD q b VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=0.15
X4 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 q b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
R0 q q__1 12.5
Cw0 BL VSS 0.5f
Cw1 BLB VSS 0.5f
Cw2 q VSS 0.5f
Cw3 b VSS 0.2f
Cw4 q b 0.1f
Cw5 WL q 0.05f
Cw6 q q__1 0.01f
.ends cell6t
