import math
import numbers
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import views
from .capacitor_array import cmim_array
from .layout import UNIT_PARAMETERS
from .netlist import unit_line
from .mirror import mos_mirror
from .primitives import hbt_pair, hbt_quad
from .resistor_array import rppd_array

SIZING_FILE = Path(__file__).with_name("synapse_sizing.toml")
PORTS = ("VDD", "VSS", "XP", "XN", "WP", "WN", "IBIAS", "IOUTP", "IOUTN")
I_BIAS = 10e-6

# Each quad device as its collector, base and tail. x drives the tails and w the bases, so that at a fixed w a VBE
# mismatch anywhere gives a gain error and an offset but no harmonic of x.
QUAD = (("A", "C1", "WP", "XP"), ("B", "C2", "WN", "XP"), ("C", "C1", "WN", "XN"), ("D", "C2", "WP", "XN"))


@dataclass(frozen=True)
class Synapse:
    """The four-quadrant translinear synapse, as the sizing study chose it."""
    name: str
    kind: str
    i_fs: float
    supply: float
    sizing: dict

    @property
    def ports(self):
        return list(PORTS)

    def __getitem__(self, key):
        return self.sizing[key]


def read_table(path, what, error=ValueError):
    """A TOML file, or the given error naming it and what it should have held."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as fault:
        raise error(f"{path}: cannot read the {what}: {fault.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as fault:
        raise error(f"{path}: not TOML, so no {what}: {fault}") from None


def read_sizing(path=SIZING_FILE):
    return read_table(path, "synapse sizing")


# SIZING TABLE
# The netlist reads these keys, by table. Counts are whole numbers of units or fingers, values positive
# numbers. The booster table is read only for the regulated cascode.
SIZING_COUNTS = {"": ("n_unit", "n_w", "n_shunt"), "mirror": ("ibias_units", "fingers"),
                 "reference": ("segments", "diode_units"), "cascode": ("ng",),
                 "booster": ("tail_fingers", "cc_units", "rz_segments")}
SIZING_VALUES = {"": ("i_fs", "supply", "i_w", "i_x", "i_shunt", "i_ref"), "mirror": ("w", "l"),
                 "reference": ("squares", "width"), "cascode": ("w", "l"),
                 "booster": ("i_bias", "i_tail", "bias_w", "tail_l", "input_w", "input_l", "load_w", "load_l",
                             "cc_side", "rz_squares", "rz_width")}
CASCODE_KINDS = ("none", "plain", "regulated")


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def sizing_value(table, source, section, key):
    """table[section][key], or ValueError naming the source and the key."""
    name = f"{section}.{key}" if section else key
    holder = table.get(section) if section else table
    if not isinstance(holder, dict):
        raise ValueError(f"{source}: no [{section}] table, so no {name}")
    if key not in holder:
        raise ValueError(f"{source}: no {name}")
    return name, holder[key]


def check_sizing(table, source):
    """Raise ValueError, naming the source and the key, unless table holds every key the netlist reads."""
    kind = sizing_value(table, source, "cascode", "kind")[1]
    if kind not in CASCODE_KINDS:
        raise ValueError(f"{source}: cascode.kind must be one of {', '.join(CASCODE_KINDS)}, not {kind!r}")
    sections = [section for section in SIZING_VALUES if section != "booster" or kind == "regulated"]
    for section in sections:
        for key in SIZING_VALUES[section]:
            name, value = sizing_value(table, source, section, key)
            if not is_number(value) or value <= 0:
                raise ValueError(f"{source}: {name} must be a positive number, not {value!r}")
    for section, keys in SIZING_COUNTS.items():
        if section == "booster" and kind != "regulated":
            continue
        for key in keys:
            name, value = sizing_value(table, source, section, key)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{source}: {name} must be a whole number of units, 1 or more, not {value!r}")
    if not is_number(table.get("r_e", 0)) or table.get("r_e", 0) < 0:
        raise ValueError(f"{source}: r_e must be a resistance of 0 ohm or more, not {table['r_e']!r}")

    # Each mirror branch is a whole number of bias units.
    unit = I_BIAS / table["mirror"]["ibias_units"]
    branches = {"2 i_w + i_shunt": 2 * table["i_w"] + table["i_shunt"], "i_ref": table["i_ref"]}
    if kind == "regulated":
        branches["booster.i_bias"] = table["booster"]["i_bias"]
    for name, current in branches.items():
        if not whole_units(current, unit):
            raise ValueError(f"{source}: {name} = {current:g} A is not a whole number of mirror units of "
                             f"{unit:g} A")

    # The booster tails are one unit each of the nmos mirror, whose diode takes the booster bias.
    if kind == "regulated" and not whole_units(table["booster"]["i_bias"], table["booster"]["i_tail"]):
        raise ValueError(f"{source}: booster.i_bias = {table['booster']['i_bias']:g} A is not a whole number of "
                         f"booster tails of {table['booster']['i_tail']:g} A")


def whole_units(current, unit):
    return current / unit >= 0.5 and math.isclose(current / unit, round(current / unit), rel_tol=1e-6)


def synapse(i_fs=20e-6, supply=3.3, sizing=None):
    """The synapse cell at full-scale current i_fs and nominal supply, with the sizing study's devices. sizing
    may be a table or a TOML file in place of medrin/cells/synapse_sizing.toml."""
    for name, value in (("i_fs", i_fs), ("supply", supply)):
        if not is_number(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if sizing is None or isinstance(sizing, (str, os.PathLike)):
        source = Path(sizing or SIZING_FILE)
        table = read_sizing(source)
    else:
        source, table = "the sizing table given", dict(sizing)
    check_sizing(table, source)
    for key, value in (("i_fs", i_fs), ("supply", supply)):
        if not math.isclose(table[key], value, rel_tol=1e-9):
            raise ValueError(f"the synapse is sized for {key} = {table[key]}, not {value}; "
                             "run the sizing study for another point")
    return Synapse("synapse", "synapse", i_fs, supply, table)


# PRIMITIVES
class Part(NamedTuple):
    """One primitive of the synapse: its instance name, the cell its generator draws, and the synapse net on each
    of the cell's ports."""
    instance: str
    cell: object
    nets: tuple


