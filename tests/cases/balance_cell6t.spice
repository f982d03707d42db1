* Typed by hand in the format of Magic's extraction of cell6t, for quire.balance: the sizing of
* designs/cell6t.toml, the gate of the pull-down of qb on a piece q__1 of q behind a resistor,
* and more wiring on q (0.65 fF) than on qb (0.3 fF).
.subckt cell6t BL BLB WL VDD VSS
X0 BLB WL qb VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 q qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 VSS q__1 qb VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 VDD q qb VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=0.15
X4 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
R0 q q__1 12.5
Cw0 BL VSS 0.5f
Cw1 BLB VSS 0.5f
Cw2 q VSS 0.5f
Cw3 qb VSS 0.2f
Cw4 q qb 0.1f
Cw5 WL q 0.05f
Cw6 q q__1 0.01f
.ends cell6t
