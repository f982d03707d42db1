"""SKY130 SRAM bit cells and sense amplifier, measured by the static-noise-margin method."""

__version__ = "0.1.0"

from quire.sizing import cell

__all__ = ["cell"]
