# quire

quire is a Python library and command that draws SKY130 1.8 V SRAM bit cells and their sense
amplifier from matched layout primitives and measures them by the static-noise-margin method.
Every block is built from source in one pass. Magic's sky130 generators draw the transistors and
taps, klayout.db places and wires them, and quire writes the xschem schematic from the same sizing
by a separate code path, so that LVS compares two independent descriptions. The blocks are signed
off with `signoff` and measured with ngspice on their extracted netlists.

## The 6T bit cell

`cell6t` is the first block. Two cross-coupled inverters, each a pull-down PD and a pull-up PU,
hold the storage nodes q (on the BL side) and qb, and two pass gates PG connect them to the
bitlines when the word line is high. Only `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` are used.

| Device | W (um) | L (um) | Role |
|---|---|---|---|
| PD | 0.42 | 0.15 | pull-down, q or qb to VSS |
| PG | 0.42 | 0.36 | pass gate on WL, bitline to q or qb |
| PU | 0.42 | 0.15 | pull-up, q or qb to VDD |

The sizing lives in `quire/designs/cell6t.toml`. Its cell ratio (PD W/L over PG W/L) and its
pull-up ratio (PU W/L over PG W/L) are both 2.4. The first sizing came from the ten-corner study in
`doc/sizing_6t.md`, and the compact layout took this narrower one, as `doc/layout_6t.md` explains.

| Port | Layer | Use |
|---|---|---|
| BL, BLB | met1, vertical | bitlines |
| WL | met2, horizontal | word line |
| VDD | met1 vertical, met2 horizontal on one edge | supply, with the n-tap |
| VSS | met1 vertical, met2 horizontal on the other edge | ground, with the p-tap |

The layout is a thin cell, 1.09 um high and 4.265 um wide on its pitch. Its four diffusion rows run
along the bitlines, nfets at both sides and the two pull-ups in one nwell in the middle, and its two
halves are the same drawing turned by 180 degrees, so that q and qb carry the same wiring. The
bitline, supply and ground contacts, the word-line contacts and the taps sit whole and centred on the
cell's edges, where a mirrored neighbour in an array shares them. `quire.array.tile` tiles it, and
`tile6t_2x2` is four copies from the tiler. `doc/layout_6t.md` gives the floor plan, the rules that
set each dimension, the three attempts that led to it and the storage-node balance.

After extraction the cell meets the specification's 6T rows at all ten corners. Its datasheet,
[doc/datasheets/cell6t.md](doc/datasheets/cell6t.md), gives every row's worst figure, corner and
margin from one whole signoff run, with the butterflies and the layout checks of the cell and of
`tile6t_2x2`.

signoff's area figure, the bounding box of every layer, misses the 5 um2 stretch row. The pitch
area, our own figure, is 4.65 um2. The shared shapes on the edges stick out past the pitch, and the
cross-coupling pads need room of their own, which keeps a thin cell above 5 um2 under the kit's
periphery rules.

## The 8T bit cell

`cell8t` is the 6T core on the write word line WWL and the write bitlines WBL and WBLB, with a read
port of two nfets from RBL to VSS. The read driver RD has its gate on qb, and the read access device
RA joins it to RBL when RWL is high. A read never opens a storage node to a bitline, so its read SNM
is its hold SNM.

| Device | W (um) | L (um) | Role |
|---|---|---|---|
| PD, PG, PU | as in cell6t | as in cell6t | the write core |
| RD | 0.84 | 0.15 | read driver, middle node to VSS, gate on qb |
| RA | 0.84 | 0.15 | read access on RWL, RBL to the middle node |

Its ports are WBL, WBLB, WWL, RWL, RBL, VDD and VSS, and the sizing is in
`quire/designs/cell8t.toml`. The layout adds a fifth diffusion row for the read port beside the
core, and WWL and RWL run on met2 between the supply rails. Its pitch is 5.97 by 1.09 um, and
`tile8t_2x2` is four copies from the same tiler. `doc/cell8t.md` gives the design, the layout, the
read port's sizing and the results.

