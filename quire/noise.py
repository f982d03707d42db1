"""Series noise-source SNM of an opened bit cell: `quire bench noise6t`, the butterfly's cross-check."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quire import pdk, snm, spice
from quire.bench import PARKED, prepare, signoff_inputs
from quire.pdk import QuireError
from quire.snm import read_wrdata

MODES = ("hold", "read")
STATES = (1, 0)            # stored value of q
HELD_MIN = 0.5             # fraction of VDD: at Vn = 0 the stored state must have |q - qb| above this

# Bias of each copy's word line; the bitlines stay at VDD.
WORD_LINES = {"hold": "wl_hold", "read": "wl_read"}


@dataclass(frozen=True)
class Lobe:
    """One stored state of one mode, in V: the Vn at which it is lost, and q and qb at Vn = 0."""

    mode: str
    stored: int
    flip: float
    q: float
    qb: float


@dataclass(frozen=True)
class Margins:
    """Both lobes of one mode; snm is the smaller flip point."""

    q0: Lobe
    q1: Lobe

    @property
    def snm(self):
        return min(self.q0.flip, self.q1.flip)


def tag(mode, stored):
    return f"{mode}{stored}"


def data_file(mode, stored):
    return f"noise_{tag(mode, stored)}.txt"


def vectors(mode, stored):
    suffix = tag(mode, stored)
    return [f"v(vn_{suffix})", f"v(q_{suffix})", f"v(qb_{suffix})"]


def copy_nodes(mode, stored, cell):
    """Deck nodes of one copy of the opened cell (quire.bench.prepare), in the order of its ports."""
    suffix = tag(mode, stored)
    nodes = []
    for port in cell.open_ports:
        node = cell.node(port)
        if node in ("q", "q_gate", "qb", "qb_gate"):
            node = f"{node}_{suffix}"
        elif node == "wl":
            node = WORD_LINES[mode]
        nodes.append(node)
    return nodes


def reclosing(mode, stored):
    """The two sources that close one copy's loop again, both against its stored state.

    q_gate holds the gates of the inverter that drives qb, so it is fed from q itself, and
    qb_gate from qb. The gate of the high node sits Vn below it and that of the low node Vn
    above it.
    """
    suffix = tag(mode, stored)
    lines = []
    for node, high in (("q", stored == 1), ("qb", stored == 0)):
        net, gate = f"{node}_{suffix}", f"{node}_gate_{suffix}"
        plus, minus = (net, gate) if high else (gate, net)
        lines.append(f"E{node}_{suffix} {plus} {minus} vn_{suffix} 0 1")
    return lines


def nodeset(mode, stored, vdd):
    suffix = tag(mode, stored)
    high, low = (vdd, 0.0) if stored == 1 else (0.0, vdd)
    return (f"v(q_{suffix})={high:g} v(q_gate_{suffix})={high:g} "
            f"v(qb_{suffix})={low:g} v(qb_gate_{suffix})={low:g}")


def write_deck(folder, header_path, netlist_text, vdd, cell="cell6t"):
    """Write the opened cell and the noise-source deck into folder; return the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepared = prepare(netlist_text, cell)
    if prepared.kind != "6t":
        raise QuireError(f"the noise-source bench measures a 6T, and {prepared.name} is an {prepared.kind.upper()}")
    name = prepared.name
    (folder / f"{name}_open.spice").write_text(prepared.opened)

    # Each copy has its own Vn and its own sweep. When one copy's state is lost, ngspice falls
    # back to gmin stepping for the whole circuit, which also resets every other copy. The copies
    # that are not swept wait at Vn = -VDD/2, where their stored state is the only one, so that
    # they are not left at the metastable point, which makes the rest of the sweep slow.
    copies = []
    sweeps = []
    for mode in MODES:
        for stored in STATES:
            suffix = tag(mode, stored)
            copies.append(f"* {mode}, q = {stored}")
            copies.append(f"X{suffix} {' '.join(copy_nodes(mode, stored, prepared))} {name}")
            copies.append(f"Vn_{suffix} vn_{suffix} 0 {-vdd / 2:g}")
            copies += reclosing(mode, stored)
            copies.append(f".nodeset {nodeset(mode, stored, vdd)}")
            sweeps.append(f"dc vn_{suffix} 0 {vdd / 2:g} 0.001")
            sweeps.append(f"wrdata {data_file(mode, stored)} {' '.join(vectors(mode, stored))}")
    parked = [f"V{node} {node} 0 {PARKED[node] * vdd:g}" for node in sorted(PARKED)
              if node in map(prepared.node, prepared.open_ports)]
    body = "\n".join(parked + copies)
    control = "\n".join(sweeps)
    deck = f"""* series noise-source SNM of {name}, loop reclosed through Vn against each stored state
.include {Path(header_path).resolve()}
.include {(folder / f'{name}_open.spice').resolve()}
Vvdd vdd 0 {vdd:g}
Vvss vss 0 0
Vbl bl 0 {vdd:g}
Vblb blb 0 {vdd:g}
Vwl_hold wl_hold 0 0
Vwl_read wl_read 0 {vdd:g}
{body}
.control
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
"""
    path = folder / "noise.sp"
    path.write_text(deck)
    return path


