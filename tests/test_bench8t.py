"""quire bench snm8t: the 8T's own biases, read over hold, the read current and its refusals."""

import contextlib
import io
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from quire import bench, cli, snm, spice
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "cell8t_schematic.spice"
MAGIC = CASES / "cell8t_magic.spice"
VDD = 1.8


def signoff_environment(monkeypatch, folder, netlist):
    header = folder / "header.spice"
    header.write_text(spice.model_header(spice.corner("tt", VDD)))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                        "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt_1v80"}.items():
        monkeypatch.setenv(name, str(value))
    return header


def steps(deck):
    """{data file: {source: V}} of each dc sweep of the opened cell, replaying the alters."""
    values = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] == "V" and words[2] == "0":
            values[words[0].lower()] = float(words[3])
    found = {}
    for line in deck[deck.index(".control"):].splitlines():
        if line.startswith("alter "):
            source, value = line.split()[1:]
            values[source] = float(value.split("=")[1])
        elif line.startswith("wrdata ") and "v(sw)" in line:
            found[line.split()[1]] = dict(values)
    return found


# Biases

def test_8t_biases_are_its_own(tmp_path):
    deck = bench.write_deck(tmp_path, tmp_path / "h.spice", SCHEMATIC.read_text(), VDD, "cell8t").read_text()
    assert "Xcell bl blb wl rwl rbl vdd vss q sw qb sw cell8t_open" in deck
    biases = steps(deck)

    def pick(step, names):
        return [biases[step][f"v{name}"] for name in names]

    names = ("wl", "bl", "blb", "rwl", "rbl")
    assert pick("hold.txt", names) == [0, VDD, VDD, 0, VDD]
    assert pick("read.txt", names) == [0, VDD, VDD, VDD, VDD]   # WWL low, never the 6T read
    assert pick("write0.txt", names) == [VDD, 0, VDD, 0, VDD]
    assert pick("write1.txt", names) == [VDD, VDD, 0, 0, VDD]
    # the write trip copy sweeps WBL with RWL low, and the read copy holds the driver on
    assert pick("hold.txt", ["trip_wl", "trip_blb", "trip_rwl", "trip_rbl"]) == [VDD, VDD, 0, VDD]
    assert pick("hold.txt", ["read_wl", "read_rwl", "read_rbl"]) == [0, VDD, VDD]
    assert "dc vtrip_bl 1.8 0 -0.001" in deck and "v(read_qb)=1.8 v(read_q)=0" in deck
    assert deck.index("\nop\n") < deck.index("dc vsw")


def test_6t_biases_stay_as_they_were(tmp_path):
    deck = bench.write_deck(tmp_path, tmp_path / "h.spice", (CASES / "cell6t_schematic.spice").read_text(), VDD)
    biases = steps(deck.read_text())
    assert [[biases[step][f"v{name}"] for name in ("wl", "bl", "blb")] for step in
            ("hold.txt", "read.txt", "write0.txt", "write1.txt")] == [[0, VDD, VDD], [VDD, VDD, VDD],
                                                                      [VDD, 0, VDD], [VDD, VDD, 0]]
    assert "rwl" not in deck.read_text() and "Xread" not in deck.read_text()


def test_an_undriven_rwl_fails_before_any_run(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC)
    write_deck = bench.write_deck

    def without_rwl(*args, **kwargs):
        path = write_deck(*args, **kwargs)
        text = path.read_text()
        path.write_text("* deliberate test bug: the RWL source is left out\n"
                        + "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Vrwl ")))
        return path

    monkeypatch.setattr(bench, "write_deck", without_rwl)
    assert cli.main(["bench", "snm8t"]) == 2
    captured = capsys.readouterr()
    assert "port RWL of Xcell (node rwl) is left undriven" in captured.err
    assert "read_hold_ratio" not in captured.out and not (tmp_path / "ngspice.log").exists()


# Read over hold

@pytest.mark.parametrize("hold, read, ratio", [(0.72, 0.36, 0.5), (0.36, 0.72, 2.0), (0.7, 0.7, 1.0)])
def test_read_hold_ratio_in_both_orders_unclipped(hold, read, ratio):
    assert snm.read_hold_ratio(hold, read) == pytest.approx(ratio)


@pytest.mark.parametrize("hold, read, message", [(0.0, 0.3, "hold SNM is 0.00 mV"), (-0.01, 0.3, "hold SNM"),
                                                 (0.7, -0.001, "read SNM is -1.00 mV"),
                                                 (math.nan, 0.3, "not finite"), (0.7, math.inf, "not finite")])
def test_read_hold_ratio_refuses(hold, read, message):
    with pytest.raises(QuireError, match=message):
        snm.read_hold_ratio(hold, read)


