import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp
from scipy.optimize import brentq

from ..cells.layout import PITCH_X, PITCH_Y
from ..cells.multiplier import ALLOWED_WIRING, I_BIAS, QUAD_WIRING, ROUTE_ALLOWANCE, SIZING_FILE, Wiring, read_table
from ..cells.pattern import interleaved
from . import corners
from .spectrum import NOISE_POINTS, dynamic_range_db, shot_noise

FIT_FILE = Path(__file__).with_name("mos_fit.toml")
HEADER = "# Written by python -m medrin.analysis.sizing; do not edit.\n"


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    supply: float
    temperature: float

    @property
    def kelvin(self):
        return self.temperature + 273.15


def corner_table():
    """The locked corners, with the typical HBT section at the typical process."""
    table = {}
    for name, corner in corners.locked().items():
        hbt = corner.get("hbt", "typ")
        table[name] = Corner(name, corner["process"], hbt, float(corner["vdd"]), float(corner["temp"]))
    return table


CORNERS = corner_table()
WORST_SPEED = "slow_hot_low"
WORST_HEADROOM = "slow_cold_low"

# NPN13G2 UNIT, NX = 1
# Values from the kit's npn13G2_NX_vbic card with its (Nx*0.25) scaling worked out for one unit.
# Csub is the subcircuit's series substrate capacitor, 2.30e-14 - 1.50e-15*Nx.
NX_SCALE = 0.25
VBIC = {
    "is": 4.81e-17 * NX_SCALE, "nf": 1.018, "xis": 2.30, "ea": 1.056,
    "ibei": 1.9e-19 * NX_SCALE, "nei": 1.066, "xii": 3.30, "eaie": 1.056,
    "iben": 4.00e-16 * NX_SCALE, "nen": 2.00, "xin": 3.30, "eane": 1.12,
    "ver": 5.3, "vef": 189.0, "tnf": 0.00015,
    "cje": 8.418e-15 * NX_SCALE ** 0.975, "pe": 0.92, "me": 0.12, "cbeo": 8.00e-16 * NX_SCALE ** 0.975,
    "cjc": 1.53e-15 * NX_SCALE, "pc": 0.558, "mc": 0.12, "cbco": 2.36e-15 * NX_SCALE,
    "cjep": 3.56e-15 * NX_SCALE, "cjcp": 4.56e-15 * NX_SCALE ** 0.8, "ps": 0.46, "ms": 0.23,
    "fc": 0.80, "tf": 2.08e-13, "csub": 2.30e-14 - 1.50e-15,
}
T_NOMINAL = 300.15

# cornerHBT.lib multipliers
HBT_CORNERS = {
    "typ": {"vbic_cje": 1.0, "vbic_cjc": 1.0, "vbic_cjcp": 1.0, "vbic_is": 1.0, "vbic_ibei": 1.0, "vbic_tf": 1.0},
    "wcs": {"vbic_cje": 1.17, "vbic_cjc": 1.13, "vbic_cjcp": 1.11, "vbic_is": 0.74, "vbic_ibei": 1.33,
            "vbic_tf": 1.11},
    "bcs": {"vbic_cje": 0.83, "vbic_cjc": 0.87, "vbic_cjcp": 0.89, "vbic_is": 1.26, "vbic_ibei": 0.67,
            "vbic_tf": 0.89},
}

# DESIGN RULES
OFFSET_SIGMA_UNIT = 0.10
OFFSET_BUDGET = 0.02
OFFSET_SAMPLE_FACTOR = 1.233
MAXIMUM_ASPECT = 2.0
HEADROOM_MINIMUM = 0.2
BANDWIDTH_TARGET = 30e6
W_CURRENTS = (5e-6, 10e-6, 20e-6)
BASE_CURRENT_ERROR = 0.01
DYNAMIC_RANGE_ROW = 60.0
DYNAMIC_RANGE_MARGIN = 6.0
BASE_EDGE = 0.35
EMITTER_EDGE = 0.3
AREA_STRETCH = 10e3
UNIT_AREA = PITCH_X * PITCH_Y

# The driver is not drawn yet. Its pin sinks are taken as nmos mirror outputs that need 0.2 V.
SINK_SATURATION = 0.2

# ROUGH AREAS, UM2
PMOS_UNIT_AREA = 45.0
BOOSTER_AREA = 300.0
CAPACITOR_MARGIN = 2.0
RESISTOR_SPACE = 1.0
RESISTOR_HEAD_AREA = 10.0

# BIAS SIZES AS DRAWN
BIAS_SIZES = {
    "i_fs": 2e-05, "supply": 3.3, "i_shunt": 1e-05, "i_ref": 1e-05, "n_shunt": 8,
    "mirror": {"ibias_units": 2, "fingers": 2, "w": 4.0, "l": 2.0},
    "reference": {"squares": 185, "segments": 2, "width": 0.5, "diode_units": 2},
    "cascode": {"kind": "regulated", "w": 20.0, "l": 0.45, "ng": 4},
    "booster": {"i_bias": 5e-06, "i_tail": 1e-06, "bias_w": 10.0, "tail_l": 2.0, "tail_fingers": 4, "input_w": 8.0,
                "input_l": 1.0, "load_w": 2.0, "load_l": 1.0, "cc_units": 2, "cc_side": 11.5, "rz_squares": 150,
                "rz_width": 0.5, "rz_segments": 2},
}
KEYS = ("i_fs", "supply", "i_w", "i_x", "i_shunt", "i_ref", "n_unit", "n_w", "n_shunt")
TABLES = {"mirror": ("ibias_units", "fingers", "w", "l"), "reference": ("squares", "segments", "width", "diode_units"),
          "cascode": ("kind", "w", "l", "ng"),
          "booster": ("i_bias", "i_tail", "bias_w", "tail_l", "tail_fingers", "input_w", "input_l", "load_w",
                      "load_l", "cc_units", "cc_side", "rz_squares", "rz_width", "rz_segments")}
CASCODE_KINDS = ("regulated", "plain", "none")


def check_sizing(sizing):
    """Raise ValueError unless the sizing dict holds every key the netlist and this study read."""
    missing = [key for key in KEYS if key not in sizing]
    for table, keys in TABLES.items():
        if not isinstance(sizing.get(table), dict):
            missing.append(table)
            continue
        missing += [f"{table}.{key}" for key in keys if key not in sizing[table]]
    if missing:
        raise ValueError(f"the synapse sizing lacks {', '.join(missing)}")
    if sizing["cascode"]["kind"] not in CASCODE_KINDS:
        raise ValueError(f"cascode kind {sizing['cascode']['kind']!r} is none of {', '.join(CASCODE_KINDS)}")
    return sizing


# NPN13G2 MODEL
def thermal_voltage(kelvin):
    return 8.617333262e-5 * kelvin


