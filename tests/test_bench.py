"""quire.bench: the signoff command bench on a hand-written netlist, and the command's errors."""

import re
from pathlib import Path

import pytest

from quire import bench, cli, spice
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
    assert set(figures) == {"hold_snm", "read_snm"}
    # schematic level, PD 0.84/0.15, PG 0.42/0.15, PU 0.42/0.15: about 705 and 417 mV
    assert 690 < float(figures["hold_snm"]) < 720
    assert 400 < float(figures["read_snm"]) < 430
    assert (tmp_path / "hold.txt").is_file() and (tmp_path / "read.txt").is_file()


def test_bench_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "* no models\n")
    assert cli.main(["bench", "snm6t"]) != 0
    error = capsys.readouterr().err
    assert "tt_1v80" in error and str(tmp_path) in error and "hold_snm" not in error


def test_bench_refuses_a_netlist_that_cannot_be_opened(monkeypatch, tmp_path):
    netlist = tmp_path / "closed.spice"
    netlist.write_text(".subckt cell6t BL BLB WL VDD VSS\nR1 BL q 1k\n.ends\n")
    signoff_environment(monkeypatch, tmp_path, "* none\n", netlist)
    with pytest.raises(QuireError, match="net q reaches no MOS gate"):
        bench.run("snm6t")


def test_deck_drives_both_gates_from_one_sweep(tmp_path):
    deck = bench.write_deck(tmp_path, tmp_path / "h.spice", (CASES / "cell6t_magic.spice").read_text(), 1.62)
    text = deck.read_text()
    # Magic's port order VDD VSS WL BL BLB, then Q Q_gate QB QB_gate
    assert "Xcell vdd vss wl bl blb q sw qb sw cell6t" in text
    assert text.count("dc vsw 0 1.62 0.001") == 2 and "alter vwl dc=1.62" in text


@pytest.mark.parametrize("argv, message", [
    (["snm", "cell6t", "--corners", "xx"], "unknown process corner xx"),
    (["snm", "cell9t"], "unknown cell cell9t"),
    (["snm", "cell6t", "--netlist", "no/such.spice"], "no netlist"),
    (["snm", "cell6t", "--mode", "write"], "not measured yet"),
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
    header = spice.model_header(spice.corner("ss", 1.62))
    assert "sky130.lib.spice ss\n" in header and ".param vdd=1.62" in header
