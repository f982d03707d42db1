# Datasheet pages of the signed-off blocks, from the figures of one whole signoff run
import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
CHECKOUT = HERE.parents[1]
FIGURES = HERE / "figures.json"
RUN = Path("build") / "signoff" / "quire"
CONFIG = Path("signoff") / "quire.toml"
PENDING = Path("signoff") / "pending"
GENERATOR = "doc/datasheets/generate.py"
PLOT_STEP = 10      # butterfly points kept, one in this many of the 1 mV sweep
LOAD_STUDY = HERE.parent / "senseamp" / "load.csv"
READ_FROM = 4.0     # ns, the array plot's start, half a nanosecond before the read word line rises
SPLIT_AGREEMENT = 1.0   # mV, between the traced read and the same read in the run's pattern bench


class DatasheetError(Exception):
    pass


# Units of the figures that the specification gives none, so that every printed figure has one
UNITLESS = {
    "snm6t.cell_ratio": "ratio",
    "snm6t.pullup_ratio": "ratio",
    "snm8t.cell_ratio": "ratio",
    "snm8t.pullup_ratio": "ratio",
    "snm8t.read_hold_ratio": "ratio",
    "array8x8.errors": "bits",
}
GOAL_UNITS = {
    "cell6t_read_snm_4sigma": "mV",
    "cell6t_hold_snm_crosscheck": "mV",
    "cell6t_read_snm_crosscheck": "mV",
    "array_swing_over_offset_sigma": "ratio",
}

# Pages

PAGES = {
    "cell6t": {
        "title": "6T bit cell",
        "cells": ["cell6t", "tile6t_2x2"],
        "design": "cell6t",
        "purpose": "cell6t stores one bit on two cross-coupled inverters and connects its storage nodes q and "
                   "qb to the bitlines through two pass gates while the word line is high. It is the bit cell "
                   "of array8x8 and is drawn as a thin cell whose edge contacts a mirrored neighbour shares.",
        "ports": {"BL": ("inout", "bitline on the q side, met1"),
                  "BLB": ("inout", "bitline on the qb side, met1"),
                  "WL": ("in", "word line, met2"),
                  "VDD": ("supply", "1.8 V nominal, with the n-tap"),
                  "VSS": ("supply", "ground, with the p-tap")},
        "devices": {"pd": "PD, pull-down, q or qb to VSS", "pg": "PG, pass gate on WL, bitline to q or qb",
                    "pu": "PU, pull-up, q or qb to VDD"},
        "plot": "butterfly",
        "bench": "snm6t",
        "paper": "6T",
    },
    "cell8t": {
        "title": "8T bit cell",
        "cells": ["cell8t", "tile8t_2x2"],
        "design": "cell8t",
        "purpose": "cell8t is the 6T core on a write word line and write bitlines, with a read port of two "
                   "nfets that pulls the read bitline low when the read word line is high and qb is high. "
                   "A read never opens a storage node to a bitline, so its read SNM is its hold SNM.",
        "ports": {"WBL": ("inout", "write bitline on the q side"),
                  "WBLB": ("inout", "write bitline on the qb side"),
                  "WWL": ("in", "write word line, met2"),
                  "RWL": ("in", "read word line, met2"),
                  "RBL": ("out", "read bitline, discharged by the read port"),
                  "VDD": ("supply", "1.8 V nominal, with the n-tap"),
                  "VSS": ("supply", "ground, with the p-tap")},
        "devices": {"pd": "PD, pull-down", "pg": "PG, write pass gate on WWL", "pu": "PU, pull-up",
                    "driver": "RD, read driver, gate on qb", "access": "RA, read access on RWL"},
        "plot": "butterfly",
        "bench": "snm8t",
        "paper": "8T",
    },
    "senseamp": {
        "title": "Sense amplifier",
        "cells": ["senseamp"],
        "design": "senseamp",
        "purpose": "senseamp is a StrongARM latch that resolves the difference between a column's bitlines "
                   "when SAE rises and drives OUT high when BL is above BLB. Its input pair is the ABBA "
                   "primitive in a p-tap guard ring, and a kickback-cancelling pair gives back part of the "
                   "charge that the input pair draws off the floating bitlines at enable.",
        "ports": {"BL": ("in", "bitline, gate of input side A"),
                  "BLB": ("in", "bitline, gate of input side B"),
                  "SAE": ("in", "sense enable, active high"),
                  "OUT": ("out", "high when BL was above BLB"),
                  "OUTB": ("out", "high when BLB was above BL"),
                  "VDD": ("supply", "1.8 V nominal"),
                  "VSS": ("supply", "ground, with the p-taps")},
        "plot": "offset",
    },
    "array8x8": {
        "title": "8x8 6T array",
        "cells": ["array8x8"],
        "design": None,
        "purpose": "array8x8 is 64 copies of cell6t in eight rows and eight columns, mirrored about their "
                   "shared edges and closed on the left and right by tap strips that join the rows' supply "
                   "and ground rails. Its pattern bench writes every row and reads it back through one "
                   "senseamp on each column.",
        "ports": {**{f"BL{column}": ("inout", f"bitline of column {column}, q side") for column in range(8)},
                  **{f"BLB{column}": ("inout", f"bitline of column {column}, qb side") for column in range(8)},
                  **{f"WL{row}": ("in", f"word line of row {row}") for row in range(8)},
                  "VDD": ("supply", "1.8 V nominal"),
                  "VSS": ("supply", "ground")},
        "plot": "read",
    },
    "primitives": {
        "title": "Layout primitives",
        "cells": ["prim_abba", "prim_cross", "prim_mirror"],
        "design": None,
        "purpose": "The sense amplifier and the array are built from matched layout primitives, each signed "
                   "off on its own in a small cell. prim_abba is an nfet pair in the order A B B A with a "
                   "dummy at each end inside a p-tap ring, prim_cross a mirror-symmetric cross-coupled pfet "
                   "pair inside an n-tap ring, and prim_mirror a 1:2 nfet mirror with dummies beside a tap strip.",
        "ports": {"prim_abba": {"GA": ("in", "gate of side A"), "GB": ("in", "gate of side B"),
                                "DA": ("inout", "drain of side A"), "DB": ("inout", "drain of side B"),
                                "TAIL": ("inout", "common source"), "VSS": ("supply", "ring and dummy gates")},
                  "prim_cross": {"X": ("inout", "drain of MP1, gate of MP2"),
                                 "Y": ("inout", "drain of MP2, gate of MP1"),
                                 "VDD": ("supply", "sources and ring")},
                  "prim_mirror": {"IREF": ("in", "reference current, diode-connected MREF"),
                                  "IOUT": ("out", "output, MO1 and MO2 in parallel"),
                                  "VDD": ("supply", "tap strip"), "VSS": ("supply", "sources and dummies")}},
        "plot": None,
    },
}

