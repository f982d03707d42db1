"""Monte Carlo under the kit's mismatch: a bit cell's SNM or the sense amplifier's offset."""

import csv
import math
import re
import statistics as stats
import sys
from dataclasses import dataclass
from pathlib import Path

from quire import bench, pdk, spice
from quire.pdk import QuireError

BIT_CELLS = ("cell6t",)
CELLS = BIT_CELLS + ("senseamp",)
MODES = ("read", "hold")
BUTTERFLIES = ("hold", "read")
OUT = pdk.BUILD / "mc"
SIGMAS = 4

# Sense amplifier
OFFSET_ROW = "senseamp_offset"
OFFSET_SIGMAS = 3
# A bitline load as ngspice reads it, with the prefix that the 5 fF to 160 fF range needs
CAPACITANCE = re.compile(r"(\d+(\.\d*)?|\.\d+)[fpn]")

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

    @property
    def offset_bound(self):
        """|mean| + 3 sigma"""
        return abs(self.mean) + OFFSET_SIGMAS * self.sigma

    def band(self, sigmas):
        """(mean - sigmas x sigma, mean + sigmas x sigma)"""
        return self.mean - sigmas * self.sigma, self.mean + sigmas * self.sigma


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


def spec_row(cell, mode, limits=spice.LIMITS):
    """(name, least value in mV) of the binding row that one cell's SNM of this mode must meet."""
    name = f"{cell}_{mode}_snm"
    rows = [row for row in spice.specification(limits).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise QuireError(f"{limits} has {len(rows)} rows named {name}, expected one")
    row = rows[0]
    if row.get("stretch") or "min" not in row or row.get("unit") != "mV":
        raise QuireError(f"row {name} of {limits} is not a binding least value in mV")
    return name, float(row["min"])


def spec_samples(cell, limits=spice.LIMITS):
    """The sample count of the specification's Monte Carlo rows of a cell."""
    counts = {row["samples"] for row in spice.specification(limits).get("spec", [])
              if row.get("cell") == cell and "samples" in row}
    if len(counts) != 1:
        raise QuireError(f"{limits} gives no single sample count for {cell}; give --runs")
    return int(counts.pop())


def spec_corners(cell, limits=spice.LIMITS):
    """The corners at which the specification's Monte Carlo rows of a cell sample mismatch, in the
    order of its corner list."""
    data = spice.specification(limits)
    rows = [row for row in data.get("spec", []) if row.get("cell") == cell and "samples" in row]
    if not rows:
        raise QuireError(f"{limits} has no Monte Carlo row for {cell}")
    known = [entry.get("name") for entry in data.get("corner", [])]
    named = set()
    for row in rows:
        corners = row.get("corners")
        if not (isinstance(corners, list) and corners and all(isinstance(name, str) for name in corners)):
            raise QuireError(f"row {row.get('name')} of {limits} names no corners for {cell}")
        for name in corners:
            if name not in known:
                raise QuireError(f"row {row.get('name')} names {name}, which is not a corner of {limits}")
        named.update(corners)
    return tuple(name for name in known if name in named)


def no_verdict(cell, corner, corners):
    """The line printed in place of a verdict at a corner that the Monte Carlo rows don't name."""
    listed = corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"
    return f"no verdict: the specification samples {cell}'s mismatch at {listed}, not at {corner}"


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


def summary_table(samples, spread, decimals, bound_label, bound, row_name, limit):
    """The runs, failures and spread of a Monte Carlo run as a rich table, ending with the figure that
    bound(spread) gives and the row it is held against, or no row when limit is None."""
    from rich.table import Table

    failed = sum(1 for sample in samples if sample.error)
    table = Table()
    table.add_column("figure")
    table.add_column("value", justify="right")
    table.add_row("runs", str(len(samples)))
    table.add_row("failed", str(failed), style="red" if failed else None)
    if spread:
        for label, value in (("mean", spread.mean), ("sigma", spread.sigma), ("min", spread.minimum),
                             ("max", spread.maximum)):
            table.add_row(label, f"{value:.{decimals}f} mV")
        table.add_row(bound_label, f"{bound(spread):.{decimals}f} mV", style="bold")
    else:
        table.add_row("mean, sigma", "fewer than two samples measured", style="red")
    if limit is not None:
        table.add_row(f"held against row {row_name}", limit)
    return table


def print_table(cell, mode, entry, seed, source, samples, spread, row, corners):
    from rich.console import Console

    name, least = row
    held = entry.name in corners
    console = Console(width=max(80, Console().width))
    print(f"{cell} {mode} SNM under mismatch at {entry.name} and {entry.temp:g} C, seed {seed}, netlist {source}")
    table = summary_table(samples, spread, 1, f"mean \u2212 {SIGMAS}\u03c3", lambda found: found.floor,
                          name, f"at least {least:g} mV" if held else None)
    console.print(table)
    if not held:
        print(no_verdict(cell, entry.name, corners))
    elif spread:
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
    """quire mc CELL: SNM spread of a bit cell, or offset spread of the sense amplifier."""
    if args.cell not in CELLS:
        raise QuireError(f"unknown cell {args.cell} (known: {', '.join(CELLS)})")
    if args.cell in BIT_CELLS:
        mode = "read" if args.mode is None else args.mode
        if mode not in MODES:
            raise QuireError(f"unknown mode {mode} (known: {', '.join(MODES)})")
    elif args.mode is not None:
        raise QuireError(f"--mode is for the bit cells, and quire mc {args.cell} measures the offset")
    if args.cbl is not None:
        if args.cell != "senseamp":
            raise QuireError(f"--cbl is the sense amplifier's bitline load, and quire mc {args.cell} has no bitline load")
        check_capacitance(args.cbl)
    runs = spec_samples(args.cell) if args.runs is None else args.runs
    if not 2 <= runs <= RUNS_MAX:
        raise QuireError(f"--runs {runs} is outside 2 to {RUNS_MAX}")
    if not 0 <= args.seed <= SEED_MAX:
        raise QuireError(f"--seed {args.seed} is outside 0 to {SEED_MAX}")
    if args.jobs < 0:
        raise QuireError(f"--jobs {args.jobs} is negative")
    entry = spice.at_temperature(_corner(args.corner), getattr(args, "temp", 27.0))
    corners = spec_corners(args.cell)
    if args.cell == "senseamp":
        return offset_command(args, runs, entry, corners)
    return snm_command(args, mode, runs, entry, corners)


def snm_command(args, mode, runs, entry, corners):
    row = spec_row(args.cell, mode)
    source = bench.netlist_path(args.netlist, args.cell)
    text = pdk.read_text(source)
    bench.opened_cell(text, args.cell)  # fail here, once, before any run

    folder = OUT / args.cell / entry.name / f"seed{args.seed}"
    samples = run_samples(args.cell, text, entry, args.seed, runs, folder, jobs=args.jobs,
                          progress=sys.stderr.isatty())
    values = figures_mv(samples, mode)
    spread = statistics(values) if len(values) >= 2 else None
    print_table(args.cell, mode, entry, args.seed, source, samples, spread, row, corners)

    if args.csv:
        write_csv(args.csv, samples)
    status = 0
    if args.plot:
        if spread:
            from quire import plots
            plots.histogram_png(
                args.plot, values, spread.mean, spread.sigma, row[1],
                limit_label(row[0], entry, corners),
                f"{args.cell} {mode} SNM, {entry.name}, {runs} runs, seed {args.seed}, {_label(args.netlist)} netlist",
                f"{mode} SNM (mV)", sigmas=SIGMAS)
        else:
            print("quire: no histogram, fewer than two samples were measured", file=sys.stderr)
            status = 1
    return 1 if report_failures(samples) else status


def report_failures(samples):
    """Name each failed sample on stderr; return how many failed."""
    failed = [sample for sample in samples if sample.error]
    for sample in failed:
        print(f"quire: sample {sample.index} (ngspice seed {sample.seed}) failed in {sample.folder}: "
              f"{sample.error}", file=sys.stderr)
    return len(failed)


def limit_label(name, entry, corners):
    """The legend of the row's limit line in the histogram."""
    if entry.name in corners:
        return f"row {name}"
    return f"no verdict at {entry.name}, row {name}"


def _label(choice):
    return choice if choice in ("extracted", "schematic") else Path(choice).name


# Sense-amp offset

@dataclass(frozen=True)
class Offset:
    index: int
    seed: int  # the ngspice seed
    folder: Path
    offset: float | None  # mV, v(BL) - v(BLB) at which the decision changes
    error: str | None = None


def check_capacitance(text):
    """Refuse a bitline load that is not a positive number with the prefix f, p or n."""
    if not (isinstance(text, str) and CAPACITANCE.fullmatch(text) and float(text[:-1]) > 0):
        raise QuireError(f"--cbl {text} is not a positive capacitance with a unit prefix, such as 5f or 160f")
    return text


def offset_row(limits=spice.LIMITS):
    """(name, least, greatest) of the specification's offset row, in mV."""
    rows = [row for row in spice.specification(limits).get("spec", []) if row.get("name") == OFFSET_ROW]
    if len(rows) != 1:
        raise QuireError(f"{limits} has {len(rows)} rows named {OFFSET_ROW}, expected one")
    row = rows[0]
    least, greatest = row.get("min"), row.get("max")
    numbers = all(isinstance(bound, (int, float)) and not isinstance(bound, bool) and math.isfinite(bound)
                  for bound in (least, greatest))
    if (row.get("stretch") or row.get("statistic") != "3sigma" or row.get("unit") != "mV"
            or not numbers or not least < greatest):
        raise QuireError(f"row {OFFSET_ROW} of {limits} is not a binding 3sigma band in mV")
    return OFFSET_ROW, float(least), float(greatest)


def offset_meets(spread, row):
    """True when mean - 3 sigma and mean + 3 sigma both lie within the row's bounds."""
    _, least, greatest = row
    low, high = spread.band(OFFSET_SIGMAS)
    return least <= low and high <= greatest


def limit_text(least, greatest):
    if least == -greatest:
        return f"\u00b1{greatest:g} mV"
    return f"{least:g} to {greatest:g} mV"


def _run_offset(netlist_text, entry, index, seed, folder, cbl=None):
    """One sample of the saoffset deck in a worker, in its own folder, on the deck's own load unless cbl
    names one."""
    from quire import senseamp

    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        params = None if cbl is None else {"cbl": cbl}
        figures = senseamp.run_deck("saoffset", entry, netlist_text, folder, seed=seed, params=params)
        value = figures.get("offset") if isinstance(figures, dict) else None
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
            raise QuireError(f"saoffset gave no finite offset ({value!r})")
        return Offset(index, seed, folder, float(value))
    except (QuireError, OSError) as error:
        return Offset(index, seed, folder, None, str(error))


def run_offsets(netlist_text, entry, seed, runs, out, jobs=0, progress=False, cbl=None):
    """Measure samples 1 to runs in a process pool; return them in order, failed ones included."""
    out = Path(out)
    calls = [(netlist_text, entry, index, ngspice_seed(seed, index), out / str(index), cbl)
             for index in range(1, runs + 1)]
    return spice.run_pool(_run_offset, calls, jobs, f"senseamp {entry.name}", progress)


def print_offsets(entry, seed, source, samples, spread, row, corners, load):
    from rich.console import Console
    from rich.table import Table
    from rich.text import Text

    name, least, greatest = row
    held = entry.name in corners
    console = Console(width=max(100, Console().width))
    print(f"senseamp offset under mismatch at {entry.name} and {entry.temp:g} C, cbl {load}, seed {seed}, "
          f"netlist {source}")

    runs = Table()
    runs.add_column("run", justify="right")
    runs.add_column("ngspice seed", justify="right")
    runs.add_column("offset (mV)", justify="right", overflow="fold")
    for sample in samples:
        if sample.error:
            runs.add_row(str(sample.index), str(sample.seed), Text(sample.error, justify="left"), style="red")
        else:
            runs.add_row(str(sample.index), str(sample.seed), f"{sample.offset:.2f}")
    console.print(runs)

    console.print(summary_table(samples, spread, 2, "|mean| + 3\u03c3", lambda found: found.offset_bound,
                                name, limit_text(least, greatest) if held else None))
    if not held:
        print(no_verdict("senseamp", entry.name, corners))
    elif spread:
        verdict = "meets" if offset_meets(spread, row) else "misses"
        print(f"|mean| + 3\u03c3 = {spread.offset_bound:.2f} mV {verdict} the {limit_text(least, greatest)} "
              f"of row {name}")


def write_offsets_csv(path, samples, load):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "ngspice_seed", "cbl", "offset_mv", "folder", "error"])
        for sample in samples:
            offset = "" if sample.offset is None else f"{sample.offset:.3f}"
            writer.writerow([sample.index, sample.seed, load, offset, sample.folder, sample.error or ""])


