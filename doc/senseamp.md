# Sense amplifier

`senseamp` is a StrongARM latch that reads the bitline pair of a column. It is drawn from the
layout primitives of `doc/primitives.md`, signed off with `signoff run signoff/quire.toml`, and
measured on its extracted netlist by three decks that xschem netlists from testbench schematics.

## Design

While SAE is low, four reset pfets hold the latch nodes qa and qb and the input-pair drains da
and db at VDD, the tail device is off, and both outputs are low. When SAE rises, the tail nfet
pulls the common source tail down and the input pair discharges da and db at rates set by BL and
BLB. Once da or db has fallen by a threshold, the nfet latch pair conducts, qa and qb start to
fall, and the cross-coupled nfet and pfet pairs regenerate the small difference to the rails. An
inverter on each side buffers the latch node, so that the load never touches qa or qb. OUT rises
when BL is above BLB.

| Port | Direction | Use |
|---|---|---|
| BL, BLB | in | bitlines, gates of the input pair |
| SAE | in | sense enable, active high |
| OUT | out | high when BL was above BLB, inverter of qa |
| OUTB | out | high when BLB was above BL, inverter of qb |
| VDD, VSS | supply | 1.8 V nominal, and ground with the p-taps |

The sizing is in `quire/designs/senseamp.toml`. Every group gives its finger width and length and the
fingers of one device. The input pair is the ABBA primitive, so each side has two units of two
fingers.

| Group | Devices | Finger W/L (um) | Fingers per device | W per device (um) |
|---|---|---|---|---|
| input | MA1 MA2 on BL, MB1 MB2 on BLB, dummies MDL MDR | 3.0/0.3 | 2 per unit, 1 per dummy | 12 a side |
| tail | MT | 2.0/0.15 | 4 | 8 |
| latch_n | MNA MNB | 2.0/0.15 | 4 | 8 |
| latch_p | MPA MPB | 1.0/0.15 | 4 | 4 |
| reset | MRA MRB (qa, qb), MRC MRD (da, db) | 1.0/0.15 | 1 | 1 |
| inverter_n | MINA MINB | 1.0/0.15 | 2 | 2 |
| inverter_p | MIPA MIPB | 2.0/0.15 | 2 | 4 |

## Layout

![senseamp](senseamp/senseamp.png)

The two halves are mirror images about the vertical centre line. From the bottom, the cell holds
the VSS tap bar, the tail device, the ABBA input pair inside its closed p-tap guard ring, the nfet
latch pair, and then the pfet latch pair with the four reset pfets in one nwell under the VDD tap
bar. The output inverters sit at the two sides. Each half's latch nfet and latch pfet share one
poly gate plate, and the cross-coupling runs on met2. BL, BLB and SAE enter on met2 at the lower
edge, OUT and OUTB leave on met1 at the sides, and VDD and VSS are the met1 tap bars.

The bitlines float while the amplifier decides, so any difference between what BL and BLB couple
to becomes offset when SAE fires. Our first layout coupled BL more strongly than BLB to tail,
which falls to near ground at enable, because the dummy gates of the input row sat on tail beside
A's outer fingers. It also ran SAE across the input row over the B units. Its extracted netlist
had a nominal offset of +4.11 mV at tt_1v80. We then tied the input row's dummy gates to VSS
through the guard ring (their sources and drains stay on tail), routed SAE around the ring, and
moved the tail drops out beside the dummies. The nominal offset of the extracted cell fell to
−0.16 mV at tt_1v80 and −0.31 mV at tt_1v62. These were single runs of `saoffset` without
mismatch through `quire.senseamp.run_deck`, on the netlists that `signoff extract` wrote from the
layouts of commits 478edab and 2282acd.

| Coupling to the bitlines (aF) | BL | BLB |
|---|---|---|
| tail | 741.6 | 738.8 |
| SAE | 162.1 | 174.3 |
| own input drain (da for BL, db for BLB) | 817.2 | 822.1 |
| other input drain | 172.1 | 214.6 |
| VSS, static | 1484.8 | 1323.8 |

The table is read from the coupling capacitors of the extracted netlist that
`signoff extract signoff/quire.toml senseamp` wrote from the layout of commit 2282acd. The remaining
differences partly cancel one another, so the small nominal offset does not mean that every pair
is matched. `quire/designs/senseamp.toml` declares the guard ring and the dummy row, and
`quire check-structure` confirms both on the GDS.

## Sizing study

The offset is set by the nfet latch pair as much as by the input pair, so we sized the input
pair, both latch pairs and the tail together. We measured five candidates on the schematic. Each
changes only the finger widths of the input, tail and latch_n groups from the signed-off sizing.

