"""quire.roles: roles by connection, and the cell and pull-up ratios."""

import tomllib
from pathlib import Path

import pytest

from quire import netlist, pdk, roles
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"

CELL = """.subckt cell6t BL BLB WL VDD VSS
XPU_L q qb VDD VDD sky130_fd_pr__pfet_01v8 w={pu_l} l=0.15
XPD_L q qb VSS VSS sky130_fd_pr__nfet_01v8 w={pd_l} l=0.15
XPU_R qb q VDD VDD sky130_fd_pr__pfet_01v8 w={pu_r} l=0.15
XPD_R qb q VSS VSS sky130_fd_pr__nfet_01v8 w={pd_r} l=0.15
XPG_L q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG_R qb WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cell6t
"""


def found(text):
    return roles.find(netlist.devices(text))


def sizing_ratios():
    with open(pdk.PACKAGE / "designs" / "cell6t.toml", "rb") as handle:
        design = tomllib.load(handle)
    strength = {role: design[role]["w"] / design[role]["l"] for role in ("pd", "pg", "pu")}
    return strength["pd"] / strength["pg"], strength["pu"] / strength["pg"]


@pytest.mark.parametrize("path", [CASES / "roles_cell6t_magic_format.spice", CASES / "cell6t_schematic.spice"])
def test_ratios_of_our_cell_match_the_sizing_file(path):
    # in the format of Magic's extraction (devices in layout order) and netlisted by xschem
    cell_ratio, pullup_ratio = sizing_ratios()
    result = found(path.read_text())
    assert set(result.nodes) == {"q", "qb"}
    assert result.cell_ratio == pytest.approx(cell_ratio) and result.pullup_ratio == pytest.approx(pullup_ratio)
    # (0.42 / 0.15) / (0.42 / 0.36) for both ratios
    assert result.cell_ratio == pytest.approx(2.4) and result.pullup_ratio == pytest.approx(2.4)


def test_source_and_drain_either_way_round():
    result = found((CASES / "roles_cell6t_swapped.spice").read_text())
    assert (result.cell_ratio, result.pullup_ratio) == pytest.approx((2.0, 1.0))
    assert {entry.other for entry in result.pg} == {"bl", "blb"}


def test_a_missing_role_fails():
    with pytest.raises(QuireError, match="expected one PG on each of q and qb"):
        found((CASES / "roles_cell6t_no_pg.spice").read_text())


def test_parallel_devices_merge_and_loads_and_off_devices_take_no_role():
    result = found((CASES / "roles_cell6t_extras.spice").read_text())
    assert result.on("pd", "q").w == pytest.approx(0.84)
    assert result.on("pd", "q").devices == ("XPD_L1", "XPD_L2")
    assert (result.cell_ratio, result.pullup_ratio) == pytest.approx((2.0, 1.0))
    assert not any("XLOAD" in entry.devices or "XOFF" in entry.devices
                   for entry in result.pd + result.pg + result.pu)


@pytest.mark.parametrize("left, right", [(0.84, 1.26), (1.26, 0.84)])
def test_cell_ratio_is_the_weaker_side_in_either_order(left, right):
    result = found(CELL.format(pd_l=left, pd_r=right, pu_l=0.42, pu_r=0.42))
    assert result.cell_ratio == pytest.approx(2.0)


@pytest.mark.parametrize("left, right", [(0.42, 0.63), (0.63, 0.42)])
def test_pullup_ratio_is_the_stronger_side_in_either_order(left, right):
    result = found(CELL.format(pd_l=0.84, pd_r=0.84, pu_l=left, pu_r=right))
    assert result.pullup_ratio == pytest.approx(1.5)


def test_no_cross_coupled_pair_fails():
    text = CELL.format(pd_l=0.84, pd_r=0.84, pu_l=0.42, pu_r=0.42).replace("XPU_R qb q", "XPU_R qb WL")
    with pytest.raises(QuireError, match="cross-coupled pair"):
        found(text)


