"""Butterfly curves of an opened bit cell: reading, checking and the largest square, in volts."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quire.pdk import QuireError

# Sweep checks: the swept input runs from 0 to VDD in 1 mV steps.
SWEEP_STEP = 1e-3          # V
SWEEP_STEP_TOL = 1e-6      # V, allowed error of each step
SWEEP_END_TOL = 0.5e-3     # V, first point 0 and last point VDD within this

# Curve checks: each recorded curve falls monotonically ...
MONOTONE_TOL = 20e-6       # V, a rise between neighbours up to this is numerical noise
                           # (the kit's models step up by about 3 uV at ss and sf 1.62 V)
# ... and reaches the end values that its mode allows.
RAIL_TOL = 0.050           # V, hold and read start within this of VDD; hold ends within this of 0
READ_END_MAX = 1 / 3       # fraction of VDD: a read curve (the read bump) must end below VDD/3

# Gap resolution: the u grid step and the |gap| below which the curves count as touching.
GRID_STEP = 0.1e-3         # V
GAP_ZERO = 1e-6            # V
RUN_FLOOR = 0.1e-3         # V, a run of one sign whose square is smaller is not a lobe

# hold and read curves, and the write curve of the side that its bitline pulls to 0
MODES = ("hold", "read", "write")


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into {name: array}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise QuireError(f"can't read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise QuireError(f"{path} is empty")
    names = lines[0].split()
    if not names:
        raise QuireError(f"{path} has no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise QuireError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise QuireError(f"{path} line {number}: a field is not a number") from None
    if not rows:
        raise QuireError(f"{path} holds no data rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise QuireError(f"{path} holds a value that is not finite")
    if len(set(names)) != len(names):
        raise QuireError(f"{path} repeats a vector name")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_sweep(sweep, end, name="sweep", subject="", end_name="VDD"):
    """The swept input must run from 0 to end (VDD unless told) in 1 mV steps."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or len(sweep) < 2:
        raise QuireError(f"{name}: {subject}has fewer than two points")
    if abs(sweep[0]) > SWEEP_END_TOL:
        raise QuireError(f"{name}: {subject}starts at {sweep[0]:.4f} V, not 0")
    if abs(sweep[-1] - end) > SWEEP_END_TOL:
        raise QuireError(f"{name}: {subject}ends at {sweep[-1]:.4f} V, not {end_name} = {end:.3f} V")
    worst = np.max(np.abs(np.diff(sweep) - SWEEP_STEP))
    if worst > SWEEP_STEP_TOL:
        raise QuireError(f"{name}: {subject}steps are not 1 mV (off by up to {worst * 1e3:.3f} mV)")