def temperature_scaled(value, exponent, energy, ideality, kelvin):
    ratio = kelvin / T_NOMINAL
    return value * (ratio ** exponent * math.exp(-energy * (1 - ratio) / thermal_voltage(kelvin))) ** (1 / ideality)


def depletion_charge(voltage, potential, grading, fc):
    """Depletion charge over the zero-bias capacitance, in volts, as VBIC's q1 term uses it."""
    if voltage < fc * potential:
        return potential / (1 - grading) * (1 - (1 - voltage / potential) ** (1 - grading))
    edge = fc * potential
    at_edge = potential / (1 - grading) * (1 - (1 - fc) ** (1 - grading))
    slope = (1 - fc) ** -grading
    curve = grading / (2 * potential) * (1 - fc) ** (-1 - grading)
    return at_edge + slope * (voltage - edge) + curve * (voltage - edge) ** 2


def junction(zero_bias, voltage, potential, grading, fc=VBIC["fc"]):
    if voltage < fc * potential:
        return zero_bias * (1 - voltage / potential) ** -grading
    return zero_bias * (1 - fc) ** (-1 - grading) * (1 - fc * (1 + grading) + grading * voltage / potential)


def saturation_current(corner):
    scaled = VBIC["is"] * HBT_CORNERS[corner.hbt]["vbic_is"]
    return temperature_scaled(scaled, VBIC["xis"], VBIC["ea"], VBIC["nf"], corner.kelvin)


def forward_ideality(corner):
    return VBIC["nf"] * (1 + VBIC["tnf"] * (corner.kelvin - T_NOMINAL))


def collector_current(vbe, corner, vbc=0.0):
    ut = thermal_voltage(corner.kelvin)
    early = 1 + depletion_charge(vbe, VBIC["pe"], VBIC["me"], VBIC["fc"]) / VBIC["ver"] \
        + depletion_charge(vbc, VBIC["pc"], VBIC["mc"], VBIC["fc"]) / VBIC["vef"]
    return saturation_current(corner) * math.expm1(vbe / (forward_ideality(corner) * ut)) / early


def base_emitter_voltage(current, corner, vbc=0.0):
    """VBE of one npn13G2 unit carrying collector current `current` at the corner's temperature."""
    if current <= 0:
        raise ValueError(f"no VBE for a unit current of {current:g} A")
    ut = thermal_voltage(corner.kelvin)
    guess = forward_ideality(corner) * ut * math.log1p(current / saturation_current(corner))
    return brentq(lambda vbe: collector_current(vbe, corner, vbc) - current, guess - 0.05, guess + 0.2,
                  xtol=1e-9)


def current_gain(current, corner):
    vbe = base_emitter_voltage(current, corner)
    kelvin, ut = corner.kelvin, thermal_voltage(corner.kelvin)
    ideal = temperature_scaled(VBIC["ibei"] * HBT_CORNERS[corner.hbt]["vbic_ibei"], VBIC["xii"], VBIC["eaie"],
                               VBIC["nei"], kelvin)
    recombination = temperature_scaled(VBIC["iben"], VBIC["xin"], VBIC["eane"], VBIC["nen"], kelvin)
    base = ideal * math.expm1(vbe / (VBIC["nei"] * ut)) + recombination * math.expm1(vbe / (VBIC["nen"] * ut))
    return current / base


def unit_capacitances(corner, vbe, vbc, vcs, current=0.0):
    """Base-emitter, base-collector and collector-substrate capacitance of one unit at its bias."""
    factors = HBT_CORNERS[corner.hbt]
    ut = thermal_voltage(corner.kelvin)
    transit = VBIC["tf"] * factors["vbic_tf"] * (corner.kelvin / 300) ** 0.7
    base_emitter = junction(VBIC["cje"] * factors["vbic_cje"], vbe, VBIC["pe"], VBIC["me"]) + VBIC["cbeo"] \
        + transit * current / (forward_ideality(corner) * ut)
    base_collector = (junction(VBIC["cjc"] * factors["vbic_cjc"], vbc, VBIC["pc"], VBIC["mc"])
                      + junction(VBIC["cjep"] * factors["vbic_cjc"], vbc, VBIC["pc"], VBIC["mc"]) + VBIC["cbco"])
    well = junction(VBIC["cjcp"] * factors["vbic_cjcp"], -vcs, VBIC["ps"], VBIC["ms"])
    substrate = well * VBIC["csub"] / (well + VBIC["csub"])
    return {"be": base_emitter, "bc": base_collector, "cs": substrate}


# HV MOS MODEL
@functools.cache
def mos_fit(path=FIT_FILE):
    return read_table(path, "MOS fit")


def mos_parameters(device, process):
    fit = mos_fit()
    try:
        return fit["fit"][process][device]
    except KeyError:
        raise ValueError(f"{FIT_FILE} holds no fit for the {device} device at mos_{process}") from None


def specific_current(parameters, kelvin):
    return math.exp(parameters["log_i_spec"]) * (kelvin / mos_fit()["t_nominal"]) ** parameters["exponent"]


def gate_voltage(device, process, current, vsb, kelvin):
    """VGS of an hv nmos (VSG of an hv pmos) carrying `current`: VT0 with body effect plus the EKV overdrive."""
    p = mos_parameters(device, process)
    ut = thermal_voltage(kelvin)
    phi2 = mos_fit()["phi2"]
    threshold = p["vt0"] + p["tc"] * (kelvin - mos_fit()["t_nominal"]) \
        + p["gamma"] * (math.sqrt(phi2 + max(vsb, 0.0)) - math.sqrt(phi2))
    level = math.sqrt(current / specific_current(p, kelvin))
    return threshold + 2 * p["n"] * ut * math.log(math.expm1(level))


def saturation_voltage(device, process, current, kelvin):
    ut = thermal_voltage(kelvin)
    inversion = current / specific_current(mos_parameters(device, process), kelvin)
    return 2 * ut * math.sqrt(inversion + 0.25) + 3 * ut


def transconductances(device, process, current, vsb, kelvin):
    p = mos_parameters(device, process)
    ut = thermal_voltage(kelvin)
    spec = specific_current(p, kelvin)
    level = math.sqrt(current / spec)
    slope = 2 * p["n"] * ut * math.exp(level) / math.expm1(level) / (2 * math.sqrt(current * spec))
    gm = 1 / slope
    gmb = gm * p["gamma"] / (2 * math.sqrt(mos_fit()["phi2"] + max(vsb, 0.0)))
    return gm, gmb


