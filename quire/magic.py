"""Device generation with Magic's sky130 generators."""

import hashlib
import json
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from quire import pdk
from quire.pdk import QuireError

MOS_KINDS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
TAP_KINDS = ("ptap", "ntap")
MARKER = "QUIRE_MAGIC_DONE"

# A 0.17 um square tap comes out under the 0.0701 um2 minimum tap area (psd.10b, nsd.10b)
TAP_HEIGHT = 0.25


@dataclass(frozen=True)
class Device:
    """One distinct device: a transistor with its gate contact side, or a tap."""

    kind: str
    w: float = 0.42
    l: float = 0.15
    nf: int = 1
    topc: bool = True
    botc: bool = False
    # A cell of its own for the same device, which a block may then reshape apart from the others
    variant: str = ""

    def check(self):
        if self.kind in TAP_KINDS:
            return
        if self.kind not in MOS_KINDS:
            raise QuireError(f"unknown device '{self.kind}' (quire draws {', '.join([*MOS_KINDS, *TAP_KINDS])})")
        if self.w < pdk.MIN_WIDTH - 1e-9:
            raise QuireError(f"{self.kind} width {self.w} um is below the model's {pdk.MIN_WIDTH} um")
        if self.l < pdk.MIN_LENGTH - 1e-9:
            raise QuireError(f"{self.kind} length {self.l} um is below the model's {pdk.MIN_LENGTH} um")
        if self.nf < 1:
            raise QuireError(f"{self.kind} needs at least one finger, not {self.nf}")

    @property
    def name(self):
        """The cell and cache name: the kind and a hash of the fields and of the Tcl that draws them.

        The Tcl is in the hash, so that a change to the drawing code draws the device again rather
        than reusing a cached GDS drawn by the old code.
        """
        recipe = asdict(self) | ({"tap_height": TAP_HEIGHT} if self.kind in TAP_KINDS else {})
        variant = recipe.pop("variant")
        text = json.dumps(recipe, sort_keys=True) + device_tcl(self, cell=ANONYMOUS)
        return f"{self.kind}_{hashlib.sha1(text.encode()).hexdigest()[:10]}" + (f"_{variant}" if variant else "")


ANONYMOUS = "device"


def device_tcl(device, cell=None):
    """Tcl that draws one device into a cell of its own (default its name) and writes its GDS."""
    cell = cell or device.name
    lines = [f"load {cell} -silent", "box 0 0 0 0"]
    if device.kind in MOS_KINDS:
        model = MOS_KINDS[device.kind]
        params = (
            f"w {device.w} l {device.l} nf {device.nf} m 1 guard 0 "
            f"topc {int(device.topc)} botc {int(device.botc)} "
            "full_metal 0 viasrc 0 viadrn 0 viagate 0"
        )
        lines += [
            f"set params [dict merge [sky130::{model}_defaults] {{{params}}}]",
            f"sky130::{model}_draw $params",
        ]
    elif device.kind == "ptap":
        lines += [f"box 0 0 0.17um {TAP_HEIGHT}um", "sky130::subconn_draw"]
    else:
        # Magic has no n-tap generator, so paint the same stack as subconn_draw with n types
        lines += [
            f"box 0 0 0.17um {TAP_HEIGHT}um", "paint nsc",
            "box grow n 0.08um", "box grow s 0.08um", "paint li",
            "box grow n 0.04um", "box grow s 0.04um", "paint nsd",
        ]
    lines.append(f"gds write {cell}.gds")
    return "\n".join(lines)


def draw(devices, folder=None):
    """Draw every device not yet in the cache in one Magic run; return name -> GDS path."""
    folder = Path(folder or pdk.BUILD / "devices")
    unique = sorted(set(devices), key=lambda device: device.name)
    for device in unique:
        device.check()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [device for device in unique if not (folder / f"{device.name}.gds").is_file()]
    if missing:
        run_magic(missing, folder)
    return {device.name: folder / f"{device.name}.gds" for device in unique}


def run_magic(devices, folder):
    script = folder / "draw.tcl"
    body = [device_tcl(device) for device in devices]
    script.write_text("\n".join([*body, f"puts {MARKER}", "quit -noprompt", ""]))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise QuireError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise QuireError(f"magic timed out drawing devices in {folder}") from None
    (folder / "magic.out").write_text(result.stdout + result.stderr)

    # Magic exits 0 after a Tcl error, so the marker is what says the script ran to its end
    if result.returncode != 0 or MARKER not in result.stdout:
        raise QuireError(f"magic did not finish the device script, see {folder / 'magic.out'}")
    for device in devices:
        if not (folder / f"{device.name}.gds").is_file():
            raise QuireError(f"magic wrote no GDS for {device.name}, see {folder / 'magic.out'}")