Its datasheet, [doc/datasheets/cell8t.md](doc/datasheets/cell8t.md), gives every row's worst
figure, corner and margin from one whole signoff run. The read-current row is our own, beside the
specification's. Its floor is 70 percent of what a second calculation from single-device sweeps
(`quire read-current`) gives for the signed-off port at ss 1.62 V, so that a read driver drawn at
half width is caught.

## Layout primitives

The sense amplifier and the array are built from matched layout primitives in `quire.layout`:
an ABBA common-centroid pair with a dummy finger at each end, a mirror-symmetric cross-coupled
pair, an interdigitated current mirror with dummies, p-tap and n-tap guard rings, and a tap strip.
Each is signed off on its own in a small demonstration cell with its own xschem schematic.

| Cell | Circuit | Ports |
|---|---|---|
| `prim_abba` | nfet pair, four two-finger units in the order A B B A with a dummy at each end, inside a p-tap ring | GA GB DA DB TAIL VSS |
| `prim_cross` | cross-coupled pfet pair, mirror-symmetric, inside an n-tap ring | X Y VDD |
| `prim_mirror` | 1:2 nfet mirror, MO1 MREF MO2 with a dummy at each end, beside a tap strip | IREF IOUT VDD VSS |

The finger sizes and the guard rings and dummy rows that each cell must hold are in
`quire/designs/prim_*.toml`. `quire check-structure` confirms those rings and dummies from the GDS alone.
`doc/primitives.md` shows each cell and explains how a block calls the primitives. Their datasheet,
[doc/datasheets/primitives.md](doc/datasheets/primitives.md), gives each cell's DRC, LVS, area and
wiring from one whole signoff run. `quire check-structure`, run by `.ci/run` on a fresh clone of
commit f253195, gave:

| Cell | Structure check |
|---|---|
| `prim_abba` | 1 ring and 1 row with 2 dummies confirmed |
| `prim_cross` | 1 ring confirmed |
| `prim_mirror` | 1 row with 2 dummies confirmed |

## The sense amplifier

`senseamp` is a StrongARM latch with ports BL, BLB, SAE, OUT, OUTB, VDD and VSS. Its input pair is
the ABBA primitive inside a p-tap guard ring, and cross-coupled nfet and pfet pairs, four reset
pfets on SAE, a tail nfet on SAE and an output inverter on each side complete it. A
kickback-cancelling nfet on each bitline, with drain and source on SAE, gives back part of the
charge that the input pair draws off the floating line at enable. OUT rises when BL is above BLB.
The sizing is in `quire/designs/senseamp.toml`, and `doc/senseamp.md` gives the design, the sizing
studies, the benches and the results.

Three decks measure it. xschem netlists them from the testbench schematics under `quire/benches/`, and
signoff runs them on the extracted cell. Each bitline floats on `cbl` once its switch opens, and
SAE rises 200 ps later. The amplifier serves columns of 8 to 128 rows, about 5 fF to 160 fF, and
each deck's `cbl` defaults to the end that is worst for its row. Two rows of our own hold the other
end to the same limits.

| Bench | Figure | cbl | Rows |
|---|---|---|---|
| `saoffset` | `offset`, bisected over ±200 mV in 14 steps, in mV | 160 fF | `senseamp_offset`, \|mean\| + 3σ of 40 samples at most 30 mV at tt_1v80 and tt_1v62, and `senseamp_offset_sigma`. Our own `senseamp_offset_light` holds the same at 5 fF |
| `saresolve` | `t_resolve` for +50 mV and for −50 mV, SAE at 50% to the winning output minus the other at 90% of VDD, in ps | 5 fF | `senseamp_resolve`, at most 300 ps at ss_1v62. Our own `senseamp_resolve_heavy` holds the same at 160 fF |
| `sakick` | `kickback` and `kickback_diff`, in mV | 5 fF | `senseamp_kickback`, printed |

