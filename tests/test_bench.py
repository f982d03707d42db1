"""quire.bench: the signoff command bench on a hand-written netlist, and the command's errors."""

import re
from pathlib import Path

import numpy as np
import pytest

from quire import bench, cli, pdk, snm, spice
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"


def signoff_environment(monkeypatch, folder, header_text, netlist=CASES / "cell6t_schematic.spice"):
    header = folder / "header.spice"
    header.write_text(header_text)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt_1v80", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, str(value))


def test_bench_snm6t_at_tt_1v80(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, spice.model_header(spice.corner("tt", 1.8), seed=1))
    assert cli.main(["bench", "snm6t"]) == 0
    figures = dict(re.findall(r"^(\w+) = ([-\d.]+)$", capsys.readouterr().out, re.MULTILINE))
    assert set(figures) == {"hold_snm", "read_snm", "write_snm", "write_trip", "cell_ratio", "pullup_ratio"}
    # schematic level, PD 0.42/0.15, PG 0.42/0.36, PU 0.42/0.15: about 722, 384, 625 and 606 mV
    assert 705 < float(figures["hold_snm"]) < 735
    assert 370 < float(figures["read_snm"]) < 400
    assert 610 < float(figures["write_snm"]) < 640
    assert 590 < float(figures["write_trip"]) < 620
    assert float(figures["cell_ratio"]) == 2.4 and float(figures["pullup_ratio"]) == 2.4
    for name in bench.DATA:
        assert (tmp_path / f"{name}.txt").is_file()


def test_bench_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "* no models\n")
    assert cli.main(["bench", "snm6t"]) != 0
    error = capsys.readouterr().err
    assert "tt_1v80" in error and str(tmp_path) in error and "hold_snm" not in error


def test_bench_refuses_a_netlist_that_cannot_be_opened(monkeypatch, tmp_path):
    netlist = tmp_path / "closed.spice"
    netlist.write_text(".subckt cell6t BL BLB WL VDD VSS\nR1 BL q 1k\n.ends\n")
    signoff_environment(monkeypatch, tmp_path, "* none\n", netlist)
    with pytest.raises(QuireError, match="expected one cross-coupled pair of inverters, found none"):
        bench.run("snm6t")


def test_deck_drives_both_gates_from_one_sweep(tmp_path):
    deck = bench.write_deck(tmp_path, tmp_path / "h.spice", (CASES / "cell6t_magic.spice").read_text(), 1.62)
    text = deck.read_text()
    # Magic's port order VDD VSS WL BL BLB, then Q Q_gate QB QB_gate
    assert "Xcell vdd vss wl bl blb q sw qb sw cell6t_open" in text
    # the closed copy shows its storage nets as ports, for its .nodeset and its data
    assert "Xtrip vdd vss trip_wl trip_bl trip_blb trip_q trip_qb cell6t" in text
    assert text.count("dc vsw 0 1.62 0.001") == 4 and "alter vwl dc=1.62" in text
    assert "dc vtrip_bl 1.62 0 -0.001" in text and ".nodeset v(trip_q)=1.62 v(trip_qb)=0" in text
    # the opened copy is renamed, so that the closed cell keeps its own name
    assert ".subckt cell6t_open" in (tmp_path / "cell6t_open.spice").read_text()


@pytest.mark.parametrize("argv, message", [
    (["snm", "cell6t", "--corners", "xx"], "unknown process corner xx"),
    (["snm", "cell9t"], "unknown cell cell9t"),
    (["snm", "cell6t", "--netlist", "no/such.spice"], "no netlist"),
    (["snm", "cell6t", "--mode", "hold,writ"], "unknown mode writ"),
    (["snm", "cell6t", "--mode", ","], "unknown mode (none)"),
])
def test_snm_command_errors(argv, message, capsys):
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