def bias_mirror(cell):
    """The hv pmos mirror from IBIAS into VB1, the collector reference and, with boosters, the booster bias."""
    s = cell.sizing
    mirror = s["mirror"]
    unit = I_BIAS / mirror["ibias_units"]
    kind = s["cascode"]["kind"]
    branches = [(mirror["ibias_units"], "IBIAS"), (round((2 * s["i_w"] + s["i_shunt"]) / unit), "VB1"),
                (round(s["i_ref"] / unit), "VCG" if kind == "plain" else "REF")]
    if kind == "regulated":
        branches.append((round(s["booster"]["i_bias"] / unit), "NB"))
    drawn = mos_mirror("sg13_hv_pmos", [units for units, _ in branches], mirror["fingers"], mirror["w"],
                       mirror["l"])
    return Part("XBIAS", drawn, tuple(net for _, net in branches) + ("VDD",))


def tail_mirror(cell):
    """The hv nmos mirror from the booster bias into the two booster tails, one unit each."""
    booster = cell["booster"]
    units = round(booster["i_bias"] / booster["i_tail"])
    width = round(booster["bias_w"] / units, 6)
    drawn = mos_mirror("sg13_hv_nmos", (units, 1, 1), booster["tail_fingers"], width, booster["tail_l"])
    return Part("XTAILS", drawn, ("NB", "TP", "TN", "VSS"))


def segment_length(squares, width, segments):
    return round(squares * width / segments, 6)


