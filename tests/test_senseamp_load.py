"""doc/senseamp/load.py: the offset and resolve time against bitline load."""

import importlib.util
import statistics
from pathlib import Path

import pytest

from quire.pdk import QuireError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "doc" / "senseamp" / "load.py"


@pytest.fixture
def load(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("load", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "TABLE", tmp_path / "load.csv")
    return module


def test_collect_pairs_each_load_with_its_resolve_times(load):
    cases = [CASES / "senseamp_load_160f.csv", CASES / "senseamp_load_5f.csv"]
    load.collect(cases, CASES / "senseamp_load_values.csv", "test run")
    light, heavy = load.read_table(load.TABLE)
    assert light["cbl_ff"] == 5 and heavy["cbl_ff"] == 160
    assert light["offset_mean_mv"] == pytest.approx(1.0, abs=0.005)
    assert light["offset_sigma_mv"] == pytest.approx(statistics.stdev([-2, 4, 1]), abs=0.005)
    assert heavy["offset_bound_mv"] == pytest.approx(2 + 3 * statistics.stdev([10, -6]), abs=0.01)
    # the positive input is listed first at each load, whichever is slower
    assert (light["t_resolve_positive_ps"], light["t_resolve_negative_ps"]) == (244.5, 242.9)
    assert (heavy["t_resolve_positive_ps"], heavy["t_resolve_negative_ps"]) == (241.2, 243.8)


def test_a_failed_sample_or_a_load_without_resolve_time_fails(load):
    with pytest.raises(QuireError, match="sample 2 failed: saoffset failed"):
        load.collect([CASES / "senseamp_load_failed.csv"], CASES / "senseamp_load_values.csv", "test run")
    text = (CASES / "senseamp_load_values.csv").read_text()
    values = load.TABLE.parent / "values.csv"
    values.write_text(text.replace("cbl=5f", "cbl=10f"))
    with pytest.raises(QuireError, match="no t_resolve at 5 fF"):
        load.collect([CASES / "senseamp_load_5f.csv"], values, "test run")


@pytest.mark.parametrize("old, new, message", [
    ("senseamp_resolve,ss_1v62 cbl=5f,242.9,ps,layout\n", "", "two senseamp_resolve values at each load"),
    ("cbl=160f,241.2", "cbl=160,241.2", "not a load in fF"),
])
def test_garbled_resolve_values_fail(load, old, new, message):
    values = load.TABLE.parent / "values.csv"
    values.write_text((CASES / "senseamp_load_values.csv").read_text().replace(old, new, 1))
    with pytest.raises(QuireError, match=message):
        load.collect([CASES / "senseamp_load_5f.csv"], values, "test run")


def test_a_table_with_other_columns_fails(load):
    load.TABLE.write_text("cbl_ff,samples\n5,200\n")
    with pytest.raises(QuireError, match="does not have the columns"):
        load.read_table(load.TABLE)
