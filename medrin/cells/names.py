import re

from .capacitor_array import cmim_array
from .configuration import ConfigurationError, library_cells
from .mirror import mos_mirror
from .multiplier import synapse
from .primitives import hbt_pair, hbt_quad
from .resistor_array import rppd_array
from .rings import KINDS as RING_KINDS
from .rings import guard_ring

KINDS = {"hbt_pair": hbt_pair, "hbt_quad": hbt_quad}
CELL_NAME = re.compile(r"(?P<kind>[a-z_]+?)_nx(?P<nx>\d+)(?:_d(?P<dummies>\d+))?$")
MIRROR_NAME = re.compile(r"(?P<device>hv_[np]mos)_mirror_r(?P<ratio>\d+(?:_\d+)+)_f(?P<fingers>\d+)"
                         r"(?:_w(?P<width>\d+(?:p\d+)?))?(?:_l(?P<length>\d+(?:p\d+)?))?(?:_(?P<pattern>[A-Z]+))?$")
RPPD_NAME = re.compile(r"rppd_array_r(?P<ratio>\d+(?:_\d+)*)_w(?P<width>\d+(?:p\d+)?)_l(?P<length>\d+(?:p\d+)?)"
                       r"(?P<parallel>_parallel)?(?:_d(?P<dummies>\d+))?(?:_(?P<pattern>[A-Z]+))?$")
CMIM_NAME = re.compile(r"cmim_array_r(?P<ratio>\d+(?:_\d+)*)_s(?P<side>\d+(?:p\d+)?)(?:_d(?P<dummies>\d+))?"
                       r"(?:_(?P<pattern>[A-Z]+(?:_[A-Z]+)*))?$")
RING_SUFFIXES = {f"_{tap}": kind for kind, (tap, _) in RING_KINDS.items()}


def mirror_from_name(match):
    sizes = {key: float(match[key].replace("p", ".")) for key in ("width", "length") if match[key]}
    ratio = [int(units) for units in match["ratio"].split("_")]
    return mos_mirror(f"sg13_{match['device']}", ratio, int(match["fingers"]), pattern=match["pattern"], **sizes)


def rppd_from_name(match):
    width, length = (float(match[key].replace("p", ".")) for key in ("width", "length"))
    ratio = [int(count) for count in match["ratio"].split("_")]
    return rppd_array(ratio, width, length, "parallel" if match["parallel"] else "series",
                      int(match["dummies"]) if match["dummies"] else 1, match["pattern"])


def cmim_from_name(match):
    ratio = [int(count) for count in match["ratio"].split("_")]
    pattern = match["pattern"].replace("_", "/") if match["pattern"] else None
    return cmim_array(ratio, float(match["side"].replace("p", ".")), int(match["dummies"]) if match["dummies"] else 1,
                      pattern)


def named(name):
    if name == "synapse":
        return synapse()
    for suffix, kind in RING_SUFFIXES.items():
        if name.endswith(suffix):
            return guard_ring(kind, from_name(name.removesuffix(suffix)))
    if match := MIRROR_NAME.match(name):
        return mirror_from_name(match)
    if match := RPPD_NAME.match(name):
        return rppd_from_name(match)
    if match := CMIM_NAME.match(name):
        return cmim_from_name(match)
    match = CELL_NAME.match(name)
    if not match or match["kind"] not in KINDS:
        raise ValueError(f"cell name {name!r} is not synapse, KIND_nxN or KIND_nxN_dD with KIND one of "
                         f"{', '.join(KINDS)}, hv_pmos_mirror_rA_B_fN or hv_nmos_mirror_rA_B_fN, or "
                         "rppd_array_rA_B_wW_lL, cmim_array_rA_B_sS, each "
                         f"perhaps with {' or '.join(RING_SUFFIXES)} for each guard ring")
    dummies = int(match["dummies"]) if match["dummies"] else 1
    return KINDS[match["kind"]](nx=int(match["nx"]), dummies=dummies)


def from_name(name):
    """The cell a library name stands for, such as hbt_quad_nx16, hbt_pair_nx2_d2, hv_pmos_mirror_r1_1_f4,
    rppd_array_r2_2_w0p5_l37p5, cmim_array_r2_2_s11p5, hbt_quad_nx16_ptap_ntap or synapse."""
    cell = named(name)
    if cell.name != name:
        raise ValueError(f"cell name {name!r} would be built as {cell.name}")
    return cell


def listed_cells(configuration):
    """Every cell of [library] cells, or one error naming each name that is not a cell."""
    cells, faults = [], []
    for name in library_cells(configuration):
        try:
            cells.append(from_name(name))
        except ValueError as error:
            faults.append(f"{name}: {error}")
    if faults:
        raise ConfigurationError(f"{configuration}: [library] cells has names that medrin cannot build:\n  "
                                 + "\n  ".join(faults))
    return cells
