"""quire.netlist: opening the storage loop and reading devices."""

from pathlib import Path

import pytest

from quire import netlist
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
XSCHEM = (CASES / "cell6t_schematic.spice").read_text()
MAGIC = (CASES / "cell6t_magic.spice").read_text()


def gates(text):
    return {device.name: device.g for device in netlist.devices(text)}


def test_open_loop_xschem_style():
    opened = netlist.open_loop(netlist.open_loop(XSCHEM, "q"), "qb")
    assert netlist.subckt_ports(opened) == ["BL", "BLB", "WL", "VDD", "VSS", "q", "q_gate", "qb", "qb_gate"]
    assert gates(opened) == {"XPU_L": "qb_gate", "XPD_L": "qb_gate", "XPU_R": "q_gate", "XPD_R": "q_gate",
                             "XPG_L": "WL", "XPG_R": "WL"}
    drains = {device.name: (device.d, device.s) for device in netlist.devices(opened)}
    assert drains["XPD_L"] == ("q", "VSS") and drains["XPG_R"] == ("BLB", "qb")
    # quoted parameter expressions survive untouched
    assert opened.count("ad='int((nf+1)/2) * W/nf * 0.29'") == 6


def test_open_loop_magic_style():
    opened = netlist.open_loop(MAGIC, "q")
    # case-insensitive match, original spelling kept; the resistor piece Q__1 is a gate too
    assert netlist.subckt_ports(opened) == ["VDD", "VSS", "WL", "BL", "BLB", "Q", "Q_gate"]
    assert gates(opened) == {"X0": "QB", "X1": "Q_gate", "X2": "QB", "X3": "Q_gate", "X4": "WL", "X5": "WL"}
    for line in ("R0 Q Q__1 1.2", "C0 Q VSS 0.123f", "C2 Q QB 0.05f", "C3 WL Q 0.02f"):
        assert line in opened
    opened = netlist.open_loop(opened, "QB")
    assert gates(opened)["X2"] == "QB_gate"  # a gate on a continuation line
    assert "X2 Q\n+ QB_gate VDD VDD" in opened


def test_open_loop_keeps_an_existing_port_and_m_elements():
    text = ".subckt inv a q VDD VSS\nM1 q a VSS VSS nmos w=1u l=0.15u\nM2 q a VDD VDD pmos w=2u l=0.15u\n.ends\n"
    opened = netlist.open_loop(text, "A")
    assert netlist.subckt_ports(opened) == ["a", "q", "VDD", "VSS", "a_gate"]
    assert [device.g for device in netlist.devices(opened)] == ["a_gate", "a_gate"]
    assert [device.kind for device in netlist.devices(opened)] == ["n", "p"]


@pytest.mark.parametrize("net, message", [("qx", "not in"), ("BL", "reaches no MOS gate"),
                                          ("VDD", "reaches no MOS gate")])
def test_open_loop_refuses(net, message):
    with pytest.raises(QuireError, match=message):
        netlist.open_loop(XSCHEM, net)


def test_open_loop_refuses_twice_and_no_subckt():
    with pytest.raises(QuireError, match="already has"):
        netlist.open_loop(netlist.open_loop(XSCHEM, "q"), "q")
    with pytest.raises(QuireError, match="no .subckt"):
        netlist.open_loop("M1 q a 0 0 nmos w=1 l=1\n", "q")


def test_devices_sizes_in_um():
    sizes = {device.name: (device.kind, device.w, device.l) for device in netlist.devices(MAGIC)}
    assert sizes["X0"] == ("n", 0.84, 0.15)        # bare um
    assert sizes["X1"] == ("n", 0.84, 0.15)        # Magic's 840000u under scale=1e-6
    assert sizes["X2"] == ("p", 0.42, 0.15)        # parameters on a continuation line
    text = ".subckt c a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=0.84u L=0.15u NF=2\n.ends\n"
    (device,) = netlist.devices(text)
    assert (device.w, device.l, device.nf) == (0.84, 0.15, 2)
    assert len(netlist.devices(XSCHEM)) == 6


def test_special_and_threshold_devices_of_the_kit_are_mos():
    text = (CASES / "cell6t_special_split.spice").read_text()
    kinds = {device.name: (device.kind, device.model.split("__")[1]) for device in netlist.devices(text)}
    assert kinds["XPD_L1"] == ("n", "special_nfet_latch") and kinds["XPU_L"] == ("p", "special_pfet_latch")
    assert kinds["XPG_L"] == ("n", "special_nfet_pass")
    text = ".subckt c a b\nX1 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\nX2 a b 1 1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n"
    assert [device.kind for device in netlist.devices(text)] == ["n", "p"]


def test_joined_nets_and_opening_at_a_piece():
    text = (CASES / "cell8t_magic.spice").read_text()
    assert netlist.joined_nets(text) == {"qb": "qb", "qb__1": "qb"}
    renamed = text.replace("qb__1", "n44")  # a piece that is not named after its net
    opened = netlist.open_loop(renamed, "qb", pieces=["n44"])
    assert gates(opened)["X6"] == "qb_gate"


def test_expose_adds_only_nets_that_are_not_ports():
    exposed = netlist.expose(XSCHEM, ["q", "BL", "qb"])
    assert netlist.subckt_ports(exposed) == ["BL", "BLB", "WL", "VDD", "VSS", "q", "qb"]
    assert netlist.expose(XSCHEM, ["bl"]) == XSCHEM
