"""Device roles of a bit cell, found by connection, and its cell and pull-up ratios."""

import re
from dataclasses import dataclass, replace

from quire.pdk import QuireError

# A port that reaches no MOS terminal at all (Magic's substrate port, for one) is a rail by
# its name alone; every other port takes its role from its connections.
SUPPLIES = ("vdd", "vpwr", "vpb")
GROUNDS = ("vss", "vgnd", "vnb", "vsubs")
PIECE = re.compile(r"^(.+)__\d+$")

# Roles of a port, in the order a bench drives them
PORT_ROLES = ("supply", "ground", "pbody", "nbody", "word_line", "parked_word_line", "bitline", "bitline_bar",
              "parked_bitline", "read_word_line", "read_bitline", "storage")


@dataclass(frozen=True)
class Role:
    """One role on one storage node: parallel devices merged into their summed width.

    The read stack uses the same record, with the middle net as its node.
    """

    role: str      # pd, pg, pu, rd (read driver) or ra (read access)
    node: str      # storage net, or the read stack's middle net
    other: str     # the rail or bitline at the far end
    gate: str
    w: float       # um
    l: float       # um
    devices: tuple

    @property
    def strength(self):
        return self.w / self.l


@dataclass(frozen=True)
class ReadPort:
    """The 8T read stack: the driver from ground to the middle net with its gate on a storage
    node, in series with the access device from the middle net to the read bitline."""

    driver: Role
    access: Role

    @property
    def middle(self):
        return self.driver.node

    @property
    def bitline(self):
        return self.access.other

    @property
    def word_line(self):
        return self.access.gate


@dataclass(frozen=True)
class Roles:
    nodes: tuple   # the two storage nets, the one on the first bitline in port order first
    pd: tuple
    pg: tuple
    pu: tuple
    supply: str = "vdd"
    ground: str = "vss"
    word_line: str = ""
    word_lines: tuple = ()
    read: ReadPort = None
    loads: tuple = ()    # devices with drain and source on one net
    tied: tuple = ()     # (device, rail) of devices with their gate on a rail
    parked: tuple = ()   # (device, word line) of devices on a word line that is held low
    ports: tuple = ()    # (port, role) in port order

    def on(self, role, node):
        return next(entry for entry in getattr(self, role) if entry.node == node)

    @property
    def cell_ratio(self):
        """PD W/L over PG W/L of the weaker side, which reads first."""
        return min(self.on("pd", node).strength / self.on("pg", node).strength for node in self.nodes)

    @property
    def pullup_ratio(self):
        """PU W/L over PG W/L of the stronger side, which writes last."""
        return max(self.on("pu", node).strength / self.on("pg", node).strength for node in self.nodes)

    def port_role(self, port):
        return dict((name.lower(), role) for name, role in self.ports)[port.lower()]


def _net(name):
    return name.lower()


def _ends(device):
    return {device.d, device.s}


def _width(device):
    if device.w is None or device.l is None:
        raise QuireError(f"device {device.name} has no plain W and L")
    return device.w * device.m


def merged(devices, joined=None):
    """The devices with every net in lower case and each extracted piece on its net: a net
    that resistors join (joined, from quire.netlist.joined_nets), or one named NET__N when
    NET is a net of the devices too."""
    joined = joined or {}
    names = {_net(net) for device in devices for net in (device.d, device.g, device.s, device.b)}

    def whole(net):
        net = _net(net)
        net = joined.get(net, net)
        piece = PIECE.match(net)
        if piece and piece.group(1) in names:
            net = joined.get(piece.group(1), piece.group(1))
        return net

    return [replace(device, d=whole(device.d), g=whole(device.g), s=whole(device.s), b=whole(device.b))
            for device in devices]


def _inverters(devices):
    """(input, output, ground, supply) of every nfet and pfet that share a gate and an end."""
    found = set()
    for nfet in devices:
        if nfet.kind != "n":
            continue
        for pfet in devices:
            if pfet.kind != "p" or pfet.g != nfet.g:
                continue
            for output in _ends(nfet) & _ends(pfet):
                low, high = _ends(nfet) - {output}, _ends(pfet) - {output}
                if len(low) == 1 and len(high) == 1 and output != nfet.g and low != high:
                    found.add((nfet.g, output, low.pop(), high.pop()))
    return found


def _pairs(devices):
    """((a, b), ground, supply) of each cross-coupled pair of inverters."""
    inverters = _inverters(devices)
    return {(tuple(sorted((a, b))), ground, supply) for a, b, ground, supply in inverters
            if a != b and (b, a, ground, supply) in inverters}


