"""xschem schematics and symbols of quire's cells, written from their sizing files."""

from pathlib import Path
from typing import Callable, NamedTuple

from quire import pdk, sizing, xschem
from quire.pdk import QuireError, ROOT

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"

NFET = "sky130_fd_pr/nfet_01v8.sym"
PFET = "sky130_fd_pr/pfet_01v8.sym"

# Pin offsets of the kit's fet symbols at rot 0, flip 0
FET_PINS = {
    NFET: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    PFET: {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
MODELS = {NFET: "nfet_01v8", PFET: "pfet_01v8"}

PIN_DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
SIDES = ("left", "right", "top", "bottom")
STUB = 40
PIN_PITCH = 60


class Port(NamedTuple):
    """A port of the subcircuit, with its pin kind in the schematic and its side on the symbol."""

    name: str
    kind: str
    side: str


class Device(NamedTuple):
    """A fet instance; w is the total width over nf fingers, in um."""

    name: str
    symbol: str
    x: int
    y: int
    flip: int
    w: float
    l: float
    nf: int
    terminals: dict


class Cell(NamedTuple):
    """How to read a cell's sizing, and its ports, devices and text placement."""

    read: Callable
    ports: tuple
    devices: Callable
    notes: tuple
    title_at: tuple
    ports_at: tuple


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


# Device tables

def _cell6t_devices(sizes):
    # name, sizing key, symbol, x, y, flip, terminals
    table = [
        ("PU_L", "pu", PFET, -160, -120, 0, {"D": "q", "G": "qb", "S": "VDD", "B": "VDD"}),
        ("PD_L", "pd", NFET, -160, 120, 0, {"D": "q", "G": "qb", "S": "VSS", "B": "VSS"}),
        ("PU_R", "pu", PFET, 160, -120, 1, {"D": "qb", "G": "q", "S": "VDD", "B": "VDD"}),
        ("PD_R", "pd", NFET, 160, 120, 1, {"D": "qb", "G": "q", "S": "VSS", "B": "VSS"}),
        ("PG_L", "pg", NFET, -420, 0, 0, {"D": "BL", "G": "WL", "S": "q", "B": "VSS"}),
        ("PG_R", "pg", NFET, 420, 0, 1, {"D": "BLB", "G": "WL", "S": "qb", "B": "VSS"}),
    ]
    return [Device(name, symbol, x, y, flip, sizes[key]["w"], sizes[key]["l"], 1, terminals)
            for name, key, symbol, x, y, flip, terminals in table]


def _finger_devices(table):
    """Devices of a primitive from rows of name, symbol, x, flip, fingers and terminals, all at y = 0."""
    def devices(sizes):
        finger = sizes["finger"]
        return [Device(name, symbol, x, 0, flip, round(fingers * finger["w"], 6), finger["l"], fingers,
                       dict(zip("DGSB", nets)))
                for name, symbol, x, flip, fingers, nets in table]
    return devices


# Rows in the order of the layout, dummies at the ends
PRIM_ABBA_DEVICES = _finger_devices([
    ("MDL", NFET, -700, 0, 1, ("TAIL", "TAIL", "TAIL", "VSS")),
    ("MA1", NFET, -420, 0, 2, ("DA", "GA", "TAIL", "VSS")),
    ("MB1", NFET, -140, 0, 2, ("DB", "GB", "TAIL", "VSS")),
    ("MB2", NFET, 140, 0, 2, ("DB", "GB", "TAIL", "VSS")),
    ("MA2", NFET, 420, 0, 2, ("DA", "GA", "TAIL", "VSS")),
    ("MDR", NFET, 700, 0, 1, ("TAIL", "TAIL", "TAIL", "VSS")),
])

PRIM_CROSS_DEVICES = _finger_devices([
    ("MP1", PFET, -160, 0, 1, ("X", "Y", "VDD", "VDD")),
    ("MP2", PFET, 160, 1, 1, ("Y", "X", "VDD", "VDD")),
])

PRIM_MIRROR_DEVICES = _finger_devices([
    ("MDL", NFET, -560, 0, 1, ("VSS", "VSS", "VSS", "VSS")),
    ("MO1", NFET, -280, 0, 2, ("IOUT", "IREF", "VSS", "VSS")),
    ("MREF", NFET, 0, 0, 2, ("IREF", "IREF", "VSS", "VSS")),
    ("MO2", NFET, 280, 0, 2, ("IOUT", "IREF", "VSS", "VSS")),
    ("MDR", NFET, 560, 0, 1, ("VSS", "VSS", "VSS", "VSS")),
])


def _senseamp_devices(sizes):
    """The StrongARM latch, drawn top to bottom as it is stacked: pfets, nfet latch, input pair, tail."""
    # name, group, symbol, x, y, flip, fingers (None for the group's), terminals D G S B
    table = [
        ("MRC", "reset", PFET, -900, -360, 0, None, ("da", "SAE", "VDD", "VDD")),
        ("MRA", "reset", PFET, -640, -360, 0, None, ("qa", "SAE", "VDD", "VDD")),
        ("MPA", "latch_p", PFET, -260, -360, 0, None, ("qa", "qb", "VDD", "VDD")),
        ("MPB", "latch_p", PFET, 260, -360, 1, None, ("qb", "qa", "VDD", "VDD")),
        ("MRB", "reset", PFET, 640, -360, 1, None, ("qb", "SAE", "VDD", "VDD")),
        ("MRD", "reset", PFET, 900, -360, 1, None, ("db", "SAE", "VDD", "VDD")),
        ("MNA", "latch_n", NFET, -260, -120, 0, None, ("qa", "qb", "da", "VSS")),
        ("MNB", "latch_n", NFET, 260, -120, 1, None, ("qb", "qa", "db", "VSS")),
        ("MDL", "input", NFET, -700, 120, 0, 1, ("tail", "VSS", "tail", "VSS")),
        ("MA1", "input", NFET, -420, 120, 0, 2, ("da", "BL", "tail", "VSS")),
        ("MB1", "input", NFET, -140, 120, 0, 2, ("db", "BLB", "tail", "VSS")),
        ("MB2", "input", NFET, 140, 120, 1, 2, ("db", "BLB", "tail", "VSS")),
        ("MA2", "input", NFET, 420, 120, 1, 2, ("da", "BL", "tail", "VSS")),
        ("MDR", "input", NFET, 700, 120, 1, 1, ("tail", "VSS", "tail", "VSS")),
        ("MT", "tail", NFET, 0, 360, 0, None, ("tail", "SAE", "VSS", "VSS")),
        ("MIPA", "inverter_p", PFET, -1300, -240, 0, None, ("OUT", "qa", "VDD", "VDD")),
        ("MINA", "inverter_n", NFET, -1300, 0, 0, None, ("OUT", "qa", "VSS", "VSS")),
        ("MIPB", "inverter_p", PFET, 1300, -240, 1, None, ("OUTB", "qb", "VDD", "VDD")),
        ("MINB", "inverter_n", NFET, 1300, 0, 1, None, ("OUTB", "qb", "VSS", "VSS")),
    ]
    devices = []
    for name, group, symbol, x, y, flip, fingers, nets in table:
        size = sizes[group]
        fingers = size["fingers"] if fingers is None else fingers
        devices.append(Device(name, symbol, x, y, flip, round(fingers * size["w"], 6), size["l"], fingers,
                              dict(zip("DGSB", nets))))
    return devices


CELLS = {
    "cell6t": Cell(
        read=sizing.resolve,
        ports=(Port("BL", "iopin", "left"), Port("BLB", "iopin", "right"), Port("WL", "ipin", "left"),
               Port("VDD", "iopin", "top"), Port("VSS", "iopin", "bottom")),
        devices=_cell6t_devices,
        notes=("6T bit cell: storage nodes q (BL side) and qb",),
        title_at=(-480, -320),
        ports_at=(-640, -200),
    ),
    "prim_abba": Cell(
        read=sizing.resolve_finger,
        ports=(Port("GA", "ipin", "left"), Port("GB", "ipin", "left"), Port("DA", "iopin", "right"),
               Port("DB", "iopin", "right"), Port("TAIL", "iopin", "bottom"), Port("VSS", "iopin", "bottom")),
        devices=PRIM_ABBA_DEVICES,
        notes=("ABBA nfet pair: MA1 and MA2 drive DA, MB1 and MB2 drive DB, all from TAIL",
               "Dummies MDL and MDR have their gates on the source rail TAIL"),
        title_at=(-1000, -300),
        ports_at=(-1000, -100),
    ),
    "prim_cross": Cell(
        read=sizing.resolve_finger,
        ports=(Port("X", "iopin", "left"), Port("Y", "iopin", "right"), Port("VDD", "iopin", "top")),
        devices=PRIM_CROSS_DEVICES,
        notes=("Cross-coupled pfet pair: each drain drives the other gate",),
        title_at=(-440, -240),
        ports_at=(-440, -40),
    ),
    "prim_mirror": Cell(
        read=sizing.resolve_finger,
        ports=(Port("IREF", "ipin", "left"), Port("IOUT", "opin", "right"), Port("VDD", "iopin", "top"),
               Port("VSS", "iopin", "bottom")),
        devices=PRIM_MIRROR_DEVICES,
        notes=("1:2 nfet current mirror: MREF is diode-connected on IREF, MO1 and MO2 drive IOUT",
               "Dummies MDL and MDR have their gates on the source rail VSS",
               "VDD ties only the tap strip's n-tap and nwell, so no device uses it"),
        title_at=(-860, -320),
        ports_at=(-860, -60),
    ),
    "senseamp": Cell(
        read=sizing.resolve_senseamp,
        ports=(Port("BL", "ipin", "left"), Port("BLB", "ipin", "left"), Port("SAE", "ipin", "bottom"),
               Port("OUT", "opin", "right"), Port("OUTB", "opin", "right"), Port("VDD", "iopin", "top"),
               Port("VSS", "iopin", "bottom")),
        devices=_senseamp_devices,
        notes=("StrongARM sense amplifier: OUT rises when BL is above BLB",
               "Input pair MA1 MB1 MB2 MA2 in ABBA order; dummies MDL and MDR sit on tail with their gates on VSS",
               "Reset pfets MRA to MRD hold qa, qb, da and db at VDD while SAE is low"),
        title_at=(-1400, -640),
        ports_at=(-1700, -360),
    ),
}


# Writers

def _header(source, sizes):
    lines = [XSCHEM_VERSION, f"* Generated by quire.schematic from {source}; edit the sizing and rebuild."]
    for key, size in sizes.items():
        lines.append(f"* {key}: W = {_number(size['w'])} um, L = {_number(size['l'])} um")
    return "v {" + "\n".join(lines) + "\n}\n"


def _pin_position(symbol, pin, x, y, flip):
    dx, dy = FET_PINS[symbol][pin]
    if flip:
        dx = -dx
    return x + dx, y + dy


def _schematic(cell, sizes, source):
    records = [_header(source, sizes), "G {}\nK {}\nV {}\nS {}\nE {}\n"]

    # title and notes
    x, y = cell.title_at
    records.append(f"T {{Generated by quire.schematic from {source}}} {x} {y} 0 0 0.4 0.4 {{}}\n")
    for index, note in enumerate(cell.notes):
        records.append(f"T {{{note}}} {x} {y + 40 * (index + 1)} 0 0 0.3 0.3 {{}}\n")

    # ports, in the order of the subcircuit line
    x, y = cell.ports_at
    for index, port in enumerate(cell.ports):
        records.append(f"C {{{port.kind}.sym}} {x} {y + 40 * index} 0 0 {{name=p{index + 1} lab={port.name}}}\n")

    # devices with a labelled stub on every terminal
    label = 0
    for device in cell.devices(sizes):
        records.append(
            f"C {{{device.symbol}}} {device.x} {device.y} 0 {device.flip} {{name={device.name} "
            f"W={_number(device.w)} L={_number(device.l)} nf={device.nf} mult=1 "
            f"model={MODELS[device.symbol]} spiceprefix=X}}\n"
        )
        for pin, net in device.terminals.items():
            px, py = _pin_position(device.symbol, pin, device.x, device.y, device.flip)
            outward = -1 if px < device.x else 1
            end = px + outward * STUB
            label += 1
            records.append(f"N {min(px, end)} {py} {max(px, end)} {py} {{lab={net}}}\n")
            records.append(f"C {{lab_pin.sym}} {end} {py} 0 {1 if outward > 0 else 0} {{name=l{label} lab={net}}}\n")
    return "".join(records)


def _symbol_pins(ports):
    """Place the pins on the sides of the box: name, direction, end point, inner point and text.

    Pins on the left and right share rows and pins on the top and bottom share columns, in port order,
    at PIN_PITCH about the centre.
    """
    placed = {side: [port for port in ports if port.side == side] for side in SIDES}
    rows = max(len(placed["left"]), len(placed["right"]), 1)
    columns = max(len(placed["top"]), len(placed["bottom"]), 1)
    half_height = PIN_PITCH // 2 * max(rows, 2)
    half_width = 40 + PIN_PITCH // 2 * (columns - 1)

    pins = []
    for port in ports:
        if port.side not in SIDES:
            raise QuireError(f"port {port.name} has no side of the symbol: {port.side!r}")
        index = placed[port.side].index(port)
        if port.side in ("left", "right"):
            y = (2 * index - rows + 1) * PIN_PITCH // 2
            if port.side == "left":
                pin = ((-half_width - 20, y), (-half_width, y), (-half_width + 5, y - 4, 0, 0))
            else:
                pin = ((half_width + 20, y), (half_width, y), (half_width - 5, y - 4, 0, 1))
        else:
            x = (2 * index - columns + 1) * PIN_PITCH // 2
            if port.side == "top":
                pin = ((x, -half_height - 20), (x, -half_height), (x - 12, -half_height + 4, 0, 0))
            else:
                pin = ((x, half_height + 20), (x, half_height), (x - 12, half_height - 16, 0, 0))
        pins.append((port.name, PIN_DIRECTIONS[port.kind], *pin))
    return pins, half_width, half_height


def _symbol(cell, sizes, source):
    records = [_header(source, sizes)]
    records.append('G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n')
    pins, half_width, half_height = _symbol_pins(cell.ports)

    # outline
    left, right, top, bottom = -half_width, half_width, -half_height, half_height
    for x1, y1, x2, y2 in ((left, top, right, top), (right, top, right, bottom), (right, bottom, left, bottom),
                           (left, bottom, left, top)):
        records.append(f"L 4 {x1} {y1} {x2} {y2} {{}}\n")

    # pins
    for name, direction, (px, py), (ix, iy), _ in pins:
        records.append(f"L 4 {min(px, ix)} {min(py, iy)} {max(px, ix)} {max(py, iy)} {{}}\n")
    for name, direction, (px, py), _, _ in pins:
        records.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={name} dir={direction}}}\n")
    for name, _, _, _, (tx, ty, rotation, flip) in pins:
        records.append(f"T {{{name}}} {tx} {ty} {rotation} {flip} 0.2 0.2 {{}}\n")
    records.append(f"T {{@symname}} {left} {top - 40} 0 0 0.25 0.25 {{}}\n")
    records.append(f"T {{@name}} {right + 5} {bottom} 0 0 0.2 0.2 {{}}\n")
    return "".join(records)


