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

A kickback-cancelling pair holds the floating bitlines up while SAE fires. MKA on BL and MKB on
BLB are nfets whose gate is the bitline and whose drain and source are both SAE. While SAE is low,
each holds an inversion layer under its gate. When SAE rises, the input pair's channels form under
gates that hang on the bitlines and draw charge off them, and at the same moment the cancelling
pair turns off and gives its channel charge back to the same lines. It has a third of the input
pair's gate area and so returns about a third of the charge. The section on the bitline range gives
the attempts that settled its size with the rest of the sizing.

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
| input | MA1 MA2 on BL, MB1 MB2 on BLB, dummies MDL MDR | 4.0/0.3 | 2 per unit, 1 per dummy | 16 a side |
| tail | MT | 2.0/0.15 | 4 | 8 |
| latch_n | MNA MNB | 4.0/0.15 | 4 | 16 |
| latch_p | MPA MPB | 1.0/0.15 | 4 | 4 |
| reset | MRA MRB (qa, qb), MRC MRD (da, db) | 1.0/0.15 | 1 | 1 |
| inverter_n | MINA MINB | 1.0/0.15 | 2 | 2 |
| inverter_p | MIPA MIPB | 2.0/0.15 | 2 | 4 |
| comp | MKA on BL, MKB on BLB | 1.33/0.3 | 4 | 5.32 |

## Layout

![senseamp](senseamp/senseamp.png)

The two halves are mirror images about the vertical centre line. From the bottom, the cell holds
the kickback-cancelling pair, the VSS tap bar, the tail device, the ABBA input pair inside its
closed p-tap guard ring, the nfet latch pair, and then the pfet latch pair with the four reset
pfets in one nwell under the VDD tap bar. The output inverters sit at the two sides. Each half's
latch nfet and latch pfet share one poly gate plate, and the cross-coupling runs on met2. BL, BLB
and SAE enter on met2 at the lower edge, OUT and OUTB leave on met1 at the sides, and VDD and VSS
are the met1 tap bars.

MKA sits under the BL wire and MKB, its mirror image, under the BLB wire, so that each gate strap
rises to its own bitline through one via stack and neither bitline crosses the other's device. All
their source and drain strips join one met1 track that meets SAE on the axis. The VSS tap bar above
them is their substrate tap, and one n-implant covers both, since at the widest sizings we tried
the two generated implants came closer than their spacing rule.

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

The cancelling pair and the wider input and latch devices of the bitline-range work moved it
again, to +1.16 mV on a 5 fF line and +1.50 mV on 160 fF at tt_1v80, and +0.77 and +1.31 mV at
tt_1v62. These are
`signoff sim signoff/quire.toml saoffset --corner C --samples 0 --at cbl=5f,160f` on the extracted
layout of commit 61cda6f. BLB couples 58 aF more than BL to the other input drain and 12 aF more
to SAE, and we have not yet balanced these.

| Coupling to the bitlines (aF) | BL | BLB |
|---|---|---|
| tail | 872.1 | 868.8 |
| SAE, the cancelling pair's wiring included | 650.0 | 662.1 |
| own input drain (da for BL, db for BLB) | 918.5 | 923.5 |
| other input drain | 186.1 | 244.3 |
| VSS, static | 2218.2 | 2056.0 |
| the other bitline | 499.0 | 499.0 |

The table is read from the coupling capacitors of the extracted netlist that
`signoff extract signoff/quire.toml senseamp` wrote from the layout of commit 61cda6f. The layout
of commit 2282acd, before the cancelling pair and the wider input pair, coupled each line to tail
by about 740 aF and to SAE by 162.1 and 174.3 aF. The remaining differences partly cancel one
another, so the small nominal offset does not mean that every pair is matched.
`quire/designs/senseamp.toml` declares the guard ring and the dummy row, and `quire check-structure`
confirms both on the GDS.

## Bitline range

The amplifier serves columns of 8 to 128 rows, whose bitlines carry about 5 fF to 160 fF. The
bitlines float while it decides, so the load sets how far the input pair's channel charge drags
them down when SAE fires. On the layout of commit 9b54748, before this section's changes,
`signoff sim signoff/quire.toml BENCH --at cbl=5f,20f,160f` on the extracted cell gave these
figures.

| Figure | 5 fF | 20 fF | 160 fF | Limit |
|---|---|---|---|---|
| t_resolve, ss_1v62 | 359.7 ps | 244.4 ps | 225.6 ps | at most 300 ps |
| offset \|mean\| + 3σ, tt_1v80, signoff's 40 samples | 15.3 mV | 18.5 mV | 28.3 mV | at most 30 mV |
| kickback, tt_1v80 | 920 mV | 666 mV | 188 mV | printed |

