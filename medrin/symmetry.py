import math
import os
import re
import shutil
import statistics
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import kit, layout

# SHEET AND VIA RESISTANCE, OHM
# Typical values of the kit's Magic extraction rules, since that extraction gives npn13G2 nets no resistance.
METAL_SHEET = {"metal3": 0.088, "metal4": 0.088}
VIA2_OHM = 9.0
VIA3_OHM = 9.0

# QUAD OPERATING POINT
I_W = 10e-6
I_FS = 20e-6
UNIT_AREA_SIGMA = 0.1
BASE_V = 1.5
COLLECTOR_V = 2.0
SEEDS = range(1, 41)
SPICE_VALUE = re.compile(r"^([-+0-9.eE]+)(meg|[fpnumkgt])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ReportError(RuntimeError):
    pass


# COLLECTOR CAPACITANCE
def spice_number(text):
    match = SPICE_VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def net_capacitance(text, nets):
    """Total wiring capacitance on each named net of an extracted netlist, in farads.

    Pieces of a net that resistance extraction splits off (NET__n) count towards NET.
    """
    totals = {net: 0.0 for net in nets}
    seen_subcircuit = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            seen_subcircuit = True
        elif head == ".ends" or head[0] in "xqr":
            continue
        elif head[0] == "c" and len(words) >= 4:
            try:
                value = spice_number(words[3])
            except ValueError:
                raise ReportError(f"line {number}: capacitor value {words[3]!r} is not a number") from None
            for node in words[1:3]:
                base = node.split("__")[0]
                if base in totals:
                    totals[base] += value
        else:
            raise ReportError(f"line {number}: unparsed netlist line {line.strip()!r}")
    if not seen_subcircuit:
        raise ReportError("the netlist holds no .subckt")
    if empty := [net for net, total in totals.items() if total <= 0]:
        raise ReportError(f"no wiring capacitance on {', '.join(empty)}")
    return totals


def largest_ratio(values):
    """Largest over smallest of a device table, with the two devices named."""
    if len(values) < 2:
        raise ReportError("a ratio needs at least two devices")
    if any(not math.isfinite(value) or value <= 0 for value in values.values()):
        raise ReportError(f"every value must be positive and finite: {values}")
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    return values[high] / values[low], high, low


# EMITTER-LEAD RESISTANCE FROM THE DRAWN ROUTE
def emitter_network(cell):
    """Resistors of each emitter net from its port to every unit's emitter pad, as layout.draw places them.

    Returns, per emitter net, the list of (node, node, ohm) and the unit nodes by device letter.
    """
    levels = layout.bus_levels(len(cell.rows), cell.dummies)
    bus_left, bus_right = layout.bus_extent(len(cell.rows[0]), cell.dummies)
    sides = {cell.left_group["emitter"]: ("bottom", cell.left_group),
             cell.right_group["emitter"]: ("top", cell.right_group)}
    networks = {}
    for net, (side, group) in sides.items():
        bus_y = levels[(side, "emitter")]
        port_x = layout.port_x(side, bus_left, bus_right)
        resistors = []
        units = {}
        crossings = []
        for core_column in range(len(cell.rows[0])):
            column = core_column + cell.dummies
            column_x = layout.unit_origin(column, 0)[0]
            track_x = layout.track_positions(column_x, cell.left_group, cell.right_group)[net]
            crossings.append(track_x)
            resistors.append((("bus", track_x), ("track", column, bus_y), VIA3_OHM / len(layout.BUS_VIAS)))
            stops = []
            for core_row, row in enumerate(cell.rows):
                device = next((d for d in cell.devices if d.letter == row[core_column]), None)
                if device is None or device.emitter != net:
                    continue
                y = layout.core_origin(core_row, core_column, len(cell.rows), cell.dummies)[1]
                node = ("unit", column, y)
                units.setdefault(device.letter, []).append(node)
                stops.append(y)
                resistors.append((("track", column, y), node, VIA2_OHM / len(layout.EMITTER_VIAS_Y)))
            previous = bus_y
            for y in sorted(stops, key=lambda stop: abs(stop - bus_y)):
                length = abs(y - previous)
                resistors.append((("track", column, previous), ("track", column, y),
                                  METAL_SHEET["metal3"] * length / layout.TRACK_WIDTH))
                previous = y
        previous = ("port",)
        previous_x = port_x
        for x in sorted(crossings, key=lambda crossing: abs(crossing - port_x)):
            resistors.append((previous, ("bus", x), METAL_SHEET["metal4"] * abs(x - previous_x) / layout.BUS_WIDTH))
            previous, previous_x = ("bus", x), x
        networks[net] = (resistors, units)
    return networks


def solve(resistors, injections):
    """Node voltages with the port at 0 V and the given currents drawn out of the network at nodes."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {("port",)}, key=repr)
    index = {node: n for n, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise ReportError(f"resistor {a} to {b} of {ohm} ohm")
        g = 1.0 / ohm
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g
    current = np.zeros(len(nodes))
    for node, amperes in injections.items():
        current[index[node]] += amperes
    return dict(zip(nodes, np.linalg.solve(conductance, current)))


def emitter_resistance(cell, tail=I_W):
    """Per device, the mean drop from the port to its units over its own current, with the tail shared
    equally by every unit on the emitter net."""
    table = {}
    for net, (resistors, units) in emitter_network(cell).items():
        share = tail / sum(len(nodes) for nodes in units.values())
        voltages = solve(resistors, {node: share for nodes in units.values() for node in nodes})
        for letter, nodes in units.items():
            table[letter] = sum(voltages[node] for node in nodes) / len(nodes) / (share * len(nodes))
    return table


# OFFSET OVER SEEDS
def offset_deck(cell_name, netlist, seed, corner_lib):
    return "\n".join([
        f"quad offset, {cell_name}, seed {seed}",
        f".lib {corner_lib} hbt_typ_mismatch",
        f".option seed={seed}",
        ".temp 27",
        f".include {netlist}",
        f"XQUAD c1 b e1 c2 b e2 0 {cell_name}",
        f"VB b 0 {BASE_V}",
        f"VC1 c1 0 {COLLECTOR_V}",
        f"VC2 c2 0 {COLLECTOR_V}",
        f"IT1 e1 0 {I_W}",
        f"IT2 e2 0 {I_W}",
        ".control",
        "op",
        "let offset = i(VC2) - i(VC1)",
        "let collectors = -i(VC1) - i(VC2)",
        "print offset collectors",
        "quit",
        ".endc",
        ".end", ""])


RESULT = re.compile(r"^offset = (\S+)\s*$", re.M)
TOTAL = re.compile(r"^collectors = (\S+)\s*$", re.M)

# Collector currents over the two tails: alpha, which is below 1 and far above 0.9 for npn13G2
ALPHA_RANGE = (0.9, 1.0)


def offset_samples(cell_name, netlist, seeds=SEEDS, timeout=120):
    """Collector current of C1 less that of C2, quad alone at x = w = 0, one ngspice run a seed, in amperes."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ReportError(f"no netlist {netlist}")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise ReportError("ngspice is not on PATH")
    corner_lib = kit.root() / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    samples = []
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=work)
        for seed in seeds:
            deck = Path(work, f"seed{seed}.sp")
            deck.write_text(offset_deck(cell_name, netlist, seed, corner_lib))
            try:
                run = subprocess.run([ngspice, "-b", str(deck)], cwd=work, env=environment, capture_output=True,
                                     text=True, timeout=timeout)
            except subprocess.TimeoutExpired:
                raise ReportError(f"ngspice did not finish seed {seed} within {timeout} s") from None
            found = RESULT.findall(run.stdout)
            total = TOTAL.findall(run.stdout)
            if run.returncode != 0 or len(found) != 1 or len(total) != 1 or \
                    re.search(r"(?im)^\s*error", run.stdout + run.stderr):
                tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
                raise ReportError(f"ngspice failed on seed {seed}:\n{tail}")
            alpha = float(total[0]) / (2 * I_W)
            if not ALPHA_RANGE[0] < alpha < ALPHA_RANGE[1]:
                raise ReportError(f"seed {seed}: the collectors carry {alpha:.3g} of the two tails, so the quad is "
                                  f"not at its operating point")
            samples.append(float(found[0]))
    if len(samples) > 1 and len(set(samples)) < 2:
        raise ReportError("every seed gave the same offset, so mismatch did not act")
    return samples


