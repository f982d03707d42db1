"""Time `quire snm cell6t` at the ten corners against one ngspice process per mode and corner, and
through both model headers."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from quire import bench, cli, pdk, spice

CHECKOUT = Path(__file__).resolve().parents[1]
# The report's section on the model header is written by hand from --headers runs and kept when
# the report is written again
HEADER_SECTION = "## Model header"

# Analyses of the snm6t deck's control block, one naive run each
ANALYSES = {
    "hold": [],
    "read": ["alter vwl dc={vdd}"],
    "write0": ["alter vwl dc={vdd}", "alter vbl dc=0"],
    "write1": ["alter vwl dc={vdd}", "alter vblb dc=0"],
    "trip": [],
}


def naive_deck(deck_text, mode, vdd):
    """The snm6t deck cut down to one analysis."""
    head = deck_text.split(".control")[0]
    if mode == "trip":
        lines = [f"dc vtrip_bl {vdd:g} 0 -0.001", "wrdata trip.txt v(trip_bl) v(xtrip.q) v(xtrip.qb)"]
    else:
        lines = [line.format(vdd=f"{vdd:g}") for line in ANALYSES[mode]]
        lines += [f"dc vsw 0 {vdd:g} 0.001", f"wrdata {mode}.txt v(sw) v(q) v(qb)"]
    return head + ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n"


def naive_loop(netlist_text, entries, out):
    """One ngspice process per mode and corner, one after another."""
    for entry in entries:
        folder = out / entry.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.model_header(entry))
        full = bench.write_deck(folder, header, netlist_text, entry.vdd).read_text()
        for mode in ANALYSES:
            deck = folder / f"{mode}.sp"
            deck.write_text(naive_deck(full, mode, entry.vdd))
            spice.run_ngspice(deck, folder)
            if not (folder / f"{mode}.txt").is_file():
                raise SystemExit(f"naive run {entry.name} {mode} wrote no data in {folder}")


def library_line_header(entry, seed=None, mismatch=False):
    """quire's former header, which names the section on a .lib line of the kit's combined library."""
    section = f"{entry.process}_mm" if mismatch else entry.process
    lines = [f".lib {pdk.combined_lib()} {section}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    return "\n".join(lines) + "\n"


def headers_written(folder, entries):
    """True when every corner's header holds the .lib line, False when none does."""
    found = set()
    for entry in entries:
        path = folder / entry.name / "header.spice"
        if not path.is_file():
            raise SystemExit(f"the run wrote no {path}")
        found.add(any(line.startswith(".lib ") for line in path.read_text().splitlines()))
    if len(found) != 1:
        raise SystemExit(f"the corners in {folder} were run with both headers")
    return found.pop()


def compare_headers(jobs):
    """Wall time of `quire snm cell6t --netlist extracted` at the ten corners through each header."""
    entries = spice.corners()
    arguments = ["snm", "cell6t", "--netlist", "extracted", "--jobs", str(jobs)]
    runs = {"section": [sys.executable, "-m", "quire"] + arguments,
            "library": [sys.executable, str(Path(__file__).resolve()), "library-line"] + arguments}
    folder = CHECKOUT / pdk.BUILD / "snm" / "cell6t"
    seconds = {}
    printed = {}
    for header, command in runs.items():
        for entry in entries:
            (folder / entry.name / "header.spice").unlink(missing_ok=True)
        start = time.perf_counter()
        done = subprocess.run(command, capture_output=True, text=True, cwd=CHECKOUT)
        seconds[header] = time.perf_counter() - start
        printed[header] = done.stdout

        if done.returncode != 0:
            raise SystemExit(f"{' '.join(command)} exited {done.returncode}:\n{done.stderr[-2000:]}")

        # the pool forks, so the .lib header reaches the workers only through the parent's module
        if headers_written(folder, entries) != (header == "library"):
            raise SystemExit(f"{' '.join(command)} ran with the wrong header")
    if printed["section"] != printed["library"]:
        raise SystemExit("the two headers printed different tables")

    cores = len(os.sched_getaffinity(0))
    print(f"`quire snm cell6t --netlist extracted --jobs {jobs}`, {len(entries)} corners, on {cores} cores")
    print("| Header | Wall time (s) |\n|---|---|")
    print(f"| section written out | {seconds['section']:.1f} |\n| `.lib` line | {seconds['library']:.1f} |")
    print(f"ratio {seconds['library'] / seconds['section']:.2f}, tables identical")
    return 0


def timed(action):
    start = time.perf_counter()
    action()
    return time.perf_counter() - start


def main():
    # the .lib run of --headers: the quire command with the former header
    if sys.argv[1:2] == ["library-line"]:
        spice.model_header = library_line_header
        return cli.main(sys.argv[2:])

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="extracted")
    parser.add_argument("--report", type=Path, default=CHECKOUT / "doc" / "benchmark_snm.md")
    parser.add_argument("--headers", action="store_true",
                        help="time both model headers and print the figures instead of writing the report")
    parser.add_argument("--jobs", type=int, default=8, help="the pool size of the --headers runs")
    args = parser.parse_args()
    if args.headers:
        return compare_headers(args.jobs)

    netlist = bench.netlist_path(args.netlist, "cell6t")
    text = netlist.read_text()
    entries = spice.corners()
    out = CHECKOUT / "build" / "benchmark"
    command = [sys.executable, "-m", "quire", "snm", "cell6t", "--netlist", str(netlist),
               "--corners", ",".join(entry.name for entry in entries)]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=CHECKOUT).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, cwd=CHECKOUT).stdout.strip()
    cores = len(os.sched_getaffinity(0))
    run = f"`python3 benchmarks/snm_speed.py` at commit {commit}{' with local changes' if dirty else ''}, " \
          f"on {cores} cores, netlist {netlist.relative_to(CHECKOUT) if netlist.is_relative_to(CHECKOUT) else netlist}"

    naive = timed(lambda: naive_loop(text, entries, out / "naive"))
    pooled = {}
    for jobs in (1, 2):
        pooled[jobs] = timed(lambda: subprocess.run(command + ["--jobs", str(jobs)], check=True,
                                                    stdout=subprocess.DEVNULL, cwd=CHECKOUT))
    rows = [("naive loop, 5 ngspice runs per corner, one at a time", naive, len(entries) * len(ANALYSES)),
            ("`quire snm`, one ngspice run per corner, 1 job", pooled[1], len(entries)),
            ("`quire snm`, one ngspice run per corner, 2 jobs", pooled[2], len(entries))]
    table = "\n".join(f"| {name} | {runs} | {seconds:.1f} | {naive / seconds:.2f} |" for name, seconds, runs in rows)
    kept = ""
    report = args.report.read_text() if args.report.is_file() else ""
    if HEADER_SECTION in report:
        kept = "\n" + report[report.index(HEADER_SECTION):]
    args.report.write_text(f"""# SNM bench speed

This report is written by `benchmarks/snm_speed.py`. It times the hold, read and write figures
and the write trip of cell6t at the ten corners of the specification, measured two ways. The
naive loop starts one ngspice process for each analysis of each corner, one after another. The
`quire snm` command runs all analyses of a corner in one ngspice process and spreads the corners
over a process pool. Every ngspice run uses one thread.

Run: {run}.

| Method | ngspice runs | Wall time (s) | Speed-up over the naive loop |
|---|---|---|---|
{table}

Every ngspice process loads the kit's models once, so the naive loop pays for that load five
times per corner. The wall times include `quire snm`'s own start-up, table and process pool.
""" + kept)
    print(args.report.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