A light line is kicked down furthest, by up to 920 mV, and the input pair loses most of its gate
drive just when it has to discharge da and db, so the decision is slowest there. A heavy line hardly
moves, and the offset is worst there. On a light line an input device with the lower threshold
draws more channel charge and pulls its own line down further, which undoes part of its advantage,
and a heavy line takes that self-correction away. Each deck therefore defaults to the end that is
worst for its row, 160 fF for `saoffset` and 5 fF for `saresolve` and `sakick`, and the rows
`senseamp_offset_light` and `senseamp_resolve_heavy` of our own configuration hold the other end
to the same limits.

### Attempts

We set ourselves targets tighter than the rows' limits, leaving room for the extracted array
bitline and for a different draw. Over 5 to 160 fF, 200 samples on seeds that signoff does not use
should give \|mean\| + 3σ of at most 25 mV at tt_1v80 and tt_1v62, and `t_resolve` at ss_1v62
should be at most 270 ps for both signs.

We measured each attempt with `doc/senseamp/study.py` on the schematic netlist of its sizing, on a
seed of its own, and took signoff's draw only on the last. The table comes from
`python3 doc/senseamp/study.py 4 --runs 200 --jobs 7` and
`python3 doc/senseamp/study.py 1 2 3 --runs 200 --jobs 7 --corners tt_1v80 --loads 160f` on the
sources of commit 61cda6f. The study writes every device of several
fingers as one device per finger, as Magic extracts it, because the kit's threshold mismatch has
terms in 1/W and 1/(W L) of each device besides the area term. A latch nfet of six 2 um fingers
therefore varies about 27% more on the extracted netlist than the schematic's one device of 12 um
says. We found this when attempt 3, which met the targets on the schematic as first written, gave
\|mean\| + 3σ of 23.00 mV at 5 fF and 23.88 mV at 10 fF at tt_1v62 after extraction. Those were
`quire mc senseamp --seed 14 --runs 200 --corner tt_1v62 --cbl 5f`, and `10f`, with `--netlist`
naming a copy of the netlist that `signoff extract` wrote from its layout, drawn by the code of
commit 61cda6f with attempt 3's sizing. The table gives the
attempts as the study now measures them, 200 samples each.

| Attempt | Change from the sizing before | Seed | \|mean\| + 3σ, tt_1v80, 160 fF (mV) | t_resolve ss_1v62, 5 fF and 160 fF (ps) | kickback tt_1v80, 5 fF (mV) |
|---|---|---|---|---|---|
| 1 | cancelling pair, 1.0/0.3 um, 4 fingers | 11 | 29.3 | 205.8, 202.0 | 557.5 |
| 2 | attempt 1 with latch_n at 6 fingers of 2.0 um | 12 | 23.9 | 224.3, 218.5 | 557.4 |
| 3 | attempt 2 with input fingers of 4.0 um and the pair at 1.33 um | 13 | 22.5 | 219.9, 219.7 | 581.0 |
| 4 | attempt 3 with latch_n at 4 fingers of 4.0 um | 15 | 18.3 | 231.5, 230.5 | 581.0 |

The cancelling pair alone fixes the light line. It makes the decision nearly independent of the
load, but it leaves the heavy-line offset at 29.3 mV, and that offset comes mostly from the nfet
latch pair. In a scratch run on the schematic of attempt 1 at 160 fF, a 10 mV gate offset on one
latch nfet moved the offset by 11.9 mV, against 9.6 mV for the same on one input side, and each
latch nfet has a third of the area of one input side. Attempts 2 to 4 therefore spend the time that
the pair saves on the latch pair. Attempts 2 and 3 meet the target at the worst point by 1.1 and
2.5 mV, and attempt 3's extracted draws above left 1.1 mV at 10 fF on tt_1v62. Attempt 4 draws the
latch nfets as four wide fingers, which the kit's mismatch terms favour, and leaves 4 mV or more
everywhere. We chose attempt 4, and its extracted layout is signed off in the section on results.

### The chosen sizing over the range

These draws used `quire mc senseamp --seed 16 --runs 200 --corner C --cbl LOAD` with `--netlist`
naming a copy of the `build/extracted/senseamp.spice` that `signoff extract` wrote from the layout of
commit 61cda6f. Seed 16 gives ngspice seeds 1600001 to 1600200, none of which signoff draws. No
sample failed.