def check_sweep(sweep, vdd, name="lobe"):
    """Vn must run from 0 to VDD/2 in 1 mV steps."""
    snm.check_sweep(sweep, vdd / 2, name=name, subject="Vn ", end_name="VDD/2")


def flip_point(sweep, q, qb, stored, vdd, name="lobe"):
    """Vn at which q - qb changes sign, interpolated between points, in V.

    The state must hold at Vn = 0, be lost within the sweep, and stay lost.
    """
    sweep, q, qb = (np.asarray(values, dtype=float) for values in (sweep, q, qb))
    margin = (q - qb) if stored == 1 else (qb - q)
    if margin[0] < HELD_MIN * vdd:
        raise QuireError(f"{name}: the stored state does not hold at Vn = 0 "
                         f"(q = {q[0]:.3f} V, qb = {qb[0]:.3f} V)")
    lost = np.flatnonzero(margin <= 0)
    if len(lost) == 0:
        raise QuireError(f"{name}: the state never flips up to Vn = {sweep[-1] * 1e3:.0f} mV")
    first = int(lost[0])
    if np.any(margin[first:] > 0):
        back = first + int(np.argmax(margin[first:] > 0))
        raise QuireError(f"{name}: the state flips at point {first} and returns at point {back}")
    before, after = margin[first - 1], margin[first]
    return float(sweep[first - 1] + before / (before - after) * (sweep[first] - sweep[first - 1]))


def analyse(folder, vdd):
    """Read the run in folder and return {mode: Margins}, in V."""
    folder = Path(folder)
    try:
        results = {}
        for mode in MODES:
            lobes = {}
            for stored in STATES:
                name = f"{mode} q = {stored}"
                data = read_wrdata(folder / data_file(mode, stored))
                for vector in vectors(mode, stored):
                    if vector not in data:
                        raise QuireError(f"{data_file(mode, stored)} lacks {vector}")
                sweep, q, qb = (data[vector] for vector in vectors(mode, stored))
                check_sweep(sweep, vdd, name)
                flip = flip_point(sweep, q, qb, stored, vdd, name)
                lobes[stored] = Lobe(mode, stored, flip, float(q[0]), float(qb[0]))
            results[mode] = Margins(q0=lobes[0], q1=lobes[1])
    except QuireError as error:
        raise QuireError(f"{error} in {folder}") from None
    return results


def measure(folder, header_path, netlist_text, vdd, cell="cell6t", timeout=pdk.TIMEOUT):
    """Write and run the deck in folder and return {mode: Margins}, in V."""
    folder = Path(folder)
    for mode in MODES:
        for stored in STATES:
            (folder / data_file(mode, stored)).unlink(missing_ok=True)
    deck = write_deck(folder, header_path, netlist_text, vdd, cell)
    spice.run_ngspice(deck, folder, timeout)
    return analyse(folder, vdd)


def run():
    """The signoff command bench: print hold_snm and read_snm in mV."""
    header, source, folder, corner, vdd = signoff_inputs()
    try:
        results = measure(folder, header, source.read_text(), vdd)
    except QuireError as error:
        raise QuireError(f"corner {corner}: {error}") from None
    for mode in MODES:
        figure = results[mode].snm * 1e3
        if not math.isfinite(figure):
            raise QuireError(f"corner {corner}: {mode}_snm is not finite in {folder}")
        print(f"{mode}_snm = {figure:.2f}")
        print(f"{mode}: lobes q0 {results[mode].q0.flip * 1e3:.2f} mV, q1 {results[mode].q1.flip * 1e3:.2f} mV",
              file=sys.stderr)
    return 0
