from dataclasses import dataclass, field

from . import pattern as patterns
from .layout import Device

PAIR_DEVICES = (Device("A", "CA", "BA", "EA"), Device("B", "CB", "BB", "EB"))
QUAD_DEVICES = (Device("A", "C1", "B1", "E1"), Device("B", "C2", "B2", "E1"),
                Device("C", "C1", "B2", "E2"), Device("D", "C2", "B1", "E2"))


@dataclass(frozen=True)
class Cell:
    """A primitive as drawn: its devices, the pattern grid of their units and the border of dummies."""
    name: str
    kind: str
    nx: int
    rows: tuple
    dummies: int
    devices: tuple
    groups: tuple = field(hash=False)

    @property
    def ports(self):
        return [net for group in self.groups for net in group.values()] + ["VSS"]

    @property
    def units(self):
        return [(device, n) for device in self.devices for n in range(1, self.nx + 1)]


# A device of more units than this would take minutes to pattern and hundreds of megabytes of GDS.
MAX_UNITS = 4096


def check_size(nx, dummies):
    if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
        raise ValueError(f"nx must be a whole number of units per device, 1 or more, not {nx!r}")
    if nx > MAX_UNITS:
        raise ValueError(f"nx = {nx}: a device may have at most {MAX_UNITS} units")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of dummy rings, 0 or more, not {dummies!r}")


def cell_name(kind, nx, pattern, dummies):
    name = f"{kind}_nx{nx}"
    if dummies != 1:
        name += f"_d{dummies}"
    if pattern != "ABBA":
        name += "_" + pattern.replace("/", "_").replace(".", "x")
    return name


def primitive(kind, devices, nx, pattern, dummies, groups):
    check_size(nx, dummies)
    letters = [device.letter for device in devices]
    rows = patterns.parse(pattern, letters, nx)
    return Cell(cell_name(kind, nx, pattern, dummies), kind, nx, tuple(rows), dummies, devices, groups)


def hbt_pair(nx=2, pattern="ABBA", dummies=1):
    """Two matched npn13G2 devices of nx unit instances each, in common centroid inside dummy units."""
    return primitive("hbt_pair", PAIR_DEVICES, nx, pattern, dummies,
                     ({"collector": "CA", "base": "BA", "emitter": "EA"},
                      {"collector": "CB", "base": "BB", "emitter": "EB"}))


def hbt_quad(nx=2, pattern="ABBA", dummies=1):
    """The cross-coupled npn13G2 quad: A and D share base B1, A and B emitter E1, A and C collector C1."""
    return primitive("hbt_quad", QUAD_DEVICES, nx, pattern, dummies,
                     ({"collector": "C1", "base": "B1", "emitter": "E1"},
                      {"collector": "C2", "base": "B2", "emitter": "E2"}))
