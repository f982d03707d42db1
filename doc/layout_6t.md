# Compact 6T cell

## Floor plan

`cell6t` is a thin cell. Its four diffusion rows run along the bitline, with the nfets on both
outer sides and the two pull-ups in one nwell in the middle, and its poly runs across them along the
word line.

| Row | Devices | Contacts, from one bitline edge to the other |
|---|---|---|
| A | PD and PG of the q side, in series on one diffusion | VSS, PD gate, q, PG gate, BL |
| B | PU of the q side | VDD, PU gate, q |
| C | PU of the qb side | qb, PU gate, VDD |
| D | PG and PD of the qb side | BLB, PG gate, qb, PD gate, VSS |

Rows C and D are rows A and B turned by 180 degrees about the cell's centre, so q and qb see the
same wiring. PD and PG of one side share one diffusion and one storage-node contact, where Magic's
generator draws PD's drain and PG's source at the same place. The latch is the cross-coupled pair
primitive in its inverter-pair form, `quire.layout.cross_inverters`. PD and PU of one side share
one poly line, which ends between rows B and C in a pad beside its own gate, and an li1 strip runs
from the other side's drains to that pad. Neither storage node touches metal.

The VSS, VDD and bitline contacts sit whole and centred on the two edges that cross the bitline, so
that the cell mirrored about such an edge, the next row of an array, shares them. The word-line poly
contacts sit whole and centred on the two edges that cross the word line, where the next column
shares them. The lone cell holds its own taps, drawn by `quire.layout.cell_tap`: a p-tap centred on
a corner and an n-tap centred on the BLB edge in row C's span, so that it meets the nwell and
latch-up tap rules on its own. In an array, neighbours share these taps as they share the contacts.

| Port | Layer | Runs |
|---|---|---|
| BL, BLB | met1 | along the column, over rows A and D |
| WL | met2 | along the row, over the middle of the cell |
| VSS | met1 and met2 | met1 along the column over rows A and D, met2 along the row on one edge |
| VDD | met1 and met2 | met1 along the column over rows B and C, met2 along the row on the other edge |

VDD and VSS thus form a grid in an array. Magic's generator draws the six transistors, and
`quire/blocks/cell6t.py` draws them on their side, with the bitline along x, and turns the cell at
the end so that the bitlines run up the page.

![cell6t](layout_6t/cell6t.png)

The picture is rendered by KLayout from `build/gds/cell6t.gds` with `doc/layout_6t/render.py`.
The bitlines run from bottom to top, BL on the left side of the cell and BLB on the right.

## Floor arithmetic

We worked the floor out from the kit's periphery rules before drawing, so that we knew how small a
thin cell can be before we drew one. The pitch along the bitline is set by one row of contacts and
gates.

| Along the bitline | um | Rule |
|---|---|---|
| edge contact, half | 0.085 | licon.1, a 0.17 um contact |
| contact to gate, twice per gate | 0.06 | licon.11 asks 0.055 um; Magic's generator keeps 0.06 um |
| PD gate | 0.15 | sizing |
| shared storage-node contact | 0.17 | licon.1 |
| PG gate | 0.36 | sizing |
| edge contact, half | 0.085 | licon.1 |
| pitch | 1.09 | |

Where PG is narrower than PD, as in the first attempt below, the diffusion steps between the two
gates. PD's drain then ends 0.04 um past its contact (licon.5a) and PG's gate keeps 0.075 um from
it (poly.4), which adds 0.055 um to the pitch.

| Across the bitline | um | Rule |
|---|---|---|
| p-tap band | 0.36 | half of the 0.18 um tap, and tap to diffusion 0.27 um (difftap.3) |
| row A | 0.42 | PD and PG width |
| row A to row B | 0.52 | ndiff to nwell 0.34 um (diff/tap.9), nwell over pdiff 0.18 um (diff/tap.8) |
| row B | 0.42 | PU width |
| latch gap | 0.91 | each pad's contact 0.2 um from the nearer pull-up's diffusion (licon.9 asks 0.235 um, eased along y by the 0.125 um the pad sits beside it across x), and the two pads' li1 0.17 um apart (li.3) |
| row C, row C to row D, row D | 1.36 | as rows B and A |
| word-line band | 0.275 | half a contact, and poly contact to diffusion 0.19 um (licon.14) |
| height | 4.265 | |

So the pitch area is 1.09 um by 4.265 um, 4.65 um2. signoff's area figure is the bounding box of
every drawn layer, and each shape that sits whole on an edge carries its overhang outside the pitch.

| Overhang | um | Cause |
|---|---|---|
| each bitline edge | 0.325 | pdiff 0.145 um past the shared contact's centre, nwell 0.18 um over it |
| BLB edge, more | 0.06 | the n-tap is 0.41 um wide for its contact's 0.12 um enclosure (licon.7) |
| p-tap edge | 0.215 | half the tap and its implant's 0.125 um |
| word-line edge | 0.185 | half the contact and the nitride cut's 0.1 um around it |

