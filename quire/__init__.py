"""SKY130 SRAM bit cells and sense amplifier, measured by the static-noise-margin method."""

from pathlib import Path
from typing import NamedTuple

from quire import pdk, sizing
from quire.pdk import QuireError

__version__ = "0.1.0"
__all__ = ["cell", "Views", "QuireError"]


class Views(NamedTuple):
    """The four files of one sizing."""

    schematic: Path
    symbol: Path
    netlist: Path
    layout: Path


def cell(kind, out=None, name=None, **sizes):
    """Write the schematic, symbol, netlist and layout of one sizing into the folder out.

    Sizes are given as pd_w, pd_l, pg_w, pg_l, pu_w and pu_l in um, and for the 8T also driver_w,
    driver_l, access_w and access_l of its read port; those left out come from the signed-off sizing
    file that ships with the package. The views go to out, by default build/cells
    of the working folder, and the generated devices to its devices folder. The cell is named name,
    by default after its generator.
    """
    drawn = sizing.generator(kind)
    name = sizing.check_name(name if name is not None else drawn)
    design = sizing.from_arguments(drawn, sizes)
    out = Path(out if out is not None else pdk.BUILD / "cells").absolute()
    if out.exists() and not out.is_dir():
        raise QuireError(f"{out} is a file, not a folder to write the views into")

    # Imported here, so that the sizing checks run without klayout or xschem
    from quire import blocks

    netlist = blocks.write_netlist(drawn, design, out, name=name)
    layout = blocks.write_gds(drawn, design, out / f"{name}.gds", name=name, devices_folder=out / "devices")
    return Views(out / f"{name}.sch", out / f"{name}.sym", netlist, layout)
