"""The datasheet generator: reading a run's report, picking the worst, and the committed pages."""

import copy
import importlib.util
import json
import subprocess
from pathlib import Path

import pytest

CHECKOUT = Path(__file__).resolve().parents[1]
FOLDER = CHECKOUT / "doc" / "datasheets"

# The report.json of the whole run that doc/datasheets/figures.json names, copied unchanged
RUN_REPORT = CHECKOUT / "tests" / "fixtures" / "datasheets" / "report.json"


def load():
    spec = importlib.util.spec_from_file_location("datasheets_generate", FOLDER / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load()
Error = generate.DatasheetError

ROW_MIN = {"name": "hold", "figure": "snm6t.hold_snm", "cell": "cell6t", "min": 400, "unit": "mV", "own": False}
ROW_MAX = {"name": "resolve", "figure": "saresolve.t_resolve", "cell": "senseamp", "max": 300, "unit": "ps",
           "own": False}
ROW_BOTH = {"name": "offset", "figure": "saoffset.offset", "cell": "senseamp", "min": -30, "max": 30, "unit": "mV",
            "own": False}


def report(name, text, value, status="pass", notes=()):
    return {"version": "1", "verdict": "PASS", "not_run": [], "figures": {f"spec.{name}": value},
            "checks": {"spec": {"items": [{"name": name, "status": status, "text": text}], "notes": list(notes)},
                       "goals": {}, "drc": {}, "lvs": {}, "pex": {}, "lef": {}}}


# Worst and margin

@pytest.mark.parametrize("values", [[597.26, 758.79], [758.79, 597.26]])
def test_a_floor_takes_the_least(values):
    assert generate.worst(values, 400, None) == 597.26


@pytest.mark.parametrize("values", [[248.0, 249.32], [249.32, 248.0]])
def test_a_ceiling_takes_the_greatest(values):
    assert generate.worst(values, None, 300) == 249.32


@pytest.mark.parametrize("values, expected", [([-11.7, 15.03], 15.03), ([15.03, -11.7], 15.03),
                                              ([-25.0, 10.0], -25.0), ([10.0, -25.0], -25.0)])
def test_two_sides_take_the_nearer_limit(values, expected):
    assert generate.worst(values, -30, 30) == expected


def test_margin_is_to_the_nearer_limit_and_negative_past_it():
    assert generate.margin(15.03, -30, 30) == pytest.approx(14.97)
    assert generate.margin(-25.0, -30, 30) == pytest.approx(5.0)
    assert generate.margin(300.01, None, 300) == pytest.approx(-0.01)
    assert generate.margin(399.99, 400, None) == pytest.approx(-0.01)
    assert generate.margin(5.0, None, None) is None


def test_a_row_without_a_limit_has_no_worst():
    with pytest.raises(Error, match="no worst"):
        generate.worst([1.0, 2.0], None, None)


# The report's own pick, checked against its range

@pytest.mark.parametrize("row, text, value, where", [
    (ROW_MIN, "597.26 mV (at least 400) at sf_1v62; 10 values from 597.26 to 758.79", 597.26, "sf_1v62"),
    (ROW_MAX, "249.324 ps (at most 300) at ss_1v62 cbl=160f; 2 values from 248 to 249.32", 249.324,
     "ss_1v62 cbl=160f"),
    (ROW_BOTH, "15.02944 mV (at least -30, at most 30) at tt_1v80, 3sigma of 40 samples; "
               "4 values from -11.703 to 15.029", 15.029442219458106, "tt_1v80"),
    (ROW_BOTH, "-25.5 mV (at least -30, at most 30) at tt_1v62, 3sigma of 40 samples; "
               "4 values from -25.5 to 11.2", -25.5, "tt_1v62"),
])
def test_the_worst_and_its_corner_come_from_the_report(row, text, value, where):
    found = generate.row_result(row, report(row["name"], text, value), {})
    assert found["value"] == value
    assert found["where"] == where
    assert found["status"] == "met"


@pytest.mark.parametrize("row, text, value", [
    (ROW_MIN, "758.79 mV (at least 400) at ss_1v80; 10 values from 597.26 to 758.79", 758.79),
    (ROW_MAX, "248 ps (at most 300) at ss_1v62; 2 values from 248 to 249.32", 248.0),
    (ROW_BOTH, "-11.703 mV (at least -30, at most 30) at tt_1v62; 4 values from -11.703 to 15.029", -11.703),
])
def test_a_figure_that_is_not_the_worst_of_its_range_fails(row, text, value):
    with pytest.raises(Error, match="worst of the range"):
        generate.row_result(row, report(row["name"], text, value), {})


def test_a_limit_just_past_is_unmet_with_its_reason():
    text = "300.01 ps (at most 300) at ss_1v62; 2 values from 248 to 300.01"
    pending = {"quire:spec:resolve": "slow at the slow corner, two attempts in the study"}
    found = generate.row_result(ROW_MAX, report("resolve", text, 300.01, status="fail"), pending)
    assert found["status"] == "unmet"
    assert found["margin"] == pytest.approx(-0.01)
    lines = "\n".join(generate.rows_table([found], {"ss_1v62": {}}))
    assert "**unmet**" in lines and "-0.01 ps" in lines


def test_an_unmet_row_without_a_pending_reason_fails():
    text = "300.01 ps (at most 300) at ss_1v62"
    with pytest.raises(Error, match="no row of signoff/pending"):
        generate.row_result(ROW_MAX, report("resolve", text, 300.01, status="fail"), {})


def test_a_met_row_past_its_limit_fails():
    text = "399.99 mV (at least 400) at sf_1v62"
    with pytest.raises(Error, match="outside its limit"):
        generate.row_result(ROW_MIN, report("hold", text, 399.99), {})


def test_an_unknown_status_is_not_a_pass():
    text = "597.26 mV (at least 400) at sf_1v62"
    with pytest.raises(Error, match="neither passed nor failed"):
        generate.row_result(ROW_MIN, report("hold", text, 597.26, status="n/a"), {})


def test_a_missed_stretch_row_is_unmet_and_marked():
    note = "stretch row area, missed: 8.397 um2 (at most 5) at the bounding box of cell6t"
    row = {"name": "area", "figure": "cell6t.area_um2", "max": 5, "unit": "um2", "stretch": True, "own": False}
    found = generate.row_result(row, {**report("other", "1 (no limit)", 1.0), "figures": {"spec.area": 8.397},
                                      "checks": {"spec": {"items": [], "notes": [note]}}},
                                {"unmet:spec:area": "the edge shapes stick out"})
    assert found["status"] == "unmet" and found["stretch"]
    assert "**unmet**, stretch" in generate.rows_table([found], {})[2]


# Missing and garbled input

def test_a_report_without_a_row_fails():
    with pytest.raises(Error, match="no result of row hold"):
        generate.row_result(ROW_MIN, report("other", "597.26 mV (at least 400) at sf_1v62", 597.26), {})


def test_a_report_without_the_figure_fails():
    found = report("hold", "597.26 mV (at least 400) at sf_1v62", 597.26)
    del found["figures"]["spec.hold"]
    with pytest.raises(Error, match="no figure spec.hold"):
        generate.row_result(ROW_MIN, found, {})


def test_a_garbled_result_fails():
    with pytest.raises(Error, match="can't read the result"):
        generate.row_result(ROW_MIN, report("hold", "about 597 mV, fine", 597.0), {})


def test_a_figure_with_no_unit_fails():
    with pytest.raises(Error, match="gives no unit"):
        generate.row_result(ROW_MIN, report("hold", "597.26 (at least 400) at sf_1v62", 597.26), {})
    with pytest.raises(Error, match="has no unit"):
        generate.unit_of({"name": "odd", "figure": "snm6t.odd"})


def test_a_limit_other_than_the_specification_fails():
    with pytest.raises(Error, match="not the specification's"):
        generate.row_result(ROW_MIN, report("hold", "597.26 mV (at least 300) at sf_1v62", 597.26), {})


@pytest.mark.parametrize("text", ["{not json", "", "\xff\xfe"])
def test_a_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(Error, match="garbled"):
        generate.read_report(path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(Error, match="can't read"):
        generate.read_report(tmp_path / "report.json")


def test_a_partial_run_is_refused(tmp_path):
    found = json.loads(RUN_REPORT.read_text())
    found["verdict"] = "PARTIAL"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(found))
    with pytest.raises(Error, match="whole run"):
        generate.read_report(path)


def test_garbled_figures_fail(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"run": ')
    with pytest.raises(Error, match="garbled"):
        generate.read_figures(path)
    path.write_text('{"run": {}, "corners": {}, "pages": {"cell6t": {}}}')
    with pytest.raises(Error, match="no page cell8t"):
        generate.read_figures(path)


# Offset samples

def sample(folder, name, offset, load):
    path = folder / "spec" / "saoffset" / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* deck\n.param cbl={load}\n")
    (path / "run.log").write_text(f"offset = {offset}\n")


def test_offsets_are_read_by_place_and_load(tmp_path):
    sample(tmp_path, "tt_1v80_sample_0", 1.0, "160f")
    sample(tmp_path, "tt_1v80_sample_1", -2.0, "160f")
    sample(tmp_path, "tt_1v80_cbl_5f_sample_0", 0.5, "5f")
    found = generate.offsets(tmp_path)
    assert found == {"tt_1v80": {"cbl": "160f", "values": [1.0, -2.0]},
                     "tt_1v80 cbl=5f": {"cbl": "5f", "values": [0.5]}}


def test_a_sample_without_its_offset_fails(tmp_path):
    sample(tmp_path, "tt_1v80_sample_0", 1.0, "160f")
    (tmp_path / "spec" / "saoffset" / "tt_1v80_sample_0" / "run.log").write_text("no offset here\n")
    with pytest.raises(Error, match="one offset"):
        generate.offsets(tmp_path)


def test_a_sample_named_for_another_load_fails(tmp_path):
    sample(tmp_path, "tt_1v80_cbl_5f_sample_0", 1.0, "160f")
    with pytest.raises(Error, match="named for 5f"):
        generate.offsets(tmp_path)


def test_samples_that_do_not_give_the_reports_offset_fail():
    samples = {"tt_1v80": {"cbl": "160f", "values": [1.0, 2.0, 3.0]},
               "tt_1v62": {"cbl": "160f", "values": [1.0, 2.0, 4.0]}}
    rows = {"senseamp_offset": {"where": "tt_1v62", "least": -30, "most": 30, "value": 1.0},
            "senseamp_offset_light": {"where": "tt_1v62 cbl=5f", "least": -30, "most": 30, "value": 1.0}}
    with pytest.raises(Error, match="the samples give"):
        generate.check_offsets(samples, rows)


# The committed figures and pages

def committed():
    return generate.read_figures(FOLDER / "figures.json")


def test_a_datasheet_figure_is_the_runs_own():
    """The read SNM on the 6T page is the figure of the run's report.json, to the last bit."""
    figures = committed()
    run = json.loads(RUN_REPORT.read_text())
    rows = {row["row"]: row for row in figures["pages"]["cell6t"]["rows"]}
    assert rows["cell6t_read_snm"]["value"] == run["figures"]["spec.cell6t_read_snm"]
    assert figures["run"]["signoff"] == run["version"]


def test_every_row_of_the_run_is_on_a_page_as_the_report_gives_it():
    figures = committed()
    run = json.loads(RUN_REPORT.read_text())
    spec = generate.specification(CHECKOUT)
    pending = generate.read_pending(CHECKOUT / "signoff" / "pending")
    on_pages = {row["row"]: row for page in figures["pages"].values() for row in page["rows"]}
    assert set(on_pages) == set(spec["rows"])
    for name, row in spec["rows"].items():
        again = generate.row_result(row, run, pending)
        for key in ("value", "unit", "where", "least", "most", "status", "stretch", "own"):
            assert on_pages[name][key] == again[key], (name, key)


@pytest.mark.parametrize("page", list(generate.PAGES))
def test_each_page_is_its_figures_rendered(page):
    assert (FOLDER / f"{page}.md").read_text() == generate.render(page, committed())


def test_a_page_whose_ports_differ_from_the_configuration_fails():
    figures = copy.deepcopy(committed())
    figures["pages"]["cell6t"]["ports"]["cell6t"] = ["BL", "BLB", "WL", "VDD"]
    with pytest.raises(Error, match="describes the ports"):
        generate.render("cell6t", figures)


def test_the_paper_is_context_only():
    text = (FOLDER / "cell6t.md").read_text()
    context = text.split("## Context")[1]
    assert "never as a pass mark" in context
    assert "223" in context and "223" not in text.split("## Context")[0]


# Run folders, goals, layouts and the checkout

def test_a_missing_bench_folder_fails(tmp_path):
    with pytest.raises(Error, match="no folder"):
        generate.corner_folder(tmp_path, "snm6t", "sf_1v62 temp=-40")


def test_a_butterfly_without_its_sweep_fails(tmp_path):
    (tmp_path / "spec" / "snm6t" / "sf_1v62").mkdir(parents=True)
    with pytest.raises(Error, match="sf_1v62"):
        generate.butterflies(tmp_path, "snm6t", "sf_1v62", 1.62)


def bench_log(folder, text):
    path = folder / "spec" / "array8x8" / "tt_1v62"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


@pytest.mark.parametrize("wrote, split, margin", [(0, "-1.31357", 1313.57), (1, "1.2", 1200.0)])
def test_the_runs_split_is_read_in_the_written_direction(tmp_path, wrote, split, margin):
    bench_log(tmp_path, f"array_read 0 0 0 {wrote} 1.6 0.0 {split}\narray_read 0 0 1 1 1.6 0.0 1.3\n")
    assert generate.signoff_split(tmp_path) == pytest.approx(margin)


def test_a_run_without_its_first_read_fails(tmp_path):
    bench_log(tmp_path, "array_read 1 1 0 0 1.6 0.0 -1.3\n")
    with pytest.raises(Error, match="first read"):
        generate.signoff_split(tmp_path)


def test_a_deck_that_sets_no_load_fails(tmp_path):
    (tmp_path / "deck.spice").write_text("* no load\n")
    with pytest.raises(Error, match="cbl once"):
        generate.deck_load(tmp_path / "deck.spice")


def test_a_pending_row_without_a_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("unmet:spec:cell6t_area\n")
    with pytest.raises(Error, match="no reason"):
        generate.read_pending(tmp_path / "pending")


def test_a_goal_without_its_value_fails():
    goal = {"figure": "cell6t_read_snm_crosscheck", "value": "abs(spec.a - spec.b)", "max": 10}
    with pytest.raises(Error, match="no value"):
        generate.goal_result(goal, {"checks": {"goals": {"figures": {}, "items": []}}})


def test_a_goal_just_past_its_limit_is_unmet():
    goal = {"figure": "cell6t_read_snm_crosscheck", "value": "abs(spec.a - spec.b)", "max": 10}
    found = generate.goal_result(goal, {"checks": {"goals": {
        "figures": {"cell6t_read_snm_crosscheck": {"value": 10.01}},
        "items": [{"name": "cell6t_read_snm_crosscheck", "status": "fail", "text": "10.01 (at most 10)"}]}}})
    assert found["status"] == "unmet" and found["margin"] == pytest.approx(-0.01)


def test_a_layout_that_failed_is_not_printed():
    found = json.loads(RUN_REPORT.read_text())
    item = next(item for item in found["checks"]["drc"]["items"] if item["name"] == "cell6t")
    item["status"] = "fail"
    with pytest.raises(Error, match="drc of cell6t did not pass"):
        generate.layout_result(found, "cell6t")


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def test_the_run_is_named_by_a_clean_checkout_only(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "doc" / "datasheets").mkdir(parents=True)
    (tmp_path / "source.txt").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=quire", "-c", "user.email=quire@localhost", "commit", "-q", "-m", "one")
    (tmp_path / "doc" / "datasheets" / "page.md").write_text("draft\n")
    assert len(generate.run_commit(tmp_path)) == 40
    (tmp_path / "source.txt").write_text("two\n")
    with pytest.raises(Error, match="differs from its commit"):
        generate.run_commit(tmp_path)


def test_the_corner_drives_are_the_kits(tmp_path):
    """The drive figures that name the skewed corners, from an operating point at each section."""
    from quire import spice

    for process, (nfet, pfet) in generate.DRIVES.items():
        deck = tmp_path / f"{process}.spice"
        deck.write_text(f"* drive at {process}\n" + spice.model_header(spice.corner(process, 1.8))
                        + "VG g 0 1.8\nVD d 0 1.8\nVP p 0 0\nVS s 0 1.8\n"
                        + "XN d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                        + "XP p 0 s s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                        + ".control\nop\nprint -i(VD) i(VP)\n.endc\n.end\n")
        output = spice.run_ngspice(deck, tmp_path, timeout=120)
        found = dict(line.strip().split(" = ") for line in output.splitlines()
                     if line.strip().startswith(("-i(vd)", "i(vp)")))
        assert round(float(found["-i(vd)"]) * 1e6) == nfet, process
        assert round(float(found["i(vp)"]) * 1e6) == pfet, process


def test_the_pages_sizing_is_the_checkouts():
    """A sizing changed after the run leaves the pages stale, so it fails here until they are made again."""
    figures = committed()
    for page, about in generate.PAGES.items():
        found = figures["pages"][page]["sizing"]
        if about["design"]:
            assert found == generate.read_design(CHECKOUT, about["design"]), page
        else:
            assert found == {cell: generate.read_design(CHECKOUT, cell) for cell in about["cells"]
                             if (CHECKOUT / "quire" / "designs" / f"{cell}.toml").is_file()}, page
