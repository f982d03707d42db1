"""Netlisting with xschem, and the checks that make its silent failures loud."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from quire import pdk
from quire.pdk import QuireError


# Symbol types that write no element line
NON_ELEMENT_TYPES = {
    "architecture", "attributes", "bus_tap", "iopin", "ipin", "label", "launcher", "logo",
    "netlist_commands", "netlist_options", "noconn", "opin", "package", "port_attributes",
    "probe", "scope", "show_label", "timescale", "use", "verilog_preprocessor",
}

# xschem's marker for an instance whose symbol it could not load
MISSING = "IS MISSING"


def rcfile():
    return pdk.package_file("xschemrc")


def share_dir():
    """xschem's own data folder, holding the devices library."""
    if os.environ.get("XSCHEM_SHAREDIR"):
        return Path(os.environ["XSCHEM_SHAREDIR"])
    binary = shutil.which("xschem")
    if binary is None:
        raise QuireError("xschem is not on PATH")
    return Path(binary).resolve().parent.parent / "share" / "xschem"


def library_path(sch_path):
    """The folders that the project's xschemrc searches, with the schematic's own folder first."""
    share = share_dir() / "xschem_library"
    return [Path(sch_path).resolve().parent, share / "devices", share, pdk.xschem_symbols()]


# xschem file records

def records(text):
    """Split xschem file text into records, each a list of tokens; a brace group is one token."""
    result = []
    tokens = []
    token = []
    depth = 0
    index = 0
    while index < len(text):
        char = text[index]
        if depth:
            if char == "\\" and index + 1 < len(text):
                token.append(text[index:index + 2])
                index += 2
                continue
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth == 0:
                    tokens.append("".join(token))
                    token = []
                    index += 1
                    continue
            token.append(char)
        elif char == "{":
            if token:
                tokens.append("".join(token))
                token = []
            depth = 1
        elif char in " \t\r\n":
            if token:
                tokens.append("".join(token))
                token = []
            if char == "\n" and tokens:
                result.append(tokens)
                tokens = []
        else:
            token.append(char)
        index += 1
    if depth:
        raise QuireError("unbalanced braces in xschem file")
    if token:
        tokens.append("".join(token))
    if tokens:
        result.append(tokens)
    return result


def properties(text):
    """Parse an xschem property string (key=value, values quoted or not) into a dict."""
    found = {}
    for match in re.finditer(r'([A-Za-z_][\w]*)\s*=\s*("(?:[^"\\]|\\.)*"|\S+)', text):
        value = match.group(2)
        if value.startswith('"') and value.endswith('"'):
            value = value[1:-1]
        found.setdefault(match.group(1), value)
    return found


def symbol_kind(symbol, search):
    """Return (type, format) of a symbol found on the search path, or None when it can't be found."""
    for folder in search:
        path = Path(folder) / symbol
        if path.is_file():
            for record in records(path.read_text(errors="replace")):
                if record[0] == "K" and len(record) > 1:
                    props = properties(record[1])
                    return props.get("type", ""), props.get("format")
            return "", None
    return None


def count_devices(sch_path):
    """Count the instances of a schematic that should each write one element line.

    An instance whose symbol can't be found still counts, since it was meant to be a device.
    """
    sch_path = Path(sch_path)
    if not sch_path.is_file():
        raise QuireError(f"no schematic {sch_path}")
    search = library_path(sch_path)
    count = 0
    for record in records(sch_path.read_text(errors="replace")):
        if record[0] != "C":
            continue
        if len(record) < 7:
            raise QuireError(f"{sch_path.name}: garbled instance record {' '.join(record)[:80]}")
        props = properties(record[6])
        if props.get("spice_ignore", "false").lower() in ("true", "1", "short", "open"):
            continue
        kind = symbol_kind(record[1], search)
        if kind is not None:
            symbol_type, symbol_format = kind
            if symbol_type in NON_ELEMENT_TYPES:
                continue
            if symbol_format is not None and symbol_format.strip().startswith(("*", ".")):
                continue
        count += 1
    return count


# netlist text

