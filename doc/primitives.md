# Layout primitives

The sense amplifier and the array are built from a handful of matched layout primitives in
`quire.layout`. Each primitive is one short function that draws into a `Block`, the klayout.db top
cell of the block being built. The transistors come from Magic's sky130 generators, as in the 6T
cell, and the primitive wires them with li1, met1 and met2 at the rule values of `quire/pdk.py`.
Each primitive is signed off on its own in a small demonstration cell, so that drc, lvs and pex
judge it before any block depends on it.

| Primitive | Function | Demonstration cell |
|---|---|---|
| ABBA matched pair with end dummies | `abba_pair` | `prim_abba` |
| Cross-coupled pair, mirror-symmetric | `cross_pair` | `prim_cross` |
| Current mirror, interdigitated, with end dummies | `current_mirror` | `prim_mirror` |
| P-tap or n-tap guard ring | `guard_ring` | `prim_abba`, `prim_cross` |
| Tap strip | `tap_strip` | `prim_mirror` |
| Cross-coupled pair in its inverter-pair form, point-symmetric | `cross_inverters` | `cell6t` |
| Small contacted tap of an array cell | `cell_tap` | `cell6t` |

The finger sizes of each cell are in `quire/designs/prim_abba.toml`, `quire/designs/prim_cross.toml` and
`quire/designs/prim_mirror.toml`. The same files declare the guard rings and dummy rows that the
structure check looks for. The schematics are written by `quire.schematic` from the same sizing,
with every dummy drawn as an ordinary transistor. LVS only drops a dummy whose terminals are all
shorted, so a dummy that is missing from the schematic would otherwise fail the match.

A dummy's gate sits on a quiet rail. That is the row's source where the source is a supply, and
otherwise VSS under an nfet row and VDD under a pfet row, because a dummy gate on a switching node
couples unequally into the fingers beside it. `abba_pair` ties the dummy gates to the source by
default, and a block names another rail with `dummy_gate` and `Row.tie_dummies`. The sense
amplifier's input pair has its source on tail, which falls when SAE rises, so its dummies gate on
VSS through the guard ring. Each `[[row]]` declares its rail, and the structure check takes the
rail that the block declares. `prim_mirror` follows the rule with its source on VSS, and `prim_abba`,
whose source TAIL is a port and no supply, gates its dummies on VSS through its ring as the sense
amplifier does.

The last two serve array cells, whose pitch of about 1 um leaves no room for a ring-width tap or for
the met1 and met2 crossings of `cross_pair`. They are signed off inside `cell6t` and `tile6t_2x2`
rather than in cells of their own, and `doc/layout_6t.md` shows how the bit cell uses them.

## Calling a primitive

A block creates its `Block`, calls the primitives and then wires them together. The demonstration
cells in `quire/blocks/prim_abba.py`, `prim_cross.py` and `prim_mirror.py` are the shortest
examples. This is the whole layout of `prim_abba`:

```python
finger = sizes["finger"]
block = layout.Block(name)
layout.abba_pair(block, "nfet", finger["w"], finger["l"], folder=devices_folder)
layout.guard_ring(block, "ptap", ring_hole(block), "VSS")
```

`abba_pair` and `current_mirror` return a `Row`, which knows its strips, gates, strip nets and the
height of each met1 track, so that the caller can reach a net without measuring the generated
device again. `cross_pair` returns its two placed devices and the met1 bar that joins their
sources. `guard_ring` takes the box that its hole must clear and returns its outer box, so that the
next ring or the block's edge can be placed from it. Each row carries its device names as text on
the text layer (83/44) over every gate finger. Magic reads that layer as comments, so the names do
not reach extraction, and the structure check uses them to find each device.

## ABBA matched pair

![prim_abba](primitives/prim_abba.png)

`abba_pair` draws one generated nfet of ten fingers on a single diffusion. The eight inner fingers
form four units in the order A B B A, and each unit is two fingers with its drain strip in the
middle, so that A and B see the same drain area and the same neighbours. Sources sit between the
units. A dummy finger closes each end of the row, and its gate is tied to the p-tap ring on VSS,
so the dummy is off and the end units see the same poly on both sides as the inner ones.

Each finger has a gate contact above and below the diffusion. A's gates are joined by a met1 bar
above the row and B's by a met1 bar below it. Both bars span every unit finger, and the three
met1 tracks across the diffusion (DA above, TAIL in the middle, DB below) span the whole row, so
the matched nets see equal wire lengths. We chose a finger length of 0.3 um because the generator
only puts a contact on every finger of one side from 0.26 um up. Below that it alternates the
contacts, and A's and B's pads would then collide.

| Port | Layer | Net |
|---|---|---|
| GA, GB | met1 | gates of A and B |
| DA, DB | met1 | drains of A and B |
| TAIL | met1 | common source |
| VSS | met1 | p-tap ring, substrate and the dummies' gates |

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| MA1, MA2, MB1, MB2 | 3.0 | 0.3 | 2 |
| MDL, MDR (dummies) | 1.5 | 0.3 | 1 |

