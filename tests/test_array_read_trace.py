"""The array bench's traced read: the deck's wrdata line, the trace reader and one_read's refusals."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from quire import arraybench, pattern, pdk, spice
from quire.pdk import QuireError

CHECKOUT = Path(__file__).resolve().parents[1]
CORNER = "tt_1v62"
HEADING = "time v(bl0) v(blb0) v(wl0) v(sae)"
STUB_CELLS = (".subckt array8x8 " + " ".join(f"BL{column}" for column in range(8)) + " "
              + " ".join(f"BLB{column}" for column in range(8)) + " "
              + " ".join(f"WL{row}" for row in range(8)) + " VDD VSS\n.ends array8x8\n"
              ".subckt senseamp BL BLB SAE OUT OUTB VDD VSS\n.ends senseamp\n")


def corner():
    return {entry.name: entry for entry in spice.corners()}[CORNER]


def first_cycle():
    return pattern.cycles("checker", 8, 8)[:1]


def control(text):
    return text.split(".control\n", 1)[1].splitlines()


# Deck

def test_the_default_deck_has_no_traces():
    cycles = pattern.cycles("checker", 8, 8)
    default = arraybench.deck(cycles, 8, 8, name="checker", note="a note")
    assert default == arraybench.deck(cycles, 8, 8, name="checker", note="a note", traces=(), trace_file="other.txt")
    assert not [line for line in default.splitlines() if line.startswith(("wrdata", "set wr_"))]
    linearize = [line for line in control(default) if line.startswith("linearize")]
    assert linearize == ["linearize " + " ".join(f"v(out{column}) v(outb{column}) v(bl{column}) v(blb{column})"
                                                 for column in range(8))]


def test_a_traced_deck_writes_the_vectors_once_after_linearize():
    traced = arraybench.deck(first_cycle(), 8, 8, flat=True, traces=arraybench.READ_TRACES, trace_file="read.txt")
    lines = control(traced)
    wrdata = [line for line in lines if line.startswith("wrdata")]
    assert wrdata == ["wrdata read.txt v(bl0) v(blb0) v(wl0) v(sae)"]
    linearize = [index for index, line in enumerate(lines) if line.startswith("linearize")]
    assert len(linearize) == 1 and linearize[0] < lines.index(wrdata[0])
    vectors = lines[linearize[0]].split()[1:]
    assert all(vectors.count(vector) == 1 for vector in arraybench.READ_TRACES)

    # Nothing else changes
    plain = arraybench.deck(first_cycle(), 8, 8, flat=True)
    kept = [line for line in traced.splitlines() if not line.startswith(("wrdata", "set wr_", "linearize"))]
    assert kept == [line for line in plain.splitlines() if not line.startswith("linearize")]


@pytest.mark.parametrize("traces, trace_file", [(["bl0"], "t.txt"), (["v(bl0) v(blb0)"], "t.txt"),
                                                (["v(bl0)", "v(bl0)"], "t.txt"), (["v(bl0)"], "a b.txt"),
                                                (["v(bl0)"], "../t.txt")])
def test_a_garbled_trace_request_is_refused(traces, trace_file):
    with pytest.raises(QuireError):
        arraybench.deck(first_cycle(), 8, 8, traces=traces, trace_file=trace_file)


# Trace reader

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_reader_gives_the_time_and_each_trace(tmp_path):
    path = write(tmp_path / "t.txt", [HEADING, " 0.0e+00  1.62 1.62 0 0 ", " 5.0e-11  1.5 1.62 0.8 0 "])
    time_axis, values = arraybench.read_traces(path, arraybench.READ_TRACES)
    assert time_axis.tolist() == [0.0, 5e-11]
    assert values["v(bl0)"].tolist() == [1.62, 1.5]
    assert values["v(wl0)"].tolist() == [0.0, 0.8]


def test_a_missing_trace_file_is_refused(tmp_path):
    with pytest.raises(QuireError, match="can't read"):
        arraybench.read_traces(tmp_path / "t.txt", arraybench.READ_TRACES)


@pytest.mark.parametrize("lines, message", [
    ([HEADING, "0 1.62 1.62 0 0", "5e-11 1.5x 1.62 0 0"], "can't read"),
    ([HEADING, "0 1.62 1.62 0 0", "5e-11 nan 1.62 0 0"], "not a finite"),
    ([HEADING, "0 1.62 1.62 0 0", "5e-11 1.5 1.62 0"], "unequal length"),
    (["time v(bl0) v(blb0)", "0 1.62 1.62", "5e-11 1.5 1.62"], "heading"),
    ([HEADING, "0 1.62 1.62 0 0"], "too few"),
    ([HEADING, "0 1.62 1.62 0 0", "0 1.5 1.62 0 0"], "does not rise"),
])
def test_a_garbled_trace_file_is_refused(tmp_path, lines, message):
    with pytest.raises(QuireError, match=message):
        arraybench.read_traces(write(tmp_path / "t.txt", lines), arraybench.READ_TRACES)


# one_read on a stand-in ngspice

def printed(columns=range(8), split=-0.5):
    """What the one-cycle deck prints, column 0 with the given split and every cell started right."""
    bits = first_cycle()[0].bits
    vdd = corner().vdd
    lines = ["array_bench cycles 1 rows 8 columns 8"]
    lines += [f"array_start 0 {column} {bit} {0 if bit else vdd} {vdd if bit else 0}"
              for column, bit in enumerate(bits)]
    for column in columns:
        out, outb = (vdd, 0) if bits[column] else (0, vdd)
        lines.append(f"array_read 0 0 {column} {bits[column]} {out} {outb} {split if column == 0 else 0.5}")
    return "\n".join(lines) + "\n"


def written(split=-0.5):
    time_axis = np.arange(181) * arraybench.STEP * 1e-9
    rows = [HEADING] + [f"{moment:.8e} {1.62 + split:.8e} 1.62 0 0" for moment in time_axis]
    return "\n".join(rows) + "\n"


def stand_in(monkeypatch, output, trace_text):
    def run(path, folder, stop_ns, timeout=0):
        if trace_text is not None:
            (Path(folder) / arraybench.TRACE_FILE).write_text(trace_text)
        return output
    monkeypatch.setattr(arraybench, "run_ngspice", run)


def test_one_read_gives_the_split_of_array_read(monkeypatch, tmp_path):
    stand_in(monkeypatch, printed(), written())
    result = arraybench.one_read(STUB_CELLS, corner(), tmp_path)
    assert result.margin == pytest.approx(0.5)
    assert result.sae_index == 113 and result.sae_time == pytest.approx(5.65)
    assert len(result.time) == len(result.bl) == len(result.sense_enable) == 181


@pytest.mark.parametrize("output, trace_text, message", [
    (printed(columns=range(1, 8)), written(), "missing"),
    (printed(), None, "can't read"),
    (printed(split=-0.5), written(split=-0.4), "array_read line"),
])
def test_one_read_refuses_a_run_short_of_its_read_or_traces(monkeypatch, tmp_path, output, trace_text, message):
    stand_in(monkeypatch, output, trace_text)
    with pytest.raises(QuireError, match=message):
        arraybench.one_read(STUB_CELLS, corner(), tmp_path)


def test_a_trace_file_left_by_an_earlier_run_is_not_read(monkeypatch, tmp_path):
    (tmp_path / arraybench.TRACE_FILE).write_text(written())
    stand_in(monkeypatch, printed(), None)
    with pytest.raises(QuireError, match="can't read"):
        arraybench.one_read(STUB_CELLS, corner(), tmp_path)


# One run of one cycle on the extracted array

def test_one_read_on_the_extracted_array(tmp_path):
    done = subprocess.run(["signoff", "extract", "signoff/quire.toml", "array8x8", "senseamp"], cwd=CHECKOUT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = CHECKOUT / pdk.BUILD / "extracted"
    cells = (arraybench.subckt_text(folder / "array8x8.spice", "array8x8", "array")
             + arraybench.subckt_text(folder / "senseamp.spice", "senseamp", "sense-amp"))
    result = arraybench.one_read(cells, corner(), tmp_path)
    vdd = corner().vdd
    index = result.sae_index
    print(f"split of column 0 at SAE {result.margin * 1e3:.2f} mV at {result.sae_time:g} ns")
    assert result.corner == CORNER and result.wrote == 0
    assert result.margin > 0.1
    assert result.word_line[round(5.0 / arraybench.STEP)] == pytest.approx(vdd, abs=0.01)
    assert result.sense_enable[index] < 0.1 * vdd < 0.9 * vdd < result.sense_enable[index + 2]