| cbl | tt_1v62 mean (mV) | tt_1v62 σ (mV) | tt_1v62 \|mean\| + 3σ (mV) | tt_1v80 \|mean\| + 3σ (mV) | t_resolve ss_1v62, +50 mV and −50 mV (ps) |
|---|---|---|---|---|---|
| 5 fF | 0.21 | 5.43 | 16.49 | 17.84 | 249.32, 248.00 |
| 10 fF | 0.30 | 5.58 | 17.06 | not run | 248.64, 247.12 |
| 20 fF | 0.41 | 5.82 | 17.87 | not run | 247.98, 246.20 |
| 50 fF | 0.54 | 6.18 | 19.06 | not run | 247.67, 245.59 |
| 100 fF | 0.59 | 6.40 | 19.79 | not run | 247.88, 245.69 |
| 160 fF | 0.60 | 6.51 | 20.14 | 20.80 | 248.14, 245.91 |

Every point meets the targets. We ran tt_1v80 at the two ends only. The worst figures are
20.80 mV at tt_1v80 on 160 fF and 249.32 ps at ss_1v62 on 5 fF. The offset spread grows slowly
with the load, as the light line's self-correction fades, and the resolve time hardly moves, since
the cancelling pair takes most of the kickback away. `t_resolve` comes from `signoff sim signoff/quire.toml saresolve --corner ss_1v62 --at
cbl=5f,10f,20f,50f,100f,160f` on the same layout. `doc/senseamp/load.py` collects the figures into
`doc/senseamp/load.csv` and draws the plot below from it.

![Offset and resolve time against bitline load](senseamp/load.png)

## First sizing study

We chose the first sizing with each bitline floating on 20 fF, before the amplifier had to serve the
whole bitline range. The offset is set by the nfet latch pair as much as by the input pair, so we
sized the input pair, both latch pairs and the tail together. We measured five candidates on the
schematic. Each changes only the finger widths of the input, tail and latch_n groups from the sizing
signed off then.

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
draws, so this first choice was made on signoff's own draw. The study ran
`python3 doc/senseamp/study.py --runs 40 --jobs 2` on the sources of commit 478edab, whose
`saoffset` deck and sizing file it used unchanged. The script has since been rewritten for the
attempts above.

## Benches

The three decks share one arrangement. VDD comes from `{vdd}`. The bitlines are floating nodes with
`cbl` each to ground. While a control line wl is high, ngspice switches charge BL to vcm + vin/2 and
BLB to vcm − vin/2, with vcm = VDD − 50 mV. The switches are ideal, so they add neither mismatch
nor charge injection, and they exist only in the benches. wl falls at 1.0 ns and leaves the
bitlines floating, as a word line would when it closes. SAE rises at 1.2 ns with a 50 ps edge. OUT
and OUTB each carry 5 fF.

SAE comes from an ideal source, and the offset, resolve and kickback figures on this page are all
for that source and its edge, on an amplifier that starts reset with SAE low. SAE is a heavy input,
since the tail, the four reset pfets and the cancelling pair's channels all hang on it, so a slower
edge lengthens t_resolve and changes the offset. A report with the kit's standard cells driving SAE,
which we have not run ourselves, found that a `sky130_fd_sc_hd__buf_16` on each amplifier meets the
resolve row at ss_1v62 on 5 fF, while a `sky130_fd_sc_hd__buf_8` on each fails it, and so does one
`buf_16` shared by the array's eight columns.

| Bench | cbl | Input | Prints |
|---|---|---|---|
| `saoffset` | 160 fF | vin bisected over ±200 mV in 14 steps | `offset` in mV, signed, the vin at which the decision changes |
| `saresolve` | 5 fF | vin = +50 mV, then −50 mV | `t_resolve` in ps once for each sign, from SAE at VDD/2 to the winning output minus the other at 0.9 VDD |
| `sakick` | 5 fF | vin = 50 mV | `kickback`, the larger peak deviation of BL or BLB after SAE starts rising, and `kickback_diff`, that of BL − BLB, both in mV from the values at 1.2 ns |

`saresolve` runs both signs in one ngspice run. For +50 mV, OUT must end high and OUTB low, and for
−50 mV the other way round. A wrong-way decision or one that never reaches 0.9 VDD makes the deck
exit 1 without timing it, so signoff counts the run as failed. signoff judges both printed values
against the row, and `quire.senseamp.run_deck` reports the larger as `t_resolve`.

