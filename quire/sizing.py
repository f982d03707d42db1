"""Sizings: the signed-off files that ship under designs/ in the package, and the sizes that a caller passes."""

import numbers
import re
import tomllib
from pathlib import Path

from quire import pdk
from quire.pdk import QuireError

# Cell kinds, with the generator and default name of each
KINDS = {"6t": "cell6t", "8t": "cell8t"}
PLANNED = ("9t",)

# Sized roles of each cell: the 6T core, and the 8T's read driver and read access device
ROLES = ("pd", "pg", "pu")
READ_ROLES = ("driver", "access")
CELL_ROLES = {"cell6t": ROLES, "cell8t": ROLES + READ_ROLES}
DIMENSIONS = ("w", "l")
GRID = 0.005
LARGEST = 100.0
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def generator(kind):
    """The generator of a cell kind, such as cell6t for 6t."""
    if kind in KINDS:
        return KINDS[kind]
    if kind in PLANNED:
        raise QuireError(f"cell kind '{kind}' is not built yet (quire builds {', '.join(KINDS)})")
    raise QuireError(f"unknown cell kind '{kind}' (quire builds {', '.join(KINDS)})")


def check_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise QuireError(f"cell name {name!r} must be a letter followed by letters, digits or underscores")
    return name


def on_grid(value):
    return abs(value - round(value / GRID) * GRID) < 1e-9


def check(design, roles=ROLES):
    """Return the sizes of a sizing table's roles (pd, pg and pu unless told) as floats, refusing
    one the kit can't take."""
    if not isinstance(design, dict):
        raise QuireError(f"a sizing must be a table of {', '.join(roles)}, not {type(design).__name__}")
    unknown = sorted(set(design) - set(roles))
    if unknown:
        raise QuireError(f"unknown sizing key '{unknown[0]}' (keys: {', '.join(roles)})")
    return {role: check_size(design, role) for role in roles}


def check_size(design, role):
    """The w and l of one table of a sizing, as floats, refusing a size that the kit can't take."""
    entry = design.get(role)
    if not isinstance(entry, dict):
        raise QuireError(f"sizing has no [{role}] table with w and l")
    unknown = sorted(set(entry) - set(DIMENSIONS))
    if unknown:
        raise QuireError(f"unknown sizing key '{role}.{unknown[0]}' (keys: w, l)")
    size = {}
    for dimension, least in (("w", pdk.MIN_WIDTH), ("l", pdk.MIN_LENGTH)):
        value = entry.get(dimension)
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise QuireError(f"sizing {role}.{dimension} must be a number in um, got {value!r}")
        if not value >= least - 1e-9:
            raise QuireError(f"sizing {role}.{dimension} = {value} um is below the model limit of {least} um")
        if value > LARGEST:
            raise QuireError(f"sizing {role}.{dimension} = {value} um is over {LARGEST:g} um; sizes are in um")
        if not on_grid(value):
            raise QuireError(f"sizing {role}.{dimension} = {value} um is off the {GRID * 1000:g} nm grid")
        size[dimension] = round(float(value), 6)
    return size


def design_path(cell):
    return pdk.PACKAGE / "designs" / f"{cell}.toml"


def signed_off(cell):
    """The signed-off sizing file of a cell, which the package must hold."""
    return pdk.package_file(f"designs/{cell}.toml")


def read(path):
    """The table of a sizing file, refusing a missing file or one that is not text or not TOML."""
    path = Path(path)
    if not path.is_file():
        raise QuireError(f"no sizing file {path}")
    text = pdk.read_text(path, "sizing file")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise QuireError(f"{path.name} is not a valid sizing file: {error}") from None


def load(path):
    """Read and check a sizing file; return its generator and sizes."""
    path = Path(path)
    design = read(path)
    cell = design.pop("cell", None)
    if cell not in KINDS.values():
        raise QuireError(f"{path.name}: cell = {cell!r} names no generator (have {', '.join(KINDS.values())})")
    try:
        return cell, check(design, CELL_ROLES[cell])
    except QuireError as error:
        raise QuireError(f"{path.name}: {error}") from None


def source_of(path):
    try:
        return Path(path).resolve().relative_to(pdk.PACKAGE).as_posix()
    except ValueError:
        return Path(path).name


def resolve(cell, design=None):
    """The checked sizes of a generator's cell and where they came from.

    design is None for the signed-off file designs/CELL.toml, a sizing file, or a table as in that file.
    """
    if cell not in KINDS.values():
        raise QuireError(f"unknown cell '{cell}' (quire draws {', '.join(KINDS.values())})")
    if design is None:
        design = signed_off(cell)
    if isinstance(design, (str, Path)):
        drawn, sizes = load(design)
        if drawn != cell:
            raise QuireError(f"{Path(design).name} sizes {drawn}, not {cell}")
        return sizes, source_of(design)
    return check(design, CELL_ROLES[cell]), "a sizing passed by the caller"