# The kit's sections by measured drive. DRIVES is the nfet's and the pfet's current in uA at W/L
# 0.42/0.15, |Vgs| = |Vds| = 1.8 V and 27 C, from an operating point that the tests run again.
PROCESSES = {"tt": "typical", "ss": "slow nfet, slow pfet", "ff": "fast nfet, fast pfet",
             "sf": "fast nfet, slow pfet", "fs": "slow nfet, fast pfet"}
DRIVES = {"tt": (185, 76), "sf": (214, 57), "fs": (157, 95)}


# Reading

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"can't read {what} {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{what} {path} is garbled: {error}") from None


def read_report(path):
    report = read_json(path, "the report")
    if not isinstance(report, dict):
        raise DatasheetError(f"the report {path} is not a JSON object")
    for key in ("version", "verdict", "not_run", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"the report {path} has no '{key}'")
    if report["verdict"] not in ("PASS", "OPEN"):
        raise DatasheetError(f"the report's verdict is {report['verdict']}; the pages need a whole run that "
                             f"ended in PASS or OPEN")
    if report["not_run"]:
        raise DatasheetError(f"the run left out {', '.join(map(str, report['not_run']))}; the pages need a whole run")
    for check in ("spec", "goals", "drc", "lvs", "pex", "lef"):
        if not isinstance(report["checks"].get(check), dict):
            raise DatasheetError(f"the report has no {check} check")
    return report


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def specification(checkout):
    """Rows, goals, corners and cells of the configuration and the specification it includes."""
    config = read_toml(checkout / CONFIG)
    included = read_toml(checkout / config["include"]) if "include" in config else {}
    rows = {}
    for row in included.get("spec", []):
        rows[row["name"]] = dict(row, own=False)
    for row in config.get("spec", []):
        rows[row["name"]] = dict(row, own=True)
    return {"rows": rows, "goals": {goal["figure"]: goal for goal in included.get("goal", [])},
            "corners": {corner["name"]: corner for corner in included.get("corner", [])},
            "cells": {cell["name"]: cell["ports"].split() for cell in config.get("cell", [])}}


def read_pending(path):
    reasons = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror or error}") from None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: the row {key} gives no reason")
        reasons[key] = reason.strip()
    return reasons


def unmet_reason(name, pending):
    """The reason of the pending row that keeps spec row name open, under any project prefix."""
    found = [reason for key, reason in pending.items() if key.endswith(f"spec:{name}")]
    if len(found) != 1:
        raise DatasheetError(f"row {name} is not met and {'no' if not found else 'more than one'} "
                             f"row of signoff/pending gives its reason")
    return found[0]


# Results

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(?P<value>{NUMBER})(?: (?P<unit>[^\s()]+))? \((?P<limit>[^)]*)\)"
                    rf"(?: at (?P<where>.+?))?(?:, (?P<statistic>\w+) of (?P<samples>\d+) samples)?"
                    rf"(?:; (?P<count>\d+) values from (?P<low>{NUMBER}) to (?P<high>{NUMBER}))?$")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<state>met|missed|measured): (?P<result>.+)$")
BOUND = re.compile(rf"^at (?P<kind>least|most) (?P<value>{NUMBER})$")


def parse_limit(text):
    """(least, most) of 'at least A', 'at most B', both, or 'no limit'."""
    text = text.strip()
    if text == "no limit":
        return None, None
    least = most = None
    for part in text.split(","):
        match = BOUND.match(part.strip())
        if match is None:
            raise DatasheetError(f"can't read the limit '{text}'")
        if match["kind"] == "least":
            least = float(match["value"])
        else:
            most = float(match["value"])
    return least, most


def parse_result(text):
    match = RESULT.match(text.strip())
    if match is None:
        raise DatasheetError(f"can't read the result '{text}'")
    least, most = parse_limit(match["limit"])
    found = {"value": float(match["value"]), "printed": match["value"], "unit": match["unit"], "least": least,
             "most": most,
             "where": match["where"], "statistic": match["statistic"],
             "samples": int(match["samples"]) if match["samples"] else None}
    if match["count"]:
        found["count"] = int(match["count"])
        found["range"] = [match["low"], match["high"]]
    return found


def margin(value, least, most):
    """Distance to the nearer limit in the figure's unit, positive when met, None without a limit."""
    sides = []
    if least is not None:
        sides.append(value - least)
    if most is not None:
        sides.append(most - value)
    return min(sides) if sides else None


def worst(values, least, most):
    """The value of least margin: the smallest for a floor, the largest for a ceiling, and for a
    row with both the one nearer its limit."""
    if not values:
        raise DatasheetError("no values to pick the worst of")
    if least is None and most is None:
        raise DatasheetError("a row without a limit has no worst value")
    return min(values, key=lambda value: margin(value, least, most))


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


