"""Bit-cell benches: `quire bench snm6t` for signoff and `quire snm` for design work."""

import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from quire import netlist as netlists
from quire import pdk, roles, snm, spice
from quire.pdk import QuireError

CELLS = ("cell6t",)
MODES = ("hold", "read", "write")
BUTTERFLIES = ("hold", "read")
WRITES = (0, 1)
# Deck node of each port of the opened cell; substrate and well ports that an extraction may
# add go to the rails.
PORT_NODES = {"bl": "bl", "blb": "blb", "wl": "wl", "vdd": "vdd", "vss": "vss",
              "q": "q", "q_gate": "sw", "qb": "qb", "qb_gate": "sw",
              "vsubs": "vss", "vnb": "vss", "vpb": "vdd"}
# The closed cell of the write trip has bitlines and word line of its own.
TRIP_NODES = {"bl": "trip_bl", "blb": "trip_blb", "wl": "trip_wl", "vdd": "vdd", "vss": "vss",
              "vsubs": "vss", "vnb": "vss", "vpb": "vdd"}
REQUIRED = ("bl", "blb", "wl", "vdd", "vss", "q", "q_gate", "qb", "qb_gate")
DATA = ("hold", "read", "write0", "write1", "trip")
TIMEOUT = 120  # s for one ngspice run


@dataclass(frozen=True)
class Figures:
    """Everything one corner measures, in V (ratios bare)."""

    hold: snm.Butterfly
    read: snm.Butterfly
    write0: snm.WriteMargin
    write1: snm.WriteMargin
    write_trip: float
    cell_ratio: float
    pullup_ratio: float

    def __getitem__(self, mode):
        return getattr(self, mode)

    @property
    def write_snm(self):
        return min(self.write0.margin, self.write1.margin)

    def printed(self):
        """The figures as the bench prints them: mV, ratios bare."""
        return {"hold_snm": self.hold.snm * 1e3, "read_snm": self.read.snm * 1e3,
                "write_snm": self.write_snm * 1e3, "write_trip": self.write_trip * 1e3,
                "cell_ratio": self.cell_ratio, "pullup_ratio": self.pullup_ratio}


def opened_cell(text, cell="cell6t"):
    """(netlist text with the loop opened at q and qb, subckt name, its ports)."""
    name = netlists.subckt_name(text, cell)
    text = netlists.open_loop(netlists.open_loop(text, "q", subckt=name), "qb", subckt=name)
    text = "".join(line for line in text.splitlines(keepends=True) if line.strip().lower() != ".end")
    ports = netlists.subckt_ports(text, subckt=name)
    lower = [port.lower() for port in ports]
    unknown = [port for port in ports if port.lower() not in PORT_NODES]
    if unknown:
        raise QuireError(f".subckt {name} has ports that the bench can't drive: {' '.join(unknown)}")
    missing = [port for port in REQUIRED if port not in lower]
    if missing:
        raise QuireError(f".subckt {name} lacks the ports {' '.join(missing)}")
    return text, name, ports


def cell_roles(text, cell="cell6t"):
    """Roles of the cell's devices, by connection."""
    name = netlists.subckt_name(text, cell)
    return roles.find(netlists.devices(text, subckt=name))


def write_deck(folder, header_path, netlist_text, vdd, cell="cell6t"):
    """Write the opened cell, the closed cell and the deck into folder; return the deck's path.

    One ngspice run measures the four butterflies on the opened cell, one sweep source driving
    both q_gate and qb_gate, and then the write trip on the closed cell.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    opened, name, ports = opened_cell(netlist_text, cell)
    open_name = f"{name}_open"
    (folder / f"{open_name}.spice").write_text(netlists.rename_subckt(opened, name, open_name))
    closed = "".join(line for line in netlist_text.splitlines(keepends=True) if line.strip().lower() != ".end")
    (folder / f"{name}.spice").write_text(closed)
    closed_ports = netlists.subckt_ports(closed, subckt=name)
    unknown = [port for port in closed_ports if port.lower() not in TRIP_NODES]
    if unknown:
        raise QuireError(f".subckt {name} has ports that the trip bench can't drive: {' '.join(unknown)}")
    nodes = " ".join(PORT_NODES[port.lower()] for port in ports)
    trip_nodes = " ".join(TRIP_NODES[port.lower()] for port in closed_ports)
    deck = f"""* hold, read and write margins of {name}, loop opened at q and qb, and its write trip
