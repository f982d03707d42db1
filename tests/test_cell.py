import re
import subprocess
import sys

import klayout.db as db
import pytest

import quire
from quire import layout, magic, pdk, sizing
from quire.pdk import QuireError

CHECKOUT = pdk.PACKAGE.parent


@pytest.fixture
def no_tools(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a tool was started")
    monkeypatch.setattr(subprocess, "run", refuse)


def element_sizes(path):
    found = {}
    for line in path.read_text().splitlines():
        if re.match(r"X\w+ ", line):
            found[line.split()[0]] = (float(re.search(r" W=(\S+)", line)[1]), float(re.search(r" L=(\S+)", line)[1]))
    return found


def gate_sizes(path):
    """W and L of every gate in a GDS, from the diffusion and the poly that crosses it."""
    gds = db.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    diff = db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(gds.layer(*pdk.LAYERS["poly"])))
    sizes = []
    for gate in (diff & poly).merged().each():
        box = gate.bbox()
        # W runs along the poly line, which leaves the gate on both ends across the diffusion
        beyond = db.Region(db.Box(box.center().x - 1, box.top, box.center().x + 1, box.top + 10))
        upright = not (beyond & poly).is_empty()
        w, l = (box.height(), box.width()) if upright else (box.width(), box.height())
        sizes.append((round(w * gds.dbu, 3), round(l * gds.dbu, 3)))
    return sorted(sizes)


# the four views of a sizing

def test_cell_writes_four_views_of_a_sizing(tmp_path):
    # Odd numbers of 5 nm steps, which Magic's generator would draw 5 nm too large
    views = quire.cell("6t", out=tmp_path, name="cell6t_odd", pd_w=1.265, pd_l=0.155, pu_l=0.175)
    assert [path.name for path in views] == ["cell6t_odd.sch", "cell6t_odd.sym", "cell6t_odd.spice", "cell6t_odd.gds"]
    assert all(path.resolve().parent == tmp_path.resolve() and path.is_file() for path in views)

    text = views.netlist.read_text()
    assert ".subckt cell6t_odd BL BLB WL VDD VSS" in text
    assert element_sizes(views.netlist) == {
        "XPD_L": (1.265, 0.155), "XPD_R": (1.265, 0.155),
        "XPG_L": (0.42, 0.36), "XPG_R": (0.42, 0.36),
        "XPU_L": (0.42, 0.175), "XPU_R": (0.42, 0.175),
    }

    gds = db.Layout()
    gds.read(str(views.layout))
    assert gds.top_cell().name == "cell6t_odd"
    assert gate_sizes(views.layout) == sorted([(1.265, 0.155)] * 2 + [(0.42, 0.36)] * 2 + [(0.42, 0.175)] * 2)


def test_cell_writes_the_views_of_an_8t_sizing(tmp_path):
    views = quire.cell("8t", out=tmp_path, name="cell8t_wide", driver_w=1.26, access_w=1.26, access_l=0.2)
    text = views.netlist.read_text()
    assert ".subckt cell8t_wide WBL WBLB WWL RWL RBL VDD VSS" in text
    sizes = element_sizes(views.netlist)
    assert sizes["XRD"] == (1.26, 0.15) and sizes["XRA"] == (1.26, 0.2)
    assert gate_sizes(views.layout) == sorted([(0.42, 0.15)] * 4 + [(0.42, 0.36)] * 2 + [(1.26, 0.15), (1.26, 0.2)])


def test_8t_core_keeps_the_6t_sizing():
    core = sizing.load(sizing.design_path("cell8t"))[1]
    assert {role: core[role] for role in sizing.ROLES} == sizing.load(sizing.design_path("cell6t"))[1]
    assert all(core[role]["w"] >= 0.84 for role in sizing.READ_ROLES)