def _cell(cell):
    if cell not in CELLS:
        raise QuireError(f"no schematic generator for {cell!r} (have {', '.join(sorted(CELLS))})")
    return CELLS[cell]


def _write_views(cell, design, out_dir, name):
    drawn = _cell(cell)
    sizes, source = drawn.read(cell, design)
    name = sizing.check_name(name if name is not None else cell)
    out_dir = Path(out_dir) if out_dir is not None else ROOT / "build" / "xschem"
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic = out_dir / f"{name}.sch"
    symbol = out_dir / f"{name}.sym"
    schematic.write_text(_schematic(drawn, sizes, source))
    symbol.write_text(_symbol(drawn, sizes, source))
    return schematic, symbol, source, sizes


def write_views(cell, design=None, out_dir=None, name=None):
    """Write NAME.sch and NAME.sym of a sizing into out_dir (default build/xschem) and return both paths.

    design is a sizing table as in designs/CELL.toml, or a sizing file; by default designs/CELL.toml.
    The views are named name, by default the cell's.
    """
    schematic, symbol, _, _ = _write_views(cell, design, out_dir, name)
    return schematic, symbol


def write_netlist(cell, design=None, out_dir=None, name=None):
    """Write the views of a sizing, netlist them with xschem, check the netlist and return its path.

    With out_dir the views and the netlist both go there; by default the views go to
    build/xschem and the netlist to build/netlist.
    """
    drawn = _cell(cell)
    if out_dir is None:
        views_dir = ROOT / "build" / "xschem"
        netlist_dir = ROOT / "build" / "netlist"
    else:
        views_dir = netlist_dir = Path(out_dir)
    schematic, _, source, sizes = _write_views(cell, design, views_dir, name)
    return xschem.netlist(
        schematic,
        netlist_dir / f"{schematic.stem}.spice",
        expect_ports=[port.name for port in drawn.ports],
        expect_devices=len(drawn.devices(sizes)),
        note=f"Generated by quire.schematic from {source} through xschem",
    )
