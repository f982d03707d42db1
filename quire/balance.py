"""Storage-node balance of an extracted bit cell: C(q), C(qb) and C(q)/C(qb) in fF, by two routes."""

import ast
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from quire import netlist as netlists
from quire import pdk, roles, spice
from quire.pdk import QuireError

NODES = ("q", "qb")
SUPPLY = "vdd"
GROUND = "vss"
FACTOR = 1.5
CORNER = ("tt", 1.8)
EPS0 = 8.85418e-12        # F/m, as in BSIM4
# The copy of the cell in which each node holds 1
COPIES = {"q": "xq", "qb": "xqb"}
# Deck node of each port, the 8T's read port held as in hold; substrate and well ports that an
# extraction may add go to the rails
PORT_NODES = {"bl": "bl", "blb": "blb", "wl": "wl", "vdd": "vdd", "vss": "vss",
              "wbl": "bl", "wblb": "blb", "wwl": "wl", "rwl": "wl", "rbl": "bl",
              "vsubs": "vss", "vnb": "vss", "vpb": "vdd"}
QUANTITIES = ("vds", "cgg", "cdd", "css", "capbd", "capbs", "cgdo", "cgso", "cgbo")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


# ---------------------------------------------------------------------------------------------
# The cell's netlist

@dataclass(frozen=True)
class Mos:
    """A kit MOS line: nets as written, geometry in um and um2."""

    name: str
    kind: str       # n or p
    model: str      # sky130_fd_pr__nfet_01v8
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float
    nf: int = 1
    m: float = 1.0


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farad: float


@dataclass(frozen=True)
class Cell:
    """The kit devices and capacitors of a cell's .subckt, and its ports."""

    name: str
    ports: tuple
    mos: tuple
    capacitors: tuple


def on(net, node):
    """True for node itself or one of its extracted pieces (node__1, ...), any case."""
    return netlists.is_piece(net, node)


def _merged(net):
    """The storage node a net belongs to, else the net, lower case."""
    for node in NODES:
        if on(net, node):
            return node
    return net.lower()


def _plain(line, key, text):
    value = netlists.number(text)
    if value is None:
        raise QuireError(f"unparsed device line {line[0]}: {key}={text} is not a plain number")
    return value