def agrees(value, text):
    """value equals the printed text to the text's last digit."""
    mantissa = text.lower().split("e")[0]
    scale = 10 ** int(text.lower().split("e")[1]) if "e" in text.lower() else 1
    return abs(value - float(text)) <= 0.5001 * 10 ** -decimals(mantissa) * scale


def unit_of(row):
    unit = row.get("unit") or UNITLESS.get(row["figure"])
    if not unit:
        raise DatasheetError(f"row {row['name']} has no unit: the specification gives none and "
                             f"{row['figure']} is not a known ratio or count")
    return unit


def row_result(row, report, pending):
    """One specification row as the run judged it: figure, unit, worst corner, limit, margin, status."""
    name = row["name"]
    spec = report["checks"]["spec"]
    items = [item for item in spec.get("items", []) if item.get("name") == name]
    notes = [STRETCH.match(note) for note in spec.get("notes", []) if note.startswith(f"stretch row {name},")]
    if len(items) + len(notes) != 1:
        raise DatasheetError(f"the report gives {'no' if not items + notes else 'more than one'} result of row {name}")
    if items:
        item = items[0]
        found = parse_result(item.get("text", ""))
        status = {"pass": "met", "fail": "unmet", "open": "unmet"}.get(item.get("status"))
        if status is None:
            raise DatasheetError(f"row {name} has the status {item.get('status')!r}, neither passed nor failed")
    else:
        if notes[0] is None:
            raise DatasheetError(f"can't read the stretch note of row {name}")
        found = parse_result(notes[0]["result"])
        status = {"met": "met", "missed": "unmet", "measured": "measured"}[notes[0]["state"]]

    # Unit and limit as the specification gives them
    unit = unit_of(row)
    if row.get("unit") and found["unit"] != row["unit"]:
        raise DatasheetError(f"row {name}: the report gives {found['unit'] or 'no unit'}, "
                             f"the specification {row['unit']}")
    if not row.get("unit") and found["unit"]:
        raise DatasheetError(f"row {name}: the report gives the unit {found['unit']} to a figure without one")
    if (found["least"], found["most"]) != (row.get("min"), row.get("max")):
        raise DatasheetError(f"row {name}: the report's limit is not the specification's")

    # Full value, and the worst end of the range as a check of the report's own pick
    key = f"spec.{name}"
    if key not in report["figures"]:
        raise DatasheetError(f"the report has no figure {key}")
    value = report["figures"][key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"the figure {key} is not a number")
    if not agrees(value, found["printed"]):
        raise DatasheetError(f"row {name}: the figure {value} is not the printed {found['value']}")
    if "range" in found and (found["least"] is not None or found["most"] is not None):
        low, high = found["range"]
        picked = worst([float(low), float(high)], found["least"], found["most"])
        text = low if picked == float(low) else high
        if not agrees(value, text):
            raise DatasheetError(f"row {name}: the worst of the range {low} to {high} is {text}, "
                                 f"but the report's figure is {value:g}")
    if status == "met" and margin(value, found["least"], found["most"]) is not None \
            and margin(value, found["least"], found["most"]) < 0:
        raise DatasheetError(f"row {name} is reported met at {value:g}, outside its limit")

    result = {"row": name, "figure": row["figure"], "about": row.get("about", ""), "cell": row.get("cell"),
              "value": value, "unit": unit, "where": found["where"], "least": found["least"], "most": found["most"],
              "margin": margin(value, found["least"], found["most"]), "status": status,
              "stretch": bool(row.get("stretch")), "own": row["own"]}
    if found["statistic"]:
        result["statistic"] = f"{found['statistic']} of {found['samples']} samples"
    if "range" in found:
        result["range"] = [float(found["range"][0]), float(found["range"][1])]
        result["values"] = found["count"]
    if status == "unmet":
        result["reason"] = unmet_reason(name, pending)
    return result


def goal_result(goal, report):
    name = goal["figure"]
    goals = report["checks"]["goals"]
    figure = goals.get("figures", {}).get(name)
    if not isinstance(figure, dict) or not isinstance(figure.get("value"), (int, float)) \
            or not math.isfinite(figure["value"]):
        raise DatasheetError(f"the report has no value of the goal {name}")
    if name not in GOAL_UNITS:
        raise DatasheetError(f"goal {name} has no unit")
    least, most = goal.get("min"), goal.get("max")
    items = [item for item in goals.get("items", []) if item.get("name") == name]
    status = "measured"
    if least is not None or most is not None:
        if len(items) != 1:
            raise DatasheetError(f"the report does not judge the goal {name} once")
        status = {"pass": "met", "fail": "unmet", "open": "unmet"}.get(items[0].get("status"))
        if status is None:
            raise DatasheetError(f"goal {name} has the status {items[0].get('status')!r}")
    return {"goal": name, "formula": goal["value"], "value": figure["value"], "unit": GOAL_UNITS[name],
            "least": least, "most": most, "margin": margin(figure["value"], least, most), "status": status}


def goal_page(goal, rows):
    """The page of the first specification row that a goal's formula names."""
    for name in re.findall(r"spec\.(\w+)", goal["value"]):
        if name in rows:
            cell = rows[name].get("cell")
            return "primitives" if cell and cell.startswith("prim_") else cell
    raise DatasheetError(f"goal {goal['figure']} names no specification row")


def item_text(report, check, name):
    items = [item for item in report["checks"][check].get("items", []) if item.get("name") == name]
    if len(items) != 1:
        raise DatasheetError(f"the report's {check} check has {'no' if not items else 'more than one'} item {name}")
    if items[0].get("status") != "pass":
        raise DatasheetError(f"{check} of {name} did not pass: {items[0].get('text')}")
    return items[0]["text"]


