"""benchmarks/crossing_currents.py, the device currents behind the crossing study."""

import importlib.util
from pathlib import Path

import pytest

from quire.pdk import QuireError

SCRIPT = Path(__file__).resolve().parents[1] / "benchmarks" / "crossing_currents.py"
spec = importlib.util.spec_from_file_location("crossing_currents", SCRIPT)
crossing_currents = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing_currents)


def test_each_nfet_current_adds_up_to_the_drain_supply(tmp_path):
    found = crossing_currents.currents("tt_1v80", 27, tmp_path)
    # The drain source feeds PD and PG alone, so its current is a second reading of their sum
    assert found["PD"] + found["PG"] == pytest.approx(found["drains"], rel=1e-3)
    assert found["PD"] > found["PG"] > 0 and found["PU"] > 0


def test_nfets_lose_and_the_pfet_gains_current_as_the_cell_warms(tmp_path):
    cold = crossing_currents.currents("fs_1v62", -40, tmp_path)
    hot = crossing_currents.currents("fs_1v62", 125, tmp_path)
    assert hot["PG"] < cold["PG"] and hot["PD"] < cold["PD"] and hot["PU"] > cold["PU"]


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(QuireError, match="unknown corner nokit_1v80"):
        crossing_currents.currents("nokit_1v80", 27, tmp_path)
