"""quire as a user installs it: the built package in a fresh environment, run from empty folders."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CHECKOUT = Path(__file__).resolve().parent.parent
SIZES = ["--pd-w", "0.84", "--pg-w", "0.42", "--pu-w", "0.42"]
VIEWS = ("cell6t.sch", "cell6t.sym", "cell6t.spice", "cell6t.gds")


def package_data():
    """Every file beside the code in the checkout's package folder, which the wheel must carry."""
    folder = CHECKOUT / "quire"
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*")
                  if path.is_file() and path.suffix != ".py" and "__pycache__" not in path.parts)


def listing(folder):
    return sorted((path.relative_to(folder).as_posix(), path.stat().st_size)
                  for path in folder.rglob("*") if "__pycache__" not in path.parts)


class Installed:
    """A fresh environment holding the wheel built from a copy of the checkout."""

    def __init__(self, root):
        source = root / "source"
        shutil.copytree(CHECKOUT, source, symlinks=True,
                        ignore=shutil.ignore_patterns(".git", ".venv", "build", "*.egg-info", "__pycache__",
                                                      ".pytest_cache"))
        subprocess.run([sys.executable, "-m", "pip", "wheel", "-q", "--no-deps", "-w", str(root / "dist"), str(source)],
                       check=True, capture_output=True, timeout=300)
        wheels = list((root / "dist").glob("quire-*.whl"))
        assert len(wheels) == 1, wheels
        self.environment = root / "environment"
        subprocess.run([sys.executable, "-m", "venv", str(self.environment)], check=True, capture_output=True,
                       timeout=120)
        subprocess.run([str(self.bin / "python"), "-m", "pip", "install", "-q", str(wheels[0])], check=True,
                       capture_output=True, timeout=600)
        self.home = root / "home"
        self.home.mkdir()
        self.root = root
        self.folders = 0
        found = self.run(["python", "-c", "import quire; print(quire.__file__)"], self.empty_folder())
        self.package = Path(found.stdout.strip()).parent

    @property
    def bin(self):
        return self.environment / "bin"

    def empty_folder(self):
        self.folders += 1
        folder = self.root / f"work{self.folders}"
        folder.mkdir()
        return folder

    def run(self, command, cwd, **variables):
        # Only what a user's shell would hand over: the tools, the kit and an empty HOME
        env = {"PATH": os.environ["PATH"], "HOME": str(self.home),
               "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), **variables}
        return subprocess.run([str(self.bin / command[0]), *command[1:]], cwd=cwd, env=env, capture_output=True,
                              text=True, timeout=300)


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    return Installed(tmp_path_factory.mktemp("installed"))


def test_wheel_holds_every_data_file(installed):
    assert installed.package.is_relative_to(installed.environment)
    for name in package_data():
        shipped = installed.package / name
        assert shipped.is_file() and not shipped.is_symlink(), f"{name} is not in the installed package"
        assert shipped.read_bytes() == (CHECKOUT / "quire" / name).read_bytes(), name


def test_command_writes_the_four_views_from_an_empty_folder(installed):
    before = listing(installed.package)
    folder = installed.empty_folder()
    run = installed.run(["quire", "cell", "6t", *SIZES, "--out", "x"], folder)
    assert run.returncode == 0, run.stderr
    assert [Path(line).name for line in run.stdout.split()] == list(VIEWS)
    assert all((folder / "x" / name).stat().st_size > 0 for name in VIEWS)
    assert sorted(os.listdir(folder)) == ["x"]
    assert listing(installed.package) == before


def test_library_writes_the_four_views_under_build(installed):
    before = listing(installed.package)
    folder = installed.empty_folder()
    code = ("import quire; views = quire.cell('6t', pd_w=0.84, pg_w=0.42, pu_w=0.42); "
            "print(quire.__file__); print(*views, sep='\\n')")
    run = installed.run(["python", "-c", code], folder)
    assert run.returncode == 0, run.stderr
    module, *views = run.stdout.split()
    assert Path(module).is_relative_to(installed.environment)
    assert views == [str(folder / "build" / "cells" / name) for name in VIEWS]
    assert all(Path(view).stat().st_size > 0 for view in views)
    assert sorted(os.listdir(folder)) == ["build"]
    assert listing(installed.package) == before


def test_block_drawn_from_an_empty_folder_lands_in_its_build(installed):
    before = listing(installed.package)
    folder = installed.empty_folder()
    run = installed.run(["quire", "gds", "cell6t"], folder)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["build/gds/cell6t.gds"]
    assert (folder / "build" / "gds" / "cell6t.gds").is_file()
    assert listing(installed.package) == before


def test_unknown_block_fails_in_one_line(installed):
    folder = installed.empty_folder()
    run = installed.run(["quire", "gds", "nokit_cell"], folder)
    assert run.returncode == 2
    assert run.stderr.splitlines() == ["quire: unknown block 'nokit_cell' (quire draws cell6t, cell8t, prim_abba, "
                                       "prim_cross, prim_mirror, senseamp, tile6t_2x2, tile8t_2x2, array8x8)"]


def test_command_bench_without_its_folder_fails_in_one_line(installed):
    folder = installed.empty_folder()
    netlist = installed.root / "cell6t.spice"
    netlist.write_text("* stands in for signoff's netlist; the bench stops before reading it\n")
    run = installed.run(["quire", "bench", "snm6t"], folder, SIGNOFF_HEADER=str(netlist), SIGNOFF_NETLIST=str(netlist),
                        SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_1v80")
    assert run.returncode == 2
    assert run.stderr == "quire: $SIGNOFF_DIR is not set (a signoff command bench)\n"
    assert os.listdir(folder) == []


@pytest.mark.parametrize("name, command", [
    ("designs/cell6t.toml", ["cell", "6t", *SIZES]),
    ("xschemrc", ["netlist", "cell6t"]),
    ("benches/senseamp.sym", ["benches"]),
    ("benches/saoffset.sch", ["benches"]),
    ("benches/patterns/checker_8x8.txt", ["benches"]),
    ("quire.limits.toml", ["snm", "cell6t"]),
])
def test_missing_data_file_fails_in_one_line(installed, name, command):
    shipped = installed.package / name
    aside = installed.root / "aside"
    shipped.rename(aside)
    try:
        run = installed.run(["quire", *command], installed.empty_folder())
    finally:
        aside.rename(shipped)
    assert run.returncode == 2, run.stdout + run.stderr
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert run.stderr.startswith("quire: ") and name in run.stderr