def test_sizes_left_out_come_from_the_signed_off_file():
    signed_off = sizing.load(sizing.design_path("cell6t"))[1]
    assert sizing.from_arguments("cell6t", {}) == signed_off
    changed = sizing.from_arguments("cell6t", {"pg_l": 0.2, "pu_w": None})
    assert changed["pg"] == {"w": signed_off["pg"]["w"], "l": 0.2}
    assert changed["pu"] == signed_off["pu"]


def test_sizes_at_the_model_limits_pass():
    sizes = sizing.from_arguments("cell6t", {"pd_w": 0.42, "pd_l": 0.15, "pu_w": 100.0})
    assert sizes["pd"] == {"w": 0.42, "l": 0.15}


# refused before any tool starts

@pytest.mark.parametrize("kind, arguments, message", [
    ("6t", {"pd_w": 0.415}, "pd.w = 0.415 um is below the model limit of 0.42 um"),
    ("6t", {"pg_l": 0.145}, "pg.l = 0.145 um is below the model limit of 0.15 um"),
    ("6t", {"pu_w": 0.843}, "pu.w = 0.843 um is off the 5 nm grid"),
    ("6t", {"pd_l": 0.1525}, "pd.l = 0.1525 um is off the 5 nm grid"),
    ("6t", {"pu_l": 100.005}, "pu.l = 100.005 um is over 100 um"),
    ("6t", {"pd_x": 0.84}, "unknown sizing key 'pd_x'"),
    ("6t", {"pg_w": "wide"}, "pg.w must be a number in um, got 'wide'"),
    ("6t", {"name": "cell 6t"}, "cell name 'cell 6t' must be a letter"),
    ("6t", {"driver_w": 0.84}, "unknown sizing key 'driver_w' for cell6t"),
    ("8t", {"driver_w": 0.415}, "driver.w = 0.415 um is below the model limit of 0.42 um"),
    ("8t", {"access_l": 0.1525}, "access.l = 0.1525 um is off the 5 nm grid"),
    ("9t", {}, "cell kind '9t' is not built yet"),
    ("10t", {}, "unknown cell kind '10t'"),
    ("cell6t", {}, "unknown cell kind 'cell6t'"),
])
def test_refused_before_any_tool_starts(no_tools, tmp_path, kind, arguments, message):
    with pytest.raises(QuireError, match=re.escape(message)):
        quire.cell(kind, out=tmp_path / "out", **arguments)
    assert not (tmp_path / "out").exists()


def test_output_folder_that_is_a_file_fails(no_tools, tmp_path):
    (tmp_path / "out").write_text("")
    with pytest.raises(QuireError, match="is a file, not a folder"):
        quire.cell("6t", out=tmp_path / "out")


def run_quire(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "quire", *arguments], capture_output=True, text=True,
                          cwd=cwd, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(CHECKOUT)}, timeout=60)


def test_command_refuses_a_bad_size_in_one_line(tmp_path):
    run = run_quire("cell", "6t", "--pd-w", "0.41", "--out", str(tmp_path / "out"), cwd=tmp_path)
    assert run.returncode != 0
    assert run.stderr == "quire: sizing pd.w = 0.41 um is below the model limit of 0.42 um\n"
    assert not (tmp_path / "out").exists()


def test_command_refuses_a_planned_kind(tmp_path):
    run = run_quire("cell", "9t", "--out", str(tmp_path), cwd=tmp_path)
    assert run.returncode != 0
    assert run.stderr.splitlines() == ["quire: cell kind '9t' is not built yet (quire builds 6t, 8t)"]


# sizing files

def write_design(folder, text):
    path = folder / "cell6t.toml"
    path.write_text(text)
    return path


SIGNED_OFF_TEXT = 'cell = "cell6t"\n[pd]\nw = 0.84\nl = 0.15\n[pg]\nw = 0.42\nl = 0.15\n[pu]\nw = 0.42\nl = 0.15\n'


def test_sizing_file_reads():
    assert sizing.resolve("cell6t")[1] == "designs/cell6t.toml"


