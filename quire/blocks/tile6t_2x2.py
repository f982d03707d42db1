"""Two rows by two columns of the 6T bit cell, tiled by quire.array."""

from pathlib import Path

from quire import array, pdk, schematic, sizing
from quire.blocks import cell6t
from quire.pdk import QuireError
from quire.schematic import Port

CELL = "cell6t"
ROWS = 2
COLS = 2
CELL_PORTS = tuple(port.name for port in cell6t.SCHEMATIC.ports)


def read(cell, design=None):
    """The tile's sizing is its cell's: designs/cell6t.toml, a cell6t sizing file or table."""
    return sizing.resolve(CELL, design)


def draw(sizes, name="tile6t_2x2", devices_folder=None):
    return array.tile(cell6t.draw(sizes, CELL, devices_folder), ROWS, COLS, name)


def write_netlist(cell, design=None, out_dir=None, name=None):
    """Write NAME.spice (default build/netlist/tile6t_2x2.spice) from quire.array and return its path."""
    _, source = read(cell, design)
    name = sizing.check_name(name if name is not None else cell)
    out_dir = Path(out_dir) if out_dir is not None else pdk.BUILD / "netlist"
    return array.write_netlist(out_dir / f"{name}.spice", CELL, CELL_PORTS, ROWS, COLS, name,
                               source=f"sized by {source}")


def _no_views(sizes):
    raise QuireError("tile6t_2x2 has no xschem views; quire netlist writes its netlist through quire.array")


SCHEMATIC = schematic.Cell(
    read=read,
    # The cell's pin kinds and sides, for the ports of the array that stand for them
    ports=tuple(Port(port, kind, side) for port in array.array_ports(CELL_PORTS, ROWS, COLS)
                for base, kind, side in cell6t.SCHEMATIC.ports if port.rstrip("0123456789") == base),
    devices=_no_views,
    notes=(f"{ROWS} x {COLS} copies of {CELL}",),
    title_at=(0, 0),
    ports_at=(0, 0),
)