def from_arguments(cell, sizes):
    """Sizes given as pd_w=0.84 and so on, the rest from the signed-off file."""
    roles = CELL_ROLES[cell]
    keys = [f"{role}_{dimension}" for role in roles for dimension in DIMENSIONS]
    unknown = [key for key, value in sizes.items() if key not in keys and value is not None]
    if unknown:
        raise QuireError(f"unknown sizing key '{unknown[0]}' for {cell} (keys: {', '.join(keys)})")
    _, design = load(signed_off(cell))
    for key, value in sizes.items():
        if value is not None:
            role, dimension = key.split("_")
            design[role][dimension] = value
    return check(design, roles)


# Primitive cells

def check_finger(design):
    """Return the finger w and l of a primitive's sizing table as floats, refusing one the kit can't take.

    Tables other than [finger], such as [[ring]] and [[row]], belong to the structure check and are
    passed over.
    """
    if not isinstance(design, dict):
        raise QuireError(f"a primitive's sizing must be a table holding [finger], not {type(design).__name__}")
    return {"finger": check_size(design, "finger")}


def load_finger(cell, path):
    """Read and check a primitive's sizing file; return its finger sizes."""
    path = Path(path)
    design = read(path)
    if design.get("cell") != cell:
        raise QuireError(f"{path.name}: cell = {design.get('cell')!r}, not {cell!r}")
    try:
        return check_finger(design)
    except QuireError as error:
        raise QuireError(f"{path.name}: {error}") from None


def resolve_finger(cell, design=None):
    """The checked finger sizes of a primitive and where they came from.

    design is None for designs/CELL.toml, a sizing file, or a table holding [finger] as in that file.
    """
    if design is None:
        design = signed_off(cell)
    if isinstance(design, (str, Path)):
        return load_finger(cell, design), source_of(design)
    if isinstance(design, dict) and design.get("cell", cell) != cell:
        raise QuireError(f"the sizing passed is for {design['cell']!r}, not {cell!r}")
    return check_finger(design), "a sizing passed by the caller"


# Sense amplifier

SENSEAMP_GROUPS = ("input", "tail", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p", "comp")
FINGERS_MAX = 64


def check_group(design, group):
    """The finger w and l and the finger count of one device group, refusing what the kit can't take."""
    entry = design.get(group)
    if not isinstance(entry, dict):
        raise QuireError(f"sizing has no [{group}] table with w, l and fingers")
    unknown = sorted(set(entry) - {"w", "l", "fingers"})
    if unknown:
        raise QuireError(f"unknown sizing key '{group}.{unknown[0]}' (keys: w, l, fingers)")
    fingers = entry.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= FINGERS_MAX:
        raise QuireError(f"sizing {group}.fingers must be a whole number from 1 to {FINGERS_MAX}, got {fingers!r}")
    size = check_size({group: {key: entry[key] for key in entry if key != "fingers"}}, group)
    size["fingers"] = fingers
    return size


def check_senseamp(design):
    """The groups of a sense-amp sizing table; [[ring]] and [[row]] belong to the structure check."""
    if not isinstance(design, dict):
        raise QuireError(f"a sense-amp sizing must be a table of device groups, not {type(design).__name__}")
    unknown = sorted(set(design) - set(SENSEAMP_GROUPS) - {"cell", "ring", "row"})
    if unknown:
        raise QuireError(f"unknown sizing table '{unknown[0]}' (groups: {', '.join(SENSEAMP_GROUPS)})")
    sizes = {group: check_group(design, group) for group in SENSEAMP_GROUPS}

    # The input pair is drawn as ABBA units of two fingers, two units a side
    if sizes["input"]["fingers"] != 4:
        raise QuireError(f"sizing input.fingers must be 4 (two units of two fingers a side), "
                         f"got {sizes['input']['fingers']}")
    return sizes


def resolve_senseamp(cell="senseamp", design=None):
    """The checked group sizes of the sense amplifier and where they came from.

    design is None for designs/senseamp.toml, a sizing file, or a table as in that file.
    """
    if design is None:
        design = signed_off(cell)
    if isinstance(design, (str, Path)):
        path = Path(design)
        table = read(path)
        if table.get("cell") != cell:
            raise QuireError(f"{path.name}: cell = {table.get('cell')!r}, not {cell!r}")
        try:
            return check_senseamp(table), source_of(path)
        except QuireError as error:
            raise QuireError(f"{path.name}: {error}") from None
    if isinstance(design, dict) and design.get("cell", cell) != cell:
        raise QuireError(f"the sizing passed is for {design['cell']!r}, not {cell!r}")
    return check_senseamp(design), "a sizing passed by the caller"
