"""The model header: one section of the combined library written out, against the .lib line it replaces."""

import importlib.util
import re
from pathlib import Path

import pytest

from quire import bench, pdk, spice
from quire.pdk import QuireError

CHECKOUT = Path(__file__).resolve().parents[1]

LIBRARY = """* a small combined library
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/models.spice
.endl tt_mm

* typical corner
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

* model files
.include continuous/models.spice
.include "corners/tt.spice"
.endl tt
"""

# One nfet, one pfet and one latch nfet, each on a drain source of its own
DEVICES = """VN dn 0 {vdd}
VP dp 0 0
VL dl 0 {vdd}
VG g 0 {vdd}
VS s 0 {vdd}
XN dn g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP dp 0 s s sky130_fd_pr__pfet_01v8 W=1 L=0.15
XL dl g 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
.control
set numdgt=12
op
print i(vn) i(vp) i(vl)
.endc
.end
"""


def benchmark():
    """benchmarks/snm_speed.py, whose library_line_header writes quire's former header."""
    spec = importlib.util.spec_from_file_location("snm_speed", Path(__file__).resolve().parents[1] / "benchmarks"
                                                  / "snm_speed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


library_line_header = benchmark().library_line_header


def has_library_line(header_text):
    return any(line.startswith(".lib ") for line in header_text.splitlines())


# The section reader

def test_section_is_written_out(tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(LIBRARY)
    assert spice.library_section("tt", library) == [
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        f".include {tmp_path / 'continuous' / 'models.spice'}",
        f".include {tmp_path / 'corners' / 'tt.spice'}",
    ]
    assert spice.library_section("tt_mm", library) == [
        ".param MC_MM_SWITCH=1", f".include {tmp_path / 'continuous' / 'models.spice'}"]


@pytest.mark.parametrize("text, section, message", [
    (LIBRARY, "ss", "has no section .lib ss"),
    (LIBRARY, "t", "has no section .lib t$"),
    (".lib tt\n.param a=1\n.include m.spice\n", "tt", "line 1: section tt has no .endl"),
    (".lib tt\n.param a=1\nM1 d g s b nfet\n.endl tt\n", "tt", "line 3: section tt holds a line"),
    (".lib tt\n.include a.spice b.spice\n.endl tt\n", "tt", "line 2: section tt holds a line"),
    (".lib tt\n* nothing here\n\n.endl tt\n", "tt", "line 1: section tt is empty"),
], ids=["no_section", "short_name", "no_endl", "device_line", "two_paths", "empty"])
def test_section_reader_refuses(tmp_path, text, section, message):
    library = tmp_path / "kit.lib.spice"
    library.write_text(text)
    with pytest.raises(QuireError, match=message) as caught:
        spice.library_section(section, library)
    assert str(library) in str(caught.value) and len(str(caught.value).splitlines()) == 1


def test_section_reader_refuses_a_missing_library(tmp_path):
    with pytest.raises(QuireError, match="can't read the model library .*nokit.lib.spice"):
        spice.library_section("tt", tmp_path / "nokit.lib.spice")


# Both headers against ngspice

def drain_currents(folder, header_text):
    folder.mkdir()
    deck = folder / "devices.sp"
    deck.write_text("* drain currents of three devices\n" + header_text + DEVICES)
    output = spice.run_ngspice(deck, folder, timeout=60)
    found = dict(re.findall(r"^i\((v[npl])\)\s*=\s*(\S+)", output, re.M))
    assert set(found) == {"vn", "vp", "vl"}, output[-500:]
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("entry, seed", [(spice.corner("sf", 1.8), None), (spice.corner("tt", 1.8, -40), 7)],
                         ids=["sf", "tt_mm"])
def test_both_headers_load_the_same_models(tmp_path, entry, seed):
    written = spice.model_header(entry, seed=seed, mismatch=seed is not None)
    assert not has_library_line(written)
    section = drain_currents(tmp_path / "section", written)
    library = drain_currents(tmp_path / "library", library_line_header(entry, seed=seed, mismatch=seed is not None))
    assert all(abs(value) > 1e-6 for value in section.values()), section
    assert {name: f"{value:.5e}" for name, value in section.items()} == \
        {name: f"{value:.5e}" for name, value in library.items()}


def test_snm_is_the_same_through_both_headers(tmp_path, monkeypatch):
    netlist = CHECKOUT / pdk.BUILD / "netlist" / "cell6t.spice"
    assert netlist.is_file(), f"no {netlist} (make netlists writes it)"
    text = netlist.read_text()
    entries = spice.corners()
    assert len(entries) == 10

    section = bench.sweep_corners("cell6t", text, entries, jobs=2, out=tmp_path / "section", progress=False)
    monkeypatch.setattr(spice, "model_header", library_line_header)
    library = bench.sweep_corners("cell6t", text, entries, jobs=2, out=tmp_path / "library", progress=False)

    # each worker writes its corner's header, so these show which header the workers really used
    for entry in entries:
        written = (tmp_path / "section" / entry.name / "header.spice").read_text()
        assert not has_library_line(written) and "continuous/models_fet.spice" in written, entry.name
        assert has_library_line((tmp_path / "library" / entry.name / "header.spice").read_text()), entry.name

    for (entry, new, error), (same, old, old_error) in zip(section, library, strict=True):
        assert entry == same and error is None and old_error is None, error or old_error
        before = old.printed()
        assert set(new.printed()) == set(before)
        for name, value in new.printed().items():
            if name.endswith("_ratio"):
                assert value == before[name], (entry.name, name)
            else:
                assert value == pytest.approx(before[name], abs=0.01), (entry.name, name)
