import random

import klayout.db as db
import pytest

from quire import cli, pdk, structure
from quire.pdk import QuireError

ROW = ["MDL", "MA1", "MB1", "MB2", "MA2", "MDR"]

DECLARATIONS = """\
cell = "prim_test"

[[ring]]
tap = "{tap}"
devices = ["MA1", "MB1", "MB2", "MA2", "MDL", "MDR"]

[[row]]
devices = {devices}
dummies = ["MDL", "MDR"]
rail = "{rail}"
"""


def declare(tmp_path, tap="ptap", devices=("MA1", "MB1", "MB2", "MA2"), rail="TAIL", text=None):
    path = tmp_path / "prim_test.toml"
    if text is None:
        quoted = "[" + ", ".join(f'"{name}"' for name in devices) + "]"
        text = DECLARATIONS.format(tap=tap, devices=quoted, rail=rail)
    path.write_text(text)
    return path


def draw(path, fingers=ROW, tied=("MDL", "MDR"), tie_through_diff=(), split_after=None, rail="TAIL",
         rail_off_shape=False, rail_on_met2=False, ring=True, tap="ptap", nwell=True, clearance=1.2, gap=False,
         no_licon=(), no_mcon=(), li1_gap=False, stray_labels=(), top="prim_test"):
    """An nfet row of one poly finger per entry of fingers (None for an unlabelled gate), its dummies
    tied to a met1 rail, inside a contacted tap ring; each switch plants one defect."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    layers = {name: layout.layer(*value) for name, value in pdk.LAYERS.items()}

    def rect(layer, left, bottom, right, top_):
        cell.shapes(layers[layer]).insert(db.DBox(left, bottom, right, top_))

    def label(layer, text, x, y):
        cell.shapes(layers[layer]).insert(db.DText(text, db.DTrans(x, y)))

    # Fingers, one device cell each
    count = len(fingers)
    for place, name in enumerate(fingers):
        x = 0.5 + place
        device = layout.create_cell(f"finger{place}")
        bottom = -0.9 if name in tied or name in tie_through_diff else -0.3
        device.shapes(layers["poly"]).insert(db.DBox(0, bottom, 0.3, 1.8))
        if name:
            device.shapes(layers["text"]).insert(db.DText(name, db.DTrans(0.15, 0.75)))
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0)))

    # Diffusion and source and drain contacts
    right = count + 0.3
    if split_after is None:
        rect("diff", 0, 0, right, 1.5)
    else:
        rect("diff", 0, 0, split_after + 1.0, 1.5)
        rect("diff", split_after + 1.3, 0, right, 1.5)
    for place in range(count + 1):
        x = 0.25 if place == 0 else place + 0.15 if place < count else right - 0.25
        rect("licon", x - 0.085, 0.665, x + 0.085, 0.835)
        rect("li1", x - 0.1, 0.2, x + 0.1, 1.3)

    # Rail in met1, or in met2 through vias, with the first inner source on it
    rect("met1", 0, -0.9, right, -0.55)
    if rail_on_met2:
        rect("met2", 0, -0.9, right, -0.55)
        rect("via", 3.125, -0.8, 3.275, -0.65)
        label("met2_label", rail, right / 2, -0.7)
    elif rail_off_shape:
        label("met1_label", rail, right + 0.5, -0.7)
    else:
        label("met1_label", rail, right / 2, -0.7)
    rect("li1", 2.05, -0.9, 2.25, 0.2)
    rect("mcon", 2.065, -0.805, 2.235, -0.635)

    # Dummy ties, to the rail or to the edge source only
    for place, name in enumerate(fingers):
        x = 0.65 + place
        if name in tied or name in tie_through_diff:
            rect("licon", x - 0.085, -0.805, x + 0.085, -0.635)
            rect("li1", x - 0.1, -0.9, x + 0.1, -0.4)
        if name in tied:
            rect("mcon", x - 0.085, -0.805, x + 0.085, -0.635)
        if name in tie_through_diff:
            rect("li1", 0.15, -0.9, x + 0.1, -0.7)
            rect("li1", 0.15, -0.9, 0.35, 0.2)

    for name, x, y in stray_labels:
        label("text", name, x, y)

    if ring:
        draw_ring(rect, (0.5 - clearance, -clearance, count - 0.2 + clearance, 1.5 + clearance),
                  tap, nwell, gap, no_licon, no_mcon, li1_gap)
    layout.write(str(path))
    return path


def draw_ring(rect, inner, tap, nwell, gap, no_licon, no_mcon, li1_gap):
    left, bottom, right, top = inner
    width = 0.4
    outer = (left - width, bottom - width, right + width, top + width)
    sides = {
        "left": (outer[0], outer[1], left, outer[3]),
        "right": (right, outer[1], outer[2], outer[3]),
        "bottom": (left, outer[1], right, bottom),
        "top": (left, top, right, outer[3]),
    }
    middle = (bottom + top) / 2
    if gap:
        rect("tap", *sides["left"])
        rect("tap", *sides["bottom"])
        rect("tap", *sides["top"])
        rect("tap", right, outer[1], outer[2], middle - 0.3)
        rect("tap", right, middle + 0.3, outer[2], outer[3])
    else:
        for box in sides.values():
            rect("tap", *box)
    implant = "psdm" if tap == "ptap" else "nsdm"
    rect(implant, outer[0] - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[3] + 0.1)
    if tap == "ntap" and nwell:
        rect("nwell", outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)

    for side, box in sides.items():
        if li1_gap and side == "top":
            rect("li1", box[0], box[1], (box[0] + box[2]) / 2 - 0.2, box[3])
            rect("li1", (box[0] + box[2]) / 2 + 0.2, box[1], box[2], box[3])
        else:
            rect("li1", *box)
        rect("met1", *box)
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        for step in (-1, 0, 1):
            along = (0, step * 0.5) if side in ("left", "right") else (step * 0.5, 0)
            cx, cy = x + along[0], y + along[1]
            if side not in no_licon:
                rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            if side not in no_mcon:
                rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


def run(tmp_path, declaration=None, **defects):
    gds = draw(tmp_path / "prim_test.gds", **defects)
    declarations = structure.load_declarations(declaration or declare(tmp_path))
    return structure.check(gds, declarations)


def only(failures, words):
    found = [failure for failure in failures if words in failure]
    assert found, failures
    return found


# Clean layouts

def test_clean_layout_passes(tmp_path):
    assert run(tmp_path) == []


def test_row_declared_in_any_order_passes(tmp_path):
    assert run(tmp_path, declare(tmp_path, devices=("MB2", "MA1", "MA2", "MB1"))) == []


def test_row_drawn_in_reverse_passes(tmp_path):
    assert run(tmp_path, fingers=["MDL", "MA2", "MB2", "MB1", "MA1", "MDR"]) == []


def test_rail_in_met2_passes(tmp_path):
    assert run(tmp_path, rail_on_met2=True) == []


def test_far_closed_ring_passes(tmp_path):
    assert run(tmp_path, clearance=3.0) == []


def test_ntap_ring_in_nwell_passes(tmp_path):
    assert run(tmp_path, declare(tmp_path, tap="ntap"), tap="ntap") == []


@pytest.mark.parametrize("cell, line", [
    ("prim_abba", "prim_abba: 1 ring and 1 row with 2 dummies confirmed"),
    ("prim_cross", "prim_cross: 1 ring confirmed"),
    ("prim_mirror", "prim_mirror: 1 row with 2 dummies confirmed"),
])
def test_summary(cell, line):
    assert structure.summary(structure.load_declarations(cell)) == line


# Guard rings

def test_ring_removed_is_missing(tmp_path):
    assert only(run(tmp_path, ring=False), "guard ring missing") == [
        "prim_test: ptap guard ring missing around MA1 MB1 MB2 MA2 MDL MDR"]


def test_ring_with_gap(tmp_path):
    failures = run(tmp_path, gap=True)
    assert failures == ["prim_test: ptap guard ring has a gap around MA1 MB1 MB2 MA2 MDL MDR"]


@pytest.mark.parametrize("clearance, words", [(1.95, "has a gap"), (2.05, "guard ring missing")])
def test_open_ring_just_within_and_past_reach(tmp_path, clearance, words):
    assert structure.RING_REACH == 2.0
    only(run(tmp_path, gap=True, clearance=clearance), words)


def test_ntap_drawn_for_ptap_is_missing(tmp_path):
    only(run(tmp_path, tap="ntap"), "guard ring missing around MA1 MB1 MB2 MA2 MDL MDR: the tap near them is not covered by psdm")


def test_ntap_ring_without_nwell(tmp_path):
    failures = run(tmp_path, declare(tmp_path, tap="ntap"), tap="ntap", nwell=False)
    assert failures == ["prim_test: ntap guard ring outside nwell around MA1 MB1 MB2 MA2 MDL MDR"]


def test_ring_without_licon(tmp_path):
    failures = run(tmp_path, no_licon=structure.SIDES)
    assert failures == ["prim_test: ptap guard ring not contacted around MA1 MB1 MB2 MA2 MDL MDR: "
                        "no licon on the left, right, bottom and top sides"]


@pytest.mark.parametrize("side", structure.SIDES)
def test_ring_without_licon_on_one_side(tmp_path, side):
    failures = run(tmp_path, no_licon=(side,))
    assert failures == [f"prim_test: ptap guard ring not contacted around MA1 MB1 MB2 MA2 MDL MDR: "
                        f"no licon on the {side} side"]


@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_without_mcon_on_one_side(tmp_path, side):
    assert only(run(tmp_path, no_mcon=(side,)), "not contacted") == [
        f"prim_test: ptap guard ring not contacted around MA1 MB1 MB2 MA2 MDL MDR: no mcon on the {side} side"]


def test_open_li1_loop(tmp_path):
    assert run(tmp_path, li1_gap=True) == [
        "prim_test: ptap guard ring not contacted around MA1 MB1 MB2 MA2 MDL MDR: li1 does not close over it"]


# Rows and dummies

@pytest.mark.parametrize("dropped, end, other", [("MDL", "left", "right"), ("MDR", "right", "left")])
def test_dummy_removed(tmp_path, dropped, end, other):
    failures = run(tmp_path, fingers=[name for name in ROW if name != dropped])
    only(failures, f"dummy missing at the {end} end of row MA1 MB1 MB2 MA2: no gate beyond the row")
    only(failures, f"device {dropped} named in prim_test.toml is not in the layout")
    assert not [failure for failure in failures if f"the {other} end" in failure]


def test_dummies_swapped_fail_at_both_ends(tmp_path):
    failures = run(tmp_path, fingers=["MDR", "MA1", "MB1", "MB2", "MA2", "MDL"])
    assert failures == [
        "prim_test: dummy missing at the left end of row MA1 MB1 MB2 MA2: the gate beyond it is MDR",
        "prim_test: dummy missing at the right end of row MA1 MB1 MB2 MA2: the gate beyond it is MDL",
    ]


@pytest.mark.parametrize("fingers, end", [
    (["MDL", None, "MA1", "MB1", "MB2", "MA2", "MDR"], "left"),
    (["MDL", "MA1", "MB1", "MB2", "MA2", None, "MDR"], "right"),
])
def test_unlabelled_gate_between_row_and_dummy(tmp_path, fingers, end):
    assert run(tmp_path, fingers=fingers) == [
        f"prim_test: dummy missing at the {end} end of row MA1 MB1 MB2 MA2: the gate beyond it is unlabelled"]


@pytest.mark.parametrize("tied, dummy, end", [(("MDR",), "MDL", "left"), (("MDL",), "MDR", "right")])
def test_dummy_not_tied(tmp_path, tied, dummy, end):
    assert run(tmp_path, tied=tied) == [
        f"prim_test: dummy {dummy} at the {end} end of row MA1 MB1 MB2 MA2 does not reach TAIL"]


def test_dummy_tied_to_another_source_does_not_reach(tmp_path):
    # The rail is on a source of the same diffusion, so the check must not carry nets across gates
    assert run(tmp_path, tied=("MDR",), tie_through_diff=("MDL",)) == [
        "prim_test: dummy MDL at the left end of row MA1 MB1 MB2 MA2 does not reach TAIL"]


def test_rail_that_names_no_net(tmp_path):
    assert run(tmp_path, declare(tmp_path, rail="VSS")) == [
        "prim_test: rail VSS of row MA1 MB1 MB2 MA2 names no net in the layout"]


def test_rail_that_names_no_net_without_dummies(tmp_path):
    failures = run(tmp_path, declare(tmp_path, rail="VSS"), fingers=ROW[1:-1])
    only(failures, "rail VSS of row MA1 MB1 MB2 MA2 names no net in the layout")


def test_rail_label_off_its_shape(tmp_path):
    only(run(tmp_path, rail_off_shape=True), "rail TAIL of row MA1 MB1 MB2 MA2 names no net in the layout")


def test_row_on_two_diffusions(tmp_path):
    assert run(tmp_path, split_after=2) == ["prim_test: row MA1 MB1 MB2 MA2 does not lie on one diffusion"]


def test_device_not_in_layout(tmp_path):
    text = declare(tmp_path).read_text().replace('devices = ["MA1", "MB1", "MB2", "MA2", "MDL", "MDR"]',
                                                  'devices = ["MA1", "MX9"]')
    assert run(tmp_path, declare(tmp_path, text=text)) == [
        "prim_test: device MX9 named in prim_test.toml is not in the layout"]


def test_label_off_any_gate_names_no_device(tmp_path):
    failures = run(tmp_path, fingers=["MDL", "MA1", "MB1", "MB2", None, "MDR"], stray_labels=[("MA2", 4.65, 1.7)])
    only(failures, "device MA2 named in prim_test.toml is not in the layout")


def test_gate_with_two_names(tmp_path):
    failures = run(tmp_path, stray_labels=[("MB1", 1.65, 0.5)])
    only(failures, "prim_test: gate at (1.650, 0.750) um carries the labels MA1 and MB1")


# Unusable input

def test_missing_gds(tmp_path):
    with pytest.raises(QuireError, match="no layout"):
        structure.check(tmp_path / "absent.gds", structure.load_declarations(declare(tmp_path)))


def test_garbled_gds(tmp_path):
    path = tmp_path / "prim_test.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(QuireError, match="cannot read"):
        structure.check(path, structure.load_declarations(declare(tmp_path)))


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "prim_test.gds")
    path.write_bytes(path.read_bytes()[:600])
    with pytest.raises(QuireError, match="cannot read"):
        structure.check(path, structure.load_declarations(declare(tmp_path)))


def test_gds_without_the_top_cell(tmp_path):
    path = draw(tmp_path / "other.gds", top="other")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("second")
    layout.write(str(path))
    with pytest.raises(QuireError, match="no top cell prim_test"):
        structure.check(path, structure.load_declarations(declare(tmp_path)))


@pytest.mark.parametrize("change, words", [
    (('tap = "ptap"', 'tap = "ptap"\ntaps = 2'), "ring 1 has unknown key 'taps'"),
    (('rail = "TAIL"', 'rail = "TAIL"\nspacing = 0.3'), "row 1 has unknown key 'spacing'"),
    (('tap = "ptap"', 'tap = "xtap"'), "unknown tap kind 'xtap'"),
    (('rail = "TAIL"', "rail = 3"), "rail must be a net name"),
    (('dummies = ["MDL", "MDR"]', 'dummies = "MDL"'), "dummies must be a list of device names"),
    (('dummies = ["MDL", "MDR"]', 'dummies = ["MDL"]'), "dummies must name 2 devices, found 1"),
    (('[[ring]]', '[ring]'), "ring must be an array of tables"),
    (('rail = "TAIL"', ''), "row 1 lacks 'rail'"),
    (('"prim_test"', '"prim_test'), "not a valid sizing file"),
])
def test_bad_declarations(tmp_path, change, words):
    text = declare(tmp_path).read_text().replace(*change)
    with pytest.raises(QuireError, match=words):
        structure.load_declarations(declare(tmp_path, text=text))


def test_missing_designs_file(tmp_path):
    with pytest.raises(QuireError, match="no designs file"):
        structure.load_declarations(tmp_path / "absent.toml")


def test_file_that_declares_nothing_fails(tmp_path):
    gds = draw(tmp_path / "cell6t.gds", top="cell6t")
    declarations = structure.load_declarations("cell6t")
    with pytest.raises(QuireError, match="declares no ring or row"):
        structure.check(gds, declarations)


def test_designs_with_declarations():
    assert structure.declared_cells() == ["prim_abba", "prim_cross", "prim_mirror", "senseamp"]
    assert structure.load_declarations("prim_cross")["rings"] == [{"tap": "ntap", "devices": ["MP1", "MP2"]}]


# Command

def test_command_reports_every_failure(tmp_path, capsys):
    gds = draw(tmp_path / "broken.gds", ring=False, tied=("MDR",))
    assert cli.main(["check-structure", str(declare(tmp_path)), "--gds", str(gds)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["prim_test: ptap guard ring missing around MA1 MB1 MB2 MA2 MDL MDR",
                     "prim_test: dummy MDL at the left end of row MA1 MB1 MB2 MA2 does not reach TAIL"]


def test_command_passes_clean_layout(tmp_path, capsys):
    gds = draw(tmp_path / "clean.gds")
    assert cli.main(["check-structure", str(declare(tmp_path)), "--gds", str(gds)]) == 0
    assert capsys.readouterr().out == "prim_test: 1 ring and 1 row with 2 dummies confirmed\n"


def test_command_with_unusable_input(tmp_path, capsys):
    assert cli.main(["check-structure", str(declare(tmp_path)), "--gds", str(tmp_path / "absent.gds")]) == 2
    assert "no layout" in capsys.readouterr().err
    assert cli.main(["check-structure", "prim_abba", "prim_cross", "--gds", str(tmp_path / "absent.gds")]) == 2
    assert cli.main(["check-structure", "--gds", str(tmp_path / "absent.gds")]) == 2
    assert "reads the layout of one cell" in capsys.readouterr().err
