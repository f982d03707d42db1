"""Bit-cell benches: `quire bench snm6t` and `snm8t` for signoff, and `quire snm` for design work."""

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

# Cells that quire draws, by the kind their bench measures them as
KINDS = {"cell6t": "6t", "cell8t": "8t"}
CELLS = tuple(KINDS)
BENCHES = {"snm6t": "cell6t", "snm8t": "cell8t"}
MODES = ("hold", "read", "write")
BUTTERFLIES = ("hold", "read")
WRITES = (0, 1)
STEPS = ("hold", "read", "write0", "write1")
DATA = ("hold", "read", "write0", "write1", "trip")
READ_CURRENT_DATA = "readcurrent"

# Deck node of each port role (quire.roles); the storage nets and their opened gates follow
ROLE_NODES = {"supply": "vdd", "ground": "vss", "pbody": "vdd", "nbody": "vss",
              "word_line": "wl", "bitline": "bl", "bitline_bar": "blb",
              "read_word_line": "rwl", "read_bitline": "rbl",
              "parked_word_line": "parked_wl", "parked_bitline": "parked_bl"}
# Nodes that each closed copy drives with sources of its own, under its prefix
OWN = ("wl", "bl", "blb", "rwl", "rbl", "q", "qb")
OBSERVED = ("q", "qb")
# Bias of each step on the opened cell, in units of VDD. The 8T never reads through its write
# port: its read raises RWL with WWL held low.
BIASES = {
    "6t": {"hold": {"wl": 0, "bl": 1, "blb": 1},
           "read": {"wl": 1, "bl": 1, "blb": 1},
           "write0": {"wl": 1, "bl": 0, "blb": 1},
           "write1": {"wl": 1, "bl": 1, "blb": 0}},
    "8t": {"hold": {"wl": 0, "bl": 1, "blb": 1, "rwl": 0, "rbl": 1},
           "read": {"wl": 0, "bl": 1, "blb": 1, "rwl": 1, "rbl": 1},
           "write0": {"wl": 1, "bl": 0, "blb": 1, "rwl": 0, "rbl": 1},
           "write1": {"wl": 1, "bl": 1, "blb": 0, "rwl": 0, "rbl": 1}},
}
PARKED = {"parked_wl": 0, "parked_bl": 1}
# The closed copies: the write trip sweeps its bl down from VDD, and the read copy carries
# the read current into rbl
TRIP = {"wl": 1, "bl": 1, "blb": 1, "rwl": 0, "rbl": 1}
READ = {"wl": 0, "bl": 1, "blb": 1, "rwl": 1, "rbl": 1}


@dataclass(frozen=True)
class Figures:
    """Everything one corner measures, in V and A (ratios bare)."""

    hold: snm.Butterfly
    read: snm.Butterfly
    write0: snm.WriteMargin
    write1: snm.WriteMargin
    write_trip: float
    cell_ratio: float
    pullup_ratio: float
    read_hold_ratio: float = None   # 8T only
    read_current: float = None      # 8T only, A

    def __getitem__(self, mode):
        return getattr(self, mode)

    @property
    def write_snm(self):
        return min(self.write0.margin, self.write1.margin)

    def printed(self):
        """The figures as the bench prints them: mV and uA, ratios bare."""
        figures = {"hold_snm": self.hold.snm * 1e3, "read_snm": self.read.snm * 1e3,
                   "write_snm": self.write_snm * 1e3, "write_trip": self.write_trip * 1e3,
                   "cell_ratio": self.cell_ratio, "pullup_ratio": self.pullup_ratio}
        if self.read_current is not None:
            figures.update(read_hold_ratio=self.read_hold_ratio, read_current=self.read_current * 1e6)
        return figures


