"""Two rows by two columns of the 6T bit cell, tiled by quire.array."""

from quire import array
from quire.blocks import cell6t

TILE = array.Tile("tile6t_2x2", cell6t, "cell6t", rows=2, cols=2, column_ports=("BL", "BLB"), row_ports=("WL",))
read, draw, write_netlist, SCHEMATIC = TILE.read, TILE.draw, TILE.write_netlist, TILE.SCHEMATIC
