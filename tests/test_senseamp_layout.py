import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from quire import blocks, layout, pdk, sizing, structure
from quire.magic import Device
from quire.pdk import QuireError

FAULT = Path(__file__).resolve().parent / "faults" / "senseamp_input_narrow.patch"
CASES = Path(__file__).resolve().parent / "cases"
PAIRS = {"MA1": "MA2", "MB1": "MB2", "MDL": "MDR", "MT": "MT", "MNA": "MNB", "MPA": "MPB", "MRA": "MRB",
         "MRC": "MRD", "MINA": "MINB", "MIPA": "MIPB", "MKA": "MKB"}
PAIRS.update({right: left for left, right in PAIRS.items()})


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("magic was started")
    monkeypatch.setattr(subprocess, "run", refuse)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return blocks.write_gds("senseamp", out=tmp_path_factory.mktemp("senseamp") / "senseamp.gds")


def design(**changes):
    table = copy.deepcopy(sizing.read(sizing.design_path("senseamp")))
    for key in ("ring", "row"):
        table.pop(key)
    for group, change in changes.items():
        table[group].update(change)
    return table


def gates(path):
    """Every labelled gate finger, as device name -> sorted (left, bottom, right, top) in nm."""
    gds = db.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    regions = {name: db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS[name]))) for name in ("diff", "poly")}
    texts = list(db.Texts(top.begin_shapes_rec(gds.layer(*pdk.LAYERS["text"]))).each())
    found = {}
    for gate in (regions["diff"] & regions["poly"]).merged().each():
        names = {text.string for text in texts if gate.inside(text.position())}
        assert len(names) == 1, f"gate at {gate.bbox()} carries {names}"
        box = gate.bbox()
        found.setdefault(names.pop(), []).append((box.left, box.bottom, box.right, box.top))
    return {name: sorted(boxes) for name, boxes in found.items()}


def labels(path):
    gds = db.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    found = {}
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(((info.layer, info.datatype), shape.text.x, shape.text.y))
    return found


def comp_row_asymmetry(path):
    """The layers on which the kickback-cancelling row, up to 0.4 um above its gates, is no mirror image."""
    gds = db.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    found = gates(path)
    row_top = max(box[3] for name in ("MKA", "MKB") for box in found[name]) + 400
    window = db.Region(db.Box(top.bbox().left, top.bbox().bottom, top.bbox().right, row_top))
    uneven = []
    for name in ("diff", "poly", "npc", "licon", "li1", "mcon", "met1", "via", "met2", "nsdm"):
        shapes = db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS[name]))).merged() & window
        if shapes.is_empty() or not (shapes ^ shapes.transformed(db.Trans(db.Trans.M90))).is_empty():
            uneven.append(name)
    return uneven


# Floorplan

def test_halves_mirror_each_other(drawn):
    found = gates(drawn)
    assert set(found) == set(PAIRS)
    for name, boxes in found.items():
        mirrored = sorted((-right, bottom, -left, top) for left, bottom, right, top in found[PAIRS[name]])
        assert boxes == mirrored, name


def test_latch_and_pfet_rows_mirror_on_every_layer_below_met2(drawn):
    # Only the cross-coupling's met2 crossing and its vias differ between the halves up there
    gds = db.Layout()
    gds.read(str(drawn))
    top = gds.top_cell()
    latch = gates(drawn)["MNA"]
    window = db.Region(top.bbox())
    window -= db.Region(db.Box(top.bbox().left, top.bbox().bottom, top.bbox().right, min(box[1] for box in latch) - 500))
    for name in ("diff", "poly", "npc", "licon", "li1", "mcon", "met1", "nsdm", "psdm", "nwell"):
        shapes = db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS[name]))).merged() & window
        assert not shapes.is_empty(), name
        assert (shapes ^ shapes.transformed(db.Trans(db.Trans.M90))).is_empty(), name


def test_internal_nets_are_labelled_at_mirror_images(drawn):
    found = labels(drawn)
    for left, right in (("qa", "qb"), ("OUT", "OUTB")):
        assert sorted((layer, -x, y) for layer, x, y in found[left]) == sorted(found[right])