Its datasheet, [doc/datasheets/senseamp.md](doc/datasheets/senseamp.md), gives every sense-amp
row's worst figure, corner and margin from one whole signoff run, with the offset histogram and the
offset against load. `doc/senseamp.md` gives the offset and resolve time against load from
200-sample draws of our own.

## The 8x8 array

`array8x8` is 64 copies of `cell6t` from the tiler, eight rows by eight columns, closed on its left
and right edges by tap strips that join the rows' alternate supply and ground rails. Its ports are
BL0 to BL7, BLB0 to BLB7, WL0 to WL7, VDD and VSS. The pattern bench `array8x8` puts a precharge
pfet pair, a write-driver nfet pair and one `senseamp` on each column, all from the testbench, and
drives the word lines. Each of its 16 cycles writes a row and reads it back, every cell starting on
the complement of its first written bit. It prints `errors`, the bits read wrong, and `bl_swing`,
the least bitline split at SAE after a 1 ns word-line pulse. `doc/array.md` gives the design, the
bench, the patterns and the results.

Its datasheet, [doc/datasheets/array8x8.md](doc/datasheets/array8x8.md), gives the array's rows,
goal and layout checks from one whole signoff run, and the bitline split of one read. `quire array`
runs the same bench on an array of any size up to 16 x 16 with any of six patterns.

## Hand-over views

Every signed-off block has an xschem symbol and a LEF abstract, and the array a behavioural Verilog
model, under `views/`. `make views` writes them again from the layouts and netlists just built, and
signoff's rebuilt check compares the two on every run. Magic writes each LEF from the built GDS,
with exactly the schematic's ports as pins, and signoff's lef check judges it against the layout. An
Icarus Verilog testbench replays the committed patterns through the array's model and reads back
the words of a SPICE run of the pattern bench. `doc/views.md` describes them.

## Datasheets

`doc/datasheets/` holds one page per signed-off block: the 6T cell, the 8T cell, the sense
amplifier, the 8x8 array and the three primitive cells on one page. Each gives the block's purpose,
ports, sizing, layout, the plot that matters for it and its rows against the specification at their
worst corners, our own crossing rows included. `make datasheets`, after a whole `make signoff` of a
clean checkout, copies what the pages use from that run into `doc/datasheets/figures.json`, which
names the run's commit and command, and `make views` writes the pages and plots again from that file
without a run. The committed pages come from `make signoff` on commit a3ba611. Collecting from the
whole run that `.ci/run` made on a fresh clone of commit 767c70e gave the same figures, curves,
samples and traced read on every page.

## Crossings

The specification's corners sit at 27 C. Each block's shortest bench also ran at the ten corners at
-40 C and 125 C, and the sense amplifier at both ends of its bitline load, and every row held. The
points of least margin are rows of our own in CI, and `--temp` runs `quire snm`, `quire mc` and
`quire array` at another temperature. `doc/crossings.md` gives the table and why each block moves as
it does.

## Getting started

quire needs the sky130A kit under `$PDK_ROOT` and these tools on `PATH`: `signoff` (the sign-off
command, which the project uses and does not contain), Magic, Netgen, xschem, ngspice 45 and
KLayout. From a fresh clone, this sets up quire, builds cell6t, extracts it and prints its hold,
read and write figures at the ten corners:

```
make snm
```

The first make target that needs quire makes a virtual environment in `.venv` and installs quire
into it, editable and with its test extra, so that a Python which refuses system-wide installs
(PEP 668) serves too. Every make target and `.ci/run` use that environment. To type `quire`
commands directly, activate it with `. .venv/bin/activate`.

This runs the unit tests, builds every layout and netlist from source and runs the whole sign-off:

```
make test
```

Only a run of `signoff run signoff/quire.toml` whose last line is `SIGNOFF PASS` is signed off.
While any row of the specification is unmet or any part is not built, the run ends with
`SIGNOFF OPEN`, and `signoff/pending` lists each open item with its reason.

