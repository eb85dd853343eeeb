import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "synapse.limits.toml"


class CornerError(ValueError):
    pass


def locked(limits=LIMITS):
    """The [[corner]] tables of the locked specification, by name."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"cannot read the corners of {limits}: {error}") from None
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise CornerError(f"{limits} has no [[corner]] entries")
    return found
