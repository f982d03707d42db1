# Draws the layout PNGs of the 6T and 8T pages from build/gds with KLayout
import sys
from pathlib import Path

from quire import plots
from quire.pdk import QuireError

# cell: (folder under doc, picture size)
CELLS = {"cell6t": ("layout_6t", (640, 200)), "tile6t_2x2": ("layout_6t", (640, 300)),
         "cell8t": ("cell8t", (860, 200)), "tile8t_2x2": ("cell8t", (860, 320))}
CHECKOUT = Path(__file__).resolve().parents[2]


def main():
    for cell, (folder, size) in CELLS.items():
        out = CHECKOUT / "doc" / folder / f"{cell}.png"
        out.parent.mkdir(exist_ok=True)
        try:
            print(plots.layout_png(CHECKOUT / "build" / "gds" / f"{cell}.gds", out, size))
        except QuireError as error:
            sys.exit(f"render: {error}")


if __name__ == "__main__":
    main()
