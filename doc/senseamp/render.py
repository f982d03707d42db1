# Draws the sense amplifier's layout for doc/senseamp.md from build/gds with KLayout
import sys
from pathlib import Path

from quire import plots
from quire.pdk import QuireError

CHECKOUT = Path(__file__).resolve().parents[2]

if __name__ == "__main__":
    try:
        print(plots.layout_png(CHECKOUT / "build" / "gds" / "senseamp.gds", Path(__file__).resolve().parent / "senseamp.png",
                               (800, 700)))
    except QuireError as error:
        sys.exit(f"render: {error}")