def _mos(line):
    names = [word for word in line[1:] if "=" not in word]
    if not names or not netlists.MOS_MODEL.match(names[-1]):
        raise QuireError(f"unparsed device line {line[0]}: not a kit MOS of sky130_fd_pr "
                         f"(the last word before the parameters is {names[-1] if names else 'missing'})")
    model = names[-1]
    nodes = names[:-1]
    if len(nodes) != 4 or line.index(model) != 5:
        raise QuireError(f"unparsed device line {line[0]}: {len(nodes)} terminals before the model, expected d g s b")
    values = {}
    for word in line[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise QuireError(f"unparsed device line {line[0]}: {word!r} is not a parameter key=value")
        values[key.lower()] = text
    missing = [key for key in GEOMETRY if key not in values]
    if missing:
        raise QuireError(f"unparsed device line {line[0]}: no {' '.join(missing)}")
    geometry = {key: _plain(line, key, values[key]) for key in GEOMETRY}
    for key in ("w", "l", "pd", "ps"):          # um; a value below 1e-3 was given in metres
        if abs(geometry[key]) < 1e-3:
            geometry[key] *= 1e6
    for key in ("ad", "as"):                    # um2; a value below 1e-8 was given in square metres
        if abs(geometry[key]) < 1e-8:
            geometry[key] *= 1e12
    if geometry["w"] <= 0 or geometry["l"] <= 0:
        raise QuireError(f"unparsed device line {line[0]}: w and l must be positive")
    nf = _plain(line, "nf", values.get("nf", "1"))
    m = _plain(line, "m", values.get("m", "1"))
    if nf < 1 or nf != int(nf) or m <= 0:
        raise QuireError(f"unparsed device line {line[0]}: nf={nf:g} m={m:g}")
    return Mos(line[0], model[len("sky130_fd_pr__")].lower(), model.lower(), *nodes,
               geometry["w"], geometry["l"], geometry["ad"], geometry["as"], geometry["pd"], geometry["ps"],
               int(nf), m)


def read_cell(text, cell="cell6t"):
    """The kit MOS devices and capacitors of the cell's .subckt (or of its only one).

    Resistors (Magic's pieces of a net) pass; any other element, a MOS line that is not a kit
    device with four terminals and plain w, l, ad, as, pd and ps, or a capacitor without a plain
    value is refused."""
    name = netlists.subckt_name(text, cell)
    ports = tuple(netlists.subckt_ports(text, subckt=name))
    mos, capacitors = [], []
    for line in netlists.body_words(text, subckt=name):
        letter = line[0][0].lower()
        if line[0].startswith("."):
            continue
        if letter == "x":
            mos.append(_mos(line))
        elif letter == "c":
            if len(line) < 4:
                raise QuireError(f"unparsed device line {line[0]}: a capacitor needs two nets and a value")
            capacitors.append(Capacitor(line[0], line[1], line[2], _plain(line, "value", line[3])))
        elif letter == "r":
            if len(line) < 4:
                raise QuireError(f"unparsed device line {line[0]}: a resistor needs two nets and a value")
        else:
            raise QuireError(f"unparsed device line {line[0]}: only kit MOS, capacitors and resistors are read")
    if not mos:
        raise QuireError(f".subckt {name} holds no kit MOS")
    return Cell(name, ports, tuple(mos), tuple(capacitors))


def check_extracted(text, cell="cell6t", source=None):
    """Refuse a netlist without parasitics, such as xschem's, before its device lines are read.

    A storage node that sits on a device but carries no capacitor is taken for a schematic. A
    node on no device is left to check_nodes."""
    name = netlists.subckt_name(text, cell)
    lines = [line for line in netlists.body_words(text, subckt=name) if not line[0].startswith(".")]
    nets = {net for line in lines if line[0][0].lower() == "x" for net in line[1:5]}
    capacitors = [line[1:3] for line in lines if line[0][0].lower() == "c" and len(line) >= 3]
    bare = [node for node in NODES if any(on(net, node) for net in nets)
            and not any(on(a, node) != on(b, node) for a, b in capacitors)]
    if bare:
        raise QuireError(f"the storage-node balance needs an extracted netlist from signoff extract, and "
                         f"{source or 'the netlist'} has no capacitance on {' or '.join(bare)} of .subckt {name}")


def check_nodes(cell):
    """q and qb must be nets of the cell, and the cross-coupled pair that quire.roles finds
    (with the pieces of each counted as the node)."""
    nets = {_merged(net) for device in cell.mos for net in (device.d, device.g, device.s, device.b)}
    missing = [node for node in NODES if node not in nets]
    if missing:
        raise QuireError(f".subckt {cell.name} has no net {' or '.join(missing)} on a device")
    merged = [netlists.Device(device.name, device.kind, _merged(device.d), _merged(device.g), _merged(device.s),
                              _merged(device.b), device.w, device.l, device.nf, device.m, device.model)
              for device in cell.mos]
    active = [device for device in merged if device.d != device.s]
    pair = roles.storage_nodes(active, SUPPLY, GROUND)
    if set(pair) != set(NODES):
        raise QuireError(f"the storage nodes of .subckt {cell.name} are {'/'.join(pair)}, not q/qb")
    for device in cell.mos:
        if _merged(device.b) in NODES:
            raise QuireError(f"device {device.name} has its body on storage node {_merged(device.b)}")


def terminals(device, node):
    """The terminals (g, d, s) of a device that are on node."""
    return [name for name in ("g", "d", "s") if on(getattr(device, name), node)]


def on_node(cell, node):
    """(device, its terminals on node) of every device with a terminal on node."""
    return [(device, here) for device in cell.mos if (here := terminals(device, node))]


def wiring(cell, node):
    """Magic's capacitance on node in F: every capacitor with one end on it and the other off it."""
    return sum(capacitor.farad for capacitor in cell.capacitors if on(capacitor.a, node) != on(capacitor.b, node))


# ---------------------------------------------------------------------------------------------
# The kit's parameters

ASSIGN = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?(?![\w.])")
FUNCTIONS = {"agauss": lambda mean, *_: mean, "gauss": lambda mean, *_: mean,
             "aunif": lambda mean, *_: mean, "unif": lambda mean, *_: mean,
             "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log, "abs": abs,
             "min": min, "max": max, "pow": pow}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _logical(path):
    """Logical lines of a SPICE file: '+' continuations joined, comments left out."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise QuireError(f"can't read kit file {path}: {error.strerror}") from None
    logical = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[;$]|^[;$]", stripped)[0].strip()
        if stripped.startswith("+"):
            if logical:
                logical[-1] += " " + stripped[1:]
            continue
        if stripped:
            logical.append(stripped)
    return logical


def _assignments(text):
    """(name, expression) of each name = expression in a .param or .model text, names lower case."""
    marks = list(ASSIGN.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        yield mark.group(1).lower(), text[mark.end():end].strip()


def _python(expression):
    """A SPICE expression as Python: braces and quotes gone, suffixes applied, ^ as **."""
    text = expression.strip().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**").lower()

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        if match.group(3):
            value *= netlists.SUFFIXES[match.group(3)]
        return repr(value)

    return NUMBER.sub(number, text)


def evaluate(expression, lookup, what="expression"):
    """The value of a SPICE expression; lookup(name) gives a parameter's value."""
    try:
        tree = ast.parse(_python(expression), mode="eval")
    except SyntaxError:
        raise QuireError(f"can't read the kit's {what} = {expression}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and not node.keywords:
            return float(FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args]))
        raise QuireError(f"can't read the kit's {what} = {expression}")

    try:
        return walk(tree)
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise QuireError(f"the kit's {what} = {expression}: {error}") from None


