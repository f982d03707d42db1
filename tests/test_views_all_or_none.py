"""quire cell writes its four views all or none, under a lock on the target folder."""

import hashlib
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

import quire
from quire import cli
from quire.blocks import cell8t
from quire.pdk import QuireError

ROUNDS = 20


def tree(folder):
    """{relative path: digest} of every file below folder."""
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def quire_cell(*words, cwd):
    return subprocess.Popen([sys.executable, "-m", "quire", "cell", *words], cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def pull_down_width(gds, name="cell6t"):
    """PD_L's width in um, read from the layout: the diffusion under the gate that its label marks."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    label = next(shape.text for shape in top.shapes(layout.layer(83, 44)).each()
                 if shape.is_text() and shape.text.string == "PD_L")
    point = db.Point(label.x, label.y)
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
    gate = (diff & poly).merged()
    found = [polygon.bbox() for polygon in gate.each() if polygon.bbox().contains(point)]
    assert len(found) == 1, found
    # The gate is L long along the current and W wide across it, and W is the larger here
    box = found[0]
    return round(max(box.width(), box.height()) * layout.dbu, 3)


def netlist_width(spice, device="XPD_L"):
    line = next(line for line in Path(spice).read_text().splitlines() if line.startswith(device + " "))
    return float(next(word for word in line.split() if word.startswith("W=")).split("=")[1])


# A failed run

def test_a_failed_8t_run_leaves_an_existing_folder_as_it_was(tmp_path, capsys):
    target = tmp_path / "D"
    quire.cell("8t", out=target)
    before = tree(target)
    # The read port's length is refused before any tool starts; the core's pitch only in the layout
    for words in (["--driver-l", "0.5"], ["--pd-w", "0.84", "--pg-l", "0.15"]):
        assert cli.main(["cell", "8t", *words, "--out", str(target)]) == 2
        assert len(capsys.readouterr().err.splitlines()) == 1
        assert tree(target) == before
    assert sorted(os.listdir(target)) == ["cell8t.gds", "cell8t.sch", "cell8t.spice", "cell8t.sym", "devices"]


def test_a_failed_8t_run_leaves_a_new_folder_absent_or_empty(tmp_path, capsys):
    assert cli.main(["cell", "8t", "--driver-l", "0.5", "--out", str(tmp_path / "NEW")]) == 2
    assert not (tmp_path / "NEW").exists()
    assert cli.main(["cell", "8t", "--pd-w", "0.84", "--pg-l", "0.15", "--out", str(tmp_path / "NEW2")]) == 2
    assert os.listdir(tmp_path / "NEW2") == []
    capsys.readouterr()


def test_other_views_in_the_folder_are_left_alone(tmp_path):
    target = tmp_path / "D"
    quire.cell("6t", out=target, name="first")
    kept = tree(target)
    quire.cell("6t", out=target, name="second", pd_w=0.84)
    now = tree(target)
    assert all(now[path] == digest for path, digest in kept.items() if not path.startswith("devices/"))
    assert {"second.sch", "second.sym", "second.spice", "second.gds"} <= set(now)


# Two runs at once

def test_two_runs_into_one_folder_never_mix(tmp_path):
    target = tmp_path / "S"
    for _ in range(ROUNDS):
        runs = [quire_cell("6t", "--out", str(target), cwd=tmp_path),
                quire_cell("6t", "--pd-w", "0.84", "--out", str(target), cwd=tmp_path)]
        results = [(run.returncode, *output) for run, output in ((run, run.communicate(timeout=300)) for run in runs)]
        for code, printed, said in results:
            # A run that says it wrote its views left them there, or its exit says otherwise
            assert code == 0, said
            assert all(Path(line).is_file() for line in printed.split())
        width = netlist_width(target / "cell6t.spice")
        assert width in (0.42, 0.84)
        assert pull_down_width(target / "cell6t.gds") == width
        assert not [name for name in os.listdir(target) if name.startswith(".")], os.listdir(target)


def test_a_run_waits_for_the_lock_on_its_folder(tmp_path):
    import fcntl
    import time

    target = tmp_path / "S"
    target.mkdir()
    handle = os.open(target, os.O_RDONLY | os.O_DIRECTORY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        run = quire_cell("6t", "--out", str(target), cwd=tmp_path)
        time.sleep(3)
        assert run.poll() is None and os.listdir(target) == []
    finally:
        os.close(handle)
    assert run.wait(timeout=300) == 0
    assert sorted(os.listdir(target)) == ["cell6t.gds", "cell6t.sch", "cell6t.spice", "cell6t.sym", "devices"]


# Targets

def test_a_link_to_another_file_system_gets_its_views(tmp_path):
    ram = Path("/dev/shm")
    assert ram.is_dir(), "this test needs a RAM disk at /dev/shm"
    assert ram.stat().st_dev != tmp_path.stat().st_dev, "/dev/shm is on the same file system as the tests' folder"
    with tempfile.TemporaryDirectory(dir=ram) as elsewhere:
        link = tmp_path / "link"
        link.symlink_to(elsewhere)
        views = quire.cell("6t", out=link)
        assert all(Path(view).is_file() for view in views)
        assert sorted(os.listdir(elsewhere)) == ["cell6t.gds", "cell6t.sch", "cell6t.spice", "cell6t.sym", "devices"]


def test_an_out_below_a_file_is_refused_in_one_line(tmp_path, capsys):
    (tmp_path / "afile").write_text("not a folder\n")
    assert cli.main(["cell", "8t", "--out", str(tmp_path / "afile" / "sub")]) == 2
    error = capsys.readouterr().err
    assert error.splitlines() == [f"quire: can't make the folder {tmp_path / 'afile' / 'sub'}: Not a directory"]


def test_a_folder_that_takes_no_file_is_refused_in_one_line(tmp_path, capsys, monkeypatch):
    # The tests may run as root, for whom a read-only mode changes nothing, so the refusal is made here
    def refuse(*args, **kwargs):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(tempfile, "mkdtemp", refuse)
    assert cli.main(["cell", "6t", "--out", str(tmp_path / "ro")]) == 2
    assert capsys.readouterr().err.splitlines() == [f"quire: can't write into {tmp_path / 'ro'}: Permission denied"]


def test_an_out_that_is_a_file_is_refused_in_one_line(tmp_path, capsys):
    (tmp_path / "afile").write_text("not a folder\n")
    assert cli.main(["cell", "6t", "--out", str(tmp_path / "afile")]) == 2
    assert capsys.readouterr().err.splitlines() == [f"quire: {tmp_path / 'afile'} is a file, not a folder to write "
                                                    f"the views into"]


# The read port's lengths

def sizes(driver, access, pd=(0.42, 0.15), pg=(0.42, 0.36)):
    return {"pd": {"w": pd[0], "l": pd[1]}, "pg": {"w": pg[0], "l": pg[1]}, "pu": {"w": 0.42, "l": 0.15},
            "driver": {"w": 0.84, "l": driver}, "access": {"w": 0.84, "l": access}}


@pytest.mark.parametrize("core", [{}, {"pd": (0.84, 0.15), "pg": (0.42, 0.15)}, {"pd": (0.84, 0.2), "pg": (0.42, 0.3)}])
def test_the_core_pitch_is_the_drawn_one(core, tmp_path):
    from quire import layout

    block = layout.Block("core")
    drawn = cell8t.cell6t.core(block, sizes(0.15, 0.15, **core), devices_folder=tmp_path)
    assert cell8t.core_pitch(sizes(0.15, 0.15, **core)) == pytest.approx(drawn.pitch, abs=1e-9)


def test_read_lengths_just_inside_and_just_past_the_middle_contact():
    cell8t.check(sizes(0.37, 0.15))
    cell8t.check(sizes(0.15, 0.37))
    with pytest.raises(QuireError, match="driver can be at most 0.37 um long"):
        cell8t.check(sizes(0.375, 0.15))
    with pytest.raises(QuireError, match="access can be at most 0.37 um long"):
        cell8t.check(sizes(0.15, 0.38))
    # An odd number of 5 nm steps is drawn 5 nm longer
    cell8t.check(sizes(0.21, 0.15, pd=(0.84, 0.15), pg=(0.42, 0.15)))
    with pytest.raises(QuireError, match="0.275 um between the read gates"):
        cell8t.check(sizes(0.215, 0.15, pd=(0.84, 0.15), pg=(0.42, 0.15)))


def test_a_driver_too_long_is_refused_with_the_size_and_the_longest_that_fits(tmp_path, capsys):
    assert cli.main(["cell", "8t", "--driver-l", "0.4", "--out", str(tmp_path / "x")]) == 2
    error = capsys.readouterr().err.splitlines()
    assert error == ["quire: read port: driver L = 0.4 um and access L = 0.15 um leave 0.250 um between the read "
                     "gates, less than the 0.28 um of the middle contact; with access L = 0.15 um the driver can be "
                     "at most 0.37 um long"]
    assert not (tmp_path / "x").exists()