def mos_capacitances(device, process, temperature):
    try:
        values = mos_fit()["capacitance"][process][f"{temperature:g}"][device]
    except KeyError:
        raise ValueError(f"{FIT_FILE} holds no capacitances for {device} at mos_{process}, "
                         f"{temperature:g} C") from None
    return {"gs": values["cgs"] + values["cgsol"], "gd": values["cgd"] + values["cgdol"], "gb": values["cgb"],
            "sb": values["cjs"], "db": values["cjd"]}


def resistance(name, temperature):
    try:
        return mos_fit()["resistor"][f"{temperature:g}"][name]
    except KeyError:
        raise ValueError(f"{FIT_FILE} holds no {name} resistor at {temperature:g} C") from None


def device_geometry(sizing):
    booster, cascode, mirror = sizing["booster"], sizing["cascode"], sizing["mirror"]
    tail_units = round(booster["i_bias"] / booster["i_tail"])
    tail_w = booster["bias_w"] / tail_units
    return {"cascode": (cascode["w"], cascode["l"], cascode["ng"]),
            "input": (booster["input_w"], booster["input_l"], 1),
            "bias": (booster["bias_w"], booster["tail_l"], tail_units * booster["tail_fingers"]),
            "tail": (tail_w, booster["tail_l"], booster["tail_fingers"]),
            "mirror": (mirror["w"], mirror["l"], mirror["fingers"]),
            "load": (booster["load_w"], booster["load_l"], 1)}


def check_geometry(sizing, process):
    """The fit holds one geometry per device; another size needs a new fit, not a silent rescale."""
    for device, (w, l, ng) in device_geometry(sizing).items():
        p = mos_parameters(device, process)
        if not (math.isclose(p["w"], w) and math.isclose(p["l"], l) and p["ng"] == ng):
            raise ValueError(f"the {device} device is w={w:g}u l={l:g}u ng={ng}, but {FIT_FILE.name} was fitted "
                             f"at w={p['w']:g}u l={p['l']:g}u ng={p['ng']}; rerun python -m medrin.analysis.fit_mos")


def measured_resistance(name, drawn, temperature):
    """The fit's resistor as measured, heads included; another drawing needs a new measurement, not a rescale."""
    try:
        geometry = mos_fit()["resistor"]["geometry"][name]
    except KeyError:
        raise ValueError(f"{FIT_FILE} gives no geometry for the {name} resistor") from None
    measured = (geometry["squares"], geometry["segments"], geometry["width"])
    if not (drawn[0] == measured[0] and drawn[1] == measured[1] and math.isclose(drawn[2], measured[2])):
        raise ValueError(f"the {name} resistor is {drawn[0]} squares in {drawn[1]} segments {drawn[2]:g}u wide, "
                         f"but {FIT_FILE.name} measured {measured[0]} in {measured[1]} at {measured[2]:g}u; "
                         "rerun python -m medrin.analysis.fit_mos")
    return resistance(name, temperature)


def reference_resistance(sizing, temperature):
    reference = sizing["reference"]
    return measured_resistance("reference", (reference["squares"], reference["segments"], reference["width"]),
                               temperature)


def zero_resistance(sizing, temperature):
    booster = sizing["booster"]
    return measured_resistance("zero", (booster["rz_squares"], booster["rz_segments"], booster["rz_width"]),
                               temperature)


# SYMBOLS
T, V_DD, x, w = sp.symbols("T V_DD x w", real=True)
I_X, I_W, I_SHUNT, I_REF, I_TAIL, I_NB, I_UNIT, R_REF = sp.symbols(
    "I_X I_W I_shunt I_ref I_tail I_NB I_unit R_ref", positive=True)
N_U, N_W, N_SHUNT, N_DIODE = sp.symbols("N_u n_w n_shunt n_diode", positive=True)
V_BE = sp.Function("V_BE")
V_GS_CASCODE = sp.Function("V_GS_cascode")
V_GS_INPUT = sp.Function("V_GS_input")
V_GS_BIAS = sp.Function("V_GS_bias")
V_SG_MIRROR = sp.Function("V_SG_mirror")
V_SG_LOAD = sp.Function("V_SG_load")
V_DSAT_CASCODE = sp.Function("V_DSAT_cascode")
V_DSAT_TAIL = sp.Function("V_DSAT_tail")
V_SDSAT_MIRROR = sp.Function("V_SDSAT_mirror")
V_SDSAT_LOAD = sp.Function("V_SDSAT_load")
V_SINK = sp.Symbol("V_sink", positive=True)

NODE_NAMES = ("VB1", "S1", "S2", "XP", "XN", "WP", "WN", "C1", "C2", "REF", "TP", "TN", "DP", "DN", "GP", "GN",
              "NB", "IBIAS", "RD")
NODE = {name: sp.Symbol(name) for name in NODE_NAMES}


# NODE VOLTAGES
def quad_currents():
    """Collector currents of A, B, C and D as the driver's x and w split them. A larger w current pulls WP lower,
    so the devices based on WP (A and D) take the (1 - w) share of their tails, and C1 = A + C carries
    I_X (1 - x w)."""
    return {"A": I_X * (1 + x) * (1 - w) / 2, "B": I_X * (1 + x) * (1 + w) / 2,
            "C": I_X * (1 - x) * (1 + w) / 2, "D": I_X * (1 - x) * (1 - w) / 2}


def node_equations():
    """Each node voltage in terms of other nodes, VBE(I, T), VGS(I, VSB, T) and VSG(I, T).

    TP and TN appear on both sides: the booster input's body effect depends on its own source.
    """
    n = NODE
    quad = quad_currents()
    shunt = V_BE(I_SHUNT / N_SHUNT, T)
    return {
        n["VB1"]: 3 * shunt,
        n["S1"]: 2 * shunt,
        n["S2"]: shunt,
        n["WP"]: n["VB1"] - V_BE(I_W * (1 + w) / N_W, T),
        n["WN"]: n["VB1"] - V_BE(I_W * (1 - w) / N_W, T),
        n["XP"]: n["WP"] - V_BE(quad["A"] / N_U, T),
        n["XN"]: n["WP"] - V_BE(quad["D"] / N_U, T),
        n["RD"]: V_BE(I_REF / N_DIODE, T),
        n["REF"]: n["RD"] + I_REF * R_REF,
        n["C1"]: n["REF"],
        n["C2"]: n["REF"],
        n["TP"]: n["REF"] - V_GS_INPUT(I_TAIL / 2, n["TP"], T),
        n["TN"]: n["REF"] - V_GS_INPUT(I_TAIL / 2, n["TN"], T),
        n["DP"]: V_DD - V_SG_LOAD(I_TAIL / 2, T),
        n["DN"]: V_DD - V_SG_LOAD(I_TAIL / 2, T),
        n["GP"]: n["C1"] + V_GS_CASCODE(quad["A"] + quad["C"], n["C1"], T),
        n["GN"]: n["C2"] + V_GS_CASCODE(quad["B"] + quad["D"], n["C2"], T),
        n["NB"]: V_GS_BIAS(I_NB, 0, T),
        n["IBIAS"]: V_DD - V_SG_MIRROR(I_UNIT, T),
    }


