import subprocess

import klayout.db as db
import pytest

from quire import blocks, layout, magic, pdk, sizing
from quire.layout import to_dbu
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
    assert magic.Device("nfet", 0.84, variant="read").name == magic.Device("nfet", 0.84).name + "_read"
    assert magic.Device("nfet", 0.84).name != magic.Device("nfet", 0.84, 0.375).name
    assert magic.Device("nfet", topc=True).name != magic.Device("nfet", topc=False, botc=True).name


def test_device_names_follow_the_drawing_code(monkeypatch):
    # A cached device drawn by older Tcl must not stand for the same device drawn by new Tcl
    before = magic.Device("nfet", 0.84).name
    drawn = magic.device_tcl

    monkeypatch.setattr(magic, "device_tcl", lambda device, cell=None: drawn(device, cell) + "\nbox grow c 0.005um")
    assert magic.Device("nfet", 0.84).name != before
    assert "gds write" in magic.device_tcl(magic.Device("nfet", 0.84))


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
    path = blocks.write_gds("cell6t", out=tmp_path / "cell6t.gds")
    _, _, found = labels(path)
    metal = {pdk.LAYERS["met1_label"], pdk.LAYERS["met2_label"]}
    for port in ("BL", "BLB", "WL", "VDD", "VSS"):
        assert found[port] in metal
    assert {"q", "qb"} <= set(found)


def test_cell6t_taps_are_whole_and_centred_on_the_edges(tmp_path):
    # The p-tap sits on a corner and the n-tap on an edge, each centred there so that mirrored neighbours share it
    path = blocks.write_gds("cell6t", out=tmp_path / "cell6t.gds")
    layout, top, _ = labels(path)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["boundary"]))).bbox()
    tap = layout.layer(*pdk.LAYERS["tap"])
    boxes = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(tap)).each()]
    assert len(boxes) == 2
    on_x = [box.center().x in (boundary.left, boundary.right) for box in boxes]
    on_y = [box.center().y in (boundary.bottom, boundary.top) for box in boxes]
    assert sorted(zip(on_x, on_y)) == [(False, True), (True, True)]


def test_cell8t_ports_are_labelled_on_metal(tmp_path):
    path = blocks.write_gds("cell8t", out=tmp_path / "cell8t.gds")
    _, _, found = labels(path)
    assert {port: found[port] for port in ("WBL", "WBLB", "RBL")} == dict.fromkeys(("WBL", "WBLB", "RBL"),
                                                                               pdk.LAYERS["met1_label"])
    assert {port: found[port] for port in ("WWL", "RWL", "VDD", "VSS")} == dict.fromkeys(
        ("WWL", "RWL", "VDD", "VSS"), pdk.LAYERS["met2_label"])
    assert {"q", "qb", "rmid"} <= set(found)


def test_cell8t_word_lines_run_between_the_rails(tmp_path):
    # Four met2 lines cross the cell along the word line: the rails on the edges, and WWL and RWL
    # between them, each at least 0.14 um from the next, its via pads included
    path = blocks.write_gds("cell8t", out=tmp_path / "cell8t.gds")
    layout, top, _ = labels(path)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["boundary"]))).bbox()
    met2 = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["met2"]))).merged()
    lines = sorted(met2.each(), key=lambda polygon: polygon.bbox().bottom)
    assert len(lines) == 4
    assert all(line.bbox().left <= boundary.left and line.bbox().right >= boundary.right for line in lines)
    assert lines[0].bbox().center().y == boundary.bottom and lines[-1].bbox().center().y == boundary.top
    assert met2.space_check(to_dbu(0.14)).is_empty()


def test_cell8t_taps_are_whole_and_centred_on_the_edges(tmp_path):
    path = blocks.write_gds("cell8t", out=tmp_path / "cell8t.gds")
    layout, top, _ = labels(path)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["boundary"]))).bbox()
    boxes = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["tap"]))).each()]
    assert len(boxes) == 2
    assert all(box.center().y in (boundary.bottom, boundary.top) for box in boxes)


def test_unknown_cell_fails():
    with pytest.raises(QuireError, match="unknown block 'nokit_cell'"):
        blocks.write_gds("nokit_cell")


def test_cell_ratio_variant_draws(tmp_path):
    design = {"pd": {"w": 0.84, "l": 0.375}, "pg": {"w": 0.42, "l": 0.15}, "pu": {"w": 0.42, "l": 0.15}}
    path = blocks.write_gds("cell6t", design=design, out=tmp_path / "variant.gds")
    assert path.is_file()


