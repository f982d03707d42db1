"""Bit-cell benches: `quire bench snm6t` for signoff and `quire snm` for design work."""

import csv
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from quire import netlist as netlists
from quire import snm, spice
from quire.pdk import ROOT, QuireError

CELLS = ("cell6t",)
MODES = ("hold", "read")
# Deck node of each port of the opened cell; substrate and well ports that an extraction may
# add go to the rails.
PORT_NODES = {"bl": "bl", "blb": "blb", "wl": "wl", "vdd": "vdd", "vss": "vss",
              "q": "q", "q_gate": "sw", "qb": "qb", "qb_gate": "sw",
              "vsubs": "vss", "vnb": "vss", "vpb": "vdd"}
REQUIRED = ("bl", "blb", "wl", "vdd", "vss", "q", "q_gate", "qb", "qb_gate")
TIMEOUT = 120  # s for one ngspice run


def opened_cell(text, cell="cell6t"):
    """(netlist text with the loop opened at q and qb, subckt name, its ports)."""
    name = netlists.subckt_name(text, cell)
    text = netlists.open_loop(netlists.open_loop(text, "q", subckt=name), "qb", subckt=name)
    text = "".join(line for line in text.splitlines(keepends=True) if line.strip().lower() != ".end")
    ports = netlists.subckt_ports(text, subckt=name)
    lower = [port.lower() for port in ports]
    unknown = [port for port in ports if port.lower() not in PORT_NODES]
    if unknown:
        raise QuireError(f".subckt {name} has ports that the bench can't drive: {' '.join(unknown)}")
    missing = [port for port in REQUIRED if port not in lower]
    if missing:
        raise QuireError(f".subckt {name} lacks the ports {' '.join(missing)}")
    return text, name, ports


def write_deck(folder, header_path, netlist_text, vdd, cell="cell6t"):
    """Write the opened cell and the SNM deck into folder; return the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    opened, name, ports = opened_cell(netlist_text, cell)
    (folder / f"{name}_open.spice").write_text(opened)
    nodes = " ".join(PORT_NODES[port.lower()] for port in ports)
    deck = f"""* hold and read SNM of {name}, loop opened at q and qb