def node_expressions():
    """Node voltages with every other node substituted; only TP and TN keep their own symbol."""
    equations = node_equations()
    resolved = dict(equations)
    for _ in range(len(NODE_NAMES)):
        resolved = {node: expression.subs({other: resolved[other] for other in resolved
                                           if other != node and other in expression.free_symbols})
                    for node, expression in resolved.items()}
    return resolved


def transistor_expressions():
    """VCE and VBC of every npn13G2 device."""
    n = NODE
    devices = {"QS1": ("VB1", "VB1", "S1"), "QS2": ("S1", "S1", "S2"), "QS3": ("S2", "S2", None),
               "QWP": ("VB1", "VB1", "WP"), "QWN": ("VB1", "VB1", "WN"),
               "QA": ("C1", "WP", "XP"), "QB": ("C2", "WN", "XP"), "QC": ("C1", "WN", "XN"),
               "QD": ("C2", "WP", "XN"), "QR": ("RD", "RD", None)}
    table = {}
    for name, (collector, base, emitter) in devices.items():
        emitter_voltage = n[emitter] if emitter else sp.Integer(0)
        table[name] = {"vce": n[collector] - emitter_voltage, "vbc": n[base] - n[collector]}
    return table


def headroom_expressions():
    """Voltage across each current source less its saturation voltage."""
    n = NODE
    return {
        "mirror VB1": V_DD - n["VB1"] - V_SDSAT_MIRROR(I_UNIT, T),
        "mirror REF": V_DD - n["REF"] - V_SDSAT_MIRROR(I_UNIT, T),
        "mirror NB": V_DD - n["NB"] - V_SDSAT_MIRROR(I_UNIT, T),
        "mirror IBIAS": V_DD - n["IBIAS"] - V_SDSAT_MIRROR(I_UNIT, T),
        "booster tail P": n["TP"] - V_DSAT_TAIL(I_TAIL, T),
        "booster tail N": n["TN"] - V_DSAT_TAIL(I_TAIL, T),
        "booster output P": V_DD - n["GP"] - V_SDSAT_LOAD(I_TAIL / 2, T),
        "booster output N": V_DD - n["GN"] - V_SDSAT_LOAD(I_TAIL / 2, T),
        "cascode P": V_DD / 2 - n["C1"] - V_DSAT_CASCODE(I_X, T),
        "cascode N": V_DD / 2 - n["C2"] - V_DSAT_CASCODE(I_X, T),
        "sink XP": n["XP"] - V_SINK,
        "sink XN": n["XN"] - V_SINK,
        "sink WP": n["WP"] - V_SINK,
        "sink WN": n["WN"] - V_SINK,
    }


def window_expressions():
    """The quad collector's edges at x = w = 0: below the cascode's saturation, above base and emitter limits."""
    n = NODE
    upper = V_DD / 2 - V_DSAT_CASCODE(I_X, T)
    lower = sp.Max(n["WP"] - BASE_EDGE, n["XP"] + EMITTER_EDGE)
    return {"upper": upper, "lower": lower, "collector": n["C1"],
            "margin upper": upper - n["C1"], "margin lower": n["C1"] - lower}


# NUMERIC EVALUATION
PARAMETERS = (T, V_DD, x, w, I_X, I_W, I_SHUNT, I_REF, I_TAIL, I_NB, I_UNIT, R_REF, N_U, N_W, N_SHUNT, N_DIODE,
              V_SINK)


def numeric_functions(corner):
    process = corner.process
    return {
        "V_BE": lambda current, kelvin: base_emitter_voltage(current, corner),
        "V_GS_cascode": lambda current, vsb, kelvin: gate_voltage("cascode", process, current, vsb, kelvin),
        "V_GS_input": lambda current, vsb, kelvin: gate_voltage("input", process, current, vsb, kelvin),
        "V_GS_bias": lambda current, vsb, kelvin: gate_voltage("bias", process, current, vsb, kelvin),
        "V_SG_mirror": lambda current, kelvin: gate_voltage("mirror", process, current, 0.0, kelvin),
        "V_SG_load": lambda current, kelvin: gate_voltage("load", process, current, 0.0, kelvin),
        "V_DSAT_cascode": lambda current, kelvin: saturation_voltage("cascode", process, current, kelvin),
        "V_DSAT_tail": lambda current, kelvin: saturation_voltage("tail", process, current, kelvin),
        "V_SDSAT_mirror": lambda current, kelvin: saturation_voltage("mirror", process, current, kelvin),
        "V_SDSAT_load": lambda current, kelvin: saturation_voltage("load", process, current, kelvin),
        "Max": max,
    }


@functools.cache
def compiled(corner_name):
    """The node, transistor, headroom and window expressions as one numeric function per corner."""
    corner = CORNERS[corner_name]
    modules = [numeric_functions(corner), "math"]
    nodes = [NODE[name] for name in NODE_NAMES]
    equations = node_equations()
    arguments = list(PARAMETERS) + nodes
    step = sp.lambdify(arguments, [equations[node] for node in nodes], modules=modules)
    transistors = transistor_expressions()
    derived = {**{f"{name} {key}": expression for name, table in transistors.items()
                  for key, expression in table.items()},
               **{f"headroom {name}": expression for name, expression in headroom_expressions().items()},
               **{f"window {name}": expression for name, expression in window_expressions().items()}}
    report = sp.lambdify(arguments, list(derived.values()), modules=modules)
    return step, report, list(derived)


def parameter_values(sizing, corner, x_value=0.0, w_value=0.0):
    unit = I_BIAS / sizing["mirror"]["ibias_units"]
    return [corner.kelvin, corner.supply, x_value, w_value, sizing["i_x"], sizing["i_w"], sizing["i_shunt"],
            sizing["i_ref"], sizing["booster"]["i_tail"], sizing["booster"]["i_bias"], unit,
            reference_resistance(sizing, corner.temperature), sizing["n_unit"], sizing["n_w"], sizing["n_shunt"],
            sizing["reference"]["diode_units"], SINK_SATURATION]


