"""The array bench's bitline split at one read against a hand calculation from the cell's read
current and the bitline's capacitance, both taken from the extracted array and amplifier."""

import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from quire import arraybench, pattern, pdk, spice
from quire.pdk import QuireError

CHECKOUT = Path(__file__).resolve().parents[1]
CORNER = "tt_1v62"
PULSE = 1e-9    # s, the bench's read word-line pulse
TOLERANCE = 0.3


def corner():
    return {entry.name: entry for entry in spice.corners()}[CORNER]


@pytest.fixture(scope="module")
def cells():
    """The extracted array8x8 and senseamp, from signoff extract on the checkout's build."""
    done = subprocess.run(["signoff", "extract", "signoff/quire.toml", "array8x8", "senseamp"], cwd=CHECKOUT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = CHECKOUT / pdk.BUILD / "extracted"
    return (arraybench.subckt_text(folder / "array8x8.spice", "array8x8", "array")
            + arraybench.subckt_text(folder / "senseamp.spice", "senseamp", "sense-amp"))


def run(folder, lines, cells_text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.spice"
    path.write_text("* hand-calculation run\n" + spice.model_header(corner()) + cells_text + "\n".join(lines)
                    + "\n.end\n")
    return spice.run_ngspice(path, folder, timeout=300)


def array_call(word_lines):
    """XARRAY on bl0..7 blb0..7 with the given word-line nodes, grouped as the array's ports are."""
    nodes = [f"bl{column}" for column in range(8)] + [f"blb{column}" for column in range(8)]
    return f"XARRAY {' '.join(nodes)} {' '.join(word_lines)} vdd vss array8x8"


def holds_zero(rows=range(8)):
    return ".nodeset " + " ".join(f"v(xarray.xr{row}c0_q)=0 v(xarray.xr{row}c0_qb)={{vdd}}" for row in rows)


def read_current(folder, cells_text):
    """(BL0 voltages ascending, the current that cell (0, 0) storing 0 draws from BL0 at each), DC."""
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", "VWL0 wl0 0 {vdd}",
             *(f"VWL{row} wl{row} 0 0" for row in range(1, 8)),
             "VBL0 bl0 0 {vdd}", *(f"VBL{column} bl{column} 0 {{vdd}}" for column in range(1, 8)),
             *(f"VBLB{column} blb{column} 0 {{vdd}}" for column in range(8)),
             array_call([f"wl{row}" for row in range(8)]), holds_zero(),
             ".options klu", ".control", f"dc VBL0 {corner().vdd:g} 0 -0.02",
             "wrdata current.txt -i(VBL0)", ".endc"]
    run(folder, lines, cells_text)
    data = np.loadtxt(folder / "current.txt")
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1]


def capacitance(folder, cells_text, current):
    """BL0's capacitance as the bench loads it (eight cells, senseamp, precharge and driver off),
    from the drop that a constant current gives in PULSE: C = I t / dV."""
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", "VPCHB pchb 0 {vdd}", "VSAE sae 0 0",
             *(f"VWL{row} wl{row} 0 0" for row in range(8)),
             *(f"VBL{column} bl{column} 0 {{vdd}}" for column in range(1, 8)),
             *(f"VBLB{column} blb{column} 0 {{vdd}}" for column in range(8)),
             "XMPC bl0 pchb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
             "XMWD bl0 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
             "XSA bl0 blb0 sae out outb vdd vss senseamp", "COUT out 0 5f", "COUTB outb 0 5f",
             f"IPULL bl0 0 pwl(0 0 0.1n 0 0.11n {current:.6e} 1.1n {current:.6e} 1.11n 0)",
             array_call([f"wl{row}" for row in range(8)]), holds_zero(),
             ".ic v(bl0)={vdd}", ".options klu", ".control", "tran 5p 1.3n",
             "meas tran start find v(bl0) at=0.1n", "meas tran end find v(bl0) at=1.2n",
             "let drop = start - end", "echo drop $&drop", ".endc"]
    output = run(folder, lines, cells_text)
    drops = [float(line.split()[1]) for line in output.splitlines() if line.startswith("drop ")]
    assert len(drops) == 1, output[-2000:]
    return current * PULSE / drops[0], drops[0]


def hand_swing(voltages, currents, capacitance_value, vdd, steps=2000):
    """dV/dt = -I(V)/C from VDD over the pulse, stepped by hand; returns the drop in V."""
    voltage = vdd
    step = PULSE / steps
    for _ in range(steps):
        voltage -= float(np.interp(voltage, voltages, currents)) / capacitance_value * step
    return vdd - voltage


def bench_split(folder, cells_text):
    """The split of column 0 at the bench's first read of the checker, in V, in the written direction."""
    cycles = pattern.cycles("checker", 8, 8)[:1]
    assert cycles[0].bits[0] == 0, "column 0 must read a 0 so that BL0 falls"
    text = arraybench.deck(cycles, 8, 8, flat=True)
    entry = corner()
    path = arraybench.write_run(folder, entry, text, cells_text)
    output = arraybench.run_ngspice(path, folder, arraybench.stop_time(1), timeout=300)
    _, _, _, reads = arraybench.read_output(output)
    return reads[0].margin


@pytest.fixture(scope="module")
def hand(cells, tmp_path_factory):
    """The hand calculation of column 0's split at the first read, V, with the read current at BL = VDD."""
    folder = tmp_path_factory.mktemp("hand")
    vdd = corner().vdd
    voltages, currents = read_current(folder / "current", cells)
    full = float(np.interp(vdd, voltages, currents))
    assert 5e-6 < full < 200e-6, f"read current {full * 1e6:.1f} uA at BL = VDD"
    bitline, drop = capacitance(folder / "capacitance", cells, full)
    swing = hand_swing(voltages, currents, bitline, vdd)
    print(f"read current {full * 1e6:.2f} uA at BL = VDD, bitline {bitline * 1e15:.2f} fF "
          f"({drop * 1e3:.1f} mV under it), hand {swing * 1e3:.1f} mV")
    return {"swing": swing, "full": full, "bitline": bitline}


def test_split_at_one_read_is_the_hand_calculation(cells, hand, tmp_path):
    simulated = bench_split(tmp_path / "bench", cells)
    print(f"bench {simulated * 1e3:.1f} mV")
    assert simulated == pytest.approx(hand["swing"], rel=TOLERANCE)
    # A linear estimate at the full current, I t / C, lies above both, as the current falls with BL
    assert hand["full"] * PULSE / hand["bitline"] > hand["swing"]


def test_the_array_pages_split_is_the_hand_calculation(hand):
    """The split of one read that the array's datasheet prints, against the same hand calculation."""
    figures = json.loads((CHECKOUT / "doc" / "datasheets" / "figures.json").read_text())
    read = figures["pages"]["array8x8"]["read"]
    assert (read["where"], read["wrote"]) == (CORNER, 0)
    assert read["split_mv"] * 1e-3 == pytest.approx(hand["swing"], rel=TOLERANCE)


def test_hand_swing_steps_a_constant_current_linearly():
    voltages = np.array([0.0, 1.8])
    currents = np.array([10e-6, 10e-6])
    assert hand_swing(voltages, currents, 20e-15, 1.8) == pytest.approx(0.5, rel=1e-6)


def test_a_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(QuireError, match="can't read"):
        arraybench.subckt_text(tmp_path / "array8x8.spice", "array8x8", "array")
