"""benchmarks/compare_builds.py, the before-and-after comparison of a layout refactor."""

import importlib.util
from pathlib import Path

from quire import layout

SCRIPT = Path(__file__).resolve().parents[1] / "benchmarks" / "compare_builds.py"
spec = importlib.util.spec_from_file_location("compare_builds", SCRIPT)
compare_builds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_builds)


def build(folder, shift=0.0, label="A", netlist="XM1 d g s b nfet\n", path="/one"):
    block = layout.Block("unit")
    block.rect("met1", 0.0, 0.0, 1.0 + shift, 0.3)
    block.rect("poly", 0.2, -0.1, 0.35, 0.4)
    block.label("met1_label", label, 0.5, 0.15)
    (folder / "gds").mkdir(parents=True)
    block.write(folder / "gds" / "unit.gds")
    (folder / "netlist").mkdir()
    (folder / "netlist" / "unit.spice").write_text(f"** sch_path: {path}/unit.sch\n{netlist}")
    return folder


def test_the_same_build_in_two_folders_has_no_difference(tmp_path):
    lines, failed = compare_builds.compare(build(tmp_path / "a"), build(tmp_path / "b", path="/two"))
    assert failed == 0
    assert lines == ["gds/unit.gds: XOR empty on every layer, labels equal",
                     "netlist/unit.spice: identical but for sch_path"]


def test_a_shape_moved_by_one_grid_step_is_found_either_way(tmp_path):
    for first, second in ((0.0, 0.005), (0.005, 0.0)):
        before, after = build(tmp_path / f"a{first}", first), build(tmp_path / f"b{first}", second)
        lines, failed = compare_builds.compare(before, after)
        assert failed == 1
        assert "layer 68/20: XOR of 1 polygons, area 0.001500 um2" in lines[0]


def test_a_changed_label_and_netlist_are_found(tmp_path):
    lines, failed = compare_builds.compare(build(tmp_path / "a"),
                                           build(tmp_path / "b", label="B", netlist="XM1 d g s b pfet\n"))
    assert failed == 2
    assert "labels differ" in lines[0] and lines[1] == "netlist/unit.spice: differs"


def test_a_missing_file_or_an_empty_folder_is_a_difference(tmp_path):
    before = build(tmp_path / "a")
    (tmp_path / "b").mkdir()
    lines, failed = compare_builds.compare(before, tmp_path / "b")
    assert failed == 2 and lines[0] == "gds/unit.gds: missing after"
    lines, failed = compare_builds.compare(tmp_path / "b", before)
    assert failed == 1 and lines == [f"no GDS or netlist under {tmp_path / 'b'}"]
