# The 8T bit cell

## Design

`cell8t` is the compact 6T cell with a read port of its own. The write core is cell6t device for
device, on the write word line WWL and the write bitlines WBL and WBLB. The read port is two nfets
in series from RBL to VSS. The read driver RD has its gate on the storage node qb and its source on
VSS, and the read access device RA connects the middle node rmid to RBL when RWL is high. A read
therefore never opens a storage node to a bitline. The storage nodes see only the driver's gate, so
the read SNM equals the hold SNM, and the specification's binding row asks for at least 0.9 of it.

| Device | W (um) | L (um) | Terminals (d g s) |
|---|---|---|---|
| PD_L, PD_R | 0.42 | 0.15 | q qb VSS, qb q VSS |
| PG_L, PG_R | 0.42 | 0.36 | WBL WWL q, WBLB WWL qb |
| PU_L, PU_R | 0.42 | 0.15 | q qb VDD, qb q VDD |
| RD | 0.84 | 0.15 | rmid qb VSS |
| RA | 0.84 | 0.15 | RBL RWL rmid |

| Port | Layer | Use |
|---|---|---|
| WBL, WBLB | met1, vertical | write bitlines |
| RBL | met1, vertical | read bitline |
| WWL, RWL | met2, horizontal | write and read word lines |
| VDD, VSS | met2 horizontal on the edges, met1 vertical | supply and ground, with the taps |

The sizing is in `quire/designs/cell8t.toml`, and `quire cell 8t` draws any other one with the
options `--driver-w`, `--driver-l`, `--access-w` and `--access-l` beside those of the core.

## Layout

We drew the 8T on the same thin core as cell6t (`quire.blocks.cell6t.core`) and added a fifth
diffusion row, row E, beside row A. As in `doc/layout_6t.md`, the rows run along the bitlines and
the cell is drawn on its side and then turned.

- Row E holds the driver with its source contact on the VSS edge and the access device with its
  drain contact on the RBL edge, so that a mirrored neighbour in the column shares both. The two
  share one diffusion and a middle contact between the gates.
- The driver's gate is PD_L's poly line carried on from row A, so that it sits on qb with no
  contact of its own.
- The lower WWL pad sits in the gap between rows E and A. The gap is set by the access gate's end,
  which must keep 0.21 um of poly spacing from that pad.
- The RWL pad and the p-tap sit on the cell's lower edge, where the neighbour mirrored along the
  word line shares them. The n-tap stays in the core.
- Four met2 lines cross the cell, so two of them can't be the 0.26 um lines of the 6T. The VSS and
  VDD rails stay on the edges. WWL and RWL run between them at the 0.14 um least width and widen
  only into their via pads. WWL lies flush with the left of its pads and RWL with the right of
  theirs, so that a pad of one passes the narrow part of the other at 0.14 um.

The pitch is 5.97 by 1.09 um, 6.51 um2, read from the boundary in the GDS of commit b5f257a,
against 4.65 um2 for cell6t. signoff's area figure, the bounding box of every layer, is 11.47 um2
in the CI run on commit b5f257a. `tile8t_2x2` is four copies from `quire.array.tile`, and both
pass signoff's drc, lvs and pex in that run. The pictures are rendered by
`doc/layout_6t/render.py`.

![cell8t](cell8t/cell8t.png)

![tile8t_2x2](cell8t/tile8t_2x2.png)

Each read device is a Magic cell of its own (the `variant` of `quire.magic.Device`), because the
cell removes the device's inner contacts. With a shared cell, that would also change a core device
of the same size. A read port whose two devices differ in width is drawn with a step in the middle
diffusion, and the wider part keeps 0.075 um from the narrower device's gate.

The read driver's gate loads qb and nothing loads q, so the storage nodes are not balanced as in
the 6T. On the extracted cell of commit b5f257a, `quire snm cell8t` gave C(q) = 2.623 fF and
C(qb) = 4.057 fF at tt 1.8 V, a ratio of 0.646. They are 0.905 and 0.897 of the hand estimates that
`doc/storage_node_balance.md` describes.

## Read port sizing

Both read devices are 0.84/0.15 um. The kit has no nfet_01v8 model below 0.42 um. A port drawn at
0.42 um could then not be halved, because a half-width device would stop the simulation instead of
failing a row. At 0.84 um a driver drawn at half width can still be simulated, and the
read-current row catches it. The minimum length gives the most read current for the area.

`quire read-current` solves the port from single-device sweeps at one corner (below). We ran
`quire read-current --corner ss_1v62 --sizing FILE` on commit b5f257a with the signed-off sizing and
with the two half-width sizings under `tests/cases/`:

| Driver / access W (um) | Middle node (mV) | Read current (uA) |
|---|---|---|
| 0.84 / 0.84 | 250.4 | 151.0 |
| 0.42 / 0.84 | 415.3 | 84.1 |
| 0.84 / 0.42 | 126.2 | 85.9 |

