"""quire.arraybench: the pattern deck, the figures read from its output, and quire array's refusals."""

import re
from pathlib import Path

import pytest

from quire import arraybench, cli, pattern, spice
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def output(reads, cycles=None, rows=2, cols=2, starts=None):
    """What the deck prints: reads are (cycle, row, column, wrote, out, outb, split). Each cell starts on
    the complement of its first bit unless starts gives (row, column, bit, q, qb) lines."""
    cycles = cycles if cycles is not None else 1 + max(read[0] for read in reads)
    lines = ["Circuit: * stand-in", f"array_bench cycles {cycles} rows {rows} columns {cols}"]
    if starts is None:
        first = {}
        for cycle, row, column, wrote, *_ in reads:
            first.setdefault((row, column), wrote)
        starts = [(row, column, bit, 0.0 if bit else VDD, VDD if bit else 0.0)
                  for (row, column), bit in sorted(first.items())]
    lines += [f"array_start {r} {k} {b} {q:g} {qb:g}" for r, k, b, q, qb in starts]
    lines += [f"array_read {c} {r} {k} {w} {o:g} {ob:g} {s:g}" for c, r, k, w, o, ob, s in reads]
    return "\n".join(lines) + "\n"


def good_reads(splits=(0.5, 0.4, 0.3, 0.2)):
    """Two cycles of a 2-column array, every bit read right; the splits in the written direction."""
    wrote = [(0, 0, 0, 1), (0, 0, 1, 0), (1, 1, 0, 0), (1, 1, 1, 1)]
    reads = []
    for (cycle, row, column, bit), split in zip(wrote, splits):
        out, outb = (VDD, 0.0) if bit else (0.0, VDD)
        reads.append((cycle, row, column, bit, out, outb, split if bit else -split))
    return reads


# Figures

def test_every_bit_right_gives_no_error_and_the_least_split():
    result = arraybench.figures(output(good_reads()), VDD)
    assert result.errors == 0
    assert result.bl_swing == pytest.approx(200.0)
    assert [cycle.wrote for cycle in result.cycles] == ["01", "10"]
    assert [cycle.read for cycle in result.cycles] == ["01", "10"]
    assert [cycle.least_split for cycle in result.cycles] == pytest.approx([400.0, 200.0])


def test_the_least_split_is_found_in_either_order():
    first = arraybench.figures(output(good_reads((0.1, 0.4, 0.3, 0.2))), VDD)
    last = arraybench.figures(output(good_reads((0.4, 0.3, 0.2, 0.1))), VDD)
    assert first.bl_swing == pytest.approx(100.0)
    assert last.bl_swing == pytest.approx(100.0)
    assert first.cycles[0].least_split == pytest.approx(100.0)
    assert last.cycles[1].least_split == pytest.approx(100.0)


def test_a_bit_read_wrong_is_an_error_and_its_split_goes_negative():
    reads = good_reads()
    cycle, row, column, wrote, _, _, split = reads[2]
    reads[2] = (cycle, row, column, wrote, VDD, 0.0, -split)
    result = arraybench.figures(output(reads), VDD)
    assert result.errors == 1
    assert result.cycles[1].read == "11"
    assert result.bl_swing == pytest.approx(-300.0)


def test_an_output_pair_between_its_rails_is_an_error():
    reads = good_reads()
    cycle, row, column, wrote, _, _, split = reads[0]
    reads[0] = (cycle, row, column, wrote, 0.9, 0.9, split)
    result = arraybench.figures(output(reads), VDD)
    assert result.errors == 1
    assert result.cycles[0].read == "0x"


def test_decision_thresholds_just_inside_and_outside():
    high, low = (1 - arraybench.DECIDED) * VDD, arraybench.DECIDED * VDD
    read = arraybench.Read(0, 0, 0, 1, high + 1e-3, low - 1e-3, 0.3)
    assert read.bit(VDD) == 1
    read = arraybench.Read(0, 0, 0, 1, high - 1e-3, low - 1e-3, 0.3)
    assert read.bit(VDD) is None
    read = arraybench.Read(0, 0, 0, 0, low - 1e-3, high + 1e-3, -0.3)
    assert read.bit(VDD) == 0
    read = arraybench.Read(0, 0, 0, 0, low + 1e-3, high + 1e-3, -0.3)
    assert read.bit(VDD) is None


def test_a_missing_read_is_refused():
    with pytest.raises(QuireError, match="1 reads missing"):
        arraybench.figures(output(good_reads()[:3], cycles=2), VDD)


def test_a_repeated_read_is_refused():
    reads = good_reads()
    with pytest.raises(QuireError, match="read twice"):
        arraybench.figures(output(reads + reads[:1]), VDD)