@dataclass(frozen=True)
class KitModel:
    """Capacitance parameters of the bin of one kit device that a W, L picks, in SI units."""

    device: str      # sky130_fd_pr__nfet_01v8
    bin: str         # nshort_model.40
    inner: str       # msky130_fd_pr__nfet_01v8, the MOS inside the kit's subcircuit
    source: Path     # the file that holds the bin
    toxe: float      # m
    epsrox: float
    cgso: float      # F/m
    cgdo: float
    cgbo: float
    cf: float
    cjs: float       # F/m2
    cjsws: float     # F/m
    cjswgs: float
    cjd: float
    cjswd: float
    cjswgd: float
    permod: int

    @property
    def cox(self):
        """F/m2"""
        return self.epsrox * EPS0 / self.toxe


class Kit:
    """The kit's MOS devices and global parameters of one section of its combined library."""

    def __init__(self, lib, section):
        self.lib = Path(lib)
        self.section = section
        self.expressions = {}     # global .param name -> expression
        self.subckts = {}         # device name -> (file, logical lines of its body)
        self.values = {}
        for line in spice.library_section(section, self.lib):
            keyword, rest = line.split(None, 1)
            if keyword.lower() == ".param":
                self.expressions.update(_assignments(rest))
            else:
                self._include(Path(rest))

    def _include(self, path):
        depth = 0
        name = None
        body = []
        for line in _logical(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                depth += 1
                if depth == 1 and len(words) > 1:
                    name, body = words[1].lower(), []
                continue
            if keyword == ".ends":
                depth -= 1
                if depth == 0 and name and netlists.MOS_MODEL.match(name):
                    self.subckts[name] = (Path(path), body)
                name = None
                continue
            if depth == 0 and keyword == ".param":
                self.expressions.update(_assignments(line[len(words[0]):]))
            elif depth == 1 and name:
                body.append(line)

    def parameter(self, name, trail=()):
        """A global parameter's value at this section."""
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in trail:
            raise QuireError(f"the kit's parameter {name} is defined in terms of itself")
        if name not in self.expressions:
            raise QuireError(f"the kit defines no parameter {name} in section {self.section} of {self.lib}")
        value = evaluate(self.expressions[name], lambda other: self.parameter(other, trail + (name,)),
                         f"parameter {name}")
        self.values[name] = value
        return value

    def model(self, device, w, l, nf=1):
        """The KitModel of device (sky130_fd_pr__nfet_01v8) for W and L in um."""
        device = device.lower()
        if device not in self.subckts:
            raise QuireError(f"the kit has no .subckt {device} in section {self.section} of {self.lib}")
        path, body = self.subckts[device]
        inner = next((line.split() for line in body if line[0].lower() == "m"), None)
        if inner is None or len(inner) < 6:
            raise QuireError(f"the kit's .subckt {device} holds no MOS line")
        base = inner[5].lower()
        width, length = w / nf * 1e-6, l * 1e-6
        chosen = []
        for line in body:
            words = line.split()
            if words[0].lower() != ".model" or len(words) < 3 or not words[1].lower().startswith(base + "."):
                continue
            raw = dict(_assignments(" ".join(words[3:])))
            bounds = []
            for key in ("lmin", "lmax", "wmin", "wmax"):
                if key not in raw:
                    raise QuireError(f"the kit's model {words[1]} has no {key}")
                bounds.append(evaluate(raw[key], self.parameter, f"{key} of {words[1]}"))
            lmin, lmax, wmin, wmax = bounds
            tolerance = 1e-9
            if lmin * (1 - tolerance) <= length < lmax * (1 - tolerance) \
                    and wmin * (1 - tolerance) <= width < wmax * (1 - tolerance):
                chosen.append((words[1].lower(), raw))
        if len(chosen) != 1:
            raise QuireError(f"the kit has {len(chosen)} bins of {base} for W/nf = {w / nf:g} um, L = {l:g} um")
        name, raw = chosen[0]
        values = {}
        for key in ("toxe", "epsrox", "cgso", "cgdo", "cgbo", "cf", "cjs", "cjsws", "cjswgs", "permod"):
            if key not in raw:
                raise QuireError(f"the kit's model {name} in {path} has no {key}")
            values[key] = evaluate(raw[key], self.parameter, f"{key} of {name}")
        for drain, source in (("cjd", "cjs"), ("cjswd", "cjsws"), ("cjswgd", "cjswgs")):
            values[drain] = evaluate(raw[drain], self.parameter, f"{drain} of {name}") if drain in raw \
                else values[source]
        if values["toxe"] <= 0:
            raise QuireError(f"the kit's model {name} has toxe = {values['toxe']}")
        values["permod"] = int(values["permod"])
        return KitModel(device, name, inner[0].lower(), path, **values)


@functools.lru_cache(maxsize=4)
def kit(lib=None, section="tt"):
    """The Kit of the combined library (quire.pdk.combined_lib()) at a section, read once."""
    return Kit(lib or pdk.combined_lib(), section)


# ---------------------------------------------------------------------------------------------
# The two routes

@dataclass(frozen=True)
class Part:
    """One terminal's share of a node's capacitance, in F."""

    device: str
    terminal: str    # g, d or s
    farad: float


def estimate(cell, node, models=None):
    """Hand estimate of node's capacitance in F: (total, parts), parts ending with the wiring."""
    models = models or kit()
    parts = []
    for device, here in on_node(cell, node):
        model = models.model(device.model, device.w, device.l, device.nf)
        w, l = device.w * 1e-6, device.l * 1e-6
        for terminal in here:
            if terminal == "g":
                farad = w * l * model.cox + (model.cgso + model.cgdo + 2 * model.cf) * w + model.cgbo * l
            else:
                drain = terminal == "d"
                area = (device.ad if drain else device.as_) * 1e-12
                perimeter = (device.pd if drain else device.ps) * 1e-6
                cj, cjsw, cjswg = (model.cjd, model.cjswd, model.cjswgd) if drain \
                    else (model.cjs, model.cjsws, model.cjswgs)
                side = perimeter - w if model.permod == 1 else perimeter
                overlap = (model.cgdo if drain else model.cgso) + model.cf
                farad = area * cj + max(side, 0.0) * cjsw + w * cjswg + overlap * w
            parts.append(Part(device.name, terminal, farad * device.m))
    parts.append(Part("wiring", "", wiring(cell, node)))
    return sum(part.farad for part in parts), tuple(parts)


def _inner(copy, device, models):
    """The ngspice name of the MOS inside a kit device of a copy of the cell."""
    model = models.model(device.model, device.w, device.l, device.nf)
    return f"m.{copy}.{device.name.lower()}.{model.inner}"


def _deck_node(copy, cell, node):
    """How the deck names a storage node of a copy: its port's deck node, else copy.net, where
    net is the node itself or, when the netlist has only pieces of it, its first piece."""
    for port in cell.ports:
        if port.lower() == node:
            return f"{copy}_{node}"
    nets = sorted({net.lower() for device in cell.mos for net in (device.d, device.g, device.s) if on(net, node)})
    return f"{copy}.{node if node in nets else nets[0]}"


def write_deck(folder, header_path, cell, netlist_text, vdd, models=None):
    """The deck of the extracted figure in folder; returns its path."""
    models = models or kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    closed = "".join(line for line in netlist_text.splitlines(keepends=True) if line.strip().lower() != ".end")
    (folder / f"{cell.name}.spice").write_text(closed)
    for port in cell.ports:
        if port.lower() not in PORT_NODES and port.lower() not in NODES:
            raise QuireError(f".subckt {cell.name} has a port that the balance deck can't drive: {port}")
    lines = [f"* storage-node capacitance of {cell.name} in hold: q = 1 in xq, qb = 1 in xqb",
             f".include {Path(header_path).resolve()}",
             f".include {(folder / f'{cell.name}.spice').resolve()}"]
    nodeset = []
    for node, copy in COPIES.items():
        nodes = " ".join(PORT_NODES.get(port.lower(), f"{copy}_{port.lower()}") for port in cell.ports)
        lines.append(f"{copy} {nodes} {cell.name}")
        for held in NODES:
            nodeset.append(f"v({_deck_node(copy, cell, held)})={vdd:g}" if held == node
                           else f"v({_deck_node(copy, cell, held)})=0")
    lines += [f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0", "Vwl wl 0 0", f"Vbl bl 0 {vdd:g}", f"Vblb blb 0 {vdd:g}",
              ".nodeset " + " ".join(nodeset), ".control", "op",
              "print " + " ".join(f"v({_deck_node(copy, cell, held)})" for copy in COPIES.values() for held in NODES)]
    for node, copy in COPIES.items():
        for device, _ in on_node(cell, node):
            name = _inner(copy, device, models)
            lines.append("print " + " ".join(f"@{name}[{quantity}]" for quantity in QUANTITIES))
    lines += ["quit", ".endc", ".end"]
    path = folder / "balance.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def printed(output):
    """{name: value} of ngspice's `print` lines of scalars, names lower case."""
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2).rstrip(","))
            except ValueError:
                continue
    return values


