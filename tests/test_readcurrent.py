"""quire.readcurrent: the read port's balance point, its checks, and the closed cell by op."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from quire import bench, cli, readcurrent, spice
from quire.pdk import QuireError
from quire.readcurrent import ReadCurrent, ReadDevice

CASES = Path(__file__).parent / "cases"
VDD = 1.8

# Straight-line currents: the access falls from ACCESS_SLOPE x VDD at 0 to nothing at VDD, the
# driver rises with slope DRIVER_SLOPE, so they meet at VDD x ACCESS_SLOPE / (ACCESS_SLOPE + DRIVER_SLOPE)
ACCESS_SLOPE = 1e-4        # A/V
DRIVER_SLOPE = 2.5e-4      # A/V
MEETING = VDD * ACCESS_SLOPE / (ACCESS_SLOPE + DRIVER_SLOPE)


def lines(vdd=VDD, end=None):
    sweep = np.round(np.arange(0, round((end or vdd) * 1000) + 1) * 1e-3, 6)
    return sweep, ACCESS_SLOPE * (vdd - sweep), DRIVER_SLOPE * sweep


def write_sweeps(folder, sweep, access, driver, sense=1):
    """Data files as the deck writes them; sense=1 gives ngspice's signs, -1 the opposite."""
    with open(folder / readcurrent.ACCESS, "w") as handle:
        handle.write(" v-sweep v(access_source) i(vaccess_drain) i(vaccess_source)\n")
        for point, current in zip(sweep, access):
            handle.write(f" {point:.8e} {point:.8e} {-sense * current:.8e} {sense * current:.8e}\n")
    with open(folder / readcurrent.DRIVER, "w") as handle:
        handle.write(" v-sweep v(driver_drain) i(vdriver_drain)\n")
        for point, current in zip(sweep, driver):
            handle.write(f" {point:.8e} {point:.8e} {-sense * current:.8e}\n")


def solve(sweep, access, driver, vdd=VDD):
    return readcurrent.solve(vdd, sweep, access, access, sweep, driver)


# Solver on synthetic curves

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_in_either_sweep_order(order):
    sweep, access, driver = lines()
    found = readcurrent.crossing(sweep[::order], access[::order], driver[::order])
    assert found == pytest.approx(MEETING, abs=1e-9)


def test_crossing_on_a_point_of_the_sweep():
    assert readcurrent.crossing([0, 1, 2], [2, 1, 0], [0, 1, 2]) == 1.0


def test_curves_in_the_wrong_roles_fail():
    sweep, access, driver = lines()
    with pytest.raises(QuireError, match="wrong way"):
        readcurrent.crossing(sweep, driver, access)


def test_solve_gives_the_middle_node_and_the_access_drain_current():
    sweep, access, driver = lines()
    middle, current = readcurrent.solve(VDD, sweep, access * 1.001, access, sweep, driver)
    assert middle == pytest.approx(MEETING, abs=1e-9)
    assert current == pytest.approx(1.001 * ACCESS_SLOPE * (VDD - MEETING), rel=1e-9)


def test_data_files_in_ngspice_sense(tmp_path):
    write_sweeps(tmp_path, *lines())
    middle, current = readcurrent.solve(VDD, *readcurrent.read_sweeps(tmp_path))
    assert middle == pytest.approx(MEETING, abs=1e-6)
    assert current == pytest.approx(ACCESS_SLOPE * (VDD - MEETING), rel=1e-6)


def test_data_files_in_the_opposite_sense_fail(tmp_path):
    write_sweeps(tmp_path, *lines(), sense=-1)
    with pytest.raises(QuireError, match="wrong way"):
        readcurrent.solve(VDD, *readcurrent.read_sweeps(tmp_path))


def test_no_crossing_fails():
    sweep, access, _ = lines()
    with pytest.raises(QuireError, match="cross 0 times"):
        solve(sweep, access + 1e-3, access)


def test_two_crossings_fail():
    sweep, access, driver = lines()
    hump = driver + 5e-4 * np.exp(-((sweep - 0.2) / 0.05) ** 2)
    with pytest.raises(QuireError, match="cross 3 times"):
        solve(sweep, access, hump)
    dip = driver.copy()
    dip[sweep > 1.0] = 0.0
    with pytest.raises(QuireError, match="cross 2 times"):
        solve(sweep, access, dip)


@pytest.mark.parametrize("step, passes", [(0.99e-9, True), (1.01e-9, False)])
@pytest.mark.parametrize("curve", ["access", "driver"])
def test_monotone_limit(curve, step, passes):
    """One step at 1.5 V in which a current goes the wrong way by step."""
    sweep, access, driver = lines()
    if curve == "access":
        access[1500:] += ACCESS_SLOPE * 1e-3 + step
    else:
        driver[1500:] -= DRIVER_SLOPE * 1e-3 + step
    if passes:
        solve(sweep, access, driver)
    else:
        with pytest.raises(QuireError, match=f"{curve} current (rises|falls) by"):
            solve(sweep, access, driver)


def test_a_sweep_that_stops_short_of_vdd_fails():
    sweep, access, driver = lines(end=1.7)
    with pytest.raises(QuireError, match="ends at 1.7000 V, not VDD"):
        solve(sweep, access, driver)


def test_sweeps_on_different_points_fail():
    sweep, access, driver = lines()
    with pytest.raises(QuireError, match="same points"):
        readcurrent.solve(VDD, sweep, access, access, sweep + 0.4e-3, driver)


def test_a_current_that_is_not_finite_fails():
    sweep, access, driver = lines()
    driver[900] = np.nan
    with pytest.raises(QuireError, match="driver current is not finite"):
        solve(sweep, access, driver)


