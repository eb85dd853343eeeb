from .cells.build import BuildError, build
from .cells.mirror import mos_mirror
from .cells.multiplier import synapse
from .cells.primitives import hbt_pair, hbt_quad
from .kit import KitError

__all__ = ["build", "hbt_pair", "hbt_quad", "mos_mirror", "synapse", "BuildError", "KitError"]
