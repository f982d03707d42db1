"""quire.mc and quire.plots: statistics, seeds, the command's errors and a short run under mismatch."""

import csv
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from quire import cli, mc, plots, spice
from quire.pdk import QuireError
from quire.snm import Butterfly

CASES = Path(__file__).parent / "cases"
PNG = b"\x89PNG\r\n\x1a\n"


# Statistics

def test_statistics_by_hand():
    # mean 1520 / 4 = 380; squares 900 + 100 + 100 + 900 = 2000 over n - 1 = 3
    spread = mc.statistics([350.0, 410.0, 370.0, 390.0])
    assert spread.count == 4
    assert spread.mean == pytest.approx(380.0)
    assert spread.sigma == pytest.approx(math.sqrt(2000 / 3))
    assert spread.floor == pytest.approx(380.0 - 4 * 25.819889)
    assert (spread.minimum, spread.maximum) == (350.0, 410.0)


def test_least_and_greatest_in_both_orders():
    assert (mc.statistics([2.0, 5.0]).minimum, mc.statistics([2.0, 5.0]).maximum) == (2.0, 5.0)
    assert (mc.statistics([5.0, 2.0]).minimum, mc.statistics([5.0, 2.0]).maximum) == (2.0, 5.0)


@pytest.mark.parametrize("values", [[], [380.0], [380.0, math.nan], [380.0, math.inf]])
def test_statistics_refuse_too_few_or_garbled_values(values):
    with pytest.raises(QuireError):
        mc.statistics(values)


# Seeds

def test_ngspice_seed_repeats_and_differs():
    assert mc.ngspice_seed(7, 3) == mc.ngspice_seed(7, 3)
    seeds = {mc.ngspice_seed(7, sample) for sample in range(1, 101)}
    assert len(seeds) == 100
    assert mc.ngspice_seed(7, 1) != mc.ngspice_seed(8, 1)
    # seed 0 draws signoff's samples, which carry seeds 1 to N
    assert [mc.ngspice_seed(0, sample) for sample in (1, 2, 100)] == [1, 2, 100]


def test_ngspice_seed_limits():
    assert mc.ngspice_seed(mc.SEED_MAX, mc.RUNS_MAX) <= 2**31 - 1
    for seed, sample in [(-1, 1), (mc.SEED_MAX + 1, 1), (0, 0), (0, mc.RUNS_MAX + 1)]:
        with pytest.raises(QuireError):
            mc.ngspice_seed(seed, sample)


def test_mismatch_header():
    header = spice.model_header(spice.corner("tt", 1.62), seed=500001, mismatch=True)
    assert "sky130.lib.spice tt_mm\n" in header and ".option seed=500001" in header
    with pytest.raises(QuireError, match="needs a seed"):
        spice.model_header(spice.corner("tt", 1.62), mismatch=True)


# The specification's rows