def test_a_ratio_above_one_is_printed_as_it_is(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, SCHEMATIC)
    lobe, square = snm.Butterfly(q0=0.70, q1=0.70), snm.Square(0, 0, 0.1)
    figures = bench.Figures(hold=lobe, read=snm.Butterfly(q0=0.71, q1=0.72), write0=snm.WriteMargin(0.6, square),
                            write1=snm.WriteMargin(0.6, square), write_trip=0.5, cell_ratio=2.4, pullup_ratio=2.4,
                            read_hold_ratio=0.71 / 0.70, read_current=150e-6)
    monkeypatch.setattr(bench, "measure", lambda *args, **kwargs: figures)
    assert cli.main(["bench", "snm8t"]) == 0
    printed = dict(re.findall(r"^(\w+) = ([-\d.]+)$", capsys.readouterr().out, re.MULTILINE))
    assert printed["read_hold_ratio"] == "1.0143" and printed["read_current"] == "150.00"
    monkeypatch.setattr(bench, "measure", lambda *args, **kwargs: bench.Figures(
        **{**figures.__dict__, "read_current": math.nan}))
    assert cli.main(["bench", "snm8t"]) == 2
    assert "read_current is not finite" in capsys.readouterr().err


# Read current data

def read_data(folder, current, q, qb):
    path = folder / "readcurrent.txt"
    path.write_text(f"blb i(vread_rbl) v(read_q) v(read_qb)\n1.8 {current} {q} {qb}\n")
    return path


def test_read_current_is_the_current_into_rbl(tmp_path):
    assert bench.read_current(read_data(tmp_path, -2.4e-4, 0.0, 1.8), "qb", VDD) == pytest.approx(2.4e-4)


@pytest.mark.parametrize("current, q, qb, message", [
    (-2.4e-4, 1.8, 0.0, "does not hold the driver on"),         # the other state: driver off
    (-2.4e-4, 0.181, 1.8, "does not hold the driver on"),       # just past 10 % of VDD
    (1e-9, 0.0, 1.8, "no current into RBL"),
])
def test_read_current_refuses(tmp_path, current, q, qb, message):
    with pytest.raises(QuireError, match=message):
        bench.read_current(read_data(tmp_path, current, q, qb), "qb", VDD)


def test_read_current_just_inside_the_state_limit(tmp_path):
    assert bench.read_current(read_data(tmp_path, -2e-4, 0.179, 1.63), "qb", VDD) == pytest.approx(2e-4)


def test_read_current_missing_or_garbled_data(tmp_path):
    with pytest.raises(QuireError, match="can't read"):
        bench.read_current(tmp_path / "readcurrent.txt", "qb", VDD)
    (tmp_path / "readcurrent.txt").write_text("blb v(read_q) v(read_qb)\n1.8 0 1.8\n")
    with pytest.raises(QuireError, match="lacks i\\(vread_rbl\\)"):
        bench.read_current(tmp_path / "readcurrent.txt", "qb", VDD)


# Runs at tt 1.8 V

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """snm8t on the Magic-format cell as signoff runs it, and the xschem-format cell beside it."""
    folder = tmp_path_factory.mktemp("snm8t")
    with pytest.MonkeyPatch.context() as monkeypatch, ThreadPoolExecutor(max_workers=1) as pool:
        header = signoff_environment(monkeypatch, folder, MAGIC)
        schematic = pool.submit(bench.measure, tmp_path_factory.mktemp("schematic"), header,
                                SCHEMATIC.read_text(), VDD, "cell8t")
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = cli.main(["bench", "snm8t"])
        schematic = schematic.result()
    assert status == 0, err.getvalue()
    return dict(re.findall(r"^(\w+) = ([-\d.]+)$", out.getvalue(), re.MULTILINE)), schematic


def test_bench_snm8t_prints_every_figure(typical):
    printed, _ = typical
    assert list(printed) == ["hold_snm", "read_snm", "write_snm", "write_trip", "cell_ratio", "pullup_ratio",
                             "read_hold_ratio", "read_current"]
    # the read port leaves the storage nodes alone: read equals hold
    assert 700 < float(printed["hold_snm"]) < 740
    assert abs(float(printed["read_snm"]) - float(printed["hold_snm"])) < 1
    assert 0.99 < float(printed["read_hold_ratio"]) < 1.01
    assert float(printed["cell_ratio"]) == 2.4 and float(printed["pullup_ratio"]) == 2.4
    # plain 0.84/0.15 devices in series, driver gate at VDD: about 238 uA
    assert 225 < float(printed["read_current"]) < 250


def test_schematic_format_reads_less_current_through_its_contact_resistance(typical):
    # xschem's nrd = nrs = 0.29 / W adds source and drain resistance: about 219 uA
    printed, schematic = typical
    assert 205e-6 < schematic.read_current < float(printed["read_current"]) * 1e-6
    assert schematic.hold.snm == pytest.approx(schematic.read.snm, abs=1e-3)
