# Draws the three recorded attempts at the compact 6T cell into build/attempts, for the floor study in doc/layout_6t.md
import sys

from quire import blocks, pdk
from quire.pdk import QuireError

FIRST = {"pd": {"w": 0.84, "l": 0.15}, "pg": {"w": 0.42, "l": 0.15}, "pu": {"w": 0.42, "l": 0.15}}
OUT = pdk.BUILD / "attempts"


def inside(block):
    """Attempt 2: the same drawing with its boundary moved out to the bounding box, so that nothing is shared."""
    boundary = block.layer("boundary")
    block.top.shapes(boundary).clear()
    box = block.top.bbox()
    block.top.shapes(boundary).insert(box)
    return block


def main():
    cell = blocks.block("cell6t")
    try:
        for name, sizes, change in (("attempt1", FIRST, None), ("attempt2", FIRST, inside),
                                    ("attempt3", cell.SCHEMATIC.read("cell6t", None)[0], None)):
            drawn = cell.draw(sizes, "cell6t", OUT / "devices")
            if change:
                change(drawn)
            print(drawn.write(OUT / name / "cell6t.gds"))
    except QuireError as error:
        sys.exit(f"attempts: {error}")


if __name__ == "__main__":
    main()