@dataclass(frozen=True)
class Cell:
    """A bit cell made ready for a deck: its roles, its closed and opened netlists, and the
    logical node (vdd, wl, bl, rwl, q, q_gate ...) of each of their ports."""

    name: str
    kind: str             # 6t or 8t
    roles: roles.Roles
    closed: str           # the storage nets added to its ports
    opened: str           # loop opened at both storage nets
    ports: tuple          # of the closed cell
    open_ports: tuple
    nodes: dict           # lower-case port -> logical node

    def node(self, port):
        return self.nodes[port.lower()]

    @property
    def driver_gate(self):
        """The logical storage node on the read driver's gate."""
        return self.nodes[self.roles.read.driver.gate]


def _body(text):
    return "".join(line for line in text.splitlines(keepends=True) if line.strip().lower() != ".end")


def prepare(text, cell="cell6t", port=None):
    """Find the roles of the .subckt cell (or of the netlist's only .subckt), open its loop at
    the storage nets found, and give every port its deck node. A cell of our own is measured
    as its kind; any other as a 6T, or as an 8T when it has a read port."""
    name = netlists.subckt_name(text, cell)
    ports = netlists.subckt_ports(text, subckt=name)
    kind = KINDS.get(cell.lower())
    joined = netlists.joined_nets(text, subckt=name)
    found = roles.find(netlists.devices(text, subckt=name), ports=ports, word_line=port,
                       read_port=None if kind is None else kind == "8t", joined=joined)
    kind = kind or ("8t" if found.read else "6t")
    q, qb = found.nodes
    text = _body(text)
    opened = text
    for net in (q, qb):
        pieces = [piece for piece, group in joined.items() if group == net]
        opened = netlists.open_loop(opened, net, subckt=name, pieces=pieces)
    closed = netlists.expose(text, [q, qb], subckt=name)
    nodes = {port.lower(): ROLE_NODES[role] for port, role in found.ports if role != "storage"}
    for net, node in ((q, "q"), (qb, "qb")):
        nodes[net] = node
        nodes[f"{net}_gate"] = f"{node}_gate"
    return Cell(name, kind, found, closed, opened, tuple(netlists.subckt_ports(closed, subckt=name)),
                tuple(netlists.subckt_ports(opened, subckt=name)), nodes)


def opened_cell(text, cell="cell6t", port=None):
    """(netlist text with the loop opened at the storage nets, subckt name, its ports)."""
    prepared = prepare(text, cell, port)
    return prepared.opened, prepared.name, list(prepared.open_ports)


def cell_roles(text, cell="cell6t", port=None):
    """Roles of the cell's devices, by connection."""
    return prepare(text, cell, port).roles


def _copy(node, prefix):
    return f"{prefix}_{node}" if node in OWN else node


def _source(node, value, vdd):
    return f"V{node} {node} 0 {value * vdd:g}"


def write_deck(folder, header_path, netlist_text, vdd, cell="cell6t", port=None):
    """Write the opened cell, the closed cell and the deck into folder; return the deck's path.

    One ngspice run measures the four butterflies on the opened cell, one sweep source driving
    both opened gates, then the write trip on a closed copy, and for an 8T first the read
    current on a second closed copy.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepared = prepare(netlist_text, cell, port)
    name, biases = prepared.name, BIASES[prepared.kind]
    open_name = f"{name}_open"
    (folder / f"{open_name}.spice").write_text(netlists.rename_subckt(prepared.opened, name, open_name))
    (folder / f"{name}.spice").write_text(prepared.closed)

    # opened cell and closed copies
    opened = ["sw" if node.endswith("_gate") else node for node in map(prepared.node, prepared.open_ports)]
    copies = {"trip": TRIP} | ({"read": READ} if prepared.kind == "8t" else {})
    instances = [f"Xcell {' '.join(opened)} {open_name}"]
    instances += [f"X{copy} {' '.join(_copy(prepared.node(port), copy) for port in prepared.ports)} {name}"
                  for copy in copies]

    # sources
    sources = [_source("vdd", 1, vdd), _source("vss", 0, vdd), _source("sw", 0, vdd)]
    used = set(opened)
    for node in sorted(used & set(PARKED)):
        sources.append(_source(node, PARKED[node], vdd))
    for node in [node for node in biases["hold"] if node in used]:
        sources.append(_source(node, biases["hold"][node], vdd))
    for copy, bias in copies.items():
        sources += [_source(f"{copy}_{node}", value, vdd) for node, value in bias.items() if node in used]
    gate = prepared.driver_gate if prepared.kind == "8t" else None
    nodeset = [f"v(trip_q)={vdd:g}", "v(trip_qb)=0"]
    if gate:
        nodeset += [f"v(read_{gate})={vdd:g}", f"v(read_{'qb' if gate == 'q' else 'q'})=0"]

    # analyses
    control = []
    if gate:
        control += ["op", f"wrdata {READ_CURRENT_DATA}.txt i(vread_rbl) v(read_q) v(read_qb)"]
    previous = {}
    for step in STEPS:
        for node, value in biases[step].items():
            if node in used and previous and previous[node] != value:
                control.append(f"alter v{node} dc={value * vdd:g}")
        previous = biases[step]
        control += [f"dc vsw 0 {vdd:g} 0.001", f"wrdata {step}.txt v(sw) v(q) v(qb)"]
    control += [f"dc vtrip_bl {vdd:g} 0 -0.001", "wrdata trip.txt v(trip_bl) v(trip_q) v(trip_qb)"]

    newline = "\n"
    deck = f"""* hold, read and write margins of {name}, loop opened at {' and '.join(prepared.roles.nodes)}, and its write trip