The box is therefore 1.80 um by 4.665 um, 8.40 um2. An estimate that leaves out the cross-coupling
pads and the word-line contacts and puts the two pull-ups 0.27 um apart gives a floor of 0.86 um by
4.10 um. With both, the pads alone take 0.64 um more than that, and the two ends 0.36 um more. A
thin cell under the kit's periphery rules therefore stays above the 5 um2 of the stretch row, and
that row stays open.

## Three attempts

Each attempt was drawn with `doc/layout_6t/attempts.py`, signed off for drc and lvs, extracted
with `signoff extract`, and measured with `quire snm` on its extracted netlist at the ten corners,
on the code of commit 958bab5. `doc/layout_6t/attempts.sh` runs these steps.

| Attempt | Sizing, W/L in um | Pitch, um | Pitch area, um2 | signoff's area, um2 | Worst hold SNM | Worst read SNM | Worst write trip |
|---|---|---|---|---|---|---|---|
| 1, shared edge contacts | PD 0.84/0.15, PG 0.42/0.15, PU 0.42/0.15 | 0.935 by 5.435 | 5.08 | 9.28 | 596.5 mV, sf_1v62 | 323.8 mV, sf_1v62 | 391.6 mV, fs_1v62 |
| 2, every contact inside | as attempt 1 | 1.59 by 5.835 | 9.28 | 9.28 | 596.5 mV, sf_1v62 | 323.8 mV, sf_1v62 | 391.6 mV, fs_1v62 |
| 3, narrow PD, long PG | PD 0.42/0.15, PG 0.42/0.36, PU 0.42/0.15 | 1.09 by 4.265 | 4.65 | 8.40 | 597.3 mV, sf_1v62 | 310.5 mV, sf_1v62 | 419.6 mV, fs_1v62 |

Attempt 1 keeps the sizing of `doc/sizing_6t.md`. Its pitch along the bitline is the narrowest,
but its n-tap must sit between rows B and C, because row C's diffusion comes within 0.35 um of the
edge, and the latch gap grows to 1.24 um to keep the n-tap clear of the high pad (licon.14, li.3).

Attempt 2 is attempt 1 with its boundary moved out to its bounding box, so that no shape is shared
and a neighbour sits one box away. Its drawing, and therefore its extracted netlist and margins, are
attempt 1's. Keeping contacts inside does not shrink signoff's figure, because the shapes that
stuck out past the edge are still there, and it costs the pitch area that sharing saved.

Attempt 3 halves PD and lengthens PG so that the diffusion has no step. We chose PG's length on
the schematic netlists that `quire cell 6t --pd-w 0.42 --pg-l L` writes, with `quire snm` at the
ten corners. A cell ratio of 2, with PG at 0.30 um, read 273.9 mV at sf_1v62, under the 280 mV
target, and 0.33 um read 288.4 mV. PG went to 0.36 um, a cell ratio and a pull-up ratio of 2.4,
which read 301.7 mV on the schematic and 310.5 mV after extraction. The wider pitch leaves room for the n-tap in row C's span, and the two pads
then sit far enough apart across x to need no distance along y. Attempt 3 meets every binding 6T
row after extraction and is the smallest by signoff's figure, so it became `cell6t`, and
`quire/designs/cell6t.toml` now holds its sizing. Attempt 1 stays signed off beside it as
`cell6t_pd084`. The halved pull-down has more threshold mismatch, and in signoff's Monte Carlo
rows at tt_1v62, run by `.ci/run` on commit 958bab5, the read SNM's sigma is 23.2 mV and mean − 4σ
is 243.1 mV, against 18.2 mV and 298.0 mV for the first sizing. No row bounds them, and mean − 4σ
still clears the 150 mV read row.

## Storage-node balance

`quire snm` reads C(q) and C(qb) from the extracted cell at tt 1.8 V, each while its node holds 1
(`quire/balance.py`), and compares each with a hand estimate from the drawn gate and junction
areas and the kit's Cox and Cj. On attempt 3's extracted netlist of the run above:

| Node | Extracted, fF | Hand estimate, fF | Extracted over estimate |
|---|---|---|---|
| q | 2.618 | 2.892 | 0.905 |
| qb | 2.623 | 2.897 | 0.906 |

C(q)/C(qb) is 0.998. The cell drawn from six separate devices, at commit 6e02c96, gave 0.919,
because q crossed on li1 and qb on met1 and met2.

## Tile

`quire.array.tile(cell, rows, cols)` places the cell on the pitch of its boundary box, not of its
bounding box, mirrors every other column and every other row about the shared edge, flattens the
result and labels the ports by column and row. It refuses a boundary on which any contact that
crosses an edge is not centred on it, so a pitch that misses the shared contacts by one grid step
is refused. `tile6t_2x2` is four `cell6t` from the tiler, with ports
`BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS`, and its netlist is the tiler's flat list of `cell6t`
instances, written by the same code that will write the 8x8 array's.

![tile6t_2x2](layout_6t/tile6t_2x2.png)

The two columns meet on an edge that crosses the word line, where they share the word-line
contacts, and the two rows on the BLB edge, where they share the BLB, VSS and VDD contacts and
both taps.
