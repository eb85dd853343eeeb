from .build import BuildError, build
from .kit import KitError
from .primitives import hbt_pair, hbt_quad

__all__ = ["build", "hbt_pair", "hbt_quad", "BuildError", "KitError"]
