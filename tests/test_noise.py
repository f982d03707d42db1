"""quire.noise: the series noise-source bench on a hand-written netlist, its limits and its refusals."""

import contextlib
import io
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from quire import bench, cli, noise, spice
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "cell6t_schematic.spice"
VDD = 1.8
SWEEP = np.round(np.arange(0, VDD / 2 + 0.5e-3, 1e-3), 6)


def environment(monkeypatch, folder, header_text, netlist=NETLIST):
    header = folder / "header.spice"
    header.write_text(header_text)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
                        "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt_1v80", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, str(value))
    return header


def lobe(flip, stored=1):
    """q and qb of an ideal cell that holds its state up to Vn = flip and then flips."""
    high = np.where(SWEEP < flip, VDD, 0.0)
    return (high, VDD - high) if stored == 1 else (VDD - high, high)


# Flip point and sweep checks

def test_flip_point_interpolates_between_points():
    q, qb = lobe(0.4125)
    assert noise.flip_point(SWEEP, q, qb, 1, VDD) == pytest.approx(0.4125, abs=1e-9)
    qb, q = lobe(0.4125)
    assert noise.flip_point(SWEEP, q, qb, 0, VDD) == pytest.approx(0.4125, abs=1e-9)
    # q - qb of 0.3 V then -0.1 V: the sign changes three quarters of the way
    margin = np.where(SWEEP <= 0.300, 1.0, -0.1)
    margin[300] = 0.3
    assert noise.flip_point(SWEEP, margin, np.zeros_like(SWEEP), 1, VDD) == pytest.approx(0.30075, abs=1e-9)


def test_state_held_just_above_half_vdd_at_zero():
    margin = np.full_like(SWEEP, -1.0)
    margin[:100] = np.linspace(VDD / 2 + 1e-6, 0.1, 100)
    zero = np.zeros_like(SWEEP)
    assert noise.flip_point(SWEEP, margin, zero, 1, VDD) == pytest.approx(0.09909, abs=1e-4)
    margin[0] = VDD / 2 - 1e-6
    with pytest.raises(QuireError, match="does not hold at Vn = 0"):
        noise.flip_point(SWEEP, margin, zero, 1, VDD)
    # the same cell read as a stored 0 has the wrong sign throughout
    margin[0] = VDD
    with pytest.raises(QuireError, match="does not hold at Vn = 0"):
        noise.flip_point(SWEEP, margin, zero, 0, VDD)


def test_flip_on_the_last_point_counts_and_none_fails():
    q, qb = lobe(VDD / 2)
    assert noise.flip_point(SWEEP, q, qb, 1, VDD) == pytest.approx(VDD / 2 - 0.5e-3, abs=1e-9)
    q, qb = lobe(VDD / 2 + 1e-3)
    with pytest.raises(QuireError, match="never flips up to Vn = 900 mV"):
        noise.flip_point(SWEEP, q, qb, 1, VDD)


def test_state_that_returns_after_the_flip_fails():
    q, qb = lobe(0.4)
    q[450], qb[450] = VDD, 0.0
    with pytest.raises(QuireError, match="flips at point 400 and returns at point 450"):
        noise.flip_point(SWEEP, q, qb, 1, VDD)


@pytest.mark.parametrize("sweep, message", [
    (SWEEP[:-1], "ends at 0.8990 V"),
    (SWEEP + 0.6e-3, "starts at 0.0006 V"),
    (np.round(np.arange(0, VDD / 2 + 1e-3, 2e-3), 6), "steps are not 1 mV"),
    (SWEEP[:1], "fewer than two points"),
])
def test_sweep_that_is_not_0_to_half_vdd_in_1_mv_steps_fails(sweep, message):
    with pytest.raises(QuireError, match=message):
        noise.check_sweep(sweep, VDD)


def test_sweep_ends_just_inside_the_tolerance_pass():
    noise.check_sweep(SWEEP - 0.4e-3, VDD)
    noise.check_sweep(SWEEP + 0.4e-3, VDD)


@pytest.mark.parametrize("flips, least", [((0.4, 0.5), 0.4), ((0.5, 0.4), 0.4)])
def test_snm_is_the_smaller_lobe_in_either_order(flips, least):
    zero = noise.Lobe("read", 0, flips[0], 0.0, VDD)
    one = noise.Lobe("read", 1, flips[1], VDD, 0.0)
    assert noise.Margins(q0=zero, q1=one).snm == least


