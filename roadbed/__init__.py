# ============================================================================
# __init__.py    roadbed: SKY130 analog layout primitives
# ============================================================================

from .array import source_array
from .cell import Cell
from .errors import RoadbedError
from .mirror import mirror
from .mos import mos
from .pair import pair
from .ring import guard_ring
from .via import place_stack, via_stack

__all__ = ["Cell", "RoadbedError", "guard_ring", "mirror", "mos", "pair", "place_stack", "source_array", "via_stack"]