## Commands

| Command | What it does |
|---|---|
| `make gds netlists drc lvs pex views snm check-structure signoff test` | build (with the `cell6t_pd084` and `cell6t_pd126` sizings in `build/cells/`), one sign-off group at a time, the hand-over views and datasheet pages, the SNM table, the structure check, the whole sign-off, and the tests |
| `make datasheets [RUN_COMMAND="..."]` | after a whole sign-off, the datasheets' figures from `build/signoff/quire` into `doc/datasheets/figures.json`, then the pages |
| `quire gds cell6t` | draws the layout into `build/gds/` |
| `quire netlist cell6t` | writes the xschem schematic and symbol into `build/xschem/` and netlists them into `build/netlist/` |
| `quire gds prim_abba prim_cross prim_mirror`, `quire netlist ...` | the same views of the primitive cells, from `quire/designs/prim_*.toml` |
| `quire gds senseamp`, `quire netlist senseamp` | the sense amplifier's layout, schematic and netlist, from `quire/designs/senseamp.toml` |
| `quire gds array8x8`, `quire netlist array8x8` | the 8x8 array's layout with its tap strips, and its netlist of 64 `cell6t` from the tiler |
| `quire benches` | netlists the three sense-amp testbenches under `quire/benches/` into `build/benches/`, and writes the array's pattern deck there |
| `quire snm cell6t [--mode hold,read,write] [--corners tt,ss,ff,sf,fs] [--vdd 1.62,1.8] [--temp C] [--netlist extracted\|schematic\|PATH] [--jobs J] [--plot DIR] [--csv FILE]` | every SNM figure, the write trip and both ratios at each corner, with the worst marked and the reference paper's table beside them, and a butterfly PNG per corner and mode. For the extracted netlist that `signoff extract` writes, it then measures the storage-node capacitances C(q), C(qb) at tt 1.8 V and C(q)/C(qb), each against a hand estimate (`quire/balance.py`), and exits 1 when either is off by more than a factor of 1.5. The schematic netlist has no parasitics and gets no balance. |
| `quire snm cell6t --balance [--netlist extracted\|PATH]` | that storage-node table alone, on the extracted netlist or an extracted PATH. On a netlist without parasitics, such as the schematic's, it stops with one line that asks for an extracted netlist. |
| `quire snm cell8t [...]` | the same table for the 8T, with read over hold and the read current at each corner |
| `quire read-current [--corners tt,ss --vdd 1.62,1.8 \| --corner NAME] [--sizing FILE]` | the 8T read current from single-device sweeps of the read port, the second calculation of the bench's figure, with the series-resistance figure as a contrast |
| `quire mc cell6t --mode read\|hold --runs N --seed S [--corner tt_1v62] [--temp C] [--netlist extracted\|schematic\|PATH] [--jobs J] [--plot FILE.png] [--csv FILE]` | SNM spread of N mismatch samples, with mean − 4σ held against the specification's row at a corner where its Monte Carlo rows sample mismatch |
| `quire mc senseamp --runs N --seed S [--corner tt_1v62] [--cbl 5f] [--netlist extracted\|schematic\|PATH] [--jobs J] [--plot FILE.png] [--csv FILE]` | the offset of N mismatch samples from the `saoffset` deck, on its own 160 fF or the bitline load that `--cbl` names, each run listed, with the mean, sigma and \|mean\| + 3σ held against row `senseamp_offset` at a corner where its Monte Carlo rows sample mismatch |
| `quire array cell6t [--rows R] [--cols C] [--pattern P] [--cycles N] [--corner C] [--temp C] [--netlist extracted\|schematic] [--csv FILE]` | tiles an R x C array (up to 16 x 16), runs a write-and-read pattern (`checker`, `inverse_checker`, `solid0`, `solid1`, `row_stripe`, `column_stripe`) and prints each cycle's row, word written, word read and least split, exit 1 on a bit read wrong |
| `quire check-structure [CELL ...] [--gds PATH]` | confirms from each GDS the guard rings and dummies that the block's designs file declares, one line per failure, exit 1 on any |
| `quire views [BLOCK ...]` | writes each block's xschem symbol and LEF abstract, and the array's Verilog model, into `build/views/`; `views/` holds the committed copies that signoff compares with them |
| `quire cell 6t [--pd-w UM] [--pd-l UM] [--pg-w UM] [--pg-l UM] [--pu-w UM] [--pu-l UM] [--name NAME] [--out DIR]` | writes the schematic, symbol, netlist and layout of one sizing into `DIR` (default: `build/cells/`) |
| `quire cell 8t [...] [--driver-w UM] [--driver-l UM] [--access-w UM] [--access-l UM]` | the same for an 8T sizing, with the read port's sizes |
| `quire snm CELL --netlist PATH [--port WL]` | any 6T or 8T cell in the kit's MOS devices: the subcircuit named CELL, or the file's only one, with its roles found by connection and printed, measured on the word line that `--port` names (default: the first) while any other is held low |
| `quire bench snm6t`, `quire bench snm8t` | the same measurement at one corner, as a signoff command bench |
| `quire bench noise6t` | hold and read SNM by series noise sources, the cross-check of `snm6t` at the typical corner |
| `quire bench array8x8` | the pattern bench's last step under signoff: reads the deck's output in `$SIGNOFF_DIR` and prints `errors` and `bl_swing` |

