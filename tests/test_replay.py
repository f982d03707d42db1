"""quire.replay: the Verilog model of array8x8, replayed on the committed patterns and held against SPICE."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from quire import pattern, pdk, replay
from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
SPICE_TABLE = replay.VIEWS / "checker_tt_1v80.txt"
HEADING = "# probe, 8 rows x 8 columns: each cycle writes the word into the row and reads it back\n"


def spice_words():
    """(cycle, row, written, read) of every line of the SPICE run's table."""
    lines = SPICE_TABLE.read_text().splitlines()
    assert "16e5fc9" in lines[0] and "--corner tt_1v80" in lines[0] and "extracted" in lines[0]
    words = []
    for line in lines:
        if line.startswith("#"):
            continue
        cycle, row, written, read = line.split()
        words.append((int(cycle), int(row), written, read))
    assert [word[0] for word in words] == list(range(16))
    return words


def words(result):
    return [(cycle.index, cycle.row, cycle.written, cycle.read) for cycle in result.cycles]


def pattern_file(folder, *lines):
    path = Path(folder) / "probe.txt"
    path.write_text(HEADING + "".join(line + "\n" for line in lines))
    return path


def apply(patch, folder):
    done = subprocess.run(["patch", "-p1", "-F0", "-i", str(CASES / patch)], cwd=folder, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


# Replays

def test_the_model_and_bench_compile_without_a_warning(tmp_path):
    done = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "image"), str(replay.MODEL),
                           str(replay.BENCH)], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stdout and not done.stderr, done.stdout + done.stderr


@pytest.mark.parametrize("name", pattern.NAMES)
def test_every_committed_pattern_reads_back_each_word(name, tmp_path):
    result = replay.replay(pattern.committed(name), tmp_path)
    assert result.errors == 0
    assert len(result.cycles) == 16
    assert all(cycle.read == cycle.written for cycle in result.cycles)


def test_the_checker_reads_the_words_of_the_spice_run(tmp_path):
    result = replay.replay(pattern.committed("checker"), tmp_path)
    assert words(result) == spice_words()


def test_a_flipped_bit_fails_the_checker(tmp_path):
    (tmp_path / "model").mkdir()
    shutil.copy(replay.MODEL, tmp_path / "model")
    apply("array8x8_flip_bit.patch", tmp_path / "model")
    result = replay.replay(pattern.committed("checker"), tmp_path / "build", model=tmp_path / "model" / "array8x8.v")
    assert result.errors == 2
    assert [(cycle.index, cycle.read) for cycle in result.cycles if cycle.read != cycle.written] == \
        [(5, "01011101"), (13, "10100010")]
    assert words(result) != spice_words()


def test_rows_0_and_7_replay(tmp_path):
    result = replay.replay(pattern_file(tmp_path, "0 7 11110000", "1 0 00001111"), tmp_path)
    assert words(result) == [(0, 7, "11110000", "11110000"), (1, 0, "00001111", "00001111")]


@pytest.mark.parametrize("row", [0, 7])
def test_a_row_read_before_any_write_is_x(row, tmp_path):
    assert replay.read_unwritten(row, tmp_path) == "xxxxxxxx"


@pytest.mark.parametrize("row", [-1, 8])
def test_a_read_only_row_outside_the_array_is_refused(row, tmp_path):
    with pytest.raises(QuireError, match=rf"^replay: \+read_only=ROW names row {row};"):
        replay.read_unwritten(row, tmp_path)


# Refusals of the bench

@pytest.mark.parametrize("lines, reason", [
    (["0 0 10101010", "1 1 0101O101"], r"line 3: the word 0101O101 is not 8 binary digits"),
    (["0 0 10101010", "garbled"], r"line 3: can't read it as 'cycle row word'"),
    (["0 0 10101010 1"], r"line 2: can't read it as 'cycle row word'"),
    (["0 8 10101010"], r"line 2: row 8 of an array of 8 rows"),
    (["0 -1 10101010"], r"line 2: row -1 of an array of 8 rows"),
    (["0 0 1010101"], r"line 2: the word 1010101 is not 8 binary digits"),
    (["0 0 101010101"], r"line 2: the word 101010101 is not 8 binary digits"),
    (["0 0 10101010", "2 1 01010101"], r"line 3: cycle 2 where cycle 1 was expected"),
    ([], r"holds no cycle"),
])
def test_a_bad_pattern_is_refused(lines, reason, tmp_path):
    path = pattern_file(tmp_path, *lines)
    with pytest.raises(QuireError, match=rf"^replay: {re.escape(str(path))} .*{reason}"):
        replay.replay(path, tmp_path)