def parts(cell):
    """Every primitive that the synapse places, in netlist order."""
    s = cell.sizing
    reference = s["reference"]
    found = [bias_mirror(cell),
             Part("XQUAD", hbt_quad(nx=s["n_unit"]), ("C1", "WP", "XP", "C2", "WN", "XN", "VSS")),
             Part("XWPAIR", hbt_pair(nx=s["n_w"]), ("VB1", "VB1", "WP", "VB1", "VB1", "WN", "VSS"))]
    length = segment_length(reference["squares"], reference["width"], reference["segments"])
    found.append(Part("XRREF", rppd_array((reference["segments"],), reference["width"], length), ("REF", "RD", "VSS")))
    if s["cascode"]["kind"] == "regulated":
        booster = s["booster"]
        segments = booster["rz_segments"]
        length = segment_length(booster["rz_squares"], booster["rz_width"], segments)
        found += [tail_mirror(cell),
                  Part("XRZ", rppd_array((segments, segments), booster["rz_width"], length),
                       ("ZP", "VSS", "ZN", "VSS", "VSS")),
                  Part("XCC", cmim_array((booster["cc_units"], booster["cc_units"]), booster["cc_side"]),
                       ("GP", "ZP", "GN", "ZN", "VSS"))]
    return found


def degenerated(part, resistance):
    """A quad or pair with its own resistor in each device's emitter, as unit lines in the order of its subcircuit,
    so that each unit draws the same mismatch sample as in the primitive. No primitive draws it."""
    nets = dict(zip(part.cell.ports, part.nets))
    lines = []
    for device in part.cell.devices:
        emitter = f"{nets[device.emitter]}E{device.letter}"
        lines.append(f"RD{part.instance}{device.letter} {emitter} {nets[device.emitter]} {resistance:g}")
        nodes = (nets[device.collector], nets[device.base], emitter)
        lines += [f"{part.instance}_{unit_line(device, number, nodes)[1:]}" for number in range(1, part.cell.nx + 1)]
    return lines


def definitions(found):
    """The subcircuit of each primitive, as its own generator writes it, once for each cell."""
    written = {}
    for part in found:
        written.setdefault(part.cell.name, views.schematic(part.cell))
    return list(written.values())


# GLUE DEVICES
def npn_units(prefix, collector, base, emitter, count):
    parameters = " ".join(f"{key}={value}" for key, value in UNIT_PARAMETERS.items())
    return [f"X{prefix}{n} {collector} {base} {emitter} VSS npn13G2 {parameters}" for n in range(1, count + 1)]


