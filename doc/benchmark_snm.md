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

Most of the difference comes from loading the kit's combined model library, which takes about
4 s in every ngspice process. The wall times include `quire snm`'s own start-up, table and
process pool.
