"""Inputs that a new user tries: each ends in one line on stderr and exit 2, or works."""

import shutil
from pathlib import Path

import pytest

from quire import bench, cli, pdk, sizing
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
CHECKOUT = Path(__file__).resolve().parent.parent
NOT_TEXT = "is not a text file (byte 0x80 at offset 128 is not UTF-8)"


def refused(argv, capsys):
    """The one line of stderr of a command that must exit 2."""
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("quire: "), error
    return error.strip()


def binary(path):
    path.write_bytes(bytes(range(256)))
    return path.name


@pytest.fixture
def no_runs(monkeypatch):
    """Fail the test if any bench gets as far as a run."""
    def run(*args, **kwargs):
        raise AssertionError("a bench ran on an input that it should have refused")

    monkeypatch.setattr(bench, "measure", run)
    monkeypatch.setattr(bench, "sweep_corners", run)


# Files that are not text

def test_snm_refuses_a_binary_netlist(tmp_path, monkeypatch, capsys, no_runs):
    monkeypatch.chdir(tmp_path)
    name = binary(tmp_path / "binary.spice")
    assert refused(["snm", "foo", "--netlist", name], capsys) == f"quire: netlist binary.spice {NOT_TEXT}"


def test_read_current_refuses_a_binary_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    name = binary(tmp_path / "binary.toml")
    assert refused(["read-current", "--sizing", name], capsys) == f"quire: sizing binary.toml {NOT_TEXT}"
    assert not (tmp_path / "build").exists()


def test_mc_refuses_a_binary_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    name = binary(tmp_path / "binary.spice")
    argv = ["mc", "cell6t", "--runs", "2", "--netlist", name]
    assert refused(argv, capsys) == f"quire: netlist binary.spice {NOT_TEXT}"
    assert not (tmp_path / "build").exists()


def test_check_structure_refuses_a_binary_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    name = binary(tmp_path / "binary.toml")
    assert refused(["check-structure", name], capsys) == f"quire: sizing file binary.toml {NOT_TEXT}"


def test_a_binary_sizing_file_is_refused(tmp_path):
    binary(tmp_path / "cell6t.toml")
    with pytest.raises(QuireError, match=r"sizing file .*cell6t.toml is not a text file"):
        sizing.resolve("cell6t", tmp_path / "cell6t.toml")


def test_a_text_file_still_reads(tmp_path):
    # just inside the limit: text that is all UTF-8, a character beyond ASCII among it
    path = tmp_path / "cell6t.spice"
    path.write_text("* 0.15 µm\n.subckt cell6t a\n.ends\n", encoding="utf-8")
    assert "µm" in pdk.read_text(path)


# The signoff folder

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """The environment of a signoff command bench that gets as far as its run folder."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "header.spice").write_text("* header\n")
    shutil.copy(CASES / "cell8t_magic.spice", tmp_path / "cell8t.spice")
    (tmp_path / "afile").write_text("a file, not a folder\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cell8t.spice"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt_1v80")):
        monkeypatch.setenv(name, value)
    return tmp_path


def test_bench_refuses_a_signoff_dir_that_is_a_file(signoff, monkeypatch, capsys, no_runs):
    monkeypatch.setenv("SIGNOFF_DIR", "afile")
    assert refused(["bench", "snm8t"], capsys) == "quire: $SIGNOFF_DIR afile is not a folder"
    assert (signoff / "afile").read_text() == "a file, not a folder\n"


def test_bench_refuses_a_signoff_dir_below_a_file(signoff, monkeypatch, capsys, no_runs):
    monkeypatch.setenv("SIGNOFF_DIR", "afile/corner")
    error = refused(["bench", "snm8t"], capsys)
    assert error.startswith("quire: can't make the folder $SIGNOFF_DIR afile/corner")


def test_bench_refuses_a_binary_signoff_netlist(signoff, monkeypatch, capsys, no_runs):
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    monkeypatch.setenv("SIGNOFF_NETLIST", binary(signoff / "binary.spice"))
    assert refused(["bench", "noise6t"], capsys) == f"quire: netlist binary.spice {NOT_TEXT}"
    assert not (signoff / "run").exists()


def test_bench_makes_a_missing_signoff_dir(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "run/tt_1v80")
    assert bench.signoff_inputs().folder.is_dir()


# The balance

def test_balance_refuses_the_schematic_netlist(tmp_path, monkeypatch, capsys):
    schematic = CHECKOUT / pdk.BUILD / "netlist" / "cell6t.spice"
    assert schematic.is_file(), f"{schematic} is missing (make netlists writes it)"
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    shutil.copy(schematic, tmp_path / "build" / "netlist" / "cell6t.spice")
    error = refused(["snm", "cell6t", "--balance", "--netlist", "schematic"], capsys)
    assert error == ("quire: the storage-node balance needs an extracted netlist from signoff extract, and "
                     "build/netlist/cell6t.spice has no capacitance on q or qb of .subckt cell6t")
    assert not (tmp_path / "build" / "balance").exists()


def test_balance_runs_on_an_extracted_netlist(tmp_path, monkeypatch, capsys):
    # One ngspice run of the hand-written cell in Magic's format, as in the balance's own tests
    monkeypatch.chdir(tmp_path)
    assert cli.main(["snm", "cell6t", "--balance", "--netlist", str(CASES / "balance_cell6t.spice")]) == 0
    captured = capsys.readouterr()
    assert "C(q)/C(qb) = 1.1" in captured.out and captured.err == ""
    assert (tmp_path / "build" / "balance" / "cell6t" / "balance.sp").is_file()