def device_parts(values, copy, cell, node, models=None):
    """The extracted figure of node in one copy from ngspice's printed values: (total, parts)."""
    models = models or kit()
    parts = []
    for device, here in on_node(cell, node):
        name = _inner(copy, device, models)
        found = {}
        for quantity in QUANTITIES:
            key = f"@{name}[{quantity}]"
            if key not in values or not math.isfinite(values[key]):
                raise QuireError(f"ngspice ended without {key}")
            found[quantity] = values[key]
        forward = found["vds"] >= 0
        for terminal in here:
            if terminal == "g":
                farad = found["cgg"] + found["cgdo"] + found["cgso"] + found["cgbo"]
            elif terminal == "d":
                farad = (found["cdd"] if forward else found["css"]) + found["capbd"] + found["cgdo"]
            else:
                farad = (found["css"] if forward else found["cdd"]) + found["capbs"] + found["cgso"]
            parts.append(Part(device.name, terminal, farad))
    parts.append(Part("wiring", "", wiring(cell, node)))
    return sum(part.farad for part in parts), tuple(parts)


def extracted(cell, netlist_text, folder, entry=None, models=None, timeout=pdk.TIMEOUT):
    """The extracted figure of q and qb in F, each while it holds 1: {node: (total, parts)}."""
    entry = entry or corner()
    models = models or kit(None, entry.process)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(entry))
    deck = write_deck(folder, header, cell, netlist_text, entry.vdd, models)
    output = spice.run_ngspice(deck, folder, timeout)
    values = printed(output)
    for node, copy in COPIES.items():
        for held in NODES:
            key = f"v({_deck_node(copy, cell, held)})"
            if key not in values:
                raise QuireError(f"ngspice ended without {key} in {folder}")
            want = entry.vdd if held == node else 0.0
            if abs(values[key] - want) > spice.HELD * entry.vdd:
                raise QuireError(f"copy {copy} did not hold {node} = 1: {key} = {values[key]:.3f} V in {folder}")
    try:
        return {node: device_parts(values, copy, cell, node, models) for node, copy in COPIES.items()}
    except QuireError as error:
        raise QuireError(f"{error} in {folder}") from None


