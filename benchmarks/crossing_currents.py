"""Saturation currents of the 6T cell's devices at the crossing study's binding points."""

import sys
from pathlib import Path

from quire import spice
from quire.pdk import QuireError

# Role, kind, W and L in um, as in quire/designs/cell6t.toml
DEVICES = (("PD", "nfet", 0.42, 0.15), ("PG", "nfet", 0.42, 0.36), ("PU", "pfet", 0.42, 0.15))
POINTS = (("sf_1v62", -40), ("sf_1v62", 27), ("sf_1v62", 125), ("fs_1v62", -40), ("fs_1v62", 27),
          ("fs_1v62", 125), ("ss_1v62", -40), ("ss_1v62", 125))


def deck(entry):
    """One operating point: each nfet with gate and drain at VDD, the pfet with both at 0 V."""
    lines = [f"* saturation currents at {entry.name}", spice.model_header(entry).rstrip("\n"),
             "VD d 0 {vdd}", "VG g 0 {vdd}", "VB b 0 {vdd}", "VL low 0 0"]
    for role, kind, width, length in DEVICES:
        nodes = "d g 0 0" if kind == "nfet" else "low low b b"
        lines.append(f"X{role} {nodes} sky130_fd_pr__{kind}_01v8 w={width} l={length}")
    lines += [".control", "op"]
    for role, kind, _, _ in DEVICES:
        lines.append(f"let current_{role.lower()} = abs(@m.x{role.lower()}.msky130_fd_pr__{kind}_01v8[id])")
    lines.append("let drains = abs(i(vd))")
    lines += ["echo currents " + " ".join(f"$&current_{role.lower()}" for role, _, _, _ in DEVICES) + " $&drains",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(name, temp, folder):
    """{role: saturation current in uA} at a corner of the specification and a temperature."""
    known = {entry.name: entry for entry in spice.corners()}
    if name not in known:
        raise QuireError(f"unknown corner {name} (the specification's: {', '.join(known)})")
    entry = spice.at_temperature(known[name], temp)
    folder = Path(folder) / entry.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "currents.spice"
    path.write_text(deck(entry))
    output = spice.run_ngspice(path, folder)
    found = [line.split()[1:] for line in output.splitlines() if line.startswith("currents ")]
    if len(found) != 1 or len(found[0]) != len(DEVICES) + 1:
        raise QuireError(f"ngspice printed no currents in {folder}")
    values = [float(value) * 1e6 for value in found[0]]
    result = {role: value for (role, _, _, _), value in zip(DEVICES, values)}
    result["drains"] = values[-1]
    return result


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/crossing_currents")
    print("| Point | PD (uA) | PG (uA) | PU (uA) | PD / PG | PG / PU |")
    print("|---|---|---|---|---|---|")
    for name, temp in POINTS:
        found = currents(name, temp, out)
        print(f"| {name}, {temp} C | {found['PD']:.1f} | {found['PG']:.1f} | {found['PU']:.1f} | "
              f"{found['PD'] / found['PG']:.2f} | {found['PG'] / found['PU']:.2f} |")