def check_curve(values, vdd, mode, name="curve"):
    """A recorded curve must fall monotonically and reach the end values of its mode."""
    if mode not in MODES:
        raise QuireError(f"{name}: unknown mode {mode!r}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise QuireError(f"{name}: fewer than two points")
    if not np.all(np.isfinite(values)):
        raise QuireError(f"{name}: holds a value that is not finite")
    rises = np.diff(values)
    if np.max(rises) > MONOTONE_TOL:
        where = int(np.argmax(rises))
        raise QuireError(f"{name}: not monotone, rises by {rises[where] * 1e3:.3f} mV at point {where + 1}")
    # The side pulled low by its bitline starts wherever the pull-up loses (about 0.1 to 0.2 V).
    if mode != "write" and values[0] < vdd - RAIL_TOL:
        raise QuireError(f"{name}: starts at {values[0]:.3f} V, more than {RAIL_TOL * 1e3:.0f} mV below VDD")
    if mode in ("hold", "write") and values[-1] > RAIL_TOL:
        raise QuireError(f"{name}: ends at {values[-1]:.3f} V, more than {RAIL_TOL * 1e3:.0f} mV above 0 in {mode}")
    if mode == "read" and values[-1] > vdd * READ_END_MAX:
        raise QuireError(f"{name}: ends at {values[-1]:.3f} V, above VDD/3 in read")


@dataclass(frozen=True)
class Square:
    """An axis-aligned square between the two curves: lower-left corner (x, y) and side, in V."""

    x: float
    y: float
    side: float


@dataclass(frozen=True)
class Butterfly:
    """Largest squares of a butterfly, in V.

    q0 is the lobe of the state q = 0 (upper left), q1 that of q = 1 (lower right);
    both are 0.0 when the butterfly has no metastable point.  snm is the smaller one.
    """

    q0: float
    q1: float
    states: int = 2  # stable points: 1 monostable, 3 when the read curves also cross stably in the middle
    squares: tuple = ()  # Square of the q0 lobe and of the q1 lobe, when bistable

    @property
    def snm(self):
        return min(self.q0, self.q1)

    @property
    def bistable(self):
        return self.states >= 2 and self.q0 > 0 and self.q1 > 0


@dataclass(frozen=True)
class WriteMargin:
    """Write margin of one sense, in V: positive when the old state's lobe is gone."""

    margin: float
    square: Square


def _rotate(x, y):
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def _runs(sign):
    """(start, stop, sign) of each run of equal non-zero sign."""
    runs = []
    start = None
    for index, value in enumerate(sign):
        if start is not None and value != sign[start]:
            if sign[start] != 0:
                runs.append((start, index, int(sign[start])))
            start = index
        elif start is None:
            start = index
    if start is not None and sign[start] != 0:
        runs.append((start, len(sign), int(sign[start])))
    return runs


def _gap(ax, ay, bx, by):
    """(u grid, vA, vB) over the u range where both curves have data."""
    ua, va = _rotate(np.asarray(ax, dtype=float), np.asarray(ay, dtype=float))
    ub, vb = _rotate(np.asarray(bx, dtype=float), np.asarray(by, dtype=float))
    low = max(ua[0], ub[0])
    high = min(ua[-1], ub[-1])
    if not high > low:
        raise QuireError("the two curves share no u range")
    count = int(math.ceil((high - low) / GRID_STEP)) + 1
    grid = np.linspace(low, high, max(count, 3))
    return grid, np.interp(grid, ua, va), np.interp(grid, ub, vb)


def _square(u, one, two):
    """The square standing on the lower of two curve points at u and touching the upper one."""
    lower, upper = min(one, two), max(one, two)
    return Square(x=float(lower + u) / math.sqrt(2), y=float(lower - u) / math.sqrt(2),
                  side=float(upper - lower) / math.sqrt(2))


def largest_squares(ax, ay, bx, by):
    """Largest embedded square of each lobe of the butterfly of curves A and B, in V.

    Curve A is x = swept q_gate, y = recorded qb, and curve B is x = recorded q, y = swept
    qb_gate. Along u the gap vA - vB goes from + to - at a metastable point and from - to + at
    a stable one, so the q = 0 lobe ends at the first metastable point and the q = 1 lobe
    starts at the last. A weak read butterfly can have a third stable point in the middle,
    and the data lobes are still the outer ones.
    """
    grid, va, vb = _gap(ax, ay, bx, by)
    gap = va - vb
    sign = np.where(np.abs(gap) <= GAP_ZERO, 0, np.sign(gap)).astype(int)
    runs = []
    for start, stop, run_sign in _runs(sign):
        where = start + int(np.argmax(np.abs(gap[start:stop])))
        side = abs(float(gap[where])) / math.sqrt(2)
        if side < RUN_FLOOR:
            continue  # numerical noise, or a sliver between a stable point and a rail
        square = _square(grid[where], va[where], vb[where])
        if runs and runs[-1][1] == run_sign:
            if side > runs[-1][0]:
                runs[-1] = (side, run_sign, square)
        else:
            runs.append((side, run_sign, square))
    # + then - meet at a metastable point (loop gain above 1), - then + at a stable point.
    metastable = [index for index in range(len(runs) - 1) if runs[index][1] > 0 > runs[index + 1][1]]
    if not metastable:
        return Butterfly(q0=0.0, q1=0.0, states=1)
    # the lobe of q = 0 ends at the first metastable point, that of q = 1 starts at the last
    first, last = runs[metastable[0]], runs[metastable[-1] + 1]
    return Butterfly(q0=first[0], q1=last[0], states=len(metastable) + 1, squares=(first[2], last[2]))


def write_margin(ax, ay, bx, by, old):
    """Write margin of one sense from curves A and B (as in largest_squares), in V.

    old is the state being overwritten (1 for a write of 0 into q). The margin is the
    smallest gap over the half of the u axis where the old state's lobe stood (u > 0 for
    q = 1), taken only where both curves have data; it is negative by the side of the lobe
    that is left when the cell stays bistable there.
    """
    if old not in (0, 1):
        raise QuireError(f"old state must be 0 or 1, not {old!r}")
    grid, va, vb = _gap(ax, ay, bx, by)
    # Over the q = 1 half a closed lobe has vA < vB, over the q = 0 half vA > vB.
    half = grid > 0 if old == 1 else grid < 0
    if not np.any(half):
        raise QuireError(f"the write curves share no u range on the side of the old state q = {old}")
    gap = (va - vb) if old == 1 else (vb - va)
    index = np.flatnonzero(half)[int(np.argmin(gap[half]))]
    square = _square(grid[index], va[index], vb[index])
    return WriteMargin(margin=float(gap[index]) / math.sqrt(2), square=square)


def butterfly(sweep, qb, q):
    """Lobes of the butterfly from one sweep of both opened halves.

    sweep drives q_gate and qb_gate together; qb is recorded (qb = f(q_gate)) and q is
    recorded (q = g(qb_gate)).
    """
    sweep = np.asarray(sweep, dtype=float)
    return largest_squares(sweep, np.asarray(qb, dtype=float), np.asarray(q, dtype=float), sweep)


def checked_butterfly(sweep, qb, q, vdd, mode):
    """Check the sweep and both curves of one mode, then measure the butterfly."""
    if mode not in ("hold", "read"):
        raise QuireError(f"unknown butterfly mode {mode!r}")
    check_sweep(sweep, vdd, name=f"{mode} sweep")
    check_curve(qb, vdd, mode, name=f"{mode} curve qb(q_gate)")
    check_curve(q, vdd, mode, name=f"{mode} curve q(qb_gate)")
    result = butterfly(sweep, qb, q)
    if not (math.isfinite(result.q0) and math.isfinite(result.q1)):
        raise QuireError(f"{mode}: a lobe is not finite")
    return result


def checked_write(sweep, qb, q, vdd, written):
    """Check the sweep and curves of a write of `written` into q, then measure its margin.

    Writing 0 pulls q low through BL, so q(qb_gate) is the write curve and qb(q_gate) a read
    curve; writing 1 is the mirror.
    """
    if written not in (0, 1):
        raise QuireError(f"written value must be 0 or 1, not {written!r}")
    name = f"write{written}"
    check_sweep(sweep, vdd, name=f"{name} sweep")
    check_curve(qb, vdd, "read" if written == 0 else "write", name=f"{name} curve qb(q_gate)")
    check_curve(q, vdd, "write" if written == 0 else "read", name=f"{name} curve q(qb_gate)")
    sweep = np.asarray(sweep, dtype=float)
    result = write_margin(sweep, np.asarray(qb, dtype=float), np.asarray(q, dtype=float), sweep, old=1 - written)
    if not math.isfinite(result.margin):
        raise QuireError(f"{name}: the margin is not finite")
    return result


def write_trip(bl, q, qb, vdd):
    """Bitline write trip in V: the BL level at which q falls through qb.

    bl is swept down from VDD to 0 in 1 mV steps on the closed cell, which starts with q = 1.
    """
    bl, q, qb = (np.asarray(values, dtype=float) for values in (bl, q, qb))
    check_sweep(bl[::-1], vdd, name="trip sweep of BL")
    if not len(q) == len(qb) == len(bl) or not np.all(np.isfinite(q - qb)):
        raise QuireError("trip: q and qb do not match the BL sweep")
    difference = q - qb
    if difference[0] <= 0:
        raise QuireError(f"trip: the cell does not hold q = 1 at BL = VDD (q - qb = {difference[0] * 1e3:.1f} mV)")
    fallen = np.flatnonzero(difference <= 0)
    if len(fallen) == 0:
        raise QuireError("trip: q never fell through qb with BL down to 0 V, the cell can't be written")
    index = int(fallen[0])
    before, after = difference[index - 1], difference[index]
    return float(bl[index - 1] + (bl[index] - bl[index - 1]) * before / (before - after))


def read_hold_ratio(hold, read):
    """Read SNM over hold SNM, bare. A read above hold is reported as it is, not clipped."""
    if not (math.isfinite(hold) and math.isfinite(read)):
        raise QuireError(f"read/hold ratio: hold {hold} V or read {read} V is not finite")
    if hold <= 0:
        raise QuireError(f"read/hold ratio: the hold SNM is {hold * 1e3:.2f} mV, so there is no ratio")
    if read < 0:
        raise QuireError(f"read/hold ratio: the read SNM is {read * 1e3:.2f} mV, below 0")
    return read / hold