@pytest.mark.parametrize("line, words", [
    ("array_read 0 0 0 1 1.8 0 nan", "finite"),
    ("array_read 0 0 0 1 1.8 0 0.3x", "can't read"),
    ("array_read 0 0 0 1 1.8 0", "can't read"),
    ("array_read 5 0 0 1 1.8 0 0.3", "outside"),
])
def test_a_garbled_read_is_refused(line, words):
    text = output(good_reads()) + line + "\n"
    with pytest.raises(QuireError, match=words):
        arraybench.figures(text, VDD)


def right_starts():
    """good_reads writes 1, 0, 0, 1 first into (0, 0), (0, 1), (1, 0), (1, 1)."""
    return [(0, 0, 1, 0.0, VDD), (0, 1, 0, VDD, 0.0), (1, 0, 0, VDD, 0.0), (1, 1, 1, 0.0, VDD)]


def test_right_starts_pass():
    assert arraybench.figures(output(good_reads(), starts=right_starts()), VDD).errors == 0


def test_a_cell_that_did_not_start_on_the_complement_is_refused():
    starts = right_starts()
    starts[0] = (0, 0, 1, VDD, 0.0)
    with pytest.raises(QuireError, match="row 0 column 0 starts at q = 1.800 V"):
        arraybench.figures(output(good_reads(), starts=starts), VDD)
    # A cell left between its rails by a lost .ic
    starts[0] = (0, 0, 1, 0.8, 0.8)
    with pytest.raises(QuireError, match="row 0 column 0 starts at q = 0.800 V"):
        arraybench.figures(output(good_reads(), starts=starts), VDD)


def test_a_missing_or_mislabelled_start_is_refused():
    with pytest.raises(QuireError, match="no starting state of the cell at row 0 column 0"):
        arraybench.figures(output(good_reads(), starts=right_starts()[1:]), VDD)
    starts = right_starts()
    starts[0] = (0, 0, 0, 0.0, VDD)
    with pytest.raises(QuireError, match="first written 1, but the deck started it for a 0"):
        arraybench.figures(output(good_reads(), starts=starts), VDD)
    with pytest.raises(QuireError, match="can't read"):
        arraybench.figures(output(good_reads()) + "array_start 0 0 1 0.0\n", VDD)


def test_output_without_its_heading_is_refused():
    text = "\n".join(line for line in output(good_reads()).splitlines() if not line.startswith("array_bench"))
    with pytest.raises(QuireError, match="array_bench"):
        arraybench.figures(text, VDD)


def test_a_bad_supply_is_refused():
    with pytest.raises(QuireError, match="vdd"):
        arraybench.figures(output(good_reads()), 0)


def test_post_step_needs_its_folder_and_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(QuireError, match="SIGNOFF_DIR"):
        arraybench.post()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(QuireError, match="run.log"):
        arraybench.post()
    (tmp_path / "run.log").write_text("Circuit: * nothing was read\n")
    with pytest.raises(QuireError, match="array_bench"):
        arraybench.post()