def test_a_missing_pattern_is_refused(tmp_path):
    with pytest.raises(QuireError, match=r"^replay: can't open the pattern .*absent\.txt$"):
        replay.replay(tmp_path / "absent.txt", tmp_path)


@pytest.mark.parametrize("present, missing", [([], "iverilog"), (["iverilog"], "vvp")])
def test_a_missing_tool_fails_with_one_line(present, missing, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in present:
        os.symlink(shutil.which(tool), tools / tool)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(QuireError, match=rf"^{missing} is not on PATH") as error:
        replay.replay(pattern.committed("checker"), tmp_path / "build")
    assert "\n" not in str(error.value)


def test_a_compile_error_fails_with_one_line(tmp_path):
    broken = tmp_path / "array8x8.v"
    broken.write_text(replay.MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(QuireError, match=r"^iverilog failed with exit \d+: ") as error:
        replay.replay(pattern.committed("checker"), tmp_path / "build", model=broken)
    assert "\n" not in str(error.value)


def test_a_failing_vvp_fails_with_one_line(tmp_path):
    image = tmp_path / "garbled.vvp"
    image.write_text("not an image\n")
    with pytest.raises(QuireError, match=r"^vvp failed with exit \d+: ") as error:
        replay.run(["vvp", "-n", str(image)])
    assert "\n" not in str(error.value)


def test_a_tool_past_its_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pdk, "TIMEOUT", 0.001)
    with pytest.raises(QuireError, match=r"^iverilog did not finish within 0.001 s$"):
        replay.replay(pattern.committed("checker"), tmp_path)


# The runner's reading of the bench's output

CHECKER = [f"cycle {index} row {cycle.row} written {cycle.word} read {cycle.word}"
           for index, cycle in enumerate(pattern.cycles("checker", 8, 8))]


@pytest.mark.parametrize("lines, reason", [
    (CHECKER[:5] + CHECKER[6:] + ["errors = 0"], r"printed cycle 6 where cycle 5 was due"),
    (CHECKER[:6] + CHECKER[5:] + ["errors = 0"], r"printed cycle 5 where cycle 6 was due"),
    (CHECKER[:-1] + ["errors = 0"], r"cycles that differ"),
    (CHECKER, r"printed no error count"),
    (CHECKER + ["errors = 0", "errors = 0"], r"unexpected line: 'errors = 0'"),
    (CHECKER[:3] + ["cycle 3 row 3 written 01010101 read 0101010"] + CHECKER[4:] + ["errors = 0"],
     r"unexpected line"),
    (CHECKER + ["array8x8: WL2 rose at 1.00 ns", "errors = 0"], r"unexpected line: 'array8x8: WL2"),
    (CHECKER[:2] + [CHECKER[2].replace("read 10101010", "read 10101x10")] + CHECKER[3:] + ["errors = 0"],
     r"counted 0 errors, but its words differ in 1 bits"),
    (CHECKER + ["errors = 1"], r"counted 1 errors, but its words differ in 0 bits"),
])
def test_the_bench_output_is_read_strictly(lines, reason, tmp_path, monkeypatch):
    monkeypatch.setattr(replay, "run", lambda command: lines if command[0] == "vvp" else [])
    with pytest.raises(QuireError, match=reason):
        replay.replay(pattern.committed("checker"), tmp_path)


@pytest.mark.parametrize("lines", [[], ["row 3 read xxxxxxxx"], ["row 2 read xxxxxxxx", "row 2 read xxxxxxxx"],
                                   ["row 2 read xxxxxxx"]])
def test_the_unwritten_read_is_read_strictly(lines, tmp_path, monkeypatch):
    monkeypatch.setattr(replay, "run", lambda command: lines if command[0] == "vvp" else [])
    with pytest.raises(QuireError, match=r"^the read of row 2 printed \d+ lines, not one 'row 2 read WORD'$"):
        replay.read_unwritten(2, tmp_path)


# The model's own errors, driven through its ports by a small bench

PROBE = """`timescale 1ns / 1ps
module probe;
    reg  [7:0] bl_drive = 8'bz, blb_drive = 8'bz, wl = 8'b0;
    wire [7:0] bl, blb;
    wire       vdd = 1'b1, vss = 1'b0;
    assign bl = bl_drive;
    assign blb = blb_drive;
    assign (weak1, highz0) bl = 8'hff;
    assign (weak1, highz0) blb = 8'hff;
    reg  [7:0] bl_pull = 8'bz, blb_pull = 8'bz;
    assign (pull0, pull1) bl = bl_pull;
    assign (pull0, pull1) blb = blb_pull;
    array8x8 array (PORTS, .VDD(vdd), .VSS(vss));

    task pulse(input integer row, input [7:0] bits, input [7:0] complement);
        begin
            bl_drive = bits;
            blb_drive = complement;
            #1 wl[row] = 1'b1;
            #1 wl[row] = 1'b0;
            #1;
        end
    endtask

    // The word line rises on precharged bitlines, and 0.3 ns later the drivers take the given levels
    // for the rest of a 1 ns pulse, as in a late write
    task late(input integer row, input [7:0] bl_late, input [7:0] blb_late);
        begin
            bl_drive = 8'hff;
            blb_drive = 8'hff;
            #1 bl_drive = 8'bz;
            blb_drive = 8'bz;
            #0.2 wl[row] = 1'b1;
            #0.3 bl_drive = bl_late;
            blb_drive = blb_late;
            #0.7 wl[row] = 1'b0;
            #0.2 bl_drive = 8'bz;
            blb_drive = 8'bz;
            #0.2;
        end
    endtask

    task sense(input integer row);
        begin
            bl_drive = 8'bz;
            blb_drive = 8'bz;
            #1 wl[row] = 1'b1;
            #0.5 $display("row %0d BL %b BLB %b", row, bl, blb);
            wl[row] = 1'b0;
            #1;
        end
    endtask

    initial begin
        #1;
        pulse(1, 8'b11001100, 8'b00110011);
        STEPS
        sense(1);
        $finish(0);
    end
endmodule
"""
PORTS = ", ".join([f".BL{c}(bl[{c}])" for c in range(8)] + [f".BLB{c}(blb[{c}])" for c in range(8)]
                  + [f".WL{r}(wl[{r}])" for r in range(8)])
GOOD_ROW_1 = "row 1 BL 11001100 BLB 00110011"


def probe(folder, steps):
    bench = folder / "probe.v"
    bench.write_text(PROBE.replace("PORTS", PORTS).replace("STEPS", steps))
    image = folder / "probe.vvp"
    done = subprocess.run(["iverilog", "-g2005", "-o", str(image), str(replay.MODEL), str(bench)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_a_clean_write_and_read_raise_no_complaint(tmp_path):
    lines = probe(tmp_path, "pulse(2, 8'b00000001, 8'b11111110); sense(2);")
    assert lines == ["row 2 BL 00000001 BLB 11111110", GOOD_ROW_1]


def test_the_precharge_overrides_a_read(tmp_path):
    steps = ("bl_drive = 8'bz; blb_drive = 8'bz; #1 wl[1] = 1'b1; #0.5 $display(\"read BL %b BLB %b\", bl, blb); "
             "bl_drive = 8'hff; blb_drive = 8'hff; #0.5 $display(\"precharged BL %b BLB %b\", bl, blb); "
             "wl[1] = 1'b0; #1;")
    lines = probe(tmp_path, steps)
    assert lines == ["read BL 11001100 BLB 00110011", "precharged BL 11111111 BLB 11111111", GOOD_ROW_1]


@pytest.mark.parametrize("bits, complement", [
    ("8'b00000001", "8'b11111111"),
    ("8'b00000000", "8'b11111110"),
    ("8'b0000000x", "8'b11111110"),
    ("8'b0000000x", "8'b1111111x"),
])
def test_a_mixed_or_unknown_bitline_state_makes_the_row_x(bits, complement, tmp_path):
    lines = probe(tmp_path, f"pulse(2, 8'b11110000, 8'b00001111); pulse(2, {bits}, {complement}); sense(2);")
    assert len(lines) == 3 and lines[0].startswith("array8x8: WL2 rose at ")
    assert lines[0].endswith("neither a write nor a read; row 2 is now x")
    assert lines[1:] == ["row 2 BL xxxxxxxx BLB xxxxxxxx", GOOD_ROW_1]


def test_two_word_lines_high_make_both_rows_x(tmp_path):
    steps = ("pulse(2, 8'b11110000, 8'b00001111); pulse(3, 8'b00001111, 8'b11110000); "
             "wl[2] = 1'b1; #1 wl[3] = 1'b1; #1 wl = 8'b0; #1; sense(2); sense(3);")
    lines = probe(tmp_path, steps)
    assert len(lines) == 4 and lines[0].startswith("array8x8: word lines 00001100 high together at ")
    assert lines[1:] == ["row 2 BL xxxxxxxx BLB xxxxxxxx", "row 3 BL xxxxxxxx BLB xxxxxxxx", GOOD_ROW_1]


def test_an_unknown_word_line_makes_every_row_x(tmp_path):
    lines = probe(tmp_path, "wl[4] = 1'bx; #1 wl[4] = 1'b0; #1;")
    assert len(lines) == 2 and lines[0].startswith("array8x8: word lines 000x0000 unknown at ")
    assert lines[1] == "row 1 BL xxxxxxxx BLB xxxxxxxx"


# Bitlines driven while a word line is high

# Row 5 holds 0x0F, written as 00001111 (column 0 last). A write driver pulls one line of its column
# low and leaves the other to the keeper, as the replay bench's do.
HOLD_0F = "pulse(5, 8'b00001111, 8'b11110000); "
ROW_5_F0 = "row 5 BL 11110000 BLB 00001111"
ROW_5_0F = "row 5 BL 00001111 BLB 11110000"
ROW_5_X = "row 5 BL xxxxxxxx BLB xxxxxxxx"
NEITHER = "neither a write nor a read; row 5 is now x"
AS_STRONG = "with a bitline driver as strong as the read; row 5 is now x"
IN_PULSE = [
    pytest.param("late(5, 8'bzzzz0000, 8'b0000zzzz);", ROW_5_F0, None, id="late write"),
    pytest.param("late(5, 8'b11110000, 8'b00001111);", ROW_5_F0, None, id="late write on both lines"),
    pytest.param("late(5, 8'b0000zzzz, 8'bzzzz0000);", ROW_5_0F, None, id="late write of the stored word"),
    pytest.param("bl_drive = 8'bz; blb_drive = 8'bz; #1 wl[5] = 1'b1; #0.3 bl_drive = 8'bzzzz0000; "
                 "blb_drive = 8'b0000zzzz; #0.3 bl_drive = 8'bz; blb_drive = 8'bz; #0.4 wl[5] = 1'b0; #1;", ROW_5_F0,
                 None, id="late write released inside the pulse"),
    pytest.param("bl_drive = 8'b0000zzzz; blb_drive = 8'bzzzz0000; #1 wl[5] = 1'b1; "
                 "#0.5 bl_drive = 8'bzzzz0000; blb_drive = 8'b0000zzzz; #0.5 wl[5] = 1'b0; #1;", ROW_5_F0, None,
                 id="new word inside a write pulse"),
    pytest.param("late(5, 8'bzzzzzz00, 8'bzzzzzzzz);", ROW_5_X, NEITHER, id="late drive of two columns"),
    pytest.param("late(5, 8'bzzzz0000, 8'b0000zzz0);", ROW_5_X, NEITHER, id="late drive with both lines low"),
    pytest.param("late(5, 8'bzzzz000x, 8'b0000zzzz);", ROW_5_X, NEITHER, id="late drive with one line unknown"),
    pytest.param("bl_drive = 8'bz; blb_drive = 8'bz; #1 wl[5] = 1'b1; #0.3 bl_pull = 8'hff; blb_pull = 8'hff; "
                 "#0.7 wl[5] = 1'b0; #0.2 bl_pull = 8'bz; blb_pull = 8'bz; #0.2;", ROW_5_X, AS_STRONG,
                 id="precharge as strong as the read"),
]


@pytest.mark.parametrize("steps, read, complaint", IN_PULSE)
def test_bitlines_driven_while_the_word_line_is_high(steps, read, complaint, tmp_path):
    lines = probe(tmp_path, HOLD_0F + steps + " sense(5);")
    if complaint:
        assert len(lines) == 3 and lines[0].startswith("array8x8: WL5 high at ")
        assert lines[0].endswith(complaint)
        lines = lines[1:]
    assert lines == [read, GOOD_ROW_1]
