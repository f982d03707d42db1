"""Small arrays of one bit cell that prove it tiles, drawn and netlisted by quire.array."""

from pathlib import Path

from quire import array, pdk, schematic, sizing
from quire.pdk import QuireError
from quire.schematic import Port


class Tile:
    """rows x cols copies of a bit cell, with the cell's sizing and its column and row ports."""

    def __init__(self, name, module, cell, rows, cols, column_ports, row_ports):
        self.name, self.module, self.cell = name, module, cell
        self.rows, self.cols = rows, cols
        self.column_ports, self.row_ports = column_ports, row_ports
        self.cell_ports = tuple(port.name for port in module.SCHEMATIC.ports)
        ports = array.array_ports(self.cell_ports, rows, cols, column_ports, row_ports)
        kinds = {port.name: port for port in module.SCHEMATIC.ports}
        self.SCHEMATIC = schematic.Cell(
            read=self.read,
            # The cell's pin kinds and sides, for the ports of the array that stand for them
            ports=tuple(Port(port, kinds[port.rstrip("0123456789")].kind, kinds[port.rstrip("0123456789")].side)
                        for port in ports),
            devices=self._no_views,
            notes=(f"{rows} x {cols} copies of {cell}",),
            title_at=(0, 0),
            ports_at=(0, 0),
        )

    def read(self, cell, design=None):
        """The tile's sizing is its cell's: designs/CELL.toml, a sizing file of the cell, or a table."""
        return sizing.resolve(self.cell, design)

    def draw(self, sizes, name=None, devices_folder=None):
        drawn = self.module.draw(sizes, self.cell, devices_folder)
        return array.tile(drawn, self.rows, self.cols, name or self.name, self.column_ports, self.row_ports)

    def write_netlist(self, cell, design=None, out_dir=None, name=None):
        """Write NAME.spice (default build/netlist/TILE.spice) from quire.array and return its path."""
        _, source = self.read(cell, design)
        name = sizing.check_name(name if name is not None else cell)
        out_dir = Path(out_dir) if out_dir is not None else pdk.BUILD / "netlist"
        return array.write_netlist(out_dir / f"{name}.spice", self.cell, self.cell_ports, self.rows, self.cols,
                                   name, self.column_ports, self.row_ports, source=f"sized by {source}")

    def _no_views(self, sizes):
        raise QuireError(f"{self.name} has no xschem views; quire netlist writes its netlist through quire.array")
