"""The array tiler and the array netlist, on a small cell built here (no Magic)."""

import klayout.db as db
import pytest

from quire import array, blocks, layout, netlist, pdk, xschem
from quire.blocks import tile6t_2x2
from quire.pdk import QuireError

PX, PY = 1.2, 2.0
MARK = layout.Box(0.2, 0.3, 0.5, 0.4)
PORTS = ["BL", "BLB", "WL", "VDD", "VSS"]


def small_cell(width=PX, height=PY, boundaries=1, extra_cut=None):
    """A cell of PX by PY with cuts centred on its left, right and top edges and its top right corner.

    One mcon sits in a subcell, to be flattened; an li1 marker lies off every axis of symmetry.
    """
    cell = layout.Block("unit")
    for index in range(boundaries):
        cell.rect("boundary", 0.0, 0.0, width + index, height)
    cell.cut("mcon", 0.0, 1.0)                    # left edge: not shared in 2x2
    cell.cut("licon", 0.4, PY)                    # top edge: shared by the two rows
    cell.cut("via", PX, PY)                       # corner: shared by all four
    cell.rect("li1", 0.3, 1.0, 0.9, 1.3)          # interior, not a cut
    cell.box("li1", MARK)
    if extra_cut:
        cell.cut(*extra_cut)

    # right edge, in a subcell placed mirrored
    sub = cell.layout.create_cell("contact")
    sub.shapes(cell.layer("mcon")).insert(db.Box(-85, -85, 85, 85))
    cell.top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Trans.M90, layout.to_dbu(PX), 500)))

    cell.label("met1_label", "BL", 0.3, 1.0)
    cell.label("met1_label", "BLB", 0.9, 1.0)
    cell.label("met2_label", "WL", 0.6, 0.8)
    cell.label("met2_label", "VDD", 0.6, 1.9)
    cell.label("met2_label", "VSS", 0.6, 0.1)
    cell.label("li1_label", "q", 0.35, 0.35)
    return cell


def shapes(block, layer):
    return sorted((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))
                  for box in (layout.Box.of(shape.bbox())
                              for shape in block.top.shapes(block.layer(layer)).each() if not shape.is_text()))


def centres(block, layer):
    return sorted((round((left + right) / 2, 4), round((bottom + top) / 2, 4))
                  for left, bottom, right, top in shapes(block, layer))


def texts(block):
    found = {}
    for index in block.layout.layer_indexes():
        info = block.layout.get_info(index)
        for shape in block.top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, []).append(
                    ((info.layer, info.datatype), round(text.x * layout.DBU, 4), round(text.y * layout.DBU, 4)))
    return found


def marker(row, column):
    """The marker as it lies in copy (row, column)."""
    x = (MARK.left, MARK.right)
    y = (MARK.bottom, MARK.top)
    x = [column * PX + value for value in x] if column % 2 == 0 else [(column + 1) * PX - value for value in x[::-1]]
    y = [row * PY + value for value in y] if row % 2 == 0 else [(row + 1) * PY - value for value in y[::-1]]
    return (round(x[0], 4), round(y[0], 4), round(x[1], 4), round(y[1], 4))


def test_two_by_two_mirrors_and_shares():
    tile = array.tile(small_cell(), 2, 2)
    assert tile.name == "unit_2x2"
    assert [cell.name for cell in tile.layout.each_cell()] == ["unit_2x2"]

    # The marker in each copy, mirrored in the odd column and the odd row
    found = [box for box in shapes(tile, "li1") if round(box[2] - box[0], 4) == 0.3]
    assert found == sorted(marker(row, column) for row in range(2) for column in range(2))
    assert found == [(0.2, 0.3, 0.5, 0.4), (0.2, 3.6, 0.5, 3.7), (1.9, 0.3, 2.2, 0.4), (1.9, 3.6, 2.2, 3.7)]

    # Left-edge mcons on the outer edges; right-edge ones shared by the columns; top licons by the rows
    assert centres(tile, "mcon") == [(0.0, 1.0), (0.0, 3.0), (1.2, 0.5), (1.2, 3.5), (2.4, 1.0), (2.4, 3.0)]
    assert centres(tile, "licon") == [(0.4, 2.0), (2.0, 2.0)]
    assert centres(tile, "via") == [(1.2, 2.0)]
    assert shapes(tile, "boundary") == [(0.0, 0.0, 2.4, 4.0)]


