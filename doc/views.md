# Hand-over views

A user takes our blocks into a larger design through their views. Every signed-off block gets an
xschem symbol and a LEF abstract, and the 8x8 array also gets a behavioural Verilog model. `make
views` writes them into `build/views/` from what `make gds netlists` built, and the copies under
`views/` are committed. signoff's rebuilt check compares the two on every run, so a committed view
can't drift from the layout and the schematic it describes.

| Block | Symbol | LEF | Verilog |
|---|---|---|---|
| cell6t, cell8t | yes | yes | |
| tile6t_2x2, tile8t_2x2 | yes | yes | |
| senseamp | yes | yes | |
| array8x8 | yes | yes | `array8x8.v` |
| prim_abba, prim_cross, prim_mirror | yes | yes | |

The two other 6T sizings that signoff checks, `cell6t_pd084` and `cell6t_pd126`, are not hand-over
blocks and get no views.

## Symbols

Each symbol is written by `quire.schematic` from the block's schematic table, the same table that
writes its schematic, so its pins come in the order of the block's ports. The tiles and the array
have no xschem schematic of their own, since the tiler writes their netlists, but their tables carry
their ports, and that is all a symbol needs.

## LEF

Magic's `lef write` writes each abstract from the built GDS, driven by Tcl that `quire.views`
writes. Our port labels sit on the label purpose (68/5 and 69/5, and 67/5 on li1), which Magic reads
as plain text, so `lef write` alone gives no pin at all. Magic's `port makeall` would make a pin of
every label, the storage nodes q and qb and the 8T's rmid included. We therefore write a copy of the
GDS in which every label whose text is a port of the schematic moves to the pin purpose (67/16,
68/16, 69/16) together with the metal under it, and every other label stays text. Magic then reads
exactly the schematic's ports as ports, and writes the rest of the metal as OBS.

The bit cells' shared edge metal sticks out past their pitch, and signoff refuses an inner wire
outside SIZE. The Tcl therefore sets Magic's `FIXED_BBOX` to the box of every li1, met1 and met2
shape and the boundary, rounded out to Magic's 10 nm lambda, so that SIZE and ORIGIN cover all the
metal. `quire.views` refuses a LEF whose pins differ from the schematic's ports, a port without a
label on li1, met1 or met2, and a port label that lies on no metal.

`[library] lef` in `signoff/quire.toml` names the committed files, so signoff's lef check judges
each abstract against its layout, and the two other 6T sizings say `lef = ""`.

## Verilog model of the array

`array8x8.v` models the array at its ports, BL0 to BL7, BLB0 to BLB7, WL0 to WL7, VDD and VSS.
While one word line is high, the model judges the bitlines as its row's cells see them, when the
line rises and again whenever the bitlines change.

| Bitlines while a word line is high | Access |
|---|---|
| one of BLc and BLBc low on every column | write: the row stores BLc as bit c |
| both high on every column | read: the model drives BLc to the stored bit and BLBc to its complement |
| anything else | an error that the model prints, and the row becomes x |

Write drivers that come on during a read therefore write their word, as they do in the cells. The
model drives a read at pull strength, so that the bench's precharge and write drivers, which drive
strongly, override it. A precharge over a read leaves the read going. When a driver pulls a line
low against the read, the model stops driving and judges the bitlines again without its own drive.
A driver only as strong as the read leaves the outcome unknown, so the model prints an error and
makes the row x.

A row never written holds x, so its read drives x onto every bitline. Two word lines high at once,
or a word line at x, also print an error and make the rows concerned x.

`array8x8_replay.v` is the Icarus Verilog testbench. It replays one committed pattern file of the
SPICE bench through the model's ports, cycle by cycle a precharge, a write with one bitline of each
column driven low, a precharge and a read, and prints the word written and the word read of each
cycle. `quire.replay` compiles and runs it and reads its output strictly. For the checker, the words
read must equal, cycle for cycle, the table of one SPICE run that is committed beside the model,
`checker_tt_1v80.txt`.

## Results

On the sources of commit ebfd6c1, `signoff run signoff/quire.toml --only lef,rebuilt` after `make
views` passed the lef check for all nine blocks (27 items) and found every committed symbol, LEF and
the Verilog model equal to the ones just built (19 items). `tests/test_replay.py` on the same
sources replayed the six committed patterns with no error, and the checker read back the words of
`checker_tt_1v80.txt` in all 16 cycles. With the deliberate test bug that inverts bit 3 of every
word written into row 5, the checker replay gave 2 errors, at cycles 5 and 13, and no longer matched
the SPICE run. The same file drives the model through nine sequences in which the bitlines change
while a word line is high, and each gave the access or the error that this page states.

The replay runs from a checkout, since the Verilog sources lie under `views/` and not in the
installed package.
