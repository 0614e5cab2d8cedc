from goarom.primitives.draw import Drawn, Sketch, new_layout, subckt
from goarom.primitives.mos import mos
from goarom.primitives.taps import tap_strip
from goarom.primitives.tiler import tile

__all__ = ["Drawn", "Sketch", "mos", "new_layout", "subckt", "tap_strip", "tile"]