.include {Path(header_path).resolve()}
.include {(folder / f'{open_name}.spice').resolve()}
.include {(folder / f'{name}.spice').resolve()}
Xcell {nodes} {open_name}
Xtrip {trip_nodes} {name}
Vvdd vdd 0 {vdd:g}
Vvss vss 0 0
Vwl wl 0 0
Vbl bl 0 {vdd:g}
Vblb blb 0 {vdd:g}
Vsw sw 0 0
Vtrip_wl trip_wl 0 {vdd:g}
Vtrip_blb trip_blb 0 {vdd:g}
Vtrip_bl trip_bl 0 {vdd:g}
.nodeset v(xtrip.q)={vdd:g} v(xtrip.qb)=0
.control
set wr_singlescale
set wr_vecnames
dc vsw 0 {vdd:g} 0.001
wrdata hold.txt v(sw) v(q) v(qb)
alter vwl dc={vdd:g}
dc vsw 0 {vdd:g} 0.001
wrdata read.txt v(sw) v(q) v(qb)
alter vbl dc=0
dc vsw 0 {vdd:g} 0.001
wrdata write0.txt v(sw) v(q) v(qb)
alter vbl dc={vdd:g}
alter vblb dc=0
dc vsw 0 {vdd:g} 0.001
wrdata write1.txt v(sw) v(q) v(qb)
dc vtrip_bl {vdd:g} 0 -0.001
wrdata trip.txt v(trip_bl) v(xtrip.q) v(xtrip.qb)
quit
.endc
.end
"""
    path = folder / "snm.sp"
    path.write_text(deck)
    return path


def _vectors(path, names):
    data = snm.read_wrdata(path)
    for vector in names:
        if vector not in data:
            raise QuireError(f"{path.name} lacks {vector}")
    return [data[vector] for vector in names]


def measure(folder, header_path, netlist_text, vdd, cell="cell6t", timeout=TIMEOUT):
    """Run the deck in folder and return its Figures.  A failed run, curve or role search
    raises QuireError naming the folder."""
    folder = Path(folder)
    for stale in DATA:
        (folder / f"{stale}.txt").unlink(missing_ok=True)
    deck = write_deck(folder, header_path, netlist_text, vdd, cell)
    try:
        found = cell_roles(netlist_text, cell)
    except QuireError as error:
        raise QuireError(f"roles: {error} in {folder}") from None
    spice.run_ngspice(deck, folder, timeout)
    try:
        results = {}
        for mode in BUTTERFLIES:
            sweep, q, qb = _vectors(folder / f"{mode}.txt", ("v(sw)", "v(q)", "v(qb)"))
            results[mode] = snm.checked_butterfly(sweep, qb, q, vdd, mode)
        for written in WRITES:
            sweep, q, qb = _vectors(folder / f"write{written}.txt", ("v(sw)", "v(q)", "v(qb)"))
            results[f"write{written}"] = snm.checked_write(sweep, qb, q, vdd, written)
        bl, q, qb = _vectors(folder / "trip.txt", ("v(trip_bl)", "v(xtrip.q)", "v(xtrip.qb)"))
        trip = snm.write_trip(bl, q, qb, vdd)
    except QuireError as error:
        raise QuireError(f"{error} in {folder}") from None
    return Figures(**results, write_trip=trip, cell_ratio=found.cell_ratio, pullup_ratio=found.pullup_ratio)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise QuireError(f"${name} is not set (a signoff command bench)")
    return value


class BenchInputs(NamedTuple):
    """What signoff hands a command bench for one corner."""

    header: Path
    source: Path
    folder: Path
    corner: str
    vdd: float


def signoff_inputs():
    """Read and check the environment of a signoff command bench."""
    header = Path(_environment("SIGNOFF_HEADER"))
    source = Path(_environment("SIGNOFF_NETLIST"))
    folder = Path(_environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
    except ValueError:
        raise QuireError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    for path in (header, source):
        if not path.is_file():
            raise QuireError(f"no file {path}")
    return BenchInputs(header, source, folder, corner, vdd)


def run(name):
    """The signoff command bench: print hold_snm and read_snm in mV."""
    if name != "snm6t":
        raise QuireError(f"unknown bench {name}")
    header, source, folder, corner, vdd = signoff_inputs()
    try:
        results = measure(folder, header, source.read_text(), vdd)
    except QuireError as error:
        raise QuireError(f"corner {corner}: {error}") from None
    figures = results.printed()
    for name, figure in figures.items():
        if not math.isfinite(figure):
            raise QuireError(f"corner {corner}: {name} is not finite in {folder}")
    for name, figure in figures.items():
        print(f"{name} = {figure:.4f}" if name.endswith("ratio") else f"{name} = {figure:.2f}")
    for mode in BUTTERFLIES:
        print(f"{mode}: lobes q0 {results[mode].q0 * 1e3:.2f} mV, q1 {results[mode].q1 * 1e3:.2f} mV, "
              f"{results[mode].states} stable points", file=sys.stderr)
    print(f"write: writing 0 {results.write0.margin * 1e3:.2f} mV, writing 1 {results.write1.margin * 1e3:.2f} mV",
          file=sys.stderr)
    return 0


def netlist_path(choice, cell):
    """extracted, schematic, or a path to a netlist file."""
    if choice == "extracted":
        path = pdk.BUILD / "extracted" / f"{cell}.spice"
        hint = " (run signoff extract first)"
    elif choice == "schematic":
        path = pdk.BUILD / "netlist" / f"{cell}.spice"
        hint = f" (run quire netlist {cell} first)"
    else:
        path = Path(choice)
        hint = ""
    if not path.is_file():
        raise QuireError(f"no netlist {path}{hint}")
    return path


def is_extracted(path, cell):
    """True for build/extracted/CELL.spice, the netlist that quire snm reads by default."""
    return Path(path).resolve() == (pdk.BUILD / "extracted" / f"{cell}.spice").resolve()


def _run_corner(entry, netlist_text, cell, folder):
    """One corner in a worker: (corner, Figures or None, error or None)."""
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.model_header(entry))
        return entry, measure(folder, header, netlist_text, entry.vdd, cell), None
    except QuireError as error:
        return entry, None, f"{entry.name}: {error}"


def sweep_corners(cell, netlist_text, entries, jobs=0, out=None, progress=True):
    """Measure every corner in a process pool; return [(corner, results, error)] in order."""
    out = Path(out) if out else pdk.BUILD / "snm"
    calls = [(entry, netlist_text, cell, out / entry.name) for entry in entries]
    return spice.run_pool(_run_corner, calls, jobs, "ngspice", progress)


# Reference paper, section 5, table 1: SNM of 130 nm cells in mV, printed as context only.
PAPER_TABLE = {"6T": {"hold": 440, "read": 223, "write": 473.5},
               "8T": {"hold": 440, "read": 440, "write": 473.5},
               "9T": {"hold": 440, "read": 440, "write": 495}}

# Table columns: (heading, mode, figure in mV or bare, worst is the least)
COLUMNS = (("hold SNM", "hold", "hold_snm", True),
           ("read SNM", "read", "read_snm", True),
           ("write 0", "write", "write0", True),
           ("write 1", "write", "write1", True),
           ("write SNM", "write", "write_snm", True),
           ("write trip", "write", "write_trip", True),
           ("CR", None, "cell_ratio", True),
           ("PR", None, "pullup_ratio", False))


def figure(results, key):
    """One column's figure of a corner: mV, or a bare ratio."""
    if key in ("write0", "write1"):
        return results[key].margin * 1e3
    return results.printed()[key]


