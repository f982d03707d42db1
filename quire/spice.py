"""Corners, model headers and ngspice runs."""

import os
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
import tomllib
from dataclasses import dataclass
from pathlib import Path

from quire import pdk
from quire.pdk import QuireError, combined_lib

# The specification, a link in the checkout to signoff/quire.limits.toml and a copy in an installed package
LIMITS = pdk.PACKAGE / "quire.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-55.0, 150.0)   # C, the range that --temp takes
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# Fraction of VDD: a node that holds a 1 lies within this of VDD, and its partner within this of 0
HELD = 0.1


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float = 27.0


def corner_name(process, vdd):
    """ss, 1.62 -> ss_1v62."""
    return f"{process}_{vdd:.2f}".replace(".", "v")


def corner(process, vdd, temp=27.0):
    """A corner outside the specification, named like ss_1v62."""
    if process not in PROCESSES:
        raise QuireError(f"unknown process corner {process} (known: {', '.join(PROCESSES)})")
    vdd = float(vdd)
    if not 0.5 <= vdd <= 2.0:
        raise QuireError(f"vdd {vdd} V is outside 0.5 to 2.0 V")
    return Corner(corner_name(process, vdd), process, vdd, float(temp))


def at_temperature(entry, temp):
    """The corner at another temperature in C, named like tt_1v62_m40C, refused outside the models' range.

    The specification's corners sit at 27 C, so a corner at any other temperature carries it in its
    name, which keeps its runs in folders of their own and out of the rows' verdicts.
    """
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise QuireError(f"--temp must be a number of degrees C, not {temp!r}") from None
    if not TEMPERATURES[0] <= temp <= TEMPERATURES[1]:
        raise QuireError(f"--temp {temp:g} C is outside the models' range of {TEMPERATURES[0]:g} to "
                         f"{TEMPERATURES[1]:g} C")
    if temp == entry.temp:
        return entry
    label = f"{temp:g}".replace("-", "m").replace(".", "p")
    return Corner(f"{entry.name}_{label}C", entry.process, entry.vdd, temp)


def specification(limits=LIMITS):
    """The specification's table, refused when the file is missing or not TOML."""
    try:
        with open(limits, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QuireError(f"can't read {limits}: {error}") from None


def corners(limits=LIMITS):
    """The corners of the specification, in its order."""
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry.get("temp", 27)))
            for entry in specification(limits).get("corner", [])]


def select(processes, vdds):
    """Corners for every process x vdd; a process may also be a corner name of the
    specification (tt_1v80), which brings its own vdd."""
    known = {entry.name: entry for entry in corners()}
    chosen = []
    for process in processes:
        if process in known:
            chosen.append(known[process])
            continue
        for vdd in vdds:
            entry = corner(process, vdd)
            chosen.append(known.get(entry.name, entry))
    unique = []
    for entry in chosen:
        if entry not in unique:
            unique.append(entry)
    return unique


def library_section(section, library=None):
    """The lines of one section of the kit's combined library, written out: its .param lines as
    they stand and its .include lines with absolute paths."""
    library = Path(library) if library else combined_lib()
    try:
        text = library.read_text()
    except OSError as error:
        raise QuireError(f"can't read the model library {library}: {error.strerror or error}") from None

    start = None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if start is None:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                start = number
            continue
        if keyword == ".endl":
            if not lines:
                raise QuireError(f"{library} line {start}: section {section} is empty")
            return lines
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            lines.append(f".include {path.absolute()}")
        else:
            raise QuireError(f"{library} line {number}: section {section} holds a line quire can't write out "
                             f"({line.strip()[:60]})")

    if start is None:
        raise QuireError(f"{library} has no section .lib {section}")
    raise QuireError(f"{library} line {start}: section {section} has no .endl")


def model_header(entry, seed=None, mismatch=False):
    """Models, temperature and supply of a corner, for runs outside signoff.

    With mismatch, the kit's section PROCESS_mm is used, which is what signoff writes out for a
    mismatch sample (MC_MM_SWITCH=1 over the corner's parameters); the seed then picks the sample.
    """
    section = entry.process
    if mismatch:
        if seed is None:
            raise QuireError("a mismatch sample needs a seed")
        section = f"{entry.process}_mm"

    # ngspice parses the whole combined library for a .lib line, which costs seconds in every run,
    # so we write out the section's own lines, which load the same models in a fraction of that
    lines = [f"* section {section} of {combined_lib()}"] + library_section(section)
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, folder, timeout=pdk.TIMEOUT):
    """Run ngspice -b on a deck in folder, with one thread; return its output."""
    folder = Path(folder)
    deck_path = Path(deck_path)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck_path.resolve())], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise QuireError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise QuireError(f"ngspice timed out after {timeout} s in {folder}") from None
    return checked_output(done.stdout + done.stderr, done.returncode, folder)


def checked_output(output, returncode, folder):
    """Log ngspice's output in folder and return it, refused on a non-zero exit or an error line."""
    (Path(folder) / "ngspice.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if "Error" in line or "error:" in line]
    if returncode != 0:
        said = f" ({errors[0][:200]})" if errors else ""
        raise QuireError(f"ngspice exited {returncode}{said} in {folder}")
    if errors:
        raise QuireError(f"ngspice: {errors[0][:200]} in {folder}")
    return output


def run_pool(function, calls, jobs=0, label="ngspice", progress=False):
    """function(*call) for every call in a process pool, results in the order of calls.

    Each worker starts its own ngspice runs, so jobs is also the number of ngspice processes at
    once (default: half the cores).
    """
    jobs = jobs or max(1, (os.cpu_count() or 2) // 2)
    done = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(calls)))) as pool:
        futures = {pool.submit(function, *call): index for index, call in enumerate(calls)}
        if progress:
            from rich.console import Console
            from rich.progress import Progress

            with Progress(console=Console(stderr=True), transient=True) as bar:
                task = bar.add_task(label, total=len(futures))
                for future in as_completed(futures):
                    done[futures[future]] = future.result()
                    bar.advance(task)
        else:
            for future in as_completed(futures):
                done[futures[future]] = future.result()
    return [done[index] for index in range(len(calls))]
