"""Monte Carlo of a bit cell's SNM under the kit's mismatch: `quire mc`."""

import csv
import math
import statistics as stats
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from quire import bench, spice
from quire.pdk import ROOT, QuireError

CELLS = ("cell6t",)
NOT_BUILT = {"senseamp": "the sense amplifier is not built yet, so quire mc measures only cell6t"}
MODES = ("read", "hold")
BUTTERFLIES = ("hold", "read")
OUT = ROOT / "build" / "mc"
SIGMAS = 4

# Sample i (from 1) of seed s runs with ngspice seed s * SEED_STRIDE + i. Seed 0 therefore
# draws the same samples as signoff's Monte Carlo rows, whose samples carry seeds 1 to N.
SEED_STRIDE = 100_000
RUNS_MAX = SEED_STRIDE - 1
SEED_MAX = (2**31 - 1 - RUNS_MAX) // SEED_STRIDE  # ngspice reads the seed as a signed int


def ngspice_seed(seed, sample):
    """The ngspice seed of sample (from 1) of a run with this seed."""
    if not (isinstance(seed, int) and 0 <= seed <= SEED_MAX):
        raise QuireError(f"seed {seed} is outside 0 to {SEED_MAX}")
    if not (isinstance(sample, int) and 1 <= sample <= RUNS_MAX):
        raise QuireError(f"sample {sample} is outside 1 to {RUNS_MAX}")
    return seed * SEED_STRIDE + sample


@dataclass(frozen=True)
class Statistics:
    """Spread of the measured samples, in the unit of the values."""

    count: int
    mean: float
    sigma: float  # sample standard deviation, over count - 1
    minimum: float
    maximum: float

    @property
    def floor(self):
        """mean - 4 sigma"""
        return self.mean - SIGMAS * self.sigma