## quire as a library

quire installs like any Python package, with `pip install .` from a clone into an environment of
our choice, and then works from any folder. The signed-off sizing files (`quire/designs/`), the
testbench sources (`quire/benches/`), the `xschemrc` and the specification ship inside the package
and are read from there. The specification is a link to `signoff/quire.limits.toml` in the clone,
and the built package carries a copy of it. Every command and `quire.cell()` write under `build/`
of the working folder, or under `--out` where a command has one, and nothing is written into the
package's folder. A command bench that signoff runs, such as `quire bench snm6t`, writes only into
`$SIGNOFF_DIR` and stops without it, because signoff runs samples side by side from the project's
root.

Each block is a module of its own under `quire/blocks/`, holding its layout and its schematic
table, and `quire.blocks` maps a block's name to its module. Adding a block takes one new module
and one line there. `quire.layout` keeps the devices, the wiring helpers and the primitives, and
`quire.schematic` writes any block's schematic and symbol from its table.

`tests/test_package.py` builds the wheel from a copy of the clone, installs it into a fresh
environment, and from empty folders with an empty HOME runs `quire cell 6t` and `quire.cell()`,
each of which must write the four views. It also removes each kind of data file from the installed
package in turn, and the command that needs it must stop with one line that names it.

## Other sizings

`quire cell` draws any sizing of the 6T cell through the same two code paths as `cell6t`, and
writes the xschem schematic and symbol, the SPICE netlist and the GDS into a folder of our choice.
Each size that we leave out is taken from `quire/designs/cell6t.toml`. Sizes are in um, on the 5 nm
grid, and at least the models' 0.42 um width and 0.15 um length. Before any tool starts, quire
refuses a size below those limits or off the grid, an unknown key, a bad name and a cell kind that
it doesn't build, each with a one-line message, and the command then exits non-zero. From Python,
`quire.cell("6t", out="build/try", pd_w=1.26)` does the same and returns the four paths. `quire cell 8t` takes the same core options and
`--driver-w`, `--driver-l`, `--access-w` and `--access-l` for the read port, whose sizes default to
`quire/designs/cell8t.toml`.

```
quire cell 6t --pd-w 0.84 --pg-l 0.15 --name cell6t_pd084 --out build/cells
```

The four views are written all or none. quire stages them in a hidden folder inside the target and
moves them in only when all four are written and checked, so a run that fails leaves the folder as
it was, and a new folder empty. Each run holds an exclusive lock on the target folder from the
device drawing to its last rename, so two runs into one folder wait for each other and never mix
their views. Other cells and the device cache in the folder are left alone. A target given as a
link is followed to its real folder, which may lie on another file system. An 8T read port whose
driver and access lengths leave no room for the middle contact between their gates is refused before
any tool starts, with both lengths and the longest that fits.