def layout_result(report, cell):
    figures = report["figures"]
    for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
        if not isinstance(figures.get(key), (int, float)):
            raise DatasheetError(f"the report has no figure {key}")
    return {"cell": cell, "drc": item_text(report, "drc", cell), "lvs": item_text(report, "lvs", cell),
            "lef": item_text(report, "lef", f"{cell}/size"), "area_um2": figures[f"{cell}.area_um2"],
            "wiring_ff": figures[f"{cell}.wiring_fF"]}


def read_design(checkout, name):
    design = read_toml(checkout / "quire" / "designs" / f"{name}.toml")
    groups = {}
    for group, table in design.items():
        if isinstance(table, dict) and "w" in table and "l" in table:
            groups[group] = {"w": table["w"], "l": table["l"], "fingers": table.get("fingers", 1)}
    if not groups:
        raise DatasheetError(f"quire/designs/{name}.toml gives no device sizes")
    return groups


# Plot data from the run's folders

def corner_folder(run, bench, where):
    """The run folder of a bench at a result's place, such as 'sf_1v62' or 'ss_1v62 cbl=160f temp=125'."""
    parts = where.split()
    name = parts[0] + "".join(f"_{key}_{value}" for key, value in (part.split("=", 1) for part in parts[1:]))
    folder = run / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"the run has no folder {folder}")
    return folder


def butterflies(run, bench, where, vdd):
    """Hold and read curves of one corner, thinned for plotting, with each lobe's largest square."""
    from quire import bench as benches
    from quire import snm
    from quire.pdk import QuireError

    folder = corner_folder(run, bench, where)
    found = {}
    for mode in ("hold", "read"):
        try:
            sweep, q, qb = benches._vectors(folder / f"{mode}.txt", ("v(sw)", "v(q)", "v(qb)"))
            result = snm.checked_butterfly(sweep, qb, q, vdd, mode)
        except QuireError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        found[mode] = {"where": where, "sweep": [round(float(v), 4) for v in sweep[::PLOT_STEP]],
                       "q": [round(float(v), 4) for v in q[::PLOT_STEP]],
                       "qb": [round(float(v), 4) for v in qb[::PLOT_STEP]],
                       "snm_mv": result.snm * 1e3,
                       "squares": [{"lobe": lobe, "x": square.x, "y": square.y, "side": square.side}
                                   for lobe, square in zip(("q0", "q1"), result.squares)]}
    return found


OFFSET_FOLDER = re.compile(r"^(?P<corner>[a-z]{2}_\dv\d\d)(?:_cbl_(?P<cbl>\w+))?_sample_(?P<sample>\d+)$")
LOAD_LINE = re.compile(r"^\.param cbl=(\S+)\s*$", re.M)


def offsets(run):
    """Every offset sample of the run in mV, by the place that signoff names (corner, and the load
    when a row sets one), each with the load its deck ran at."""
    from quire import senseamp
    from quire.pdk import QuireError

    folder = run / "spec" / "saoffset"
    if not folder.is_dir():
        raise DatasheetError(f"the run has no folder {folder}")
    found, loads = {}, {}
    for sample in sorted(folder.iterdir()):
        match = OFFSET_FOLDER.match(sample.name)
        if match is None:
            continue
        try:
            log = (sample / "run.log").read_text(errors="replace")
            deck = (sample / "run.sp").read_text(errors="replace")
        except OSError as error:
            raise DatasheetError(f"can't read the sample {sample}: {error.strerror or error}") from None
        try:
            offset = senseamp.read_figures("saoffset", log)["offset"]
        except QuireError as error:
            raise DatasheetError(f"{sample} does not give one offset: {error}") from None
        params = LOAD_LINE.findall(deck)
        if not params:
            raise DatasheetError(f"{sample} sets no load")

        # signoff sets a row's load by .param lines around the deck's own, and the last one holds
        if match["cbl"] and match["cbl"] != params[-1]:
            raise DatasheetError(f"{sample} is named for {match['cbl']} but its deck holds cbl={params[-1]}")
        where = match["corner"] + (f" cbl={match['cbl']}" if match["cbl"] else "")
        if loads.setdefault(where, params[-1]) != params[-1]:
            raise DatasheetError(f"the samples at {where} ran at more than one load")
        found.setdefault(where, {})[int(match["sample"])] = offset
    if not found:
        raise DatasheetError(f"no offset samples in {folder}")
    return {where: {"cbl": loads[where], "values": [samples[index] for index in sorted(samples)]}
            for where, samples in sorted(found.items())}


def spread(values):
    """The samples' mean and sigma as quire mc and signoff take them."""
    from quire import mc
    from quire.pdk import QuireError

    try:
        return mc.statistics(values)
    except QuireError as error:
        raise DatasheetError(str(error)) from None


def bound(values):
    """mean - 3 sigma and mean + 3 sigma"""
    from quire import mc

    return spread(values).band(mc.OFFSET_SIGMAS)


def check_offsets(samples, rows):
    """Each offset row's worst figure, taken again from the samples, must be the report's."""
    for name in ("senseamp_offset", "senseamp_offset_light"):
        row = rows[name]
        extra = row["where"].split()[1:]
        places = [where for where in samples if where.split()[1:] == extra]
        if len(places) != 2:
            raise DatasheetError(f"the samples of {name} do not cover two corners")
        picked = worst([end for where in places for end in bound(samples[where]["values"])], row["least"], row["most"])
        if abs(picked - row["value"]) > 1e-9 * max(1.0, abs(picked)):
            raise DatasheetError(f"row {name}: the samples give {picked:.5f} mV, the report {row['value']:.5f} mV")


DECK_LOADS = ("saoffset", "saresolve", "sakick")


def deck_load(path):
    try:
        params = LOAD_LINE.findall(Path(path).read_text(errors="replace"))
    except OSError as error:
        raise DatasheetError(f"can't read the deck {path}: {error.strerror or error}") from None
    if len(params) != 1:
        raise DatasheetError(f"the deck {path} does not set cbl once")
    return params[0]


