"""Replays of the array's patterns on its Verilog model, with Icarus Verilog."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from quire import pattern, pdk
from quire.pdk import QuireError

# The Verilog views lie in the checkout beside the package, not inside it
VIEWS = pdk.PACKAGE.parent / "views" / "verilog"
MODEL = VIEWS / "array8x8.v"
BENCH = VIEWS / "array8x8_replay.v"
IMAGE = "array8x8_replay.vvp"

CYCLE_LINE = re.compile(r"^cycle (\d+) row (\d+) written ([01]{8}) read ([01x]{8})$")
ERRORS_LINE = re.compile(r"^errors = (\d+)$")
UNWRITTEN_LINE = re.compile(r"^row (\d+) read ([01x]{8})$")


@dataclass(frozen=True)
class Cycle:
    """One cycle of a replay; the words are binary digits, column 0 last, x where a bit was undecided."""

    index: int
    row: int
    written: str
    read: str


@dataclass(frozen=True)
class Replay:
    cycles: list
    errors: int


def run(command):
    """The lines that a tool printed, refused in one line when the tool is missing, fails or refuses."""
    tool = Path(command[0]).name
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=pdk.TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise QuireError(f"{tool} is not on PATH (Icarus Verilog, the Debian package iverilog)") from None
    except subprocess.TimeoutExpired:
        raise QuireError(f"{tool} did not finish within {pdk.TIMEOUT} s") from None
    lines = done.stdout.splitlines()
    refusal = next((line for line in lines if line.startswith("replay: ")), None)
    if refusal:
        raise QuireError(refusal)
    if done.returncode != 0:
        said = (done.stderr.strip() or done.stdout.strip() or "nothing printed").splitlines()[-1].strip()
        raise QuireError(f"{tool} failed with exit {done.returncode}: {said}")
    return lines


def build(folder, model=MODEL, bench=BENCH):
    """Compile the model and the replay bench into folder, and return the vvp image."""
    for source in (model, bench):
        if not Path(source).is_file():
            raise QuireError(f"the Verilog source {source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    run(["iverilog", "-g2005", "-Wall", "-o", str(image), str(model), str(bench)])
    return image


def replay(path, folder, model=MODEL):
    """Replay one pattern file on the model: every cycle that the bench printed, and its error count."""
    lines = run(["vvp", "-n", str(build(folder, model)), f"+pattern={path}"])

    # Bench output, strictly
    cycles, errors = [], None
    for line in lines:
        found = CYCLE_LINE.match(line)
        if found and errors is None:
            index = int(found.group(1))
            if index != len(cycles):
                raise QuireError(f"the replay printed cycle {index} where cycle {len(cycles)} was due")
            cycles.append(Cycle(index, int(found.group(2)), found.group(3), found.group(4)))
            continue
        counted = ERRORS_LINE.match(line)
        if counted and errors is None:
            errors = int(counted.group(1))
            continue
        raise QuireError(f"the replay printed an unexpected line: {line.strip()[:80]!r}")
    if errors is None:
        raise QuireError(f"the replay of {path} printed no error count")

    # The pattern's own cycles, and the count from the words
    _, _, _, expected = pattern.read(path)
    if [(cycle.row, cycle.written) for cycle in cycles] != [(cycle.row, cycle.word) for cycle in expected]:
        raise QuireError(f"the replay printed {len(cycles)} cycles that differ from the {len(expected)} of {path}")
    wrong = sum(bit != read for cycle in cycles for bit, read in zip(cycle.written, cycle.read))
    if wrong != errors:
        raise QuireError(f"the replay counted {errors} errors, but its words differ in {wrong} bits")
    return Replay(cycles, errors)


def read_unwritten(row, folder, model=MODEL):
    """The word that the model gives for a row read before any write."""
    lines = run(["vvp", "-n", str(build(folder, model)), f"+read_only={row}"])
    found = UNWRITTEN_LINE.match(lines[0]) if len(lines) == 1 else None
    if found is None or int(found.group(1)) != row:
        raise QuireError(f"the read of row {row} printed {len(lines)} lines, not one 'row {row} read WORD'")
    return found.group(2)
