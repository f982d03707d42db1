** an empty cell6t subcircuit
.subckt cell6t BL BLB WL VDD VSS
*.PININFO BL:B BLB:B WL:I VDD:B VSS:B
.ends
.end