def signoff_split(run):
    """The first read of the checker at tt_1v62 in the run's own bench log: column 0's split, mV."""
    log = corner_folder(run, "array8x8", "tt_1v62") / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"can't read {log}: {error.strerror or error}") from None
    lines = re.findall(rf"^array_read 0 0 0 ([01]) {NUMBER} {NUMBER} ({NUMBER})\s*$", text, re.M)
    if len(lines) != 1:
        raise DatasheetError(f"{log} does not give the first read of column 0 once")
    wrote, split = int(lines[0][0]), float(lines[0][1])
    return (split if wrote == 1 else -split) * 1e3


def read_trace(run):
    """One read of column 0 run again with its waveforms, on the netlists the run used at tt_1v62."""
    from quire import arraybench, spice
    from quire.pdk import QuireError

    folder = corner_folder(run, "array8x8", "tt_1v62")
    entry = {entry.name: entry for entry in spice.corners()}["tt_1v62"]
    try:
        cells = arraybench.subckt_text(folder / "cells.spice", "array8x8", "array and sense-amp")
        trace = arraybench.one_read(cells, entry, CHECKOUT / "build" / "datasheets" / "read")
    except QuireError as error:
        raise DatasheetError(f"the read of column 0: {error}") from None

    # The read alone, from just before its word line rises
    keep = [index for index, time in enumerate(trace.time) if time >= READ_FROM]
    return {"where": trace.corner, "wrote": trace.wrote,
            "time_ns": [round(float(trace.time[index]), 3) for index in keep],
            **{name: [round(float(values[index]), 4) for index in keep]
               for name, values in (("bl", trace.bl), ("blb", trace.blb), ("wl", trace.word_line),
                                    ("sae", trace.sense_enable))},
            "sae_ns": trace.sae_time, "split_mv": trace.margin * 1e3, "signoff_split_mv": signoff_split(run)}


# Collect

def run_commit(checkout):
    """The checkout's commit, refused while anything but doc/datasheets differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=checkout, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/datasheets"], cwd=checkout,
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"can't read the checkout's commit: {error}") from None
    if changed.strip():
        raise DatasheetError("the checkout differs from its commit outside doc/datasheets, so the run "
                             "can't be named by it:\n" + changed)
    return head


def collect(checkout, run, command, commit, trace=True):
    """Everything the pages print, from one whole run's report and folders."""
    checkout, run = Path(checkout), Path(run)
    report = read_report(run / "report.json")
    spec = specification(checkout)
    pending = read_pending(checkout / PENDING)

    # Rows and goals of each page
    rows = {name: row_result(row, report, pending) for name, row in spec["rows"].items()}
    pages = {}
    for page, about in PAGES.items():
        names = [name for name, row in spec["rows"].items()
                 if row.get("cell") in about["cells"] or row["figure"].split(".")[0] in about["cells"]]
        goals = [goal_result(goal, report) for goal in spec["goals"].values()
                 if goal_page(goal, spec["rows"]) == page]
        pages[page] = {"rows": [rows[name] for name in names], "goals": goals,
                       "layouts": [layout_result(report, cell) for cell in about["cells"]],
                       "ports": {cell: spec["cells"][cell] for cell in about["cells"] if cell in spec["cells"]},
                       "sizing": read_design(checkout, about["design"]) if about["design"] else
                       {cell: read_design(checkout, cell) for cell in about["cells"]
                        if (checkout / "quire" / "designs" / f"{cell}.toml").is_file()}}
        missing = [cell for cell in about["cells"] if cell not in spec["cells"]]
        if missing:
            raise DatasheetError(f"the configuration signs off no cell {', '.join(missing)}")
    placed = {row["row"] for page in pages.values() for row in page["rows"]}
    if set(rows) - placed:
        raise DatasheetError(f"no page holds the rows {', '.join(sorted(set(rows) - placed))}")

    # Bitline load of the sense-amp decks where a row sets none
    for row in rows.values():
        bench = row.get("figure", "").split(".")[0]
        if bench in DECK_LOADS and "cbl=" not in (row["where"] or ""):
            row["load"] = deck_load(checkout / "build" / "benches" / f"{bench}.spice")

    # Plot data
    for page, bench, read in (("cell6t", "snm6t", "cell6t_read_snm"), ("cell8t", "snm8t", "cell8t_read_snm")):
        where = rows[read]["where"]
        vdd = spec["corners"][where.split()[0]]["vdd"]
        pages[page]["butterflies"] = butterflies(run, bench, where, vdd)
        if abs(pages[page]["butterflies"]["read"]["snm_mv"] - rows[read]["value"]) > 0.005:
            traced = pages[page]["butterflies"]["read"]["snm_mv"]
            raise DatasheetError(f"the read butterfly at {where} gives {traced:.3f} mV, "
                                 f"the report {rows[read]['value']} mV")
    samples = offsets(run)
    check_offsets(samples, rows)
    pages["senseamp"]["offsets"] = samples

    # The one-cycle deck starts rows 1 to 7 on 0 where the pattern starts them on their checker bits,
    # which moves the split by a few hundredths of a millivolt
    if trace:
        read = pages["array8x8"]["read"] = read_trace(run)
        if abs(read["split_mv"] - read["signoff_split_mv"]) > SPLIT_AGREEMENT:
            raise DatasheetError(f"the traced read splits by {read['split_mv']:.2f} mV, the same read in the run's "
                                 f"bench by {read['signoff_split_mv']:.2f} mV")
    return {"generated": f"by {GENERATOR} collect from build/signoff/quire of the run below; "
                         f"edit the generator, not this file",
            "run": {"commit": commit, "command": command, "signoff": report["version"], "verdict": report["verdict"]},
            "corners": spec["corners"], "pages": pages}


