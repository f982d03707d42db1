"""Sense-amp sizing study: offset spread over the bitline range, resolution and kickback of each attempt."""

import argparse
import copy
import re
import sys

from quire import blocks, mc, netlist, pdk, senseamp, sizing, spice
from quire.pdk import QuireError

OUT = pdk.BUILD / "study" / "senseamp"

# Attempts of issue 17, each a table of group sizes (finger W, L, fingers) over the sizing before
# it, with the seed of its own draw. No attempt uses seed 0, whose samples are signoff's.
BEFORE = {"input": {"w": 3.0, "l": 0.3, "fingers": 4}, "latch_n": {"w": 2.0, "l": 0.15, "fingers": 4}}
ATTEMPTS = {
    "1 cancelling pair": (BEFORE, {"w": 1.0, "l": 0.3, "fingers": 4}, 11),
    "2 pair, latch_n x1.5": ({**BEFORE, "latch_n": {"w": 2.0, "l": 0.15, "fingers": 6}},
                             {"w": 1.0, "l": 0.3, "fingers": 4}, 12),
    "3 pair, latch_n x1.5, input x4/3": ({"input": {"w": 4.0, "l": 0.3, "fingers": 4},
                                          "latch_n": {"w": 2.0, "l": 0.15, "fingers": 6}},
                                         {"w": 1.33, "l": 0.3, "fingers": 4}, 13),
    "4 pair, latch_n fingers x2 wide, input x4/3": ({"input": {"w": 4.0, "l": 0.3, "fingers": 4},
                                                     "latch_n": {"w": 4.0, "l": 0.15, "fingers": 4}},
                                                    {"w": 1.33, "l": 0.3, "fingers": 4}, 15),
}
LOADS = ("5f", "160f")
OFFSET_CORNERS = ("tt_1v80", "tt_1v62")


def design(groups, comp):
    table = copy.deepcopy(sizing.read(sizing.design_path("senseamp")))
    for group, size in groups.items():
        table[group] = dict(size)
    table["comp"] = dict(comp)
    return table


def fingers_apart(netlist_text):
    """The netlist with every device of nf fingers written as nf devices of one finger each.

    Magic extracts one device per finger, and the kit's threshold mismatch has terms in 1/w and 1/(w l)
    of each device besides the area term, so a device of narrow fingers varies more on the extracted
    netlist than the schematic's one instance of the whole width says. We split the schematic's
    devices the same way, so that the study sees the spread that signoff measures.
    """
    joined = re.sub(r"\n\+", " ", netlist_text)
    lines = []
    for line in joined.splitlines():
        match = re.match(r"^(X\S+)( .*? L=\S+ )W=(\S+) nf=(\d+)( .*)$", line)
        if not match:
            lines.append(line)
            continue
        name, head, width, count, tail = match.groups()
        finger = float(width) / int(count)
        lines += [f"{name}_{index}{head}W={finger:g} nf=1{tail}" for index in range(int(count))]
    text = "\n".join(lines) + "\n"

    # A device line in another form would pass through whole and hide its fingers' spread
    whole = [device.name for device in netlist.devices(text) if device.nf != 1]
    if whole:
        raise QuireError(f"can't write {', '.join(whole)} one device per finger")
    return text


def _nominal(bench, netlist_text, entry, folder, cbl):
    return senseamp.run_deck(bench, entry, netlist_text, folder, params={"cbl": cbl})


def study(name, groups, comp, seed, runs, jobs, corners, loads):
    folder = OUT / name.split()[0]
    netlist = blocks.write_netlist("senseamp", design=design(groups, comp), out_dir=folder)
    text = netlist.read_text()
    known = {entry.name: entry for entry in spice.corners()}
    row = {"attempt": name, "seed": seed}

    for corner in corners:
        for load in loads:
            samples = mc.run_offsets(fingers_apart(text), known[corner], seed, runs, folder / f"{corner}_{load}", jobs,
                                     cbl=load)
            failed = [sample.error for sample in samples if sample.error]
            if failed:
                raise QuireError(f"{name} at {corner}, {load}: {len(failed)} samples failed, first: {failed[0]}")
            spread = mc.statistics([sample.offset for sample in samples])
            row[f"sigma {corner} {load}"] = spread.sigma
            row[f"worst {corner} {load}"] = spread.offset_bound

    calls = [("saresolve", text, known["ss_1v62"], folder / f"saresolve_{load}", load) for load in LOADS]
    calls += [("sakick", text, known["tt_1v80"], folder / f"sakick_{load}", load) for load in LOADS]
    figures = spice.run_pool(_nominal, calls, jobs)
    for load, resolve in zip(LOADS, figures[:2]):
        row[f"t_resolve ss_1v62 {load}"] = resolve["t_resolve"]
    for load, kick in zip(LOADS, figures[2:]):
        row[f"kickback tt_1v80 {load}"] = kick["kickback"]
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempts", nargs="*", help="attempt numbers (default: all)")
    parser.add_argument("--runs", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(OFFSET_CORNERS))
    parser.add_argument("--loads", default=",".join(LOADS))
    args = parser.parse_args()
    corners, loads = args.corners.split(","), args.loads.split(",")
    chosen = [name for name in ATTEMPTS if not args.attempts or name.split()[0] in args.attempts]
    if not chosen:
        raise QuireError(f"no attempt named {' '.join(args.attempts)}")

    columns = ["attempt", "seed"]
    columns += [f"{kind} {corner} {load}" for corner in corners for load in loads for kind in ("sigma", "worst")]
    columns += [f"t_resolve ss_1v62 {load}" for load in LOADS] + [f"kickback tt_1v80 {load}" for load in LOADS]
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))
    for name in chosen:
        groups, comp, seed = ATTEMPTS[name]
        row = study(name, groups, comp, seed, args.runs, args.jobs, corners, loads)
        print("| " + " | ".join(str(row[column]) if column in ("attempt", "seed") else f"{row[column]:.1f}"
                                 for column in columns) + " |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except QuireError as error:
        sys.exit(f"study: {error}")
