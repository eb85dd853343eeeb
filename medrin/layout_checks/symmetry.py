import math
import os
import re
import shutil
import statistics
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from ..cells import layout
from ..cells.netlist import spice_number
from .leads import ROLES
from .network import ReportError, device_leads, extracted_text
from .resistance import emitter_leads, method_gap

# The layout and route figures of an emitter lead must agree this closely
METHOD_GAP = 0.02

# SHEET AND VIA RESISTANCE, OHM
# Typical values of the kit's Magic extraction rules, since that extraction gives npn13G2 nets no resistance.
METAL_SHEET = {"metal3": 0.088, "metal4": 0.088, "metal5": 0.088}
VIA2_OHM = 9.0
VIA3_OHM = 9.0
VIA4_OHM = 9.0

# QUAD OPERATING POINT
I_X = 10e-6
I_FS = 20e-6
UNIT_AREA_SIGMA = 0.1
BASE_V = 1.5
COLLECTOR_V = 2.0
SEEDS = range(1, 41)


# WIRING CAPACITANCE
def capacitors(text):
    """Every capacitor of an extracted netlist as (net, net, farads).

    Pieces of a net that resistance extraction splits off (NET__n) count as NET.
    """
    found = []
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
            found.append((words[1].split("__")[0], words[2].split("__")[0], value))
        else:
            raise ReportError(f"line {number}: unparsed netlist line {line.strip()!r}")
    if not seen_subcircuit:
        raise ReportError("the netlist holds no .subckt")
    return found


def net_capacitance(text, nets):
    """Total wiring capacitance on each named net of an extracted netlist, in farads."""
    totals = {net: 0.0 for net in nets}
    for a, b, value in capacitors(text):
        for node in {a, b}:
            if node in totals:
                totals[node] += value
    if empty := [net for net, total in totals.items() if total <= 0]:
        raise ReportError(f"no wiring capacitance on {', '.join(empty)}")
    return totals


def coupling(text, first, second):
    """Capacitance between two nets of an extracted netlist, in farads."""
    return sum(value for a, b, value in capacitors(text) if {a, b} == {first, second})


def largest_ratio(values):
    """Largest over smallest of a device table, with the two devices named."""
    if len(values) < 2:
        raise ReportError("a ratio needs at least two devices")
    if any(not math.isfinite(value) or value <= 0 for value in values.values()):
        raise ReportError(f"every value must be positive and finite: {values}")
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    return values[high] / values[low], high, low


# BASE COUPLING
# A base that couples more to one collector than to the other puts its signal into the output
# difference, and one that couples unequally to the emitters does the same through the tails.
COUPLING_LIMIT = 1.05


def base_coupling(cell, text):
    """Per device, the coupling of its base to its own and the other collector and emitter, in farads."""
    collectors = [group["collector"] for group in cell.groups]
    emitters = [group["emitter"] for group in cell.groups]
    table = {}
    for device in cell.devices:
        other_collector = next(net for net in collectors if net != device.collector)
        other_emitter = next(net for net in emitters if net != device.emitter)
        table[device.letter] = {
            "own collector": coupling(text, device.base, device.collector),
            "other collector": coupling(text, device.base, other_collector),
            "own emitter": coupling(text, device.base, device.emitter),
            "other emitter": coupling(text, device.base, other_emitter)}
    return table


def pair_ratio(own, other):
    """Larger over smaller of two couplings; infinite where one of them is missing."""
    if not (math.isfinite(own) and math.isfinite(other)) or own < 0 or other < 0:
        raise ReportError(f"couplings must be finite and not negative, not {own} and {other}")
    if own == other == 0:
        raise ReportError("the base couples to neither net, so the netlist carries no coupling")
    if min(own, other) == 0:
        return math.inf
    return max(own, other) / min(own, other)


def coupling_faults(cell, table):
    """Messages for every device whose base couples to the two collectors or emitters more than 5 % apart."""
    faults = []
    for device in cell.devices:
        row = table[device.letter]
        for kind in ("collector", "emitter"):
            own, other = row[f"own {kind}"], row[f"other {kind}"]
            ratio = pair_ratio(own, other)
            if ratio > COUPLING_LIMIT:
                faults.append(f"{cell.name} device {device.letter}: base coupling to the {kind}s is "
                              f"{own * 1e15:.2f} fF own and {other * 1e15:.2f} fF other, {ratio:.3f} apart, "
                              f"past {COUPLING_LIMIT}")
    return faults


