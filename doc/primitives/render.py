# Draws the PNG of each primitive cell on this page from build/gds with KLayout
import sys
from pathlib import Path

from quire import plots
from quire.pdk import QuireError

CELLS = ("prim_abba", "prim_cross", "prim_mirror")
CHECKOUT = Path(__file__).resolve().parents[2]


def main():
    here = Path(__file__).resolve().parent
    for cell in CELLS:
        try:
            print(plots.layout_png(CHECKOUT / "build" / "gds" / f"{cell}.gds", here / f"{cell}.png"))
        except QuireError as error:
            sys.exit(f"render: {error}")


if __name__ == "__main__":
    main()