def operating_point(sizing, corner, x_value=0.0, w_value=0.0):
    """Node voltages, VCE and VBC of each npn13G2, headroom and window figures at one corner."""
    check_sizing(sizing)
    check_geometry(sizing, corner.process)
    if not -1 < x_value < 1 or not -1 < w_value < 1:
        raise ValueError(f"x = {x_value:g} and w = {w_value:g}: every quad device and w-pair side must conduct, "
                         "so -1 < x < 1 and -1 < w < 1")
    step, report, names = compiled(corner.name)
    values = parameter_values(sizing, corner, x_value, w_value)
    nodes = [1.0] * len(NODE_NAMES)
    for _ in range(40):
        updated = step(*values, *nodes)
        change = max(abs(a - b) for a, b in zip(updated, nodes))
        nodes = updated
        if change < 1e-9:
            break
    else:
        raise RuntimeError(f"node voltages at {corner.name} did not settle")
    result = dict(zip(NODE_NAMES, (float(value) for value in nodes)))
    result.update(zip(names, (float(value) for value in report(*values, *nodes))))
    return result


def operating_point_wide(sizing, corner, x_value):
    """The operating point at |x| = 1, where one tail carries no current and its emitter node floats."""
    if abs(x_value) < 1:
        return operating_point(sizing, corner, x_value, 0.0)
    return operating_point(sizing, corner, math.copysign(1 - 1e-9, x_value), 0.0)


# HEADROOM AND WINDOW
def headroom(sizing, corner):
    """Headroom of every current source at x = w = 0, in volts, by name."""
    point = operating_point(sizing, corner)
    return {key.removeprefix("headroom "): value for key, value in point.items() if key.startswith("headroom ")}


def worst_headroom(margins):
    name = min(margins, key=margins.get)
    return name, margins[name]


def window(sizing, corner):
    point = operating_point(sizing, corner)
    return {key.removeprefix("window "): value for key, value in point.items() if key.startswith("window ")}


# OFFSET
def offset_three_sigma(n_unit):
    """3 sigma of (I_X/2)(d_A - d_B + d_C - d_D) as a fraction of full scale 2 I_X."""
    sigma_device = OFFSET_SIGMA_UNIT / math.sqrt(n_unit)
    return 3 * (0.5 / 2) * 2 * sigma_device


def offset_limit():
    return OFFSET_BUDGET / OFFSET_SAMPLE_FACTOR


def offset_passes(n_unit):
    return offset_three_sigma(n_unit) <= offset_limit()


def minimum_units():
    n_unit = 1
    while not offset_passes(n_unit):
        n_unit += 1
    return n_unit


def array_aspect(n_unit):
    rows = interleaved(("A", "B", "C", "D"), n_unit)
    width, height = len(rows[0]) * PITCH_X, len(rows) * PITCH_Y
    return max(width, height) / min(width, height)


def chosen_units():
    """The least even unit count past the offset limit whose ABBA array is within 2:1.

    A long thin quad array spreads each device along a gradient and along unequal emitter leads, which shows
    as systematic offset; 86 units only tile as 2 by 172 or 86 by 4, so the count moves on to 88.
    """
    n_unit = minimum_units() + minimum_units() % 2
    while array_aspect(n_unit) > MAXIMUM_ASPECT:
        n_unit += 2
    return n_unit


def offset_plan(n_unit):
    three_sigma = offset_three_sigma(n_unit)
    return {"n_unit": n_unit, "three_sigma": three_sigma, "planned": three_sigma * OFFSET_SAMPLE_FACTOR,
            "budget": OFFSET_BUDGET, "passes": offset_passes(n_unit)}


# GAIN
def gain(i_x, r_e=0.0, temperature=27.0, beta=math.inf, i_w=None):
    """Output over 2 I_X x w.

    Emitter degeneration R_E divides the gain by (1 + R_E / r_e) with r_e = 2 V_T / I_X. The quad's bases draw
    I_X (1 - w') / beta from WP and I_X (1 + w') / beta from WN, where w' is the split that the quad sees. That
    current adds to the w pair's emitter currents on the side that carries less, so w' = w / (1 + 2 r) with
    r = I_X / (beta I_W), the same at every w: a gain error and no distortion.
    """
    r_small = 2 * thermal_voltage(temperature + 273.15) / i_x
    degeneration = r_small / (r_small + r_e)
    alpha = beta / (beta + 1) if math.isfinite(beta) else 1.0
    ratio = 0.0 if i_w is None or not math.isfinite(beta) else base_current_ratio(i_x, i_w, beta)
    return alpha * degeneration / (1 + 2 * ratio)


def base_current_ratio(i_x, i_w, beta):
    ratio = i_x / (beta * i_w)
    if not 0 <= ratio < 0.5:
        raise ValueError(f"the quad's base current 2 I_X / beta = {2 * i_x / beta:g} A reaches the w pair current")
    return ratio


def quad_beta(sizing, corner):
    return current_gain(sizing["i_x"] / 2 / sizing["n_unit"], corner)


def base_current_error(sizing, corner):
    """The gain lost to the quad's base current at one corner, 1 - 1 / (1 + 2 r)."""
    ratio = base_current_ratio(sizing["i_x"], sizing["i_w"], quad_beta(sizing, corner))
    return 2 * ratio / (1 + 2 * ratio)


# OUTPUT NOISE
def output_noise(i_x, i_w, x_value, w_value, bandwidth=1e6):
    """The rms shot noise of IOUTN - IOUTP from the quad's collectors and the w pair, base and thermal noise left
    out.

    Each tail I_t is held by an ideal sink and splits as (1 +- w) / 2, so its two collectors' shot noise reaches the
    difference as 2 q I_t (1 - w^2), which sums to 2 q 2 I_X (1 - w^2) over both tails. The w devices carry
    I_W (1 +- w) into ideal sinks, so their shot noise is a base voltage of 2 q V_T^2 / (I_W (1 +- w)) each, and the
    quad's slope 2 I_X x (1 - w^2) / (2 V_T) turns it into 2 q 2 I_X^2 x^2 (1 - w^2) / I_W at the output.
    """
    if not (-1 <= x_value <= 1 and -1 <= w_value <= 1):
        raise ValueError(f"x = {x_value:g} and w = {w_value:g} must lie within full scale")
    spread = 1 - w_value ** 2
    quad = 2 * i_x * spread
    w_pair = 2 * i_x ** 2 * x_value ** 2 * spread / i_w
    return shot_noise(quad + w_pair, bandwidth)


def worst_output_noise(i_x, i_w, bandwidth=1e6):
    """The largest hand figure over the noise bench's points, and that point."""
    figures = {point: output_noise(i_x, i_w, *point, bandwidth) for point in NOISE_POINTS}
    point = max(figures, key=figures.get)
    return figures[point], point


# SMALL SIGNAL
S = sp.Symbol("s")
SMALL = dict(zip(("gm_x C_x gm_c gmb_c C_c C_gs C_gf C_g C_cc R_z gm_f gmb_f gm_i gmb_i gm_l C_d C_t").split(),
                 sp.symbols("gm_x C_x gm_c gmb_c C_c C_gs C_gf C_g C_cc R_z gm_f gmb_f gm_i gmb_i gm_l C_d C_t",
                            positive=True)))


