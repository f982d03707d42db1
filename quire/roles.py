"""Device roles of a bit cell, found by connection, and its cell and pull-up ratios."""

from dataclasses import dataclass

from quire.pdk import QuireError

SUPPLIES = ("vdd", "vpwr", "vpb")
GROUNDS = ("vss", "vgnd", "vnb", "vsubs")


@dataclass(frozen=True)
class Role:
    """One role on one storage node: parallel devices merged into their summed width."""

    role: str      # pd, pg or pu
    node: str      # storage net
    other: str     # the rail or bitline at the far end
    gate: str
    w: float       # um
    l: float       # um
    devices: tuple

    @property
    def strength(self):
        return self.w / self.l


@dataclass(frozen=True)
class Roles:
    nodes: tuple   # the two storage nets
    pd: tuple
    pg: tuple
    pu: tuple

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


def _net(name):
    return name.lower()


def _ends(device):
    return {_net(device.d), _net(device.s)}


def _width(device):
    if device.w is None or device.l is None:
        raise QuireError(f"device {device.name} has no plain W and L")
    return device.w * device.m


def storage_nodes(devices, supply, ground):
    """The two nets that are each the input of one inverter and the output of the other."""
    inverters = set()
    for nfet in devices:
        if nfet.kind != "n" or _ends(nfet) == {ground} or ground not in _ends(nfet):
            continue
        output = (_ends(nfet) - {ground}).pop()
        for pfet in devices:
            if pfet.kind == "p" and _net(pfet.g) == _net(nfet.g) and _ends(pfet) == {output, supply}:
                inverters.add((_net(nfet.g), output))
    pairs = {tuple(sorted((a, b))) for a, b in inverters if (b, a) in inverters and a != b}
    if len(pairs) != 1:
        found = ", ".join("/".join(pair) for pair in sorted(pairs)) or "none"
        raise QuireError(f"expected one cross-coupled pair of inverters, found {found}")
    return pairs.pop()


def find(devices, supply="vdd", ground="vss"):
    """Roles of a bit cell's MOS devices (quire.netlist.devices), by their connections.

    PD joins a storage node to ground, PU a storage node to the supply, and PG a storage
    node to a bitline with its gate on a word line. Source and drain count either way round.
    A device with drain and source on one net is a load capacitor and one with its gate on
    a rail is off; neither takes a role. Each role must be found exactly twice.
    """
    supply, ground = _net(supply), _net(ground)
    rails = {supply, ground} | set(SUPPLIES) | set(GROUNDS)
    active = [device for device in devices
              if _net(device.d) != _net(device.s) and _net(device.g) not in rails]
    nodes = storage_nodes(active, supply, ground)
    groups = {}
    for device in active:
        ends = _ends(device)
        touched = [node for node in nodes if node in ends]
        if len(touched) != 1:
            continue
        node = touched[0]
        other = (ends - {node}).pop()
        if device.kind == "n" and other == ground:
            role = "pd"
        elif device.kind == "p" and other == supply:
            role = "pu"
        elif device.kind == "n" and other not in rails and other not in nodes:
            role = "pg"
        else:
            continue
        key = (role, node, other, _net(device.g))
        groups.setdefault(key, []).append(device)
    found = {"pd": [], "pg": [], "pu": []}
    for (role, node, other, gate), members in sorted(groups.items()):
        lengths = {member.l for member in members}
        if len(lengths) != 1:
            raise QuireError(f"parallel {role} devices on {node} differ in length: "
                             + ", ".join(f"{member.name} l={member.l}" for member in members))
        found[role].append(Role(role, node, other, gate, round(sum(_width(member) for member in members), 6),
                                lengths.pop(), tuple(member.name for member in members)))
    for role, entries in found.items():
        if len(entries) != 2 or {entry.node for entry in entries} != set(nodes):
            names = ", ".join(f"{entry.node} ({' '.join(entry.devices)})" for entry in entries) or "none"
            raise QuireError(f"expected one {role.upper()} on each of {' and '.join(nodes)}, found {names}")
    return Roles(nodes=nodes, pd=tuple(found["pd"]), pg=tuple(found["pg"]), pu=tuple(found["pu"]))
