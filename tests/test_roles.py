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
