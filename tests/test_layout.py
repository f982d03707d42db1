import subprocess

import klayout.db as db
import pytest

from quire import cells, magic, pdk
from quire.pdk import QuireError


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("magic was started")
    monkeypatch.setattr(subprocess, "run", refuse)


@pytest.mark.parametrize("device, words", [
    (magic.Device("nfet", w=0.41), "width 0.41"),
    (magic.Device("pfet", w=0.42, l=0.14), "length 0.14"),
    (magic.Device("resistor"), "unknown device 'resistor'"),
])
def test_bad_device_fails_before_magic(no_magic, tmp_path, device, words):
    with pytest.raises(QuireError, match=words):
        magic.draw([magic.Device("nfet"), device], tmp_path)


def test_smallest_legal_device_passes_the_check():
    magic.Device("nfet", w=0.42, l=0.15).check()


def test_magic_without_marker_fails(monkeypatch, tmp_path):
    # Magic exits 0 after a Tcl error, so an exit code of 0 alone must not count
    def silent(command, **kwargs):
        return subprocess.CompletedProcess(command, 0, stdout="Error: unknown command\n", stderr="")
    monkeypatch.setattr(subprocess, "run", silent)
    with pytest.raises(QuireError, match="did not finish"):
        magic.draw([magic.Device("nfet")], tmp_path)


def test_device_names_follow_parameters():
    assert magic.Device("nfet", 0.84).name == magic.Device("nfet", 0.84).name
    assert magic.Device("nfet", 0.84).name != magic.Device("nfet", 0.84, 0.375).name
    assert magic.Device("nfet", topc=True).name != magic.Device("nfet", topc=False, botc=True).name


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return layout, top, found


def test_cell6t_ports_are_labelled_on_metal(tmp_path):
    path = cells.write_gds("cell6t", out=tmp_path / "cell6t.gds")
    _, _, found = labels(path)
    metal = {pdk.LAYERS["met1_label"], pdk.LAYERS["met2_label"]}
    for port in ("BL", "BLB", "WL", "VDD", "VSS"):
        assert found[port] in metal
    assert {"q", "qb"} <= set(found)


def test_cell6t_taps_are_whole_and_centred_on_the_edges(tmp_path):
    path = cells.write_gds("cell6t", out=tmp_path / "cell6t.gds")
    layout, top, _ = labels(path)
    tap = layout.layer(*pdk.LAYERS["tap"])
    boxes = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(tap)).each()]
    centres = sorted(round((box.bottom + box.top) / 2 * layout.dbu, 3) for box in boxes)
    height = max(centres)
    assert len(boxes) == 4
    assert centres == [0.0, 0.0, height, height]


def test_unknown_cell_fails():
    with pytest.raises(QuireError, match="unknown cell 'nokit_cell'"):
        cells.write_gds("nokit_cell")


def test_cell_ratio_variant_draws(tmp_path):
    design = {"pd": {"w": 0.84, "l": 0.375}, "pg": {"w": 0.42, "l": 0.15}, "pu": {"w": 0.42, "l": 0.15}}
    path = cells.write_gds("cell6t", design=design, out=tmp_path / "variant.gds")
    assert path.is_file()