def test_two_by_two_labels():
    found = texts(array.tile(small_cell(), 2, 2))
    met1, met2, li1 = (68, 5), (69, 5), (67, 5)
    assert found.pop("BL0") == [(met1, 0.3, 1.0)]
    assert found.pop("BLB0") == [(met1, 0.9, 1.0)]
    assert found.pop("BL1") == [(met1, 2.1, 1.0)]
    assert found.pop("BLB1") == [(met1, 1.5, 1.0)]
    assert found.pop("WL0") == [(met2, 0.6, 0.8)]
    assert found.pop("WL1") == [(met2, 0.6, 3.2)]
    assert found.pop("VDD") == [(met2, 0.6, 1.9)]
    assert found.pop("VSS") == [(met2, 0.6, 0.1)]
    assert found == {"xr0c0_q": [(li1, 0.35, 0.35)], "xr0c1_q": [(li1, 2.05, 0.35)],
                     "xr1c0_q": [(li1, 0.35, 3.65)], "xr1c1_q": [(li1, 2.05, 3.65)]}


def test_one_by_three_shares_both_column_edges():
    tile = array.tile(small_cell(), 1, 3, name="row3")
    assert tile.name == "row3"
    found = [box for box in shapes(tile, "li1") if round(box[2] - box[0], 4) == 0.3]
    assert found == [marker(0, 0), marker(0, 1), marker(0, 2)]
    assert found == [(0.2, 0.3, 0.5, 0.4), (1.9, 0.3, 2.2, 0.4), (2.6, 0.3, 2.9, 0.4)]
    assert centres(tile, "mcon") == [(0.0, 1.0), (1.2, 0.5), (2.4, 1.0), (3.6, 0.5)]
    assert centres(tile, "licon") == [(0.4, 2.0), (2.0, 2.0), (2.8, 2.0)]
    assert centres(tile, "via") == [(1.2, 2.0), (3.6, 2.0)]
    assert shapes(tile, "boundary") == [(0.0, 0.0, 3.6, 2.0)]
    assert sorted(texts(tile)) == ["BL0", "BL1", "BL2", "BLB0", "BLB1", "BLB2", "VDD", "VSS", "WL0",
                                   "xr0c0_q", "xr0c1_q", "xr0c2_q"]


