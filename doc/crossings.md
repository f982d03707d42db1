# Crossing study

The specification's corners are the five processes at 1.62 V and 1.8 V, all at 27 C. Before we count
them as closed, each block's shortest bench ran once at the crossings that the specification's
ranges allow: the ten corners at -40 C and at 125 C, and the sense amplifier at both ends of its
bitline load, 5 fF and 160 fF. Every row held at every point. This page gives each bench's worst
figure per row at each temperature and load, and why each block moves the way it does.

## Runs

All runs used the extracted netlists that `signoff sim` writes, with the ten corners tt, ss, ff, sf
and fs at 1.8 V and 1.62 V as ALL. The SNM, resolve and array runs were on the sources of commit
b50f5b7, and the offset runs on those of commit 5629310, which gave the offset bench its longer
window.

| Benches | Command |
|---|---|
| snm6t, snm8t | `signoff sim signoff/quire.toml snm6t snm8t --corner ALL --at temp=-40,125 --samples 0` |
| saresolve | `signoff sim signoff/quire.toml saresolve saoffset --corner ALL --at temp=-40,125 --at cbl=5f,160f --samples 0` |
| saoffset without mismatch | `signoff sim signoff/quire.toml saoffset --corner ALL --at temp=-40,125 --at cbl=5f,160f --samples 0`, after the offset bench's longer window described below |
| array8x8, checker | `signoff sim signoff/quire.toml array8x8 --corner ALL --at temp=-40,125` |

## Results

The margin is the distance to the specification's limit, or to our own row's where the
specification has none (the 8T read current).

| Block | Row | Limit | -40 C worst | Corner | Margin | 125 C worst | Corner | Margin |
|---|---|---|---|---|---|---|---|---|
| cell6t | hold SNM | at least 400 mV | 581.69 mV | sf_1v62 | 181.69 mV | 590.28 mV | sf_1v62 | 190.28 mV |
| cell6t | read SNM, against the 280 mV target | at least 280 mV | 304.86 mV | sf_1v62 | 24.86 mV | 313.47 mV | sf_1v62 | 33.47 mV |
| cell6t | write SNM | at least 0 mV | 608.85 mV | ff_1v62 | 608.85 mV | 371.60 mV | fs_1v62 | 371.60 mV |
| cell6t | write trip | at least 300 mV | 460.60 mV | fs_1v62 | 160.60 mV | 356.65 mV | fs_1v62 | 56.65 mV |
| cell8t | read SNM over hold SNM | at least 0.9 | 1.000 | every corner | 0.100 | 1.000 | every corner | 0.100 |
| cell8t | write trip | at least 300 mV | 460.60 mV | fs_1v62 | 160.60 mV | 356.65 mV | fs_1v62 | 56.65 mV |
| cell8t | read current (our own row) | at least 105.7 uA | 173.40 uA | ss_1v62 | 67.70 uA | 128.71 uA | ss_1v62 | 23.01 uA |
| senseamp | t_resolve on 5 fF | at most 300 ps | 245.56 ps | ss_1v62 | 54.44 ps | 256.26 ps | ss_1v62 | 43.74 ps |
| senseamp | t_resolve on 160 fF | at most 300 ps | 242.89 ps | ss_1v62 | 57.11 ps | 258.59 ps | ss_1v62 | 41.41 ps |
| array8x8 | pattern errors | at most 0 | 0 | all ten | | 0 | all ten | |
| array8x8 | bl_swing, least | none | 1264.98 mV | ss_1v62 | | 911.58 mV | ss_1v62 | |

The 8T's hold and read SNM are the 6T's core figures, since its read never opens a storage node.
The amplifier's offset without mismatch stays between 0.55 and 1.77 mV over all 40 points, least at
fs_1v62 and greatest at sf_1v80 at both temperatures and loads. Its row is a mismatch statistic at
the typical corner, and this study did not sample mismatch at the temperature ends.

## What moves, and why

We took the saturation currents of the cell's three devices (W = 0.42 um, PD and PU at L = 0.15 um,
PG at 0.36 um, gate and drain at VDD) at the points that bind, each in one ngspice operating point,
with `benchmarks/crossing_currents.py` on the sources of commit 5629310.