@pytest.mark.parametrize("case, message", [
    ("readcurrent_garbled.txt", "line 3: 3 fields, expected 4"),
    ("readcurrent_not_finite.txt", "not finite"),
    ("readcurrent_no_vector.txt", "lacks i\\(vaccess_source\\)"),
])
def test_bad_data_files_fail(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / readcurrent.ACCESS)
    with pytest.raises(QuireError, match=message):
        readcurrent.read_sweeps(tmp_path)


def test_a_missing_data_file_fails(tmp_path):
    write_sweeps(tmp_path, *lines())
    (tmp_path / readcurrent.DRIVER).unlink()
    with pytest.raises(QuireError, match="can't read .*driver.txt"):
        readcurrent.read_sweeps(tmp_path)


# Agreement and floor

@pytest.mark.parametrize("value, agrees", [(105.01, False), (94.99, False), (104.99, True), (95.01, True)])
def test_agreement_limit(value, agrees):
    assert readcurrent.within(value, 100.0) is agrees


def test_floor_is_seventy_percent():
    assert readcurrent.floor(151.0e-6) == pytest.approx(105.7e-6)


# Sizing and netlist

def test_sizing_file():
    driver, access = readcurrent.port_sizing(CASES / "readcurrent_driver_half.toml")
    assert driver == ReadDevice(readcurrent.MODEL, 0.42, 0.15)
    assert access == ReadDevice(readcurrent.MODEL, 0.84, 0.15)


@pytest.mark.parametrize("case, message", [
    ("readcurrent_below_model.toml", "driver.w = 0.21 um is below the model limit"),
    ("readcurrent_no_access.toml", "no \\[access\\] table"),
    ("readcurrent_garbled.txt", "is not TOML"),
    ("readcurrent_none.toml", "can't read sizing"),
])
def test_bad_sizing_files_fail(case, message):
    with pytest.raises(QuireError, match=message):
        readcurrent.port_sizing(CASES / case)


def test_read_port_from_a_netlist():
    driver, access = readcurrent.read_port((CASES / "readcurrent_cell8t.spice").read_text())
    assert (driver.w, driver.l, access.w, access.l) == (0.84, 0.15, 0.84, 0.15)
    assert "nrs='0.29 / W'" in driver.parameters and not any(word.lower().startswith(("w=", "l="))
                                                             for word in driver.parameters)


def test_a_netlist_without_a_read_port_fails():
    with pytest.raises(QuireError, match="no read port"):
        readcurrent.read_port((CASES / "cell6t_schematic.spice").read_text(), cell="cell6t")


# Command

def test_corner_and_corners_together_fail(capsys):
    assert cli.main(["read-current", "--corner", "tt_1v80", "--corners", "ss"]) == 2
    assert "either --corner or --corners" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert cli.main(["read-current", "--corner", "nokit_1v80"]) == 2
    assert "unknown corner nokit_1v80" in capsys.readouterr().err


def test_missing_signed_off_sizing_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(readcurrent.sizing, "design_path", lambda cell: tmp_path / f"{cell}.toml")
    assert cli.main(["read-current", "--corner", "tt_1v80"]) == 2
    assert "give --sizing" in capsys.readouterr().err


def test_command_prints_each_corner_and_the_floor(monkeypatch, capsys):
    def measure(folder, entry, driver, access):
        current = 151.0e-6 if entry.name == "ss_1v62" else 238.4e-6
        return ReadCurrent(entry.name, entry.vdd, 0.25, current, 6.0e3, 6.0e3)

    monkeypatch.setattr(readcurrent, "measure", measure)
    monkeypatch.setattr(readcurrent.spice, "run_pool",
                        lambda function, calls, **options: [function(*call) for call in calls])
    assert cli.main(["read-current", "--corners", "tt,ss", "--vdd", "1.62",
                     "--sizing", str(CASES / "readcurrent_sizing.toml")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"tt_1v62 .* 238\.4 .* 135\.0 .* -43\.4 %", out)
    assert re.search(r"ss_1v62 .* 151\.0 .* 135\.0 .* -10\.6 %", out)
    assert "70% of 151.0 uA at ss_1v62 is 105.7 uA" in out


# Against the bench's own figure on the 8T in Magic's format at tt 1.8 V, one ngspice run each

MAGIC_FORMAT = CASES / "cell8t_magic.spice"


@pytest.fixture(scope="module")
def closed_cell(tmp_path_factory):
    """(second calculation, the bench's read_current in A) on the hand-written 8T in Magic's format."""
    folder = tmp_path_factory.mktemp("readcurrent")
    entry = {entry.name: entry for entry in spice.corners()}["tt_1v80"]
    text = MAGIC_FORMAT.read_text()
    driver, access = readcurrent.read_port(text)
    second = readcurrent.measure(folder / "sweeps", entry, driver, access)

    header = folder / "header.spice"
    header.write_text(spice.model_header(entry))
    figures = bench.measure(folder / "bench", header, text, entry.vdd, cell="cell8t")
    return second, figures.read_current


def test_second_calculation_agrees_with_the_bench(closed_cell):
    # 238.43 uA by both routes when this test was written; the series resistances give 197.0 uA
    second, current = closed_cell
    assert readcurrent.within(second.current, current)
    assert second.current * 1e6 == pytest.approx(238.4, abs=0.5)


def test_series_resistances_are_another_calculation(closed_cell):
    second, _ = closed_cell
    assert not readcurrent.within(second.series, second.current, 0.10)