def test_rows_stack_from_tail_to_pfets(drawn):
    found = gates(drawn)

    def bottom(name):
        return min(box[1] for box in found[name])

    def top(name):
        return max(box[3] for box in found[name])

    assert top("MKA") < bottom("MT") < top("MT") < bottom("MA1") < top("MA1") < bottom("MNA")
    assert top("MNA") < bottom("MPA")
    assert bottom("MKA") == bottom("MKB")
    assert top("MNA") == top("MINA")
    assert bottom("MPA") == bottom("MRA") == bottom("MRC") == bottom("MIPA")
    assert max(box[2] for box in found["MIPA"]) < min(box[0] for box in found["MRC"])
    assert max(box[2] for box in found["MRC"]) < min(box[0] for box in found["MRA"])
    assert max(box[2] for box in found["MRA"]) < min(box[0] for box in found["MPA"])
    assert max(box[2] for box in found["MINA"]) < min(box[0] for box in found["MNA"])


def test_comp_row_mirrors_on_every_layer(drawn):
    assert comp_row_asymmetry(drawn) == []


def test_comp_gates_hang_on_their_own_bitlines(drawn):
    layers = structure.conductors(structure.Flat(drawn, "senseamp"))
    found, ports = gates(drawn), labels(drawn)
    for device_name, own, other in (("MKA", "BL", "BLB"), ("MKB", "BLB", "BL")):
        net = structure.flood(layers, db.Region([db.Box(*box) for box in found[device_name]]))
        for port, reached in ((own, True), (other, False)):
            (_, x, y), = [label for label in ports[port] if label[0] == pdk.LAYERS["met2_label"]]
            spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            assert net["met2"].interacting(spot).is_empty() is not reached, (device_name, port)


def test_comp_ends_are_on_sae(drawn):
    layers = structure.conductors(structure.Flat(drawn, "senseamp"))
    found = gates(drawn)
    sae = structure.flood(layers, db.Region([db.Box(*box) for box in found["MT"]]))
    for device_name in ("MKA", "MKB"):
        fingers = db.Region([db.Box(*box) for box in found[device_name]])
        ends = layers["sd"].interacting(fingers.sized(1))
        assert ends.count() == len(found[device_name]) + 1, device_name
        assert (ends - sae["sd"]).is_empty(), device_name
        assert (sae["poly"] & fingers).is_empty(), device_name


def test_ports_and_probed_nets_are_on_metal(drawn):
    found = labels(drawn)
    metal = {pdk.LAYERS["met1_label"], pdk.LAYERS["met2_label"]}
    for net in ("BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS", "tail", "qa", "qb", "da", "db"):
        assert net in found, net
        assert {layer for layer, _, _ in found[net]} <= metal, net


def test_finger_sizes_follow_the_sizing(drawn):
    sizes, _ = sizing.resolve_senseamp()
    found = gates(drawn)
    groups = {"MA1": "input", "MB2": "input", "MDL": "input", "MT": "tail", "MNA": "latch_n", "MPB": "latch_p",
              "MRC": "reset", "MINB": "inverter_n", "MIPA": "inverter_p", "MKA": "comp", "MKB": "comp"}
    for name, group in groups.items():
        fingers = {(top - bottom, right - left) for left, bottom, right, top in found[name]}
        assert fingers == {(round(sizes[group]["w"] * 1000), round(sizes[group]["l"] * 1000))}, name
    assert len(found["MT"]) == sizes["tail"]["fingers"]
    assert len(found["MNA"]) == sizes["latch_n"]["fingers"]
    assert len(found["MKA"]) == len(found["MKB"]) == sizes["comp"]["fingers"]


# Structure

def test_ring_closes_around_the_input_pair(drawn):
    assert structure.check(drawn, structure.load_declarations("senseamp")) == []


