"""Eight rows by eight columns of the 6T bit cell, tiled by quire.array and closed by tap strips."""

from quire import array
from quire.blocks import cell6t

TILE = array.Tile("array8x8", cell6t, "cell6t", rows=8, cols=8, column_ports=("BL", "BLB"), row_ports=("WL",),
                  strips=True, grouped=True)
read, draw, write_netlist, SCHEMATIC = TILE.read, TILE.draw, TILE.write_netlist, TILE.SCHEMATIC