def worst_corner(rows, key, least=True):
    """The corner whose figure is worst: the least, or the greatest for the pull-up ratio.
    None when no corner ran or all are equal."""
    figures = [(figure(results, key), entry) for entry, results, _ in rows if results]
    if not figures or len({round(value, 9) for value, _ in figures}) == 1:
        return None
    pick = min if least else max
    return pick(figures, key=lambda item: item[0])[1]


def limits_row(bench_name="snm6t", path=spice.LIMITS):
    """{figure: text} of the binding limits of the bench at every corner, from the specification."""
    rows = spice.specification(path).get("spec", [])
    found = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench != bench_name or row.get("stretch") or row.get("corners") or row.get("samples"):
            continue
        bounds = []
        if "min" in row:
            bounds.append(f">= {row['min']:g}")
        if "max" in row:
            bounds.append(f"<= {row['max']:g}")
        found.setdefault(name, []).append(" ".join(bounds))
    return {name: ", ".join(sorted(set(bounds), key=lambda text: float(text.split()[-1])))
            for name, bounds in found.items()}


def _text(key, value):
    return f"{value:.3f}" if key.endswith("ratio") else f"{value:.1f}"


def print_table(cell, source, rows, modes=MODES):
    """A rich table of every figure per corner; the worst corner of each column is starred."""
    from rich.console import Console
    from rich.table import Table

    columns = [column for column in COLUMNS if column[1] is None or column[1] in modes]
    worst = {key: worst_corner(rows, key, least) for _, _, key, least in columns}
    table = Table(title=f"{cell} at {len(rows)} corners, {source}",
                  caption="mV, ratios bare; * worst corner (least, greatest for PR)")
    table.add_column("corner")
    for heading, _, _, _ in columns:
        table.add_column(heading, justify="right")
    limits = limits_row()
    table.add_row("[dim]specification[/dim]", *[f"[dim]{limits.get(key, '')}[/dim]" for _, _, key, _ in columns])
    for entry, results, error in rows:
        if results is None:
            table.add_row(entry.name, "failed", *[""] * (len(columns) - 1), style="red")
            continue
        cells = []
        for _, _, key, _ in columns:
            text = _text(key, figure(results, key))
            cells.append(f"[bold red]{text} *[/bold red]" if worst[key] == entry else f"{text}  ")
        table.add_row(entry.name, *cells)
    console = Console(width=max(110, Console().width))
    console.print(table)

    paper = Table(title="Reference paper, section 5, table 1 (130 nm, context only, not a pass mark)")
    paper.add_column("cell")
    for mode in ("hold", "read", "write"):
        paper.add_column(f"{mode} SNM", justify="right")
    for kind, values in PAPER_TABLE.items():
        paper.add_row(kind, *[f"{values[mode]:g}" for mode in ("hold", "read", "write")])
    console.print(paper)
    for entry, results, _ in rows:
        for mode in ("hold", "read"):
            if mode in modes and results and results[mode].states != 2:
                console.print(f"{entry.name} {mode}: the butterfly has {results[mode].states} stable points")


