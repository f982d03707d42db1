"""quire.snm: the largest square, the curve checks and the wrdata reader."""

import numpy as np
import pytest

from quire import snm
from quire.pdk import QuireError

VDD = 1.8
SWEEP = np.round(np.arange(0, VDD + 0.5e-3, 1e-3), 6)


def step(threshold):
    """An ideal inverter with its step at threshold, sampled on the sweep."""
    return np.where(SWEEP < threshold, VDD, 0.0)


def test_ideal_inverters_give_half_vdd_squares():
    result = snm.butterfly(SWEEP, step(0.9), step(0.9))
    assert result.q0 == pytest.approx(0.9, abs=1.5e-3)
    assert result.q1 == pytest.approx(0.9, abs=1.5e-3)
    assert result.snm == pytest.approx(0.9, abs=1.5e-3) and result.bistable


def test_unequal_lobes_in_either_order():
    # qb = f(q) steps at 0.7 V, q = g(qb) at 1.1 V: lobes of 0.7 V (q = 0) and 1.1 V (q = 1)
    f, g = step(0.7), step(1.1)
    one = snm.butterfly(SWEEP, f, g)
    assert (one.q0, one.q1) == pytest.approx((0.7, 1.1), abs=1.5e-3)
    swapped = snm.butterfly(SWEEP, g, f)
    assert (swapped.q0, swapped.q1) == pytest.approx((1.1, 0.7), abs=1.5e-3)
    # mirrored: each inverter x -> VDD - f(VDD - x) moves its step to VDD - threshold
    mirrored = snm.butterfly(SWEEP, VDD - f[::-1], VDD - g[::-1])
    assert (mirrored.q0, mirrored.q1) == pytest.approx((1.1, 0.7), abs=1.5e-3)
    for result in (one, swapped, mirrored):
        assert result.snm == pytest.approx(0.7, abs=1.5e-3)


def test_smooth_curves_match_the_step_limit_and_monostable_is_zero():
    smooth = VDD / (1 + np.exp((SWEEP - 0.9) / 0.005))
    assert 0.85 < snm.butterfly(SWEEP, smooth, smooth).snm < 0.9  # rounded corners cost a little
    # two weak, nearly linear halves cross once: no lobe is closed, SNM 0
    weak = VDD - 0.5 * SWEEP
    result = snm.butterfly(SWEEP, weak, weak)
    assert result.snm == 0.0 and not result.bistable


def test_a_stable_middle_point_leaves_the_outer_lobes():
    # a weak read half: gain 0.5 through (0.9, 0.9), so the curves also cross stably there;
    # the data lobes are the outer eyes, [0, 0.6] x [1.2, 1.8] and its mirror
    weak = np.interp(SWEEP, [0, 0.6, 0.65, 1.15, 1.2, VDD], [VDD, VDD, 1.025, 0.775, 0, 0])
    result = snm.butterfly(SWEEP, weak, weak)
    assert result.states == 3 and result.bistable
    assert (result.q0, result.q1) == pytest.approx((0.6, 0.6), abs=1.5e-3)


@pytest.mark.parametrize("offset", [2e-6, -2e-6])
def test_curves_a_few_microvolts_past_the_rails(offset):
    # ngspice leaves the rails by about 1 uV, so the stable points need not be resolved
    assert snm.butterfly(SWEEP, step(0.9) + offset, step(0.9) + offset).snm == pytest.approx(0.9, abs=1.5e-3)


def test_checked_butterfly_accepts_hold_and_read():
    assert snm.checked_butterfly(SWEEP, step(0.9), step(0.9), VDD, "hold").snm > 0.89
    bump = np.maximum(step(0.9), 0.15)
    assert snm.checked_butterfly(SWEEP, bump, bump, VDD, "read").snm > 0.7
    with pytest.raises(QuireError, match="hold curve qb"):
        snm.checked_butterfly(SWEEP, bump, bump, VDD, "hold")


def test_a_sweep_that_stops_short_of_vdd_raises():
    short = SWEEP[SWEEP <= 1.7]
    with pytest.raises(QuireError, match="not VDD"):
        snm.checked_butterfly(short, step(0.9)[: len(short)], step(0.9)[: len(short)], VDD, "hold")
    with pytest.raises(QuireError, match="steps are not 1 mV"):
        snm.check_sweep(SWEEP[::2], VDD)


