# Draws the PNG of each primitive cell on this page from build/gds with KLayout
import sys
from pathlib import Path

import klayout.lay as lay

from quire import pdk

CELLS = ("prim_abba", "prim_cross", "prim_mirror")
SIZE = (640, 400)


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk.tech_dir() / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *SIZE)


def main():
    here = Path(__file__).resolve().parent
    for cell in CELLS:
        gds = pdk.ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"render: no {gds}; run make gds first")
        render(gds, here / f"{cell}.png")
        print(here / f"{cell}.png")


if __name__ == "__main__":
    main()