def offset_command(args, runs, entry, corners):
    from quire import senseamp

    row = offset_row()
    source = bench.netlist_path(args.netlist, "senseamp")
    text = pdk.read_text(source)
    senseamp.check_cell(text, source)
    senseamp.deck_path("saoffset")
    load = senseamp.deck_param("saoffset", "cbl") if args.cbl is None else args.cbl

    folder = OUT / "senseamp" / entry.name / f"seed{args.seed}"
    if args.cbl is not None:
        folder = folder.with_name(f"seed{args.seed}_cbl{args.cbl}")
    samples = run_offsets(text, entry, args.seed, runs, folder, jobs=args.jobs, progress=sys.stderr.isatty(),
                          cbl=args.cbl)
    values = [sample.offset for sample in samples if sample.error is None]
    spread = statistics(values) if len(values) >= 2 else None
    print_offsets(entry, args.seed, source, samples, spread, row, corners, load)

    if args.csv:
        write_offsets_csv(args.csv, samples, load)
    status = 0
    if spread is None:
        print(f"quire: no statistics, {len(values)} of {runs} samples ran", file=sys.stderr)
        status = 1
    elif args.plot:
        from quire import plots
        plots.histogram_png(
            args.plot, values, spread.mean, spread.sigma, (row[1], row[2]),
            limit_label(row[0], entry, corners),
            f"senseamp offset, {entry.name}, cbl {load}, {runs} runs, seed {args.seed}, {_label(args.netlist)} netlist",
            "offset v(BL) \u2212 v(BLB) (mV)", sigmas=OFFSET_SIGMAS)
    return 1 if report_failures(samples) else status
