# 8x8 array

`array8x8` is the specification's proof of the 6T cell: 64 copies of `cell6t` that pass a
transistor-level write-and-read pattern after extraction. This page describes the array, its tap
strips, the pattern bench that drives it, the patterns, and what the bench and its checks gave.

## Design

`quire.array.tile` places the cell in eight rows and eight columns on its 4.265 by 1.09 um pitch,
mirrored about every shared edge, so that neighbours share their bitline, supply and word-line
contacts and their taps. The core is 34.12 um wide and 8.72 um high. Bitlines run vertically on
met1, one pair per column, and the word lines horizontally on met2, one per row. The supply and
ground rails are the cells' met2 rails on the row edges, so they alternate up the array: VDD at
0, 2.18, 4.36, 6.54 and 8.72 um, and VSS at 1.09, 3.27, 5.45 and 7.63 um.

Each cell ties its own wells with whole taps on its edges, so the array needs no tap inside it to
meet the latch-up rules. A tap strip closes the left and the right edge, where the word lines end.
Each strip is the tap-strip primitive, a contacted p-tap column next to the array and an n-tap
column in its own nwell outside it. Every VSS rail runs on met2 past the array's edge to a via on the
p-tap column, and every VDD rail to a via on the n-tap column, so the strips join the alternate rows'
rails into one supply and one ground. The top and bottom edges end on the outer rows' VDD rails,
whose whole contacts and taps need no neighbour.

The edge cells' whole shapes stick out past their boundary, 0.215 um of p-implant at the left edge
and up to 0.385 um of nwell at the top and bottom. The tiler therefore places each strip from the
cells' bounding box and not from their boundary. The strip's implant keeps 0.38 um, the implant
spacing of psdm.1, from that box. The first placement kept only the 0.27 um diffusion spacing, and
the kit's KLayout deck reported psdm.1 at eight places along the left edge.

| Port | Layer | Use |
|---|---|---|
| BL0 .. BL7 | met1, vertical | bitline of each column, on the q side of its cells |
| BLB0 .. BLB7 | met1, vertical | complement bitline of each column |
| WL0 .. WL7 | met2, horizontal | word line of each row |
| VDD | met2 rails, n-tap columns of the strips | supply |
| VSS | met2 rails, p-tap columns of the strips | ground |

The schematic is a flat list of 64 `cell6t` instances, written by `quire.array.netlist`, the
tiler's own code path, with the ports grouped as buses in the order above. signoff's lvs check
flattens the layout and compares it with that list and the cell's own netlist, with no black box.
The array is extracted with `parasitics = "rc"`, so that the benches see the resistance of the
bitlines and word lines.

## Pattern bench

The bench `array8x8` is a deck that `quire benches` writes into `build/benches/` from the committed
checker pattern (`quire.arraybench`). signoff runs it on the extracted array and the extracted
amplifier, and then runs `quire bench array8x8` on the deck's output, which prints the two
figures. The deck drives the word lines and everything on the bitlines from the testbench only.

| Part | Per | Drawn as |
|---|---|---|
| Precharge | column | a pfet of 2/0.15 um from VDD to each bitline, gates on `pchb`, on while `pchb` is low |
| Write driver | column | an nfet of 2/0.15 um from each bitline to VSS; `wd` pulls BL low to write 0, `wdb` pulls BLB low to write 1 |
| Sense amplifier | column | one `senseamp` on BL and BLB, all on one SAE, each output loaded with 5 fF |
| Word lines | row | a voltage source on each WL |

Nothing in the bench is an ideal switch across a bitline. Each cycle lasts 8 ns plus the read
word-line pulse `twl` (1 ns), and writes one row and then reads it back.

| Time in the cycle (ns) | Event |
|---|---|
| 0 to 1.0 | precharge on |
| 1.2 to 3.1 | write drivers of the word on |
| 1.4 to 2.9 | word line on, writing |
| 3.3 to 4.3 | precharge on again, restoring the bitlines |
| 4.5 to 4.5 + twl | word line on, reading |
| 4.65 + twl | SAE rises, and the bitline split is taken |
| 6.15 + twl | outputs read |
| 6.65 + twl | SAE falls, and 0.2 ns later the precharge comes on until the next cycle |

SAE fires once the word line has fallen, so that the amplifier's kickback does not reach the
cell. Every edge takes 50 ps.

Each cell starts from an `.ic`, without `uic`, that holds the complement of the first bit written to
it. The operating point then reaches the extracted pieces of each storage net through their
resistors, and every first write must flip its cell. The deck prints each written cell's q and qb at
the start, and the bench refuses a run in which one of them does not sit on that complement.

For every read the deck prints both outputs of each amplifier 1.5 ns after SAE, and BL minus BLB
at SAE. A bit is read as 1 when OUT lies within a quarter of VDD of the supply and OUTB within a
quarter of ground, and as 0 the other way round. Any other pair is undecided and counts as a bit
read wrong. The bench prints

| Figure | Meaning |
|---|---|
| `errors` | bits read wrong over all reads, a cell that did not flip and an undecided bit included |
| `bl_swing` | the least bitline split at SAE over all reads, in mV, taken in the direction that the written bit should give, so that a read gone the wrong way is negative |

A missing, repeated or unreadable line of the deck's output fails the run, and so does an ngspice
error.

The transient prints every 50 ps and takes internal steps of at most 200 ps, and the deck asks for
ngspice's KLU solver. We chose both in probe runs of the tt_1v80 deck on the extracted array while
writing the bench. With ngspice's default sparse solver one 9 ns cycle took 124 s, and with KLU
10.5 s. Against a reference run of all 16 cycles with a 10 ps step, which took 11 minutes, every
one of the 128 splits agreed within 3.0 mV (1557.6 against 1560.6 mV at the least) and every bit
was read the same.

