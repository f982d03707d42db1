"""The array's write-and-read pattern bench: its deck, the figures of a run, one traced read, and `quire array`."""

import math
import os
import re
import selectors
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quire import array as tiler
from quire import netlist as netlists
from quire import pattern, pdk, spice
from quire.pdk import QuireError

CELL = "array8x8"
ROWS = COLS = 8
DEFAULT_PATTERN = "checker"
DECK = pdk.BUILD / "benches" / f"{CELL}.spice"
PATTERN_TIMEOUT = 900  # s for one ngspice run of the 8x8 pattern

# Cycle timing in ns from the start of a cycle; the read word line stays on for twl
PRECHARGE_OFF = 1.0
DRIVE_ON = 1.2
WRITE_ON = 1.4
WRITE_OFF = 2.9
DRIVE_OFF = 3.1
RESTORE_ON = 3.3
RESTORE_OFF = 4.3
READ_ON = 4.5
SAE_DELAY = 0.15    # from the word line's fall, so that SAE fires once the cell is off the bitlines
SAMPLE_DELAY = 1.5  # outputs read this long after SAE
SAE_WIDTH = 2.0
PRECHARGE_DELAY = 0.2
CYCLE_REST = 8.0    # cycle length less twl
EDGE = 0.05
STEP = 0.05         # ns, the transient's print step and the grid on which outputs are read
MAX_STEP = 0.2      # ns, the largest internal step
WORD_LINE_PULSE = "1n"

# Bench devices from the kit, W and L in um
PRECHARGE = ("sky130_fd_pr__pfet_01v8", 2.0, 0.15)
DRIVER = ("sky130_fd_pr__nfet_01v8", 2.0, 0.15)
OUTPUT_LOAD = "5f"

# An output pair counts as decided when each side lies this close to its rail, as a fraction of VDD
DECIDED = 0.25

BENCH_LINE = re.compile(r"^array_bench cycles (\d+) rows (\d+) columns (\d+)\s*$")
READ_LINE = re.compile(r"^array_read (\d+) (\d+) (\d+) ([01]) (\S+) (\S+) (\S+)\s*$")
START_LINE = re.compile(r"^array_start (\d+) (\d+) ([01]) (\S+) (\S+)\s*$")
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")

# Traced vectors, written by wrdata on the STEP grid
TRACE_FILE = "traces.txt"
TRACE_NAME = re.compile(r"^[vi]\([\w.#]+\)$")
READ_TRACES = ("v(bl0)", "v(blb0)", "v(wl0)", "v(sae)")
TRACE_AGREEMENT = 1e-4  # V, between a traced split and array_read's, which echo prints to six digits


# Deck

def _time(cycle, offset, pulses=0):
    """A PWL time of cycle's start plus offset ns plus pulses word-line pulses, as an expression."""
    pulse = "+twl" * pulses
    return f"{{{cycle}*tcycle+{offset:g}n{pulse}}}"


def _pwl(node, events):
    """A PWL source on node from (time expression, level) steps, each with an EDGE ramp."""
    points = ["0 0"]
    level = "0"
    for time, new_level in events:
        if new_level == level:
            continue
        points.append(f"{time} {level}")
        points.append(f"{{{time[1:-1]}+{EDGE:g}n}} {new_level}")
        level = new_level
    return f"V{node.upper()} {node} 0 pwl({' '.join(points)})"


def _step(start, end):
    """A pulse to VDD from start to end, as (time, level) steps."""
    return [(start, "{vdd}"), (end, "0")]


def node_name(row, column, node, flat):
    """The deck's name of a cell's storage node: hierarchical as in the schematic, which signoff maps
    onto the extracted array, or the flat name that Magic's netlist of the array uses."""
    return f"xarray.xr{row}c{column}_{node}" if flat else f"xarray.xr{row}c{column}.{node}"


