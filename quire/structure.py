"""Guard rings and row dummies, confirmed from a block's GDS against its sizing file."""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

from quire import pdk, sizing
from quire.pdk import QuireError

TAP_IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
LABEL_LAYERS = {"li1": "li1_label", "met1": "met1_label", "met2": "met2_label"}
SIDES = ("left", "right", "bottom", "top")

# Tap within this distance of the devices' gates, in um, that fails to close is reported as a ring
# with a gap rather than as no ring at all. It only chooses the message; a closed ring passes at any distance.
RING_REACH = 2.0

# Conductors, and the layers each cut joins. Diffusion conducts only outside the gates, so that the
# source and drain of one finger are not shorted through the merged diffusion polygon.
CONDUCTORS = ("poly", "sd", "tap", "li1", "met1", "met2")
CUTS = {
    "licon": ("poly", "sd", "tap", "li1"),
    "mcon": ("li1", "met1"),
    "via": ("met1", "met2"),
}


# Declarations

def declarations_path(cell_or_path):
    path = Path(cell_or_path)
    if path.suffix == ".toml":
        return path
    return sizing.design_path(str(cell_or_path))


def load_declarations(cell_or_path):
    """The rings and rows that a sizing file declares, checked for unknown keys and wrong types."""
    path = declarations_path(cell_or_path)
    source = sizing.source_of(path)
    if not path.is_file():
        raise QuireError(f"no designs file {source}")
    text = pdk.read_text(path, "sizing file")
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise QuireError(f"{source} is not a valid sizing file: {error}") from None

    rings = [check_ring_entry(entry, index, source) for index, entry in enumerate(entries(design, "ring", source), 1)]
    rows = [check_row_entry(entry, index, source) for index, entry in enumerate(entries(design, "row", source), 1)]
    return {"cell": path.stem, "source": source, "rings": rings, "rows": rows}


