"""quire.balance: storage-node capacitance of an extracted cell by ngspice's device figures and by hand."""

from pathlib import Path

import pytest

from quire import balance, bench, cli, spice
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
CELL = CASES / "balance_cell6t.spice"


def read(text):
    cell = balance.read_cell(text)
    balance.check_nodes(cell)
    return cell


def test_hand_estimate_of_the_hand_written_cell():
    # The kit at tt (continuous/models_fet.spice and its parameters), in fF and um:
    #   nfet_01v8: Cox = 3.9 * 8.85418e-3 / 4.148 = 8.3248 fF/um2, cgso = cgdo = 0.2449068,
    #     cf = 0.0014067, cgbo = 0.0001 fF/um; cj = 1.35 fF/um2, cjsw = 0.0367354, cjswg = 0.2382328 fF/um
    #   pfet_01v8: Cox = 3.9 * 8.85418e-3 / 4.23 = 8.1634, cgso = cgdo = 0.0524893, cf = 0.012, cgbo = 0;
    #     cj = 0.7408, cjsw = 0.0989889 * 0.7408 / 0.73802 = 0.0992614, cjswg = 0.2391550 * 1.0037668 = 0.2400559
    # q of balance_cell6t.spice:
    #   X2 gate (on the piece q__1), n 0.84/0.15: 0.126 * 8.3248 + 0.84 * (2 * 0.2449068 + 2 * 0.0014067)
    #     + 0.15 * 0.0001 = 1.048925 + 0.413807 + 0.000015                               = 1.462747
    #   X3 gate, p 0.42/0.15: 0.063 * 8.1634 + 0.42 * (2 * 0.0524893 + 2 * 0.012)       = 0.568467
    #   X5 drain, n 0.84: 0.2436 * 1.35 + (2.26 - 0.84) * 0.0367354 + 0.84 * 0.2382328
    #     + 0.84 * (0.2449068 + 0.0014067) = 0.328860 + 0.052164 + 0.200116 + 0.206903  = 0.788043
    #   X4 drain, n 0.42: 0.164430 + 1.0 * 0.0367354 + 0.100058 + 0.103452             = 0.404675
    #   X1 drain, p 0.42: 0.1218 * 0.7408 + 1.0 * 0.0992614 + 0.42 * 0.2400559
    #     + 0.42 * (0.0524893 + 0.012) = 0.090229 + 0.099261 + 0.100823 + 0.027086       = 0.317400
    #   wiring: Cw2 0.5 + Cw4 0.1 + Cw5 0.05 (Cw6 joins q to its own piece and counts not) = 0.65
    #   C(q) = 4.191332 fF; qb has the same devices and 0.3 fF of wiring:              C(qb) = 3.841332 fF
    cell = read(CELL.read_text())
    q, parts = balance.estimate(cell, "q")
    qb, _ = balance.estimate(cell, "qb")
    assert q * 1e15 == pytest.approx(4.191332, rel=1e-4)
    assert qb * 1e15 == pytest.approx(3.841332, rel=1e-4)
    assert {(part.device, part.terminal) for part in parts} == {
        ("X1", "d"), ("X2", "g"), ("X3", "g"), ("X4", "d"), ("X5", "d"), ("wiring", "")}
    assert balance.wiring(cell, "q") == pytest.approx(0.65e-15)


def test_kit_parameters_come_from_the_combined_library():
    models = balance.kit()
    nfet = models.model("sky130_fd_pr__nfet_01v8", 0.84, 0.15)
    pfet = models.model("sky130_fd_pr__pfet_01v8", 0.42, 0.15)
    # the bins that ngspice reports for these devices (`show` of the run below)
    assert nfet.bin == "nshort_model.40" and pfet.bin == "pshort_model.48"
    assert nfet.source.name == pfet.source.name == "models_fet.spice"
    assert (nfet.toxe, pfet.toxe) == (4.148e-9, 4.23e-9)
    assert nfet.cjs == pytest.approx(1.35e-3) and pfet.cjs == pytest.approx(7.408e-4)
    assert nfet.inner == "msky130_fd_pr__nfet_01v8" and nfet.permod == 1