def write_figures(figures, path=FIGURES):
    Path(path).write_text(json.dumps(figures, indent=1) + "\n")
    return Path(path)


def read_figures(path=FIGURES):
    figures = read_json(path, "the datasheet figures")
    for key in ("run", "corners", "pages"):
        if not isinstance(figures, dict) or key not in figures:
            raise DatasheetError(f"the datasheet figures {path} have no '{key}'")
    missing = [page for page in PAGES if page not in figures["pages"]]
    if missing:
        raise DatasheetError(f"the datasheet figures {path} have no page {', '.join(missing)}")
    return figures


# Rendering

def number(value, unit):
    if unit == "bits":
        return f"{value:.0f}"
    if unit == "ratio":
        return f"{value:.3f}"
    return f"{value:.2f}"


def limit_text(least, most, unit):
    shown = "" if unit in ("ratio", "bits") else f" {unit}"
    if least is not None and most is not None:
        return f"{least:g} to {most:g}{shown}"
    if least is not None:
        return f"at least {least:g}{shown}"
    if most is not None:
        return f"at most {most:g}{shown}"
    return "none"


def place(where, corners, load=None):
    """'ss_1v62 cbl=160f temp=125' as 'ss_1v62, 160 fF, 125 C'; a corner alone keeps its 27 C unsaid.
    load is the deck's own bitline load, shown where the row sets none."""
    if not where:
        raise DatasheetError("a result has no place")
    parts = where.split()
    if load and not any(part.startswith("cbl=") for part in parts):
        parts.insert(1, f"cbl={load}")
    if parts[0] not in corners:
        return where
    written = [parts[0]]
    for part in parts[1:]:
        key, _, value = part.partition("=")
        if key == "temp":
            written.append(f"{value} C")
        elif key == "cbl" and value.endswith("f"):
            written.append(f"{value[:-1]} fF")
        else:
            written.append(part)
    return ", ".join(written)


def status_text(row):
    text = "**unmet**" if row["status"] == "unmet" else row["status"]
    marks = [mark for mark, flag in (("stretch", row["stretch"]), ("our own row", row["own"])) if flag]
    return ", ".join([text] + marks)