def test_parallel_devices_of_unequal_length_fail():
    text = (CASES / "roles_cell6t_extras.spice").read_text().replace(
        "XPD_L2 VSS qb q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "XPD_L2 VSS qb q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3")
    with pytest.raises(QuireError, match="differ in length"):
        found(text)


def test_a_device_without_plain_sizes_fails():
    text = CELL.format(pd_l="{wpd}", pd_r=0.84, pu_l=0.42, pu_r=0.42)
    with pytest.raises(QuireError, match="no plain W and L"):
        found(text)


# 8T: the write half's roles and the read stack

def cell8t(name):
    text = (CASES / name).read_text()
    return roles.find(netlist.devices(text), ports=netlist.subckt_ports(text), read_port=True,
                      joined=netlist.joined_nets(text))


@pytest.mark.parametrize("name", ["cell8t_schematic.spice", "cell8t_magic.spice", "roles_cell8t_swapped.spice"])
def test_8t_roles_and_read_stack(name):
    # the swapped case has source and drain swapped on both pass gates and the access device
    result = cell8t(name)
    assert result.nodes == ("q", "qb") and result.word_line == "wwl"
    assert {entry.other for entry in result.pg} == {"wbl", "wblb"}
    assert (result.cell_ratio, result.pullup_ratio) == pytest.approx((2.4, 2.4))  # the write half's
    assert result.read.driver.gate == "qb" and result.read.bitline == "rbl" and result.read.word_line == "rwl"
    assert (result.read.driver.w, result.read.access.w) == (0.84, 0.84)
    assert dict(result.ports) == {"WBL": "bitline", "WBLB": "bitline_bar", "WWL": "word_line",
                                  "RWL": "read_word_line", "RBL": "read_bitline", "VDD": "supply", "VSS": "ground"}


def test_8t_magic_middle_net_unnamed_and_a_resistor_piece_on_the_driver_gate():
    result = cell8t("cell8t_magic.spice")
    assert result.read.middle == "a_612_n94#" and result.read.driver.devices == ("X6",)


def test_a_third_device_on_wwl_fails():
    with pytest.raises(QuireError, match="device XEQ has its gate on word line WWL but is not a pass gate"):
        cell8t("roles_cell8t_third_wwl.spice")
    # a third pass gate to a bitline of its own is a third PG
    text = (CASES / "roles_cell8t_swapped.spice").read_text().replace(
        "XRA n7", "XPG_X q WWL WBL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36\nXRA n7")
    with pytest.raises(QuireError, match="expected one PG on each of q and qb, found q .*, q .*, qb"):
        roles.find(netlist.devices(text), read_port=True)


def test_a_missing_read_port_fails():
    with pytest.raises(QuireError, match="no read port"):
        cell8t("roles_cell8t_no_read_port.spice")


def test_a_read_port_in_a_6t_fails():
    with pytest.raises(QuireError, match="a read port in a 6T cell: XRD from vss to rmid, XRA to rbl on rwl"):
        roles.find(netlist.devices((CASES / "cell8t_schematic.spice").read_text()), read_port=False)


def test_devices_on_the_read_stack_take_no_role():
    # an nfet from q to the middle net, gated like a pull-down, is kept out of the roles
    text = (CASES / "roles_cell8t_swapped.spice").read_text().replace(
        "XRA n7", "XSTRAY q qb n7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXRA n7")
    result = roles.find(netlist.devices(text), read_port=True)
    assert [entry.devices for entry in result.pd] == [("XPD_L",), ("XPD_R",)]


# Foreign cells

def test_special_devices_split_pull_downs_sum_and_body_ports():
    text = (CASES / "cell6t_special_split.spice").read_text()
    result = roles.find(netlist.devices(text), ports=netlist.subckt_ports(text))
    assert result.nodes == ("bit", "bit_n") and (result.supply, result.ground) == ("vpwr", "vgnd")
    assert result.on("pd", "bit").w == pytest.approx(0.42) and result.on("pd", "bit").devices == ("XPD_L1", "XPD_L2")
    assert result.cell_ratio == pytest.approx(0.42 / 0.14)
    assert dict(result.ports)["VPB"] == "pbody" and dict(result.ports)["VNB"] == "nbody"


@pytest.mark.parametrize("port, tested, parked", [(None, "wl0", "wl1"), ("WL1", "wl1", "wl0")])
def test_two_ports_loads_and_a_dummy(port, tested, parked):
    text = (CASES / "cell_two_ports.spice").read_text()
    result = roles.find(netlist.devices(text), ports=netlist.subckt_ports(text), word_line=port)
    assert (len(result.pd), len(result.pg), len(result.pu)) == (2, 2, 2)
    assert result.word_line == tested and {line for _, line in result.parked} == {parked}
    assert result.loads == ("XCAP_L", "XCAP_R") and result.tied == (("XDUMMY", "vss"),)
    assert dict(result.ports)[parked.upper()] == "parked_word_line"


def test_an_unknown_word_line_and_a_port_without_a_role_fail():
    text = (CASES / "cell_two_ports.spice").read_text()
    with pytest.raises(QuireError, match="no word line WLX in the cell \\(word lines: WL0 WL1\\)"):
        roles.find(netlist.devices(text), ports=netlist.subckt_ports(text), word_line="WLX")
    text = (CASES / "roles_cell6t_unused_port.spice").read_text()
    with pytest.raises(QuireError, match="port EN has no role"):
        roles.find(netlist.devices(text), ports=netlist.subckt_ports(text))