The row `cell8t_read_current` of our own configuration holds the read current at ss 1.62 V to at
least 105.7 uA, 70 percent of the signed-off port's 151.0 uA. Either half-width port falls about
20 uA under it. The fault `cell8t_driver_half` plants the driver at 0.42 um, and signoff's faults
check in the CI run on commit b5f257a measured 84.15 uA there, so the row failed as it should.

## Read current, checked twice

The bench measures `read_current` on a closed copy of the cell held with qb high, by an
operating point with RWL and RBL at VDD and WWL low. We check it with a second calculation that
never builds the whole cell. In one ngspice run we sweep each read device alone. The access device
has its gate and drain at VDD and its source raised from 0 to VDD, and the driver has its gate at
VDD and its drain raised over the same range. The access current falls as the middle node rises
and the driver's current grows, and where the two meet is the node voltage at which the stacked
port settles. The access device's current there is the read current. The two on-resistances added
in series are a quicker hand figure but not the same calculation. It ignores that the access
device's gate drive shrinks as the middle node rises. For the signed-off port it lands 12.5 to 17.4
percent low at tt and ss, 1.62 and 1.8 V (`quire read-current --corners tt,ss --vdd 1.62,1.8` on
commit b5f257a).

On the extracted cell of commit b5f257a at tt 1.8 V, the bench gave 238.434 uA and the second
calculation 238.434 uA, with the middle node at 305.7 mV. The two series resistances give 197.0 uA.
`tests/test_readcurrent.py` holds the bench and the second calculation within 5 percent on a
hand-written 8T in the format of Magic's extraction, and the series figure at least 10 percent away
from them. The second calculation takes its two devices from the netlist through the bench's own
role finder.

## Results

`quire snm cell8t` on the netlist that `signoff extract` wrote from the layout of commit b5f257a
gave these figures. `signoff sim signoff/quire.toml snm8t` on the same layout printed the same
values.

| Corner | Hold SNM (mV) | Read SNM (mV) | Read / hold | Write SNM (mV) | Write trip (mV) | Read current (uA) |
|---|---|---|---|---|---|---|
| tt_1v62 | 678.7 | 678.7 | 1.000 | 585.6 | 513.6 | 181.6 |
| tt_1v80 | 723.8 | 723.8 | 1.000 | 624.0 | 587.6 | 238.4 |
| ss_1v62 | 705.4 | 705.4 | 1.000 | 613.5 | 521.6 | 151.0 |
| ss_1v80 | 758.8 | 758.8 | 1.000 | 654.8 | 596.6 | 200.8 |
| ff_1v62 | 644.7 | 644.7 | 1.000 | 557.7 | 507.6 | 218.8 |
| ff_1v80 | 683.0 | 683.0 | 1.000 | 593.0 | 580.6 | 283.6 |
| sf_1v62 | 597.3 | 597.3 | 1.000 | 592.1 | 628.6 | 205.9 |
| sf_1v80 | 650.8 | 650.8 | 1.000 | 630.0 | 706.6 | 264.7 |
| fs_1v62 | 662.7 | 662.7 | 1.000 | 543.6 | 419.6 | 158.2 |
| fs_1v80 | 733.1 | 733.1 | 1.000 | 586.8 | 489.6 | 212.9 |

The cell ratio and the pull-up ratio of the write half are both 2.400 at every corner.

The binding row `cell8t_read_hold_ratio` is met at every corner with a ratio of 1.000, and
`signoff run` in the CI run on commit b5f257a passed it and the read-current row (150.95 uA). The hold,
write SNM and write trip are those of cell6t at each corner, because the read port adds only a
gate to qb, which draws no DC current. The 8T's worst read SNM is 597.3 mV at sf_1v62, against
310.5 mV for the 6T at the same corner (the README's 6T figures). The 6T reads through its pass
gates, which pull the low storage node up. The 8T reads through a port that the storage nodes only
drive, so its read SNM is its hold SNM. The reference paper, Gadhe and Shirode, "Read stability
and Write ability analysis of different SRAM cell structures", section 5, table 1, reports the same
pattern at 130 nm (6T read 223 mV against hold 440 mV, 8T read equal to hold). `quire snm` prints
that table under its own as context, never as a pass mark.

## Cells that are not ours

`quire snm CELL --netlist PATH` measures a 6T or 8T cell drawn with any MOS device of the kit. The
bench finds the storage nodes, rails, word lines, bitlines and read port by their connections, so
net names don't matter, and drives each port by its role. Devices of one role in parallel are
summed in the role table and the ratios but simulated as drawn. A device whose drain and source are
one net is a load capacitor, and a device whose gate is on a rail or on a word line held low takes no
role. `--port` names the word line under test, and any other is held low. The role table is printed
before the corner table.
