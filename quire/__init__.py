"""SKY130 SRAM bit cells and sense amplifier, measured by the static-noise-margin method."""

import fcntl
import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path
from typing import NamedTuple

from quire import pdk, sizing
from quire.pdk import QuireError

__version__ = "0.1.0"
__all__ = ["cell", "Views", "QuireError"]


class Views(NamedTuple):
    """The four files of one sizing."""

    schematic: Path
    symbol: Path
    netlist: Path
    layout: Path


def cell(kind, out=None, name=None, **sizes):
    """Write the schematic, symbol, netlist and layout of one sizing into the folder out.

    Sizes are given as pd_w, pd_l, pg_w, pg_l, pu_w and pu_l in um, and for the 8T also driver_w,
    driver_l, access_w and access_l of its read port; those left out come from the signed-off sizing
    file that ships with the package. The views go to out, by default build/cells
    of the working folder, and the generated devices to its devices folder. The cell is named name,
    by default after its generator.

    The four views are written all or none: they are staged in a folder inside out and moved in once
    all are written and checked, under an exclusive lock on out, so that a failed run leaves out as it
    was and two runs into one folder never mix their views.
    """
    drawn = sizing.generator(kind)
    name = sizing.check_name(name if name is not None else drawn)
    design = sizing.from_arguments(drawn, sizes)

    # Imported here, so that the sizing checks run without klayout or xschem
    from quire import blocks

    blocks.check(drawn, design)
    target = _target(Path(out if out is not None else pdk.BUILD / "cells"))
    with _locked(target):
        stage = _stage(target, name)
        try:
            devices = _staged_devices(target / "devices", stage / "devices")
            netlist = blocks.write_netlist(drawn, design, stage, name=name)
            layout = blocks.write_gds(drawn, design, stage / f"{name}.gds", name=name, devices_folder=devices)
            views = [stage / f"{name}.sch", stage / f"{name}.sym", netlist, layout]
            empty = [view.name for view in views if not view.is_file() or view.stat().st_size == 0]
            if empty:
                raise QuireError(f"no view {empty[0]} was written for {name}; {target} is left as it was")
            _move(_move_devices, devices, target / "devices")
            for view in views:
                _move(os.replace, view, target / view.name)
        finally:
            shutil.rmtree(stage, ignore_errors=True)
    return Views(*(target / view.name for view in views))


# Writing views all or none

def _target(out):
    """The real path of the folder out, made if it is missing, refused when it can't be a folder."""
    target = out.expanduser().absolute().resolve()
    if target.exists() and not target.is_dir():
        raise QuireError(f"{out} is a file, not a folder to write the views into")
    try:
        target.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise QuireError(f"can't make the folder {out}: {error.strerror}") from None
    return target


@contextmanager
def _locked(target):
    """An exclusive lock on the folder itself, held from the device drawing to the last rename."""
    try:
        handle = os.open(target, os.O_RDONLY | os.O_DIRECTORY)
    except OSError as error:
        raise QuireError(f"can't open the folder {target}: {error.strerror}") from None
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX)
        except OSError as error:
            raise QuireError(f"can't lock the folder {target}: {error.strerror}") from None
        yield
    finally:
        os.close(handle)


def _stage(target, name):
    """A fresh folder inside target, so that the final renames never cross a file system."""
    try:
        return Path(tempfile.mkdtemp(prefix=f".{name}-staged-", dir=target))
    except OSError as error:
        raise QuireError(f"can't write into {target}: {error.strerror}") from None


def _staged_devices(cache, staged):
    """The staged device folder, holding links to the devices already drawn into the cache."""
    staged.mkdir()
    if cache.is_dir():
        for path in cache.glob("*.gds"):
            try:
                os.link(path, staged / path.name)
            except OSError:
                shutil.copy2(path, staged / path.name)
    return staged


def _move_devices(staged, cache):
    """Move the devices drawn by this run into the cache, with Magic's script and log of the run."""
    cache.mkdir(exist_ok=True)
    for path in staged.iterdir():
        if path.suffix != ".gds" or not (cache / path.name).exists():
            os.replace(path, cache / path.name)


def _move(action, source, destination):
    try:
        action(source, destination)
    except OSError as error:
        raise QuireError(f"can't move {source.name} into {destination.parent}: {error.strerror}") from None
