"""--temp of quire snm, mc and array: the range it takes, and that the temperature reaches the deck."""

from pathlib import Path

import pytest

from quire import bench, cli, spice
from quire.pdk import QuireError

CHECKOUT = Path(__file__).resolve().parents[1]


def tt():
    return {entry.name: entry for entry in spice.corners()}["tt_1v80"]


def test_the_models_range_is_taken_to_its_ends():
    assert spice.at_temperature(tt(), -55).temp == -55.0
    assert spice.at_temperature(tt(), 150).temp == 150.0
    assert spice.at_temperature(tt(), 27) == tt()
    assert spice.at_temperature(tt(), -40).name == "tt_1v80_m40C"
    assert spice.at_temperature(tt(), 85.5).name == "tt_1v80_85p5C"


@pytest.mark.parametrize("temp", [-55.1, 150.1, "cold"])
def test_a_temperature_past_the_range_is_refused(temp):
    with pytest.raises(QuireError, match="--temp"):
        spice.at_temperature(tt(), temp)


@pytest.mark.parametrize("words", [["snm", "cell6t", "--temp", "-56"], ["mc", "cell6t", "--temp", "151"],
                                   ["array", "cell6t", "--temp", "200"]])
def test_commands_refuse_it_in_one_line(words, capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(words) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and "outside the models' range of -55 to 150 C" in error[0]


def test_the_temperature_reaches_the_deck(tmp_path):
    # The threshold voltage falls as the cell warms, and the inverters' gain with it, so each
    # inverter's transfer curve turns over less sharply and the hold SNM is smaller at 125 C than at -40 C
    netlist = (CHECKOUT / "build" / "netlist" / "cell6t.spice").read_text()
    entries = [spice.at_temperature(tt(), temp) for temp in (-40, 125)]
    rows = bench.sweep_corners("cell6t", netlist, entries, jobs=2, out=tmp_path, progress=False)
    for entry, _, error in rows:
        assert error is None, error
        assert f".temp {entry.temp:g}\n" in (tmp_path / entry.name / "header.spice").read_text()
    cold, hot = (results.hold.snm for _, results, _ in rows)
    assert cold > hot + 0.02
