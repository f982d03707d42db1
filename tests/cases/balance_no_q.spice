* Typed by hand: balance_cell6t.spice with its storage net q (and its piece q__1) renamed a, so that it has no q.
.subckt cell6t BL BLB WL VDD VSS
X0 BLB WL qb VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 a qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 VSS a__1 qb VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 VDD a qb VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=0.15
X4 a WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 a qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
R0 a a__1 12.5
Cw0 BL VSS 0.5f
Cw1 BLB VSS 0.5f
Cw2 a VSS 0.5f
Cw3 qb VSS 0.2f
Cw4 a qb 0.1f
Cw5 WL a 0.05f
Cw6 a a__1 0.01f
.ends cell6t
