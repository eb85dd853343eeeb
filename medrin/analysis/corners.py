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


def row_bound(name, bound, limits=LIMITS):
    """A bound, min or max, of a [[spec]] row of the locked specification."""
    table = read_table(limits, "spec rows", CornerError)
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise CornerError(f"{limits} has no single [[spec]] row {name} with a {bound}")
    return rows[0][bound]
