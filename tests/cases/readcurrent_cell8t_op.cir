* readcurrent_cell8t.spice closed, qb held high, read port on: the RBL current by op
.include {header}
.include {netlist}
X1 WBL WBLB WWL RWL RBL VDD VSS cell8t
VDD VDD 0 {vdd}
VSS VSS 0 0
VWWL WWL 0 0
VWBL WBL 0 {vdd}
VWBLB WBLB 0 {vdd}
VRWL RWL 0 {vdd}
VRBL RBL 0 {vdd}
.nodeset v(x1.q)=0 v(x1.qb)={vdd}
.control
op
print i(vrbl) v(x1.q) v(x1.qb) v(x1.rmid)
quit
.endc
.end