# Deck

def test_deck_feeds_each_gate_from_its_own_node_against_the_state(tmp_path):
    deck = noise.write_deck(tmp_path, tmp_path / "h.spice", NETLIST.read_text(), VDD).read_text()
    sources = [line.split() for line in deck.splitlines() if line.startswith("E")]
    assert len(sources) == 8
    for name, plus, minus, control, ground, gain in sources:
        # q with q_gate and qb with qb_gate, never q with qb_gate
        assert plus.rsplit("_", 1)[0].replace("_gate", "") == minus.rsplit("_", 1)[0].replace("_gate", "")
        assert control.startswith("vn_") and ground == "0" and gain == "1"
    # a stored 1: V(q_gate) = V(q) - Vn and V(qb_gate) = V(qb) + Vn
    assert "Eq_hold1 q_hold1 q_gate_hold1 vn_hold1 0 1" in deck
    assert "Eqb_hold1 qb_gate_hold1 qb_hold1 vn_hold1 0 1" in deck
    assert "Eq_read0 q_gate_read0 q_read0 vn_read0 0 1" in deck
    assert "Eqb_read0 qb_read0 qb_gate_read0 vn_read0 0 1" in deck
    assert "Xread1 bl blb wl_read vdd vss q_read1 q_gate_read1 qb_read1 qb_gate_read1 cell6t" in deck
    assert ".nodeset v(q_hold0)=0 v(q_gate_hold0)=0 v(qb_hold0)=1.8 v(qb_gate_hold0)=1.8" in deck
    assert deck.count("dc vn_") == 4 and "dc vn_read0 0 0.9 0.001" in deck
    assert "Vn_read0 vn_read0 0 -0.9" in deck


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(QuireError, match=f"can't read .*noise_hold1.txt.* in {re.escape(str(tmp_path))}"):
        noise.analyse(tmp_path, VDD)
    (tmp_path / "noise_hold1.txt").write_text("v(vn_hold1) v(q_hold1)\n0 1.8\n")
    with pytest.raises(QuireError, match="lacks v\\(qb_hold1\\)"):
        noise.analyse(tmp_path, VDD)
    (tmp_path / "noise_hold1.txt").write_text("v(vn_hold1) v(q_hold1) v(qb_hold1)\n0 1.8 x\n")
    with pytest.raises(QuireError, match="not a number"):
        noise.analyse(tmp_path, VDD)


# The bench's inputs

@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_header_or_netlist_fails(monkeypatch, tmp_path, missing):
    environment(monkeypatch, tmp_path, "* none\n")
    monkeypatch.setenv(missing, str(tmp_path / "nothing.spice"))
    with pytest.raises(QuireError, match="no file .*nothing.spice"):
        noise.run()
    monkeypatch.delenv(missing)
    with pytest.raises(QuireError, match=f"\\${missing} is not set"):
        noise.run()


def test_bench_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, "* no models\n")
    assert cli.main(["bench", "noise6t"]) != 0
    error = capsys.readouterr().err
    assert "tt_1v80" in error and str(tmp_path) in error and "hold_snm" not in error