def test_extracted_figure_against_the_hand_estimate(tmp_path):
    # One ngspice run (about 5 s) of the hand-written cell at tt 1.8 V. The device terms of each
    # node, while it holds 1, come to 2.976 fF: the gate of the on pull-down 1.272, the drains of
    # the on pull-up 0.633 (its intrinsic cdd 0.312 with it), of the off pull-down 0.535 and of the
    # off pass gate 0.278, and the gate of the off pull-up 0.258. The hand estimate's 3.541 fF is
    # higher: its gates take the drawn W L rather than BSIM4's Weff Leff (0.80 by 0.126 um for the
    # pull-down), and its junctions stand at zero bias rather than 1.8 V reversed. With the wiring,
    # C(q) = 3.626 fF against 4.191 and C(qb) = 3.276 fF against 3.841.
    result = balance.measure(CELL.read_text(), tmp_path)
    assert result.q.extracted * 1e15 == pytest.approx(3.626, rel=0.02)
    assert result.qb.extracted * 1e15 == pytest.approx(3.276, rel=0.02)
    for node in (result.q, result.qb):
        assert 0.8 < node.ratio < 0.95       # a factor of 2 either way falls far outside
        assert node.agrees
    assert result.ok and result.corner.name == "tt_1v80"
    # the devices weigh alike on both sides, so the ratio is that of the wiring's difference
    assert result.ratio == pytest.approx(3.626 / 3.276, rel=0.01)
    assert result.ratio > 1
    deck = (tmp_path / "balance.sp").read_text()
    assert ".nodeset v(xq.q)=1.8 v(xq.qb)=0 v(xqb.q)=0 v(xqb.qb)=1.8" in deck
    assert "@m.xq.x2.msky130_fd_pr__nfet_01v8[cgg]" in deck
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("path, message", [
    (CASES / "balance_no_q.spice", "has no net q on a device"),
    (CASES / "balance_no_qb.spice", "has no net qb on a device"),
    (CASES / "balance_garbled.spice", "unparsed device line X1: w=wide is not a plain number"),
])
def test_refused_netlists(path, message, tmp_path):
    with pytest.raises(QuireError, match=message) as error:
        balance.measure(path.read_text(), tmp_path)
    assert "\n" not in str(error.value)
    assert not (tmp_path / "balance.sp").exists()


@pytest.mark.parametrize("old, new, message", [
    ("X3 VDD q qb VDD", "X3 VDD q qb", "unparsed device line X3: 3 terminals before the model"),
    ("ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15\nR0", "w=0.84 l=0.15\nR0", "X5: no ad as pd ps"),
    ("R0 q q__1 12.5", "D0 q VSS diode", "unparsed device line D0"),
    ("Cw3 qb VSS 0.2f", "Cw3 qb VSS", "unparsed device line Cw3"),
    ("X0 BLB WL qb VSS sky130_fd_pr__nfet_01v8", "X0 BLB WL qb VSS sky130_fd_pr__cap_mim_m3_1", "not a kit MOS"),
])
def test_garbled_lines(old, new, message):
    text = CELL.read_text()
    assert old in text
    with pytest.raises(QuireError, match=message):
        read(text.replace(old, new))


def test_storage_nodes_must_be_the_cross_coupled_pair():
    # q and qb swapped on the pull-up of qb's gate: no inverter pair is left on q and qb
    text = CELL.read_text().replace("X3 VDD q qb VDD", "X3 VDD qb q VDD")
    with pytest.raises(QuireError, match="cross-coupled pair"):
        read(text)


@pytest.mark.parametrize("extracted, passes", [(1.49, True), (1.51, False), (1 / 1.51, False), (1 / 1.49, True),
                                                 (1.5, True), (1 / 1.5, True)])
def test_factor_limit(extracted, passes):
    assert balance.agrees(extracted * 2e-15, 2e-15) is passes
    assert balance.Node("q", extracted * 2e-15, 2e-15).agrees is passes


def balance_of(q, qb, estimate=3e-15):
    return balance.Balance("cell6t", balance.corner(), balance.Node("q", q, estimate), balance.Node("qb", qb, estimate))


@pytest.mark.parametrize("q, qb, ratio", [(4.2e-15, 3.5e-15, 1.2), (3.5e-15, 4.2e-15, 3.5 / 4.2)])
def test_ratio_either_way(q, qb, ratio):
    result = balance_of(q, qb)
    assert result.ratio == pytest.approx(ratio)
    assert (result.ratio > 1) is (q > qb)


def test_a_failing_node_fails_the_command(monkeypatch, capsys):
    monkeypatch.setattr(balance, "measure", lambda *args, **kwargs: balance_of(3e-15 * 1.51, 3e-15))
    assert cli.main(["snm", "cell6t", "--balance", "--netlist", str(CELL)]) == 1
    captured = capsys.readouterr()
    assert "Storage-node capacitance (extracted, tt 1.8 V)" in captured.out
    assert "1.510 fails" in captured.out and "C(q)/C(qb) = 1.510" in captured.out
    assert "not within a factor of 1.5" in captured.err
    monkeypatch.setattr(balance, "measure", lambda *args, **kwargs: balance_of(3e-15 * 1.49, 3e-15))
    assert cli.main(["snm", "cell6t", "--balance", "--netlist", str(CELL)]) == 0
    assert "fails" not in capsys.readouterr().out


