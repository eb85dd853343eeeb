from .cells.build import BuildError, build
from .cells.capacitor_array import cmim_array
from .cells.mirror import mos_mirror
from .cells.multiplier import synapse
from .cells.primitives import hbt_pair, hbt_quad
from .cells.resistor_array import rppd_array
from .cells.rings import guard_ring
from .kit import KitError

__all__ = ["build", "cmim_array", "guard_ring", "hbt_pair", "hbt_quad", "mos_mirror", "rppd_array", "synapse",
           "BuildError", "KitError"]