def test_tile_survives_a_gds_round_trip(tmp_path):
    path = array.tile(small_cell(), 2, 2).write(tmp_path / "unit_2x2.gds")
    read = db.Layout()
    read.read(str(path))
    assert [cell.name for cell in read.each_cell()] == ["unit_2x2"]
    labels = {shape.text.string for index in read.layer_indexes() for shape in read.top_cell().shapes(index).each()
              if shape.is_text()}
    assert {"BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "VDD", "VSS"} <= labels


def test_pitch_one_step_off_the_shared_cuts_is_refused():
    with pytest.raises(QuireError, match=r"the mcon cut at \(1\.2, 0\.5\) um crosses the boundary's right edge "
                                         r"x = 1\.205 um with its centre -0\.005 um off it") as error:
        array.tile(small_cell(width=PX + 0.005), 2, 2)
    assert "\n" not in str(error.value)
    with pytest.raises(QuireError, match=r"licon cut at \(0\.4, 2\) um crosses the boundary's top edge y = 1\.995"):
        array.tile(small_cell(height=PY - 0.005), 2, 2)


def test_cut_touching_an_edge_off_centre_is_refused():
    # An mcon whose side lies on the bottom edge
    with pytest.raises(QuireError, match="bottom edge y = 0 um with its centre \\+0.085 um off it"):
        array.tile(small_cell(extra_cut=("mcon", 0.6, 0.085)), 1, 1)


def test_cell_without_shared_cuts_tiles():
    cell = layout.Block("plain")
    cell.rect("boundary", 0.0, 0.0, 1.0, 1.0)
    cell.cut("mcon", 0.5, 0.5)
    for port, x in zip(PORTS, (0.1, 0.2, 0.3, 0.4, 0.5)):
        cell.label("met1_label", port, x, 0.5)
    tile = array.tile(cell, 3, 2)
    assert centres(tile, "mcon") == [(0.5, 0.5), (0.5, 1.5), (0.5, 2.5), (1.5, 0.5), (1.5, 1.5), (1.5, 2.5)]


@pytest.mark.parametrize("rows, cols, words", [
    (0, 2, "whole number of rows from 1 up, got 0"),
    (2, 0, "whole number of columns from 1 up, got 0"),
    (1.5, 2, "rows from 1 up, got 1.5"),
    (True, 2, "rows from 1 up, got True"),
    (2, "2", "columns from 1 up, got '2'"),
])
def test_bad_counts_are_refused(rows, cols, words):
    with pytest.raises(QuireError, match=words):
        array.tile(small_cell(), rows, cols)


@pytest.mark.parametrize("boundaries, words", [
    (0, "unit has no boundary rectangles on 235/4"),
    (2, "unit has 2 boundary rectangles on 235/4"),
])
def test_boundary_must_be_one_box(boundaries, words):
    with pytest.raises(QuireError, match=words):
        array.tile(small_cell(boundaries=boundaries), 2, 2)


def test_missing_port_label_is_refused():
    with pytest.raises(QuireError, match="unit has no label for its port WLB"):
        array.tile(small_cell(), 2, 2, row_ports=("WL", "WLB"))


# Netlist

def test_two_by_two_netlist(tmp_path):
    path = array.write_netlist(tmp_path / "tile.spice", "cell6t", PORTS, 2, 2, source="a test")
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by quire.array from 2 x 2 copies of cell6t (a test)")
    assert lines[1] == ".subckt tile BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS"
    assert netlist.subckt_ports(text) == ["BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "VDD", "VSS"]
    assert lines[2:6] == ["xr0c0 BL0 BLB0 WL0 VDD VSS cell6t",
                          "xr0c1 BL1 BLB1 WL0 VDD VSS cell6t",
                          "xr1c0 BL0 BLB0 WL1 VDD VSS cell6t",
                          "xr1c1 BL1 BLB1 WL1 VDD VSS cell6t"]
    assert lines[6:] == [".ends tile"]
    assert " m=" not in text and ".subckt cell6t" not in text
    assert xschem.check_netlist(text, "tile", netlist.subckt_ports(text), 4) == 4


def test_netlist_ports_follow_the_cell_order():
    text = array.netlist("bit", ["VSS", "WL", "BL", "VDD", "BLB"], 2, 3, name="odd")
    assert netlist.subckt_ports(text) == ["BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "WL0", "WL1", "VSS", "VDD"]
    assert "xr1c2 VSS WL1 BL2 VDD BLB2 bit" in text.splitlines()


def test_netlist_refuses_bad_counts():
    with pytest.raises(QuireError, match="rows from 1 up, got 0"):
        array.netlist("cell6t", PORTS, 0, 2)


# The block, without drawing cell6t

def test_tile6t_2x2_netlist(tmp_path):
    path = blocks.write_netlist("tile6t_2x2", out_dir=tmp_path)
    assert path == tmp_path / "tile6t_2x2.spice"
    text = path.read_text()
    assert text.startswith("* Generated by quire.array from 2 x 2 copies of cell6t (sized by designs/cell6t.toml)")
    assert netlist.subckt_ports(text) == [port.name for port in tile6t_2x2.SCHEMATIC.ports]
    assert netlist.subckt_ports(text) == ["BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "VDD", "VSS"]
    assert sum(line.startswith("xr") for line in text.splitlines()) == 4


def test_tile6t_2x2_layout_goes_through_the_tiler(tmp_path, monkeypatch):
    drawn = []

    def draw(sizes, name, devices_folder):
        drawn.append((sizes, name))
        return small_cell()

    monkeypatch.setattr(tile6t_2x2.cell6t, "draw", draw)
    path = blocks.write_gds("tile6t_2x2", out=tmp_path / "tile6t_2x2.gds")
    assert drawn == [(tile6t_2x2.cell6t.SCHEMATIC.read("cell6t", None)[0], "cell6t")]
    read = db.Layout()
    read.read(str(path))
    assert [cell.name for cell in read.each_cell()] == ["tile6t_2x2"]


def test_tile6t_2x2_has_no_xschem_views(tmp_path):
    with pytest.raises(QuireError, match="tile6t_2x2 has no xschem views"):
        blocks.write_views("tile6t_2x2", out_dir=tmp_path)


# Edge strips

RAIL = 0.26


def railed_cell(vdd_rail=(1.7, 1.96), vss_rail=(0.04, 0.30), vdd_layer="met2", rail_right=PX):
    """The small cell with met2 rails of VDD and VSS across it, each labelled at its middle."""
    cell = small_cell()
    for shape in list(cell.top.shapes(cell.layer("met2_label")).each()):
        if shape.text.string in ("VDD", "VSS"):
            cell.top.shapes(cell.layer("met2_label")).erase(shape)
    if vdd_rail:
        cell.rect(vdd_layer, 0.0, vdd_rail[0], rail_right, vdd_rail[1])
        cell.label(f"{vdd_layer}_label", "VDD", 0.6, sum(vdd_rail) / 2)
    cell.rect("met2", 0.0, vss_rail[0], PX, vss_rail[1])
    cell.label("met2_label", "VSS", 0.6, sum(vss_rail) / 2)
    return cell


def columns_of(block, layer):
    """Centres x of the boxes on layer that lie outside the array's columns, left and right."""
    return sorted({round((left + right) / 2, 4) for left, bottom, right, top in shapes(block, layer)
                   if right <= 0 or left >= 3 * PX})


def test_strips_stand_clear_of_the_cells_and_join_every_rail():
    plain = array.tile(railed_cell(), 2, 3)
    cells = layout.Box.of(plain.top.bbox())
    tile = array.tile(railed_cell(), 2, 3, strips=True)

    # Both strips keep the implant spacing from the cells' bounding box
    strip_implants = [box for box in shapes(tile, "psdm") + shapes(tile, "nsdm") if box[2] <= 0 or box[0] >= 3 * PX]
    assert len(strip_implants) == 4
    gap = min(min(abs(cells.left * layout.DBU - right), abs(left - cells.right * layout.DBU))
              for left, _, right, _ in strip_implants)
    assert gap >= array.STRIP_GAP - 1e-6

    # The p-tap column is the nearer one on each side, the n-tap in its nwell the farther
    taps = columns_of(tile, "tap")
    assert len(taps) == 4
    wells = columns_of(tile, "nwell")
    assert wells == [taps[0], taps[3]]

    # Rails: VSS at y 0.17 and 3.83 and VDD shared at 1.83 and 2.17, each with a via on its column per side
    vias = sorted((round((left + right) / 2, 4), round((bottom + top) / 2, 4))
                  for left, bottom, right, top in shapes(tile, "via") if right <= 0 or left >= 3 * PX)
    vss = [(x, y) for x, y in vias if x in (taps[1], taps[2])]
    vdd = [(x, y) for x, y in vias if x in (taps[0], taps[3])]
    assert sorted({y for _, y in vss}) == [0.17, 3.83]
    assert sorted({y for _, y in vdd}) == [1.83, 2.17]
    assert len(vss) == 4 and len(vdd) == 4


def test_strips_label_their_columns_with_the_grid_ports():
    found = texts(array.tile(railed_cell(), 2, 2, strips=True))
    assert len(found["VDD"]) == 3 and len(found["VSS"]) == 3


def test_strips_without_a_rail_are_refused():
    with pytest.raises(QuireError, match="no VDD rail on met2 reaches the array's left edge"):
        array.tile(small_cell(), 2, 2, strips=True)


def test_a_rail_short_of_the_right_edge_is_refused():
    with pytest.raises(QuireError, match="no VDD rail on met2 reaches the array's right edge"):
        array.tile(railed_cell(rail_right=PX - 0.2), 1, 1, strips=True)


def test_a_rail_too_thin_for_its_via_is_refused():
    with pytest.raises(QuireError, match="less than a via's"):
        array.tile(railed_cell(vdd_rail=(1.75, 1.95)), 1, 2, strips=True)


def test_a_grid_port_on_met1_is_refused():
    with pytest.raises(QuireError, match="edge strips join only met2 rails"):
        array.tile(railed_cell(vdd_layer="met1"), 1, 2, strips=True)


def test_array8x8_ports_are_grouped_as_signoff_lists_them(tmp_path):
    from quire.blocks import array8x8

    path = blocks.write_netlist("array8x8", out_dir=tmp_path)
    ports = netlist.subckt_ports(path.read_text())
    assert ports == ([f"BL{c}" for c in range(8)] + [f"BLB{c}" for c in range(8)] + [f"WL{r}" for r in range(8)]
                     + ["VDD", "VSS"])
    assert ports == [port.name for port in array8x8.SCHEMATIC.ports]
    configured = (pdk.PACKAGE.parent / "signoff" / "quire.toml").read_text()
    assert f'name = "array8x8"\nports = "{" ".join(ports)}"' in configured
    assert sum(line.startswith("xr") for line in path.read_text().splitlines()) == 64