def test_corners_of_the_specification():
    names = [entry.name for entry in spice.corners()]
    assert len(names) == 10 and "sf_1v62" in names
    chosen = spice.select(["tt", "sf_1v62"], [1.62, 1.8])
    assert [entry.name for entry in chosen] == ["tt_1v62", "tt_1v80", "sf_1v62"]
    assert spice.corner("ss", 1.62).name == "ss_1v62"
    header = spice.model_header(spice.corner("ss", 1.62)).splitlines()
    models = pdk.combined_lib().parent.absolute()
    assert f".include {models / 'continuous' / 'models_fet.spice'}" in header
    assert f".include {models / 'continuous' / 'parameters_fet_ss.spice'}" in header
    assert ".param MC_MM_SWITCH=0" in header and ".param vdd=1.62" in header
    assert not any(line.startswith(".lib") for line in header)


def figures_with(write0, write1):
    lobe = snm.Butterfly(q0=0.5, q1=0.5)
    square = snm.Square(0.0, 0.0, 0.1)
    return bench.Figures(hold=lobe, read=lobe, write0=snm.WriteMargin(write0, square),
                         write1=snm.WriteMargin(write1, square), write_trip=0.4, cell_ratio=2.0, pullup_ratio=1.0)


@pytest.mark.parametrize("write0, write1", [(0.62, 0.58), (0.58, 0.62), (0.3, -0.05), (-0.05, 0.3)])
def test_write_snm_is_the_lesser_sense_in_either_order(write0, write1):
    assert figures_with(write0, write1).printed()["write_snm"] == pytest.approx(min(write0, write1) * 1e3)


@pytest.mark.parametrize("first, second", [(0.62, 0.58), (0.58, 0.62)])
def test_worst_corner_in_either_order(first, second):
    one, two = spice.corner("tt", 1.8), spice.corner("ss", 1.62)
    rows = [(one, figures_with(first, 0.7), None), (two, figures_with(second, 0.7), None)]
    assert bench.worst_corner(rows, "write0") == (one if first < second else two)
    assert bench.worst_corner(rows, "write1") is None  # all equal: nothing to mark


def test_limits_row_comes_from_the_specification():
    limits = bench.limits_row()
    assert limits["read_snm"] == ">= 150, >= 280" and limits["write_trip"] == ">= 300"
    assert "write_snm" not in limits  # a stretch row is no limit


def test_write_trip_matches_a_slow_transient_ramp(tmp_path):
    # Second measurement of the trip: BL ramps from VDD to 0 in 2 us on the closed cell, slow
    # enough (0.9 mV/ns) for the cell to follow, and the trip is BL where q falls through qb.
    netlist = (CASES / "cell6t_schematic.spice").read_text()
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(spice.corner("tt", 1.8)))
    dc = bench.measure(tmp_path / "dc", header, netlist, 1.8)
    folder = tmp_path / "ramp"
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist)
    deck = folder / "ramp.sp"
    deck.write_text(f"""* write trip by a slow BL ramp
.include {header}
.include {folder / 'cell.spice'}
Xtrip bl blb wl vdd 0 cell6t
Vvdd vdd 0 1.8
Vwl wl 0 1.8
Vblb blb 0 1.8
Vbl bl 0 pwl(0 1.8 2u 0)
.ic v(xtrip.q)=1.8 v(xtrip.qb)=0
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2u
wrdata ramp.txt v(bl) v(xtrip.q) v(xtrip.qb)
quit
.endc
.end
""")
    spice.run_ngspice(deck, folder)
    data = snm.read_wrdata(folder / "ramp.txt")
    difference = data["v(xtrip.q)"] - data["v(xtrip.qb)"]
    assert difference[0] > 1.0
    index = int(np.flatnonzero(difference <= 0)[0])
    before, after = difference[index - 1], difference[index]
    bl = data["v(bl)"]
    ramp_trip = bl[index - 1] + (bl[index] - bl[index - 1]) * before / (before - after)
    print(f"write trip at tt_1v80: DC sweep {dc.write_trip * 1e3:.2f} mV, ramp {ramp_trip * 1e3:.2f} mV")
    assert 0.55 < dc.write_trip < 0.75
    assert abs(ramp_trip - dc.write_trip) < 3e-3
