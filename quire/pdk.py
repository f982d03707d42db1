"""SKY130 paths, layers and the drawing rules that quire's layout helpers use."""

import os
from pathlib import Path

# Package data (sizing files, testbench sources, xschemrc, the specification) lies beside the code,
# and everything that quire writes goes under build/ of the working folder
PACKAGE = Path(__file__).resolve().parent
BUILD = Path("build")


# s for one run of an outside tool (ngspice, xschem, Icarus Verilog)
TIMEOUT = 120


class QuireError(Exception):
    """An error that the command line reports as one line."""


def read_text(path, what="netlist"):
    """The text of a file that the user names, refusing one that can't be read or is not UTF-8 text."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise QuireError(f"{what} {path} is not a text file (byte {error.object[error.start]:#04x} "
                         f"at offset {error.start} is not UTF-8)") from None
    except OSError as error:
        raise QuireError(f"can't read {what} {path}: {error.strerror or error}") from None


def package_file(relative):
    """A file that ships inside the package, refused when the installation lacks it."""
    path = PACKAGE / relative
    if not path.is_file():
        raise QuireError(f"package data file {relative} is missing from {PACKAGE} (reinstall quire)")
    return path


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "sky130A").is_dir():
        raise QuireError(f"sky130A not found under PDK_ROOT={root}")
    return root


def tech_dir():
    return pdk_root() / "sky130A" / "libs.tech"


def magicrc():
    return tech_dir() / "magic" / "sky130A.magicrc"


def combined_lib():
    return tech_dir() / "combined" / "sky130.lib.spice"


def xschem_symbols():
    return tech_dir() / "xschem"


# Layers as (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "text": (83, 44),
    "boundary": (235, 4),
}

# Drawing rules in um, from the sky130 periphery rules
RULES = {
    "li1_width": 0.17,
    "li1_space": 0.17,
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "li1_enclose_mcon": 0.0,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_enclose_mcon": 0.03,
    "met1_enclose_mcon_end": 0.06,
    "met1_min_area": 0.083,
    "via_size": 0.15,
    "via_space": 0.17,
    "met1_enclose_via": 0.055,
    "met1_enclose_via_end": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "met2_enclose_via": 0.055,
    "met2_enclose_via_end": 0.085,
    "met2_min_area": 0.0676,
    "licon_size": 0.17,
    "licon_space": 0.17,
    "tap_enclose_licon": 0.12,
    "diff_space": 0.27,
    "tap_diff_space": 0.13,
    "nwell_enclose_pdiff": 0.18,
    "nwell_space_ndiff": 0.34,
    "nwell_enclose_ntap": 0.18,
    "nwell_width": 0.84,
    "poly_space": 0.21,
    "implant_enclose": 0.125,
    "implant_space": 0.38,
}

# Model limits of nfet_01v8 and pfet_01v8 in um
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15