def _no_pair(pairs):
    found = ", ".join(sorted("/".join(pair) for pair, _, _ in pairs)) or "none"
    return QuireError(f"expected one cross-coupled pair of inverters, found {found}")


def storage_nodes(devices, supply, ground):
    """The two nets that are each the input of one inverter and the output of the other,
    the inverters on the named rails."""
    devices = merged(devices)
    pairs = {entry for entry in _pairs(devices) if entry[1:] == (_net(ground), _net(supply))}
    if len(pairs) != 1:
        raise _no_pair(pairs)
    return pairs.pop()[0]


def latch(devices):
    """(storage nets, ground, supply) of the one cross-coupled pair of inverters among
    devices, whose nets must already be merged."""
    pairs = _pairs(devices)
    if len(pairs) != 1:
        raise _no_pair(pairs)
    return pairs.pop()


def _role(role, node, other, gate, members):
    lengths = {member.l for member in members}
    if len(lengths) != 1:
        raise QuireError(f"parallel {role} devices on {node} differ in length: "
                         + ", ".join(f"{member.name} l={member.l}" for member in members))
    return Role(role, node, other, gate, round(sum(_width(member) for member in members), 6), lengths.pop(),
                tuple(member.name for member in members))


def _grouped(devices, key):
    groups = {}
    for device in devices:
        groups.setdefault(key(device), []).append(device)
    return groups


def read_stacks(devices, nodes, ground, supply):
    """Every series pair of a driver (gate on a storage node, from ground to a middle net)
    and an access device (from that middle net to a port net, gate on another net)."""
    rails, storage = {ground, supply}, set(nodes)
    drivers = _grouped([device for device in devices if device.kind == "n" and device.g in storage
                        and ground in _ends(device) and not _ends(device) & storage],
                       lambda device: (device.g, (_ends(device) - {ground}).pop()))
    stacks = []
    for (gate, middle), members in sorted(drivers.items()):
        access = _grouped([device for device in devices if device.kind == "n" and middle in _ends(device)
                           and device not in members and not (_ends(device) | {device.g}) & (storage | rails)],
                          lambda device: ((_ends(device) - {middle}).pop(), device.g))
        for (bitline, word_line), chain in sorted(access.items()):
            stacks.append(ReadPort(_role("rd", middle, ground, gate, members),
                                   _role("ra", middle, bitline, word_line, chain)))
    return stacks


def _describe(stack):
    return (f"{' '.join(stack.driver.devices)} from {stack.driver.other} to {stack.middle}, "
            f"{' '.join(stack.access.devices)} to {stack.bitline} on {stack.word_line}")