def deck(cycles, rows, cols, array=CELL, ports=None, flat=False, name=DEFAULT_PATTERN, note=None, traces=(),
         trace_file=TRACE_FILE):
    """The bench's deck: cycles (pattern.Cycle) on an array rows x cols of cell6t, with one senseamp,
    a precharge pfet pair and a write-driver nfet pair on each column, all from the testbench.

    ports is the array subcircuit's port order (default the tiler's grouped order); flat names the
    storage nodes as Magic's extracted array does. traces, vectors such as v(bl0), are written on
    the STEP grid to trace_file in ngspice's folder; without them the deck is the one signoff runs.
    """
    pattern.check_size(rows, cols)
    traces = list(traces)
    for vector in traces:
        if not isinstance(vector, str) or not TRACE_NAME.match(vector):
            raise QuireError(f"can't trace {vector!r}: give a node voltage or branch current such as v(bl0)")
    if len(set(traces)) != len(traces):
        raise QuireError(f"a vector is traced twice in {' '.join(traces)}")
    if traces and not re.fullmatch(r"[\w.+-]+", str(trace_file)):
        raise QuireError(f"the trace file {trace_file!r} must be a plain file name")
    if not cycles:
        raise QuireError("a pattern bench needs at least one cycle")
    for cycle in cycles:
        if not 0 <= cycle.row < rows or len(cycle.bits) != cols:
            raise QuireError(f"a cycle writes row {cycle.row} with {len(cycle.bits)} bits, outside the array "
                             f"of {rows} rows and {cols} columns")
    ports = list(ports) if ports is not None else tiler.array_ports(("BL", "BLB", "WL", "VDD", "VSS"), rows, cols,
                                                                    grouped=True)
    nodes = {f"BL{column}": f"bl{column}" for column in range(cols)}
    nodes |= {f"BLB{column}": f"blb{column}" for column in range(cols)}
    nodes |= {f"WL{row}": f"wl{row}" for row in range(rows)}
    nodes |= {"VDD": "vdd", "VSS": "vss"}
    unknown = [port for port in ports if port.upper() not in nodes]
    missing = sorted(set(nodes) - {port.upper() for port in ports})
    if unknown or missing:
        raise QuireError(f"the {array} subcircuit's ports do not fit a {rows} x {cols} array: "
                         f"{'unknown ' + ' '.join(unknown) if unknown else ''}"
                         f"{' missing ' + ' '.join(missing) if missing else ''}".strip())

    lines = [f"* {array} write-and-read pattern {name}, {len(cycles)} cycles",
             f"* Generated by quire.arraybench{' from ' + note if note else ''}. Edit quire/arraybench.py, "
             f"not this deck.",
             f".param twl={WORD_LINE_PULSE}",
             f".param tcycle={{{CYCLE_REST:g}n+twl}}",
             f".csparam twl={{twl}}",
             f".csparam tcycle={{tcycle}}",
             f".csparam tstop={{{len(cycles)}*tcycle}}",
             "* KLU solves the extracted array's RC mesh about ten times faster than ngspice's default solver",
             ".options klu",
             "VDD vdd 0 {vdd}",
             "VSS vss 0 0"]

    # Word lines
    lines.append("* word lines, a write pulse and a read pulse in each cycle of the row")
    for row in range(rows):
        events = []
        for index, cycle in enumerate(cycles):
            if cycle.row == row:
                events += _step(_time(index, WRITE_ON), _time(index, WRITE_OFF))
                events += _step(_time(index, READ_ON), _time(index, READ_ON, 1))
        lines.append(_pwl(f"wl{row}", events))

    # Precharge, low to precharge
    lines.append("* precharge pfet pair on each column, on while pchb is low")
    events = []
    for index in range(len(cycles)):
        if index == 0:
            events.append((_time(0, 0), "0"))
        events.append((_time(index, PRECHARGE_OFF), "{vdd}"))
        events.append((_time(index, RESTORE_ON), "0"))
        events.append((_time(index, RESTORE_OFF), "{vdd}"))
        events.append((_time(index, READ_ON + SAE_DELAY + SAE_WIDTH + PRECHARGE_DELAY, 1), "0"))
    lines.append(_pwl("pchb", events))
    model, width, length = PRECHARGE
    for column in range(cols):
        for line in (f"bl{column}", f"blb{column}"):
            lines.append(f"XMPC_{line} {line} pchb vdd vdd {model} w={width:g} l={length:g}")

    # Write drivers: wd pulls BL low to write a 0, wdb pulls BLB low to write a 1
    lines.append("* write-driver nfet pair on each column")
    model, width, length = DRIVER
    for column in range(cols):
        for gate, line, bit in ((f"wd{column}", f"bl{column}", 0), (f"wdb{column}", f"blb{column}", 1)):
            events = []
            for index, cycle in enumerate(cycles):
                if cycle.bits[column] == bit:
                    events += _step(_time(index, DRIVE_ON), _time(index, DRIVE_OFF))
            lines.append(_pwl(gate, events))
            lines.append(f"XMWD_{line} {line} {gate} vss vss {model} w={width:g} l={length:g}")

    # Sense amplifiers
    lines.append("* one senseamp on each column, enabled after the read word line falls")
    events = []
    for index in range(len(cycles)):
        events += _step(_time(index, READ_ON + SAE_DELAY, 1), _time(index, READ_ON + SAE_DELAY + SAE_WIDTH, 1))
    lines.append(_pwl("sae", events))
    for column in range(cols):
        lines.append(f"XSA{column} bl{column} blb{column} sae out{column} outb{column} vdd vss senseamp")
        lines.append(f"COUT{column} out{column} 0 {OUTPUT_LOAD}")
        lines.append(f"COUTB{column} outb{column} 0 {OUTPUT_LOAD}")

    # The array, every cell started on the complement of its first written bit
    lines.append(f"XARRAY {' '.join(nodes[port.upper()] for port in ports)} {array}")
    first = pattern.first_bits(cycles, rows, cols)
    for row in range(rows):
        values = []
        for column in range(cols):
            stored = 1 - first.get((row, column), 1)
            values.append(f"v({node_name(row, column, 'q', flat)})={'{vdd}' if stored else '0'}")
            values.append(f"v({node_name(row, column, 'qb', flat)})={'0' if stored else '{vdd}'}")
        lines.append(".ic " + " ".join(values))

    # Read-back
    vectors = " ".join(f"v(out{column}) v(outb{column}) v(bl{column}) v(blb{column})" for column in range(cols))
    control = [".control",
               f"tran {STEP * 1000:g}p $&tstop 0 {MAX_STEP * 1000:g}p",
               f"echo array_bench cycles {len(cycles)} rows {rows} columns {cols}"]

    # Each written cell's state at the start, so that a lost .ic is seen
    for (row, column), bit in sorted(first.items()):
        control += [f"let q = v({node_name(row, column, 'q', flat)})[0]",
                    f"let qb = v({node_name(row, column, 'qb', flat)})[0]",
                    f"echo array_start {row} {column} {bit} $&q $&qb"]

    # Traced vectors join the linearized plot, as wrdata finds no vector outside it
    linearized = vectors.split()
    control.append(f"linearize {' '.join(linearized + [vector for vector in traces if vector not in linearized])}")
    if traces:
        control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {trace_file} {' '.join(traces)}"]
    for index, cycle in enumerate(cycles):
        control.append(f"let at_sae = floor(({index}*tcycle+{READ_ON + SAE_DELAY:g}e-9+twl)/{STEP:g}e-9+0.5)")
        control.append(f"let at_read = at_sae+{round(SAMPLE_DELAY / STEP)}")
        for column, bit in enumerate(cycle.bits):
            control += [f"let out = v(out{column})[at_read]",
                        f"let outb = v(outb{column})[at_read]",
                        f"let split = v(bl{column})[at_sae]-v(blb{column})[at_sae]",
                        f"echo array_read {index} {cycle.row} {column} {bit} $&out $&outb $&split"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def signoff_deck(out_dir=None):
    """Write the signoff bench's deck, the committed checker pattern on array8x8, and return its path."""
    out_dir = Path(out_dir) if out_dir is not None else DECK.parent
    source = pattern.committed(DEFAULT_PATTERN, ROWS, COLS)
    name, rows, cols, cycles = pattern.read(source)
    path = out_dir / f"{CELL}.spice"
    out_dir.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(cycles, rows, cols, name=name, note=f"{pattern.FOLDER}/{source.name}"))
    return path


