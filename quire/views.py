"""Hand-over views of the signed-off blocks: xschem symbols, LEF abstracts and the array's Verilog model."""

import math
import re
import subprocess
from pathlib import Path

import klayout.db as db

from quire import blocks, pdk, schematic
from quire.pdk import QuireError

BLOCKS = ("cell6t", "cell8t", "tile6t_2x2", "tile8t_2x2", "senseamp", "array8x8", "prim_abba", "prim_cross",
          "prim_mirror")
OUT = pdk.BUILD / "views"
MARKER = "QUIRE_LEF_DONE"

# Label purpose to its metal and pin purpose
PIN_LAYERS = {pdk.LAYERS["li1_label"]: ((67, 20), (67, 16)), pdk.LAYERS["met1_label"]: ((68, 20), (68, 16)),
              pdk.LAYERS["met2_label"]: ((69, 20), (69, 16))}
# Layers that Magic writes into the LEF as routing; SIZE covers them all
ROUTING = ("li1", "met1", "met2")
LAMBDA = 0.01   # um; Magic reads the FIXED_BBOX property in lambda

PIN_LINE = re.compile(r"^\s*PIN\s+(\S+)\s*$")
SIZE_LINE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


def ports(block):
    return [port.name for port in blocks.block(block).SCHEMATIC.ports]


def _block(name):
    if name not in BLOCKS:
        raise QuireError(f"quire writes no views of '{name}' (blocks with views: {', '.join(BLOCKS)})")
    return blocks.block(name)


# Symbols

def write_symbol(block, out_dir=None):
    """The block's xschem symbol, its pins in the order of its schematic's ports."""
    table = _block(block).SCHEMATIC
    folder = Path(out_dir) if out_dir is not None else OUT / "symbols"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{block}.sym"
    path.write_text(schematic.symbol_text(table, block))
    return path


# LEF

def pinned_layout(gds, block, port_names, out):
    """A copy of the block's GDS whose port labels lie on the pin purpose with the metal under them,
    so that Magic reads them as ports and every other label as plain text. Returns the SIZE box in um
    that covers every routing shape and the boundary."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise QuireError(f"can't read {gds}: {str(error).splitlines()[0]}") from None
    top = layout.cell(block)
    if top is None:
        raise QuireError(f"{gds} holds no cell {block}")

    found = set()
    for (text_layer, text_type), ((metal_layer, metal_type), (pin_layer, pin_type)) in PIN_LAYERS.items():
        index = layout.find_layer(text_layer, text_type)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(metal_layer, metal_type))).merged()
        pin = layout.layer(pin_layer, pin_type)
        labels = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string in port_names]
        for shape in labels:
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            under = metal.interacting(spot)
            if under.is_empty():
                raise QuireError(f"{block}: the label {shape.text.string} at ({shape.text.x * layout.dbu:g}, "
                                 f"{shape.text.y * layout.dbu:g}) um lies on no metal")
            top.shapes(pin).insert(under)
            top.shapes(pin).insert(shape.text)
            found.add(shape.text.string)
        for shape in labels:
            top.shapes(index).erase(shape)
    missing = [name for name in port_names if name not in found]
    if missing:
        raise QuireError(f"{block}: the port {missing[0]} has no label on li1, met1 or met2")

    extent = db.Box()
    for name in (*ROUTING, "boundary"):
        extent += top.bbox_per_layer(layout.layer(*pdk.LAYERS[name]))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return tuple(value * layout.dbu for value in (extent.left, extent.bottom, extent.right, extent.top))


def lef_tcl(pinned, block, size, lef):
    left, bottom, right, top = size
    box = (math.floor(round(left / LAMBDA, 6)), math.floor(round(bottom / LAMBDA, 6)),
           math.ceil(round(right / LAMBDA, 6)), math.ceil(round(top / LAMBDA, 6)))
    return "\n".join([f"gds read {pinned}",
                      f"load {block}",
                      f'property FIXED_BBOX "{" ".join(str(value) for value in box)}"',
                      f"lef write {lef}",
                      f"puts {MARKER}",
                      "quit -noprompt", ""])


def read_pins(text):
    """The PIN names of a LEF, in order."""
    return [match.group(1) for match in map(PIN_LINE.match, text.splitlines()) if match]


def write_lef(block, gds=None, out_dir=None):
    """The block's LEF abstract, written by Magic's lef write from the built GDS, with exactly the
    schematic's ports as pins and SIZE over every routing shape."""
    _block(block)
    gds = Path(gds) if gds is not None else pdk.BUILD / "gds" / f"{block}.gds"
    if not gds.is_file():
        raise QuireError(f"no layout {gds} (run make gds first)")
    folder = (Path(out_dir) if out_dir is not None else OUT / "lef").resolve()
    work = folder / "work"
    work.mkdir(parents=True, exist_ok=True)
    names = ports(block)
    pinned = work / f"{block}.gds"
    size = pinned_layout(gds, block, names, pinned)
    written = work / f"{block}.lef"
    if written.exists():
        written.unlink()
    script = work / f"{block}.tcl"
    script.write_text(lef_tcl(pinned, block, size, written))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=pdk.TIMEOUT)
    except FileNotFoundError:
        raise QuireError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise QuireError(f"magic timed out writing the LEF of {block} in {work}") from None
    (work / f"{block}.magic.out").write_text(result.stdout + result.stderr)

    # Magic exits 0 after a Tcl error, so the marker is what says the script ran to its end
    if result.returncode != 0 or MARKER not in result.stdout or not written.is_file():
        raise QuireError(f"magic did not write the LEF of {block}, see {work / (block + '.magic.out')}")
    text = written.read_text()
    pins = read_pins(text)
    if sorted(pins) != sorted(names) or len(pins) != len(names):
        raise QuireError(f"{block}: Magic's LEF has the pins {' '.join(pins) or '(none)'}, "
                         f"but the schematic has the ports {' '.join(names)}")
    path = folder / f"{block}.lef"
    path.write_text(f"# Generated by quire.views from {gds.name} through Magic's lef write\n{text}")
    return path


# The array's Verilog model

def write_verilog(block="array8x8", out_dir=None):
    from quire import verilog

    folder = Path(out_dir) if out_dir is not None else OUT / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{block}.v"
    path.write_text(verilog.array_model(_block(block).TILE))
    return path


def write(names=None):
    """Every view of each block named (default all), into build/views; returns the paths."""
    names = list(names) if names else list(BLOCKS)
    for name in names:
        _block(name)
    paths = []
    for name in names:
        paths.append(write_symbol(name))
        paths.append(write_lef(name))
        if name == "array8x8":
            paths.append(write_verilog(name))
    return paths