# TAIL WIRING
# The x input moves the two tails in antiphase, so the capacitance between them counts twice in each
# tail's pole.
def tail_wiring(cell, text):
    """Wiring capacitance of each collector and emitter net, the coupling between the two emitter nets, and
    each emitter net's total plus that coupling, in farads."""
    collectors = [group["collector"] for group in cell.groups]
    emitters = [group["emitter"] for group in cell.groups]
    totals = net_capacitance(text, collectors + emitters)
    between = coupling(text, *emitters)
    effective = {net: totals[net] + between for net in emitters}
    return totals, between, effective


# EMITTER-LEAD RESISTANCE FROM THE DRAWN ROUTE
def twist_resistors(cell, net, levels, crossings):
    """The strap or bridge that joins the two halves of a bus, as resistors between bus nodes."""
    resistors = []
    for side, strap, bridge, x in crossings:
        inner, _, outer = levels[side]
        rise = abs(inner - outer)
        if net == strap:
            ohm = 2 * VIA3_OHM / len(layout.BUS_VIAS) + METAL_SHEET["metal3"] * rise / layout.TRACK_WIDTH
            resistors.append((("bus", inner, x), ("bus", outer, x), ohm))
        elif net == bridge:
            step = layout.TWIST_STEP
            ohm = (2 * VIA4_OHM / len(layout.BUS_VIAS) + METAL_SHEET["metal5"] * rise / layout.TRACK_WIDTH
                   + METAL_SHEET["metal5"] * 2 * step / layout.BUS_WIDTH)
            resistors.append((("bus", inner, x - step), ("bus", outer, x + step), ohm))
    return resistors


def bus_resistors(segments, nodes):
    """Metal4 resistors between the nodes on each segment of a bus, in order along it."""
    resistors = []
    for y, x0, x1 in segments:
        stops = sorted(node for node in nodes if node[1] == y and x0 <= node[2] <= x1)
        for a, b in zip(stops, stops[1:]):
            resistors.append((a, b, METAL_SHEET["metal4"] * (b[2] - a[2]) / layout.BUS_WIDTH))
    return resistors


def emitter_network(cell):
    """Resistors of each emitter net from its port to every unit's emitter pad, as layout.draw places them.

    Returns, per emitter net, the list of (node, node, ohm) and the unit nodes by device letter.
    """
    levels = layout.bus_levels(len(cell.rows), cell.dummies)
    bus_left, bus_right = layout.bus_extent(len(cell.rows[0]), cell.dummies)
    all_segments, crossings = layout.bus_segments(cell)
    networks = {}
    for group in (0, 1):
        net = cell.groups[group]["emitter"]
        segments = [(y, x0, x1) for name, side, y, x0, x1 in all_segments if name == net]
        side = next(side for name, side, *_ in all_segments if name == net)
        resistors = twist_resistors(cell, net, levels, crossings)
        nodes = {a for a, _, _ in resistors} | {b for _, b, _ in resistors}
        port_x = layout.port_x(side, bus_left, bus_right)
        port = next(("bus", y, port_x) for y, x0, x1 in segments if x0 <= port_x <= x1)
        nodes.add(port)
        units = {}
        for core_column in range(len(cell.rows[0])):
            tracks = layout.column_tracks(cell, core_column)
            if net not in tracks:
                continue
            track_x, _, _, bus_y = tracks[net]
            crossing = ("bus", bus_y, track_x)
            nodes.add(crossing)
            resistors.append((crossing, ("track", core_column, bus_y), VIA3_OHM / len(layout.BUS_VIAS)))
            stops = []
            for core_row, row in enumerate(cell.rows):
                device = next((d for d in cell.devices if d.letter == row[core_column]), None)
                if device is None or device.emitter != net:
                    continue
                y = layout.core_origin(core_row, core_column, len(cell.rows), cell.dummies)[1]
                node = ("unit", core_column, y)
                units.setdefault(device.letter, []).append(node)
                stops.append(y)
                resistors.append((("track", core_column, y), node, VIA2_OHM / len(layout.EMITTER_VIAS_Y)))
            previous = bus_y
            for y in sorted(stops, key=lambda stop: abs(stop - bus_y)):
                resistors.append((("track", core_column, previous), ("track", core_column, y),
                                  METAL_SHEET["metal3"] * abs(y - previous) / layout.EMITTER_WIDTH))
                previous = y
        resistors += bus_resistors(segments, nodes)
        named = {port: ("port",)}
        networks[net] = ([(named.get(a, a), named.get(b, b), ohm) for a, b, ohm in resistors], units)
    return networks


