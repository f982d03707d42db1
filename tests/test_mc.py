"""quire.mc and quire.plots: statistics, seeds, the command's errors and short runs under mismatch."""

import csv
import math
import sys
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest

import quire
from quire import cli, mc, pdk, plots, spice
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
    header = spice.model_header(spice.corner("tt", 1.62), seed=500001, mismatch=True).splitlines()
    models = pdk.combined_lib().parent.absolute()
    assert f".include {models / 'continuous' / 'models_fet.spice'}" in header
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=500001" in header
    assert not any(line.startswith(".lib") for line in header)
    assert ".param MC_MM_SWITCH=0" in spice.model_header(spice.corner("tt", 1.62)).splitlines()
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


# The corners of the Monte Carlo rows

def test_spec_corners_come_from_the_limits():
    rows = _rows()
    assert mc.spec_corners("cell6t") == tuple(rows["cell6t_read_snm_mc_mean"]["corners"])
    assert mc.spec_corners("senseamp") == tuple(rows["senseamp_offset"]["corners"])
    # senseamp_resolve names ss_1v62 but samples no mismatch
    assert "ss_1v62" not in mc.spec_corners("senseamp")


CORNERS = ('[[corner]]\nname = "tt_1v80"\nprocess = "tt"\nvdd = 1.8\n'
           '[[corner]]\nname = "tt_1v62"\nprocess = "tt"\nvdd = 1.62\n')
MC_ROW = '[[spec]]\nname = "senseamp_offset"\ncell = "senseamp"\nsamples = 40\n'
WIDE = MC_ROW + 'corners = ["tt_1v62", "tt_1v80"]\n'
NARROW = MC_ROW.replace("senseamp_offset", "senseamp_offset_sigma") + 'corners = ["tt_1v62"]\n'


@pytest.mark.parametrize("rows", [WIDE + NARROW, NARROW + WIDE])
def test_spec_corners_in_both_row_orders(tmp_path, rows):
    limits = tmp_path / "limits.toml"
    limits.write_text(CORNERS + rows)
    assert mc.spec_corners("senseamp", limits) == ("tt_1v80", "tt_1v62")