.include {Path(header_path).resolve()}
.include {(folder / f'{name}_open.spice').resolve()}
Xcell {nodes} {name}
Vvdd vdd 0 {vdd:g}
Vvss vss 0 0
Vwl wl 0 0
Vbl bl 0 {vdd:g}
Vblb blb 0 {vdd:g}
Vsw sw 0 0
.control
set wr_singlescale
set wr_vecnames
dc vsw 0 {vdd:g} 0.001
wrdata hold.txt v(sw) v(q) v(qb)
alter vwl dc={vdd:g}
dc vsw 0 {vdd:g} 0.001
wrdata read.txt v(sw) v(q) v(qb)
quit
.endc
.end
"""
    path = folder / "snm.sp"
    path.write_text(deck)
    return path


def measure(folder, header_path, netlist_text, vdd, cell="cell6t", timeout=TIMEOUT):
    """Run the deck in folder and return {mode: snm.Butterfly} (in V).  A failed run or
    curve raises QuireError naming the folder."""
    folder = Path(folder)
    for stale in ("hold.txt", "read.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck = write_deck(folder, header_path, netlist_text, vdd, cell)
    spice.run_ngspice(deck, folder, timeout)
    results = {}
    for mode in MODES:
        try:
            data = snm.read_wrdata(folder / f"{mode}.txt")
            for vector in ("v(sw)", "v(q)", "v(qb)"):
                if vector not in data:
                    raise QuireError(f"{mode}.txt lacks {vector}")
            results[mode] = snm.checked_butterfly(data["v(sw)"], data["v(qb)"], data["v(q)"], vdd, mode)
        except QuireError as error:
            raise QuireError(f"{error} in {folder}") from None
    return results


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise QuireError(f"${name} is not set (a signoff command bench)")
    return value


def run(name):
    """The signoff command bench: print hold_snm and read_snm in mV."""
    if name != "snm6t":
        raise QuireError(f"unknown bench {name}")
    header = Path(_environment("SIGNOFF_HEADER"))
    source = Path(_environment("SIGNOFF_NETLIST"))
    folder = Path(_environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
    except ValueError:
        raise QuireError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    for path in (header, source):
        if not path.is_file():
            raise QuireError(f"no file {path}")
    try:
        results = measure(folder, header, source.read_text(), vdd)
    except QuireError as error:
        raise QuireError(f"corner {corner}: {error}") from None
    for mode in MODES:
        figure = results[mode].snm * 1e3
        if not math.isfinite(figure):
            raise QuireError(f"corner {corner}: {mode}_snm is not finite in {folder}")
        print(f"{mode}_snm = {figure:.2f}")
        print(f"{mode}: lobes q0 {results[mode].q0 * 1e3:.2f} mV, q1 {results[mode].q1 * 1e3:.2f} mV, "
              f"{results[mode].states} stable points", file=sys.stderr)
    return 0


def netlist_path(choice, cell):
    """extracted, schematic, or a path to a netlist file."""
    if choice == "extracted":
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        hint = " (run signoff extract first)"
    elif choice == "schematic":
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        hint = f" (run quire netlist {cell} first)"
    else:
        path = Path(choice)
        hint = ""
    if not path.is_file():
        raise QuireError(f"no netlist {path}{hint}")
    return path


def _run_corner(entry, netlist_text, cell, folder):
    """One corner in a worker: (corner, {mode: Butterfly} or None, error or None)."""
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.model_header(entry))
        return entry, measure(folder, header, netlist_text, entry.vdd, cell), None
    except QuireError as error:
        return entry, None, f"{entry.name}: {error}"


def sweep_corners(cell, netlist_text, entries, jobs=0, out=None, progress=True):
    """Measure every corner in a process pool; return [(corner, results, error)] in order."""
    out = Path(out) if out else ROOT / "build" / "snm"
    jobs = jobs or max(1, (os.cpu_count() or 2) // 2)
    done = {}
    with ProcessPoolExecutor(max_workers=min(jobs, len(entries))) as pool:
        futures = [pool.submit(_run_corner, entry, netlist_text, cell, out / entry.name) for entry in entries]
        if progress:
            from rich.progress import Progress
            from rich.console import Console
            with Progress(console=Console(stderr=True), transient=True) as bar:
                task = bar.add_task("ngspice", total=len(futures))
                for future in as_completed(futures):
                    entry, results, error = future.result()
                    done[entry] = (entry, results, error)
                    bar.advance(task)
        else:
            for future in as_completed(futures):
                entry, results, error = future.result()
                done[entry] = (entry, results, error)
    return [done[entry] for entry in entries]


def _worst(rows, mode):
    figures = [(results[mode].snm, entry) for entry, results, _ in rows if results]
    return min(figures, key=lambda item: item[0])[1] if figures else None


def print_table(cell, source, rows, modes=MODES):
    """A rich table of the lobes and SNM per corner; the worst SNM of each mode is starred."""
    from rich.console import Console
    from rich.table import Table

    worst = {mode: _worst(rows, mode) for mode in modes}
    table = Table(title=f"{cell} SNM in mV, {source}", caption="* worst corner; q0 and q1 are the two lobes")
    table.add_column("corner")
    for mode in modes:
        table.add_column(f"{mode} q0", justify="right")
        table.add_column(f"{mode} q1", justify="right")
        table.add_column(f"{mode} SNM", justify="right", style="bold")
    for entry, results, error in rows:
        if results is None:
            table.add_row(entry.name, "failed", *[""] * (3 * len(modes) - 1), style="red")
            continue
        cells = []
        for mode in modes:
            result = results[mode]
            mark = " *" if worst[mode] == entry else "  "
            cells += [f"{result.q0 * 1e3:.1f}", f"{result.q1 * 1e3:.1f}",
                      f"[red]{result.snm * 1e3:.1f}{mark}[/red]" if mark.strip() else f"{result.snm * 1e3:.1f}{mark}"]
        table.add_row(entry.name, *cells)
    console = Console(width=max(100, Console().width))
    console.print(table)
    for entry, results, _ in rows:
        for mode in modes:
            if results and results[mode].states != 2:
                console.print(f"{entry.name} {mode}: the butterfly has {results[mode].states} stable points")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd", "temp"]
                        + [f"{mode}_{what}_mv" for mode in MODES for what in ("q0", "q1", "snm")]
                        + [f"{mode}_states" for mode in MODES] + ["error"])
        for entry, results, error in rows:
            figures = []
            for mode in MODES:
                if results:
                    result = results[mode]
                    figures += [f"{result.q0 * 1e3:.2f}", f"{result.q1 * 1e3:.2f}", f"{result.snm * 1e3:.2f}"]
                else:
                    figures += ["", "", ""]
            states = [str(results[mode].states) if results else "" for mode in MODES]
            writer.writerow([entry.name, entry.process, f"{entry.vdd:g}", f"{entry.temp:g}"] + figures + states
                            + [error or ""])


def snm_command(args):
    """quire snm CELL: hold and read SNM at every process x vdd."""
    if args.cell not in CELLS:
        raise QuireError(f"unknown cell {args.cell} (known: {', '.join(CELLS)})")
    modes = [mode.strip() for mode in args.mode.split(",") if mode.strip()]
    unknown = [mode for mode in modes if mode not in MODES]
    if unknown:
        raise QuireError(f"mode {', '.join(unknown)} is not measured yet (known: {', '.join(MODES)})")
    try:
        vdds = [float(value) for value in args.vdd.split(",") if value.strip()]
    except ValueError:
        raise QuireError(f"--vdd is not a list of numbers: {args.vdd}") from None
    entries = spice.select([name.strip() for name in args.corners.split(",") if name.strip()], vdds)
    if not entries:
        raise QuireError("no corners chosen")
    source = netlist_path(args.netlist, args.cell)
    text = source.read_text()
    opened_cell(text, args.cell)  # fail here, once, before any run
    rows = sweep_corners(args.cell, text, entries, jobs=args.jobs, progress=sys.stderr.isatty())
    print_table(args.cell, source, rows, [mode for mode in MODES if mode in modes])
    if args.csv:
        write_csv(args.csv, rows)
    errors = [error for _, _, error in rows if error]
    for error in errors:
        print(f"quire: {error}", file=sys.stderr)
    return 1 if errors else 0
