from .build import BuildError, build
from .kit import KitError
from .primitives import hbt_pair, hbt_quad
from .multiplier import synapse

__all__ = ["build", "hbt_pair", "hbt_quad", "synapse", "BuildError", "KitError"]