| Point | PD (uA) | PG (uA) | PU (uA) | PD / PG | PG / PU |
|---|---|---|---|---|---|
| sf_1v62, -40 C | 189.8 | 125.3 | 34.0 | 1.51 | 3.69 |
| sf_1v62, 27 C | 174.5 | 106.8 | 41.3 | 1.63 | 2.59 |
| sf_1v62, 125 C | 157.3 | 87.6 | 51.6 | 1.80 | 1.70 |
| fs_1v62, -40 C | 130.8 | 99.4 | 67.6 | 1.32 | 1.47 |
| fs_1v62, 27 C | 120.1 | 84.6 | 73.2 | 1.42 | 1.16 |
| fs_1v62, 125 C | 108.8 | 69.8 | 81.0 | 1.56 | 0.86 |
| ss_1v62, -40 C | 124.0 | 93.9 | 38.3 | 1.32 | 2.45 |
| ss_1v62, 125 C | 100.0 | 64.3 | 51.3 | 1.55 | 1.25 |

At 1.62 V the nfets lose current as they warm, because their mobility falls faster than their
threshold. The pfets gain current, because their larger threshold falls and that outweighs the
mobility. Every binding point follows from that. The hold SNM at tt_1v80 also falls as the cell warms,
753.00 mV at -40 C against 674.63 mV at 125 C, because the lower threshold and the lower gain make each
inverter's transfer curve turn over less sharply.

**6T and 8T cells.** A read holds the 0 node up by the pass gate against the pull-down, so the read
SNM is least where PD is weakest against PG. The longer pass gate loses current faster with
temperature than the pull-down, so PD / PG is smallest when cold, and the read SNM at sf_1v62 is
304.86 mV at -40 C against 313.47 mV at 125 C. A write pulls the 1 node down through the pass gate
against the pull-up, so the write trip is least where PG is weakest against PU, at fs_1v62 when hot,
where PG / PU falls to 0.86. The hold SNM hardly moves. The 8T's read port is two 0.84 um nfets in
series, so its current falls with temperature like theirs, to 128.71 uA at ss_1v62 and 125 C.

**Sense amplifier.** The latch regenerates with the current of its nfets, so the resolve time is
longest at ss_1v62 when hot, 258.59 ps on 160 fF. The bitline load changes it by no more than
3 ps at either temperature, as at 27 C. At ss_1v62 and -40 C the latch is slow in another way: near
the trip point its outputs need more than 1.2 ns to split by half the supply. The offset search
ended undecided there on both loads, and at sf_1v62 on 5 fF, with the outputs 0.51 V apart at the
end of a step within 50 uV of the trip point. We mended the bench rather than the design: the offset
deck now runs 2.4 ns past SAE instead of 1.2 ns. The three points then gave 0.67, 1.23 and 0.99 mV,
and the other 37 points gave the same offsets as before, as printed.

**Array.** The bitline split grows with the pass gate's current, so it is least at ss_1v62 and
125 C, 911.58 mV after the 1 ns word-line pulse, against 1264.98 mV at -40 C and 1088.23 mV at
27 C. The pattern read every bit as written at all 20 points.

## Rows kept in CI

The points of least margin became rows of our own in `signoff/quire.toml`, each naming its corner,
since a row with a temperature and no corners runs at all ten.

| Row | Point | Limit |
|---|---|---|
| `cell6t_read_target_cold` | sf_1v62, -40 C | read SNM at least 280 mV |
| `cell6t_write_trip_hot` | fs_1v62, 125 C | write trip at least 300 mV |
| `cell8t_write_trip_hot` | fs_1v62, 125 C | write trip at least 300 mV |
| `cell8t_read_current_hot` | ss_1v62, 125 C | read current at least 105.7 uA |
| `senseamp_resolve_hot` | ss_1v62, 125 C, 5 fF and 160 fF | t_resolve at most 300 ps |
| `array_pattern_errors_hot` | ss_1v62, 125 C | no error |

`quire snm`, `quire mc` and `quire array` take `--temp` for the same study by hand. A corner away
from 27 C carries its temperature in its name (tt_1v62_m40C), which keeps its runs in folders of
their own and out of the specification's verdicts.