Magic's generator centres each device, so it draws a width or length of an odd number of 5 nm
steps 5 nm too large. The layout code trims that step off again, and refuses a device whose drawn W
and L still differ from the sizing.

The Makefile builds two such sizings, each with PG at 0.42/0.15 um and PU at 0.42/0.15 um:
`cell6t_pd084`, the first compact attempt of `doc/layout_6t.md` with PD at 0.84/0.15 um, and
`cell6t_pd126` with PD at 1.26/0.15 um. signoff checks their layouts beside `cell6t` and
`tile6t_2x2`, whose figures are in the section The 6T bit cell. No bench measures them.
`signoff run signoff/quire.toml`, run by `.ci/run` on a fresh clone of commit 958bab5, gave:

| Cell | DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| `cell6t_pd084` | no violation | 6 devices and 5 ports match | 9.28 | 4.95 |
| `cell6t_pd126` | no violation | 6 devices and 5 ports match | 10.61 | 5.26 |

## Measurement

The bench opens the cell's loop at q and at qb (`quire.netlist.open_loop`), drives both opened
gates from one DC source swept from 0 to VDD in 1 mV steps, and records both halves of the
butterfly in one ngspice run per corner, first in hold (WL at 0), then in read (WL at VDD), and
then writing 0 and writing 1 (WL at VDD, one bitline at 0). Each curve is checked before use. The
largest embedded square of each lobe is found on the curves rotated by 45 degrees, and the SNM is
the smaller lobe. The same run sweeps BL down on a closed copy of the cell for the write trip, and
the bench reads the cell and pull-up ratios from the netlist's devices by their connections.
`doc/write_margins_6t.md` describes the write figures and the ratios, with their results at the
ten corners and the cross-check of every figure kind.

`quire snm` runs one such deck per corner in a process pool, one ngspice thread and one folder
under `build/snm/CELL/` each. At the ten corners on 2 cores it takes about 49 s, against 225 s for
one ngspice process per analysis (`doc/benchmark_snm.md`).

We check the butterfly against the series noise-source method of Gadhe and Shirode, "Read
stability and Write ability analysis of different SRAM cell structures", section 4.1. The
`noise6t` bench closes the opened loop again through two DC sources that both work against the
stored state, V(q_gate) = V(q) − Vn and V(qb_gate) = V(qb) + Vn for a stored 1 on q, and the
signs swapped for a stored 0. Starting from a `.nodeset` of the state, Vn rises from 0 to VDD/2 in
1 mV steps, and the Vn at which q − qb changes sign is the SNM of that lobe. Hold and read, each
with both stored states, are four copies of the cell with a sweep each, in one ngspice run.
signoff runs the bench at tt_1v80 only, where the cross-check goals compare the smaller lobes
with the butterfly. `signoff run signoff/quire.toml`, run by `.ci/run` on a fresh clone of commit
958bab5, gave these figures for the extracted cell.

| tt 1.8 V | Butterfly (`snm6t`) | Noise sources (`noise6t`) | Difference |
|---|---|---|---|
| Hold SNM | 723.80 mV | 723.48 mV | 0.32 mV |
| Read SNM | 391.12 mV | 391.46 mV | 0.34 mV |

## Mismatch

`quire mc cell6t` measures the read SNM of the cell under the kit's transistor mismatch, or the
hold SNM with `--mode hold`. Each sample is one run of the SNM bench above, in its own folder
`build/mc/cell6t/CORNER/seedS/I/`. Its header selects the kit's mismatch section of the corner's
process (`tt_mm` at tt_1v62) and sets an ngspice seed, which is what signoff writes out for a
mismatch sample. Sample i of a run with seed s gets the ngspice seed 100000 s + i. A run therefore
repeats exactly, and seed 0 draws the same samples as signoff's Monte Carlo rows, whose sample i
has the seed i. Without `--runs`, the command takes the sample count of those rows.