# Figures

@dataclass(frozen=True)
class Read:
    cycle: int
    row: int
    column: int
    wrote: int
    out: float
    outb: float
    split: float    # V, BL - BLB at SAE

    def bit(self, vdd):
        """1 or 0 as the amplifier decided, or None for an output pair between its rails."""
        low, high = DECIDED * vdd, (1 - DECIDED) * vdd
        if self.out >= high and self.outb <= low:
            return 1
        if self.out <= low and self.outb >= high:
            return 0
        return None

    @property
    def margin(self):
        """The split in the direction that the written bit should give, V."""
        return self.split if self.wrote == 1 else -self.split


@dataclass(frozen=True)
class CycleResult:
    cycle: int
    row: int
    wrote: str
    read: str       # x for a bit left undecided
    least_split: float  # mV

    @property
    def errors(self):
        return sum(1 for wrote, read in zip(self.wrote, self.read) if wrote != read)


@dataclass(frozen=True)
class Result:
    cycles: tuple
    errors: int
    bl_swing: float     # mV, the least split over all reads, signed in the written bit's direction


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise QuireError(f"can't read {text!r} in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise QuireError(f"not a finite value in {line.strip()!r}")
    return value


def read_output(output):
    """(cycles, rows, cols, reads) from what the deck printed, refused when a read is missing,
    repeated or garbled."""
    heading = [BENCH_LINE.match(line) for line in output.splitlines() if line.startswith("array_bench")]
    if len(heading) != 1 or heading[0] is None:
        raise QuireError("the output holds no single 'array_bench cycles N rows R columns C' line")
    count, rows, cols = (int(value) for value in heading[0].groups())
    found = {}
    for line in output.splitlines():
        if not line.startswith("array_read"):
            continue
        match = READ_LINE.match(line)
        if match is None:
            raise QuireError(f"can't read {line.strip()[:80]!r}")
        cycle, row, column, wrote = (int(value) for value in match.groups()[:4])
        out, outb, split = (_number(value, line) for value in match.groups()[4:])
        if cycle >= count or row >= rows or column >= cols:
            raise QuireError(f"{line.strip()!r} lies outside {count} cycles of {rows} x {cols}")
        if (cycle, column) in found:
            raise QuireError(f"cycle {cycle} column {column} was read twice")
        found[cycle, column] = Read(cycle, row, column, wrote, out, outb, split)
    missing = [(cycle, column) for cycle in range(count) for column in range(cols) if (cycle, column) not in found]
    if missing:
        cycle, column = missing[0]
        raise QuireError(f"{len(missing)} reads missing from the output, the first cycle {cycle} column {column}")
    return count, rows, cols, [found[cycle, column] for cycle in range(count) for column in range(cols)]


def check_starts(output, reads, vdd):
    """Refuse a run in which a written cell did not start on the complement of its first bit, or
    whose start is missing."""
    expected = {}
    for read in sorted(reads, key=lambda read: read.cycle):
        expected.setdefault((read.row, read.column), read.wrote)
    found = {}
    for line in output.splitlines():
        if not line.startswith("array_start"):
            continue
        match = START_LINE.match(line)
        if match is None:
            raise QuireError(f"can't read {line.strip()[:80]!r}")
        row, column, bit = (int(value) for value in match.groups()[:3])
        q, qb = (_number(value, line) for value in match.groups()[3:])
        found[row, column] = (bit, q, qb)
    for (row, column), first in expected.items():
        if (row, column) not in found:
            raise QuireError(f"the output gives no starting state of the cell at row {row} column {column}")
        bit, q, qb = found[row, column]
        if bit != first:
            raise QuireError(f"the cell at row {row} column {column} is first written {first}, "
                             f"but the deck started it for a {bit}")
        stored = Read(0, row, column, 1 - first, q, qb, 0.0).bit(vdd)
        if stored != 1 - first:
            raise QuireError(f"the cell at row {row} column {column} starts at q = {q:.3f} V, qb = {qb:.3f} V, "
                             f"not on the complement of its first bit {first}")


def figures(output, vdd):
    """The run's Result: each cycle's word read, the bits read wrong, and the least split."""
    if not (isinstance(vdd, (int, float)) and vdd > 0):
        raise QuireError(f"vdd must be a positive number of volts, not {vdd!r}")
    count, rows, cols, reads = read_output(output)
    check_starts(output, reads, vdd)
    results = []
    for cycle in range(count):
        these = [read for read in reads if read.cycle == cycle]
        if len({read.row for read in these}) != 1:
            raise QuireError(f"cycle {cycle} reads more than one row")
        bits = [read.bit(vdd) for read in these]
        wrote = "".join(str(read.wrote) for read in reversed(these))
        got = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
        least = min(read.margin for read in these) * 1e3
        results.append(CycleResult(cycle, these[0].row, wrote, got, least))
    errors = sum(result.errors for result in results)
    return Result(tuple(results), errors, min(result.least_split for result in results))


# signoff's post step

def post():
    """`quire bench array8x8`, run by signoff after each run of the deck: read run.log and print the
    bench's figures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise QuireError("$SIGNOFF_DIR is not set (quire bench array8x8 reads the deck's run.log there)")
    log = Path(folder) / "run.log"
    try:
        output = log.read_text(errors="replace")
    except OSError as error:
        raise QuireError(f"can't read {log}: {error}") from None
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise QuireError(f"$SIGNOFF_VDD is not a number: {os.environ.get('SIGNOFF_VDD')!r}") from None
    result = figures(output, vdd)
    for cycle in result.cycles:
        print(f"cycle {cycle.cycle:2d} row {cycle.row:2d} wrote {cycle.wrote} read {cycle.read} "
              f"least split {cycle.least_split:8.2f} mV", file=sys.stderr)
    print(f"errors = {result.errors}")
    print(f"bl_swing = {result.bl_swing:.2f}")
    return 0


# Runs outside signoff

def _body(text):
    return "".join(line for line in text.splitlines(keepends=True) if line.strip().lower() != ".end")


def write_run(folder, entry, deck_text, netlists_text):
    """Write a runnable deck into folder: the title, the corner's models and supply, the cells and
    the bench. Returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck_text.partition("\n")
    path = folder / f"{CELL}_run.spice"
    path.write_text(f"{title} at {entry.name}\n" + spice.model_header(entry) + netlists_text + body)
    return path


def run_ngspice(path, folder, stop_ns, timeout=PATTERN_TIMEOUT, progress=None):
    """Run ngspice on the deck, calling progress(fraction) as its transient advances; return its output."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(Path(path).resolve())], cwd=folder, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise QuireError("ngspice is not on PATH") from None
    chunks = []
    try:
        deadline = time.monotonic() + timeout
        selector = selectors.DefaultSelector()
        selector.register(process.stdout, selectors.EVENT_READ)
        while True:
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise QuireError(f"ngspice timed out after {timeout} s in {folder}")
            if not selector.select(timeout=1.0):
                continue
            chunk = os.read(process.stdout.fileno(), 65536)
            if not chunk:
                break
            chunks.append(chunk)
            if progress is not None:
                found = REFERENCE.findall(chunk)
                if found:
                    progress(min(1.0, float(found[-1]) * 1e9 / stop_ns))
        process.wait()
    finally:
        if process.poll() is None:
            process.kill()
    return spice.checked_output(b"".join(chunks).decode(errors="replace"), process.returncode, folder)


def stop_time(cycles_count, twl_ns=1.0):
    return cycles_count * (CYCLE_REST + twl_ns)


def sae_time(cycle, twl_ns=1.0):
    """ns from the run's start to the rise of SAE in a cycle, the sample at which the deck reads the split."""
    return cycle * stop_time(1, twl_ns) + READ_ON + SAE_DELAY + twl_ns


def subckt_text(path, cell, what):
    """A netlist file's text, refused unless it holds .subckt cell."""
    text = pdk.read_text(path, f"{what} netlist")
    netlists.subckt_ports(text, cell)
    return _body(text)


# One traced read

@dataclass(frozen=True)
class ReadTrace:
    corner: str
    time: np.ndarray            # ns
    bl: np.ndarray              # V, BL0
    blb: np.ndarray             # V, BLB0
    word_line: np.ndarray       # V, WL0
    sense_enable: np.ndarray    # V, SAE
    wrote: int
    margin: float               # V, BL0 - BLB0 at SAE in the written bit's direction, from array_read
    sae_index: int
    sae_time: float             # ns


def read_traces(path, names):
    """(time, {name: values}) from a wrdata file of one time column and the named vectors, refused
    when the file is missing, garbled, short of a value or not finite."""
    path = Path(path)
    text = pdk.read_text(path, "trace file")
    lines = [line for line in text.splitlines() if line.strip()]
    heading = ["time", *names]
    if not lines or [word.lower() for word in lines[0].split()] != [name.lower() for name in heading]:
        found = lines[0].strip()[:80] if lines else "nothing"
        raise QuireError(f"{path} begins with {found!r}, not the heading {' '.join(heading)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(heading):
            raise QuireError(f"{path} line {number} holds {len(words)} values for the {len(heading)} columns "
                             f"{' '.join(heading)}, so the traces are of unequal length")
        rows.append([_number(word, f"{path.name} line {number}: {line}") for word in words])
    if len(rows) < 2:
        raise QuireError(f"{path} holds {len(rows)} samples, too few for a trace")
    table = np.array(rows)
    time_axis = table[:, 0]
    if np.any(np.diff(time_axis) <= 0):
        raise QuireError(f"the time column of {path} does not rise throughout")
    return time_axis, {name: table[:, index] for index, name in enumerate(names, start=1)}


def one_read(cells_text, entry, folder, timeout=300):
    """The first read of the checker on the extracted array8x8 and senseamp at a corner, traced.

    cells_text holds both subcircuits as Magic extracted them. The split is the one that the deck's
    own array_read line prints, and the traces must give the same value at the SAE sample. Rows 1 to 7
    start storing 0 here, where the full pattern starts them on their checker bits, and at tt_1v62
    that moves the split of column 0 by about 0.03 mV.
    """
    for cell in (CELL, "senseamp"):
        netlists.subckt_ports(cells_text, cell)
    cycles = pattern.cycles(DEFAULT_PATTERN, ROWS, COLS)[:1]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A trace file left by an earlier run would pass for this run's, so it goes first
    trace_path = folder / TRACE_FILE
    trace_path.unlink(missing_ok=True)

    text = deck(cycles, ROWS, COLS, ports=netlists.subckt_ports(cells_text, CELL), flat=True,
                note=f"the first read of {DEFAULT_PATTERN}, traced", traces=READ_TRACES)
    path = write_run(folder, entry, text, cells_text)
    output = run_ngspice(path, folder, stop_time(1), timeout=timeout)

    # The deck's own figures, refused when a read or a cell's start is missing
    _, _, _, reads = read_output(output)
    check_starts(output, reads, entry.vdd)
    read = reads[0]

    # Traces, checked against the read at the SAE sample
    time_axis, values = read_traces(trace_path, READ_TRACES)
    time_axis = time_axis * 1e9
    sae_index = round(sae_time(0) / STEP)
    if sae_index >= len(time_axis) or abs(time_axis[sae_index] - sae_time(0)) > STEP / 100:
        raise QuireError(f"the traces in {trace_path} hold no sample at SAE, {sae_time(0):g} ns")
    bl, blb = values["v(bl0)"], values["v(blb0)"]
    traced = bl[sae_index] - blb[sae_index]
    if abs(traced - read.split) > TRACE_AGREEMENT:
        raise QuireError(f"the traces give a split of {traced * 1e3:.3f} mV at SAE, the deck's array_read line "
                         f"{read.split * 1e3:.3f} mV")
    return ReadTrace(entry.name, time_axis, bl, blb, values["v(wl0)"], values["v(sae)"], read.wrote, read.margin,
                     sae_index, float(time_axis[sae_index]))


# quire array

# The cells of a size that signoff extracts, by (cell, rows, cols)
EXTRACTED = {("cell6t", 8, 8): CELL, ("cell6t", 2, 2): "tile6t_2x2"}
CELL_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")


def _bit_cell(cell):
    from quire import blocks

    module = blocks.block(cell)
    ports = tuple(port.name for port in module.SCHEMATIC.ports)
    if ports != CELL_PORTS:
        raise QuireError(f"the pattern bench writes and reads a 6T cell with the ports {' '.join(CELL_PORTS)}; "
                         f"{cell} has {' '.join(ports)}")
    return module


def build(cell, rows, cols, folder, netlist="extracted"):
    """Draw and netlist an array of rows x cols cells into folder; return (subckt name, its ports,
    the cells' netlist text, whether its storage nodes are flat)."""
    from quire import blocks

    pattern.check_size(rows, cols)
    module = _bit_cell(cell)
    if netlist not in ("extracted", "schematic"):
        raise QuireError(f"--netlist is extracted or schematic, not {netlist!r}")
    extracted = EXTRACTED.get((cell, rows, cols))
    if netlist == "extracted" and extracted is None:
        sizes_known = ", ".join(f"{r} x {c}" for (known, r, c) in EXTRACTED if known == cell)
        raise QuireError(f"signoff extracts {cell} arrays of {sizes_known} only; use --netlist schematic "
                         f"for {rows} x {cols}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{cell}_{rows}x{cols}"

    # Layout and netlist from the tiler's code paths
    sizes, source = module.SCHEMATIC.read(cell)
    drawn = tiler.tile(module.draw(sizes, cell), rows, cols, name, ("BL", "BLB"), ("WL",), strips=True)
    drawn.write(folder / f"{name}.gds")
    array_path = tiler.write_netlist(folder / f"{name}.spice", cell, CELL_PORTS, rows, cols, name,
                                     source=f"sized by {source}", grouped=True)

    if netlist == "schematic":
        cell_path = blocks.write_netlist(cell, out_dir=folder)
        amplifier = blocks.write_netlist("senseamp", out_dir=folder)
        text = (subckt_text(array_path, name, "array") + subckt_text(cell_path, cell, "cell")
                + subckt_text(amplifier, "senseamp", "sense-amp"))
        return name, netlists.subckt_ports(text, name), text, False
    paths = [pdk.BUILD / "extracted" / f"{extracted}.spice", pdk.BUILD / "extracted" / "senseamp.spice"]
    for path in paths:
        if not path.is_file():
            raise QuireError(f"no {path} (run signoff extract signoff/quire.toml {extracted} senseamp first)")
    text = subckt_text(paths[0], extracted, "array") + subckt_text(paths[1], "senseamp", "sense-amp")
    return extracted, netlists.subckt_ports(text, extracted), text, True


def run_pattern(cell, rows, cols, name, limit, entry, folder, netlist="extracted", progress=None, say=print):
    """Build the array, run the pattern's first limit cycles at a corner in folder; return the Result."""
    cycles, note = pattern.cut(pattern.cycles(name, rows, cols), limit)
    if note:
        say(f"quire array: {note}")
    subckt, ports, cells, flat = build(cell, rows, cols, folder, netlist)
    text = deck(cycles, rows, cols, array=subckt, ports=ports, flat=flat, name=name,
                note=f"pattern {name} on {rows} x {cols} {cell}, {netlist} netlist")
    (Path(folder) / f"{name}.txt").write_text("\n".join(f"{index} {cycle.row} {cycle.word}"
                                                          for index, cycle in enumerate(cycles)) + "\n")
    path = write_run(folder, entry, text, cells)
    output = run_ngspice(path, folder, stop_time(len(cycles)), progress=progress)
    return figures(output, entry.vdd)


def command(args):
    """quire array: one pattern on one array at one corner, a table row per cycle."""
    from quire import blocks

    if args.cell not in blocks.BLOCKS:
        raise QuireError(f"unknown cell '{args.cell}' (quire draws {', '.join(blocks.BLOCKS)})")
    _bit_cell(args.cell)
    pattern.check_size(args.rows, args.cols)
    if args.pattern not in pattern.NAMES:
        raise QuireError(f"unknown pattern '{args.pattern}' (known: {', '.join(pattern.NAMES)})")
    known = {entry.name: entry for entry in spice.corners()}
    if args.corner not in known:
        raise QuireError(f"unknown corner {args.corner} (the specification's: {', '.join(known)})")
    entry = spice.at_temperature(known[args.corner], getattr(args, "temp", 27.0))
    folder = pdk.BUILD / "array" / f"{args.cell}_{args.rows}x{args.cols}_{args.pattern}_{entry.name}_{args.netlist}"

    total = len(pattern.cut(pattern.cycles(args.pattern, args.rows, args.cols), args.cycles)[0])
    from rich.console import Console
    from rich.progress import Progress

    with Progress(console=Console(stderr=True), transient=True) as bar:
        task = bar.add_task(f"{args.pattern} at {entry.name}", total=total)
        result = run_pattern(args.cell, args.rows, args.cols, args.pattern, args.cycles, entry, folder,
                             args.netlist, progress=lambda fraction: bar.update(task, completed=fraction * total),
                             say=lambda text: print(text, file=sys.stderr))

    print(f"{args.pattern} on {args.rows} x {args.cols} {args.cell} at {entry.name} and {entry.temp:g} C, "
          f"{args.netlist} netlist, "
          f"{WORD_LINE_PULSE}s read word-line pulse ({folder})")
    width = max(len("written"), args.cols)
    print(f"{'cycle':>5}  {'row':>3}  {'written':>{width}}  {'read':>{width}}  {'least split (mV)':>16}")
    for cycle in result.cycles:
        mark = "" if cycle.errors == 0 else f"  {cycle.errors} wrong"
        print(f"{cycle.cycle:>5}  {cycle.row:>3}  {cycle.wrote:>{width}}  {cycle.read:>{width}}  "
              f"{cycle.least_split:>16.2f}{mark}")
    print(f"errors = {result.errors}")
    print(f"bl_swing = {result.bl_swing:.2f} mV")
    if args.csv:
        with open(args.csv, "w") as handle:
            handle.write("cycle,row,written,read,least_split_mV,errors\n")
            for cycle in result.cycles:
                handle.write(f"{cycle.cycle},{cycle.row},{cycle.wrote},{cycle.read},{cycle.least_split:.3f},"
                             f"{cycle.errors}\n")
    return 1 if result.errors else 0