def corner():
    """tt 1.8 V, the specification's tt_1v80 where it has one."""
    return spice.select([CORNER[0]], [CORNER[1]])[0]


# ---------------------------------------------------------------------------------------------
# The report

def agrees(extracted_farad, estimate_farad, factor=FACTOR):
    """True when extracted / estimate lies within 1/factor to factor."""
    if not (estimate_farad > 0 and extracted_farad > 0):
        return False
    ratio = extracted_farad / estimate_farad
    return 1 / factor <= ratio <= factor


@dataclass(frozen=True)
class Node:
    """One storage node's two figures, in F."""

    name: str
    extracted: float
    estimate: float
    extracted_parts: tuple = ()
    estimate_parts: tuple = ()

    @property
    def ratio(self):
        """extracted / estimate"""
        return self.extracted / self.estimate

    @property
    def agrees(self):
        return agrees(self.extracted, self.estimate)


@dataclass(frozen=True)
class Balance:
    cell: str
    corner: spice.Corner
    q: Node
    qb: Node

    @property
    def ratio(self):
        """C(q)/C(qb), of the extracted figures."""
        return self.q.extracted / self.qb.extracted

    @property
    def estimate_ratio(self):
        return self.q.estimate / self.qb.estimate

    @property
    def ok(self):
        return self.q.agrees and self.qb.agrees