The command prints the number of runs and of failed samples, the mean, the sample standard
deviation (over n − 1), the least and greatest sample, and mean − 4σ. It holds mean − 4σ against
the limit of the specification's single-cell row of the mode (`cell6t_read_snm` in read), which it
reads from the specification, and says whether the limit is met. It gives that verdict only at a
corner listed in the `corners` of the cell's Monte Carlo rows, which for the cell is tt_1v62. At
any other corner it prints the same figures without the row's limit and one line saying that it
gives no verdict there, and the histogram's legend marks the limit line as no verdict at that
corner. A limits file whose Monte Carlo rows name no corners stops the command with an error. The
comparison gates nothing, because a random draw is a score.
A sample whose run or curves fail is listed with its folder and
counted as failed in the table, and it makes the command exit 1. `--plot` draws a histogram of the
samples with the mean, mean ± 4σ and the row's limit, and `--csv` writes one row per sample with
its ngspice seed, both lobes of both modes and its folder.

We compared the command with signoff's Monte Carlo rows on the extracted cell at tt_1v62.

| Run | ngspice seeds | Mean (mV) | Sigma (mV) | Mean − 4σ (mV) |
|---|---|---|---|---|
| signoff, rows `cell6t_read_snm_mc_mean` and `_sigma` | 1 to 100 | 335.9 | 23.2 | 243.1 |
| `quire mc`, seed 0 | 1 to 100 | 335.9 | 23.2 | 243.1 |
| `quire mc`, seed 1 | 100001 to 100100 | 334.8 | 27.8 | 223.6 |

Signoff's figures come from `signoff run signoff/quire.toml`, run by `.ci/run` on a fresh clone of
commit 958bab5, where the goal `cell6t_read_snm_4sigma` printed the first row's mean − 4σ. The two
quire rows come from `quire mc cell6t --mode read --runs 100 --seed S --corner tt_1v62 --netlist
extracted --jobs 5`, with the netlist that `signoff extract signoff/quire.toml` wrote from a layout
whose every layer is the same as that commit's. With seed 0, each of the 100 samples gave the same
read SNM as signoff's sample of the same number, to the 0.01 mV that both print, so the two headers
draw the same mismatch. The second draw's sigma is 4.6 mV larger. A sigma of about 25 mV from 100
samples has a standard error of about 1.8 mV, so the difference of two independent draws has a
standard error of about 2.5 mV, and the difference lies within two of those. The compact cell's
pull-down is half as wide as the first sizing's, so its threshold mismatch is larger, and mean − 4σ
is lower than the 298.0 mV of the first sizing (commit 69e6634). It still clears the 150 mV read
row.

![Read SNM histogram of the seed-0 run](doc/cell6t_read_mc_tt_1v62_seed0_100runs.png)

The histogram above is the `--plot` output of the seed-0 run.

quire's own runs now write the kit's library section out as its `.param` and `.include` lines
instead of a `.lib` line, as signoff's headers do (`doc/benchmark_snm.md`, section Model header).
With that header, as committed in 901d4c0, `quire mc cell6t --mode read --runs 10 --seed 0
--corner tt_1v62 --netlist extracted` again gave the read SNM of signoff's samples 1 to 10 one for
one, to the 0.01 mV that both print, against `signoff sim signoff/quire.toml snm6t --corner
tt_1v62 --samples 10` on the same extracted cell.

`quire mc senseamp` measures the sense amplifier's offset in the same way, one `saoffset` deck
per sample, and holds mean ± 3σ against row `senseamp_offset` at the corners of its Monte Carlo
rows, tt_1v80 and tt_1v62. It lists every run's offset, and a
run whose search ended at a bound or was undecided is listed as failed. With seed 0 its 40 samples
at tt_1v80 and at tt_1v62 agreed with signoff's to 0.0005 mV on the extracted cell of commit
2282acd, and again at tt_1v62 on the layout of commit 61cda6f. `doc/senseamp.md` gives the figures.