@pytest.mark.parametrize("text, message", [
    (SIGNED_OFF_TEXT.replace("[pu]\nw = 0.42\nl = 0.15\n", ""), r"no \[pu\] table"),
    (SIGNED_OFF_TEXT + "[pe]\nw = 0.42\n", "unknown sizing key 'pe'"),
    (SIGNED_OFF_TEXT.replace("l = 0.15\n[pg]", "l = 0.15\nm = 2\n[pg]"), r"unknown sizing key 'pd\.m'"),
    (SIGNED_OFF_TEXT.replace('"cell6t"', '"nokit"'), "cell = 'nokit' names no generator"),
    (SIGNED_OFF_TEXT.replace("w = 0.84", "w = 0.84.0"), "not a valid sizing file"),
])
def test_bad_sizing_file_fails(tmp_path, text, message):
    with pytest.raises(QuireError, match=message):
        sizing.resolve("cell6t", write_design(tmp_path, text))


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(QuireError, match="no sizing file"):
        sizing.resolve("cell6t", tmp_path / "cell6t.toml")


# gates fitted to the asked size

def generated(tmp_path, device, diff, gate, cuts):
    """Stand in for Magic: a device GDS with one diffusion, one gate and its contacts, in um."""
    gds = db.Layout()
    gds.dbu = 0.001
    cell = gds.create_cell(device.name)
    for layer, boxes in (("diff", [diff]), ("poly", [gate]), ("licon", cuts)):
        index = gds.layer(*pdk.LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(db.Box(*(round(value * 1000) for value in box)))
    path = tmp_path / f"{device.name}.gds"
    gds.write(str(path))
    return path


def load(monkeypatch, tmp_path, device, diff, gate, cuts=()):
    path = generated(tmp_path, device, diff, gate, cuts)
    monkeypatch.setattr(magic, "draw", lambda devices, folder=None: {device.name: path})
    block = layout.Block("fit")
    block.load_devices([device])
    return block.probe(device)


def test_gate_one_step_large_is_fitted(monkeypatch, tmp_path):
    device = magic.Device("nfet", 0.845, 0.375, topc=True, botc=False)
    placed = load(monkeypatch, tmp_path, device, (-0.48, -0.58, 0.48, 0.27), (-0.19, -0.71, 0.19, 0.71),
                  [(-0.42, -0.41, -0.25, -0.24)])
    assert (round(placed.diff.bottom, 3), round(placed.diff.top, 3)) == (-0.58, 0.265)
    assert [round(value, 3) for value in (placed.one("poly").left, placed.one("poly").right)] == [-0.185, 0.19]


def test_gate_two_steps_large_fails(monkeypatch, tmp_path):
    device = magic.Device("nfet", 0.84, 0.15)
    with pytest.raises(QuireError, match="came out of Magic as W = 0.850"):
        load(monkeypatch, tmp_path, device, (-0.365, -0.58, 0.365, 0.27), (-0.075, -0.71, 0.075, 0.71))


def test_fitted_gate_too_close_to_a_contact_fails(monkeypatch, tmp_path):
    # 0.045 um of diffusion above the contact, 0.04 after the fit: passes
    device = magic.Device("nfet", 0.425, 0.15, topc=True, botc=False)
    load(monkeypatch, tmp_path, device, (-0.365, -0.2, 0.365, 0.23), (-0.075, -0.33, 0.075, 0.36),
         [(-0.305, 0.015, -0.135, 0.185)])

    # 0.04 um before the fit, 0.035 after: refused
    device = magic.Device("nfet", 0.425, 0.15, topc=True, botc=True)
    with pytest.raises(QuireError, match="too close to the diffusion's edge"):
        load(monkeypatch, tmp_path, device, (-0.365, -0.2, 0.365, 0.23), (-0.075, -0.33, 0.075, 0.36),
             [(-0.305, 0.02, -0.135, 0.19)])