| Candidate | input, tail, latch_n finger W (um) | σ tt_1v80 (mV) | \|mean\| + 3σ tt_1v80 (mV) | t_resolve ss_1v62 (ps) | kickback tt_1v80 (mV) | kickback_diff tt_1v80 (mV) |
|---|---|---|---|---|---|---|
| baseline | 1.5, 1.0, 1.0 | 11.4 | 34.6 | 249.7 | 470.0 | 17.2 |
| input x2 | 3.0, 1.0, 1.0 | 7.6 | 23.1 | 246.9 | 662.0 | 26.2 |
| latch_n x2 | 1.5, 1.0, 2.0 | 8.3 | 25.7 | 266.0 | 470.0 | 20.0 |
| input and latch_n x2 | 3.0, 1.0, 2.0 | 5.6 | 17.1 | 262.2 | 662.0 | 25.3 |
| signed-off | 3.0, 2.0, 2.0 | 6.2 | 19.1 | 216.7 | 661.7 | 23.9 |

Doubling the input pair alone or the nfet latch pair alone leaves the worst offset near 25 mV.
Doubling both brings it to 17 mV but slows the decision, and doubling the tail as well buys the
speed back at the same offset. The signed-off sizing measured σ = 5.8 mV and |mean| + 3σ = 17.8 mV
at tt_1v62. The cost is kickback. The 24 um of input gate drags a floating 20 fF bitline down by
about 660 mV in common mode when SAE fires, against 470 mV with half the input width. The
difference between the lines moves by 24 mV, and only after the decision has been taken.

Each offset figure is 40 mismatch samples with the ngspice seeds 1 to 40, the samples that signoff
draws. The study ran `python3 doc/senseamp/study.py --runs 40 --jobs 2` on the sources of commit
478edab, whose `saoffset` deck and sizing file it used unchanged.

## Benches

The three decks share one arrangement. VDD comes from `{vdd}`. The bitlines are floating nodes
with 20 fF each to ground, which stands in for the bitline until the extracted 8-row bitline of
the array exists. While a control line wl is high, ngspice switches charge BL to vcm + vin/2 and
BLB to vcm − vin/2, with vcm = VDD − 50 mV. The switches are ideal, so they add neither mismatch
nor charge injection, and they exist only in the benches. wl falls at 1.0 ns and leaves the
bitlines floating, as a word line would when it closes. SAE rises at 1.2 ns with a 50 ps edge. OUT
and OUTB each carry 5 fF.

| Bench | Input | Prints |
|---|---|---|
| `saoffset` | vin bisected over ±200 mV in 14 steps | `offset` in mV, signed, the vin at which the decision changes |
| `saresolve` | vin = 50 mV | `t_resolve` in ps, from SAE at VDD/2 to OUT − OUTB at 0.9 VDD |
| `sakick` | vin = 50 mV | `kickback`, the larger peak deviation of BL or BLB after SAE starts rising, and `kickback_diff`, that of BL − BLB, both in mV from the values at 1.2 ns |

`saoffset` decides each step by the sign of OUT − OUTB at the end of its transient, using
`alterparam`, `reset` and `tran` in one ngspice run, so that one mismatch sample is kept for the
whole search. A step that ends with |OUT − OUTB| below VDD/2 is undecided, and a search whose last
interval still touches −200 or +200 mV has ended at a bound. Either makes the deck exit 1 without
printing an offset, and signoff then counts the sample as failed and leaves the row unmeasured.
A source `vos` in series with the amplifier's BLB input is 0 V in the signed-off deck.

`quire/benches/generate.py` types out the three testbench schematics and the amplifier symbol that they
call. The symbol carries `spice_primitive=true`, so that xschem writes only the call of
`senseamp` and signoff or `quire.senseamp.run_deck` supplies the cell. `make netlists` netlists
the testbenches into `build/benches/` with the checks of the other xschem netlists, and refuses a
deck that brings its own models or cells or calls the amplifier other than once.

## Results after extraction

`.ci/run` on a fresh clone of commit 2282acd ran `signoff run signoff/quire.toml`, which measured
the extracted cell. Both binding rows are met.

| Row | Figure | Corner | Limit |
|---|---|---|---|
| `senseamp_offset` | mean ± 3σ from −15.21 to 18.54 mV | tt_1v80 | within ±30 mV |
| `senseamp_offset` | mean ± 3σ from −14.12 to 16.93 mV | tt_1v62 | within ±30 mV |
| `senseamp_resolve` | 244.38 ps | ss_1v62 | at most 300 ps |
| `senseamp_offset_sigma` | 5.17 mV | tt_1v62 | printed |
| `senseamp_kickback` | 665.64 mV, from 560.32 to 680.79 mV over the ten corners | tt_1v80 | printed |