def write_csv(path, rows):
    keys = ["hold_q0", "hold_q1", "hold_snm", "read_q0", "read_q1", "read_snm",
            "write0", "write1", "write_snm", "write_trip"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd", "temp"] + [f"{key}_mv" for key in keys]
                        + ["cell_ratio", "pullup_ratio", "hold_states", "read_states", "error"])
        for entry, results, error in rows:
            values = []
            if results:
                lobes = {f"{mode}_{lobe}": getattr(results[mode], lobe) * 1e3
                         for mode in ("hold", "read") for lobe in ("q0", "q1")}
                values = [f"{lobes[key]:.2f}" if key in lobes else f"{figure(results, key):.2f}" for key in keys]
                values += [f"{results.cell_ratio:.4f}", f"{results.pullup_ratio:.4f}",
                           str(results.hold.states), str(results.read.states)]
            else:
                values = [""] * (len(keys) + 4)
            writer.writerow([entry.name, entry.process, f"{entry.vdd:g}", f"{entry.temp:g}"] + values + [error or ""])


def write_plots(folder, rows, modes, out):
    """Butterfly PNGs with their squares, one per corner and mode, from the runs' data files."""
    from quire import plots

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for entry, results, _ in rows:
        if results is None:
            continue
        kinds = [mode for mode in ("hold", "read") if mode in modes]
        kinds += ["write0", "write1"] if "write" in modes else []
        for kind in kinds:
            sweep, q, qb = _vectors(Path(folder) / entry.name / f"{kind}.txt", ("v(sw)", "v(q)", "v(qb)"))
            curves = [("qb(q_gate)", sweep, qb), ("q(qb_gate)", q, sweep)]
            if kind in ("hold", "read"):
                squares = [(square.x, square.y, square.side, f"{lobe} lobe")
                           for lobe, square in zip(("q0", "q1"), results[kind].squares)]
            else:
                result = results[kind]
                squares = [(result.square.x, result.square.y, result.square.side,
                            "square at the smallest gap")]
            path = out / f"{entry.name}_{kind}.png"
            plots.butterfly_png(path, curves, squares, f"{kind}, {entry.name}")
            written.append(path)
    return written


def snm_command(args):
    """quire snm CELL: every figure of the cell at every process x vdd."""
    if args.cell not in CELLS:
        raise QuireError(f"unknown cell {args.cell} (known: {', '.join(CELLS)})")
    modes = [mode.strip() for mode in args.mode.split(",") if mode.strip()]
    unknown = [mode for mode in modes if mode not in MODES]
    if unknown or not modes:
        raise QuireError(f"unknown mode {', '.join(unknown) or '(none)'} (known: {', '.join(MODES)})")
    try:
        vdds = [float(value) for value in args.vdd.split(",") if value.strip()]
    except ValueError:
        raise QuireError(f"--vdd is not a list of numbers: {args.vdd}") from None
    entries = spice.select([name.strip() for name in args.corners.split(",") if name.strip()], vdds)
    if not entries:
        raise QuireError("no corners chosen")
    source = netlist_path(args.netlist, args.cell)
    text = source.read_text()
    if getattr(args, "balance", False):
        from quire import balance
        return balance.report(text, cell=args.cell)
    opened_cell(text, args.cell)  # fail here, once, before any run
    cell_roles(text, args.cell)
    out = pdk.BUILD / "snm"
    rows = sweep_corners(args.cell, text, entries, jobs=args.jobs, out=out, progress=sys.stderr.isatty())
    print_table(args.cell, source, rows, modes)
    if args.csv:
        write_csv(args.csv, rows)
    if args.plot:
        written = write_plots(out, rows, modes, args.plot)
        print(f"{len(written)} butterfly plots in {args.plot}")
    errors = [error for _, _, error in rows if error]
    failed = bool(errors)
    if is_extracted(source, args.cell):
        from quire import balance
        try:
            failed = balance.report(text, cell=args.cell) != 0 or failed
        except QuireError as error:
            errors.append(f"balance: {error}")
            failed = True
    for error in errors:
        print(f"quire: {error}", file=sys.stderr)
    return 1 if failed else 0
