"""Reading and editing the SPICE netlists of quire's cells, from xschem or from Magic."""

import re
from dataclasses import dataclass

from quire.pdk import QuireError

# Every MOS device of the kit, the special SRAM devices (special_nfet_latch ...) included
MOS_MODEL = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_", re.IGNORECASE)
FET_NAME = re.compile(r"[np]fet|[np]mos", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# A token may hold quoted or braced parts with spaces: ad='int((nf+1)/2) * W/nf * 0.29'
TOKEN = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{])+""")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    """A MOS device of a netlist; w and l in um (None when not a plain number)."""

    name: str
    kind: str      # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    m: float
    model: str


@dataclass
class _Line:
    """A logical line: its tokens as (physical line index, start, end, text)."""

    tokens: list
    first: int
    last: int


def _physical_tokens(line, continuation):
    start = 0
    if continuation:
        start = line.index("+") + 1
    tokens = []
    for match in TOKEN.finditer(line[start:]):
        text = match.group()
        if text.startswith(";") or text.startswith("$"):
            break
        tokens.append((start + match.start(), start + match.end(), text))
    return tokens


def _logical_lines(lines):
    """Join '+' continuations (skipping comments and blank lines between them)."""
    logical = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not logical:
                raise QuireError(f"netlist line {index + 1}: a continuation with nothing to continue")
            current = logical[-1]
            current.tokens += [(index, *token) for token in _physical_tokens(line, True)]
            current.last = index
            continue
        logical.append(_Line([(index, *token) for token in _physical_tokens(line, False)], index, index))
    return [line for line in logical if line.tokens]


def _subckt(logical, subckt):
    """(header, body) of the first .subckt, or of the one named subckt."""
    header = None
    body = []
    for line in logical:
        word = line.tokens[0][3].lower()
        if header is None:
            if word == ".subckt" and len(line.tokens) > 1:
                if subckt is None or line.tokens[1][3].lower() == subckt.lower():
                    header = line
            continue
        if word == ".ends":
            return header, body
        if word == ".subckt":
            raise QuireError(f"nested .subckt inside {header.tokens[1][3]}")
        body.append(line)
    if header is None:
        raise QuireError("no .subckt" + (f" {subckt}" if subckt else "") + " in the netlist")
    raise QuireError(f".subckt {header.tokens[1][3]} has no .ends")


def _ports(header):
    """Port tokens of a .subckt header (those before any parameter)."""
    ports = []
    for token in header.tokens[2:]:
        text = token[3]
        if "=" in text or text.lower().startswith("params:"):
            break
        ports.append(token)
    return ports


def _mos(line):
    """(kind, nodes as tokens, model, parameter tokens) of a MOS line, else None."""
    tokens = line.tokens
    letter = tokens[0][3][0].lower()
    if letter == "m":
        if len(tokens) < 6:
            raise QuireError(f"MOS device {tokens[0][3]} has fewer than four terminals and a model")
        model = tokens[5][3]
        kind = _kind(model)
        return kind, tokens[1:5], model, tokens[6:]
    if letter == "x":
        names = [token for token in tokens[1:] if "=" not in token[3]]
        if not names:
            return None
        model = names[-1][3]
        nodes = names[:-1]
        match = MOS_MODEL.match(model)
        if match:
            kind = match.group(1).lower()
        elif len(nodes) == 4 and FET_NAME.search(model):
            # a four-terminal subcircuit named like a fet outside the kit: a MOS device, so
            # that its cell is opened and simulated and ngspice names the unknown model
            kind = _kind(model)
        else:
            return None
        if len(nodes) != 4:
            raise QuireError(f"MOS device {tokens[0][3]} has {len(nodes)} terminals, expected d g s b")
        params = tokens[1 + len(names):]
        return kind, nodes, model, params
    return None


def _kind(model):
    match = MOS_MODEL.match(model)
    if match:
        return match.group(1).lower()
    lower = model.lower()
    if "pfet" in lower or "pmos" in lower:
        return "p"
    if "nfet" in lower or "nmos" in lower:
        return "n"
    raise QuireError(f"can't tell whether model {model} is an nfet or a pfet")


def _value(text):
    """A SPICE number with its suffix, or None for an expression."""
    match = NUMBER.match(text.strip("'\""))
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def _um(text):
    """A width or length in um: bare numbers (and Magic's 840000u under scale=1e-6) are
    already um; a value below 1e-3 was given in metres (0.84u)."""
    value = _value(text)
    if value is None:
        return None
    return round(value * 1e6 if abs(value) < 1e-3 else value, 6)


def devices(text, subckt=None):
    """The MOS devices of the first (or the named) .subckt, or of the whole text if it
    holds no .subckt."""
    logical = _logical_lines(text.splitlines())
    if any(line.tokens[0][3].lower() == ".subckt" for line in logical):
        _, body = _subckt(logical, subckt)
    else:
        body = logical
    found = []
    for line in body:
        mos = _mos(line)
        if mos is None:
            continue
        kind, nodes, model, params = mos
        values = {}
        for token in params:
            key, _, value = token[3].partition("=")
            values[key.lower()] = value
        nf = _value(values.get("nf", "1"))
        mult = _value(values.get("m", values.get("mult", "1")))
        found.append(Device(
            name=line.tokens[0][3], kind=kind,
            d=nodes[0][3], g=nodes[1][3], s=nodes[2][3], b=nodes[3][3],
            w=_um(values["w"]) if "w" in values else None,
            l=_um(values["l"]) if "l" in values else None,
            nf=int(nf) if nf else 1, m=mult if mult else 1.0, model=model))
    return found


def is_piece(name, net):
    """True for net itself or one of its extracted pieces (NET__1, ...), any case."""
    lower, target = name.lower(), net.lower()
    return lower == target or lower.startswith(target + "__")


def open_loop(text, net, subckt=None, pieces=()):
    """Open the storage loop at net: move every MOS gate on net (or on one of its extracted
    pieces, net__N or a net named in pieces) to the new net {net}_gate, and add net (unless
    it is a port) and {net}_gate to the .subckt's ports.  Drains, sources, bodies,
    capacitors and resistors stay on net.  Works on the first .subckt, or on the one named
    subckt."""
    others = {piece.lower() for piece in pieces}
    lines = text.splitlines(keepends=True)
    logical = _logical_lines(lines)
    header, body = _subckt(logical, subckt)
    cell = header.tokens[1][3]
    ports = _ports(header)

    spelling = None
    gate_name = None
    for token in ports:
        if token[3].lower() == net.lower():
            spelling = token[3]
    gates = []
    for line in body:
        if line.tokens[0][3].startswith("."):
            continue
        for token in line.tokens[1:]:
            if token[3].lower() == net.lower() and spelling is None:
                spelling = token[3]
            if token[3].lower() == f"{net}_gate".lower():
                gate_name = token[3]
        mos = _mos(line)
        if mos is not None and (is_piece(mos[1][1][3], net) or mos[1][1][3].lower() in others):
            gates.append(mos[1][1])
    if any(token[3].lower() == f"{net}_gate".lower() for token in ports):
        gate_name = f"{net}_gate"
    if spelling is None:
        raise QuireError(f"net {net} is not in .subckt {cell}")
    if gate_name is not None:
        raise QuireError(f".subckt {cell} already has a net {gate_name}")
    if not gates:
        raise QuireError(f"net {net} reaches no MOS gate in .subckt {cell}")

    new_gate = f"{spelling}_gate"
    edits = [(index, start, end, new_gate) for index, start, end, _ in gates]
    added = ([] if any(token[3].lower() == net.lower() for token in ports) else [spelling]) + [new_gate]
    anchor = ports[-1] if ports else header.tokens[1]
    edits.append((anchor[0], anchor[2], anchor[2], " " + " ".join(added)))
    for index, start, end, replacement in sorted(edits, key=lambda edit: (edit[0], -edit[1])):
        line = lines[index]
        lines[index] = line[:start] + replacement + line[end:]
    return "".join(lines)


def subckt_ports(text, subckt=None):
    """The port names of the first (or the named) .subckt."""
    header, _ = _subckt(_logical_lines(text.splitlines()), subckt)
    return [token[3] for token in _ports(header)]


def subckt_name(text, cell):
    """The spelling of .subckt cell in text, or of its only .subckt when none is named cell."""
    names = [line.tokens[1][3] for line in _logical_lines(text.splitlines())
             if line.tokens[0][3].lower() == ".subckt" and len(line.tokens) > 1]
    for name in names:
        if name.lower() == cell.lower():
            return name
    if len(names) == 1:
        return names[0]
    raise QuireError(f"the netlist has no .subckt {cell}" if names else "the netlist has no .subckt")


def rename_subckt(text, old, new):
    """Rename .subckt old (its header and its .ends) to new."""
    lines = text.splitlines(keepends=True)
    header, _ = _subckt(_logical_lines(lines), old)
    index, start, end, _ = header.tokens[1]
    lines[index] = lines[index][:start] + new + lines[index][end:]
    inside = False
    for number, line in enumerate(lines):
        words = line.split()
        if number == index:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            lines[number] = re.sub(r"^(\s*\.ends)\b.*", lambda match: f"{match.group(1)} {new}", line.rstrip("\n"),
                                   flags=re.IGNORECASE) + "\n"
            break
    return "".join(lines)


def number(text):
    """A plain SPICE number with its suffix (0.123f, 840000u), or None for anything else."""
    return _value(text)


def body_words(text, subckt=None):
    """The words of each logical line in the body of the first (or the named) .subckt, '+'
    continuations joined and comments left out."""
    _, body = _subckt(_logical_lines(text.splitlines()), subckt)
    return [[token[3] for token in line.tokens] for line in body]


def expose(text, nets, subckt=None):
    """Add each of nets that is not a port already to the ports of the first (or the named)
    .subckt, so that a bench can observe and .nodeset it from outside."""
    lines = text.splitlines(keepends=True)
    header, _ = _subckt(_logical_lines(lines), subckt)
    ports = _ports(header)
    known = {token[3].lower() for token in ports}
    added = [net for net in nets if net.lower() not in known]
    if not added:
        return text
    anchor = ports[-1] if ports else header.tokens[1]
    index, _, end, _ = anchor
    lines[index] = lines[index][:end] + " " + " ".join(added) + lines[index][end:]
    return "".join(lines)


def joined_nets(text, subckt=None):
    """{net: name of its group} for nets that resistors of the first (or the named) .subckt
    join, in lower case.  Each group is named by its shortest member, so that an extracted
    piece q__1 joins q."""
    _, body = _subckt(_logical_lines(text.splitlines()), subckt)
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for line in body:
        words = [token[3] for token in line.tokens]
        if words[0][0].lower() != "r" or len(words) < 3:
            continue
        one, two = root(words[1].lower()), root(words[2].lower())
        if one != two:
            parent[max(one, two, key=lambda name: (len(name), name))] = min(one, two, key=lambda name: (len(name), name))
    return {net: root(net) for net in parent}
