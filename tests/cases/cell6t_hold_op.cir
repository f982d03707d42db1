* cell6t schematic netlist in hold at tt 1.8 V, started from q = 1
.lib {models} tt
.include {netlist}
X1 BL BLB WL VDD VSS cell6t
VDD VDD 0 1.8
VSS VSS 0 0
VWL WL 0 0
VBL BL 0 1.8
VBLB BLB 0 1.8
.nodeset v(x1.q)=1.8 v(x1.qb)=0
.control
set num_threads=1
op
print v(x1.q) v(x1.qb)
.endc
.end
