Design review findings
======================

The plan was reviewed twice before design work started. The first review found
R1 to R12, and a second reading of the plan and the specification added S1 and
S2. This page keeps our own record of each finding: the case that fails, how
serious it is, what we changed, and the test or run that covers it. Where the
part is not built yet, the issue or the ``signoff/pending`` row that will carry
it is named instead. S1 and S2 were found by reading the plan and were not
simulated, because the sense amplifier they concern is not built yet. The
review of the sense-amp range and package change added U1 to U7, and probing
that change found two more cases. U2, U5 and U6 concern quire as an installed
package. U1, U3, U4, U7 and the two probed cases concern the sense amplifier's
bitline range and are entered with the issue that took the amplifier over
that range. The review of the array-cell change added
T1 to T7. T1 and T6 concern the compact 6T cell, and T2, T3, T4 and T7 the
8T cell and the benches on cells that are not ours. All six are entered here,
and T5 came with the array. The review of the model header, views,
layout-code and crossing change added V1 to V8. V4 concerns the commands that
write views and is entered with the issue that made them write all or none,
together with that review's check of the written-out model header. V2 and V6
concern the hand-over views and are entered with them, and V5 with the
layout-code repair. V3 and V8 are entered with the crossing study, and V1 and
V7 with the datasheets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit has no nfet model below W = 0.42 um, so a cell ratio of 0.8 can
       only come from a longer pull-down, and such a cell still reads above the
       150 mV read row.
     - Serious
     - The sizing file holds a length per device. The specification's 280 mV
       read target is the row the fault aims at, and the sizing was chosen in a
       ten-corner study with the variant run beside it.
     - The sizing study in ``doc/sizing_6t.md``, and the fault
       ``cell6t_cell_ratio`` in signoff's faults check, which the read target
       caught at 236.91 mV (sf_1v62) in ``signoff run`` on commit 197bc03.
   * - R2
     - A tap or contact cut in half at the cell edge fails licon.3 and ct.1,
       and without a contacted n-tap Magic reports nwell.4.
     - Serious
     - The lone cell holds whole taps, centred on its upper and lower edges,
       and every supply and bitline shape that a neighbour shares runs whole
       to the mirror line.
     - ``tests/test_layout.py`` (taps whole and centred on the edges) and the
       drc check of ``signoff run`` on cell6t. The array's outer edges are
       T5's.
   * - R3
     - Noise sources wired from q to qb_gate feed each inverter its own output
       and report 0 mV.
     - Serious
     - Sources set V(q_gate) = V(q) - Vn and V(qb_gate) = V(qb) + Vn for a
       stored 1, starting from a ``.nodeset``.
     - ``tests/test_noise.py`` (both states hold at Vn = 0, the butterfly is
       matched within 2 mV, and sources wired across the inverters are
       refused) and the two cross-check goals of ``signoff run`` on
       ``noise6t``.
   * - R4
     - A check that every curve spans 0 to VDD rejects every read curve, and
       the write margin was taken at the edge of the u grid.
     - Serious
     - The swept input must cover 0 to VDD in 1 mV steps, and each curve must
       fall monotonically to the end values its mode allows. Write margins use
       only the u range where both curves have data.
     - ``tests/test_snm.py`` (short curve, curve that rises, garbled file,
       write curves that share no u range on the old state's side, and the
       write curve's end limit).
   * - R5
     - The 8T bench took the 6T's WL and role rules, so no pass gate was found
       and the read was a 6T read.
     - Serious
     - Roles are found by connection with source and drain either way round,
       each role exactly twice, and the 8T read biases its own nets.
     - ``tests/test_roles.py`` (source and drain swapped, a role missing,
       unequal sides in both orders, parallel devices, a load capacitor and
       an off device). For the 8T, ``tests/test_roles.py`` finds its roles
       with source and drain swapped on both pass gates and the access device,
       and ``tests/test_bench8t.py`` checks that its hold, read and write set
       its own nets and that an undriven RWL stops the bench. signoff's snm8t
       bench on the extracted cell8t prints a read over hold ratio of 1.000
       at all ten corners.
   * - R6
     - The array's cells all start on one side, so half the writes change
       nothing and a dead write driver goes unseen.
     - Serious
     - Each cell starts from an ``.ic`` holding the complement of its first
       written bit, and the bench refuses a run in which a written cell
       does not start there.
     - ``tests/test_arraybench.py``: on a 2x2 array from the tiler at tt
       1.8 V, a dead write-driver pair on column 1 leaves every cell of the
       column on its starting complement and gives errors on all four of its
       reads, and a cell stuck at 0 is read wrong. Output whose starting
       states are off the complement, between the rails or missing is
       refused. In ``signoff run`` on the sources of commit 16e5fc9 all 64
       cells of array8x8 started on the complement at each of the five
       corners.
   * - R7
     - xschem exits 0 and writes an "IS MISSING" comment for a symbol it can't
       find.
     - Serious
     - The project's own ``xschemrc``. Netlisting fails on an "IS MISSING"
       line, an empty subcircuit, or a device count that differs from the
       schematic's.
     - ``tests/test_schematic.py``, whose misspelt symbol must fail.
   * - R8
     - The latch pairs set the offset as much as the input pair, and a large
       input pair kicks a floating bitline hard.
     - Minor
     - Size the input pair, both latch pairs and the tail together, and report
       differential kickback.
     - The sense-amplifier issue. senseamp is not built yet.
   * - R9
     - Narrowing one of four input fingers moves the offset by only a few mV
       against the 30 mV row.
     - Minor
     - The fault narrows both fingers of one side. The review expected it to
       move the offset by -33 mV.
     - The sense-amplifier issue. With the bitlines driven, the fault moved
       the offset by 38 mV on the schematic of commit 2282acd. A 160 fF line
       behaves almost as a driven one, and signoff's faults check caught the
       fault there in the signoff run on the sources of commit 61cda6f.
       Sense amplifier, section Planted faults, gives both runs.
   * - R10
     - The offset bisection clipped at 64 mV and understated sigma.
     - Minor
     - Search over 200 mV either way, and fail a search that ends at a bound.
     - The sense-amplifier issue.
   * - R11
     - CI time on two cores is close to the 60 minute limit.
     - Minor
     - The array runs at five corners, and CI prints the time of every check.
     - ``.ci/run`` prints each step's time and ``signoff run`` each check's.
       With ngspice's KLU solver one corner of array8x8 took 153 to 168 s in
       ``signoff run`` on the sources of commit 16e5fc9, against about 124 s
       for a single 9 ns cycle with the default solver (``doc/array.md``).
   * - R12
     - The kit's sf section is fast n and slow p, against its own comment.
     - Minor
     - Datasheets name each skewed corner by its measured drive.
     - The datasheets are not built yet.
   * - S1
     - The sense-amplifier benches drive the bitlines through the bitline
       resistance, while in a read they float when SAE rises. A driven line
       recovers in picoseconds, so kickback reads low and the offset and
       resolution rows can pass although the input pair loses its gate drive.
     - Serious
     - In saoffset, saresolve and sakick, charge the bitline capacitances to
       the two input voltages, then disconnect both sources before SAE rises,
       and measure with the lines floating.
     - senseamp is not built yet. The rule stands in the pending rows of the
       three benches.
   * - S2
     - In a dummy-A-B-B-A-dummy row on one diffusion, A has two drain regions
       and B one, so A carries about twice B's drain capacitance. A StrongARM
       then leans to one side at zero input, by tens of mV.
     - Serious
     - Draw each of the four ABBA units as a two-finger device with its drain
       in the middle, so that every outer edge and both dummies sit on the
       common source and A and B see equal drain capacitance.
     - prim_abba and senseamp are not built yet. The rule stands in their
       pending rows.
   * - U2
     - ``quire cell`` run from an empty folder finds no kit symbols, because
       xschem reads only the system rc, ``~/.xschem/xschemrc`` and
       ``./xschemrc``, and the project's ``xschemrc`` was not package data.
       Every device then netlists as "IS MISSING".
     - Minor
     - The ``xschemrc``, the signed-off sizing files and the testbench sources
       ship inside the package and are read from there, and the ``xschemrc``
       is passed with ``--rcfile`` on every xschem call.
     - ``tests/test_package.py``, which builds the wheel from a copy of the
       checkout, installs it into a fresh environment and runs ``quire cell``
       and ``quire.cell()`` from empty folders with an empty HOME. It also
       removes each kind of data file in turn and expects a one-line error
       that names it.
   * - U5
     - signoff runs samples side by side from the project root, so a command
       bench that wrote under ``build/`` of the working folder would mix the
       files of two samples.
     - Minor
     - A command bench writes only into ``$SIGNOFF_DIR`` and fails without it.
     - ``tests/test_package.py`` runs ``quire bench snm6t`` without
       ``$SIGNOFF_DIR`` and expects one line and an untouched folder.
       ``tests/test_noise.py`` refuses each missing variable of the noise bench.
   * - U6
     - The cell-ratio patch named ``designs/cell6t.toml``, which moved into the
       package. A patch that no longer applies makes its fault crash, which is
       no catch.
     - Minor
     - Every fault patch names the file where its code now lives.
     - ``tests/test_faults.py`` applies every patch to a copy of the files it
       touches and fails on an offset, fuzz or rejected hunk, and checks that
       each says in its first line that it is a deliberate test bug.
   * - U1
     - The input-narrow fault gave \|mean\| + 3 sigma = 27.35 mV on a 20 fF
       floating bitline, under the 30 mV row, so its entry was a listed miss
       in ``signoff/pending``, and a listed miss blocks every release.
     - Serious
     - The bitlines stay floating, as the second review of the plan asks.
       Each deck defaults to the load of the 5 to 160 fF range that is worst
       for its row, 160 fF for ``saoffset``, where a narrow input side is no
       longer hidden by its smaller kickback. Rows of our own hold the other
       end to the same limits.
     - signoff's faults check, which runs ``spec:senseamp_offset`` at 160 fF
       on the patched copy, and ``signoff/pending``, which no longer lists
       the fault. ``doc/senseamp.md`` gives the run and explains why a light
       line hides the fault.
   * - U3
     - A hand estimate left half of the light-load cancellation at 160 fF,
       which would put the fault's figure near 35 to 38 mV, a thin catch.
     - Minor
     - None needed in the design. The catch is measured, and its margin is
       recorded with its run.
     - The fault's figure in ``doc/senseamp.md`` (Planted faults), from the
       faults check of the signoff run named there.
   * - U4
     - A ``saresolve`` that runs both input signs could time a decision that
       went the wrong way, or time only one sign of an asymmetric layout.
     - Minor
     - Each sign checks that its own output ends high, a wrong-way or
       missing decision quits the run with exit 1, and ``t_resolve`` is
       printed once for each sign, so that signoff judges both.
     - ``tests/test_senseamp_bench.py``: the amplifier with MNA and then MNB
       at half width, so that each sign is the slower once, crossed outputs
       and stand-ins that decide the wrong way on either sign or never
       decide, which must void the run, and a deck that prints
       ``t_resolve`` once or three times, which must be refused.
   * - U7
     - The plan's CI budget gave the array's five corners too little time:
       up to 200 s each on 2 cores take three rounds, about 10 minutes.
     - Minor
     - The budget table was corrected to about 52 minutes in all.
     - array8x8 is not built yet. Its issue carries the budget, and the CI
       time of each change is reported with it.
   * - Probe, light line
     - The resolve row failed on a 5 fF bitline, 359.7 ps at ss_1v62 against
       300 ps, because the input pair's channel charge kicked the floating
       line down by up to 920 mV and took away its own gate drive.
     - Serious
     - A kickback-cancelling pair, MKA on BL and MKB on BLB with drain and
       source on SAE, returns about a third of that charge as SAE rises. The
       sizing was then chosen over 5 to 160 fF in four recorded attempts.
       The issue that took the amplifier over that range set targets tighter
       than the rows' limits, and each attempt was measured against them.
     - ``saresolve`` now defaults to 5 fF, the row ``senseamp_resolve_heavy``
       holds 160 fF, and the attempts and the fresh draws are in
       ``doc/senseamp.md`` (Bitline range) with their seeds and commands.
       Sense amplifier, section Bitline range, gives the targets and the
       chosen sizing's draws, which meet them.
   * - Probe, undecided step
     - One offset sample at 5 fF (sample 5 of signoff's draw, tt_1v62) ended
       undecided at -1.37 mV with the outputs 0.61 V apart, and the symmetric
       schematic without mismatch stayed undecided at its first step,
       vin = 0, on 5 fF.
     - Serious
     - The cause is metastability, since a bisection converges onto the
       trip point. An undecided step is run again one final step either
       side, and when those two decide each way the search ends there. Any
       other undecided step still fails the run.
     - ``tests/test_senseamp_bench.py``: a stand-in whose trip point falls
       inside an undecided step is accepted, and undecided windows of 1.1
       steps and of 10 steps still fail. ``doc/senseamp.md`` (Benches) gives
       the runs that found the cause.
   * - T1
     - signoff's area figure is the bounding box of every layer. A thin cell
       whose shared contacts and taps sit whole on its edges carries their
       implant and nwell overhang outside its pitch, so its box stays near
       6 um2 even before the cross-coupling and word-line contacts, against a
       stretch row of 5 um2.
     - Serious
     - The floor was worked out from the kit's rules before drawing, three
       attempts were drawn and signed off (shared edge contacts, contacts
       inside, a narrower pull-down with a longer pass gate), the pitch area
       is printed beside signoff's figure, and the stretch row stays open
       with the best figure. The limit is unchanged. The finding's own floor
       of 0.86 um by 4.10 um leaves out the cross-coupling pads and the
       word-line contacts, which Compact 6T cell, section Floor arithmetic,
       adds back. The array-cell issue set 7.5 um2 as a first bar, which that
       arithmetic also puts below what a thin cell reaches under the kit's
       periphery rules.
     - The floor and the three attempts in ``doc/layout_6t.md``, each with
       the run that measured it, and the ``unmet:spec:cell6t_area`` row of
       ``signoff/pending``.
   * - T6
     - An array cell without taps would leave the lone cell's nwell without
       an n-tap (nwell.4) and its diffusion out of the latch-up tap distance,
       which reopens R2.
     - Minor
     - The lone cell keeps a p-tap on a corner and an n-tap on an edge, each
       whole and centred there, so that the array shares them.
     - signoff's drc check of ``cell6t`` and ``tile6t_2x2`` under Magic's
       full rules and the kit's KLayout deck, and
       ``tests/test_layout.py``, which finds both taps centred on the
       boundary. Compact 6T cell, section Floor plan, describes the taps.
   * - T2
     - In a cell with two word lines and drain-only pfets (drain and source on
       a storage node, gate on a word line), the role rules found four pass
       gates and four pull-ups, so "each role exactly twice" failed.
     - Serious
     - A device with drain and source on one net is a load capacitor and takes
       no role. ``--port`` names the word line under test, and the bench holds
       every other one low and leaves its devices out of the roles.
     - ``tests/test_foreign.py`` measures a hand-written cell with a parked
       second port and a drain-only pfet on each storage node, with two PG,
       two PD and two PU found, and ``tests/test_roles.py`` finds the roles on
       each of its word lines in turn and refuses an unknown one.
   * - T3
     - ``special_nfet_latch`` has a model near W = 0.21 um only, so a netlist
       whose parallel pull-downs were merged into one device of 0.42 um stops
       ngspice with "could not find a valid modelname".
     - Serious
     - Parallel devices of one role are summed only in the role table and the
       ratios, and simulated as drawn.
     - ``tests/test_foreign.py``, in which a 6T in the kit's special latch
       devices with each pull-down split in two gives the hold and read SNM
       of the same cell written with ``m=2`` on the unit device within 1 mV,
       and its role table shows the summed width.
   * - T4
     - A read port drawn at 0.42 um can't be halved, since a 0.21 um device
       has no model, so the simulation would crash instead of failing the
       read-current row. Two on-resistances in series miss the port's current
       by about 20 percent.
     - Serious
     - Both read devices are 0.84 um wide. The row ``cell8t_read_current``
       holds the current at ss 1.62 V to 70 percent of the second calculation
       there, which solves the middle node from single-device sweeps.
     - ``tests/test_readcurrent.py`` holds the bench's read current on a
       hand-written 8T in the format of Magic's extraction and the second
       calculation within 5 percent at tt 1.8 V, and the series figure more
       than 10 percent away. The fault
       ``cell8t_driver_half`` in signoff's faults check plants the driver at
       0.42 um, where ``quire read-current`` gives 84.1 uA against the
       105.7 uA floor. The 8T bit cell, section Read port sizing, gives the
       width's reason and these runs.
   * - T5
     - The edge cells' whole shapes stick out past their boundary, so a tap
       strip placed on the array's boundary overlaps their implants.
     - Minor
     - The tiler places each edge strip from the cells' bounding box, its
       implant 0.38 um (psdm.1) clear of it. A first placement 0.27 um clear
       gave psdm.1 at eight places along the left edge.
     - The drc check of ``signoff run`` on the sources of commit 16e5fc9,
       which found no violation in array8x8 with its strips and outer
       edges, and ``tests/test_array.py``, which holds the strips' implant
       gap on a small cell and refuses a rail that does not reach both
       edges or is too thin for its via.
   * - T7
     - The plan gave two port lists for the 8T cell.
     - Minor
     - One list, WBL WBLB WWL RWL RBL VDD VSS, in the schematic table, the
       layout's labels and ``signoff/quire.toml``.
     - signoff's lvs check of ``cell8t`` and ``tile8t_2x2`` against that list,
       ``tests/test_layout.py`` (each port labelled on metal) and
       ``tests/test_cell.py`` (the subcircuit line of a drawn 8T sizing).
   * - V4
     - Views staged beside the target fail to move in with EXDEV when the
       target links to another file system, four renames of two concurrent
       runs can interleave, and both runs write the same device files.
     - Serious
     - ``quire cell`` resolves the target's real path, stages the four views
       in a folder inside it and moves them in only once all are written and
       checked. It holds an exclusive ``flock`` on the target folder from the
       device drawing to the last rename, and other cells and the device
       cache are left alone.
     - ``tests/test_views_all_or_none.py``: a failed 8T run leaves an
       existing folder byte-identical and a new one absent or empty, 20
       rounds of two concurrent runs with different pull-down widths leave a
       netlist and a GDS of one width (the test fails on the code before this
       change), a run waits while another process holds the lock, and a
       target linked to a folder on ``/dev/shm`` gets its views.
   * - V (checked)
     - The reviewer checked that the written-out header loads the same models
       as the ``.lib`` line.
     - Sound
     - quire's runs write the section's ``.param`` and ``.include`` lines,
       read from the combined library at run time.
     - ``tests/test_model_header.py`` holds the drain currents of an nfet, a
       pfet and a special latch nfet through both headers at sf and at tt_mm
       with a seed at -40 C, and every SNM figure of the schematic cell at
       the ten corners through both headers within 0.01 mV.
   * - V2
     - Our port labels sit on the label purpose, which Magic reads as plain
       text, so ``lef write`` gives no pin, ``port makeall`` also makes pins
       of q and qb, and the bit cells' edge metal lies outside a SIZE taken
       from the pitch.
     - Serious
     - ``quire views`` writes a copy of the GDS in which only the labels of
       the schematic's ports move to the pin purpose with the metal under
       them, and sets Magic's ``FIXED_BBOX`` over every li1, met1 and met2
       shape. It refuses a LEF whose pins differ from the ports.
     - ``tests/test_views.py``, which requires each block's LEF pins to be
       exactly its schematic's ports (cell6t's without q and qb) and cell6t's
       SIZE to cover its routing shapes, and signoff's lef check of the nine
       blocks.
   * - V6
     - ``[library] lef`` would apply to cell6t_pd084 and cell6t_pd126, which
       get no LEF.
     - Minor
     - Both say ``lef = ""`` in ``signoff/quire.toml``.
     - signoff's lef check, which notes that no LEF is named for the two.
   * - V5
     - The device cache was keyed on the device's fields only, so a change to
       the Tcl that draws a device reused the cached GDS and an XOR of the
       refactored layouts could come out empty, and xschem's ``sch_path``
       line holds the checkout's path, so two netlists are never
       byte-identical.
     - Serious
     - A device's cache name hashes the Tcl that draws it as well as its
       fields. Both sides of the layout-code refactor were built from
       ``make clean`` in one clone, the refactor's commit (6c85ef0) against
       the commit before it (f718491), and netlists are compared without the
       ``sch_path`` line. The XOR came before the change of ``prim_abba``'s
       dummies.
     - ``tests/test_layout.py``, in which a change to the drawing Tcl changes
       the device's name, and ``benchmarks/compare_builds.py`` with its tests,
       which found every layer's XOR empty and the labels equal for all nine
       blocks and both other 6T sizings, and every netlist identical but for
       ``sch_path``. A first copy of that script kept no reference to the
       layouts it read, so every XOR came out empty whatever the layouts
       held. The committed script keeps them, and its test moves one shape
       by 5 nm and requires the XOR to find it.
   * - V3
     - The plan kept only the write trip at fs_1v62 and 125 C as a CI row,
       while the read SNM at sf_1v62 and -40 C keeps less margin over its
       280 mV target.
     - Serious
     - Both points are rows of our own, each naming its corner, and the
       study added the least-margin points of the 8T, the sense amplifier
       and the array.
     - ``cell6t_read_target_cold`` (304.86 mV in the study),
       ``cell6t_write_trip_hot`` (356.65 mV), ``cell8t_write_trip_hot``,
       ``cell8t_read_current_hot``, ``senseamp_resolve_hot`` and
       ``array_pattern_errors_hot`` in signoff's spec check, from the runs
       named in the Crossing study page.
   * - V8
     - A temperature row without corners runs at all ten, for the array 20
       runs of up to 200 s, past the 60 minute limit on 2 cores.
     - Minor
     - Every crossing row names its corners, so the six add one array run
       and a few short ones.
     - ``.ci/run`` prints each step's time and ``signoff run`` each check's.
       The CI run on commit b50f5b7, before the six rows, took 1714 s on
       2 cores, 998 s of it in the spec check. The run on commit 63ded80,
       with the six rows and the offset bench's longer window, took 2018 s,
       1189 s of it in the spec check, within the 45 minutes that the array
       issue allows.
   * - V1
     - Every ``signoff run``, ``--only`` included, empties
       ``build/signoff/quire`` first, so after ``make lvs`` there is no
       ``spec/values.csv`` to make pages from, and signoff builds nothing, so
       the views that it compares must exist before the run.
     - Serious
     - ``make views`` writes the symbols, LEF and Verilog model and is a
       prerequisite of ``make signoff``. ``make datasheets`` reads the
       ``report.json`` and bench folders of one whole run, refuses a run
       that ``--only`` cut short, and copies what the pages use into
       ``doc/datasheets/figures.json`` with the run's commit and command.
       ``make views`` writes the pages and plots again from that file
       without a run.
     - ``tests/test_datasheets.py``: a report with the verdict PARTIAL is
       refused, each committed page equals its page rendered from the
       committed figures, every row of the specification is on a page as
       the copied report of the run gives it, and the 6T page's read SNM
       equals that report's figure exactly. The views are covered by V2.
   * - V7
     - ``spec/values.csv`` has no limit or status, and lists the offset row
       twice per corner (-15.21 and 18.54 mV at tt_1v80 in the plan's
       example), so pages made from it could print the wrong end.
     - Minor
     - The generator takes each row's worst figure, corner and status from
       the spec check of ``report.json``, its limit from the specification,
       and its reason from ``signoff/pending`` when unmet. It checks that the
       figure is the worst end of the range that the report prints, and
       that the offset samples in the run's folders give the offset rows'
       figures again.
     - ``tests/test_datasheets.py``: the worst of unequal values in both
       orders for a floor, a ceiling and a two-sided row, a report figure
       that is not the worst end of its range refused for each kind, a row
       just past its limit printed unmet with its reason, an unmet row
       without a reason refused, and offset samples that disagree with the
       report refused.
   * - Late write
     - Write drivers switched on inside a word-line pulse left the Verilog
       model's old word, silently.
     - Minor
     - The model judges the bitlines whenever they change during the pulse.
     - ``tests/test_replay.py``, bitlines driven while the word line is high.
   * - SAE drive
     - The documents gave no SAE edge or reset time, and a reported kit
       ``buf_8`` on SAE fails the resolve row.
     - Minor
     - Both conditions are stated beside the rows.
     - Sense amplifier datasheet, Specification rows, and Sense amplifier,
       Benches.