# Runs at tt 1.8 V

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The bench run as signoff runs it, and the butterfly beside it, each in its own folder."""
    folder = tmp_path_factory.mktemp("noise6t")
    header_text = spice.model_header(spice.corner("tt", VDD))
    out, err = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as monkeypatch, ThreadPoolExecutor(max_workers=1) as pool:
        header = environment(monkeypatch, folder, header_text)
        # two ngspice runs at once, the butterfly in a thread
        butterfly = pool.submit(bench.measure, tmp_path_factory.mktemp("snm6t"), header, NETLIST.read_text(), VDD)
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = cli.main(["bench", "noise6t"])
        butterfly = butterfly.result()
    assert status == 0, err.getvalue()
    return {"printed": out.getvalue(), "lobes": err.getvalue(), "noise": noise.analyse(folder, VDD),
            "butterfly": butterfly}


def test_reclosed_cell_holds_both_states_at_zero(typical):
    for mode in noise.MODES:
        one, zero = typical["noise"][mode].q1, typical["noise"][mode].q0
        assert one.q > VDD - 0.05 and zero.qb > VDD - 0.05
        # the low node: about 0 in hold, the read bump of about 0.18 V in read
        low = (0.0, 0.05) if mode == "hold" else (0.1, 0.3)
        assert low[0] <= one.qb < low[1] and low[0] <= zero.q < low[1]


def test_noise_sources_match_the_butterfly_within_2_mv(typical):
    for mode in noise.MODES:
        margins, butterfly = typical["noise"][mode], typical["butterfly"][mode]
        assert margins.q0.flip == pytest.approx(butterfly.q0, abs=2e-3)
        assert margins.q1.flip == pytest.approx(butterfly.q1, abs=2e-3)
        assert margins.snm == pytest.approx(butterfly.snm, abs=2e-3)


def test_bench_prints_the_smaller_lobe_in_mv(typical):
    figures = dict(re.findall(r"^(\w+) = ([-\d.]+)$", typical["printed"], re.MULTILINE))
    assert set(figures) == {"hold_snm", "read_snm"}
    for mode in noise.MODES:
        assert float(figures[f"{mode}_snm"]) == pytest.approx(typical["noise"][mode].snm * 1e3, abs=0.01)
        assert f"{mode}: lobes q0" in typical["lobes"]
    # schematic level at tt 1.8 V: about 721 and 384 mV
    assert 705 < float(figures["hold_snm"]) < 735 and 370 < float(figures["read_snm"]) < 400


def patched(deck, bug, lines):
    """A copy of the deck with its reclosing sources replaced, headed by what the bug is."""
    kept = [line for line in deck.splitlines() if not line.startswith("E")]
    at = kept.index(".control")
    return "\n".join([f"* deliberate test bug: {bug}"] + kept[:at] + lines + kept[at:]) + "\n"


def test_sources_wired_across_the_inverters_are_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(spice.corner("tt", VDD)))
    noise.write_deck(tmp_path, header, NETLIST.read_text(), VDD)
    crossed = []
    for mode in noise.MODES:
        for stored in noise.STATES:
            suffix = noise.tag(mode, stored)
            # q feeds qb_gate, the input of the inverter that drives q, and qb feeds q_gate
            crossed.append(f"Ecross_q_{suffix} qb_gate_{suffix} q_{suffix} vn_{suffix} 0 1")
            crossed.append(f"Ecross_qb_{suffix} q_gate_{suffix} qb_{suffix} vn_{suffix} 0 1")
    deck = tmp_path / "noise.sp"
    deck.write_text(patched(deck.read_text(), "each inverter is fed its own output", crossed))
    spice.run_ngspice(deck, tmp_path)
    for mode in noise.MODES:
        for stored in noise.STATES:
            data = noise.read_wrdata(tmp_path / noise.data_file(mode, stored))
            _, q, qb = (data[vector] for vector in noise.vectors(mode, stored))
            # no stored state: q and qb meet at the inverter's trip point, a flip at 0 mV
            assert abs(q[0] - qb[0]) < 0.01 and 0.5 < q[0] < 1.2
    with pytest.raises(QuireError, match=f"hold q = 1: the stored state does not hold at Vn = 0 .* in {re.escape(str(tmp_path))}"):
        noise.analyse(tmp_path, VDD)


def test_sweep_that_stops_below_the_snm_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(spice.corner("tt", VDD)))
    deck = noise.write_deck(tmp_path, header, NETLIST.read_text(), VDD)
    text = deck.read_text().replace(" 0 0.9 0.001", " 0 0.1 0.001")
    assert text.count(" 0 0.1 0.001") == 4
    deck.write_text("* deliberate test bug: Vn stops at 100 mV, far below either SNM\n" + text)
    spice.run_ngspice(deck, tmp_path)
    data = noise.read_wrdata(tmp_path / noise.data_file("read", 1))
    sweep, q, qb = (data[vector] for vector in noise.vectors("read", 1))
    with pytest.raises(QuireError, match="read q = 1: the state never flips up to Vn = 100 mV"):
        noise.flip_point(sweep, q, qb, 1, VDD, "read q = 1")
    with pytest.raises(QuireError, match=f"hold q = 1: Vn ends at 0.1000 V, not VDD/2 = 0.900 V in {re.escape(str(tmp_path))}"):
        noise.analyse(tmp_path, VDD)