`saoffset` decides each step by the sign of OUT − OUTB at the end of its transient, using
`alterparam`, `reset` and `tran` in one ngspice run, so that one mismatch sample is kept for the
whole search. A step that ends with |OUT − OUTB| below VDD/2 is undecided. The deck then runs
vin once more one final step (24.4 uV) below and once above it. If those two decide each way, the
trip point lies within that step of the undecided vin, and the search ends there. Any other
undecided step, or a search whose last interval still touches −200 or +200 mV, makes the deck exit
1 without printing an offset, and signoff then counts the sample as failed and leaves the row
unmeasured. A source `vos` in series with the amplifier's BLB input is 0 V in the signed-off deck.

An undecided step is the latch's metastability. A bisection converges onto the trip point, and the
time the latch needs to decide grows by a fixed amount for every tenfold step closer to it, about
90 ps a decade on a 5 fF line. We found this on two cases with the deck as it stood before. The
symmetric schematic of commit 77f3f49 without mismatch at tt_1v80 stayed undecided at its first step, vin = 0, on
5 fF, because ngspice's rounding put the trip point only 2e-14 V away. Signoff's mismatch sample 5
at tt_1v62 on 5 fF, on the extracted layout of commit 9b54748, stayed undecided at −1.3671875 mV,
27.5 nV from its trip point at −1.367215 mV, with the outputs 0.61 V apart when the transient
ended. One resolution step either side, it decided 761 and 728 ps after enable, well inside the
1175 ps that the deck leaves. BL − BLB equals vin from before SAE rises, so the input timing is not
the cause, and a longer transient would only narrow the undecided band, not remove it. With the
probes, the first case gives 0.0000 mV and the second −1.367 mV. These runs used
`quire.senseamp.run_deck` and a bisection of the trip point to 10 nV on a 6 ns transient.

`quire/benches/generate.py` types out the three testbench schematics and the amplifier symbol that they
call. The symbol carries `spice_primitive=true`, so that xschem writes only the call of
`senseamp` and signoff or `quire.senseamp.run_deck` supplies the cell. `make netlists` netlists
the testbenches into `build/benches/` with the checks of the other xschem netlists, and refuses a
deck that brings its own models or cells or calls the amplifier other than once.

## Results after extraction

`signoff run signoff/quire.toml` on the sources of commit 61cda6f measured the extracted cell. The
specification's rows and our own rows at the other end of the bitline range are met.

| Row | cbl | Figure | Corner | Limit |
|---|---|---|---|---|
| `senseamp_offset` | 160 fF | mean ± 3σ from −11.70 to 15.03 mV | tt_1v80 | within ±30 mV |
| `senseamp_offset` | 160 fF | mean ± 3σ from −11.61 to 14.52 mV | tt_1v62 | within ±30 mV |
| `senseamp_offset_light` | 5 fF | mean ± 3σ from −10.42 to 12.17 mV | tt_1v80 | within ±30 mV |
| `senseamp_offset_light` | 5 fF | mean ± 3σ from −10.19 to 11.16 mV | tt_1v62 | within ±30 mV |
| `senseamp_resolve` | 5 fF | 249.32 ps (+50 mV) and 248.00 ps (−50 mV) | ss_1v62 | at most 300 ps |
| `senseamp_resolve_heavy` | 160 fF | 248.14 ps and 245.91 ps | ss_1v62 | at most 300 ps |
| `senseamp_offset_sigma` | 160 fF | 4.35 mV | tt_1v62 | printed |
| `senseamp_kickback` | 5 fF | 565.94 mV, from 476.08 to 578.03 mV over the ten corners | tt_1v80 | printed |

`kickback_diff` lay between 20.8 and 26.4 mV at the ten corners of the same run. The cell is
286.21 um2 with 49.23 fF of extracted wiring, and drc, lvs and pex passed.

Signoff's 40 samples at 160 fF and tt_1v80 have σ = 4.46 mV, less than the 6.67 mV of our
200-sample draw on seed 16 in the section on the bitline range. Forty samples estimate σ only to
about 11%, so we hold our own target to the larger draw.

`quire mc senseamp --runs 40 --seed 0` draws the same samples as signoff. On the extracted layout
of commit 61cda6f, each of its 40 samples at tt_1v62 agreed with the sample of the same number in
the signoff run above to 0.0005 mV, the rounding of our CSV. The histogram below is its `--plot`
output.

![Offset histogram at tt_1v62, seed 0](senseamp/offset_mc_tt_1v62_seed0.png)

## Second measurements

