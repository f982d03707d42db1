# 6T sizing study: hold and read SNM at the ten corners

We checked the first signed-off sizing at schematic level at all ten corners of the specification,
with the cell-ratio 0.8 variant, which was then the planted fault, run beside it. The compact layout
later took a narrower sizing, PD 0.42/0.15 um with PG 0.42/0.36 um, whose margins are in
`doc/layout_6t.md`.

## Design

Two cross-coupled inverters (pull-down PD, pull-up PU) and two pass gates (PG) on WL, with the storage
nodes q (BL side) and qb. Only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` are used.
The cell ratio (CR) is PD W/L over PG W/L, and the pull-up ratio (PR) is PU W/L over PG W/L.

| Sizing | PD W/L (um) | PG W/L (um) | PU W/L (um) | CR | PR |
|---|---|---|---|---|---|
| nominal, the first sizing | 0.84/0.15 | 0.42/0.15 | 0.42/0.15 | 2.0 | 1.0 |
| variant, CR 0.8 (PD lengthened) | 0.84/0.375 | 0.42/0.15 | 0.42/0.15 | 0.8 | 1.0 |

The variant reaches CR 0.8 by making PD longer, because the kit has no nfet model below W = 0.42 um.

## Method

`quire snm` netlists the schematic through xschem (`quire.schematic.write_netlist`). It then opens
the loop at q and at qb (`quire.netlist.open_loop`) and drives q_gate and qb_gate from one DC source,
swept from 0 to VDD in 1 mV steps. One ngspice run per corner records both halves of the butterfly:
first in hold (WL = 0, BL = BLB = VDD), then in read (WL = VDD). Every curve is checked before it is
used: the sweep covers 0 to VDD in 1 mV steps, and each curve falls monotonically to the end values
that its mode allows. Each lobe's largest square is taken from the 45-degree rotated butterfly
(`quire.snm`). The SNM is the smaller lobe. Both cells are symmetric, so their two lobes agree to
0.1 mV. Models: `sky130.lib.spice` section of the corner, 27 C.

## Run

We ran these commands from the project root at commit 033c137, on 8 cores. The default jobs
setting runs 4 ngspice processes at a time, and each table took about 17 s.

```
python3 -c "from quire import schematic; schematic.write_netlist('cell6t', out_dir='build/study/nominal'); schematic.write_netlist('cell6t', design={'pd': {'w': 0.84, 'l': 0.375}, 'pg': {'w': 0.42, 'l': 0.15}, 'pu': {'w': 0.42, 'l': 0.15}}, out_dir='build/study/cr08')"
quire snm cell6t --netlist build/study/nominal/cell6t.spice --csv build/study/nominal.csv
quire snm cell6t --netlist build/study/cr08/cell6t.spice --csv build/study/cr08.csv
```

(default `--corners tt,ss,ff,sf,fs --vdd 1.62,1.8`; each corner's deck, curves and log are in
`build/snm/<corner>/`, which the second command overwrites.)

## Results (mV)

| Corner | nominal hold | nominal read | CR 0.8 hold | CR 0.8 read |
|---|---|---|---|---|
| tt_1v80 | 702.7 | 412.7 | 714.6 | 328.4 |
| tt_1v62 | 662.1 | 387.0 | 671.6 | 322.1 |
| ss_1v80 | 722.2 | 443.1 | 728.8 | 367.4 |
| ss_1v62 | 675.8 | 412.3 | 680.5 | 356.5 |
| ff_1v80 | 678.3 | 381.6 | 695.4 | 290.3 |
| ff_1v62 | 641.8 | 360.9 | 655.6 | 288.3 |
| sf_1v80 | 645.1 | 344.3 | 676.6 | 249.0 |
| sf_1v62 | **595.9** | **320.6** | **620.5** | **238.9** |
| fs_1v80 | 728.1 | 468.5 | 721.8 | 401.0 |
| fs_1v62 | 676.6 | 437.9 | 676.6 | 396.8 |

Worst corner (bold):

- Nominal: sf_1v62 for both figures, with hold 595.9 mV and read 320.6 mV. It meets the hold row
  (at least 400 mV) and the read design target (at least 280 mV) at every corner. Its worst read
  margin over the target is 40.6 mV.
- CR 0.8 variant: sf_1v62 for both figures, with hold 620.5 mV and read 238.9 mV.
  - Its read falls below the 280 mV target at sf_1v62 and sf_1v80, so `cell6t_read_snm_target`
    catches the fault.
  - It stays above the 150 mV read row, as expected.
  - Its hold is slightly higher than the nominal's, except at fs (lower at fs_1v80, equal at fs_1v62).
    A likely reason, not checked, is that the weaker PD moves the inverter's trip point up towards VDD/2.

Corner names are the kit's section names. In the kit, `sf` makes the nfet fast and the pfet slow,
which is the reverse of its header comment. At W/L 0.42/0.15 and |Vgs| = |Vds| = 1.8 V, the
nfet gives 214 uA against 185 uA at tt, and the pfet 57 uA against 76 uA (checked with ngspice).

## Notes

- At sf_1v62 and sf_1v80 the variant's read butterfly crosses five times. The read-disturbed
  inverters have a gain below 1 around the middle, so the symmetric point is also stable. There it
  has lobes of only 4.5 mV (sf_1v62) and 2.3 mV (sf_1v80). The read SNM in the table is that of the
  data states q = 0 and q = 1, that is the outer lobes: it is the noise that pushes a stored bit
  past its metastable point. `quire snm` prints a line for each such corner, and the CSV carries
  `read_states = 3`.
- xschem's netlist gives each device `nrd = nrs = 0.29/W` (source and drain resistance). With these
  the nominal reads 702.7 and 412.7 mV at tt_1v80. The same cell without them reads 705.0 and
  416.6 mV. That cell is `tests/cases/cell6t_magic.spice`, whose small R and C do not affect a DC
  sweep. At sf_1v62 the cell without them reads 596.5 and
  323.8 mV.
- These are schematic figures. The extracted cell is measured the same way with
  `quire snm cell6t --netlist extracted` after `signoff extract`, and under signoff with
  `quire bench snm6t`.