# primitives

def gate_fingers(path):
    """(left edge, W, L) of every gate finger in a GDS, left to right, in um."""
    gds = db.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    diff = db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS["poly"])))
    boxes = [gate.bbox() for gate in (diff & poly).merged().each()]
    return sorted((round(box.left * gds.dbu, 3), round(box.height() * gds.dbu, 3), round(box.width() * gds.dbu, 3))
                  for box in boxes)


def test_cut_spread_keeps_the_pitch_and_the_grid():
    points = layout.spread(0.0, 2.0, 0.34)
    assert points[0] == 0.0 and points[-1] == 2.0
    assert min(b - a for a, b in zip(points, points[1:])) >= 0.34
    assert all(sizing.on_grid(point) for point in points)
    assert layout.spread(0.0, 0.2, 0.34) == [0.1]


def test_guard_ring_of_unknown_kind_fails():
    block = layout.Block("nokit_ring")
    with pytest.raises(QuireError, match="ptap or ntap"):
        layout.guard_ring(block, "nokit", layout.Box(0, 0, 2, 2), "VSS")


def test_guard_ring_tap_is_one_closed_loop():
    block = layout.Block("ring")
    layout.guard_ring(block, "ptap", layout.Box(0, 0, 3, 2), "VSS")
    tap = db.Region(block.top.begin_shapes_rec(block.layer("tap"))).merged()
    assert tap.count() == 1
    assert next(tap.each()).holes() == 1


def test_abba_row_has_a_dummy_at_each_end(tmp_path):
    path = blocks.write_gds("prim_abba", out=tmp_path / "prim_abba.gds")
    fingers = gate_fingers(path)
    assert len(fingers) == 10
    assert {(w, l) for _, w, l in fingers} == {(1.5, 0.3)}
    _, _, found = labels(path)
    for port in ("GA", "GB", "DA", "DB", "TAIL", "VSS"):
        assert found[port] in {pdk.LAYERS["met1_label"], pdk.LAYERS["met2_label"]}


def test_mirror_is_interdigitated_with_dummies(tmp_path):
    path = blocks.write_gds("prim_mirror", out=tmp_path / "prim_mirror.gds")
    gds = db.Layout()
    gds.read(str(path))
    texts = db.Texts(gds.top_cell().begin_shapes_rec(gds.layer(*pdk.LAYERS["text"])))
    order = [text.string for text in sorted(texts.each(), key=lambda text: text.position().x)]
    assert order == ["MDL", "MO1", "MO1", "MREF", "MREF", "MO2", "MO2", "MDR"]


def test_cross_pair_is_mirror_symmetric(tmp_path):
    path = blocks.write_gds("prim_cross", out=tmp_path / "prim_cross.gds")
    fingers = gate_fingers(path)
    assert len(fingers) == 2
    gds = db.Layout()
    gds.read(str(path))
    diff = db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*pdk.LAYERS["diff"])))
    boxes = sorted((box.bbox() for box in diff.each()), key=lambda box: box.left)
    axis = (boxes[0].right + boxes[1].left) / 2
    assert boxes[0].left + boxes[1].right == 2 * axis


def test_too_many_tracks_for_the_finger_fail(tmp_path):
    block = layout.Block("narrow")
    row = layout.Row(block, "nfet", 0.42, 0.3, [("MA", "DA")], ("MDL", "MDR"), "TAIL", folder=tmp_path)
    with pytest.raises(QuireError, match="wider finger"):
        row.tracks(["DA", "TAIL", "DB"])


@pytest.mark.parametrize("finger, words", [
    ({"w": 1.0}, "finger.l must be a number"),
    ({"w": 1.0, "l": 0.14}, "below the model limit of 0.15"),
    ({"w": 1.001, "l": 0.15}, "grid"),
    ({"w": "wide", "l": 0.15}, "number"),
])
def test_bad_primitive_sizing_fails(no_magic, finger, words):
    with pytest.raises(QuireError, match=words):
        blocks.write_gds("prim_abba", design={"finger": finger})


def test_cell_tap_refuses_a_kind_that_is_no_tap():
    block = layout.Block("taps")
    with pytest.raises(QuireError, match="ptap or ntap"):
        layout.cell_tap(block, "psub", layout.Box(0.0, 0.0, 0.41, 0.18))