`signoff extract signoff/quire.toml prim_abba` on commit 6e45a5d gave these wiring
capacitances, read from `build/extracted/prim_abba.spice`.

| Coupling | A side (fF) | B side (fF) |
|---|---|---|
| drain to TAIL | 1.052 | 1.052 |
| drain to own gate | 0.476 | 0.476 |
| drain to VSS | 0.186 | 0.185 |
| gate to VSS | 1.150 | 0.992 |
| gate to TAIL | 0.147 | 0.147 |

The drains balance to within 1 aF. Every A and B finger has a drain area of 0.2175 um2 in the same
netlist, which is what we expect by hand, since each drain strip is 0.29 um wide between gates and
1.5 um tall and is shared by the unit's two fingers. The gates now balance against TAIL. The
dummies sit next to A's outer fingers and not to B's, so A's gate couples 0.16 fF more to VSS, but
VSS is quiet, and that difference only adds to A's input capacitance. With the dummies on TAIL, as
first drawn (commit 39e6ecd), the same difference lay on TAIL, 0.310 fF against 0.157 fF, where a
falling tail would have pulled the two inputs unequally.

## Cross-coupled pair

![prim_cross](primitives/prim_cross.png)

`cross_pair` places two single-finger pfets as mirror images about a vertical line, with their
sources facing each other and joined by a met1 bar. Each drain leaves outward on met1, rises past
the gates and crosses to the other device's gate pad at the same height, X on met1 and Y on met2.
The two wires are mirror images except for their metal. In `prim_cross` the pair sits inside an
n-tap ring whose nwell covers the whole cell, and the sources drop to the ring on met1.

| Port | Layer | Net |
|---|---|---|
| X | met1 | drain of MP1, gate of MP2 |
| Y | met2 | drain of MP2, gate of MP1 |
| VDD | met1 | sources, n-tap ring and nwell |

Both devices are 1.0/0.15 um. The cell has no p-tap, so Magic leaves the substrate untied, and
signoff's extraction names it `untied_substrate`.

## Current mirror

![prim_mirror](primitives/prim_mirror.png)

`current_mirror` draws the diode-connected reference between the output units, in the order
MO1 MREF MO2, on one generated device with a dummy at each end. All unit gates share one li1 bar
above the row, and the reference's drain strip rises into that bar, which makes the diode
connection without a contact. The output drains and the source run on met1 tracks across the
diffusion. A 1:2 mirror therefore takes three units of two fingers, and the output sees the
reference on both sides. The fingers are 1.0/0.5 um, long enough for every gate contact to sit
above the row.

| Port | Layer | Net |
|---|---|---|
| IREF | li1 | reference drain and all gates |
| IOUT | met1 | output drains |
| VDD | met1 | n-tap column of the tap strip |
| VSS | met1 | sources, dummies and p-tap column |

## Guard rings and tap strips

`guard_ring` draws a closed ring of tap 0.41 um wide around a box, with its implant, licon cuts
along every side, an li1 ring, mcon cuts along every side and a met1 ring labelled with its net.
The n-tap ring also draws an nwell over its whole outer box. The ring's hole is placed at least
0.25 um clear of the wiring, 0.27 um clear of the diffusion, and far enough from the devices'
implant that the ring's own implant does not overlap it.

`tap_strip` draws a contacted p-tap column with an n-tap column in its own nwell beside it. The
n-tap's nwell is widened to the 0.84 um minimum nwell width, and the p-tap keeps 0.13 um from
that well. The array will place these strips between its columns and on its outer edges.

## Structure check

`quire check-structure` (and `make check-structure`, which `make test` runs) reads each GDS and
confirms from geometry alone what the designs files declare. For each `[[ring]]` it looks for a
closed tap ring of the declared kind whose hole holds every gate of the named devices, with licon
and mcon cuts on all four sides and closed li1 and met1 rings over it. For each `[[row]]` it finds
the gates of the named devices on one diffusion and requires the named dummy as the next gate
beyond each end, with its poly connected to the rail net through the contacts and metal. It fails
on a missing ring, a ring with a gap, a ring without contacts, a missing dummy, a dummy off the
rail and a declaration that names a device the layout lacks, and prints one line for each.

## Faults

Two faults guard these cells. Each is a patch in `tests/faults/` that signoff's faults check
applies to a copy of the project.

| Fault | Patch | Caught by |
|---|---|---|
| Guard ring removed from `prim_abba` | `prim_abba_guard_ring_removed.patch` | `make check-structure`, which prints "guard ring missing" |
| One ABBA finger moved 0.1 um towards its neighbour, inside the 0.21 um poly spacing | `prim_abba_poly_spacing.patch` | drc |

## Images

The images on this page are written by `doc/primitives/render.py` from the GDS files that
`make gds` builds, with the kit's KLayout layer colours. Run it again after a change to a
primitive.
