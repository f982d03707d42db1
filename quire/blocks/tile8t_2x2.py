"""Two rows by two columns of the 8T bit cell, tiled by quire.array."""

from quire import array
from quire.blocks import cell8t

TILE = array.Tile("tile8t_2x2", cell8t, "cell8t", rows=2, cols=2, column_ports=("WBL", "WBLB", "RBL"),
                  row_ports=("WWL", "RWL"))
read, draw, write_netlist, SCHEMATIC = TILE.read, TILE.draw, TILE.write_netlist, TILE.SCHEMATIC
