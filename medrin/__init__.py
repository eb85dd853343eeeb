from .cells.build import BuildError, build
from .cells.multiplier import synapse
from .cells.primitives import hbt_pair, hbt_quad
from .kit import KitError

__all__ = ["build", "hbt_pair", "hbt_quad", "synapse", "BuildError", "KitError"]