## Patterns

A pattern writes each row with its word and then each row again with the complement, so an array of
R rows takes 2R cycles, and every cell is written both ways. `--cycles N` keeps the first N cycles
and says so when it cuts the pattern.

| Pattern | Bit of row r, column c in the first pass |
|---|---|
| `checker` | (r + c) mod 2 |
| `inverse_checker` | 1 − (r + c) mod 2 |
| `solid0` | 0 |
| `solid1` | 1 |
| `row_stripe` | r mod 2 |
| `column_stripe` | c mod 2 |

`quire.pattern` defines them for any size up to 16 by 16. The files of the 8x8 patterns under
`quire/benches/patterns/` are typed out by `generate.py` beside them, one line per cycle with the
row and the word, column 0 last. signoff's bench runs the checker.

## Results

`signoff run signoff/quire.toml` on the sources of commit 16e5fc9 signed the array off. drc found
no violation in the kit's KLayout deck or in Magic's full rules, its outer edges and strips
included. lvs matched 384 devices and 26 ports, and pex extracted 238.9 fF and 4269 resistors of
wiring. signoff's area figure, the bounding box of every layer, is 375.54 um2, against 297.5 um2 for
the 64 pitches.

The pattern read every bit as written at the five corners of `array_pattern_errors`. Each corner's
run took 153 to 168 s on one thread while the whole sign-off shared eight cores. The bench prints
`bl_swing` at every corner that it runs, and the specification's stretch row takes it at tt_1v62.

| Corner | errors | bl_swing (mV) |
|---|---|---|
| tt_1v80 | 0 | 1557.63 |
| ss_1v62 | 0 | 1088.23 |
| ff_1v80 | 0 | 1658.38 |
| sf_1v62 | 0 | 1389.17 |
| fs_1v62 | 0 | 1137.29 |
| tt_1v62 (stretch row `array_bl_swing`) | 0 | 1285.55 |

signoff computed the goal `array_swing_over_offset_sigma` as 1285.55 mV over the amplifier's
offset sigma of 4.354 mV at tt_1v62 on 160 fF, 295.27 against the specification's 6 and our aim of
10. The least split falls at the slow corner, where the pass gate's current is least, and the
cycles after the first all give the same split within 1.5 mV, since every read follows a write of
the same row and a precharge of the same length.

## Checks of the bench

Two planted faults run the same bench on a 2x2 array from the same tiler, on the schematic
netlists at tt 1.8 V (`tests/test_arraybench.py`). Each is a patch, in `tests/cases/`, applied to a
copy of the bench's files.

| Planted fault | Result |
|---|---|
| none | 0 errors, every word read as written |
| cell of row 0, column 1 stuck at 0 | the 1 written there in the first cycle reads as 0 |
| write-driver pair of column 1 dead | every cell of column 1 keeps its starting complement, so all four reads of that column are wrong |

The dead driver is caught only because every cell starts on the complement of its first bit. From
the operating point the cells would all settle the same way, and half of the writes would change
nothing.

`tests/test_array_swing.py` holds the split of one read against a hand calculation at tt_1v62, the
corner of the swing row, on the netlists that `signoff extract` writes. The read is the first of
the checker, column 0, where the cell of row 0 stores 0 and pulls BL0 down. A DC sweep of BL0 with
WL0 high gives the cell's read current against the bitline's voltage, 61.07 uA at VDD. A constant
pull of that current for 1 ns on the bench's column, with the word lines, SAE, precharge and driver
off, drops BL0 by 1584.4 mV, so the bitline carries 38.55 fF. Stepping C dV/dt = −I(V) through
the 1 ns pulse from VDD gives a split of 1358.1 mV, and the bench gave 1313.6 mV, 3.3 percent
below. The test allows 30 percent. The linear estimate I t / C at the full current, 1584 mV, lies
higher, since the current falls as BL0 drops. These figures come from that test on commit 16e5fc9.

## quire array

```
quire array cell6t --rows 8 --cols 8 --pattern checker --cycles 16 [--corner tt_1v80] [--netlist extracted|schematic] [--csv FILE]
```

The command tiles the cell into an array of the given size, with its tap strips, writes its GDS and
netlist, runs the pattern at one corner of the specification with a progress bar that follows the
transient, and prints a row per cycle with the row, the word written, the word read and the least
split, then the error count and the swing. It exits 1 when a bit was read wrong. Its folder under
`build/array/` keeps the layout, the netlists, the deck, the pattern and ngspice's log.

With `--netlist extracted`, the default, the command uses the array and amplifier that
`signoff extract` wrote, which exist for the two sizes that signoff extracts, 8 x 8 (`array8x8`)
and 2 x 2 (`tile6t_2x2`). Any other size runs with `--netlist schematic`, on the tiler's netlist
and xschem's netlists of the cell and the amplifier. A size outside 1 to 16, an unknown pattern, an
unknown cell or a cell without the 6T's ports stops the command with one line and exit 2.

On the extracted array of commit 16e5fc9, `quire array cell6t --rows 8 --cols 8 --pattern checker
--cycles 16 --corner tt_1v80` read every word as written, with a least split of 1557.63 mV, the
figure of signoff's run at that corner, in 177 s.

## Open points

- The 8-row bitline is light, and a 1 ns pulse discharges it by most of the supply. The swing row
  therefore says little about a tall column, and the amplifier's heavy end (160 fF) is covered by
  its own benches, not by an array.
- Only the 8 x 8 and 2 x 2 arrays are extracted. Other sizes of `quire array` run on schematics.