def test_a_curve_that_stops_short_of_the_rail_raises():
    high = np.maximum(step(0.9), 0.3)
    with pytest.raises(QuireError, match="q\\(qb_gate\\): ends at 0.300"):
        snm.checked_butterfly(SWEEP, step(0.9), high, VDD, "hold")
    with pytest.raises(QuireError, match="starts at"):
        snm.check_curve(step(0.9) - 0.1, VDD, "read", name="read curve")


def test_a_curve_that_is_not_monotone_raises():
    curve = step(0.9)
    curve[1200:1210] = 0.2
    with pytest.raises(QuireError, match="not monotone"):
        snm.checked_butterfly(SWEEP, step(0.9), curve, VDD, "hold")
    noisy = step(0.9)
    noisy[1300] = 3e-6  # numerical noise of a few uV passes
    snm.check_curve(noisy, VDD, "hold")


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep v(q) v(qb) \n 0.0e+00 1.8e+00 1.8e+00 \n 1.0e-03 1.7e+00 1.6e+00 \n")
    data = snm.read_wrdata(good)
    assert list(data) == ["v-sweep", "v(q)", "v(qb)"]
    assert data["v(qb)"].tolist() == [1.8, 1.6]


@pytest.mark.parametrize("text, message", [
    (" v-sweep v(q)\n 0.0 1.8\n 1.0e-03 nan?\n", "not a number"),
    (" v-sweep v(q)\n 0.0 1.8\n 1.0e-03\n", "fields"),
    (" v-sweep v(q)\n", "no data rows"),
    ("", "empty"),
])
def test_garbled_wrdata_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(QuireError, match=message):
        snm.read_wrdata(path)
    with pytest.raises(QuireError, match="can't read"):
        snm.read_wrdata(tmp_path / "missing.txt")


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(QuireError, match="can't read"):
        snm.read_wrdata(tmp_path / "hold.txt")


# Each curve limit with a case just inside and one just past it
@pytest.mark.parametrize("shift, passes", [(-0.049, True), (-0.051, False)])
def test_curve_start_limit(shift, passes):
    curve = np.minimum(step(0.9), VDD + shift)
    check = lambda: snm.check_curve(curve, VDD, "hold")
    check() if passes else pytest.raises(QuireError, check)


@pytest.mark.parametrize("floor, passes", [(0.049, True), (0.051, False)])
def test_hold_end_limit(floor, passes):
    curve = np.maximum(step(0.9), floor)
    check = lambda: snm.check_curve(curve, VDD, "hold")
    check() if passes else pytest.raises(QuireError, check)


@pytest.mark.parametrize("floor, passes", [(VDD / 3 - 0.001, True), (VDD / 3 + 0.001, False)])
def test_read_end_limit(floor, passes):
    curve = np.maximum(step(0.9), floor)
    check = lambda: snm.check_curve(curve, VDD, "read")
    check() if passes else pytest.raises(QuireError, check)


@pytest.mark.parametrize("rise, passes", [(19e-6, True), (21e-6, False)])
def test_monotone_limit(rise, passes):
    curve = step(0.9)
    curve[1300] = rise
    check = lambda: snm.check_curve(curve, VDD, "hold")
    check() if passes else pytest.raises(QuireError, check)


@pytest.mark.parametrize("offset, passes", [(0.0004, True), (0.0006, False)])
def test_sweep_end_limit(offset, passes):
    check = lambda: snm.check_sweep(SWEEP + offset, VDD)
    check() if passes else pytest.raises(QuireError, check)


# Write margins

def vertical(x):
    """A write curve that holds q at x whatever qb_gate is: q = x on the sweep."""
    return np.full_like(SWEEP, x)


def test_write_margin_closed_form():
    # Read half qb = f(q_gate) steps at a = 0.8 V; the write half pins q at c = 0.15 V.
    # Between the vertical lines x = c and x = a every square over the old q = 1 half
    # has the side a - c = 0.65 V.
    result = snm.write_margin(SWEEP, step(0.8), vertical(0.15), SWEEP, old=1)
    assert result.margin == pytest.approx(0.65, abs=1e-3)
    assert result.square.side == pytest.approx(0.65, abs=1e-3)
    assert result.square.x == pytest.approx(0.15, abs=1e-3)


