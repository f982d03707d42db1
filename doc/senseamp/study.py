"""Sense-amp sizing study: offset spread, resolution and kickback of each candidate sizing."""

import argparse
import copy
import sys

from quire import blocks, mc, pdk, senseamp, sizing, spice
from quire.pdk import QuireError

OUT = pdk.BUILD / "study" / "senseamp"

# Candidates, each a change of finger widths from the signed-off sizing
CANDIDATES = {
    "baseline": {"input": 1.5, "tail": 1.0, "latch_n": 1.0},
    "input x2": {"input": 3.0, "tail": 1.0, "latch_n": 1.0},
    "latch_n x2": {"input": 1.5, "tail": 1.0, "latch_n": 2.0},
    "input and latch_n x2": {"input": 3.0, "tail": 1.0, "latch_n": 2.0},
    "signed-off": {},
}
OFFSET_CORNERS = ("tt_1v80", "tt_1v62")


def design(widths):
    table = copy.deepcopy(sizing.read(sizing.design_path("senseamp")))
    for group, width in widths.items():
        table[group]["w"] = width
    return table


def _nominal(bench, netlist_text, entry, folder):
    return senseamp.run_deck(bench, entry, netlist_text, folder)


def study(name, widths, runs, jobs):
    folder = OUT / name.replace(" ", "_")
    netlist = blocks.write_netlist("senseamp", design=design(widths), out_dir=folder)
    text = netlist.read_text()
    known = {entry.name: entry for entry in spice.corners()}
    row = {"candidate": name}

    corners = OFFSET_CORNERS if name == "signed-off" else OFFSET_CORNERS[:1]
    for corner in corners:
        samples = mc.run_offsets(text, known[corner], 0, runs, folder / corner, jobs)
        failed = [sample.error for sample in samples if sample.error]
        if failed:
            raise QuireError(f"{name} at {corner}: {len(failed)} samples failed, first: {failed[0]}")
        spread = mc.statistics([sample.offset for sample in samples])
        row[f"sigma {corner}"] = spread.sigma
        row[f"worst {corner}"] = spread.offset_bound

    resolve, kick = spice.run_pool(_nominal, [("saresolve", text, known["ss_1v62"], folder / "saresolve"),
                                              ("sakick", text, known["tt_1v80"], folder / "sakick")], jobs)
    row["t_resolve ss_1v62"] = resolve["t_resolve"]
    row["kickback tt_1v80"] = kick["kickback"]
    row["kickback_diff tt_1v80"] = kick["kickback_diff"]
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    columns = ["candidate", "sigma tt_1v80", "worst tt_1v80", "sigma tt_1v62", "worst tt_1v62",
               "t_resolve ss_1v62", "kickback tt_1v80", "kickback_diff tt_1v80"]
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))
    for name, widths in CANDIDATES.items():
        row = study(name, widths, args.runs, args.jobs)
        print("| " + " | ".join(row[column] if column == "candidate" else
                                 (f"{row[column]:.1f}" if column in row else "") for column in columns) + " |",
              flush=True)


if __name__ == "__main__":
    try:
        main()
    except QuireError as error:
        sys.exit(f"study: {error}")
