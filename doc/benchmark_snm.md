# SNM bench speed

This report is written by `benchmarks/snm_speed.py`. It times the hold, read and write figures
and the write trip of cell6t at the ten corners of the specification, measured two ways. The
naive loop starts one ngspice process for each analysis of each corner, one after another. The
`quire snm` command runs all analyses of a corner in one ngspice process and spreads the corners
over a process pool. Every ngspice run uses one thread.

Run: `python3 benchmarks/snm_speed.py` at commit 6cace3c, on 2 cores, netlist build/extracted/cell6t.spice.

| Method | ngspice runs | Wall time (s) | Speed-up over the naive loop |
|---|---|---|---|
| naive loop, 5 ngspice runs per corner, one at a time | 50 | 224.5 | 1.00 |
| `quire snm`, one ngspice run per corner, 1 job | 10 | 83.6 | 2.69 |
| `quire snm`, one ngspice run per corner, 2 jobs | 10 | 48.5 | 4.63 |

Every ngspice process loads the kit's models once, so the naive loop pays for that load five
times per corner. The wall times include `quire snm`'s own start-up, table and process pool.

## Model header

Every ngspice run that quire starts itself begins with a model header, written by
`quire.spice.model_header`. The header used to name the corner's section of the kit's combined
library on a `.lib` line, and ngspice parses the whole library to find that section. The header
now holds the section's own `.param` and `.include` lines, read from the kit's library under
`$PDK_ROOT` when the header is written, with each include made absolute. signoff writes its
headers the same way. The mismatch sections (`tt_mm` and the others) are written out like the
plain ones.

The three-device deck of the unit tests, at `tt_mm`, shows the cost of the `.lib` line. Run
alone with `ngspice -b` three times through each header, on the 8-core machine of the runs
below, it took 3.6 to 4.2 s through the `.lib` line and 0.16 to 0.19 s through the written-out
section.

Both headers load the same models. The unit tests in `tests/test_model_header.py` compare the
drain currents of an nfet, a pfet and a latch nfet at `sf` and at `tt_mm` with seed 7 at -40 C,
and every printed figure of `quire snm cell6t --netlist schematic` at the ten corners, through
the `.lib` line and through the written-out section.

We timed `quire snm cell6t --netlist extracted` at the ten corners (its default
`--corners tt,ss,ff,sf,fs --vdd 1.62,1.8`) through each header with `benchmarks/snm_speed.py
--headers`. The script runs the command once as it is and once with the former `.lib` header,
checks that every corner's folder holds the intended header and that both runs print the same
table, and prints the wall times. This section is written by hand from its output, and the
script's report run keeps it.

Run: the working tree on top of commit c109efd with the header change, netlist
build/extracted/cell6t.spice, from the checkout with
`.venv/bin/python benchmarks/snm_speed.py --headers --jobs 8` on the machine's 8 cores and
`taskset -c 0,1 .venv/bin/python benchmarks/snm_speed.py --headers --jobs 2` on 2 cores.

| Pool | Section written out (s) | `.lib` line (s) | Ratio, `.lib` over section |
|---|---|---|---|
| `--jobs 8`, 8 cores | 5.7 | 17.2 | 3.03 |
| `--jobs 2`, 2 cores | 15.0 | 35.4 | 2.37 |

No other ngspice process ran on the machine during the 2-core run. During the 8-core run one
other ngspice process started in the last two seconds of the `.lib` run. An earlier 8-core run
of the same pair, not watched for other work, gave 6.1 s and 17.2 s. Both runs of each pair
printed the same table.

The unit tests took 335.21 s in CI on commit fd2b60d, with 760 tests and the `.lib` header, and
225.00 s on commit 901d4c0, with 802 tests and the written-out header. Both figures are pytest's own
from `.ci/run` on a fresh clone with an empty HOME on 2 cores. The later run holds 42 more tests,
among them the comparison of both headers at the ten corners.