def mos(name, drain, gate, source, body, device, width, length, fingers=1):
    line = f"X{name} {drain} {gate} {source} {body} {device} w={width:g}u l={length:g}u"
    return line + (f" ng={fingers}" if fingers != 1 else "")


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance in farads per quad unit, for the sizing study only. A quad of N_u units a device has
    2 N_u units on each collector, tail and base net. tail includes coupling, the part that runs from XP to XN."""
    collector: float = 0.0
    tail: float = 0.0
    coupling: float = 0.0
    base: float = 0.0

    def __post_init__(self):
        values = (self.collector, self.tail, self.coupling, self.base)
        if any(not math.isfinite(value) or value < 0 for value in values) or self.coupling > self.tail:
            raise ValueError(f"wiring must be finite, not negative, with the coupling inside the tail: {self}")

    def __bool__(self):
        return any((self.collector, self.tail, self.coupling, self.base))


# Wiring per quad unit as signoff extracted it on hbt_quad_nx88: 401.75 fF on each collector net and 538.96 fF
# on each tail net, 117.85 fF of which couples E1 to E2, over 2 N_u = 176 units.
QUAD_WIRING = Wiring(collector=401.75e-15 / 176, tail=538.96e-15 / 176, coupling=117.85e-15 / 176)

# The synapse's routes from the quad ports to the cascodes and the tail drivers may add this much to ground on
# each collector and tail net, per quad unit. The sizing study plans its bandwidth at this allowance.
ROUTE_ALLOWANCE = 0.4e-15
ALLOWED_WIRING = Wiring(collector=QUAD_WIRING.collector + ROUTE_ALLOWANCE, tail=QUAD_WIRING.tail + ROUTE_ALLOWANCE,
                        coupling=QUAD_WIRING.coupling)


def wiring_capacitors(wiring, units):
    lines = [f"CWIRE{net} {net} VSS {wiring.collector * units:.6g}" for net in ("C1", "C2") if wiring.collector]
    if wiring.tail > wiring.coupling:
        lines += [f"CWIRE{net} {net} VSS {(wiring.tail - wiring.coupling) * units:.6g}" for net in ("XP", "XN")]
    if wiring.coupling:
        lines.append(f"CWIRETAILS XP XN {wiring.coupling * units:.6g}")
    lines += [f"CWIRE{net} {net} VSS {wiring.base * units:.6g}" for net in ("WP", "WN") if wiring.base]
    return lines


def netlist(cell, wiring=Wiring()):
    """The schematic of the synapse: each primitive by its generator's subcircuit, and the devices that no
    primitive draws as lines of their own, one instance for every npn13G2 unit. A Wiring adds capacitors for the
    sizing study only; the signed-off netlist has none."""
    s = cell.sizing
    booster, cascode = s["booster"], s["cascode"]
    kind = cascode["kind"]
    found = parts(cell)

    # A study case only: each quad device and w-pair side gets its own emitter resistor, the pair's scaled to the
    # same current-resistance product.
    degeneration = s.get("r_e", 0)
    resistances = {"XQUAD": degeneration, "XWPAIR": degeneration * s["i_x"] / 2 / s["i_w"]} if degeneration else {}
    lines = [f"* synapse: i_fs = {cell.i_fs * 1e6:g} uA at {cell.supply:g} V, written by medrin.cells.multiplier "
             "from medrin/cells/synapse_sizing.toml and the primitives' generators", ""]
    lines += definitions([part for part in found if part.instance not in resistances])
    lines.append(f".subckt synapse {' '.join(PORTS)}")

    # PRIMITIVES
    for part in found:
        if part.instance in resistances:
            lines += degenerated(part, resistances[part.instance])
        else:
            lines.append(f"{part.instance} {' '.join(part.nets)} {part.cell.name}")

    # VB1 SHUNT
    lines += npn_units("QS1_", "VB1", "VB1", "S1", s["n_shunt"])
    lines += npn_units("QS2_", "S1", "S1", "S2", s["n_shunt"])
    lines += npn_units("QS3_", "S2", "S2", "VSS", s["n_shunt"])

    # COLLECTOR REFERENCE
    if kind == "plain":
        # The replica runs at the cascodes' current density, so their sources settle at the reference drop.
        replica_w = cascode["w"] * s["i_ref"] / s["i_x"]
        lines.append(mos("MR", "VCG", "VCG", "REF", "VSS", "sg13_hv_nmos", replica_w, cascode["l"], cascode["ng"]))
    # A diode under the resistor makes REF fall about 1 mV/K, which follows the collector window: its lower
    # edge sits highest when cold and the cascodes' VDS(sat) grows when hot.
    lines += npn_units("QR", "RD", "RD", "VSS", s["reference"]["diode_units"])

    # BOOSTERS
    gates = {"P": "VCG", "N": "VCG"}
    if kind == "regulated":
        for side, collector in (("P", "C1"), ("N", "C2")):
            lines += [
                mos(f"MI{side}", f"D{side}", "REF", f"T{side}", "VSS", "sg13_hv_nmos", booster["input_w"],
                    booster["input_l"]),
                mos(f"MF{side}", f"G{side}", collector, f"T{side}", "VSS", "sg13_hv_nmos", booster["input_w"],
                    booster["input_l"]),
                mos(f"ML{side}", f"D{side}", f"D{side}", "VDD", "VDD", "sg13_hv_pmos", booster["load_w"],
                    booster["load_l"]),
                mos(f"MO{side}", f"G{side}", f"D{side}", "VDD", "VDD", "sg13_hv_pmos", booster["load_w"],
                    booster["load_l"]),
            ]
            gates[side] = f"G{side}"

    # CASCODES
    for side, collector, output in (("P", "C1", "IOUTP"), ("N", "C2", "IOUTN")):
        if kind == "none":
            lines.append(f"V{side}OUT {output} {collector} 0")
        else:
            lines.append(mos(f"MC{side}", output, gates[side], collector, "VSS", "sg13_hv_nmos", cascode["w"],
                             cascode["l"], cascode["ng"]))

    lines += wiring_capacitors(wiring, 2 * s["n_unit"])
    lines += [".ends synapse", ""]
    return "\n".join(lines)
