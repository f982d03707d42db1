# Sense-amp testbenches

The three testbenches measure the StrongARM sense amplifier `senseamp`. They share one arrangement,
and each one adds its own measurement in a `.control` block. `generate.py` types out the three
schematics and the amplifier symbol that they call, so we edit that script and run it again rather
than the `.sch` files. A unit test fails when a committed file differs from the script's output.

## Arrangement

VDD comes from `{vdd}`, which signoff or `quire.senseamp` sets for the corner. Each bitline is a
floating node with `cbl` (20 fF) to ground. While the control line `wl` is high, ideal switches
charge BL to vcm + vin/2 and BLB to vcm − vin/2, with vcm = vdd − 50 mV. We use ngspice switches
because they add neither mismatch nor charge injection. `wl` falls at 1.0 ns and leaves the
bitlines floating. SAE rises at 1.2 ns with a 50 ps edge and stays high to the end of the run at
2.4 ns. OUT and OUTB each carry 5 fF. The extracted 8-row bitline will replace `cbl` once the array
exists.

The amplifier symbol `senseamp.sym` carries `spice_primitive=true`, so xschem writes only the call
`X1 bl blb sae out outb vdd 0 senseamp` and never the subcircuit. signoff supplies the cell in its
runs, and `quire.senseamp.run_deck` supplies it outside them.

## Benches

| Bench | Parameters | Prints |
|---|---|---|
| `saoffset` | `vin`, `vos` (0), `cbl` | `offset` in mV, signed, the vin at which the decision changes |
| `saresolve` | `vin` (50 mV), `cbl` | `t_resolve` in ps, from SAE at vdd/2 to out − outb at 0.9 vdd |
| `sakick` | `vin` (50 mV), `cbl` | `kickback` and `kickback_diff` in mV |

`saoffset` bisects vin over ±200 mV in 14 steps with `alterparam`, `reset` and `tran`, and decides
each step by the sign of out − outb at the end of the run. The source VOS sits between the BLB
bitline and the amplifier's BLB pin, so a positive `vos` raises the offset by the same amount.
The deck quits with exit status 1 and prints no offset when a step ends with |out − outb| below
vdd/2, or when the search ends at either bound. signoff counts such a sample as a failed run, and
a row with a failed run is not measured.

`saresolve` also writes time, v(sae), v(out) and v(outb) to `saresolve_waveform.txt` in its run
folder. `sakick` reports `kickback`, the larger of the peak deviations of BL and BLB after SAE
starts rising, each taken from the line's value at 1.2 ns. `kickback_diff` is the peak deviation of
BL − BLB from its value at 1.2 ns.

## Building and running

`make netlists` netlists the three testbenches into `build/benches/` through
`quire.senseamp.netlist_benches`. It refuses a deck that holds a model, a library or a
subcircuit, calls the amplifier other than once with seven nodes, or prints none of its figures,
besides the checks of `quire.xschem.netlist`. `quire.senseamp.run_deck` runs one deck at a corner,
with the kit's mismatch section when a seed is given, and returns the printed figures.