def hand_offset_sigma(nx, tail=I_W, unit_sigma=UNIT_AREA_SIGMA):
    return tail / 2 * unit_sigma * 2 / math.sqrt(nx)


# REPORT
def report(cells, extracted):
    """Markdown rows of the symmetry and matching table, one row a device, then one a quad."""
    devices = ["| Cell | Device | Emitter | Emitter lead (ohm) | Collector | Collector C (fF) |",
               "|---|---|---|---:|---|---:|"]
    quads = ["| Cell | nx | Lead R ratio | Collector C ratio | Offset sigma (% FS) | Hand sigma (% FS) | Ratio |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for cell in cells:
        netlist = Path(extracted) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise ReportError(f"no extracted netlist {netlist}")
        collectors = sorted({device.collector for device in cell.devices})
        capacitance = net_capacitance(netlist.read_text(), collectors)
        resistance = emitter_resistance(cell)
        for device in cell.devices:
            devices.append(f"| {cell.name} | {device.letter} | {device.emitter} | {resistance[device.letter]:.3f} | "
                           f"{device.collector} | {capacitance[device.collector] * 1e15:.2f} |")
        lead_ratio = largest_ratio(resistance)[0]
        capacitance_ratio = largest_ratio({d.letter: capacitance[d.collector] for d in cell.devices})[0]
        sigma = statistics.stdev(offset_samples(cell.name, netlist))
        hand = hand_offset_sigma(cell.nx)
        quads.append(f"| {cell.name} | {cell.nx} | {lead_ratio:.4f} | {capacitance_ratio:.4f} | "
                     f"{100 * sigma / I_FS:.3f} | {100 * hand / I_FS:.3f} | {sigma / hand:.3f} |")
    return "\n".join(devices) + "\n\n" + "\n".join(quads) + "\n"