def test_dummy_gates_reach_the_ring_and_not_tail(drawn):
    declarations = structure.load_declarations("senseamp")
    assert [row["rail"] for row in declarations["rows"]] == ["VSS"]
    declarations["rows"][0]["rail"] = "tail"
    failures = structure.check(drawn, declarations)
    assert len(failures) == 2
    assert all("does not reach tail" in failure for failure in failures)


def test_sae_keeps_off_the_input_row(drawn):
    layers = structure.conductors(structure.Flat(drawn, "senseamp"))
    found = gates(drawn)
    sae = structure.flood(layers, db.Region([db.Box(*box) for box in found["MT"]]))
    row = db.Region([db.Box(*box) for name in ("MDL", "MA1", "MB1", "MB2", "MA2", "MDR") for box in found[name]])
    around = db.Region(row.bbox().enlarged(500))
    for layer in ("li1", "met1", "met2"):
        assert not sae[layer].is_empty(), layer
        assert (sae[layer] & around).is_empty(), layer


def test_tying_dummies_twice_fails():
    block = layout.Block("nokit_row")
    row = layout.abba_pair(block, "nfet", 3.0, 0.3)
    with pytest.raises(QuireError, match="tied to TAIL already"):
        row.tie_dummies(layout.grown(row.diff, 1.0))


def test_tying_dummies_to_a_ring_beside_the_row_fails():
    block = layout.Block("nokit_row")
    row = layout.abba_pair(block, "nfet", 3.0, 0.3, dummy_gate="VSS")
    with pytest.raises(QuireError, match="does not lie around the row"):
        row.tie_dummies(layout.grown(row.diff, 1.0).moved(3.0, 0.0))


def test_ring_left_out_is_caught(monkeypatch, tmp_path):
    def no_ring(block, kind, hole, net):
        return layout.grown(hole, layout.RING_TAP)
    monkeypatch.setattr(layout, "guard_ring", no_ring)
    path = blocks.write_gds("senseamp", out=tmp_path / "senseamp.gds")
    failures = structure.check(path, structure.load_declarations("senseamp"))
    assert any("guard ring missing" in failure for failure in failures)


# Helpers

def test_tap_bar_of_unknown_kind_fails():
    with pytest.raises(QuireError, match="ptap or ntap"):
        layout.tap_bar(layout.Block("nokit_bar"), "nokit", -1.0, 1.0, 0.0, "VSS")


def test_strap_over_unaligned_devices_fails():
    block = layout.Block("straps")
    short, tall = Device("nfet", 1.0, 0.15, nf=2), Device("nfet", 2.0, 0.15, nf=2)
    block.load_devices([short, tall])
    placed = [block.place(short, -2.0, 0.0), block.place(tall, 2.0, 0.0)]
    with pytest.raises(QuireError, match="top edges differ"):
        layout.strap(block, placed, "top")


# Other sizings

def test_other_widths_and_finger_counts_draw(tmp_path):
    table = design(input={"w": 2.0}, latch_n={"w": 1.5, "fingers": 6}, latch_p={"fingers": 3},
                   tail={"fingers": 2}, reset={"fingers": 2}, inverter_n={"w": 0.75, "fingers": 1})
    path = blocks.write_gds("senseamp", design=table, out=tmp_path / "senseamp.gds")
    found = gates(path)
    assert {box[3] - box[1] for box in found["MA1"] + found["MB1"]} == {2000}
    assert {box[3] - box[1] for box in found["MNB"]} == {1500}
    assert (len(found["MNA"]), len(found["MPA"]), len(found["MT"]), len(found["MRB"])) == (6, 3, 2, 2)
    assert structure.check(path, structure.load_declarations("senseamp")) == []


def test_narrowest_finger_for_two_tracks_draws(tmp_path):
    table = design(reset={"w": 0.74}, inverter_n={"w": 0.74})
    assert blocks.write_gds("senseamp", design=table, out=tmp_path / "senseamp.gds").is_file()