def emitter_resistance(cell, tail=I_X):
    """Per device, the emitter lead of the drawn route."""
    table = {}
    for resistors, units in emitter_network(cell).values():
        table.update(device_leads(resistors, units, tail))
    return table


# OFFSET OVER SEEDS
def offset_deck(cell_name, netlist, seed, corner_lib):
    """The quad alone at x = w = 0; with no seed it runs without mismatch and at tight tolerances, since a
    systematic offset is a difference of a few parts in a million of the collector currents."""
    if seed is None:
        head = [f"quad systematic offset, {cell_name}", f".lib {corner_lib} hbt_typ",
                ".option reltol=1e-9 abstol=1e-16 vntol=1e-12"]
    else:
        head = [f"quad offset, {cell_name}, seed {seed}", f".lib {corner_lib} hbt_typ_mismatch",
                f".option seed={seed}"]
    return "\n".join([
        *head,
        ".temp 27",
        f".include {netlist}",
        f"XQUAD c1 b e1 c2 b e2 0 {cell_name}",
        f"VB b 0 {BASE_V}",
        f"VC1 c1 0 {COLLECTOR_V}",
        f"VC2 c2 0 {COLLECTOR_V}",
        f"IT1 e1 0 {I_X}",
        f"IT2 e2 0 {I_X}",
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


def quad_offsets(cell_name, netlist, seeds, timeout=120):
    """Collector current of C1 less that of C2, one ngspice run a seed (None for no mismatch), in amperes."""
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
            run_name = "the run without mismatch" if seed is None else f"seed {seed}"
            deck = Path(work, f"seed{seed}.sp")
            deck.write_text(offset_deck(cell_name, netlist, seed, corner_lib))
            try:
                run = subprocess.run([ngspice, "-b", str(deck)], cwd=work, env=environment, capture_output=True,
                                     text=True, timeout=timeout)
            except subprocess.TimeoutExpired:
                raise ReportError(f"ngspice did not finish {run_name} within {timeout} s") from None
            found = RESULT.findall(run.stdout)
            total = TOTAL.findall(run.stdout)
            if run.returncode != 0 or len(found) != 1 or len(total) != 1 or \
                    re.search(r"(?im)^\s*error", run.stdout + run.stderr):
                tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
                raise ReportError(f"ngspice failed on {run_name}:\n{tail}")
            alpha = float(total[0]) / (2 * I_X)
            if not ALPHA_RANGE[0] < alpha < ALPHA_RANGE[1]:
                raise ReportError(f"{run_name}: the collectors carry {alpha:.3g} of the two tails, so the quad is "
                                  f"not at its operating point")
            samples.append(float(found[0]))
    return samples


def offset_samples(cell_name, netlist, seeds=SEEDS, timeout=120):
    """Offset of the quad alone at x = w = 0 over mismatch seeds, in amperes."""
    samples = quad_offsets(cell_name, netlist, seeds, timeout)
    if len(samples) > 1 and len(set(samples)) < 2:
        raise ReportError("every seed gave the same offset, so mismatch did not act")
    return samples


def systematic_offset(cell_name, netlist, timeout=120):
    """Offset of the quad alone at x = w = 0 with mismatch off, in amperes."""
    return quad_offsets(cell_name, netlist, [None], timeout)[0]


def hand_offset_sigma(nx, tail=I_X, unit_sigma=UNIT_AREA_SIGMA):
    return tail / 2 * unit_sigma * 2 / math.sqrt(nx)


# SYSTEMATIC OFFSET FROM THE LEADS
# The offset row's systematic allowance at N_u = 88, in % FS
SYSTEMATIC_LIMIT = 0.05

# Forward ideality of the kit's npn13G2 card, and the thermal voltage at 27 C
IDEALITY = 1.018
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
UNIT_NAME = re.compile(r"^XQ([A-Z])\d+$")


def netlist_leads(cell, text):
    """Per device, the mean drop of its collector, base and emitter over its own current, in ohm, from the lead
    resistors of a netlist that medrin extract wrote. Each unit's terminal is a piece NET__n joined to NET by
    one resistor."""
    resistors = {}
    units = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Rr":
            if len(words) != 4 or words[1].split("__")[0] != words[2] or "__" not in words[1]:
                raise ReportError(f"line {number}: {line.strip()!r} is not a lead resistor from NET__n to NET")
            try:
                resistors[words[1]] = spice_number(words[3])
            except ValueError:
                raise ReportError(f"line {number}: resistor value {words[3]!r} is not a number") from None
        elif match := UNIT_NAME.match(words[0]):
            units.append((number, match[1], words[1:4]))
    if not resistors:
        raise ReportError("the netlist holds no lead resistors; it is not one that medrin extract wrote")
    by_letter = {device.letter: device for device in cell.devices}
    sums = {letter: {role: [] for role in ROLES} for letter in by_letter}
    for number, letter, nodes in units:
        if letter not in by_letter:
            raise ReportError(f"line {number}: unit of device {letter}, which {cell.name} does not have")
        device = by_letter[letter]
        for role, node in zip(ROLES, nodes):
            if node.split("__")[0] != getattr(device, role):
                raise ReportError(f"line {number}: the {role} of a unit of {letter} is on {node}, not on a piece "
                                  f"of {getattr(device, role)}")
            if node not in resistors:
                raise ReportError(f"line {number}: no lead resistor on {node}")
            sums[letter][role].append(resistors[node])
    table = {}
    for letter, roles in sums.items():
        if len(roles["emitter"]) != cell.nx:
            raise ReportError(f"{cell.name}: device {letter} has {len(roles['emitter'])} units in the netlist, "
                              f"not {cell.nx}")
        table[letter] = {role: sum(ohms) / len(ohms) ** 2 for role, ohms in roles.items()}
    return table


def hand_systematic(cell, leads, tail=I_X):
    """C1 less C2 from the emitter leads alone: in each tail, the device with the longer lead loses the drop
    difference over n V_T, times the device current."""
    offset = 0.0
    first_collector = cell.groups[0]["collector"]
    for group in cell.groups:
        pair = [device for device in cell.devices if device.emitter == group["emitter"]]
        current = tail / len(pair)
        mean = sum(leads[device.letter]["emitter"] for device in pair) / len(pair)
        for device in pair:
            shift = -(leads[device.letter]["emitter"] - mean) * current * current / (IDEALITY * THERMAL_VOLTAGE)
            offset += shift if device.collector == first_collector else -shift
    return offset


def systematic_faults(name, offset):
    percent = 100 * offset / I_FS
    if not math.isfinite(percent):
        return [f"{name}: the systematic offset is {percent}, not a number"]
    if abs(percent) > SYSTEMATIC_LIMIT:
        return [f"{name}: systematic offset {percent:+.4f} % FS with mismatch off, past {SYSTEMATIC_LIMIT} % FS"]
    return []


# WIRING A UNIT
def units_a_net(cell):
    counts = {sum(getattr(device, role) == group[role] for device in cell.devices) * cell.nx
              for role in ("collector", "emitter") for group in cell.groups}
    if len(counts) != 1:
        raise ReportError(f"{cell.name}: its collector and emitter nets hold {sorted(counts)} units")
    return counts.pop()


def unit_wiring(cell, totals, between):
    """The units on one collector or emitter net, and the wiring capacitance of each such net and between the
    two emitter nets over that count, in farads."""
    count = units_a_net(cell)
    table = {group[role]: totals[group[role]] / count for role in ("collector", "emitter") for group in cell.groups}
    table[" to ".join(group["emitter"] for group in cell.groups)] = between / count
    return count, table


# REPORT
def lead_ratios(cell, leads):
    """Largest lead ratio between the devices of one tail, and across all four devices."""
    tails = [{d.letter: leads[d.letter] for d in cell.devices if d.emitter == group["emitter"]}
             for group in cell.groups]
    return max(largest_ratio(tail)[0] for tail in tails), largest_ratio(leads)[0]


def method_faults(name, gap, worst):
    if not gap <= METHOD_GAP:
        return [f"{name}: the emitter lead of device {worst} from the layout is {100 * gap:.2f} % off the route "
                f"model, past {100 * METHOD_GAP:g} %"]
    return []


def report(cells, extracted, layouts):
    """Markdown tables of base coupling, emitter leads, the own netlist's leads, collector wiring, offset and tail
    wiring, and every fault found. The netlists are those that medrin extract wrote."""

    couplings = ["| Cell | Device | Base | Own C | Other C | C ratio | Own E | Other E | E ratio |",
                 "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    devices = ["| Cell | Device | Emitter | Lead, layout (ohm) | Lead, route (ohm) | Collector | Collector C (fF) |",
               "|---|---|---|---:|---:|---|---:|"]
    netlists = ["| Cell | Device | Emitter lead (ohm) | Base lead (ohm) | Collector lead (ohm) |",
                "|---|---|---:|---:|---:|"]
    quads = ["| Cell | nx | Lead ratio in a tail | Lead ratio, all | Collector C ratio | Offset sigma (% FS) | "
             "Hand sigma (% FS) | Ratio | Systematic offset (% FS) | Hand systematic (% FS) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    tails = ["| Cell | C1 (fF) | C2 (fF) | E1 (fF) | E2 (fF) | E1 to E2 (fF) | E1 effective (fF) | "
             "E2 effective (fF) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|"]
    units = ["| Cell | Units a net | C1 (fF) | C2 (fF) | E1 (fF) | E2 (fF) | E1 to E2 (fF) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    faults = []
    for cell in cells:
        netlist = Path(extracted) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise ReportError(f"no extracted netlist {netlist}")
        text = extracted_text(netlist)
        table = base_coupling(cell, text)
        for device in cell.devices:
            row = table[device.letter]
            figures = []
            for kind in ("collector", "emitter"):
                own, other = row[f"own {kind}"], row[f"other {kind}"]
                figures.append(f"{own * 1e15:.2f} | {other * 1e15:.2f} | {pair_ratio(own, other):.4f}")
            couplings.append(f"| {cell.name} | {device.letter} | {device.base} | {' | '.join(figures)} |")
        faults += coupling_faults(cell, table)

        totals, between, effective = tail_wiring(cell, text)
        figures = [totals[group[role]] for role in ("collector", "emitter") for group in cell.groups]
        figures += [between] + [effective[group["emitter"]] for group in cell.groups]
        tails.append(f"| {cell.name} | {' | '.join(f'{value * 1e15:.2f}' for value in figures)} |")
        count, per_unit = unit_wiring(cell, totals, between)
        units.append(f"| {cell.name} | {count} | "
                     f"{' | '.join(f'{value * 1e15:.3f}' for value in per_unit.values())} |")

        collectors = sorted({device.collector for device in cell.devices})
        capacitance = net_capacitance(text, collectors)
        layout_leads = emitter_leads(Path(str(layouts).format(cell=cell.name)), cell)
        route = emitter_resistance(cell)
        faults += method_faults(cell.name, *method_gap(layout_leads, route))
        for device in cell.devices:
            devices.append(f"| {cell.name} | {device.letter} | {device.emitter} | {layout_leads[device.letter]:.3f} | "
                           f"{route[device.letter]:.3f} | {device.collector} | "
                           f"{capacitance[device.collector] * 1e15:.2f} |")
        leads = netlist_leads(cell, text)
        for device in cell.devices:
            lead = leads[device.letter]
            netlists.append(f"| {cell.name} | {device.letter} | {lead['emitter']:.3f} | {lead['base']:.3f} | "
                            f"{lead['collector']:.3f} |")
        in_tail, overall = lead_ratios(cell, layout_leads)
        capacitance_ratio = largest_ratio({d.letter: capacitance[d.collector] for d in cell.devices})[0]
        sigma = statistics.stdev(offset_samples(cell.name, netlist))
        hand = hand_offset_sigma(cell.nx)
        systematic = systematic_offset(cell.name, netlist)
        faults += systematic_faults(cell.name, systematic)
        quads.append(f"| {cell.name} | {cell.nx} | {in_tail:.4f} | {overall:.4f} | {capacitance_ratio:.4f} | "
                     f"{100 * sigma / I_FS:.3f} | {100 * hand / I_FS:.3f} | {sigma / hand:.3f} | "
                     f"{100 * systematic / I_FS:+.6f} | {100 * hand_systematic(cell, leads) / I_FS:+.6f} |")
    text = "\n\n".join("\n".join(table) for table in (couplings, devices, netlists, quads, tails, units)) + "\n"
    return text, faults