.include {Path(header_path).resolve()}
.include {(folder / f'{open_name}.spice').resolve()}
.include {(folder / f'{name}.spice').resolve()}
{newline.join(instances)}
{newline.join(sources)}
.nodeset {' '.join(nodeset)}
.control
set wr_singlescale
set wr_vecnames
{newline.join(control)}
quit
.endc
.end
"""
    path = folder / "snm.sp"
    path.write_text(deck)
    return path


def check_driven(deck, prepared):
    """Every port of every cell in the deck must sit on a source, apart from the storage nets
    that a closed copy exposes for its .nodeset."""
    deck = Path(deck)
    lines = [line.split() for line in deck.read_text().splitlines() if line.strip()]
    driven = {words[1].lower() for words in lines if words[0][0] in "Vv"} | {"0"}
    observed = {f"{copy}_{node}" for copy in ("trip", "read") for node in OBSERVED}
    for words in lines:
        if words[0][0] not in "Xx":
            continue
        ports = prepared.open_ports if words[-1].lower().endswith("_open") else prepared.ports
        for port, node in zip(ports, words[1:-1]):
            if node.lower() not in driven | observed | set(OBSERVED):
                raise QuireError(f"port {port} of {words[0]} (node {node}) is left undriven in {deck}")


def _vectors(path, names):
    data = snm.read_wrdata(path)
    for vector in names:
        if vector not in data:
            raise QuireError(f"{path.name} lacks {vector}")
    return [data[vector] for vector in names]


def read_current(path, gate, vdd):
    """The RBL current of the read copy in A, with the copy checked to hold the driver on."""
    current, q, qb = (float(values[0]) for values in _vectors(path, ("i(vread_rbl)", "v(read_q)", "v(read_qb)")))
    high, low = (q, qb) if gate == "q" else (qb, q)
    if high < (1 - spice.HELD) * vdd or low > spice.HELD * vdd:
        raise QuireError(f"read current: the read copy does not hold the driver on ({gate} = {high:.3f} V, "
                         f"the other node {low:.3f} V)")
    current = -current  # into the cell from the RBL source
    if not current > 0:
        raise QuireError(f"read current: {current * 1e6:.3f} uA, no current into RBL")
    return current


def measure(folder, header_path, netlist_text, vdd, cell="cell6t", timeout=pdk.TIMEOUT, port=None):
    """Run the deck in folder and return its Figures.  A failed run, curve or role search
    raises QuireError naming the folder."""
    folder = Path(folder)
    for stale in DATA + (READ_CURRENT_DATA,):
        (folder / f"{stale}.txt").unlink(missing_ok=True)
    try:
        prepared = prepare(netlist_text, cell, port)
    except QuireError as error:
        raise QuireError(f"roles: {error} in {folder}") from None
    deck = write_deck(folder, header_path, netlist_text, vdd, cell, port)
    check_driven(deck, prepared)
    spice.run_ngspice(deck, folder, timeout)
    found = prepared.roles
    try:
        results = {}
        for mode in BUTTERFLIES:
            sweep, q, qb = _vectors(folder / f"{mode}.txt", ("v(sw)", "v(q)", "v(qb)"))
            results[mode] = snm.checked_butterfly(sweep, qb, q, vdd, mode)
        for written in WRITES:
            sweep, q, qb = _vectors(folder / f"write{written}.txt", ("v(sw)", "v(q)", "v(qb)"))
            results[f"write{written}"] = snm.checked_write(sweep, qb, q, vdd, written)
        bl, q, qb = _vectors(folder / "trip.txt", ("v(trip_bl)", "v(trip_q)", "v(trip_qb)"))
        trip = snm.write_trip(bl, q, qb, vdd)
        if prepared.kind == "8t":
            results["read_hold_ratio"] = snm.read_hold_ratio(results["hold"].snm, results["read"].snm)
            results["read_current"] = read_current(folder / f"{READ_CURRENT_DATA}.txt", prepared.driver_gate, vdd)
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

    # The noise bench reads the netlist on its own, so a netlist that is not text is refused here.
    pdk.read_text(source)

    # Run folder
    if folder.exists() and not folder.is_dir():
        raise QuireError(f"$SIGNOFF_DIR {folder} is not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise QuireError(f"can't make the folder $SIGNOFF_DIR {folder}: {error.strerror or error}") from None
    return BenchInputs(header, source, folder, corner, vdd)


def run(name):
    """The signoff command bench: print every figure, in mV and uA, ratios bare."""
    if name not in BENCHES:
        raise QuireError(f"unknown bench {name}")
    header, source, folder, corner, vdd = signoff_inputs()
    try:
        results = measure(folder, header, pdk.read_text(source), vdd, BENCHES[name])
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
    if results.read_current is not None:
        print(f"read: {results.read_current * 1e6:.2f} uA into RBL with RWL and RBL at {vdd:g} V", file=sys.stderr)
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


def _run_corner(entry, netlist_text, cell, folder, port=None):
    """One corner in a worker: (corner, Figures or None, error or None)."""
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.model_header(entry))
        return entry, measure(folder, header, netlist_text, entry.vdd, cell, port=port), None
    except QuireError as error:
        return entry, None, f"{entry.name}: {error}"


def sweep_corners(cell, netlist_text, entries, jobs=0, out=None, progress=True, port=None):
    """Measure every corner in a process pool; return [(corner, results, error)] in order."""
    out = Path(out) if out else pdk.BUILD / "snm"
    calls = [(entry, netlist_text, cell, out / entry.name, port) for entry in entries]
    return spice.run_pool(_run_corner, calls, jobs, "ngspice", progress)


# The reference paper's table 1 (section 5): SNM of 130 nm cells in mV, printed as context only
PAPER = ('Gadhe and Shirode, "Read stability and Write ability analysis of different SRAM cell structures", '
         "section 5, table 1")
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
# 8T only: read over hold, and the read current in uA
READ_COLUMNS = (("R/H", "read", "read_hold_ratio", True),
                ("Iread", "read", "read_current", True))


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


def print_table(cell, source, rows, modes=MODES, kind="6t", temp=27.0):
    """A rich table of every figure per corner; the worst corner of each column is starred."""
    from rich.console import Console
    from rich.table import Table

    columns = [column for column in COLUMNS + (READ_COLUMNS if kind == "8t" else ())
               if column[1] is None or column[1] in modes]
    worst = {key: worst_corner(rows, key, least) for _, _, key, least in columns}
    caption = "mV, ratios bare; * worst corner (least, greatest for PR)"
    if kind == "8t":
        caption = "mV, ratios bare, Iread in uA; R/H read over hold SNM; * worst corner (least, greatest for PR)"
    table = Table(title=f"{cell} at {len(rows)} corners and {temp:g} C, {source}", caption=caption)
    table.add_column("corner")
    for heading, _, _, _ in columns:
        table.add_column(heading, justify="right", min_width=7)
    limits = limits_row("snm8t" if kind == "8t" else "snm6t")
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

    console.print(f"{PAPER}, 130 nm, printed as context only and never as a pass mark:")
    paper = Table()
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
                        + ["cell_ratio", "pullup_ratio", "hold_states", "read_states",
                           "read_hold_ratio", "read_current_ua", "error"])
        for entry, results, error in rows:
            values = []
            if results:
                lobes = {f"{mode}_{lobe}": getattr(results[mode], lobe) * 1e3
                         for mode in ("hold", "read") for lobe in ("q0", "q1")}
                values = [f"{lobes[key]:.2f}" if key in lobes else f"{figure(results, key):.2f}" for key in keys]
                values += [f"{results.cell_ratio:.4f}", f"{results.pullup_ratio:.4f}",
                           str(results.hold.states), str(results.read.states)]
                values += ["", ""] if results.read_current is None else [
                    f"{results.read_hold_ratio:.4f}", f"{results.read_current * 1e6:.2f}"]
            else:
                values = [""] * (len(keys) + 6)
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


def print_roles(prepared, console=None):
    """The roles found by connection, parallel devices as one of their summed width, and the
    devices that take no role."""
    from rich.console import Console
    from rich.table import Table

    found = prepared.roles
    console = console or Console(width=max(110, Console().width))
    article = "an" if prepared.kind == "8t" else "a"
    table = Table(title=f"{prepared.name} as {article} {prepared.kind.upper()}, roles by connection, "
                        f"word line {found.word_line}")
    for heading in ("role", "node", "far end", "gate", "W (um)", "L (um)", "devices"):
        table.add_column(heading, justify="right" if heading[0] in "WL" else "left")
    entries = list(found.pd + found.pg + found.pu)
    if found.read is not None:
        entries += [found.read.driver, found.read.access]
    for entry in entries:
        table.add_row(entry.role.upper(), entry.node, entry.other, entry.gate, f"{entry.w:.3f}", f"{entry.l:.3f}",
                      " ".join(entry.devices))
    console.print(table)
    if found.loads:
        console.print(f"load capacitors, drain and source on one net: {' '.join(found.loads)}")
    if found.tied:
        console.print("gate on a rail: " + ", ".join(f"{device} on {rail}" for device, rail in found.tied))
    if found.parked:
        console.print("on a word line held low: " + ", ".join(f"{device} on {line}" for device, line in found.parked))


def snm_command(args):
    """quire snm CELL: every figure of the cell at every process x vdd."""
    if args.netlist in ("extracted", "schematic") and args.cell not in CELLS:
        raise QuireError(f"unknown cell {args.cell} (known: {', '.join(CELLS)}, or any cell with --netlist PATH)")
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
    temp = getattr(args, "temp", 27.0)
    entries = [spice.at_temperature(entry, temp) for entry in entries]
    source = netlist_path(args.netlist, args.cell)
    text = pdk.read_text(source)
    if getattr(args, "balance", False):
        from quire import balance
        return balance.report(text, cell=args.cell, source=source)
    port = getattr(args, "port", None)
    prepared = prepare(text, args.cell, port)  # fail here, once, before any run
    print_roles(prepared)
    out = pdk.BUILD / "snm" / args.cell
    rows = sweep_corners(args.cell, text, entries, jobs=args.jobs, out=out, progress=sys.stderr.isatty(), port=port)
    print_table(args.cell, source, rows, modes, prepared.kind, temp)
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
            failed = balance.report(text, cell=args.cell, source=source) != 0 or failed
        except QuireError as error:
            errors.append(f"balance: {error}")
            failed = True
    for error in errors:
        print(f"quire: {error}", file=sys.stderr)
    return 1 if failed else 0
