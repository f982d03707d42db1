"""The blocks that quire draws, each a module with its layout and its schematic table."""

from pathlib import Path

from quire import pdk, schematic, sizing
from quire.blocks import array8x8, cell6t, cell8t, prim_abba, prim_cross, prim_mirror, senseamp, tile6t_2x2, tile8t_2x2
from quire.pdk import QuireError

# Adding a block takes its module and one line here
BLOCKS = {
    "cell6t": cell6t,
    "cell8t": cell8t,
    "prim_abba": prim_abba,
    "prim_cross": prim_cross,
    "prim_mirror": prim_mirror,
    "senseamp": senseamp,
    "tile6t_2x2": tile6t_2x2,
    "tile8t_2x2": tile8t_2x2,
    "array8x8": array8x8,
}


def block(name):
    """The module of a block, refusing a name that quire does not draw."""
    if name not in BLOCKS:
        raise QuireError(f"unknown block '{name}' (quire draws {', '.join(BLOCKS)})")
    return BLOCKS[name]


def check(cell, design=None):
    """Refuse a sizing that the block's layout can't draw, before any tool starts."""
    module = block(cell)
    if hasattr(module, "check"):
        sizes, _ = module.SCHEMATIC.read(cell, design)
        module.check(sizes)


def write_gds(cell, design=None, out=None, name=None, devices_folder=None):
    """Draw a sizing of a block into out (default build/gds/NAME.gds) and return the path.

    design is a sizing table as in designs/CELL.toml, or a sizing file; by default designs/CELL.toml.
    The top cell is named name, by default the block's.
    """
    module = block(cell)
    sizes, _ = module.SCHEMATIC.read(cell, design)
    name = sizing.check_name(name if name is not None else cell)
    drawn = module.draw(sizes, name, devices_folder)
    return drawn.write(Path(out) if out is not None else pdk.BUILD / "gds" / f"{name}.gds")


def write_views(cell, design=None, out_dir=None, name=None):
    """The xschem schematic and symbol of a sizing of a block, as schematic.write_views writes them."""
    return schematic.write_views(block(cell).SCHEMATIC, cell, design, out_dir, name)


def write_netlist(cell, design=None, out_dir=None, name=None):
    """The checked netlist of a sizing of a block, as schematic.write_netlist writes it from xschem.

    A block whose module has its own write_netlist, as an array of cells has, writes it that way.
    """
    module = block(cell)
    if hasattr(module, "write_netlist"):
        return module.write_netlist(cell, design, out_dir, name)
    return schematic.write_netlist(module.SCHEMATIC, cell, design, out_dir, name)