@pytest.mark.parametrize("rows, message", [
    ("", "no Monte Carlo row for senseamp"),
    ('[[spec]]\nname = "senseamp_resolve"\ncell = "senseamp"\ncorners = ["tt_1v62"]\n', "no Monte Carlo row"),
    (MC_ROW, "row senseamp_offset of .* names no corners"),
    (MC_ROW + "corners = []\n", "names no corners for senseamp"),
    (MC_ROW + 'corners = "tt_1v62"\n', "names no corners for senseamp"),
    (MC_ROW + "corners = [162]\n", "names no corners for senseamp"),
    (MC_ROW + NARROW, "row senseamp_offset of .* names no corners"),
    (NARROW + MC_ROW, "row senseamp_offset of .* names no corners"),
    (MC_ROW + 'corners = ["tt_1v70"]\n', "names tt_1v70, which is not a corner of"),
    ("[[spec]\n", "can't read"),
])
def test_spec_corners_refuses_rows_without_corners(tmp_path, rows, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(CORNERS + rows)
    with pytest.raises(QuireError, match=message):
        mc.spec_corners("senseamp", limits)


def test_no_verdict_lists_the_corners():
    assert mc.no_verdict("cell6t", "ss_1v62", ("tt_1v62",)) == (
        "no verdict: the specification samples cell6t's mismatch at tt_1v62, not at ss_1v62")
    assert mc.no_verdict("senseamp", "ss_1v62", ("tt_1v80", "tt_1v62", "ff_1v80")) == (
        "no verdict: the specification samples senseamp's mismatch at tt_1v80, tt_1v62 and ff_1v80, not at ss_1v62")


# The table

def _sample(index, snm=None, error=None):
    results = {"hold": Butterfly(0.7, 0.7), "read": Butterfly(snm, snm + 0.01)} if snm is not None else None
    return mc.Sample(index, index, Path(f"/run/{index}"), results, error)


def _table(capsys, samples, least, process="tt"):
    values = mc.figures_mv(samples, "read")
    spread = mc.statistics(values)
    mc.print_table("cell6t", "read", spice.corner(process, 1.62), 0, "x.spice", samples, spread,
                   ("cell6t_read_snm", least), ("tt_1v62",))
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


def test_no_verdict_at_a_corner_the_rows_do_not_name(capsys):
    samples = [_sample(1, 0.30), _sample(2, 0.34)]
    _, out = _table(capsys, samples, 400, process="ss")
    assert out.splitlines()[-1] == "no verdict: the specification samples cell6t's mismatch at tt_1v62, not at ss_1v62"
    assert "mean \u2212 4\u03c3" in out
    assert "misses" not in out and "held against" not in out


# Command errors

@pytest.mark.parametrize("argv, message", [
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
    path = plots.histogram_png(tmp_path / "band.png", [-4.0, 2.5, 7.0], 1.8, 5.5, (-30, 30), "row y",
                               "title", "offset (mV)", sigmas=3)
    assert path.read_bytes()[:8] == PNG


@pytest.mark.parametrize("values, limit", [
    ([360.0], 150),
    ([360.0, 370.0], ()),
    ([360.0, 370.0], "low"),
    ([360.0, 370.0], (-30, math.nan)),
    ([360.0, math.inf], 150),
])
def test_histogram_png_refuses_garbled_input(tmp_path, values, limit):
    with pytest.raises(QuireError):
        plots.histogram_png(tmp_path / "h.png", values, 360.0, 5.0, limit, "row x", "title", "mV")
    assert not (tmp_path / "h.png").exists()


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


# Sense-amp offset: the statistic and the row

def test_offset_bound_by_hand():
    # mean -16 / 4 = -4; squares 64 + 64 + 16 + 16 = 160 over n - 1 = 3
    spread = mc.statistics([-12.0, 4.0, -8.0, 0.0])
    assert spread.mean == pytest.approx(-4.0)
    assert spread.sigma == pytest.approx(math.sqrt(160 / 3))
    assert spread.offset_bound == pytest.approx(4.0 + 3 * math.sqrt(160 / 3))
    assert spread.band(3) == pytest.approx((-4.0 - 3 * math.sqrt(160 / 3), -4.0 + 3 * math.sqrt(160 / 3)))


def test_offset_bound_is_the_same_for_either_sign_of_the_mean():
    negative = mc.statistics([-12.0, 4.0, -8.0, 0.0])
    positive = mc.statistics([12.0, -4.0, 8.0, 0.0])
    assert positive.mean == pytest.approx(4.0)
    assert positive.offset_bound == pytest.approx(negative.offset_bound)


def test_offset_least_and_greatest_in_both_orders():
    for values in ([-9.5, 3.0], [3.0, -9.5]):
        spread = mc.statistics(values)
        assert (spread.minimum, spread.maximum) == (-9.5, 3.0)


def _spread(mean, sigma):
    return mc.Statistics(40, mean, sigma, mean - 2 * sigma, mean + 2 * sigma)


ROW = ("senseamp_offset", -30.0, 30.0)


@pytest.mark.parametrize("mean", [6.0, -6.0])
def test_offset_verdict_either_side_of_30_mv(mean):
    assert mc.offset_meets(_spread(mean, 7.99), ROW)  # 29.97 mV
    assert mc.offset_meets(_spread(mean, 8.0), ROW)  # 30 mV exactly
    assert not mc.offset_meets(_spread(mean, 8.01), ROW)  # 30.03 mV


def test_offset_verdict_holds_each_side_to_its_own_bound():
    row = ("senseamp_offset", -20.0, 30.0)
    assert mc.offset_meets(_spread(5.0, 8.3), row)
    assert not mc.offset_meets(_spread(-5.0, 8.3), row)


def test_offset_row_comes_from_the_limits():
    row = _rows()["senseamp_offset"]
    assert mc.offset_row() == ("senseamp_offset", row["min"], row["max"])
    assert mc.spec_samples("senseamp") == row["samples"]


OFFSET_ROW = '[[spec]]\nname = "senseamp_offset"\nstatistic = "3sigma"\nunit = "mV"\n'


@pytest.mark.parametrize("text", [
    "",
    (OFFSET_ROW + "min = -30\nmax = 30\n") * 2,
    OFFSET_ROW + "min = -30\nmax = 30\nstretch = true\n",
    OFFSET_ROW.replace("3sigma", "sigma") + "min = -30\nmax = 30\n",
    OFFSET_ROW.replace('unit = "mV"\n', "") + "min = -30\nmax = 30\n",
    OFFSET_ROW + "max = 30\n",
    OFFSET_ROW + "min = -30\n",
    OFFSET_ROW + 'min = "-30"\nmax = 30\n',
    OFFSET_ROW + "min = 30\nmax = -30\n",
    OFFSET_ROW + "min = -30\nmax = nan\n",
    "[[spec]\n",
])
def test_offset_row_refuses_a_missing_or_garbled_row(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(QuireError):
        mc.offset_row(limits)


def _offsets(capsys, values, row=ROW, process="tt"):
    samples = [mc.Offset(index, index, Path(f"/run/{index}"), value) for index, value in enumerate(values, 1)]
    mc.print_offsets(spice.corner(process, 1.62), 0, "x.spice", samples, mc.statistics(values), row,
                     ("tt_1v80", "tt_1v62"), "160f")
    return capsys.readouterr().out


def test_offset_table_prints_each_run_and_the_verdict(capsys):
    # Two samples at mean +- s / sqrt(2) have a sigma of s
    half = 7.99 / math.sqrt(2)
    out = _offsets(capsys, [6.0 + half, 6.0 - half])
    assert f"{6.0 + half:.2f}" in out and f"{6.0 - half:.2f}" in out
    assert out.splitlines()[-1] == "|mean| + 3\u03c3 = 29.97 mV meets the \u00b130 mV of row senseamp_offset"
    half = 8.01 / math.sqrt(2)
    out = _offsets(capsys, [-6.0 - half, -6.0 + half])
    assert out.splitlines()[-1] == "|mean| + 3\u03c3 = 30.03 mV misses the \u00b130 mV of row senseamp_offset"


def test_offset_table_gives_no_verdict_at_a_corner_the_rows_do_not_name(capsys):
    out = _offsets(capsys, [-40.0, 40.0], process="ss")
    assert out.splitlines()[-1] == (
        "no verdict: the specification samples senseamp's mismatch at tt_1v80 and tt_1v62, not at ss_1v62")
    assert "|mean| + 3\u03c3" in out
    assert "misses" not in out and "held against" not in out


# Sense-amp offset: the command, on a stand-in for quire.senseamp

FEMTOFARADS = {"f": 1, "p": 1e3, "n": 1e6}


class StandIn:
    """quire.senseamp's deck_path, deck_param and run_deck, with outcomes by ngspice seed; check_cell is
    the real one. Without an outcome, a sample's offset is seed % 11 - 5 mV, plus 1 mV for each 10 fF
    of a cbl that the call gives."""

    def __init__(self, folder):
        self.folder = folder
        self.calls = []
        self.params = []
        self.outcomes = {}
        self.deck_missing = False

    def deck_path(self, bench):
        if self.deck_missing:
            raise QuireError(f"no deck build/benches/{bench}.spice (run make netlists first)")
        return self.folder / f"{bench}.spice"

    def deck_param(self, bench, name):
        assert (bench, name) == ("saoffset", "cbl")
        return "160f"

    def run_deck(self, bench, entry, netlist_text, folder, seed=None, params=None, timeout=120):
        self.calls.append((bench, entry.name, seed, Path(folder)))
        self.params.append(params)
        offset = float(seed % 11) - 5.0
        if params and "cbl" in params:
            load = params["cbl"]
            offset += float(load[:-1]) * FEMTOFARADS[load[-1]] / 10
        outcome = self.outcomes.get(seed, {"offset": offset})
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    decks = StandIn(tmp_path)
    from quire import senseamp

    module = types.ModuleType("quire.senseamp")
    module.deck_path, module.deck_param, module.run_deck = decks.deck_path, decks.deck_param, decks.run_deck
    module.check_cell = senseamp.check_cell
    monkeypatch.setitem(sys.modules, "quire.senseamp", module)
    monkeypatch.setattr(quire, "senseamp", module, raising=False)
    # Serial, so that the stand-in is the one called
    monkeypatch.setattr(spice, "run_pool", lambda function, calls, *rest, **options: [function(*call) for call in calls])
    monkeypatch.setattr(mc, "OUT", tmp_path / "mc")
    return decks


def _senseamp(argv):
    return cli.main(["mc", "senseamp", "--netlist", str(CASES / "mc_senseamp_good.spice")] + argv)


def test_offset_defaults_and_seeds(stand_in, capsys):
    assert cli.main(["mc", "senseamp", "--seed", "7", "--netlist", str(CASES / "mc_senseamp_good.spice")]) == 0
    runs = _rows()["senseamp_offset"]["samples"]
    assert [call[2] for call in stand_in.calls] == [700000 + index for index in range(1, runs + 1)]
    assert {call[:2] for call in stand_in.calls} == {("saoffset", "tt_1v62")}
    assert stand_in.calls[2][3] == stand_in.folder / "mc" / "senseamp" / "tt_1v62" / "seed7" / "3"
    assert stand_in.params == [None] * runs
    out = capsys.readouterr().out
    assert "senseamp_offset" in out and "|mean| + 3\u03c3" in out
    assert out.splitlines()[0].startswith("senseamp offset under mismatch at tt_1v62 and 27 C, cbl 160f, seed 7, netlist ")


def test_offset_csv_and_plot(stand_in, tmp_path, capsys):
    argv = ["--runs", "3", "--corner", "tt_1v80", "--csv", str(tmp_path / "o.csv"), "--plot", str(tmp_path / "o.png")]
    assert _senseamp(argv) == 0
    rows = _read_csv(tmp_path / "o.csv")
    assert [(row["sample"], row["ngspice_seed"], row["cbl"], row["offset_mv"]) for row in rows] == [
        ("1", "1", "160f", "-4.000"), ("2", "2", "160f", "-3.000"), ("3", "3", "160f", "-2.000")]
    assert (tmp_path / "o.png").read_bytes()[:8] == PNG
    assert stand_in.calls[0][1] == "tt_1v80"


def test_offset_load_reaches_the_deck(stand_in, tmp_path, capsys):
    assert _senseamp(["--runs", "3", "--cbl", "50f", "--csv", str(tmp_path / "o.csv")]) == 0
    assert stand_in.params == [{"cbl": "50f"}] * 3
    assert stand_in.calls[0][3] == stand_in.folder / "mc" / "senseamp" / "tt_1v62" / "seed0_cbl50f" / "1"
    rows = _read_csv(tmp_path / "o.csv")
    # seed % 11 - 5 mV, and 5 mV more from the stand-in's 1 mV per 10 fF
    assert [(row["cbl"], row["offset_mv"]) for row in rows] == [("50f", "1.000"), ("50f", "2.000"), ("50f", "3.000")]
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("senseamp offset under mismatch at tt_1v62 and 27 C, cbl 50f, seed 0, netlist ")
    assert "2.00 mV" in out  # the mean


@pytest.mark.parametrize("value", ["5f", "160f", "0.5p", ".02p", "1n"])
def test_offset_load_takes_a_prefixed_capacitance(stand_in, value):
    assert _senseamp(["--runs", "2", "--cbl", value]) == 0
    assert stand_in.params == [{"cbl": value}] * 2


@pytest.mark.parametrize("value", ["0f", "0.0f", "-5f", "5", "5e-15", "5F", "5fF", "5 f", "f", "5x", "", "1e1f", "5u"])
def test_offset_load_refuses_a_garbled_capacitance(stand_in, capsys, value):
    assert _senseamp(["--runs", "2", f"--cbl={value}"]) == 2
    error = capsys.readouterr().err
    assert error == f"quire: --cbl {value} is not a positive capacitance with a unit prefix, such as 5f or 160f\n"
    assert stand_in.calls == []


def test_offset_load_is_refused_for_a_bit_cell(stand_in, capsys):
    argv = ["mc", "cell6t", "--runs", "2", "--cbl", "5f", "--netlist", str(CASES / "cell6t_schematic.spice")]
    assert cli.main(argv) == 2
    assert capsys.readouterr().err.startswith("quire: --cbl is the sense amplifier's bitline load")


@pytest.mark.parametrize("outcome", [
    QuireError("bisection ended at the bound of 200 mV"),
    {"t_resolve": 120.0},
    {"offset": math.nan},
    {"offset": "12.5"},
    None,
])
def test_a_failed_sample_in_the_middle_is_listed(stand_in, tmp_path, capsys, outcome):
    stand_in.outcomes[2] = outcome
    assert _senseamp(["--runs", "4", "--csv", str(tmp_path / "o.csv")]) == 1
    captured = capsys.readouterr()
    folder = stand_in.folder / "mc" / "senseamp" / "tt_1v62" / "seed0" / "2"
    assert f"sample 2 (ngspice seed 2) failed in {folder}" in captured.err
    assert "sample 1" not in captured.err and "sample 3" not in captured.err
    failed = [line.split() for line in captured.out.splitlines() if line.startswith("\u2502 failed ")]
    assert len(failed) == 1 and failed[0][-2:] == ["1", "\u2502"]
    listed = [line.split() for line in captured.out.splitlines() if line.startswith("\u2502   2 ")]
    assert len(listed) == 1 and listed[0][3] not in ("-3.00", "")
    # mean of -4, -2, -1
    assert "-2.33 mV" in captured.out
    rows = _read_csv(tmp_path / "o.csv")
    assert rows[1]["error"] and not rows[1]["offset_mv"]
    assert all(row["offset_mv"] and not row["error"] for row in (rows[0], rows[2], rows[3]))


def test_fewer_than_two_samples_is_an_error(stand_in, tmp_path, capsys):
    stand_in.outcomes[1] = QuireError("ngspice exited 1")
    stand_in.outcomes[3] = QuireError("ngspice exited 1")
    assert _senseamp(["--runs", "3", "--plot", str(tmp_path / "o.png")]) == 1
    error = capsys.readouterr().err
    assert "no statistics, 1 of 3 samples ran" in error
    assert not (tmp_path / "o.png").exists()


def _unreadable(tmp_path):
    path = tmp_path / "senseamp.spice"
    path.write_bytes(b".subckt senseamp BL BLB SAE OUT OUTB VDD VSS\n\xff\xfe\n.ends\n")
    return str(path)


def _garbled(tmp_path):
    path = tmp_path / "senseamp.spice"
    path.write_text("+ BL BLB SAE OUT OUTB VDD VSS\n")
    return str(path)


@pytest.mark.parametrize("argv, message", [
    (["--mode", "read"], "--mode is for the bit cells"),
    (["--runs", "1"], "--runs 1 is outside 2 to"),
    (["--runs", str(mc.RUNS_MAX + 1)], f"--runs {mc.RUNS_MAX + 1} is outside"),
    (["--seed", "-1"], "--seed -1 is outside"),
    (["--seed", str(mc.SEED_MAX + 1)], f"--seed {mc.SEED_MAX + 1} is outside"),
    (["--jobs", "-1"], "--jobs -1 is negative"),
    (["--corner", "tt_1v70"], "unknown corner tt_1v70"),
    (["--netlist", "no/such.spice"], "no netlist no/such.spice"),
    (["--netlist", _unreadable], "is not a text file (byte 0xff at offset 45 is not UTF-8)"),
    (["--netlist", _garbled], "a continuation with nothing to continue"),
    (["--netlist", str(CASES / "mc_senseamp_wrong_name.spice")], "no .subckt senseamp"),
    (["--netlist", str(CASES / "mc_senseamp_no_ends.spice")], "has no .ends"),
    (["--netlist", str(CASES / "mc_senseamp_six_ports.spice")],
     "has the ports BL BLB SAE OUT VDD VSS, expected BL BLB SAE OUT OUTB VDD VSS"),
    (["--netlist", str(CASES / "mc_senseamp_ports_swapped.spice")], "has the ports BLB BL SAE"),
])
def test_offset_command_errors(stand_in, tmp_path, capsys, argv, message):
    argv = [value(tmp_path) if callable(value) else value for value in argv]
    assert cli.main(["mc", "senseamp", "--runs", "2", "--netlist", str(CASES / "mc_senseamp_good.spice")] + argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("quire: ") and message in error and len(error.strip().splitlines()) == 1
    assert stand_in.calls == []


def test_offset_command_refuses_a_missing_deck(stand_in, capsys):
    stand_in.deck_missing = True
    assert _senseamp(["--runs", "2"]) == 2
    error = capsys.readouterr().err
    assert error == "quire: no deck build/benches/saoffset.spice (run make netlists first)\n"
    assert stand_in.calls == []


def test_offset_command_refuses_any_mode(stand_in, capsys):
    assert _senseamp(["--runs", "2", "--mode", "hold"]) == 2
    assert "--mode is for the bit cells" in capsys.readouterr().err


# A verdict only at the corners of the Monte Carlo rows

@pytest.fixture
def fake_samples(monkeypatch, tmp_path):
    """quire mc cell6t's sample runner, with read SNMs of 320, 340, 360 mV and the failures asked for."""
    runner = types.SimpleNamespace(corners=[], errors={})

    def run_samples(cell, netlist_text, entry, seed, runs, out, jobs=0, progress=False):
        runner.corners.append(entry.name)
        return [_sample(index, error=runner.errors[index]) if index in runner.errors
                else _sample(index, 0.30 + 0.02 * index) for index in range(1, runs + 1)]

    monkeypatch.setattr(mc, "run_samples", run_samples)
    monkeypatch.setattr(mc, "OUT", tmp_path / "mc")
    return runner


@pytest.fixture
def labels(monkeypatch):
    """The legend of each histogram's limit line; the histogram is still drawn."""
    drawn, histogram = [], plots.histogram_png

    def recorded(*args, **options):
        drawn.append(args[5])
        return histogram(*args, **options)

    monkeypatch.setattr(plots, "histogram_png", recorded)
    return drawn


def _cell6t(argv):
    return cli.main(["mc", "cell6t", "--runs", "3", "--netlist", str(CASES / "cell6t_schematic.spice")] + argv)


def test_cell6t_verdict_at_a_named_corner(fake_samples, labels, tmp_path, capsys):
    assert _cell6t(["--corner", "tt_1v62", "--plot", str(tmp_path / "h.png")]) == 0
    out = capsys.readouterr().out
    assert "held against row cell6t_read_snm" in out
    assert out.splitlines()[-1].startswith("mean \u2212 4\u03c3 = 260.0 mV meets the ")
    assert labels == ["row cell6t_read_snm"]


def test_cell6t_no_verdict_at_another_corner(fake_samples, labels, tmp_path, capsys):
    argv = ["--corner", "ss_1v62", "--csv", str(tmp_path / "s.csv"), "--plot", str(tmp_path / "h.png")]
    assert _cell6t(argv) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "no verdict: the specification samples cell6t's mismatch at tt_1v62, not at ss_1v62"
    assert "260.0 mV" in out
    assert "meets" not in out and "misses" not in out and "held against" not in out
    assert fake_samples.corners == ["ss_1v62"]
    assert [row["read_snm_mv"] for row in _read_csv(tmp_path / "s.csv")] == ["320.00", "340.00", "360.00"]
    assert labels == ["no verdict at ss_1v62, row cell6t_read_snm"]
    assert (tmp_path / "h.png").read_bytes()[:8] == PNG


def test_cell6t_failed_sample_exits_1_without_a_verdict(fake_samples, capsys):
    fake_samples.errors[2] = "ngspice exited 1"
    assert _cell6t(["--corner", "ss_1v62"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith("no verdict: ")
    assert "sample 2 (ngspice seed 2) failed" in captured.err


@pytest.mark.parametrize("corner", ["tt_1v80", "tt_1v62"])
def test_offset_verdict_at_a_named_corner(stand_in, labels, tmp_path, capsys, corner):
    assert _senseamp(["--runs", "3", "--corner", corner, "--plot", str(tmp_path / "o.png")]) == 0
    out = capsys.readouterr().out
    assert "held against row senseamp_offset" in out
    assert out.splitlines()[-1].endswith(" mV meets the \u00b130 mV of row senseamp_offset")
    assert labels == ["row senseamp_offset"]


def test_offset_no_verdict_at_another_corner(stand_in, labels, tmp_path, capsys):
    argv = ["--runs", "3", "--corner", "ss_1v62", "--csv", str(tmp_path / "o.csv"), "--plot", str(tmp_path / "o.png")]
    assert _senseamp(argv) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == (
        "no verdict: the specification samples senseamp's mismatch at tt_1v80 and tt_1v62, not at ss_1v62")
    assert "|mean| + 3\u03c3" in out and "-3.00 mV" in out
    assert "meets" not in out and "misses" not in out and "held against" not in out
    assert {call[1] for call in stand_in.calls} == {"ss_1v62"}
    assert [row["offset_mv"] for row in _read_csv(tmp_path / "o.csv")] == ["-4.000", "-3.000", "-2.000"]
    assert labels == ["no verdict at ss_1v62, row senseamp_offset"]
    assert (tmp_path / "o.png").read_bytes()[:8] == PNG


@pytest.mark.parametrize("cell", ["cell6t", "senseamp"])
def test_mc_command_refuses_rows_without_corners(stand_in, fake_samples, monkeypatch, tmp_path, capsys, cell):
    limits = tmp_path / "limits.toml"
    limits.write_text(CORNERS + f'[[spec]]\nname = "{cell}_mc"\ncell = "{cell}"\nsamples = 40\n')
    # The command reads the locked limits file; point spec_corners at this one instead
    monkeypatch.setattr(mc.spec_corners, "__defaults__", (limits,))
    netlist = CASES / ("mc_senseamp_good.spice" if cell == "senseamp" else "cell6t_schematic.spice")
    assert cli.main(["mc", cell, "--runs", "2", "--netlist", str(netlist)]) == 2
    assert capsys.readouterr().err == f"quire: row {cell}_mc of {limits} names no corners for {cell}\n"
    assert stand_in.calls == [] and fake_samples.corners == []


# Sense-amp offset: a real run

def test_two_real_offset_samples(monkeypatch, tmp_path, capsys):
    from quire import senseamp

    senseamp.deck_path("saoffset")  # build/benches/saoffset.spice, from make netlists
    monkeypatch.setattr(mc, "OUT", tmp_path)
    argv = ["mc", "senseamp", "--runs", "2", "--netlist", "schematic", "--jobs", "1", "--cbl", "40f",
            "--csv", str(tmp_path / "o.csv")]
    assert cli.main(argv) == 0
    rows = _read_csv(tmp_path / "o.csv")
    offsets = [float(row["offset_mv"]) for row in rows]
    assert [row["ngspice_seed"] for row in rows] == ["1", "2"]
    assert [row["cbl"] for row in rows] == ["40f", "40f"]
    deck = (tmp_path / "senseamp" / "tt_1v62" / "seed0_cbl40f" / "1" / "saoffset.spice").read_text()
    assert deck.count(".param cbl=") == 1 and ".param cbl=40f\n" in deck
    assert all(math.isfinite(value) and abs(value) < 200 for value in offsets)
    assert offsets[0] != offsets[1]
    out = capsys.readouterr().out
    assert "of row senseamp_offset" in out.splitlines()[-1]


@pytest.mark.parametrize("argv", [["mc", "senseamp", "--runs", "x"], ["mc", "senseamp", "--seed", "1.5"], ["mc"]])
def test_usage_errors_are_one_line(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("quire mc: ")