def _rows():
    with open(spice.LIMITS, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def test_spec_row_and_samples_come_from_the_limits():
    rows = _rows()
    assert mc.spec_row("cell6t", "read") == ("cell6t_read_snm", rows["cell6t_read_snm"]["min"])
    assert mc.spec_row("cell6t", "hold") == ("cell6t_hold_snm", rows["cell6t_hold_snm"]["min"])
    assert mc.spec_samples("cell6t") == rows["cell6t_read_snm_mc_mean"]["samples"]


@pytest.mark.parametrize("text", [
    "",
    '[[spec]]\nname = "cell6t_read_snm"\nmin = 150\nunit = "mV"\n' * 2,
    '[[spec]]\nname = "cell6t_read_snm"\nmin = 150\nunit = "mV"\nstretch = true\n',
    '[[spec]]\nname = "cell6t_read_snm"\nunit = "mV"\n',
    '[[spec]]\nname = "cell6t_read_snm"\nmin = 150\n',
    "[[spec]\n",
])
def test_spec_row_refuses_a_missing_or_garbled_row(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(QuireError):
        mc.spec_row("cell6t", "read", limits)


def test_spec_row_refuses_a_missing_file(tmp_path):
    with pytest.raises(QuireError, match="can't read"):
        mc.spec_row("cell6t", "read", tmp_path / "none.toml")


def test_spec_samples_refuses_two_counts(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\ncell = "cell6t"\nsamples = 100\n'
                      '[[spec]]\nname = "b"\ncell = "cell6t"\nsamples = 40\n')
    with pytest.raises(QuireError, match="no single sample count"):
        mc.spec_samples("cell6t", limits)


# The table

def _sample(index, snm=None, error=None):
    results = {"hold": Butterfly(0.7, 0.7), "read": Butterfly(snm, snm + 0.01)} if snm is not None else None
    return mc.Sample(index, index, Path(f"/run/{index}"), results, error)


def _table(capsys, samples, least):
    values = mc.figures_mv(samples, "read")
    spread = mc.statistics(values)
    mc.print_table("cell6t", "read", spice.corner("tt", 1.62), 0, "x.spice", samples, spread,
                   ("cell6t_read_snm", least))
    return spread, capsys.readouterr().out


def test_a_failed_sample_is_counted_not_hidden(capsys):
    samples = [_sample(1, 0.30), _sample(2, error="ngspice exited 1"), _sample(3, 0.34), _sample(4, 0.32)]
    spread, out = _table(capsys, samples, 150)
    assert spread.count == 3 and spread.mean == pytest.approx(320.0)
    assert "failed" in out and " 1 " in out.split("failed")[1].splitlines()[0]


def test_verdict_just_either_side_of_the_row(capsys):
    samples = [_sample(1, 0.30), _sample(2, 0.34)]
    spread, _ = _table(capsys, samples, 150)
    _, out = _table(capsys, samples, round(spread.floor, 3) - 0.001)
    assert "meets the" in out
    _, out = _table(capsys, samples, round(spread.floor, 3) + 0.001)
    assert "misses the" in out


# Command errors

@pytest.mark.parametrize("argv, message", [
    (["mc", "senseamp"], "sense amplifier is not built yet"),
    (["mc", "cell9t"], "unknown cell cell9t"),
    (["mc", "cell6t", "--mode", "write"], "unknown mode write"),
    (["mc", "cell6t", "--runs", "1"], "--runs 1 is outside"),
    (["mc", "cell6t", "--runs", str(mc.RUNS_MAX + 1)], "is outside"),
    (["mc", "cell6t", "--seed", "-1"], "--seed -1 is outside"),
    (["mc", "cell6t", "--seed", str(mc.SEED_MAX + 1)], "is outside"),
    (["mc", "cell6t", "--jobs", "-1"], "negative"),
    (["mc", "cell6t", "--corner", "tt_1v70"], "unknown corner tt_1v70"),
    (["mc", "cell6t", "--runs", "2", "--netlist", "no/such.spice"], "no netlist"),
])
def test_mc_command_errors(argv, message, capsys):
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


# Plots

def test_butterfly_png(tmp_path):
    sweep = np.linspace(0, 1.8, 1801)
    falling = 1.8 / (1 + np.exp((sweep - 0.9) / 0.05))
    path = plots.butterfly_png(tmp_path / "plots" / "tt_1v80_hold.png",
                               [("qb(q)", sweep, falling), ("q(qb)", falling, sweep)],
                               [(0.05, 1.0, 0.6, "q = 0"), (1.0, 0.05, 0.6, "q = 1")], "cell6t hold, tt_1v80")
    assert path.read_bytes()[:8] == PNG


@pytest.mark.parametrize("curves, squares", [
    ([], []),
    ([("a", [0, 1, 2], [2, 1])], []),
    ([("a", [0.0], [1.0])], []),
    ([("a", [0, 1], [1, math.nan])], []),
    ([("a", [0, 1], [1, 0])], [(0.1, 0.1, -0.2, "q = 0")]),
    ([("a", [0, 1], [1, 0])], [(0.1, 0.1, "wide")]),
])
def test_butterfly_png_refuses_garbled_curves(tmp_path, curves, squares):
    with pytest.raises(QuireError):
        plots.butterfly_png(tmp_path / "b.png", curves, squares, "x")
    assert not (tmp_path / "b.png").exists()


def test_histogram_png(tmp_path):
    path = plots.histogram_png(tmp_path / "h.png", [360.0, 371.0, 380.0], 370.3, 10.0, 150, "row x",
                               "title", "read SNM (mV)")
    assert path.read_bytes()[:8] == PNG
    with pytest.raises(QuireError):
        plots.histogram_png(tmp_path / "one.png", [360.0], 360.0, 0.0, 150, "row x", "title", "mV")


# Runs under mismatch

def _run(monkeypatch, out, argv):
    monkeypatch.setattr(mc, "OUT", out)
    return cli.main(["mc", "cell6t", "--corner", "tt_1v62", "--jobs", "2"] + argv)


def _read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_three_samples_differ_and_repeat(monkeypatch, tmp_path, capsys):
    argv = ["--runs", "3", "--seed", "5", "--netlist", str(CASES / "cell6t_schematic.spice")]
    assert _run(monkeypatch, tmp_path / "first", argv + ["--csv", str(tmp_path / "first.csv"),
                                                         "--plot", str(tmp_path / "first.png")]) == 0
    assert _run(monkeypatch, tmp_path / "second", argv + ["--csv", str(tmp_path / "second.csv")]) == 0
    out = capsys.readouterr().out
    assert "cell6t_read_snm" in out and "mean \u2212 4\u03c3" in out

    first, second = _read_csv(tmp_path / "first.csv"), _read_csv(tmp_path / "second.csv")
    figures = [float(row["read_snm_mv"]) for row in first]
    assert len(figures) == 3 and all(math.isfinite(value) for value in figures)
    assert len(set(figures)) == 3
    assert [row["read_snm_mv"] for row in second] == [row["read_snm_mv"] for row in first]
    assert [row["ngspice_seed"] for row in first] == ["500001", "500002", "500003"]
    header = (tmp_path / "first" / "cell6t" / "tt_1v62" / "seed5" / "2" / "header.spice").read_text()
    assert "tt_mm" in header and ".option seed=500002" in header
    assert (tmp_path / "first.png").read_bytes()[:8] == PNG


def test_failed_samples_are_reported_with_their_folders(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cell6t_unknown_model.spice"
    netlist.write_text((CASES / "cell6t_schematic.spice").read_text()
                       .replace("sky130_fd_pr__nfet_01v8", "no_such_nfet"))
    assert _run(monkeypatch, tmp_path, ["--runs", "2", "--seed", "1", "--netlist", str(netlist),
                                        "--csv", str(tmp_path / "samples.csv")]) == 1
    error = capsys.readouterr().err
    for index in (1, 2):
        assert f"sample {index}" in error and str(tmp_path / "cell6t" / "tt_1v62" / "seed1" / str(index)) in error
    rows = _read_csv(tmp_path / "samples.csv")
    assert len(rows) == 2 and all(row["error"] and not row["read_snm_mv"] for row in rows)
