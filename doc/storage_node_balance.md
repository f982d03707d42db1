# Storage-node balance

`quire/balance.py` gives the capacitance of each storage node of an extracted bit cell, C(q) and
C(qb), and their ratio, by two routes that must agree within a factor of 1.5. `quire snm` prints
it after the corner table for the extracted netlist, and `quire snm cell6t --balance` prints it
alone. The figures of the compact cell are in `doc/layout_6t.md`.

The balance runs on an extracted netlist, the one that `signoff extract` writes or another with
Magic's capacitors on q and qb. A netlist without parasitics, such as the schematic's, has no
capacitor on either node, and we stop on it with one line that asks for an extracted netlist.

A storage node is the net q or qb together with every piece of it that an extraction splits off
(q__1 and so on). Its capacitance is to everything else held still, so a capacitor from q to qb
counts in full on each of them.

## Extracted figure

One ngspice process, with one thread, runs the operating point of two copies of the cell in hold
at the specification's corner tt_1v80, with the kit's combined library at its section tt as the
benches use it. The word line is at 0 and both bitlines are at VDD. One copy starts from q = 1 and
the other from qb = 1, and C(q) is read in the first and C(qb) in the second, each node while it
holds 1, so that the ratio shows the layout and not the bias. The run is refused if either copy
fails to hold its state.

For every kit device, ngspice prints the BSIM4 quantities of the transistor inside the kit's
subcircuit (`@m.<copy>.<device>.msky130_fd_pr__nfet_01v8[...]`, the pfet alike): vds, cgg, cdd,
css, capbd, capbs, cgdo, cgso and cgbo. A node's figure is the sum, over the device terminals on
it, of the term that ngspice stamps for that terminal, plus Magic's capacitors on the node.

| Terminal on the node | Terms |
|---|---|
| gate | cgg + cgdo + cgso + cgbo, the intrinsic gate capacitance and the three overlaps |
| drain | cdd + capbd + cgdo, the intrinsic drain capacitance, the junction at its bias and the overlap |
| source | css + capbs + cgso |

BSIM4 gives cdd and css for its inner drain and source, which are the netlist's source and drain
when the device runs reversed, that is when the printed vds is negative. A drain on the node then
takes css, and a source cdd. A device with two terminals on one node counts each terminal's term
and leaves out the coupling between them, and a body on a storage node is refused.

These are the capacitances at the transistors' inner terminals. An AC admittance measured at the
node reads a little less where an on transistor's channel sits behind the kit's series drain
resistance. On the cell6t of commit 6e02c96, q gave 3.66 fF by AC against 3.75 fF by the sum,
the whole difference in the on pull-up's drain, and a lone device with no series resistance shows
none. That AC comparison was run once and is not a test.

## Hand estimate

The estimate takes the drawn geometry and the kit's parameters at tt, with the junctions at zero
bias, each device's terms times its m.

| Terminal on the node | Estimate |
|---|---|
| gate | W L Cox, with Cox = epsrox eps0 / toxe, plus (cgso + cgdo + 2 cf) W + cgbo L |
| drain | ad cjd + (pd − W) cjswd + W cjswgd, plus (cgdo + cf) W |
| source | the same with as, ps, cjs, cjsws, cjswgs and cgso |

The kit's models set permod = 1, so pd includes the edge along the gate, which BSIM4 charges at
the gate-edge sidewall value cjswg rather than at cjsw. Magic's capacitors count as in the
extracted figure.

The parameters are read from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, its section
tt and the files that it includes. In `continuous/models_fet.spice`, inside the subcircuit of each
device, quire takes the bin of `nshort_model` or `pshort_model` whose length and width range holds
the device's L and W/nf, and reads toxe, epsrox, cgso, cgdo, cgbo, cf, cjs, cjsws, cjswgs and
permod, and cjd, cjswd and cjswgd where a bin gives them. Their expressions use parameters of
`continuous/parameters_fet_tt.spice` and `continuous/models_global.spice`, and Monte Carlo terms
are taken at their mean. At tt they come to these values.

| Parameter | nfet_01v8 | pfet_01v8 |
|---|---|---|
| toxe | 4.148 nm | 4.23 nm |
| Cox | 8.325 fF/um2 | 8.163 fF/um2 |
| cgso, cgdo | 0.2449 fF/um | 0.0525 fF/um |
| cf | 0.0014 fF/um | 0.012 fF/um |
| cgbo | 0.0001 fF/um | 0 |
| cj | 1.35 fF/um2 | 0.7408 fF/um2 |
| cjsw | 0.0367 fF/um | 0.0993 fF/um |
| cjswg | 0.2382 fF/um | 0.2401 fF/um |

The estimate runs about 10 percent above the extracted figure, because it takes the drawn W L
where the model uses a smaller effective gate, and the junctions at zero bias rather than
reversed.