## Planted faults

Each fault that the specification names is a patch under `tests/faults/`. signoff's faults check
applies it to a copy of the project, rebuilds the copy and expects the named check to fail there.
The CI run on commit 958bab5 caught the two 6T faults on the compact cell, and the CI run on commit
f253195 caught the four faults built by then. The two `prim_abba` rows below come from that second
run, and the two sense-amp rows from the signoff run on the sources of commit 61cda6f. The CI run on
commit b5f257a caught `cell8t_driver_half`. The cross-couple patch has since moved with the latch
into `quire.layout.cross_inverters`, and `signoff run --only lvs` on the patched copy gave the same
result before it was committed. The input-narrow fault is caught since `saoffset` runs on 160 fF. On
a light floating bitline the narrow side's smaller gate capacitance cancels most of its weaker
drive, and `doc/senseamp.md` gives the runs.

| Fault | Patch | Rebuild | Caught by | Result |
|---|---|---|---|---|
| `cell8t_driver_half` | the 8T read driver halved to 0.42 um wide, the access device kept | `make gds netlists` | `spec:cell8t_read_current` | 84.15 uA at ss_1v62, against at least 105.7 uA |
| `cell6t_cell_ratio` | PD lengthened to 0.45 um, a cell ratio of 0.8 | `make gds netlists` | `spec:cell6t_read_snm_target` | 211.3 mV at sf_1v62, against at least 280 mV |
| `cell6t_cross_couple_open` | the poly from each pull-up's gate to its cross-coupling pad left out | `make gds` | `lvs` | 9 nets in the layout against 7 in the schematic |
| `prim_abba_poly_spacing` | one finger of B1 moved 0.1 um towards A1 | `make gds` | `drc` | poly.2, 0.21 um minimum poly spacing, at 3 places |
| `prim_abba_guard_ring_removed` | the p-tap ring left out of `prim_abba` | `make check-structure` | the command's own message | exit 2 from make, with "guard ring missing" printed |
| `senseamp_guard_ring_removed` | the p-tap ring around the sense amp's input pair left out | `make check-structure` | the command's own message | exit 2 from make, with "guard ring missing" printed |
| `senseamp_input_narrow` | side A of the sense amp's input pair 20% narrow, in layout and schematic | `make gds netlists` | `spec:senseamp_offset` | mean + 3σ of 63.24 mV at tt_1v80 on 160 fF, against at most 30 mV |

## Documents

- `doc/sizing_6t.md`, the sizing study of the first 6T sizing and its cell-ratio-0.8 variant.
- `doc/write_margins_6t.md`, the write figures and ratios of the 6T cell, and the cross-check of each figure kind.
- `doc/layout_6t.md`, the compact 6T cell's floor plan, its floor arithmetic, the three attempts at its area, and the tile.
- `doc/cell8t.md`, the 8T cell: its design, layout, read port sizing, read-current check and results.
- `doc/storage_node_balance.md`, how C(q) and C(qb) are measured and estimated.
- `doc/primitives.md`, the layout primitives, their demonstration cells and the structure check.
- `doc/senseamp.md`, the sense amplifier, its sizing study, benches and results.
- `doc/array.md`, the 8x8 array, its tap strips, the pattern bench and its checks, and `quire array`.
- `doc/views.md`, the hand-over views: symbols, LEF abstracts and the array's Verilog model with its replay.
- `doc/datasheets/`, one generated datasheet page per signed-off block, from one whole sign-off run.
- `doc/crossings.md`, the crossing study at -40 C and 125 C and at both ends of the bitline load, and the rows it keeps in CI.
- `doc/benchmark_snm.md`, the speed of `quire snm` against one ngspice process per analysis.
- `doc/design_review.rst`, the findings of the plan's reviews and what covers each.