@functools.cache
def collector_transfer(kind):
    """Cascode output current over the current the quad draws from the collector node."""
    g = SMALL
    v_c, v_g, v_d, v_t, i_q = sp.symbols("v_c v_g v_d v_t i_q")
    if kind == "none":
        return sp.Integer(1)
    cascode = g["gm_c"] * v_g - (g["gm_c"] + g["gmb_c"]) * v_c
    if kind == "plain":
        collector = i_q + S * (g["C_c"] + g["C_gs"]) * v_c - cascode.subs(v_g, 0)
        solution = sp.solve(collector, v_c, dict=True)[0]
        return sp.simplify(cascode.subs(v_g, 0).subs(solution) / i_q)
    follower = g["gm_f"] * v_c - (g["gm_f"] + g["gmb_f"]) * v_t
    reference = -(g["gm_i"] + g["gmb_i"]) * v_t
    equations = [
        i_q + S * g["C_c"] * v_c + S * g["C_gs"] * (v_c - v_g) + S * g["C_gf"] * (v_c - v_t) - cascode,
        S * g["C_g"] * v_g + S * g["C_gs"] * (v_g - v_c) + v_g / (g["R_z"] + 1 / (S * g["C_cc"])) + follower
        + g["gm_l"] * v_d,
        S * g["C_d"] * v_d + g["gm_l"] * v_d + reference,
        S * g["C_t"] * v_t + S * g["C_gf"] * (v_t - v_c) - reference - follower,
    ]
    solution = sp.solve(equations, [v_c, v_g, v_d, v_t], dict=True)[0]
    return sp.together(cascode.subs(solution) / i_q)


def transfer_function(kind):
    """x input to output current at w = 1, normalised to one at DC: the x node times the collector node."""
    x_node = SMALL["gm_x"] / (SMALL["gm_x"] + S * SMALL["C_x"])
    return x_node * collector_transfer(kind)


@functools.cache
def transfer_numeric(kind):
    symbols = [S] + list(SMALL.values())
    return sp.lambdify(symbols, transfer_function(kind), modules="numpy")


def quad_unit(sizing, corner, point, collector):
    return unit_capacitances(corner, point["WP"] - point["XP"], point["WP"] - collector, collector,
                             sizing["i_x"] / 2 / sizing["n_unit"])


def small_signal(sizing, corner, kind=None, wiring=ALLOWED_WIRING):
    """Transconductances and node capacitances at w = 1, x = 0; junctions at their x = w = 0 bias.

    At w = 1 each tail's current passes whole through the device based on WN, so the tail node is 1/gm of
    I_X against the emitter side of 2 N_u units. The antiphase drive puts twice the tail coupling across it.
    """
    kind = kind or sizing["cascode"]["kind"]
    point = operating_point(sizing, corner)
    process, kelvin, temperature = corner.process, corner.kelvin, corner.temperature
    ut = thermal_voltage(kelvin)
    n_unit = sizing["n_unit"]
    collector = corner.supply / 2 if kind == "none" else point["C1"]

    quad = quad_unit(sizing, corner, point, collector)
    values = {"gm_x": sizing["i_x"] / (forward_ideality(corner) * ut),
              "C_x": 2 * n_unit * (quad["be"] + wiring.tail + wiring.coupling)}
    collector_wiring = 2 * n_unit * (quad["bc"] + quad["cs"] + wiring.collector)

    gm_c, gmb_c = transconductances("cascode", process, sizing["i_x"], collector, kelvin)
    cascode = mos_capacitances("cascode", process, temperature)
    values.update(gm_c=gm_c, gmb_c=gmb_c, C_c=collector_wiring + cascode["sb"], C_gs=cascode["gs"])
    tail = sizing["booster"]["i_tail"]
    gm_f, gmb_f = transconductances("input", process, tail / 2, point["TP"], kelvin)
    gm_l, _ = transconductances("load", process, tail / 2, 0.0, kelvin)
    follower = mos_capacitances("input", process, temperature)
    load = mos_capacitances("load", process, temperature)
    tail_device = mos_capacitances("tail", process, temperature)
    booster = sizing["booster"]
    capacitor = booster["cc_units"] * cmim_capacitance(booster["cc_side"] * 1e-6)
    values.update(
        gm_f=gm_f, gmb_f=gmb_f, gm_i=gm_f, gmb_i=gmb_f, gm_l=gm_l,
        C_gf=follower["gs"], C_cc=capacitor, R_z=zero_resistance(sizing, temperature),
        C_g=cascode["gb"] + cascode["gd"] + load["db"] + load["gd"] + follower["db"] + follower["gd"],
        C_d=2 * (load["gs"] + load["gb"]) + load["db"] + follower["db"] + follower["gd"],
        C_t=tail_device["db"] + 2 * follower["sb"] + follower["gs"])
    if kind == "regulated":
        values["C_c"] += follower["gb"] + follower["gd"]
    return values


def cmim_capacitance(side):
    """cap_cmim of a square plate: 1.5 fF/um2 over the area and 0.04 fF/um along the edge, the kit's values."""
    microns = side * 1e6
    return (1.5e-15 * microns ** 2 + 0.04e-15 * 4 * microns)


def frequency_response(sizing, corner, kind=None, frequencies=None, wiring=ALLOWED_WIRING):
    kind = kind or sizing["cascode"]["kind"]
    values = small_signal(sizing, corner, kind, wiring)
    frequencies = np.logspace(5, 10, 1501) if frequencies is None else frequencies
    function = transfer_numeric(kind)
    arguments = [values[name] for name in SMALL]
    response = function(2j * np.pi * frequencies, *arguments) * np.ones_like(frequencies)
    dc = function(2j * np.pi * 1.0, *arguments)
    return frequencies, response / dc


def bandwidth(sizing, corner, kind=None, wiring=ALLOWED_WIRING):
    """-3 dB frequency from x to output at w = 1, and the peaking in dB."""
    frequencies, response = frequency_response(sizing, corner, kind, wiring=wiring)
    level = 20 * np.log10(np.abs(response))
    below = np.nonzero(level < -3.0103)[0]
    if not len(below):
        raise RuntimeError(f"the response at {corner.name} does not fall 3 dB below 10 GHz")
    n = below[0]
    if n == 0:
        raise RuntimeError(f"the response at {corner.name} is already 3 dB down at {frequencies[0]:g} Hz")
    fraction = (level[n - 1] + 3.0103) / (level[n - 1] - level[n])
    edge = 10 ** (np.log10(frequencies[n - 1]) + fraction * (np.log10(frequencies[n]) - np.log10(frequencies[n - 1])))
    return float(edge), float(max(level.max(), 0.0))


