"""The waveform and spread plots of the datasheets, and coloured butterfly curves."""

import math

import pytest

from quire import plots
from quire.pdk import QuireError


def png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_traces_png(tmp_path):
    path = plots.traces_png(tmp_path / "read.png", [4.0, 4.05, 4.1], [("BL0", [1.62, 1.5, 1.3]), ("SAE", [0, 0, 1.62])],
                            "one read", marks=[(4.05, "split sampled")])
    assert png(path)


@pytest.mark.parametrize("time, traces, marks", [
    ([4.0, 4.05, 4.1], [("BL0", [1.62, 1.5])], ()),
    ([4.0, 4.05], [("BL0", [1.62, math.nan])], ()),
    ([4.0, 4.05], [], ()),
    ([4.0, 4.05], [("BL0", [1.62, 1.5])], [(math.inf, "split")]),
])
def test_traces_png_refuses_garbled_input(tmp_path, time, traces, marks):
    with pytest.raises(QuireError):
        plots.traces_png(tmp_path / "read.png", time, traces, "one read", marks=marks)


def test_spread_png(tmp_path):
    band = ("study", [5, 10], [0.2, 0.3], [-16, -16], [16, 17])
    path = plots.spread_png(tmp_path / "load.png", [("run", [5, 160], [0.5, 1.5], [-10, -11], [11, 14])], [-30, 30],
                            "offset", "load (fF)", "offset (mV)", band=band)
    assert png(path)


@pytest.mark.parametrize("series, band", [
    ([], None),
    ([("run", [5, 160], [0.5], [-10, -11], [11, 14])], None),
    ([("run", [5, 160], [0.5, 1.5], [-10, math.nan], [11, 14])], None),
    ([("run", [5], [0.5], [-10], [11])], ("study", [5, 10], [0.2], [-16, -16], [16, 17])),
])
def test_spread_png_refuses_garbled_input(tmp_path, series, band):
    with pytest.raises(QuireError):
        plots.spread_png(tmp_path / "load.png", series, [-30, 30], "offset", "load", "offset", band=band)


def test_butterfly_curves_take_a_colour(tmp_path):
    curves = [("hold", [0, 0.9, 1.8], [1.8, 0.9, 0], "tab:gray"), ("read", [0, 0.9, 1.8], [1.8, 0.8, 0])]
    assert png(plots.butterfly_png(tmp_path / "b.png", curves, [(0.1, 0.1, 0.3, "q0")], "x"))
