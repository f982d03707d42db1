"""The 8T read current from single-device sweeps, the second calculation beside the bench's op."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quire import bench, netlist, pdk, sizing, snm, spice
from quire.pdk import QuireError

MODEL = "sky130_fd_pr__nfet_01v8"
CELL = "cell8t"
OUT = pdk.BUILD / "readcurrent"

# Data files and the vectors each must hold
ACCESS = "access.txt"
DRIVER = "driver.txt"
ACCESS_VECTORS = ("v(access_source)", "i(vaccess_drain)", "i(vaccess_source)")
DRIVER_VECTORS = ("v(driver_drain)", "i(vdriver_drain)")

# A current may step the wrong way by this much between neighbours before its sweep is refused.
# The kit's models leave about 1 pA of gmin current where a device is off.
MONOTONE_TOL = 1e-9        # A

# Floor of row cell8t_read_current, and the agreement asked of the bench's op figure
FLOOR_FRACTION = 0.70
FLOOR_CORNER = "ss_1v62"
FLOOR_ROW = "cell8t_read_current"
AGREEMENT = 0.05


@dataclass(frozen=True)
class ReadDevice:
    """One read-port nfet, w and l in um, with the other instance parameters of its netlist line."""

    model: str
    w: float
    l: float
    parameters: tuple = ()


@dataclass(frozen=True)
class ReadCurrent:
    """The read port at one corner: the middle node in V, currents in A, on-resistances in ohm."""

    corner: str
    vdd: float
    middle: float
    current: float
    access_on: float
    driver_on: float

    @property
    def series(self):
        """VDD over the two on-resistances in series, the contrast figure."""
        return self.vdd / (self.access_on + self.driver_on)

    @property
    def series_error(self):
        """How far the series figure lies from the second calculation, as a fraction."""
        return (self.series - self.current) / self.current


def within(value, reference, fraction=AGREEMENT):
    """True when value lies within fraction of reference."""
    value, reference = float(value), float(reference)
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise QuireError(f"can't compare {value} with {reference}")
    return abs(value - reference) <= fraction * abs(reference)


def floor(current):
    """The least read current that row cell8t_read_current allows, from the ss_1v62 figure."""
    return FLOOR_FRACTION * current


# Sizing

def port_sizing(path, model=MODEL):
    """(driver, access) from the [driver] and [access] tables of a sizing file.

    The devices get W and L alone, as Magic's extraction writes them. xschem's schematic adds
    nrd and nrs of 0.29/W squares, which take about 8 percent off the current.
    """
    path = Path(path)
    text = pdk.read_text(path, "sizing")
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise QuireError(f"sizing {path} is not TOML: {error}") from None
    try:
        sizes = [sizing.check_size(design, role) for role in ("driver", "access")]
    except QuireError as error:
        raise QuireError(f"{path}: {error}") from None
    return tuple(ReadDevice(model, size["w"], size["l"]) for size in sizes)


def default_sizing():
    """The signed-off 8T sizing that ships with quire."""
    path = sizing.design_path(CELL)
    if not path.is_file():
        raise QuireError(f"{path} is not there; give --sizing with [driver] and [access] tables")
    return path


def read_port(text, cell=CELL):
    """(driver, access) of the read port of the .subckt cell (or of the netlist's only .subckt), as
    the bench's role finder finds it by connection, each with its own instance parameters."""
    name = netlist.subckt_name(text, cell)
    found = bench.cell_roles(text, cell).read
    if found is None:
        raise QuireError(f".subckt {name} has no read port")
    devices = {device.name.lower(): device for device in netlist.devices(text, subckt=name)}
    lines = {words[0].lower(): words for words in netlist.body_words(text, subckt=name)}
    port = []
    for role in (found.driver, found.access):
        if len(role.devices) != 1:
            raise QuireError(f"the read {'driver' if role is found.driver else 'access device'} is "
                             f"{' '.join(role.devices)} in parallel; the sweeps take one device")
        key = role.devices[0].lower()
        port.append(_read_device(devices[key], lines[key]))
    return tuple(port)


def _read_device(device, words):
    if device.w is None or device.l is None:
        raise QuireError(f"{device.name} has no plain W and L")
    if device.nf != 1 or device.m != 1:
        raise QuireError(f"{device.name} has nf={device.nf} and m={device.m:g}; the sweeps take one finger")
    parameters = tuple(word for word in words if "=" in word
                       and word.partition("=")[0].lower() not in ("w", "l"))
    return ReadDevice(device.model, device.w, device.l, parameters)


# Sweeps

def instance(name, drain, gate, source, body, device):
    """An instance line of one read device, W and L in um."""
    return " ".join([f"X{name} {drain} {gate} {source} {body} {device.model} L={device.l:g} W={device.w:g}",
                     *device.parameters])


def write_deck(folder, header_path, driver, access, vdd):
    """Write the deck of both single-device sweeps into folder; return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"""* read port of {CELL}, one device at a time
.include {Path(header_path).resolve()}
{instance("access", "access_drain", "access_gate", "access_source", "0", access)}
Vaccess_drain access_drain 0 {vdd:g}
Vaccess_gate access_gate 0 {vdd:g}
Vaccess_source access_source 0 0
{instance("driver", "driver_drain", "driver_gate", "0", "0", driver)}
Vdriver_drain driver_drain 0 0
Vdriver_gate driver_gate 0 {vdd:g}
.control
set wr_singlescale
set wr_vecnames
dc vaccess_source 0 {vdd:g} 0.001
wrdata {ACCESS} {' '.join(ACCESS_VECTORS)}
dc vdriver_drain 0 {vdd:g} 0.001
wrdata {DRIVER} {' '.join(DRIVER_VECTORS)}
quit
.endc
.end
"""
    path = folder / "readcurrent.sp"
    path.write_text(deck)
    return path


def read_sweeps(folder):
    """The access and driver sweeps of a run as positive device currents, in A.

    Returns (access sweep, access drain current, access source current, driver sweep, driver
    drain current). ngspice gives a source's current into its plus node, so a supply that feeds a
    drain reads negative and the source that takes the access device's source current reads positive.
    """
    folder = Path(folder)
    access, driver = (_vectors(folder / name, vectors)
                      for name, vectors in ((ACCESS, ACCESS_VECTORS), (DRIVER, DRIVER_VECTORS)))
    return (access["v(access_source)"], -access["i(vaccess_drain)"], access["i(vaccess_source)"],
            driver["v(driver_drain)"], -driver["i(vdriver_drain)"])


def _vectors(path, names):
    data = snm.read_wrdata(path)
    for name in names:
        if name not in data:
            raise QuireError(f"{path.name} lacks {name}")
    return data


def crossing(sweep, falling, rising):
    """The sweep value at which falling meets rising, linearly interpolated.

    The sweep may run up or down. The curves must cross exactly once, with falling above rising at
    the low end of the sweep.
    """
    sweep, falling, rising = (np.asarray(values, dtype=float) for values in (sweep, falling, rising))
    if not sweep.ndim == falling.ndim == rising.ndim == 1 or not len(sweep) == len(falling) == len(rising):
        raise QuireError("the sweep and both currents must be lists of one length")
    if len(sweep) < 2:
        raise QuireError("a sweep needs at least two points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(falling)) and np.all(np.isfinite(rising))):
        raise QuireError("a sweep or current is not finite")
    if sweep[0] > sweep[-1]:
        sweep, falling, rising = sweep[::-1], falling[::-1], rising[::-1]
    if np.any(np.diff(sweep) <= 0):
        raise QuireError("the sweep does not run one way")

    difference = falling - rising
    signs = np.sign(difference)
    changes = np.flatnonzero(np.diff(signs[signs != 0]))
    if len(changes) != 1:
        raise QuireError(f"the currents cross {len(changes)} times, expected once")
    if signs[signs != 0][0] < 0:
        raise QuireError("the access current starts below the driver's, so they cross the wrong way")

    below = int(np.flatnonzero(difference < 0)[0])
    above = int(np.flatnonzero(difference[:below] > 0)[-1])
    if below - above == 2:
        return float(sweep[above + 1])
    if below - above > 2:
        raise QuireError(f"the currents are equal from {sweep[above + 1]:.4f} to {sweep[below - 1]:.4f} V")
    share = difference[above] / (difference[above] - difference[below])
    return float(sweep[above] + share * (sweep[below] - sweep[above]))


def _monotone(values, sense, name):
    steps = np.diff(values) * sense
    worst = float(np.min(steps))
    if worst < -MONOTONE_TOL:
        word = "rises" if sense < 0 else "falls"
        raise QuireError(f"{name} {word} by {-worst * 1e6:.4f} uA between two points")


def solve(vdd, access_sweep, access_drain, access_source, driver_sweep, driver_drain):
    """(middle node in V, RBL current in A) where the access device's source current equals the
    driver's drain current. Every sweep is checked first."""
    for name, sweep in (("access sweep", access_sweep), ("driver sweep", driver_sweep)):
        snm.check_sweep(sweep, vdd, name)
    access_sweep, driver_sweep = np.asarray(access_sweep, dtype=float), np.asarray(driver_sweep, dtype=float)
    if len(access_sweep) != len(driver_sweep) or np.max(np.abs(access_sweep - driver_sweep)) > snm.SWEEP_STEP_TOL:
        raise QuireError("the access and driver sweeps are not on the same points")
    currents = {"access drain current": access_drain, "access source current": access_source,
                "driver current": driver_drain}
    for name, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.shape != access_sweep.shape:
            raise QuireError(f"{name} has {values.size} points, the sweep {access_sweep.size}")
        if not np.all(np.isfinite(values)):
            raise QuireError(f"{name} is not finite")

    middle = crossing(access_sweep, access_source, driver_drain)
    _monotone(np.asarray(access_source, dtype=float), -1, "access current")
    _monotone(np.asarray(driver_drain, dtype=float), 1, "driver current")

    # The drain current is what RBL carries; it differs from the source current by the body current
    current = float(np.interp(middle, access_sweep, access_drain))
    if not current > 0:
        raise QuireError(f"the read current at the middle node is {current:g} A, not positive")
    return middle, current


def on_resistances(vdd, access_drain, driver_drain):
    """(access, driver) on-resistance in ohm, each VDD over the device's current with gate and
    drain at VDD and source at 0.

    These are the first point of the access sweep and the last of the driver sweep. We take the
    large-signal resistance because the slope at small Vds puts the series figure about four times
    too high, while VDD over the on-current is the usual hand figure of a discharging stack.
    """
    access_on, driver_on = float(access_drain[0]), float(driver_drain[-1])
    for name, current in (("access", access_on), ("driver", driver_on)):
        if not (math.isfinite(current) and current > 0):
            raise QuireError(f"the {name} device's on-current is {current:g} A")
    return vdd / access_on, vdd / driver_on


def measure(folder, entry, driver, access, timeout=pdk.TIMEOUT):
    """The second calculation at one corner, in one ngspice run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (ACCESS, DRIVER):
        (folder / stale).unlink(missing_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(entry))
    deck = write_deck(folder, header, driver, access, entry.vdd)
    spice.run_ngspice(deck, folder, timeout)
    try:
        sweeps = read_sweeps(folder)
        middle, current = solve(entry.vdd, *sweeps)
        access_on, driver_on = on_resistances(entry.vdd, sweeps[1], sweeps[4])
    except QuireError as error:
        raise QuireError(f"{entry.name}: {error} in {folder}") from None
    return ReadCurrent(entry.name, entry.vdd, middle, current, access_on, driver_on)


# Command

def _corners(args):
    if args.corner is not None:
        if args.corners is not None or args.vdd is not None:
            raise QuireError("give either --corner or --corners and --vdd, not both")
        known = {entry.name: entry for entry in spice.corners()}
        if args.corner not in known:
            raise QuireError(f"unknown corner {args.corner} (known: {', '.join(known)})")
        return [known[args.corner]]
    try:
        vdds = [float(value) for value in (args.vdd or "1.62,1.8").split(",") if value.strip()]
    except ValueError:
        raise QuireError(f"--vdd is not a list of numbers: {args.vdd}") from None
    names = [name.strip() for name in (args.corners or "tt,ss,ff,sf,fs").split(",") if name.strip()]
    entries = spice.select(names, vdds)
    if not entries:
        raise QuireError("no corners chosen")
    return entries


def print_table(source, driver, access, results):
    from rich.console import Console
    from rich.table import Table

    table = Table(title=f"{CELL} read port from single-device sweeps, {source}",
                  caption=f"driver {driver.w:g}/{driver.l:g} um, access {access.w:g}/{access.l:g} um, {driver.model}")
    for heading in ("corner", "middle node (mV)", "read current (uA)", "series R_on (uA)", "series off by",
                    "R_on access (kohm)", "R_on driver (kohm)"):
        table.add_column(heading, justify="left" if heading == "corner" else "right")
    for result in results:
        table.add_row(result.corner, f"{result.middle * 1e3:.1f}", f"{result.current * 1e6:.1f}",
                      f"{result.series * 1e6:.1f}", f"{result.series_error * 100:+.1f} %",
                      f"{result.access_on / 1e3:.3f}", f"{result.driver_on / 1e3:.3f}")
    Console(width=max(110, Console().width)).print(table)
    print("The series R_on column is a contrast only; the read current is the balance of the two sweeps.")
    for result in results:
        if result.corner == FLOOR_CORNER:
            print(f"{FLOOR_FRACTION:.0%} of {result.current * 1e6:.1f} uA at {FLOOR_CORNER} is "
                  f"{floor(result.current) * 1e6:.1f} uA, the floor of row {FLOOR_ROW} when this is the signed-off sizing")


def _run_corner(entry, driver, access, folder):
    return measure(folder, entry, driver, access)


def command(args):
    """quire read-current: the second calculation at each corner."""
    entries = _corners(args)
    source = Path(args.sizing) if args.sizing else default_sizing()
    driver, access = port_sizing(source)
    calls = [(entry, driver, access, OUT / entry.name) for entry in entries]
    results = spice.run_pool(_run_corner, calls, progress=sys.stderr.isatty(), label="read current")
    print_table(source, driver, access, results)
    return 0
