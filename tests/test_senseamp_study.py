"""doc/senseamp/study.py: the schematic written one device per finger, as Magic extracts it."""

import importlib.util
from pathlib import Path

import pytest

from quire import netlist
from quire.pdk import QuireError

SCRIPT = Path(__file__).parents[1] / "doc" / "senseamp" / "study.py"
CELL = """\
.subckt senseamp BL BLB SAE OUT OUTB VDD VSS
XMNA qa qb da VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMRA qa SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
"""


def study():
    spec = importlib.util.spec_from_file_location("study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_each_finger_becomes_a_device_of_its_width():
    found = netlist.devices(study().fingers_apart(CELL))
    fingers = [device for device in found if device.name.startswith("XMNA")]
    assert [device.name for device in fingers] == ["XMNA_0", "XMNA_1", "XMNA_2", "XMNA_3"]
    assert {(device.w, device.l, device.nf, device.d, device.g, device.s) for device in fingers} == {
        (4.0, 0.15, 1, "qa", "qb", "da")}
    assert [(device.name, device.w, device.nf) for device in found if device.name.startswith("XMRA")] == [
        ("XMRA_0", 1.0, 1)]


def test_the_continuation_lines_stay_with_every_finger():
    text = study().fingers_apart(CELL)
    assert "\n+" not in text
    assert all("ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1" in line
               for line in text.splitlines() if line.startswith("XMNA_"))


def test_a_device_it_cannot_split_fails():
    text = CELL.replace("L=0.15 W=16 nf=4", "W=16 L=0.15 nf=4")
    with pytest.raises(QuireError, match="can't write XMNA one device per finger"):
        study().fingers_apart(text)