def poles(sizing, corner, wiring=ALLOWED_WIRING):
    """Each node's pole in Hz, and the booster's gain-bandwidth and lead zero."""
    values = small_signal(sizing, corner, "regulated", wiring)
    point = operating_point(sizing, corner)
    two_pi = 2 * math.pi
    result = {
        "tail node": values["gm_x"] / (two_pi * values["C_x"]),
        "collector, plain cascode": (values["gm_c"] + values["gmb_c"]) / (two_pi * (values["C_c"] + values["C_gs"])),
        "collector, boosted": (values["gm_c"] + values["gmb_c"]) * (1 + values["gm_f"] * values["R_z"])
        / (two_pi * (values["C_c"] + values["C_gs"])),
        "booster gain-bandwidth": values["gm_f"] / (two_pi * values["C_cc"]),
        "booster lead zero": 1 / (two_pi * values["R_z"] * values["C_cc"]),
        "booster mirror": values["gm_l"] / (two_pi * values["C_d"]),
    }
    ut = thermal_voltage(corner.kelvin)
    result["w node"] = w_node_pole(sizing, corner, point, wiring)
    shunt_resistance = 3 * forward_ideality(corner) * ut / sizing["i_shunt"]
    pair = unit_capacitances(corner, 0.0, 0.0, point["VB1"])
    mirror = mos_capacitances("mirror", corner.process, corner.temperature)
    units = round((2 * sizing["i_w"] + sizing["i_shunt"]) / (I_BIAS / sizing["mirror"]["ibias_units"]))
    vb1 = units * (mirror["db"] + mirror["gd"]) + (2 * sizing["n_w"] + sizing["n_shunt"]) * pair["cs"]
    result["VB1 node"] = 1 / (two_pi * shunt_resistance * vb1)
    return result


def w_node_pole(sizing, corner, point=None, wiring=ALLOWED_WIRING):
    """The pole of WP at x = w = 0: 1/gm of one w device against its own emitter side and the bases of A and D."""
    point = point or operating_point(sizing, corner)
    n_unit, n_w = sizing["n_unit"], sizing["n_w"]
    quad = quad_unit(sizing, corner, point, point["C1"])
    pair = unit_capacitances(corner, point["VB1"] - point["WP"], 0.0, point["VB1"], sizing["i_w"] / n_w)
    capacitance = n_w * pair["be"] + 2 * n_unit * (quad["be"] + quad["bc"] + wiring.base)
    gm = sizing["i_w"] / (forward_ideality(corner) * thermal_voltage(corner.kelvin))
    return gm / (2 * math.pi * capacitance)


# REMEDY CASES
@dataclass(frozen=True)
class Remedy:
    name: str
    kind: str
    i_w: float
    wiring: Wiring


# A quiet track between the emitter tracks would turn the tail coupling into capacitance to ground. The last
# regulated case takes it at the same size.
REMEDIES = (
    Remedy("plain cascode, allowed wiring", "plain", 0.0, ALLOWED_WIRING),
    Remedy("regulated cascode, allowed wiring, I_W = 5 uA", "regulated", 5e-6, ALLOWED_WIRING),
    Remedy("regulated cascode, allowed wiring, I_W = 10 uA", "regulated", 10e-6, ALLOWED_WIRING),
    Remedy("regulated cascode, allowed wiring, I_W = 20 uA", "regulated", 20e-6, ALLOWED_WIRING),
    Remedy("regulated cascode, no wiring", "regulated", 0.0, Wiring()),
    Remedy("regulated cascode, tail coupling taken to ground", "regulated", 0.0,
           Wiring(collector=ALLOWED_WIRING.collector, tail=ALLOWED_WIRING.tail, base=ALLOWED_WIRING.base)),
    Remedy("no cascode, allowed wiring", "none", 0.0, ALLOWED_WIRING),
)


def remedy_column(corner_name=WORST_SPEED, sizing=None):
    """Analytic bandwidth at slow_hot_low for each of the study's remedy cases, as (case, Hz)."""
    base = sizing or choose()
    table = []
    for remedy in REMEDIES:
        design = with_w_current(base, remedy.i_w) if remedy.i_w else base
        table.append((remedy.name, bandwidth(design, CORNERS[corner_name], remedy.kind, remedy.wiring)[0]))
    return table


def route_allowance(sizing, corner_name=WORST_SPEED, target=BANDWIDTH_TARGET, quad=QUAD_WIRING):
    """The largest route wiring per unit, to ground on each collector and tail net beside the quad's own, that
    keeps the target bandwidth at the corner. Raises when the quad alone misses the target."""
    corner = CORNERS[corner_name]

    def margin(per_unit):
        wiring = Wiring(collector=quad.collector + per_unit, tail=quad.tail + per_unit, coupling=quad.coupling,
                        base=quad.base)
        return bandwidth(sizing, corner, wiring=wiring)[0] - target

    if margin(0.0) < 0:
        raise RuntimeError(f"{corner_name} misses {target / 1e6:g} MHz with the quad's own wiring alone")
    return brentq(margin, 0.0, 50e-15, xtol=1e-19)


# AREA
def array_units(devices, nx, dummies=1):
    rows = interleaved(devices, nx)
    return (len(rows) + 2 * dummies) * (len(rows[0]) + 2 * dummies)


def quad_area_estimate(n_unit):
    """Quad area for any unit count, as a square array inside one dummy ring."""
    side = math.sqrt(4 * n_unit)
    return (side + 2) ** 2 * UNIT_AREA


def resistor_area(squares, width, segments):
    return squares * width * (width + RESISTOR_SPACE) + 2 * segments * RESISTOR_HEAD_AREA


def area(sizing, exact=True):
    """Rough area in um2 of each block and the total; exact=False takes the quad as a square array."""
    n_unit = sizing["n_unit"]
    quad = array_units(("A", "B", "C", "D"), n_unit) * UNIT_AREA if exact and n_unit % 2 == 0 \
        else quad_area_estimate(n_unit)
    pair = array_units(("A", "B"), sizing["n_w"]) * UNIT_AREA if sizing["n_w"] % 2 == 0 \
        else (math.sqrt(2 * sizing["n_w"]) + 2) ** 2 * UNIT_AREA
    shunt = (math.sqrt(3 * sizing["n_shunt"]) + 2) ** 2 * UNIT_AREA
    diode = (math.sqrt(sizing["reference"]["diode_units"]) + 2) ** 2 * UNIT_AREA
    unit = I_BIAS / sizing["mirror"]["ibias_units"]
    mirror_units = sizing["mirror"]["ibias_units"] + round((2 * sizing["i_w"] + sizing["i_shunt"]) / unit) \
        + round(sizing["i_ref"] / unit) + round(sizing["booster"]["i_bias"] / unit)
    booster = sizing["booster"]
    plate = booster["cc_side"] + 2 * CAPACITOR_MARGIN
    plates = 2 * booster["cc_units"]
    reference = sizing["reference"]
    blocks = {
        "quad": quad, "w pair": pair, "shunt": shunt, "reference diode": diode,
        "mirror": mirror_units * PMOS_UNIT_AREA,
        "boosters": 2 * BOOSTER_AREA, "capacitors": plates * plate ** 2,
        "resistors": resistor_area(reference["squares"], reference["width"], reference["segments"])
        + 2 * resistor_area(booster["rz_squares"], booster["rz_width"], booster["rz_segments"]),
    }
    blocks["total"] = sum(blocks.values())
    blocks["stretch"] = AREA_STRETCH
    blocks["stretch met"] = blocks["total"] <= AREA_STRETCH
    return blocks


