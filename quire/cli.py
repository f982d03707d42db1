"""The quire command."""

import argparse
import sys

from quire import sizing
from quire.pdk import QuireError


class Parser(argparse.ArgumentParser):
    """Usage errors as one line, like every other error of the command."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def add_temperature(parser):
    from quire import spice

    low, high = spice.TEMPERATURES
    parser.add_argument("--temp", type=float, default=27.0, metavar="C",
                        help=f"temperature in C, {low:g} to {high:g} (default 27, the specification's)")


def build_parser():
    parser = Parser(prog="quire", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    gds = commands.add_parser("gds", help="draw the layout of a block into build/gds")
    gds.add_argument("cells", nargs="+")

    netlist = commands.add_parser("netlist", help="write the xschem views of a block and netlist them into build/netlist")
    netlist.add_argument("cells", nargs="+")

    cell = commands.add_parser("cell", help="write the schematic, symbol, netlist and layout of one sizing into a folder")
    cell.add_argument("kind", help="the cell kind: " + ", ".join(sizing.KINDS))
    for role in sizing.ROLES + sizing.READ_ROLES:
        for dimension, word in (("w", "width"), ("l", "length")):
            owner = " of the 8T read port" if role in sizing.READ_ROLES else ""
            cell.add_argument(f"--{role}-{dimension}", type=float, metavar="UM",
                              help=f"{role.upper()} {word}{owner} (default: the signed-off sizing's)")
    cell.add_argument("--name", help="the cell's name (default: cell6t for 6t, cell8t for 8t)")
    cell.add_argument("--out", metavar="DIR", help="the folder to write into (default: build/cells)")

    views = commands.add_parser("views", help="write the xschem symbol and LEF abstract of each block, and the "
                                               "array's Verilog model, into build/views")
    views.add_argument("cells", nargs="*", help="blocks (default: every signed-off block)")

    commands.add_parser("benches", help="netlist the sense-amp testbenches and write the array's pattern deck into build/benches")

    bench = commands.add_parser("bench", help="a signoff command bench, run from signoff")
    bench.add_argument("name", choices=["snm6t", "snm8t", "noise6t", "array8x8"])

    snm = commands.add_parser(
        "snm", help="hold, read and write margins of a bit cell at a set of corners",
        description="Hold, read and write margins of a 6T or 8T bit cell at a set of corners. With --netlist "
                    "PATH the cell may be any cell drawn with the kit's MOS devices. The .subckt named CELL is "
                    "measured, or the file's only .subckt whatever its name, and its roles and storage nodes are "
                    "found by connection. A cell other than cell6t and cell8t counts as an 8T when it has a read "
                    "port and as a 6T otherwise.")
    snm.add_argument("cell", help="cell6t or cell8t, or with --netlist PATH the .subckt to measure")
    snm.add_argument("--mode", default="hold,read,write")
    snm.add_argument("--corners", default="tt,ss,ff,sf,fs")
    snm.add_argument("--vdd", default="1.62,1.8")
    snm.add_argument("--netlist", default="extracted", metavar="extracted|schematic|PATH",
                     help="build/extracted/CELL.spice, build/netlist/CELL.spice, or a netlist file")
    snm.add_argument("--port", metavar="WL",
                     help="the word line under test of a cell with two, the other held low "
                          "(default: the first word line in port order)")
    add_temperature(snm)
    snm.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: half the cores)")
    snm.add_argument("--csv", help="also write the table to this CSV file")
    snm.add_argument("--plot", metavar="DIR", help="write a butterfly PNG per corner and mode into DIR")
    snm.add_argument("--balance", action="store_true",
                     help="only the storage-node capacitance C(q), C(qb) of the netlist at tt 1.8 V, "
                          "which follows the corner table of the extracted netlist anyway")

    mc = commands.add_parser("mc", help="SNM spread of a bit cell, or offset spread of the sense amplifier, under the kit's mismatch")
    mc.add_argument("cell", help="cell6t or senseamp")
    mc.add_argument("--mode", help="read or hold, for a bit cell only (default: read)")
    mc.add_argument("--runs", type=int, help="samples (default: the specification's sample count for the cell)")
    mc.add_argument("--seed", type=int, default=0, help="fixes every sample's ngspice seed; 0 draws the samples of signoff's Monte Carlo rows")
    mc.add_argument("--corner", default="tt_1v62", help="a corner of the specification")
    mc.add_argument("--netlist", default="extracted", metavar="extracted|schematic|PATH",
                    help="build/extracted/CELL.spice, build/netlist/CELL.spice, or a netlist file")
    add_temperature(mc)
    mc.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: half the cores)")
    mc.add_argument("--cbl", metavar="CAP",
                    help="the sense amplifier's bitline load, such as 5f or 160f (default: the saoffset deck's own)")
    mc.add_argument("--plot", metavar="FILE.png", help="also draw the histogram into this PNG file")
    mc.add_argument("--csv", help="also write one row per sample to this CSV file")

    pattern = commands.add_parser(
        "array", help="build an array of a bit cell and run a write-and-read pattern on it",
        description="Tiles the bit cell into an array with tap strips, puts one senseamp, a precharge pfet pair and "
                    "a write-driver nfet pair on each column, and runs the pattern: each cycle writes a row and "
                    "reads it back. Every cell starts on the complement of the first bit written to it.")
    pattern.add_argument("cell", help="the bit cell, cell6t")
    pattern.add_argument("--rows", type=int, default=8, help="1 to 16 (default 8)")
    pattern.add_argument("--cols", type=int, default=8, help="1 to 16 (default 8)")
    pattern.add_argument("--pattern", default="checker",
                         help="checker, inverse_checker, solid0, solid1, row_stripe or column_stripe")
    pattern.add_argument("--cycles", type=int, default=16,
                         help="the most write-and-read cycles to run; a pattern has two per row (default 16)")
    pattern.add_argument("--corner", default="tt_1v80", help="a corner of the specification (default tt_1v80)")
    pattern.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"],
                         help="signoff's extracted array and senseamp (8 x 8 and 2 x 2), or the schematics of any size")
    add_temperature(pattern)
    pattern.add_argument("--csv", help="also write the table to this CSV file")

    read = commands.add_parser("read-current", help="the 8T read current from single-device sweeps of its read port")
    read.add_argument("--corners", help="processes or corner names (default: tt,ss,ff,sf,fs)")
    read.add_argument("--vdd", help="supplies in V for each process (default: 1.62,1.8)")
    read.add_argument("--corner", help="one corner of the specification, in place of --corners and --vdd")
    read.add_argument("--sizing", metavar="TOML", help="a file with [driver] and [access] tables (default: designs/cell8t.toml)")

    structure = commands.add_parser("check-structure",
                                    help="confirm from a block's GDS the guard rings and dummies that its sizing file declares")
    structure.add_argument("cells", nargs="*",
                           help="blocks or sizing files (default: every designs file with a ring or row)")
    structure.add_argument("--gds", metavar="PATH", help="the layout of the one block named (default: build/gds/CELL.gds)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "gds":
            from quire import blocks
            for cell in args.cells:
                print(blocks.write_gds(cell))
        elif args.command == "netlist":
            from quire import blocks
            for cell in args.cells:
                print(blocks.write_netlist(cell))
        elif args.command == "views":
            from quire import views
            for path in views.write(args.cells):
                print(path)
        elif args.command == "benches":
            from quire import senseamp
            for path in senseamp.netlist_benches():
                print(path)
            from quire import arraybench
            print(arraybench.signoff_deck())
        elif args.command == "bench" and args.name == "array8x8":
            from quire import arraybench
            return arraybench.post()
        elif args.command == "bench" and args.name == "noise6t":
            from quire import noise
            return noise.run()
        elif args.command == "cell":
            sizes = {f"{role}_{dimension}": getattr(args, f"{role}_{dimension}")
                     for role in sizing.ROLES + sizing.READ_ROLES for dimension in sizing.DIMENSIONS}
            import quire
            for path in quire.cell(args.kind, args.out, args.name, **sizes):
                print(path)
        elif args.command == "bench":
            from quire import bench
            return bench.run(args.name)
        elif args.command == "snm":
            from quire import bench
            return bench.snm_command(args)
        elif args.command == "mc":
            from quire import mc
            return mc.mc_command(args)
        elif args.command == "array":
            from quire import arraybench
            return arraybench.command(args)
        elif args.command == "read-current":
            from quire import readcurrent
            return readcurrent.command(args)
        elif args.command == "check-structure":
            from quire import structure
            return structure.command(args)
    except QuireError as error:
        print(f"quire: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
