"""quire.senseamp: the testbenches, their decks and the runner, and the issue's second measurements."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from quire import blocks, pdk, senseamp, sizing, spice, xschem
from quire import netlist as netlists
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
BENCHES_DIR = pdk.PACKAGE / "benches"
SEED = 7
WINDOW = (CASES / "senseamp_window.spice").read_text()
EPSILON_0 = 8.8541878128e-12  # F/m

# A stand-in amplifier of ideal sources: out - outb = fraction * vdd * sign(v(bl) - v(blb) - trip)
STAND_IN = """\
.param trip=0 fraction=1
.subckt senseamp BL BLB SAE OUT OUTB VDD VSS
Bout OUT VSS V = V(VDD) / 2 * (1 + fraction * tanh(1e9 * (V(BL) - V(BLB) - trip)))
Boutb OUTB VSS V = V(VDD) / 2 * (1 - fraction * tanh(1e9 * (V(BL) - V(BLB) - trip)))
.ends
"""

# A stand-in that pulls each bitline by its kick once SAE is high
KICKER = """\
.param bl_kick=0 blb_kick=0
.subckt senseamp BL BLB SAE OUT OUTB VDD VSS
VKBL kbl VSS {vdd - 0.025 + bl_kick}
VKBLB kblb VSS {vdd - 0.075 + blb_kick}
SKBL BL kbl SAE VSS swkick
SKBLB BLB kblb SAE VSS swkick
.model swkick sw vt={vdd/2} vh=0.1 ron=1k roff=1e15
ROUT OUT VSS 1k
ROUTB OUTB VSS 1k
.ends
"""


def generator():
    spec = importlib.util.spec_from_file_location("generate", BENCHES_DIR / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = generator()
# The width of the offset search's last interval, and the step it probes either side of an undecided vin
RESOLUTION = 2 * GENERATOR.BOUND / 2 ** GENERATOR.STEPS


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    senseamp.netlist_benches(folder)
    return folder


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return blocks.write_netlist("senseamp", out_dir=tmp_path_factory.mktemp("cell")).read_text()


def corner(name):
    return {entry.name: entry for entry in spice.corners()}[name]


def scratch_deck(monkeypatch, decks, folder, bench, *replacements):
    """A copy of a deck with each (old, new) line replaced exactly once, put where run_deck looks."""
    text = (decks / f"{bench}.spice").read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / f"{bench}.spice").write_text(text)
    monkeypatch.setattr(senseamp, "DECKS", folder)


def run_stand_in(decks, folder, bench, cell_text, params=None, cell_params=None):
    """The deck's body on a stand-in cell, without models; returns the figures."""
    text = cell_text
    for name, value in (cell_params or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1
    body = senseamp.deck_body(bench, (decks / f"{bench}.spice").read_text(), params)
    deck = folder / f"{bench}.spice"
    deck.write_text(f"* {bench} on a stand-in\n.param vdd=1.8\n{text}{body}")
    return senseamp.read_figures(bench, spice.run_ngspice(deck, folder, timeout=60))


@pytest.fixture
def bare_models(monkeypatch):
    """run_deck without the kit's models, for stand-in cells that use none, in a fraction of the time."""
    monkeypatch.setattr(spice, "model_header", lambda entry, seed=None, mismatch=False: f".param vdd={entry.vdd:g}\n")


def resets(folder):
    return (folder / "ngspice.log").read_text().count("Reset re-loads circuit")


def rising_crossing(time, values, level):
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    assert above.size, f"never rises through {level}"
    index = above[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


# Figures

def test_figures_are_read_in_the_bench_order():
    output = "t_enable = 1.2e-09\nkickback_diff = 2.39e+01\nkickback = 6.61e+02\nNote: done\n"
    assert senseamp.read_figures("sakick", output) == {"kickback": 661.0, "kickback_diff": 23.9}
    assert senseamp.read_figures("saoffset", "offset = -1.495361328e+01\n") == {"offset": -14.95361328}


@pytest.mark.parametrize("positive, negative", [(120.5, 150.25), (150.25, 120.5)])
def test_resolve_takes_the_slower_sign_in_either_order(positive, negative):
    output = f"t_resolve = {positive}\nNote: done\nt_resolve = {negative}\n"
    assert senseamp.read_figures("saresolve", output) == {
        "t_resolve": 150.25, "t_resolve_positive": positive, "t_resolve_negative": negative}


@pytest.mark.parametrize("bench, output, message", [
    ("saoffset", "saoffset failed: the search ended at its upper bound of 0.2 V\n", "printed no offset"),
    ("sakick", "kickback = 661.6\n", "printed no kickback_diff"),
    ("saoffset", "offset = 1.5\noffset = 1.5\n", "printed offset twice"),
    ("saresolve", "t_resolve = 1.2.3\n", "can't read t_resolve"),
    ("saresolve", "t_resolve = nan\n", "can't read t_resolve"),
    ("saresolve", "t_resolve = 1_0\n", "can't read t_resolve"),
    ("saresolve", "t_resolve = \n", "can't read t_resolve"),
    ("saoffset", "offset = 3.1 mV\n", "can't read offset"),
    ("saresolve", "t_resolve = 120\n", "printed t_resolve 1 times"),
    ("saresolve", "t_resolve = 120\nt_resolve = 130\nt_resolve = 140\n", "printed t_resolve 3 times"),
    ("saresolve", "t_resolve = 120\nt_resolve = 1.3e\n", "can't read t_resolve"),
    ("saresolve", "saresolve failed: at vin -0.05 V the amplifier did not decide\nt_resolve = 120\n", "printed t_resolve 1 times"),
])
def test_figures_missing_twice_or_garbled_fail(bench, output, message):
    with pytest.raises(QuireError, match=message):
        senseamp.read_figures(bench, output)


# Deck text

def test_params_replace_the_deck_values(decks):
    body = senseamp.deck_body("saoffset", (decks / "saoffset.spice").read_text(), {"vos": 0.01, "cbl": "40f"})
    assert ".param vos=0.01\n" in body and ".param cbl=40f\n" in body and ".param vin=0\n" in body
    assert "Generated by quire.senseamp" not in body  # the title line is dropped


@pytest.mark.parametrize("params, message", [
    ({"vdd": 1.62}, "no '.param vdd=' lines"),
    ({"vos": 0.01}, "no '.param vos=' lines"),
    ({"vin two": 0.01}, "not a parameter name"),
    ({"vin": "1 2"}, "bad value"),
])
def test_params_the_deck_lacks_fail(decks, params, message):
    with pytest.raises(QuireError, match=message):
        senseamp.deck_body("sakick", (decks / "sakick.spice").read_text(), params)


def test_run_deck_refuses_a_missing_param_or_cell_before_ngspice(decks, cell, monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    with pytest.raises(QuireError, match="no '.param vos=' lines"):
        senseamp.run_deck("sakick", corner("tt_1v80"), cell, tmp_path, params={"vos": 0.01})
    with pytest.raises(QuireError, match="no .subckt senseamp"):
        senseamp.run_deck("sakick", corner("tt_1v80"), cell.replace(".subckt senseamp", ".subckt latch"), tmp_path)
    assert not (tmp_path / "ngspice.log").exists()


def test_each_deck_carries_its_own_load(decks, monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    assert {bench: senseamp.deck_param(bench, "cbl") for bench in senseamp.BENCHES} == GENERATOR.LOADS
    text = (decks / "sakick.spice").read_text()
    (tmp_path / "sakick.spice").write_text(text.replace(".param cbl=5f\n", ".param cbl=5f\n.param cbl=10f\n"))
    (tmp_path / "saoffset.spice").write_text(text.replace(".param cbl=5f\n", ""))
    monkeypatch.setattr(senseamp, "DECKS", tmp_path)
    with pytest.raises(QuireError, match="has 2 '.param cbl=' lines"):
        senseamp.deck_param("sakick", "cbl")
    with pytest.raises(QuireError, match="has no '.param cbl=' lines"):
        senseamp.deck_param("saoffset", "cbl")


def test_deck_path_hints_at_make_netlists(monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", tmp_path)
    with pytest.raises(QuireError, match="run make netlists first"):
        senseamp.deck_path("saoffset")
    with pytest.raises(QuireError, match="unknown bench"):
        senseamp.deck_path("saoffsets")


@pytest.mark.parametrize("old, new, message", [
    ("COUT out 0 5f m=1\n", "COUT out 0 5f m=1\n.subckt senseamp BL BLB SAE OUT OUTB VDD VSS\nM1 OUT BL VSS VSS n\n.ends\n",
     r"\.subckt senseamp"),
    ("COUT out 0 5f m=1\n", "COUT out 0 5f m=1\n.lib /models tt\n", r"\.lib /models"),
    ("COUT out 0 5f m=1\n", "COUT out 0 5f m=1\n.include senseamp.spice\n", r"\.include senseamp"),
    ("X1 bl blb sae out outb vdd 0 senseamp\n", "", "calls senseamp 0 times"),
    ("X1 bl blb sae out outb vdd 0 senseamp\n", "X1 bl blb sae out outb vdd 0 senseamp\nX2 bl blb sae o ob vdd 0 senseamp\n",
     "calls senseamp 2 times"),
    ("X1 bl blb sae out outb vdd 0 senseamp\n", "X1 bl blb sae out outb vdd senseamp\n", "takes 7 nodes"),
    ("print kickback_diff\n", "", "prints no kickback_diff"),
])
def test_deck_check_refuses_own_models_cells_calls_and_figures(decks, old, new, message):
    text = (decks / "sakick.spice").read_text()
    senseamp.check_deck(text, "sakick")
    assert text.count(old) == 1
    with pytest.raises(QuireError, match=message):
        senseamp.check_deck(text.replace(old, new), "sakick")


@pytest.mark.parametrize("prints, message", [(1, "prints t_resolve 1 times, expected 2"),
                                             (3, "prints t_resolve 3 times, expected 2")])
def test_deck_check_wants_t_resolve_once_for_each_sign(decks, prints, message):
    text = (decks / "saresolve.spice").read_text()
    senseamp.check_deck(text, "saresolve")
    line = "print t_resolve\n"
    assert text.count(line) == 2
    first, rest = text.split(line, 1)
    changed = first + line * (prints - 1) + rest
    with pytest.raises(QuireError, match=message):
        senseamp.check_deck(changed, "saresolve")


# Testbench sources

def test_committed_testbenches_are_the_generator_output():
    written = generator().files()
    assert sorted(written) == ["sakick.sch", "saoffset.sch", "saresolve.sch", "senseamp.sym"]
    for name, text in written.items():
        assert (BENCHES_DIR / name).read_text() == text, f"{name} is stale: run python3 quire/benches/generate.py"
        assert "Generated by benches/generate.py" in text


def test_testbench_heads_leave_the_values_to_the_generator():
    for bench in ("saoffset", "saresolve", "sakick"):
        notes = [line for line in (BENCHES_DIR / f"{bench}.sch").read_text().splitlines() if line.startswith("T {")]
        assert notes[0].startswith(f"T {{Sense-amp testbench {bench}.")
        assert any("generator holds the timing" in note for note in notes)
        for note in notes:
            assert not re.search(r"\d\s*(ns|ps|fF|mV)\b", note), f"{bench}.sch repeats a value in its head: {note}"


def test_symbol_stops_descent_and_keeps_the_port_order(tmp_path):
    senseamp.check_symbol(BENCHES_DIR / "senseamp.sym")
    text = (BENCHES_DIR / "senseamp.sym").read_text()
    (tmp_path / "open.sym").write_text(text.replace("spice_primitive=true\n", ""))
    with pytest.raises(QuireError, match="spice_primitive=true"):
        senseamp.check_symbol(tmp_path / "open.sym")
    swapped = text.replace("{name=BL dir=in}", "{name=TMP dir=in}").replace("{name=BLB dir=in}", "{name=BL dir=in}")
    (tmp_path / "swapped.sym").write_text(swapped.replace("{name=TMP dir=in}", "{name=BLB dir=in}"))
    with pytest.raises(QuireError, match="has the pins BLB BL SAE"):
        senseamp.check_symbol(tmp_path / "swapped.sym")
    with pytest.raises(QuireError, match="no symbol"):
        senseamp.check_symbol(tmp_path / "none.sym")


def test_decks_call_the_cell_and_hold_no_subcircuit(decks):
    for bench in senseamp.BENCHES:
        text = (decks / f"{bench}.spice").read_text()
        assert not re.search(r"^\.subckt", text, re.MULTILINE | re.IGNORECASE)
        calls = [line for line in text.splitlines() if line.endswith(" senseamp")]
        blb = "blb_amp" if bench == "saoffset" else "blb"
        assert calls == [f"X1 bl {blb} sae out outb vdd 0 senseamp"]
        assert xschem.count_devices(BENCHES_DIR / f"{bench}.sch") == (13 if bench == "saoffset" else 12)


@pytest.mark.parametrize("old, new", [("{capa.sym} 420 60", "{capa_typo.sym} 420 60"),
                                      ("{senseamp.sym}", "{sensamp.sym}")])
def test_a_misspelt_symbol_fails_netlisting(tmp_path, old, new):
    text = (BENCHES_DIR / "saresolve.sch").read_text()
    assert text.count(old) == 1
    (tmp_path / "saresolve.sch").write_text(text.replace(old, new))
    (tmp_path / "senseamp.sym").write_text((BENCHES_DIR / "senseamp.sym").read_text())
    with pytest.raises(QuireError):
        xschem.netlist(tmp_path / "saresolve.sch", tmp_path / "saresolve.spice", None)
    assert not (tmp_path / "saresolve.spice").exists()


# Deck logic on stand-in cells

@pytest.mark.parametrize("trip, vos, offset", [(0.0123, 0, 12.3), (-0.0456, 0, -45.6), (0.0123, 0.01, 22.3)])
def test_bisection_finds_the_trip_point(decks, tmp_path, trip, vos, offset):
    figures = run_stand_in(decks, tmp_path, "saoffset", STAND_IN, {"vos": vos}, {"trip": trip})
    assert figures["offset"] == pytest.approx(offset, abs=0.03)


# The last interval of 14 halvings of 400 mV is 24.4 uV wide.
@pytest.mark.parametrize("trip, message", [(0.19999, "upper bound"), (-0.19999, "lower bound")])
def test_search_ending_at_a_bound_fails(decks, tmp_path, trip, message):
    with pytest.raises(QuireError, match="ngspice exited 1"):
        run_stand_in(decks, tmp_path, "saoffset", STAND_IN, cell_params={"trip": trip})
    log = (tmp_path / "ngspice.log").read_text()
    assert f"saoffset failed: the search ended at its {message}" in log
    assert "offset =" not in log


@pytest.mark.parametrize("trip", [0.19995, -0.19995])
def test_search_just_inside_the_bounds_passes(decks, tmp_path, trip):
    figures = run_stand_in(decks, tmp_path, "saoffset", STAND_IN, cell_params={"trip": trip})
    assert figures["offset"] == pytest.approx(trip * 1000, abs=0.03)


def test_undecided_step_fails_and_a_decided_one_passes(decks, tmp_path):
    with pytest.raises(QuireError, match="ngspice exited 1"):
        run_stand_in(decks, tmp_path, "saoffset", STAND_IN, cell_params={"trip": 0.0123, "fraction": 0.49})
    assert "saoffset failed: undecided" in (tmp_path / "ngspice.log").read_text()
    figures = run_stand_in(decks, tmp_path, "saoffset", STAND_IN, cell_params={"trip": 0.0123, "fraction": 0.51})
    assert figures["offset"] == pytest.approx(12.3, abs=0.03)


# The bisection lands on 0, then on 12.5 mV by way of 100, 50 and 25 mV, and on -50 mV by way of -100 mV.
@pytest.mark.parametrize("trip, middle, runs", [
    (0.0, 0.0, 3),
    (RESOLUTION / 8, 0.0, 3),
    (0.0125 + RESOLUTION / 8, 0.0125, 7),
    (-0.05 - RESOLUTION / 8, -0.05, 5),
], ids=["on_zero", "beside_zero", "beside_12.5mV", "beside_-50mV"])
def test_trip_point_inside_an_undecided_step_ends_the_search(decks, tmp_path, trip, middle, runs):
    cell = {"trip": trip, "window": RESOLUTION / 4}
    figures = run_stand_in(decks, tmp_path, "saoffset", WINDOW, cell_params=cell)
    assert figures["offset"] == pytest.approx(1000 * middle, abs=1e-6)
    assert abs(figures["offset"] - 1000 * trip) < 1000 * RESOLUTION
    log = (tmp_path / "ngspice.log").read_text()
    assert f"saoffset: undecided at vin {middle:g} V but decided each way" in log
    # the steps before it and the two probes, and none after
    assert resets(tmp_path) == runs


# The probes one step either side of an undecided vin must both decide.
@pytest.mark.parametrize("trip, window, offset", [
    (0.0, 0.9 * RESOLUTION, 0.0),
    (0.0, 1.1 * RESOLUTION, None),
    (3 * RESOLUTION, 5 * RESOLUTION, None),
], ids=["window_0.9_step", "window_1.1_steps", "dead_band_of_10_steps"])
def test_undecided_step_needs_both_neighbours_decided(decks, tmp_path, trip, window, offset):
    cell = {"trip": trip, "window": window}
    if offset is not None:
        assert run_stand_in(decks, tmp_path, "saoffset", WINDOW, cell_params=cell)["offset"] == offset
        return
    with pytest.raises(QuireError, match="ngspice exited 1"):
        run_stand_in(decks, tmp_path, "saoffset", WINDOW, cell_params=cell)
    log = (tmp_path / "ngspice.log").read_text()
    assert "saoffset failed: undecided at vin 0 V where the outputs end" in log
    assert "offset =" not in log


@pytest.mark.parametrize("bl_kick, blb_kick", [(-0.3, 0.1), (0.1, -0.3), (0.2, 0.25), (0.25, 0.2)])
def test_kickback_takes_the_larger_line_in_either_order(decks, tmp_path, bl_kick, blb_kick):
    figures = run_stand_in(decks, tmp_path, "sakick", KICKER, cell_params={"bl_kick": bl_kick, "blb_kick": blb_kick})
    assert figures["kickback"] == pytest.approx(1000 * max(abs(bl_kick), abs(blb_kick)), abs=0.5)
    assert figures["kickback_diff"] == pytest.approx(1000 * abs(bl_kick - blb_kick), abs=0.5)


def stand_in_resolve(tmp_path, **values):
    cell = WINDOW
    for name, value in values.items():
        cell, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cell, count=1)
        assert count == 1
    return senseamp.run_deck("saresolve", corner("tt_1v80"), cell, tmp_path)


# With SAE rising linearly over EDGE, the split reaches 0.9 vdd when SAE reaches 0.9 vdd / fraction.
@pytest.mark.parametrize("fraction", [1, 0.91])
def test_resolve_times_both_signs_from_enable(decks, monkeypatch, bare_models, tmp_path, fraction):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    figures = stand_in_resolve(tmp_path, fraction=fraction)
    expected = (0.9 / fraction - 0.5) * GENERATOR.EDGE * 1000
    assert figures == pytest.approx({"t_resolve": expected, "t_resolve_positive": expected,
                                     "t_resolve_negative": expected}, abs=0.5)
    assert all((tmp_path / name).is_file() for name in senseamp.WAVEFORMS.values())


@pytest.mark.parametrize("values, message", [
    ({"trip": 0.2}, "at vin 0.05 V the amplifier decided the wrong way with OUTB high and OUT low"),
    ({"trip": -0.2}, "at vin -0.05 V the amplifier decided the wrong way with OUT high and OUTB low"),
    ({"fraction": 0.89}, "at vin 0.05 V the amplifier did not decide and OUT - OUTB ends at 1.602 V"),
    ({"fraction": 0}, "at vin 0.05 V the amplifier did not decide and OUT - OUTB ends at 0 V"),
])
def test_resolve_run_is_void_without_the_right_decision(decks, monkeypatch, bare_models, tmp_path, values, message):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    with pytest.raises(QuireError, match=f"saresolve failed: {message}$"):
        stand_in_resolve(tmp_path, **values)


# The amplifier's schematic netlist

def test_vos_of_10_mv_moves_the_offset_by_10_mv(decks, cell, monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    entry = corner("tt_1v80")
    base = senseamp.run_deck("saoffset", entry, cell, tmp_path / "vos0", seed=SEED)["offset"]
    moved = senseamp.run_deck("saoffset", entry, cell, tmp_path / "vos10", seed=SEED, params={"vos": 0.01})["offset"]
    assert moved - base == pytest.approx(10, abs=1)
    assert ".option seed=7" in (tmp_path / "vos10" / "saoffset.spice").read_text()


def narrowed(cell, device, factor=0.9):
    """The cell with one device narrowed by factor, an amplifier made asymmetric on purpose."""
    lines = cell.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines) if line.split()[:1] == [f"X{device}"]]
    assert len(found) == 1, device
    number = found[0]
    lines[number], count = re.subn(r"\bW=([0-9.]+)", lambda match: f"W={float(match.group(1)) * factor:g}", lines[number])
    assert count == 1
    return "".join(lines)


def outputs_swapped(cell):
    """The cell inside a wrapper that crosses OUT and OUTB at its ports."""
    core = netlists.rename_subckt(cell, "senseamp", "senseamp_core")
    return (core + ".subckt senseamp BL BLB SAE OUT OUTB VDD VSS\n"
            "Xcore BL BLB SAE OUTB OUT VDD VSS senseamp_core\n.ends\n")


# Which sign a narrow latch nfet slows depends on the sizing, since the narrow device also loads its
# own nodes less. Mirror images must slow opposite signs, and each run reports its slower. At 0.9 of
# its width the device moves the offset by about 17 mV on the signed-off sizing, under the 50 mV input,
# so both signs still decide.
def test_resolve_reports_the_slower_sign_of_an_asymmetric_latch(decks, cell, monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    slower = {}
    for device in ("MNA", "MNB"):
        figures = senseamp.run_deck("saresolve", corner("tt_1v80"), narrowed(cell, device), tmp_path / device)
        positive, negative = figures["t_resolve_positive"], figures["t_resolve_negative"]
        assert abs(positive - negative) > 1, device
        assert figures["t_resolve"] == max(positive, negative)
        slower[device] = "positive" if positive > negative else "negative"
    assert slower["MNA"] != slower["MNB"]


def test_resolve_voids_an_amplifier_with_crossed_outputs(decks, cell, monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    message = "saresolve failed: at vin 0.05 V the amplifier decided the wrong way with OUTB high and OUT low"
    with pytest.raises(QuireError, match=message):
        senseamp.run_deck("saresolve", corner("tt_1v80"), outputs_swapped(cell), tmp_path)


def test_resolve_agrees_with_its_waveforms(decks, cell, monkeypatch, tmp_path):
    monkeypatch.setattr(senseamp, "DECKS", decks)
    entry = corner("tt_1v80")
    figures = senseamp.run_deck("saresolve", entry, cell, tmp_path)
    for sign, path in senseamp.WAVEFORMS.items():
        path = tmp_path / path
        assert path.read_text().split()[:4] == ["time", "v(sae)", "v(out)", "v(outb)"]
        time, sae, out, outb = np.loadtxt(path, skiprows=1).T
        split = out - outb if sign == "positive" else outb - out
        enable = rising_crossing(time, sae, entry.vdd / 2)
        resolved = rising_crossing(time, split, 0.9 * entry.vdd)
        assert figures[f"t_resolve_{sign}"] == pytest.approx((resolved - enable) * 1e12, abs=5), sign
        assert 50 < figures[f"t_resolve_{sign}"] < 1000
    assert figures["t_resolve"] == max(figures["t_resolve_positive"], figures["t_resolve_negative"])
    # the schematic is symmetric and runs without mismatch
    assert figures["t_resolve_positive"] == pytest.approx(figures["t_resolve_negative"], abs=1)


@pytest.mark.parametrize("vos, message", [(0.01, "upper bound"), (-0.01, "lower bound")])
def test_real_search_of_1_mv_about_zero_ends_at_a_bound(decks, cell, monkeypatch, tmp_path, vos, message):
    # Without mismatch the offset is within 0.1 mV of zero, so vos sets it at 10 mV outside the range.
    scratch_deck(monkeypatch, decks, tmp_path, "saoffset", ("let bound = 0.2\n", "let bound = 0.001\n"))
    with pytest.raises(QuireError, match=f"the search ended at its {message}"):
        senseamp.run_deck("saoffset", corner("tt_1v80"), cell, tmp_path / "run", params={"vos": vos})


def test_real_amplifier_that_never_fires_is_undecided(decks, cell, monkeypatch, tmp_path):
    scratch_deck(monkeypatch, decks, tmp_path, "saoffset",
                 ("VSAE sae 0 pulse(0 {vdd} 1.2n 50p 50p 10n 20n)\n", "VSAE sae 0 0\n"))
    with pytest.raises(QuireError, match="saoffset failed: undecided at vin 0 V"):
        senseamp.run_deck("saoffset", corner("tt_1v80"), cell, tmp_path / "run")


# Kickback and the bitline load

FARADS = {"5f": 5e-15, "160f": 160e-15}


@pytest.fixture(scope="module")
def kicks(decks, cell, tmp_path_factory):
    """sakick on one mismatch sample of the amplifier at each end of the bitline range."""
    folder = tmp_path_factory.mktemp("kicks")
    found = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(senseamp, "DECKS", decks)
        for load in FARADS:
            found[load] = senseamp.run_deck("sakick", corner("tt_1v80"), cell, folder / load, seed=SEED,
                                            params={"cbl": load})
    return folder, found


def kit_oxide():
    """toxe and epsrox of nfet_01v8 in the model file that quire's runs load, the tt section of the
    kit's combined library."""
    library = pdk.combined_lib()
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt\s*$", library.read_text(), re.M | re.S)
    assert section, f"{library} has no tt section"
    includes = [library.parent / name for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', section.group(1), re.M)]
    number = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    found = []
    for path in includes:
        text = path.read_text()
        model = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s(.*?)^\.ends", text, re.M | re.S)
        if model:
            found.append((path, model.group(1)))
    assert len(found) == 1, f"the tt section of {library} defines nfet_01v8 {len(found)} times"
    path, text = found[0]
    values = []
    for name in ("toxe", "epsrox"):
        seen = {float(value) for value in re.findall(rf"\b{name}\s*=\s*\{{?{number}", text)}
        assert len(seen) == 1, f"{path} gives nfet_01v8 {name} as {sorted(seen) or 'nothing'}"
        values.append(seen.pop())
    return values


def kit_threshold(entry, size, folder):
    """ngspice's vth for one finger of a group, with source and body at ground and 50 mV on the drain."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "threshold.spice"
    deck.write_text("* threshold of one finger\n" + spice.model_header(entry)
                    + "VG gate 0 {vdd}\nVD drain 0 0.05\n"
                    + f"XM drain gate 0 0 sky130_fd_pr__nfet_01v8 L={size['l']:g} W={size['w']:g} nf=1\n"
                    + ".control\nop\nprint @m.xm.msky130_fd_pr__nfet_01v8[vth]\n.endc\n.end\n")
    output = spice.run_ngspice(deck, folder, timeout=60)
    found = re.findall(r"\[vth\]\s*=\s*(\S+)", output)
    assert len(found) == 1, output[-500:]
    return float(found[0])


def test_loads_reach_the_kick_deck(kicks):
    folder, found = kicks
    for load in FARADS:
        assert f".param cbl={load}\n" in (folder / load / "sakick.spice").read_text()
    # the same charge shared onto less capacitance
    assert found["5f"]["kickback"] > found["160f"]["kickback"]


# When SAE rises, tail falls to ground and the input pair's channels form under gates that hang on
# the floating bitlines. The charge they draw, Cgate (V_line - Vt), comes off the line, so the line
# falls by that charge over cbl + Cgate. A kickback-cancelling pair on SAE, where the sizing has one,
# loses its channel as SAE rises and gives the line Ccomp (V_line - Vt) back.
def test_kickback_on_a_heavy_line_matches_charge_sharing(kicks, decks, monkeypatch, tmp_path):
    _, found = kicks
    entry = corner("tt_1v80")
    sizes, _ = sizing.resolve_senseamp()
    toxe, epsrox = kit_oxide()
    oxide = EPSILON_0 * epsrox / toxe  # F/m2

    def gate(group):
        size = sizes[group]
        return oxide * size["fingers"] * size["w"] * size["l"] * 1e-12  # one side

    # We take the kit's own threshold at the bias after enable, with tail at ground. At L = 0.3 um it
    # is 0.66 V, well above the 0.45 V to 0.5 V often assumed, which would put the estimate 15 to 20
    # percent high.
    threshold = kit_threshold(entry, sizes["input"], tmp_path)
    monkeypatch.setattr(senseamp, "DECKS", decks)
    common = re.fullmatch(r"\{vdd-([0-9.]+)\}", senseamp.deck_param("sakick", "vcm"))
    assert common, "vcm is no longer vdd less a constant"
    # BL sits above BLB and is kicked the further
    line = entry.vdd - float(common.group(1)) + float(senseamp.deck_param("sakick", "vin")) / 2

    load = FARADS["160f"]
    comp = gate("comp") if "comp" in sizes else 0.0
    estimate = (gate("input") - comp) * (line - threshold) / (load + gate("input"))
    assert found["160f"]["kickback"] / 1000 == pytest.approx(estimate, rel=0.35)