def _logical_lines(text):
    """Join SPICE continuation lines to the line they continue."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def check_netlist(text, cell, expect_ports, expect_devices, name="netlist"):
    """Refuse a netlist that xschem wrote from a broken schematic; return the element count.

    With expect_ports the netlist must hold `.subckt cell` with exactly those ports, and the
    element count is that subcircuit's; without, it is the count outside every subcircuit.
    """
    if not text.strip():
        raise QuireError(f"{name} is empty")
    for number, line in enumerate(text.splitlines(), start=1):
        if MISSING in line:
            raise QuireError(f"{name} line {number}: {line.strip()}")

    subckts = {}
    current = None
    top_elements = 0
    in_control = in_user_code = False
    for line in _logical_lines(text):
        lower = line.lower()
        if lower.startswith("**** begin user architecture code"):
            in_user_code = True
            continue
        if lower.startswith("**** end user architecture code"):
            in_user_code = False
            continue
        if not line or line.startswith("*") or in_user_code:
            continue
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise QuireError(f"{name}: .subckt without a name")
            if current is not None:
                raise QuireError(f"{name}: .subckt {fields[1]} opens inside .subckt {current}")
            current = fields[1]
            if current in subckts:
                raise QuireError(f"{name}: .subckt {current} appears twice")
            ports = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            subckts[current] = {"ports": ports, "elements": 0}
        elif lower.startswith(".ends"):
            if current is None:
                raise QuireError(f"{name}: .ends without .subckt")
            current = None
        elif re.match(r"[A-Za-z]", line):
            if current is None:
                top_elements += 1
            else:
                subckts[current]["elements"] += 1
    if current is not None:
        raise QuireError(f"{name}: .subckt {current} has no .ends")

    for subckt, body in subckts.items():
        if body["elements"] == 0:
            raise QuireError(f"{name}: .subckt {subckt} holds no element")

    if expect_ports is not None:
        if cell not in subckts:
            raise QuireError(f"{name}: no .subckt {cell}")
        ports = subckts[cell]["ports"]
        if ports != list(expect_ports):
            raise QuireError(f"{name}: .subckt {cell} ports are {' '.join(ports) or 'none'}, "
                             f"expected {' '.join(expect_ports)}")
        elements = subckts[cell]["elements"]
        where = f".subckt {cell}"
    else:
        elements = top_elements
        where = "top level"
    if elements != expect_devices:
        raise QuireError(f"{name}: {where} holds {elements} elements but the schematic has {expect_devices} devices")
    return elements


# running xschem

def _environment(folder):
    """xschem refuses to start without $HOME/.xschem, so make it; without HOME use one in folder."""
    env = dict(os.environ)
    home = env.get("HOME")
    if not home:
        home = str(Path(folder) / "xschem-home")
        env["HOME"] = home
    try:
        (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise QuireError(f"can't create {home}/.xschem for xschem: {error.strerror}")
    return env


def netlist(sch_path, out_path, expect_ports, expect_devices=None, note=None):
    """Netlist a schematic with xschem into out_path, check it and return out_path.

    expect_ports is the port list of `.subckt <schematic name>`, or None for a testbench
    netlisted at top level. expect_devices, when given, must equal the schematic's count.
    """
    sch_path = Path(sch_path).resolve()
    out_path = Path(out_path).resolve()
    cell = sch_path.stem
    devices = count_devices(sch_path)
    if expect_devices is not None and devices != expect_devices:
        raise QuireError(f"{sch_path.name} has {devices} devices, expected {expect_devices}")

    # A stale netlist must not pass for a new one
    out_path.parent.mkdir(parents=True, exist_ok=True)
    for stale in (out_path, out_path.with_name(out_path.name + ".rejected")):
        if stale.exists():
            stale.unlink()

    # The schematic's own folder goes on the library path, so that symbols written beside it resolve
    if any(char in str(sch_path.parent) for char in "{}\\[]$"):
        raise QuireError(f"xschem can't take the folder name {sch_path.parent}")
    tcl = (f"set undo_type memory; set top_is_subckt {0 if expect_ports is None else 1}; "
           f"append XSCHEM_LIBRARY_PATH {{:{sch_path.parent}}}")
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rcfile()),
        "--tcl", tcl,
        "-o", str(out_path.parent),
        "-N", out_path.name,
        str(sch_path),
    ]
    try:
        run = subprocess.run(command, env=_environment(out_path.parent), stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=pdk.TIMEOUT, cwd=out_path.parent)
    except FileNotFoundError:
        raise QuireError("xschem is not on PATH")
    except subprocess.TimeoutExpired:
        raise QuireError(f"xschem took over {pdk.TIMEOUT} s on {sch_path.name}")
    log = run.stdout + run.stderr
    (out_path.parent / f"{out_path.stem}.xschem.log").write_text(log)

    # A netlist from a failed run is moved aside, so that nothing downstream reads it
    try:
        if run.returncode != 0:
            raise QuireError(f"xschem exited {run.returncode} on {sch_path.name}: {_first_complaint(log)}")
        for line in log.splitlines():
            if MISSING in line or "symbol not found" in line.lower():
                raise QuireError(f"xschem on {sch_path.name}: {line.strip()}")
        if not out_path.is_file():
            raise QuireError(f"xschem wrote no netlist {out_path}")
        text = out_path.read_text(errors="replace")
        check_netlist(text, cell, expect_ports, devices, name=out_path.name)
    except QuireError:
        if out_path.exists():
            out_path.replace(out_path.with_name(out_path.name + ".rejected"))
        raise

    if note:
        out_path.write_text(f"* {note}\n{text}")
    return out_path


def _first_complaint(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for line in lines:
        if line.lower().startswith(("error", "warning")) or "not found" in line.lower():
            return line
    return lines[-1] if lines else "no output"