Signoff runs our three decks, so each kind of figure is checked against a second measurement in the
unit tests, on the schematic netlist at tt_1v80.

| Figure | Second measurement | Result |
|---|---|---|
| `offset` | the same sample (seed 7) with `vos` = +10 mV | offset moved by 9.985 mV on commit efe3514, against 10 ± 1 mV |
| `t_resolve` | the same crossings found by numpy, by linear interpolation, in the waveform that the deck writes for each sign | agree within 5 ps, the test's bound |
| `kickback` | charge sharing by hand, (Cin − Ccomp)(V_BL − Vt)/(cbl + Cin), with Cin and Ccomp the gate capacitance of one input side and of one cancelling device from the kit's oxide thickness, and Vt the kit's threshold of one input finger | 147.1 mV simulated against 149.0 mV by hand at 160 fF, seed 7, within the test's 35% |

A source on the other input would move the offset the other way, and a factor of 2 in how the
deck applies vin would show as 5 or 20 mV. On the schematic of commit efe3514 the deck printed
151.380 ps and numpy found 151.380 ps. We also compared the crossings once on the extracted netlist
of the layout of commit 2282acd at tt_1v80, where the deck printed 167.346 ps and numpy found the
same value to 0.001 ps. The hand estimate of the kickback uses Cin = 39.96 fF, Ccomp = 13.29 fF
and Vt = 0.658 V, the value that ngspice gives for one input finger at tt_1v80 with its source at
ground. On 5 fF the estimate reads 662.7 mV against 580.7 mV simulated, because the falling line
itself shrinks the charge that the input pair draws. These kickback figures are from the test's
own calculation on the sizing of commit 61cda6f.

## Planted faults

| Fault | Patch | Rebuild | Meant to be caught by |
|---|---|---|---|
| `senseamp_input_narrow` | side A of the input pair (MA1 and MA2, all four fingers) 20% narrow, in the layout by a notch in the diffusion and in the schematic | `make gds netlists` | `spec:senseamp_offset` |
| `senseamp_guard_ring_removed` | the p-tap ring around the input pair left out, its place kept | `make check-structure` | "guard ring missing" |

Both faults are caught in the faults check of the signoff run on the sources of commit 61cda6f.
With the input-narrow patch, `spec:senseamp_offset` at 160 fF measured mean ± 3σ from 23.70 to
63.24 mV at tt_1v80, against ±30 mV.

On a light line the input-narrow fault is hidden, and that is why `saoffset` now runs on 160 fF. A
narrow input side is weaker, but its smaller gate capacitance is also kicked down less when SAE
fires, and on a floating 20 fF line the two effects nearly cancel. These runs, on the layout of
commit 2282acd before the cancelling pair, show it.

| Run | Netlist | Offset or \|mean\| + 3σ |
|---|---|---|
| `saoffset`, seed 1, tt_1v80, bitlines floating on 20 fF | schematic, clean | −1.28 mV |
| the same | schematic, side A at 0.8 | −2.87 mV |
| the same with the bitlines held by their switches to the end | schematic, clean | −2.23 mV |
| the same with the bitlines held by their switches to the end | schematic, side A at 0.8 | +35.75 mV |
| `quire mc senseamp`, seed 0, tt_1v80, 20 fF | extracted, fault patched on the balanced layout | \|mean\| + 3σ = 27.35 mV |
| `quire mc senseamp`, seed 0, tt_1v62, 20 fF | extracted, fault patched on the balanced layout | \|mean\| + 3σ = 19.13 mV |
| `signoff sim` on commit 9b54748, tt_1v80, 160 fF | extracted, fault patched | \|mean\| + 3σ = 76.5 mV |

With driven bitlines the fault moves the offset by 38 mV, and a 160 fF line behaves almost as a
driven one. The single runs used `quire.senseamp.run_deck` on the schematic netlist of commit
2282acd, the held case with the deck's wl source set to VDD throughout, and the two `quire mc` runs
used the fault patch applied to a copy of the same sources, rebuilt and extracted.

## Open points

- The extracted cell has a nominal offset of about +1.5 mV at 160 fF, which the wiring of the
  latch and of the cancelling pair leaves unbalanced. We have not yet traced it to one pair of
  couplings.
- The bitline is a lumped capacitance without resistance until the extracted array bitline exists.
  That bitline will be one more point inside the 5 fF to 160 fF range.
- Kickback on a 5 fF line is still 565.94 mV in common mode at tt_1v80. The row is printed
  without a limit, and the array bench will show whether it disturbs the next access.
