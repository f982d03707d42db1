"""quire snm on cells that are not ours: kit special devices, split devices, two ports."""

import contextlib
import csv
import io
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from quire import bench, cli, spice

CASES = Path(__file__).parent / "cases"
SPLIT = CASES / "cell6t_special_split.spice"
UNIT = CASES / "cell6t_special_m2.spice"
TWO_PORTS = CASES / "cell_two_ports.spice"
VDD = 1.8


def snm(monkeypatch, tmp_path, netlist, cell, *options):
    """quire snm at tt 1.8 V from an empty folder; (status, CSV rows)."""
    monkeypatch.chdir(tmp_path)
    table = tmp_path / "snm.csv"
    status = cli.main(["snm", cell, "--netlist", str(netlist), "--corners", "tt_1v80", "--jobs", "1",
                       "--csv", str(table), *options])
    return status, list(csv.DictReader(table.open())) if table.exists() else []


@pytest.fixture(scope="module")
def special(tmp_path_factory):
    """The split cell through the command, and the m=2 cell by the bench beside it."""
    folder = tmp_path_factory.mktemp("unit")
    header = folder / "header.spice"
    header.write_text(spice.model_header(spice.corner("tt", VDD)))
    with pytest.MonkeyPatch.context() as monkeypatch, ThreadPoolExecutor(max_workers=1) as pool:
        unit = pool.submit(bench.measure, folder, header, UNIT.read_text(), VDD, "sram_cell")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            status, rows = snm(monkeypatch, tmp_path_factory.mktemp("split"), SPLIT, "sram_cell")
        unit = unit.result()
    return status, rows, out.getvalue(), unit


def test_split_latch_devices_match_m2_within_1_mv(special):
    status, rows, _, unit = special
    assert status == 0 and rows[0]["error"] == ""
    assert float(rows[0]["hold_snm_mv"]) == pytest.approx(unit.hold.snm * 1e3, abs=1.0)
    assert float(rows[0]["read_snm_mv"]) == pytest.approx(unit.read.snm * 1e3, abs=1.0)
    assert 0 < unit.read.snm < unit.hold.snm


def test_role_table_shows_the_summed_width(special):
    _, rows, printed, _ = special
    pull_downs = [line for line in printed.splitlines() if "XPD_L1 XPD_L2" in line or "XPD_R1 XPD_R2" in line]
    assert len(pull_downs) == 2 and all("0.420" in line and "PD" in line for line in pull_downs)
    assert float(rows[0]["cell_ratio"]) == pytest.approx(3.0)  # 0.42/0.15 over 0.14/0.15


def test_two_ports_with_load_pfets_are_measured(monkeypatch, tmp_path, capsys):
    status, rows = snm(monkeypatch, tmp_path, TWO_PORTS, "cell_two_ports")
    printed = capsys.readouterr().out
    assert status == 0 and rows[0]["error"] == ""
    roles = [line.split()[1] for line in printed.splitlines() if line.split()[1:2] in (["PD"], ["PG"], ["PU"])]
    assert sorted(roles) == ["PD", "PD", "PG", "PG", "PU", "PU"]
    assert "load capacitors, drain and source on one net: XCAP_L XCAP_R" in printed
    assert "XPG1_L on wl1" in printed and "XDUMMY on vss" in printed
    # PD 0.84/0.15 against PG 0.42/0.36: a read well below hold, both open
    assert 650 < float(rows[0]["hold_snm_mv"]) < 750 and 400 < float(rows[0]["read_snm_mv"]) < 550


@pytest.mark.parametrize("netlist, cell, options, message", [
    (CASES / "roles_cell6t_unused_port.spice", "cell6t", [], "port EN has no role"),
    (CASES / "roles_cell6t_no_latch.spice", "cell6t", [], "expected one cross-coupled pair of inverters, found none"),
    (TWO_PORTS, "cell_two_ports", ["--port", "WLX"], "no word line WLX"),
    (CASES / "roles_cell8t_no_read_port.spice", "cell8t", [], "no read port"),
    (SPLIT, "other_name", ["--port", "WL"], None),
])
def test_refusals_are_one_line(monkeypatch, tmp_path, capsys, netlist, cell, options, message):
    if message is None:
        # the file's only .subckt is taken whatever its name; stop it after the roles
        monkeypatch.setattr(bench, "sweep_corners", lambda *args, **kwargs: [])
        monkeypatch.setattr(bench, "print_table", lambda *args, **kwargs: None)
        assert snm(monkeypatch, tmp_path, netlist, cell, *options)[0] == 0
        assert "sram_cell as a 6T" in capsys.readouterr().out
        return
    assert snm(monkeypatch, tmp_path, netlist, cell, *options)[0] == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