def statistics(values):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise QuireError(f"a spread needs at least two samples, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise QuireError("a sample is not finite")
    return Statistics(len(values), stats.fmean(values), stats.stdev(values), min(values), max(values))


@dataclass(frozen=True)
class Sample:
    index: int
    seed: int  # the ngspice seed
    folder: Path
    results: dict | None  # {mode: snm.Butterfly}, in V
    error: str | None = None


def _limits(limits):
    try:
        with open(limits, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QuireError(f"can't read {limits}: {error}") from None


def spec_row(cell, mode, limits=spice.LIMITS):
    """(name, least value in mV) of the binding row that one cell's SNM of this mode must meet."""
    name = f"{cell}_{mode}_snm"
    rows = [row for row in _limits(limits).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise QuireError(f"{limits} has {len(rows)} rows named {name}, expected one")
    row = rows[0]
    if row.get("stretch") or "min" not in row or row.get("unit") != "mV":
        raise QuireError(f"row {name} of {limits} is not a binding least value in mV")
    return name, float(row["min"])


def spec_samples(cell, limits=spice.LIMITS):
    """The sample count of the specification's Monte Carlo rows of a cell."""
    counts = {row["samples"] for row in _limits(limits).get("spec", [])
              if row.get("cell") == cell and "samples" in row}
    if len(counts) != 1:
        raise QuireError(f"{limits} gives no single sample count for {cell}; give --runs")
    return int(counts.pop())


def _run_sample(cell, netlist_text, entry, index, seed, folder):
    """One sample in a worker, in its own folder."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.model_header(entry, seed=seed, mismatch=True))
        return Sample(index, seed, folder, bench.measure(folder, header, netlist_text, entry.vdd, cell))
    except (QuireError, OSError) as error:
        return Sample(index, seed, folder, None, str(error))


def run_samples(cell, netlist_text, entry, seed, runs, out, jobs=0, progress=False):
    """Measure samples 1 to runs in a process pool; return them in order, failed ones included."""
    out = Path(out)
    calls = [(cell, netlist_text, entry, index, ngspice_seed(seed, index), out / str(index))
             for index in range(1, runs + 1)]
    return spice.run_pool(_run_sample, calls, jobs, f"{cell} {entry.name}", progress)


def figures_mv(samples, mode):
    return [sample.results[mode].snm * 1e3 for sample in samples if sample.results]


def print_table(cell, mode, entry, seed, source, samples, spread, row):
    from rich.console import Console
    from rich.table import Table

    name, least = row
    failed = sum(1 for sample in samples if sample.error)
    console = Console(width=max(80, Console().width))
    print(f"{cell} {mode} SNM under mismatch at {entry.name}, seed {seed}, netlist {source}")
    table = Table()
    table.add_column("figure")
    table.add_column("value", justify="right")
    table.add_row("runs", str(len(samples)))
    table.add_row("failed", str(failed), style="red" if failed else None)
    if spread:
        table.add_row("mean", f"{spread.mean:.1f} mV")
        table.add_row("sigma", f"{spread.sigma:.1f} mV")
        table.add_row("min", f"{spread.minimum:.1f} mV")
        table.add_row("max", f"{spread.maximum:.1f} mV")
        table.add_row(f"mean \u2212 {SIGMAS}\u03c3", f"{spread.floor:.1f} mV", style="bold")
    else:
        table.add_row("mean, sigma", "fewer than two samples measured", style="red")
    table.add_row(f"held against row {name}", f"at least {least:g} mV")
    console.print(table)
    if spread:
        verdict = "meets" if spread.floor >= least else "misses"
        print(f"mean \u2212 {SIGMAS}\u03c3 = {spread.floor:.1f} mV {verdict} the {least:g} mV of row {name}")


def write_csv(path, samples):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "ngspice_seed"]
                        + [f"{mode}_{what}_mv" for mode in BUTTERFLIES for what in ("q0", "q1", "snm")]
                        + [f"{mode}_states" for mode in BUTTERFLIES] + ["folder", "error"])
        for sample in samples:
            figures, states = [], []
            for mode in BUTTERFLIES:
                if sample.results:
                    result = sample.results[mode]
                    figures += [f"{result.q0 * 1e3:.2f}", f"{result.q1 * 1e3:.2f}", f"{result.snm * 1e3:.2f}"]
                    states.append(str(result.states))
                else:
                    figures += ["", "", ""]
                    states.append("")
            writer.writerow([sample.index, sample.seed] + figures + states + [sample.folder, sample.error or ""])


def _corner(name):
    known = {entry.name: entry for entry in spice.corners()}
    if name not in known:
        raise QuireError(f"unknown corner {name} (known: {', '.join(known)})")
    return known[name]


def mc_command(args):
    """quire mc CELL: SNM spread of one cell under mismatch."""
    if args.cell in NOT_BUILT:
        raise QuireError(NOT_BUILT[args.cell])
    if args.cell not in CELLS:
        raise QuireError(f"unknown cell {args.cell} (known: {', '.join(CELLS)})")
    if args.mode not in MODES:
        raise QuireError(f"unknown mode {args.mode} (known: {', '.join(MODES)})")
    runs = spec_samples(args.cell) if args.runs is None else args.runs
    if not 2 <= runs <= RUNS_MAX:
        raise QuireError(f"--runs {runs} is outside 2 to {RUNS_MAX}")
    if not 0 <= args.seed <= SEED_MAX:
        raise QuireError(f"--seed {args.seed} is outside 0 to {SEED_MAX}")
    if args.jobs < 0:
        raise QuireError(f"--jobs {args.jobs} is negative")
    entry = _corner(args.corner)
    row = spec_row(args.cell, args.mode)
    source = bench.netlist_path(args.netlist, args.cell)
    text = source.read_text()
    bench.opened_cell(text, args.cell)  # fail here, once, before any run

    folder = OUT / args.cell / entry.name / f"seed{args.seed}"
    samples = run_samples(args.cell, text, entry, args.seed, runs, folder, jobs=args.jobs,
                          progress=sys.stderr.isatty())
    values = figures_mv(samples, args.mode)
    spread = statistics(values) if len(values) >= 2 else None
    print_table(args.cell, args.mode, entry, args.seed, source, samples, spread, row)

    if args.csv:
        write_csv(args.csv, samples)
    status = 0
    if args.plot:
        if spread:
            netlist = args.netlist if args.netlist in ("extracted", "schematic") else Path(args.netlist).name
            from quire import plots
            plots.histogram_png(
                args.plot, values, spread.mean, spread.sigma, row[1], f"row {row[0]}",
                f"{args.cell} {args.mode} SNM, {entry.name}, {runs} runs, seed {args.seed}, {netlist} netlist",
                f"{args.mode} SNM (mV)", sigmas=SIGMAS)
        else:
            print("quire: no histogram, fewer than two samples were measured", file=sys.stderr)
            status = 1
    for sample in samples:
        if sample.error:
            print(f"quire: sample {sample.index} (ngspice seed {sample.seed}) failed in {sample.folder}: "
                  f"{sample.error}", file=sys.stderr)
            status = 1
    return status
