# Draws the PNGs of cell6t and tile6t_2x2 on the layout page from build/gds with KLayout
import sys
from pathlib import Path

from quire import plots
from quire.pdk import QuireError

CELLS = {"cell6t": (640, 200), "tile6t_2x2": (640, 300)}
CHECKOUT = Path(__file__).resolve().parents[2]


def main():
    here = Path(__file__).resolve().parent
    for cell, size in CELLS.items():
        try:
            print(plots.layout_png(CHECKOUT / "build" / "gds" / f"{cell}.gds", here / f"{cell}.png", size))
        except QuireError as error:
            sys.exit(f"render: {error}")


if __name__ == "__main__":
    main()