def rows_table(rows, corners):
    lines = ["| Row | About | Limit | Worst | Corner | Margin | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = row["unit"]
        shown = "" if unit in ("ratio", "bits") else f" {unit}"
        worst_text = number(row["value"], unit) + shown
        if row.get("statistic"):
            worst_text += f" ({row['statistic']})"
        margin_text = "none" if row["margin"] is None else number(row["margin"], unit) + shown
        where = place(row["where"], corners, row.get("load"))
        if row.get("range") and row["range"][0] == row["range"][1] and row.get("values", 1) > 1:
            where = f"all {row['values']} alike"
        lines.append(f"| `{row['row']}` | {row['about']} | {limit_text(row['least'], row['most'], unit)} | "
                     f"{worst_text} | {where} | {margin_text} | {status_text(row)} |")
    return lines


def ports_table(ports, described):
    if list(described) != list(ports):
        raise DatasheetError(f"the page describes the ports {' '.join(described)}, the configuration "
                             f"gives {' '.join(ports)}")
    lines = ["| Port | Direction | Use |", "|---|---|---|"]
    lines += [f"| {port} | {described[port][0]} | {described[port][1]} |" for port in ports]
    return lines


def sizing_table(groups, devices=None):
    lines = ["| Group | W (um) | L (um) | Fingers |", "|---|---|---|---|"]
    for group, size in groups.items():
        name = devices.get(group, group) if devices else group
        lines.append(f"| {name} | {size['w']:g} | {size['l']:g} | {size['fingers']} |")
    return lines


def layouts_table(layouts):
    lines = ["| Cell | DRC | LVS | Area (um2) | Wiring (fF) | LEF size |", "|---|---|---|---|---|---|"]
    for layout in layouts:
        lines.append(f"| `{layout['cell']}` | {layout['drc']} | {layout['lvs']} | {layout['area_um2']:.2f} | "
                     f"{layout['wiring_ff']:.2f} | {layout['lef']} |")
    return lines


def goals_table(goals):
    lines = ["| Goal | Formula | Value | Limit | Margin | Status |", "|---|---|---|---|---|---|"]
    for goal in goals:
        unit = goal["unit"]
        shown = "" if unit in ("ratio", "bits") else f" {unit}"
        margin_text = "none" if goal["margin"] is None else number(goal["margin"], unit) + shown
        lines.append(f"| `{goal['goal']}` | `{goal['formula']}` | {number(goal['value'], unit)}{shown} | "
                     f"{limit_text(goal['least'], goal['most'], unit)} | {margin_text} | {goal['status']} |")
    return lines


def heading(page, figures):
    run = figures["run"]
    return [f"# {PAGES[page]['title']}", "",
            f"This page is generated by `{GENERATOR}` from `doc/datasheets/figures.json`, which holds the figures "
            f"of `{run['command']}` on commit {run['commit'][:7]} (signoff {run['signoff']}, verdict "
            f"{run['verdict']}). Edit the generator and run `make datasheets` after a whole run, not this page.", ""]


def plot_section(page, data, figures):
    corners = figures["corners"]
    if PAGES[page]["plot"] == "butterfly":
        read, hold = data["butterflies"]["read"], data["butterflies"]["hold"]
        text = (f"The hold and read butterflies at the read row's worst corner, {place(read['where'], corners)}, "
                f"from the run's own sweep files, with the largest square in each lobe. The smaller read square "
                f"is the read SNM, {read['snm_mv']:.2f} mV, and the smaller hold square the hold SNM at the same "
                f"corner, {hold['snm_mv']:.2f} mV.")
        if page == "cell8t":
            text += " The read port leaves the storage nodes alone, so the two butterflies lie on each other."
        return ["## Butterfly", "", text, "", f"![butterfly]({page}_butterfly.png)", ""]
    if PAGES[page]["plot"] == "offset":
        row = next(row for row in data["rows"] if row["row"] == "senseamp_offset")
        return ["## Offset", "",
                f"The offset histogram holds the {len(data['offsets'][row['where']]['values'])} mismatch samples "
                f"of the run at {place(row['where'], corners)}, where `senseamp_offset` is worst, with mean and mean plus and "
                f"minus 3 sigma.", "", "![offset](senseamp_offset.png)", "",
                "The offset against bitline load shows mean and mean plus and minus 3 sigma of each of the run's "
                "four sample sets. The 200-sample study of doc/senseamp.md at six loads is drawn beside them as "
                "context, from its own runs named in the Bitline range section of that page.", "",
                "![offset against load](senseamp_load.png)", ""]
    if PAGES[page]["plot"] == "read":
        read = data["read"]
        return ["## One read", "",
                f"BL0 and BLB0 during the first read of the checker pattern at {place(read['where'], corners)}, "
                f"column 0 reading a 0, on the extracted array and sense amplifiers of the run. The word line is "
                f"high for 1 ns and SAE rises 0.15 ns after it falls. The split at SAE is "
                f"{read['split_mv']:.2f} mV in this run of the one read and {read['signoff_split_mv']:.2f} mV in "
                f"the run's own pattern bench, whose other rows start on their checker bits where this run "
                f"starts them on 0. `array_bl_swing` below is the least split over every read of the pattern.",
                "", "![one read](array8x8_read.png)", ""]
    return []


def enable_conditions():
    """The SAE drive and reset time that the sense amplifier's figures assume."""
    from quire import arraybench
    from quire.benches import generate as benches

    edge = benches.EDGE * 1000
    reset = arraybench.stop_time(1) - arraybench.SAE_WIDTH
    return [f"The offset, resolve and kickback figures are for SAE from an ideal source with a {edge:g} ps "
            "edge, as in the benches. SAE is a heavy input, since the tail, the four reset pfets and the "
            "cancelling pair's channels all hang on it, so a slower edge lengthens t_resolve and changes the "
            "offset. A report with the kit's standard cells driving SAE, which we have not run ourselves, found that a "
            "`sky130_fd_sc_hd__buf_16` on each amplifier meets the resolve row at ss_1v62, while a "
            "`sky130_fd_sc_hd__buf_8` on each fails it, and so does one driver shared by the array's eight "
            "columns.", "",
            "The figures also hold only for an amplifier that has been reset, with SAE low before each decision "
            f"for as long as the array bench leaves it low between reads, {reset:g} ns. The offset and resolve "
            "benches start each decision with SAE low. The same report found 1 ns of SAE low too short, because "
            "the next decision then repeats the previous one at ss_1v62 and -40 C.", ""]


def paper_section(kind):
    from quire.bench import PAPER, PAPER_TABLE

    values = PAPER_TABLE[kind]
    return ["## Context", "",
            f"{PAPER}, gives these SNMs for the {kind} cell in a 130 nm process. We print "
            "them as context only and never as a pass mark, since the process, supply and sizing differ.", "",
            "| Cell | Hold SNM (mV) | Read SNM (mV) | Write SNM (mV) |", "|---|---|---|---|",
            f"| {kind}, 130 nm | {values['hold']:g} | {values['read']:g} | {values['write']:g} |", ""]


def corners_section(figures, rows):
    used = sorted({row["where"].split()[0] for row in rows if row["where"].split()[0] in figures["corners"]},
                  key=list(figures["corners"]).index)
    if not used:
        return []
    lines = ["## Corners", "",
             "Corner names are the kit's section names and the supply. We name the skewed sections by the "
             "drive that we measured, since the kit's `sf` makes the nfet fast and the pfet slow, the reverse "
             "of its header comment. At W/L 0.42/0.15, |Vgs| = |Vds| = 1.8 V and 27 C, an operating point in "
             f"ngspice gives the nfet {DRIVES['sf'][0]} uA at sf and {DRIVES['fs'][0]} uA at fs against "
             f"{DRIVES['tt'][0]} uA at tt, and the pfet {DRIVES['sf'][1]} uA and {DRIVES['fs'][1]} uA against "
             f"{DRIVES['tt'][1]} uA.", "",
             "| Corner | Process | VDD (V) | Temperature (C) |", "|---|---|---|---|"]
    for name in used:
        corner = figures["corners"][name]
        lines.append(f"| {name} | {PROCESSES[corner['process']]} | {corner['vdd']:.2f} | {corner['temp']:g} |")
    return lines + [""]


def render(page, figures):
    about, data = PAGES[page], figures["pages"][page]
    lines = heading(page, figures)
    lines += ["## Purpose", "", about["purpose"], "", "## Ports", ""]
    if page == "primitives":
        for cell in about["cells"]:
            lines += [f"`{cell}`", ""] + ports_table(data["ports"][cell], about["ports"][cell]) + [""]
    else:
        lines += ports_table(data["ports"][page], about["ports"]) + [""]

    # Sizing
    lines += ["## Sizing", ""]
    if page == "array8x8":
        lines += ["Every bit is a `cell6t` of the sizing on the 6T page, and the tap strips hold no device.", ""]
    elif page == "primitives":
        lines += ["| Cell | Finger W (um) | Finger L (um) |", "|---|---|---|"]
        lines += [f"| `{cell}` | {groups['finger']['w']:g} | {groups['finger']['l']:g} |"
                  for cell, groups in data["sizing"].items()] + [""]
    else:
        lines += sizing_table(data["sizing"], about.get("devices")) + [""]

    # Layout
    lines += ["## Layout", ""]
    for cell in about["cells"]:
        lines += [f"![{cell}]({cell}_layout.png)", ""]
    lines += layouts_table(data["layouts"]) + [""]
    lines += plot_section(page, data, figures)

    # Rows
    if data["rows"]:
        lines += ["## Specification rows", "",
                  "Each row gives its worst figure over the corners that it runs at, after extraction, and the "
                  "margin to its nearer limit.", ""]
        lines += rows_table(data["rows"], figures["corners"]) + [""]
        for row in data["rows"]:
            if row["status"] == "unmet":
                lines += [f"`{row['row']}` is not met. {row['reason'][0].upper()}{row['reason'][1:]}.", ""]
        if page == "senseamp":
            lines += enable_conditions()
    else:
        lines += ["## Specification rows", "",
                  "The specification holds no rows for these cells, so signoff judges their layouts alone.", ""]
    if data["goals"]:
        lines += ["## Goals", ""] + goals_table(data["goals"]) + [""]
    if about.get("paper"):
        lines += paper_section(about["paper"])
    lines += corners_section(figures, data["rows"])
    return "\n".join(lines).rstrip() + "\n"


def write_pages(figures, out=HERE):
    written = []
    for page in PAGES:
        path = Path(out) / f"{page}.md"
        path.write_text(render(page, figures))
        written.append(path)
    return written


def draw(figures, out=HERE, gds=CHECKOUT / "build" / "gds"):
    """The plots of each page from the figures, and the layouts from the built GDS."""
    from quire import plots
    from quire.pdk import QuireError

    out = Path(out)
    pages = figures["pages"]
    try:
        for page in ("cell6t", "cell8t"):
            curves, squares = [], []
            for mode in ("hold", "read"):
                data = pages[page]["butterflies"][mode]
                colour = "tab:gray" if mode == "hold" else "tab:blue"
                curves += [(f"{mode}, qb against q", data["sweep"], data["qb"], colour),
                           (f"{mode}, q against qb", data["q"], data["sweep"], colour)]
                squares += [(square["x"], square["y"], square["side"], f"{mode} {square['lobe']}")
                            for square in data["squares"]]
            where = place(pages[page]["butterflies"]["read"]["where"], figures["corners"])
            plots.butterfly_png(out / f"{page}_butterfly.png", curves, squares, f"{page} at {where}")

        # Offset at the worst place, and against load
        data = pages["senseamp"]
        row = next(row for row in data["rows"] if row["row"] == "senseamp_offset")
        values = data["offsets"][row["where"]]["values"]
        found = spread(values)
        plots.histogram_png(out / "senseamp_offset.png", values, found.mean, found.sigma,
                            [row["least"], row["most"]], "limit",
                            f"senseamp offset at {place(row['where'], figures['corners'])}",
                            "offset (mV)", sigmas=3)
        series = []
        for corner in sorted({where.split()[0] for where in data["offsets"]}):
            sets = sorted((found for where, found in data["offsets"].items() if where.split()[0] == corner),
                          key=lambda found: femtofarads(found["cbl"]))
            loads = [femtofarads(found["cbl"]) for found in sets]
            means = [spread(found["values"]).mean for found in sets]
            ends = [bound(found["values"]) for found in sets]
            series.append((f"{corner}, this run, mean and 3 sigma", loads, means, [end[0] for end in ends],
                           [end[1] for end in ends]))
        plots.spread_png(out / "senseamp_load.png", series, [row["least"], row["most"]],
                         "senseamp offset against bitline load", "bitline load (fF)", "offset (mV)",
                         band=load_study())

        # One read of the array
        read = pages["array8x8"]["read"]
        plots.traces_png(out / "array8x8_read.png", read["time_ns"],
                         [("BL0", read["bl"]), ("BLB0", read["blb"]), ("WL0", read["wl"]), ("SAE", read["sae"])],
                         f"first read of column 0 at {read['where']}, split {read['split_mv']:.1f} mV at SAE",
                         marks=[(read["sae_ns"], "split sampled")])

        # Layouts
        for page, about in PAGES.items():
            for cell in about["cells"]:
                plots.layout_png(Path(gds) / f"{cell}.gds", out / f"{cell}_layout.png", (640, 400))
    except QuireError as error:
        raise DatasheetError(str(error)) from None


def femtofarads(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)f", text)
    if match is None:
        raise DatasheetError(f"{text!r} is not a load in fF")
    return float(match.group(1))


def load_study(path=LOAD_STUDY):
    """tt_1v62 offset against load from doc/senseamp.md's 200-sample study, as one spread series."""
    import csv

    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        loads = [float(row["cbl_ff"]) for row in rows]
        means = [float(row["offset_mean_mv"]) for row in rows]
        sigmas = [float(row["offset_sigma_mv"]) for row in rows]
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"can't read the load study {path}: {error}") from None
    if not rows:
        raise DatasheetError(f"the load study {path} holds no rows")
    return ("tt_1v62, 200-sample study", loads, means,
            [mean - 3 * sigma for mean, sigma in zip(means, sigmas)],
            [mean + 3 * sigma for mean, sigma in zip(means, sigmas)])


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="generate.py", description="datasheet pages of the signed-off blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    take = commands.add_parser("collect", help="copy a whole run's figures into figures.json, then write the pages")
    take.add_argument("--checkout", default=str(CHECKOUT),
                      help="the checkout that the run judged, clean at its commit (default this one)")
    take.add_argument("--command", dest="run_command", required=True, help="the command that made the run")
    commands.add_parser("pages", help="write the pages and plots from figures.json")
    args = parser.parse_args(argv)
    try:
        if args.command == "collect":
            checkout = Path(args.checkout).resolve()
            figures = collect(checkout, checkout / RUN, args.run_command, run_commit(checkout))
            print(write_figures(figures))
        figures = read_figures()
        for path in write_pages(figures):
            print(path)
        draw(figures)
    except DatasheetError as error:
        print(f"datasheets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