def test_a_run_without_the_figures_is_refused():
    cell = read(CELL.read_text())
    with pytest.raises(QuireError, match=r"ngspice ended without @m\.xq\.x1\.msky130_fd_pr__pfet_01v8\[vds\]"):
        balance.device_parts({}, "xq", cell, "q")
    output = "v(xq.q) = 1.8\n@m.xq.x1.msky130_fd_pr__pfet_01v8[vds] = 2.5e-08\n"
    assert balance.printed(output)["@m.xq.x1.msky130_fd_pr__pfet_01v8[vds]"] == 2.5e-08


def test_a_missing_kit_parameter_is_refused(tmp_path):
    (tmp_path / "models.spice").write_text(
        ".param sw_x = {1+0}\n"
        ".subckt sky130_fd_pr__nfet_01v8 d g s b\n"
        "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
        ".model nshort_model.1 nmos\n"
        "+ lmin = 1e-7 lmax = 1e-5 wmin = 1e-7 wmax = 1e-4 epsrox = 3.9\n"
        "+ cgso = {2e-10*sw_x} cgdo = 2e-10 cgbo = 0 cf = 0 cjs = 1e-3 cjsws = 1e-11 cjswgs = 1e-10 permod = 1\n"
        ".ends sky130_fd_pr__nfet_01v8\n")
    (tmp_path / "kit.lib.spice").write_text(".lib tt\n.include models.spice\n.endl tt\n")
    models = balance.Kit(tmp_path / "kit.lib.spice", "tt")
    with pytest.raises(QuireError, match="model nshort_model.1 .* has no toxe"):
        models.model("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    with pytest.raises(QuireError, match="no .subckt sky130_fd_pr__pfet_01v8"):
        models.model("sky130_fd_pr__pfet_01v8", 0.42, 0.15)
    with pytest.raises(QuireError, match="no section .lib ss"):
        balance.Kit(tmp_path / "kit.lib.spice", "ss")


def test_spice_expressions():
    values = {"a": 2.0}
    assert balance.evaluate("{1.5e-09+a*0.0} + a*agauss(0,1,1)", values.__getitem__) == pytest.approx(1.5e-9)
    assert balance.evaluate("{2.449068E-10/a}", values.__getitem__) == pytest.approx(1.224534e-10)
    assert balance.evaluate("3u*a", values.__getitem__) == pytest.approx(6e-6)
    with pytest.raises(QuireError, match="can't read"):
        balance.evaluate("a ? 1 : 2", values.__getitem__)


def test_the_table_follows_only_the_extracted_netlist():
    assert bench.is_extracted(Path("build/extracted/cell6t.spice"), "cell6t")
    assert not bench.is_extracted(CELL, "cell6t")
    assert balance.corner() == next(entry for entry in spice.corners() if entry.name == "tt_1v80")


def test_the_8t_read_driver_loads_qb(tmp_path):
    # One ngspice run of the hand-written 8T in Magic's format at tt 1.8 V. The read driver's gate
    # hangs on qb alone (on its piece qb__1), so C(qb) exceeds C(q): 3.587 against 2.294 fF when this
    # test was written, while the wiring differs by only 0.02 fF.
    text = (CASES / "cell8t_magic.spice").read_text()
    result = balance.measure(text, tmp_path, cell="cell8t")
    assert 1.0 < (result.qb.extracted - result.q.extracted) * 1e15 < 2.0
    assert result.ratio < 0.75
    deck = (tmp_path / "balance.sp").read_text()
    assert "xq bl blb wl wl bl vdd vss cell8t" in deck


def without(text, names):
    """The netlist with the device lines of names left out."""
    return "".join(line for line in text.splitlines(keepends=True) if line.split()[:1] not in [[name] for name in names])


@pytest.mark.parametrize("dropped, bare", [
    (("Cw3", "Cw4"), "qb"),
    (("Cw2", "Cw4", "Cw5"), "q"),           # Cw6 joins q to its own piece and counts not
    (("Cw2", "Cw3", "Cw4", "Cw5", "Cw6"), "q or qb"),
])
def test_a_netlist_without_parasitics_is_refused(dropped, bare, tmp_path):
    text = without(CELL.read_text(), dropped)
    with pytest.raises(QuireError, match=f"needs an extracted netlist from signoff extract, and cell.spice has no "
                                         f"capacitance on {bare} of .subckt cell6t$"):
        balance.measure(text, tmp_path, source="cell.spice")
    assert not (tmp_path / "balance.sp").exists()


def test_one_capacitor_between_the_nodes_is_parasitics_on_both():
    text = without(CELL.read_text(), ("Cw2", "Cw3", "Cw5", "Cw6"))
    balance.check_extracted(text)
    with pytest.raises(QuireError, match="the netlist has no capacitance on q or qb"):
        balance.check_extracted(without(text, ("Cw4",)))