def measure(netlist_text, folder=None, cell="cell6t", entry=None, source=None):
    """C(q), C(qb) and their ratio for a cell's extracted netlist, by both routes: a Balance.

    The ngspice run goes into folder (default build/balance/CELL). Refuses with QuireError a
    netlist without parasitics on q or qb, one without q or qb, one whose device lines don't parse,
    a kit parameter that is missing, and an ngspice run that ends without the figures. source
    names the netlist in those messages."""
    entry = entry or corner()
    check_extracted(netlist_text, cell, source)
    parsed = read_cell(netlist_text, cell)
    check_nodes(parsed)
    models = kit(None, entry.process)
    figures = {node: estimate(parsed, node, models) for node in NODES}
    folder = Path(folder) if folder else pdk.BUILD / "balance" / parsed.name
    simulated = extracted(parsed, netlist_text, folder, entry, models)
    nodes = {node: Node(node, simulated[node][0], figures[node][0], simulated[node][1], figures[node][1])
             for node in NODES}
    return Balance(parsed.name, entry, nodes["q"], nodes["qb"])


def print_balance(balance, console=None):
    """The small table of `quire snm`: q and qb, extracted, hand estimate, their ratio."""
    from rich.console import Console
    from rich.table import Table

    console = console or Console(width=max(110, Console().width))
    table = Table(title=f"Storage-node capacitance (extracted, {balance.corner.process} {balance.corner.vdd:g} V)",
                  caption=f"node holding 1; ratio passes from 1/{FACTOR:g} to {FACTOR:g}")
    table.add_column("node")
    table.add_column("extracted fF", justify="right")
    table.add_column("hand estimate fF", justify="right")
    table.add_column("ratio to estimate", justify="right")
    for node in (balance.q, balance.qb):
        ratio = f"{node.ratio:.3f}" if node.agrees else f"[bold red]{node.ratio:.3f} fails[/bold red]"
        table.add_row(node.name, f"{node.extracted * 1e15:.3f}", f"{node.estimate * 1e15:.3f}", ratio)
    console.print(table)
    console.print(f"C(q)/C(qb) = {balance.ratio:.3f}")
    if not balance.ok:
        console.print(f"[bold red]balance: the hand estimate and the extracted figure differ by more than a factor "
                      f"of {FACTOR:g}[/bold red]")


def report(netlist_text, folder=None, cell="cell6t", source=None):
    """Measure and print; returns 0 when both nodes agree within FACTOR, else 1."""
    balance = measure(netlist_text, folder, cell, source=source)
    print_balance(balance)
    if not balance.ok:
        print(f"quire: balance of {balance.cell}: a node's extracted figure is not within a factor of "
              f"{FACTOR:g} of its hand estimate", file=sys.stderr)
        return 1
    return 0
