* Stand-in sense amplifier for the saoffset and saresolve decks, written by hand for tests/test_senseamp_bench.py.
* With SAE high, OUT - OUTB is fraction * V(SAE) * tanh(gain * (V(BL) - V(BLB) - trip)). The gain puts
* |OUT - OUTB| at VDD/2 a distance window either side of trip, since tanh(0.5493061443) is 0.5, so at full
* swing the outputs are undecided only inside that window.
.param trip=0 window=1e-9 fraction=1
.subckt senseamp BL BLB SAE OUT OUTB VDD VSS
Bout OUT VSS V = V(SAE) / 2 * (1 + fraction * tanh(0.5493061443 / window * (V(BL) - V(BLB) - trip)))
Boutb OUTB VSS V = V(SAE) / 2 * (1 - fraction * tanh(0.5493061443 / window * (V(BL) - V(BLB) - trip)))
.ends
