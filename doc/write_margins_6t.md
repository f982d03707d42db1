# 6T write margins, ratios and their cross-checks

This note covers the write figures of `cell6t`, the cell and pull-up ratios that the `snm6t`
bench reads from the netlist, and how we checked each figure that signoff takes as printed.

## Design

The cell is the first signed-off sizing, PD 0.84/0.15 um, PG 0.42/0.15 um and PU 0.42/0.15 um,
as drawn before the compact layout. The compact cell of `doc/layout_6t.md` took PD 0.42/0.15 um and
PG 0.42/0.36 um, and the figures below are those of the first sizing at the runs they name. A write has to pull the stored 1 down through PG against PU, so the write
figures depend on PG against PU, where the read figures depend on PD against PG.

## Write butterflies and write SNM

The `snm6t` bench keeps the loop opened at q and qb, as for hold and read, and sweeps q_gate and
qb_gate together from 0 to VDD in 1 mV steps. The two writes follow hold and read in the same
ngspice run of each corner.

| Sweep | WL | BL | BLB | Old state |
|---|---|---|---|---|
| hold | 0 | VDD | VDD | either |
| read | VDD | VDD | VDD | either |
| write 0 | VDD | 0 | VDD | q = 1 |
| write 1 | VDD | VDD | 0 | q = 0 |

In a write, the half on the grounded bitline can no longer hold its node high, so one lobe of the
butterfly shrinks or vanishes. We rotate both curves by 45 degrees, as for the read squares, and
look only at the half of the u axis where the old state's lobe stood (u > 0 for q = 1) and only
where both curves have data. Over that half we take the smallest gap between the two curves. When
the old lobe is gone, the gap is the side of the square that fits between the curves there, and
the margin is positive. When the cell stays bistable, the margin is minus the side of the lobe
that is left. `write_snm` is the lesser of writing 0 and writing 1, in mV.

The smallest gap often lies on the diagonal u = 0, where the half ends. At tt, ss, ff and sf the
square's lower left corner sits on q = qb, so there the figure is the gap at the cut. At fs, the
worst process for writing, the smallest gap lies inside the half, for example at q = 0.256 V,
qb = 0.022 V for writing 0 at fs_1v62. We still take the margin over that half only. A reader who
compares these figures with a write SNM taken over the whole u axis should expect ours to be larger
at the corners where the square touches the diagonal.

## Write trip

The trip is measured on a second, closed copy of the cell in the same deck, with nodes of its own.
WL and BLB are held at VDD, a `.nodeset` starts the cell at q = 1, and BL is swept down from VDD to
0 in 1 mV steps. `write_trip` is the BL voltage at which q − qb first changes sign, interpolated
between the two steps around it. A higher trip means an easier write. The bench fails if the cell
does not hold q = 1 at BL = VDD, or if q never falls through qb.

## Cell and pull-up ratios

The bench reads the devices of the netlist it measures (extracted in signoff) and gives each its
role by connection, with source and drain taken either way round.

| Role | Type | Gate | Channel |
|---|---|---|---|
| PD | nfet | the other storage node | storage node to VSS |
| PU | pfet | the other storage node | storage node to VDD |
| PG | nfet | WL | storage node to a bitline |

Parallel fingers of one role on one node are merged by adding their widths. A device with drain
and source on one net is a load capacitor, and one with its gate on a rail is off, so neither
takes a role. Each role must be found once on q and once on qb, or
the bench fails. `cell_ratio` is PD W/L over PG W/L on the weaker side, and `pullup_ratio` is PU
W/L over PG W/L on the stronger side, so that an unbalanced cell is reported by its worse side.

## Results

The table comes from `quire snm cell6t --corners tt,ss,ff,sf,fs --vdd 1.62,1.8 --netlist extracted
--csv FILE` on commit 6cace3c, with the netlist that `make pex` (`signoff extract`) wrote from the
layout of that commit. `signoff run signoff/quire.toml` on the same commit printed the same worst
figures and the same ranges for both write rows.
The two writes are equal to 0.1 mV at every corner, as the cell is symmetric.