def test_write_one_is_the_mirror_of_write_zero():
    # writing 1 swaps the halves: qb = f(q_gate) is pinned at 0.15 V and q = g(qb_gate) steps at 0.8 V
    result = snm.write_margin(SWEEP, vertical(0.15), step(0.8), SWEEP, old=0)
    assert result.margin == pytest.approx(0.65, abs=1e-3)
    assert result.square.y == pytest.approx(0.15, abs=1e-3)


def test_a_write_that_fails_has_a_negative_margin():
    # both halves still full inverters: the old q = 1 lobe is 1.1 V, so the margin is -1.1 V
    failed = snm.write_margin(SWEEP, step(0.7), step(1.1), SWEEP, old=1)
    assert failed.margin == pytest.approx(-1.1, abs=1.5e-3)
    assert failed.square.side == pytest.approx(1.1, abs=1.5e-3)
    # and over the q = 0 half the other lobe, 0.7 V
    assert snm.write_margin(SWEEP, step(0.7), step(1.1), SWEEP, old=0).margin == pytest.approx(-0.7, abs=1.5e-3)


def test_write_margin_needs_data_on_the_old_side():
    # a write curve that never leaves q = qb_gate's upper half: no u > 0 data
    high = SWEEP[SWEEP >= 0.5]
    with pytest.raises(QuireError, match="share no u range on the side of the old state"):
        snm.write_margin(SWEEP, step(0.8), np.zeros_like(high), high, old=1)
    with pytest.raises(QuireError, match="old state must be 0 or 1"):
        snm.write_margin(SWEEP, step(0.8), vertical(0.15), SWEEP, old=2)


def test_checked_write_applies_the_write_curve_checks():
    write_curve = np.interp(SWEEP, [0, 0.6, 1.0, VDD], [0.15, 0.14, 0.0, 0.0])
    result = snm.checked_write(SWEEP, step(0.8), write_curve, VDD, written=0)
    assert 0.6 < result.margin < 0.7
    mirrored = snm.checked_write(SWEEP, write_curve, step(0.8), VDD, written=1)
    assert mirrored.margin == pytest.approx(result.margin, abs=1e-4)
    # a write curve that does not reach 0 means the bitline did not win
    with pytest.raises(QuireError, match="more than 50 mV above 0 in write"):
        snm.checked_write(SWEEP, step(0.8), write_curve + 0.06, VDD, written=0)
    with pytest.raises(QuireError, match="written value"):
        snm.checked_write(SWEEP, step(0.8), write_curve, VDD, written=2)


@pytest.mark.parametrize("floor, passes", [(0.049, True), (0.051, False)])
def test_write_end_limit(floor, passes):
    curve = np.interp(SWEEP, [0, VDD], [0.2, floor])
    if passes:
        snm.check_curve(curve, VDD, "write")
    else:
        with pytest.raises(QuireError):
            snm.check_curve(curve, VDD, "write")


# Write trip

BL = np.round(np.arange(VDD, -0.5e-3, -1e-3), 6)


def flip_at(level):
    """q and qb of a cell that snaps from q = 1 to q = 0 when BL falls below level."""
    q = np.where(BL > level, VDD, 0.0)
    return q, VDD - q


def test_write_trip_interpolates_the_crossing():
    q, qb = flip_at(0.4005)
    assert snm.write_trip(BL, q, qb, VDD) == pytest.approx(0.4005, abs=1e-3)
    # a gradual fall: q - qb = 2 * (BL - 0.3) crosses zero at 0.3 V exactly
    q = VDD / 2 + (BL - 0.3)
    assert snm.write_trip(BL, q, VDD - q, VDD) == pytest.approx(0.3, abs=1e-9)


def test_write_trip_failures():
    q, qb = flip_at(0.4)
    with pytest.raises(QuireError, match="does not hold q = 1"):
        snm.write_trip(BL, qb, q, VDD)
    with pytest.raises(QuireError, match="can't be written"):
        snm.write_trip(BL, np.full_like(BL, VDD), np.zeros_like(BL), VDD)
    with pytest.raises(QuireError, match="trip sweep"):
        snm.write_trip(BL[::-1], q, qb, VDD)
    with pytest.raises(QuireError, match="do not match"):
        snm.write_trip(BL, q[:-1], qb, VDD)