def find(devices, ports=None, word_line=None, read_port=None, joined=None):
    """Roles of a bit cell's MOS devices (quire.netlist.devices), by their connections.

    The storage nodes are the cross-coupled pair, and its inverters name the rails. PD joins
    a storage node to ground and PU one to the supply, each with its gate on the other node.
    PG joins a storage node to a bitline with its gate on the word line under test (word_line,
    by default the first in port order); source and drain count either way round. The read
    stack of an 8T takes no other role. A device with drain and source on one net is a load
    capacitor, one with its gate on a rail is tied, and one on another word line is parked;
    none of them takes a role. Each role must be found exactly twice, one on each node.
    read_port is True for an 8T, False for a 6T, and None to take the cell as it comes.
    With ports, each port gets its role, and a port without one is an error.
    """
    devices = merged(devices, joined)
    loads = tuple(device.name for device in devices if device.d == device.s)
    active = [device for device in devices if device.d != device.s]
    nodes, ground, supply = latch(active)
    rails, storage = {ground, supply}, set(nodes)
    tied = tuple((device.name, device.g) for device in active if device.g in rails)
    active = [device for device in active if device.g not in rails]

    # read stack
    stacks = read_stacks(active, nodes, ground, supply)
    if len(stacks) > 1:
        raise QuireError("expected one read port, found " + "; ".join(_describe(stack) for stack in stacks))
    read = stacks[0] if stacks else None
    if read_port and read is None:
        raise QuireError(f"no read port: expected an nfet from {ground} to a middle net with its gate on "
                         f"{' or '.join(nodes)}, in series with an nfet from that net to the read bitline")
    if read_port is False and read is not None:
        raise QuireError(f"a read port in a 6T cell: {_describe(read)}")
    gated = active
    if read is not None:
        stack_nets = {read.middle, read.bitline}
        stack_devices = set(read.driver.devices + read.access.devices)
        gated = [device for device in active if device.name not in stack_devices]
        active = [device for device in gated if not (_ends(device) | {device.g}) & stack_nets]

    # word lines and pass gates
    order = {_net(port): index for index, port in enumerate(ports or ())}
    spelled = {_net(port): port for port in ports or ()}

    def first(net):
        return order.get(net, len(order)), net

    def passes(device):
        touched = _ends(device) & storage
        return (device.kind == "n" and len(touched) == 1 and device.g not in storage
                and not (_ends(device) - touched) & (rails | storage))

    word_lines = sorted({device.g for device in active if passes(device)}, key=first)
    if not word_lines:
        raise QuireError(f"no pass gate: no nfet joins {' or '.join(nodes)} to a bitline")
    if word_line is None:
        word_line = word_lines[0]
    elif _net(word_line) not in word_lines:
        raise QuireError(f"no word line {word_line} in the cell (word lines: "
                         f"{' '.join(spelled.get(line, line) for line in word_lines)})")
    word_line = _net(word_line)
    for device in gated:
        if device.g == word_line and (device not in active or not passes(device)):
            raise QuireError(f"device {device.name} has its gate on word line {spelled.get(word_line, word_line)} "
                             f"but is not a pass gate from {' or '.join(nodes)} to a bitline")
    parked = tuple((device.name, device.g) for device in active if device.g in word_lines and device.g != word_line)
    parked_bitlines = {(_ends(device) - storage).pop() for device in active
                       if device.g in word_lines and device.g != word_line and passes(device)}
    groups = _grouped([device for device in active if device.g == word_line],
                      lambda device: ("pg", (_ends(device) & storage).pop(), (_ends(device) - storage).pop(), device.g))

    # pull-downs and pull-ups
    for device in active:
        if device.g in word_lines:
            continue
        touched = _ends(device) & storage
        if not touched:
            continue
        if len(touched) == 2:
            raise QuireError(f"device {device.name} joins {' and '.join(nodes)}")
        node = touched.pop()
        other = (_ends(device) - {node}).pop()
        partner = (storage - {node}).pop()
        if device.kind == "n" and other == ground and device.g == partner:
            role = "pd"
        elif device.kind == "p" and other == supply and device.g == partner:
            role = "pu"
        else:
            raise QuireError(f"device {device.name} joins storage node {node} to {other} and fits no role")
        groups.setdefault((role, node, other, device.g), []).append(device)

    found = {"pd": [], "pg": [], "pu": []}
    for (role, node, other, gate), members in sorted(groups.items()):
        found[role].append(_role(role, node, other, gate, members))
    bitline = {entry.node: entry.other for entry in found["pg"]}
    nodes = tuple(sorted(nodes, key=lambda node: (node not in bitline, first(bitline.get(node, node)))))
    for role, entries in found.items():
        if len(entries) != 2 or {entry.node for entry in entries} != storage:
            names = ", ".join(f"{entry.node} ({' '.join(entry.devices)})" for entry in entries) or "none"
            raise QuireError(f"expected one {role.upper()} on each of {' and '.join(nodes)}, found {names}")
    cell = Roles(nodes=nodes, pd=tuple(found["pd"]), pg=tuple(found["pg"]), pu=tuple(found["pu"]),
                 supply=supply, ground=ground, word_line=word_line, word_lines=tuple(word_lines), read=read,
                 loads=loads, tied=tied, parked=parked)
    if ports is None:
        return cell
    nets = {
        supply: "supply", ground: "ground", word_line: "word_line",
        bitline[nodes[0]]: "bitline", bitline[nodes[1]]: "bitline_bar", nodes[0]: "storage", nodes[1]: "storage"}
    nets.update({line: "parked_word_line" for line in word_lines if line != word_line})
    nets.update({line: "parked_bitline" for line in parked_bitlines if line not in nets})
    if read is not None:
        nets.update({read.word_line: "read_word_line", read.bitline: "read_bitline"})
    return replace(cell, ports=tuple((port, _port_role(port, nets, devices, joined)) for port in ports))


def _port_role(port, nets, devices, joined):
    net = _net(port)
    net = (joined or {}).get(net, net)
    if net in nets:
        return nets[net]
    bodies = {device.kind for device in devices if device.b == net}
    touched = any(net in (device.d, device.g, device.s) for device in devices)
    if not touched and bodies == {"n"}:
        return "nbody"
    if not touched and bodies == {"p"}:
        return "pbody"
    if not touched and not bodies and net in GROUNDS:
        return "nbody"
    if not touched and not bodies and net in SUPPLIES:
        return "pbody"
    raise QuireError(f"port {port} has no role in the cell (not a rail, word line, bitline or body)")