# DESIGN POINT
def copied(sizing):
    """A copy whose tables can change without touching the original."""
    return {key: (dict(value) if isinstance(value, dict) else value) for key, value in sizing.items()}


def with_w_current(sizing, current):
    """The design at another w-pair current, the pair at the shunt's density of 8 units per 10 uA."""
    design = copied(sizing)
    design["i_w"] = current

    # The quad bases then sit at the shunt's middle node whatever the current. Twice that density would lift them
    # by about 31 mV at -20 C and close the collector window's lower edge where it is tightest.
    design["n_w"] = round(sizing["n_shunt"] * current / sizing["i_shunt"])
    return design


def with_units(sizing, n_unit):
    design = copied(sizing)
    design["n_unit"] = n_unit
    return design


def pair_current_checks(design):
    """What the w-pair current must give: the quad's base current error at the corner of the least current gain,
    and the hand dynamic range at the noise bench's worst point, each with its figure and whether it holds."""
    error = max(base_current_error(design, corner) for corner in CORNERS.values())
    noise, _ = worst_output_noise(design["i_x"], design["i_w"])
    dynamic_range = dynamic_range_db(design["i_fs"], noise)
    return {"base current error": (error, error <= BASE_CURRENT_ERROR),
            "dynamic range, dB": (dynamic_range, dynamic_range >= DYNAMIC_RANGE_ROW + DYNAMIC_RANGE_MARGIN)}


def choose():
    """The design point as medrin/cells/synapse_sizing.toml holds it: the least w-pair current that keeps the quad's
    base current error and the noise in bounds. With x on the tails, the pair node carries only w, so the pair
    current does not enter the x bandwidth."""
    base = copied(BIAS_SIZES)
    base["i_x"] = base["i_fs"] / 2
    base["n_unit"] = chosen_units()
    for current in W_CURRENTS:
        design = with_w_current(base, current)
        if all(holds for _, holds in pair_current_checks(design).values()):
            break
    else:
        raise RuntimeError(f"no w-pair current of {', '.join(f'{c * 1e6:g}' for c in W_CURRENTS)} uA keeps the "
                           "base current error and the dynamic range in bounds")
    ordered = {key: design[key] for key in KEYS}
    ordered.update({table: {key: design[table][key] for key in keys} for table, keys in TABLES.items()})
    return check_sizing(ordered)


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def toml_text(sizing):
    check_sizing(sizing)
    lines = [HEADER.rstrip("\n")]
    lines += [f"{key} = {toml_value(sizing[key])}" for key in KEYS]
    for table, keys in TABLES.items():
        lines += ["", f"[{table}]"] + [f"{key} = {toml_value(sizing[table][key])}" for key in keys]
    return "\n".join(lines) + "\n"


def write(path=SIZING_FILE, sizing=None):
    sizing = sizing or choose()
    Path(path).write_text(toml_text(sizing))
    return sizing


# REPORT
def corner_rows(sizing):
    rows = []
    for corner in CORNERS.values():
        point = operating_point(sizing, corner)
        wide = operating_point_wide(sizing, corner, 1.0)
        edge, peaking = bandwidth(sizing, corner)
        margins = window(sizing, corner)
        worst = worst_headroom(headroom(sizing, corner))
        rows.append((corner.name, point["VB1"], point["WP"], wide["XP"], point["C1"], point["REF"], edge, peaking,
                     margins["margin upper"], margins["margin lower"], worst))
    return rows


def main():
    sizing = write()
    print(f"wrote {SIZING_FILE}: N_u = {sizing['n_unit']}, n_w = {sizing['n_w']}, "
          f"I_W = {sizing['i_w'] * 1e6:g} uA, cascode {sizing['cascode']['kind']}")
    for name, (figure, holds) in pair_current_checks(sizing).items():
        print(f"w pair: {name} {figure:.4g}, {'holds' if holds else 'misses'}")
    print(f"{'corner':15s} {'VB1':>6s} {'WP':>6s} {'XP x=1':>6s} {'C1':>6s} {'REF':>6s} {'BW MHz':>7s} "
          f"{'peak dB':>7s} {'win hi':>6s} {'win lo':>6s}  worst headroom")
    for name, vb1, wp, xp, c1, ref, edge, peaking, upper, lower, (source, margin) in corner_rows(sizing):
        print(f"{name:15s} {vb1:6.3f} {wp:6.3f} {xp:6.3f} {c1:6.3f} {ref:6.3f} {edge / 1e6:7.1f} {peaking:7.2f} "
              f"{upper:6.3f} {lower:6.3f}  {source} {margin:.3f} V")
    plan = offset_plan(sizing["n_unit"])
    print(f"offset: minimum N_u {minimum_units()}, 3 sigma {plan['three_sigma'] * 100:.2f} % FS at "
          f"N_u = {plan['n_unit']}, planned {plan['planned'] * 100:.2f} % against {plan['budget'] * 100:g} %")
    blocks = area(sizing)
    print(f"area: quad {blocks['quad']:.0f} um2, total {blocks['total']:.0f} um2 against "
          f"{blocks['stretch']:.0f} um2, {'met' if blocks['stretch met'] else 'unmet'}")
    for name, edge in remedy_column(sizing=sizing):
        print(f"{WORST_SPEED} {name}: {edge / 1e6:5.1f} MHz")
    for name, pole in poles(sizing, CORNERS[WORST_SPEED]).items():
        print(f"{WORST_SPEED} {name}: {pole / 1e6:7.1f} MHz")
    quad_edge = bandwidth(sizing, CORNERS[WORST_SPEED], wiring=QUAD_WIRING)[0]
    print(f"{WORST_SPEED} with the quad's own wiring only: {quad_edge / 1e6:5.1f} MHz")
    allowance = route_allowance(sizing)
    print(f"route wiring for {BANDWIDTH_TARGET / 1e6:g} MHz at {WORST_SPEED}: at most {allowance * 1e15:.3f} fF a "
          f"unit on each collector and tail net, planned {ROUTE_ALLOWANCE * 1e15:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
