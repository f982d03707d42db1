** a testbench netlisted at top level: three elements, plus code and a control block
**.subckt tb
x1 bl blb sae out outb vdd 0 latch
V1 vdd 0 1.8
C1 bl 0 20f
**** begin user architecture code
Vextra sae 0 pulse(0 1.8 1n 50p 50p 1n 3n)
.control
set num_threads=1
tran 1p 2n
.endc
**** end user architecture code
**.ends

.subckt latch BL BLB SAE OUT OUTB VDD VSS
XM1 OUT BL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
.end