`kickback_diff` lay between 20.5 and 22.7 mV at the ten corners of the same run. The cell is
215.43 um2 with 42.29 fF of extracted wiring, and drc, lvs and pex passed.

`quire mc senseamp --runs 40 --seed 0` draws the same samples as signoff. On the netlist that
`signoff extract` wrote from the same layout, each of its 40 samples at tt_1v80 and at tt_1v62
agreed with signoff's sample of the same number to 0.0005 mV, the rounding of our CSV. A second
draw, `quire mc senseamp --runs 40 --seed 7` at tt_1v62, gave a mean of −1.07 mV, σ = 5.23 mV and
|mean| + 3σ = 16.76 mV.

![Offset histogram at tt_1v62, seed 0](senseamp/offset_mc_tt_1v62_seed0.png)

## Second measurements

Signoff runs our three decks, so two figures are checked against a second measurement in the unit
tests, on the schematic netlist at tt_1v80. The results below are from the same measurements run
on commit efe3514.

| Figure | Second measurement | Result |
|---|---|---|
| `offset` | the same sample (seed 7) with `vos` = +10 mV | offset moved by 9.985 mV, against 10 ± 1 mV |
| `t_resolve` | the same crossings found by numpy, by linear interpolation, in the waveform that the deck writes | agree within 5 ps, the test's bound |

A source on the other input would move the offset the other way, and a factor of 2 in how the
deck applies vin would show as 5 or 20 mV. On the schematic the deck printed 151.380 ps and numpy
found 151.380 ps. We also compared the crossings once on the extracted netlist of the layout of
commit 2282acd at tt_1v80, where the deck printed 167.346 ps and numpy found the same value to
0.001 ps.

## Planted faults

| Fault | Patch | Rebuild | Meant to be caught by |
|---|---|---|---|
| `senseamp_input_narrow` | side A of the input pair (MA1 and MA2, all four fingers) 20% narrow, in the layout by a notch in the diffusion and in the schematic | `make gds netlists` | `spec:senseamp_offset` |
| `senseamp_guard_ring_removed` | the p-tap ring around the input pair left out, its place kept | `make check-structure` | "guard ring missing" |

The guard-ring fault is caught. The input-narrow fault is not caught by the balanced layout, and
`signoff/pending` lists it as a miss. On floating bitlines a narrow input side is weaker, but its
smaller gate capacitance is also kicked down less when SAE fires, and the two effects nearly cancel.
These runs show it.

| Run | Netlist | Offset or \|mean\| + 3σ |
|---|---|---|
| `saoffset`, seed 1, tt_1v80, bitlines floating | schematic, clean | −1.28 mV |
| the same | schematic, side A at 0.8 | −2.87 mV |
| the same with the bitlines held by their switches to the end | schematic, clean | −2.23 mV |
| the same with the bitlines held by their switches to the end | schematic, side A at 0.8 | +35.75 mV |
| `quire mc senseamp`, seed 0, tt_1v80 | extracted, fault patched on the balanced layout | \|mean\| + 3σ = 27.35 mV |
| `quire mc senseamp`, seed 0, tt_1v62 | extracted, fault patched on the balanced layout | \|mean\| + 3σ = 19.13 mV |

With driven bitlines the fault moves the offset by 38 mV, near the −33 mV that the design review
expected, but the offset row is measured on floating bitlines as a read leaves them. The first
layout, whose coupling imbalance already added about 4 mV, put the fault just past the limit
(31.55 mV at tt_1v80 in the CI run on commit 478edab). We did not undo the balancing to keep the
catch. The single runs used `quire.senseamp.run_deck` on the schematic netlist of commit 2282acd,
the held case with the deck's wl source set to VDD throughout, and the two `quire mc` runs used
the fault patch applied to a copy of the same sources, rebuilt and extracted.

## Open points

- Kickback is large, 665.64 mV in common mode at tt_1v80 on a floating 20 fF bitline in the CI
  run on commit 2282acd. The row is printed without a limit, and the array bench will show whether
  it disturbs the next access.
- The bitline is a lumped 20 fF without resistance until the extracted array bitline exists.
- `saresolve` measures the positive input only. The layout is mirror-symmetric, but the negative
  input has not been run.
- `saoffset` at a corner without mismatch can stop at its first step, where vin = 0 on a perfectly
  symmetric schematic leaves the latch undecided. The offset rows always run with mismatch.