def entries(design, key, source):
    found = design.get(key, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise QuireError(f"{source}: {key} must be an array of tables, written [[{key}]]")
    return found


def check_keys(entry, kind, keys, where):
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise QuireError(f"{where} has unknown key {unknown[0]!r} (a {kind} takes {', '.join(keys)})")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise QuireError(f"{where} lacks {missing[0]!r}")


def names(value, key, where, count=None):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise QuireError(f"{where}: {key} must be a list of device names")
    if count is not None and len(value) != count:
        raise QuireError(f"{where}: {key} must name {count} devices, found {len(value)}")
    if len(set(value)) != len(value):
        raise QuireError(f"{where}: {key} names a device twice")
    return list(value)


def check_ring_entry(entry, index, source):
    where = f"{source}: ring {index}"
    check_keys(entry, "ring", ("tap", "devices"), where)
    tap = entry["tap"]
    if tap not in TAP_IMPLANT:
        raise QuireError(f"{where}: unknown tap kind {tap!r} (have {', '.join(TAP_IMPLANT)})")
    return {"tap": tap, "devices": names(entry["devices"], "devices", where)}


def check_row_entry(entry, index, source):
    where = f"{source}: row {index}"
    check_keys(entry, "row", ("devices", "dummies", "rail"), where)
    devices = names(entry["devices"], "devices", where)
    dummies = names(entry["dummies"], "dummies", where, count=2)
    if set(devices) & set(dummies):
        raise QuireError(f"{where}: {sorted(set(devices) & set(dummies))[0]} is both a device and a dummy")
    rail = entry["rail"]
    if not isinstance(rail, str) or not rail:
        raise QuireError(f"{where}: rail must be a net name")
    return {"devices": devices, "dummies": dummies, "rail": rail}


def declared_cells():
    """Every block whose signed-off sizing file declares a ring or a row."""
    found = []
    for path in sorted((pdk.PACKAGE / "designs").glob("*.toml")):
        declarations = load_declarations(path)
        if declarations["rings"] or declarations["rows"]:
            found.append(path.stem)
    if not found:
        raise QuireError("no designs file declares a ring or a row")
    return found


# Layout

class Flat:
    """The shapes of a top cell and all below it, merged per layer."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise QuireError(f"{cell}: no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise QuireError(f"{cell}: cannot read {path}: {' '.join(str(error).split())}") from None
        self.top = self.find_top(path, cell)
        self.dbu = self.layout.dbu
        self.regions = {}

    def find_top(self, path, cell):
        if self.layout.has_cell(cell):
            return self.layout.cell(cell)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise QuireError(f"{cell}: {path} has no top cell {cell} and {len(tops)} other top cells")
        return tops[0]

    def index(self, name):
        return self.layout.find_layer(*pdk.LAYERS[name])

    def region(self, name):
        if name not in self.regions:
            index = self.index(name)
            found = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = found.merged()
        return self.regions[name]

    def texts(self, name):
        index = self.index(name)
        return db.Texts() if index is None else db.Texts(self.top.begin_shapes_rec(index))

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


def gates_by_device(flat):
    """Every gate finger with its labels, each device's fingers by index, and the fingers with two names."""
    gates = list((flat.region("poly") & flat.region("diff")).merged().each())
    labels = [[] for _ in gates]
    for text in flat.texts("text").each():
        point = text.position()
        for index, gate in enumerate(gates):
            if gate.bbox().contains(point) and gate.inside(point):
                labels[index].append(text.string)
                break

    devices = {}
    clashes = []
    for index, found in enumerate(labels):
        found = sorted(set(found))
        if len(found) > 1:
            clashes.append((gates[index], found))
        elif found:
            devices.setdefault(found[0], []).append(index)
    return gates, labels, devices, clashes


def region_of(polygons):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region


def enclosure(polygon):
    """The area inside a polygon's holes."""
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def encloses(polygon, gates):
    return polygon.holes() > 0 and (gates - enclosure(polygon)).is_empty()


def side_boxes(inner, world):
    return {
        "left": db.Box(world.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, world.right, inner.top),
        "bottom": db.Box(inner.left, world.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, world.top),
    }


def spoken(sides):
    if len(sides) == 1:
        return f"the {sides[0]} side"
    return f"the {', '.join(sides[:-1])} and {sides[-1]} sides"


# Rings

def check_ring(flat, ring, fingers, devices, cell):
    kind = ring["tap"]
    implant = TAP_IMPLANT[kind]
    gates = region_of(fingers[index] for name in ring["devices"] for index in devices.get(name, []))
    if gates.is_empty():
        return []

    def failure(problem, detail=""):
        return f"{cell}: {kind} guard ring {problem} around {' '.join(ring['devices'])}{detail}"

    # Closed ring of the right kind
    tap = (flat.region("tap") & flat.region(implant)).merged()
    closed = [polygon for polygon in tap.each() if encloses(polygon, gates)]
    if not closed:
        zone = db.Region(gates.bbox().enlarged(round(RING_REACH / flat.dbu)))
        near = tap.interacting(zone)
        if near.is_empty():
            if not flat.region("tap").interacting(zone).is_empty():
                return [failure("missing", f": the tap near them is not covered by {implant}")]
            return [failure("missing")]
        if gates.bbox().inside(near.bbox()):
            return [failure("has a gap")]
        return [failure("missing", ": the tap near them does not go around them")]
    polygon = closed[0]
    band = db.Region(polygon)
    failures = []

    if kind == "ntap" and not (band - flat.region("nwell")).is_empty():
        failures.append(failure("outside nwell"))

    # Contacts on each side
    inner = enclosure(polygon).overlapping(gates).bbox()
    world = flat.top.bbox().enlarged(1)
    sides = {side: db.Region(box) for side, box in side_boxes(inner, world).items()}

    licon = flat.region("licon").inside(band)
    lacking = [side for side in SIDES if licon.overlapping(sides[side]).is_empty()]
    if lacking:
        failures.append(failure("not contacted", f": no licon on {spoken(lacking)}"))

    over = {}
    for layer in ("li1", "met1"):
        over[layer] = flat.region(layer).overlapping(band)
        if not any(encloses(piece, gates) for piece in over[layer].each()):
            failures.append(failure("not contacted", f": {layer} does not close over it"))

    mcon = flat.region("mcon").inside(over["li1"]).inside(over["met1"])
    lacking = [side for side in SIDES if mcon.overlapping(sides[side]).is_empty()]
    if lacking:
        failures.append(failure("not contacted", f": no mcon on {spoken(lacking)}"))
    return failures


# Rows

def conductors(flat):
    layers = {name: flat.region(name) for name in ("poly", "tap", "li1", "met1", "met2") + tuple(CUTS)}
    layers["sd"] = flat.region("diff") - flat.region("poly")
    return layers


def flood(layers, seed):
    """Every conductor shape joined to the poly under seed."""
    net = {name: db.Region() for name in CONDUCTORS}
    net["poly"] = layers["poly"].overlapping(seed)
    grown = True
    while grown:
        grown = False
        for cut, joined in CUTS.items():
            touched = db.Region()
            for layer in joined:
                touched += layers[cut].overlapping(net[layer])
            for layer in joined:
                reached = (net[layer] + layers[layer].overlapping(touched)).merged()
                if reached.count() > net[layer].count():
                    net[layer] = reached
                    grown = True
    return net


def rail_labels(flat, rail):
    """The rail's labels that lie on their own layer's drawn shapes, by layer."""
    found = {}
    for layer, label_layer in LABEL_LAYERS.items():
        texts = db.Texts()
        for text in flat.texts(label_layer).each():
            if text.string == rail:
                texts.insert(text)
        texts = texts.interacting(flat.region(layer))
        if not texts.is_empty():
            found[layer] = texts
    return found


def check_row(flat, row, gates, labels, devices, cell, layers):
    names = " ".join(row["devices"])
    if any(name not in devices for name in row["devices"]):
        return []

    # One diffusion
    members = {index for name in row["devices"] for index in devices[name]}
    diffusions = list(flat.region("diff").each())
    homes = {place for index in members for place, diff in enumerate(diffusions)
             if not (db.Region(diff) & db.Region(gates[index])).is_empty()}
    if len(homes) != 1:
        return [f"{cell}: row {names} does not lie on one diffusion"]
    home = db.Region(diffusions[homes.pop()])

    # Gates of that diffusion by x
    order = sorted((index for index, gate in enumerate(gates) if not (home & db.Region(gate)).is_empty()),
                   key=lambda index: gates[index].bbox().center().x)
    places = [place for place, index in enumerate(order) if index in members]
    ends = {"left": (places[0] - 1, row["dummies"][0]), "right": (places[-1] + 1, row["dummies"][1])}

    failures = []
    found = {}
    for end, (place, dummy) in ends.items():
        if not 0 <= place < len(order):
            failures.append(f"{cell}: dummy missing at the {end} end of row {names}: no gate beyond the row")
            continue
        beyond = sorted(set(labels[order[place]]))
        if beyond != [dummy]:
            what = " and ".join(beyond) if beyond else "unlabelled"
            failures.append(f"{cell}: dummy missing at the {end} end of row {names}: the gate beyond it is {what}")
            continue
        found[end] = (dummy, gates[order[place]])

    # Dummy gates on the rail
    rail = row["rail"]
    targets = rail_labels(flat, rail)
    if not targets:
        failures.append(f"{cell}: rail {rail} of row {names} names no net in the layout")
        return failures
    for end, (dummy, gate) in found.items():
        net = flood(layers, db.Region(gate))
        if not any(not texts.interacting(net[layer]).is_empty() for layer, texts in targets.items()):
            failures.append(f"{cell}: dummy {dummy} at the {end} end of row {names} does not reach {rail}")
    return failures


# Check

def check(gds_path, declarations, cell=None):
    """Every structure failure of one block's layout against its declarations, one line each.

    Input that cannot be used, such as an unreadable GDS or a file that declares nothing, raises QuireError.
    """
    cell = cell or declarations["cell"]
    if not declarations["rings"] and not declarations["rows"]:
        raise QuireError(f"{cell}: {declarations['source']} declares no ring or row, so there is nothing to confirm")
    flat = Flat(gds_path, cell)
    gates, labels, devices, clashes = gates_by_device(flat)
    failures = [f"{cell}: gate at {flat.um(gate.bbox().center())} um carries the labels {' and '.join(found)}"
                for gate, found in clashes]

    named = []
    for entry in declarations["rings"] + declarations["rows"]:
        named += [name for name in entry["devices"] + entry.get("dummies", []) if name not in named]
    failures += [f"{cell}: device {name} named in {declarations['source']} is not in the layout"
                 for name in named if name not in devices]

    for ring in declarations["rings"]:
        failures += check_ring(flat, ring, gates, devices, cell)
    if declarations["rows"]:
        layers = conductors(flat)
        for row in declarations["rows"]:
            failures += check_row(flat, row, gates, labels, devices, cell, layers)
    return failures


def summary(declarations):
    rings = len(declarations["rings"])
    rows = len(declarations["rows"])
    parts = []
    if rings:
        parts.append(f"{rings} ring{'s' if rings > 1 else ''}")
    if rows:
        parts.append(f"{rows} row{'s' if rows > 1 else ''} with {2 * rows} dummies")
    return f"{declarations['cell']}: {' and '.join(parts)} confirmed"


def gds_path(cell):
    return pdk.BUILD / "gds" / f"{cell}.gds"


def command(args):
    """quire check-structure: 0 when every block passes, 1 on a structure failure, 2 on unusable input."""
    cells = args.cells or declared_cells()
    if args.gds and len(cells) != 1:
        raise QuireError(f"--gds reads the layout of one cell, and {len(cells)} are to be checked")
    status = 0
    for name in cells:
        try:
            declarations = load_declarations(name)
            path = Path(args.gds) if args.gds else gds_path(declarations["cell"])
            failures = check(path, declarations)
        except QuireError as error:
            print(f"quire: {error}", file=sys.stderr)
            status = 2
            continue
        for failure in failures:
            print(failure)
        if failures:
            status = max(status, 1)
        else:
            print(summary(declarations))
    return status