@pytest.mark.parametrize("case, w, fingers", [
    ("senseamp_comp_wide.toml", 2.0, 6),
    ("senseamp_comp_narrow.toml", 0.75, 2),
])
def test_other_comp_sizings_draw(tmp_path, case, w, fingers):
    path = blocks.write_gds("senseamp", design=CASES / case, out=tmp_path / "senseamp.gds")
    found = gates(path)
    for device_name in ("MKA", "MKB"):
        assert len(found[device_name]) == fingers, device_name
        assert {(box[3] - box[1], box[2] - box[0]) for box in found[device_name]} == {(round(w * 1000), 300)}
    assert comp_row_asymmetry(path) == []
    assert structure.check(path, structure.load_declarations("senseamp")) == []


def test_finger_too_narrow_for_two_tracks_fails(no_magic):
    with pytest.raises(QuireError, match="reset.w = 0.735 um is too narrow"):
        blocks.write_gds("senseamp", design=design(reset={"w": 0.735}))


@pytest.mark.parametrize("changes, words", [
    ({"input": {"fingers": 3}}, "input.fingers must be 4"),
    ({"latch_n": {"w": "wide"}}, "latch_n.w must be a number"),
    ({"tail": {"l": 0.14}}, "below the model limit"),
    ({"reset": {"fingers": 0}}, "reset.fingers must be a whole number"),
    ({"latch_p": {"depth": 1.0}}, "unknown sizing key 'latch_p.depth'"),
    ({"comp": {"w": 0.4}}, "comp.w = 0.4 um is below the model limit"),
])
def test_garbled_sizing_fails_before_magic(no_magic, changes, words):
    with pytest.raises(QuireError, match=words):
        blocks.write_gds("senseamp", design=design(**changes))


def test_missing_group_fails_before_magic(no_magic):
    table = design()
    del table["inverter_p"]
    with pytest.raises(QuireError, match=r"no \[inverter_p\] table"):
        blocks.write_gds("senseamp", design=table)


@pytest.mark.parametrize("case, words", [
    ("senseamp_no_comp.toml", r"no \[comp\] table"),
    ("senseamp_comp_garbled.toml", "comp.fingers must be a whole number"),
])
def test_sizing_file_without_a_good_comp_group_fails_before_magic(no_magic, tmp_path, case, words):
    with pytest.raises(QuireError, match=words):
        blocks.write_gds("senseamp", design=CASES / case, out=tmp_path / "senseamp.gds")
    assert not (tmp_path / "senseamp.gds").exists()


# Planted fault

def test_input_narrow_fault_changes_layout_and_schematic_of_the_block():
    changed = [line.split()[1] for line in FAULT.read_text().splitlines() if line.startswith("+++ ")]
    assert changed == ["b/quire/blocks/senseamp.py"]
    hunks = FAULT.read_text().split("\n@@ ")[1:]
    assert any("notches" in hunk for hunk in hunks) and any("width = size" in hunk for hunk in hunks)


def test_input_narrow_fault_draws_side_a_at_four_fifths(tmp_path):
    shutil.copytree(pdk.PACKAGE, tmp_path / "quire", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    script = ("import sys; from quire import sizing; from quire.blocks import senseamp; "
              "sizes = sizing.resolve_senseamp()[0]; "
              "senseamp.draw(sizes, devices_folder=sys.argv[2]).write(__import__('pathlib').Path(sys.argv[1])); "
              "print(' '.join(f'{d.name}={d.w}' for d in senseamp.devices(sizes) if d.name[:2] in ('MA', 'MB')))")
    path = tmp_path / "senseamp.gds"
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", script, str(path), str(tmp_path / "devices")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    unit = 2 * sizing.resolve_senseamp()[0]["input"]["w"]
    narrow = round(0.8 * unit, 6)
    assert result.stdout.split() == [f"MA1={narrow}", f"MB1={unit}", f"MB2={unit}", f"MA2={narrow}"]
    found = gates(path)
    finger = round(1000 * unit / 2)
    assert {box[3] - box[1] for name in ("MA1", "MA2") for box in found[name]} == {round(0.8 * finger)}
    assert {box[3] - box[1] for name in ("MB1", "MB2") for box in found[name]} == {finger}