| Corner | Write SNM (mV) | Write trip (mV) | Cell ratio | Pull-up ratio |
|---|---|---|---|---|
| tt_1v62 | 629.9 | 536.6 | 2.000 | 1.000 |
| tt_1v80 | 679.8 | 633.6 | 2.000 | 1.000 |
| ss_1v62 | 620.4 | 479.6 | 2.000 | 1.000 |
| ss_1v80 | 669.9 | 573.6 | 2.000 | 1.000 |
| ff_1v62 | 633.3 | 580.6 | 2.000 | 1.000 |
| ff_1v80 | 682.6 | 679.6 | 2.000 | 1.000 |
| sf_1v62 | 664.4 | 690.6 | 2.000 | 1.000 |
| sf_1v80 | 717.1 | 792.6 | 2.000 | 1.000 |
| fs_1v62 | **606.6** | **391.6** | 2.000 | 1.000 |
| fs_1v80 | 654.8 | 482.6 | 2.000 | 1.000 |

The worst corner is fs_1v62 for both write figures. The specification asks for a write trip of at
least 300 mV and a write SNM of at least 0 mV, so the cell meets both with 91.6 mV and 606.6 mV to
spare. The reference paper's 130 nm table gives a 6T write SNM of 473.5 mV, which we print beside
our table as context only.

## Cross-checks

Signoff takes the `snm6t` and `noise6t` figures as printed, so each kind was compared once with a
hand calculation or a second simulation.

| Figure | First measurement | Second measurement | Agreement |
|---|---|---|---|
| Hold SNM, tt_1v80 | butterfly, 704.95 mV | series noise sources (`noise6t`), 704.48 mV | 0.47 mV |
| Read SNM, tt_1v80 | butterfly, 416.64 mV | series noise sources (`noise6t`), 416.47 mV | 0.17 mV |
| Write SNM | `snm.write_margin` on a step at 0.8 V against a vertical line at 0.15 V | closed form, 0.8 − 0.15 = 0.65 V | within 1 mV |
| Write trip, tt_1v80 | DC sweep of BL, 642.64 mV | transient ramp of BL from 1.8 V to 0 in 2 us, 641.85 mV | 0.79 mV |
| Cell and pull-up ratio | 2.000 and 1.000 from the extracted devices | 0.84/0.42 and 0.42/0.42 from `quire/designs/cell6t.toml` | exact |
| Read SNM spread, tt_1v62 | signoff's Monte Carlo rows, 370.6 mV and 18.2 mV | `quire mc cell6t --seed 0`, 370.6 mV and 18.2 mV | each sample to 0.01 mV |

The noise-source figures and the ratios of the extracted cell come from the signoff run on commit
6cace3c, the noise-source figures through the goals `cell6t_hold_snm_crosscheck` and
`cell6t_read_snm_crosscheck`. The write SNM, write trip and sizing-file rows are unit tests.
`test_write_margin_closed_form` in `tests/test_snm.py` checks the write SNM. `test_write_trip_matches_a_slow_transient_ramp` in
`tests/test_bench.py` runs both trip measurements on the xschem netlist
`tests/cases/cell6t_schematic.spice`, and the trip figures are what it printed at commit 6cace3c.
`test_ratios_of_our_cell_match_the_sizing_file` in `tests/test_roles.py` reads the ratios from a
case typed by hand in Magic's extraction format and from the xschem netlist. The Monte Carlo row,
with the runs that made it, is described in the README's section on mismatch.

A factor of 2 in any of these figures would stand far outside the agreement in the table. A sense
swapped between writing 0 and writing 1 is caught by `test_write_one_is_the_mirror_of_write_zero`,
and a margin of the wrong sign by `test_a_write_that_fails_has_a_negative_margin`.
