from pathlib import Path

from ..cells.multiplier import read_table

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "synapse.limits.toml"


class CornerError(ValueError):
    pass


def locked(limits=LIMITS):
    """The [[corner]] tables of the locked specification, by name."""
    table = read_table(limits, "corners", CornerError)
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise CornerError(f"{limits} has no [[corner]] entries")
    return found