def test_post_step_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(output(good_reads()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert arraybench.post() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["errors = 0", "bl_swing = 200.00"]


# Deck

def test_deck_starts_every_cell_on_the_complement_of_its_first_bit():
    cycles = pattern.cycles("checker", 2, 2)
    text = arraybench.deck(cycles, 2, 2)
    ics = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    # checker writes 0 into (0, 0) first, so that cell starts at 1
    assert "v(xarray.xr0c0.q)={vdd}" in ics and "v(xarray.xr0c0.qb)=0" in ics
    assert "v(xarray.xr0c1.q)=0" in ics and "v(xarray.xr1c0.q)=0" in ics and "v(xarray.xr1c1.q)={vdd}" in ics
    flat = arraybench.deck(cycles, 2, 2, flat=True)
    assert "v(xarray.xr0c0_q)={vdd}" in flat


def test_deck_has_its_devices_on_every_column_and_no_switch():
    text = arraybench.deck(pattern.cycles("checker", 2, 3), 2, 3)
    lines = text.splitlines()
    assert sum(line.startswith("XSA") and line.endswith(" senseamp") for line in lines) == 3
    assert sum(line.startswith("XMPC_") and "pfet_01v8" in line for line in lines) == 6
    assert sum(line.startswith("XMWD_") and "nfet_01v8" in line for line in lines) == 6
    assert not [line for line in lines if re.match(r"^[SsWw]\w* ", line)]
    assert not [line for line in lines if re.match(r"^\s*\.(lib|include|subckt)\b", line, re.IGNORECASE)]
    assert sum(line.startswith("echo array_read") for line in lines) == 4 * 3


def test_deck_write_drivers_follow_the_bits():
    cycles = [pattern.Cycle(0, (0, 1))]
    text = arraybench.deck(cycles, 1, 2)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("VWD")}
    # A pulse has four PWL points past the start; a driver left off has none
    assert sources["VWD0"].count("{vdd}") == 2 and sources["VWDB0"].count("{vdd}") == 0
    assert sources["VWD1"].count("{vdd}") == 0 and sources["VWDB1"].count("{vdd}") == 2


def test_deck_refuses_ports_that_do_not_fit():
    cycles = pattern.cycles("checker", 2, 2)
    with pytest.raises(QuireError, match="missing BLB1"):
        arraybench.deck(cycles, 2, 2, ports=["BL0", "BL1", "BLB0", "WL0", "WL1", "VDD", "VSS"])
    with pytest.raises(QuireError, match="unknown RBL0"):
        arraybench.deck(cycles, 2, 2, ports=["BL0", "BL1", "BLB0", "BLB1", "WL0", "WL1", "VDD", "VSS", "RBL0"])
    with pytest.raises(QuireError, match="outside the array"):
        arraybench.deck(pattern.cycles("checker", 3, 2), 2, 2)


def test_signoff_deck_is_the_committed_checker(tmp_path):
    path = arraybench.signoff_deck(tmp_path)
    text = path.read_text()
    assert text.splitlines()[0] == "* array8x8 write-and-read pattern checker, 16 cycles"
    assert "echo array_bench cycles 16 rows 8 columns 8" in text
    assert text == arraybench.deck(pattern.cycles("checker", 8, 8), 8, 8,
                                   note=f"{pattern.FOLDER}/checker_8x8.txt")


# quire array refusals

@pytest.mark.parametrize("words, said", [
    (["cell6t", "--rows", "17"], "1 to 16 rows"),
    (["cell6t", "--cols", "0"], "1 to 16 columns"),
    (["cell6t", "--pattern", "march"], "unknown pattern 'march'"),
    (["nokit_cell"], "unknown cell 'nokit_cell'"),
    (["cell8t"], "cell8t has WBL"),
    (["cell6t", "--rows", "4", "--cols", "4"], "use --netlist schematic"),
    (["cell6t", "--corner", "nokit_1v80"], "unknown corner"),
])
def test_quire_array_refuses_with_one_line(words, said, capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["array", *words]) == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert said in error


# The 2x2 bench at tt 1.8 V, clean and with each planted fault

CORNER = "tt_1v80"


def apply(patch, folder):
    import subprocess

    done = subprocess.run(["patch", "-p1", "-F0", "-i", str(CASES / patch)], cwd=folder, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


@pytest.fixture(scope="module")
def two_by_two(tmp_path_factory):
    """The 2x2 array from the tiler, its schematic netlists and the checker deck, in a folder."""
    folder = tmp_path_factory.mktemp("array2x2")
    subckt, ports, _, _ = arraybench.build("cell6t", 2, 2, folder, "schematic")
    text = arraybench.deck(pattern.cycles("checker", 2, 2), 2, 2, array=subckt, ports=ports, name="checker")
    (folder / "array_2x2.spice").write_text(text)
    return folder


def run_copy(source, folder, patch=None):
    import shutil

    shutil.copytree(source, folder)
    if patch:
        apply(patch, folder)
    cells = "".join(arraybench.subckt_text(folder / name, cell, cell)
                    for name, cell in (("cell6t_2x2.spice", "cell6t_2x2"), ("cell6t.spice", "cell6t"),
                                       ("senseamp.spice", "senseamp")))
    entry = {corner.name: corner for corner in spice.corners()}[CORNER]
    path = arraybench.write_run(folder / "run", entry, (folder / "array_2x2.spice").read_text(), cells)
    output = arraybench.run_ngspice(path, folder / "run", arraybench.stop_time(4), timeout=120)
    return arraybench.figures(output, entry.vdd)


def test_clean_two_by_two_reads_every_bit(two_by_two, tmp_path):
    result = run_copy(two_by_two, tmp_path / "clean")
    assert result.errors == 0
    assert [cycle.read for cycle in result.cycles] == ["10", "01", "01", "10"]
    assert result.bl_swing > 0


def test_a_cell_stuck_at_0_is_caught(two_by_two, tmp_path):
    result = run_copy(two_by_two, tmp_path / "stuck", "array_stuck_at_0.patch")
    assert result.errors > 0
    # Row 0 column 1 is written 1 in the first cycle and 0 in the third
    assert result.cycles[0].read[0] != "1"
    assert result.cycles[2].read == "01"


def test_a_dead_write_driver_is_caught(two_by_two, tmp_path):
    result = run_copy(two_by_two, tmp_path / "dead", "array_dead_driver.patch")
    assert result.errors > 0
    # Column 1 (the first digit) keeps each cell's starting complement: row 0 was to take 1 first, row 1
    # 0 first. Column 0 reads back what was written.
    assert [cycle.read[0] for cycle in result.cycles] == ["0", "1", "0", "1"]
    assert [cycle.read[1] for cycle in result.cycles] == ["0", "1", "1", "0"]


@pytest.mark.parametrize("patch", ["array_stuck_at_0.patch", "array_dead_driver.patch"])
def test_planted_patches_say_they_are_test_bugs(patch):
    assert "deliberate test bug" in (CASES / patch).read_text().splitlines()[0].lower()
