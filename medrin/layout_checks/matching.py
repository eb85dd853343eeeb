import math
import string
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import kit
from ..cells import mirror as mirrors
from ..cells import mirror_layout
from ..cells.netlist import spice_number
from .network import ReportError, extracted_text, solve
from .resistance import Drawing, Stack, magic_values, reached, route_network

MIRROR_STACK = Stack((kit.METAL1, kit.METAL2, kit.METAL3), kit.METAL2_PIN, kit.METAL2_LABEL, kit.METAL2,
                     kit.METAL1)

# The route figures are ratios of drop to current, so any finger current gives them.
FINGER_CURRENT = 1e-6
DIFFUSION_CONTACT = "alldiffcont"


def fingers(mirror):
    """(branch, source region, drain region) of every real finger, left to right."""
    found = []
    for slot, branch in enumerate(mirror.slots):
        drain = 2 * slot + 2
        found += [(branch, drain - 1, drain), (branch, drain + 1, drain)]
    return found


def region_pads(drawn, regions):
    """The PCell's Metal1 strip over each S/D region as the pad of that region."""
    return {("region", index, drawn.regions[index].centre, drawn.regions[index].bottom):
            db.DBox(drawn.regions[index].left, drawn.regions[index].bottom, drawn.regions[index].right,
                    drawn.regions[index].top) for index in regions}


def net_regions(drawing, net, drawn, regions, resist, contact):
    """Resistors of one net from its pin and the network node of each of the given regions."""
    pins, shapes = drawing.net(net)
    dbu = drawing.layout.dbu
    pads = region_pads(drawn, regions)
    for (_, index, x, y), pad in pads.items():
        if not (db.Region(pad.to_itype(dbu)) - shapes[kit.METAL1]).is_empty():
            raise ReportError(f"{drawing.path}: {net} does not cover the S/D strip {index} at ({x:.3f}, {y:.3f}) um")
    resistors, by_region = route_network(drawing, net, (shapes, pins, pads), resist, contact)
    return resistors, {index: nodes[0] for index, nodes in by_region.items()}


def contact_ohms(drawn, regions, contact):
    """Resistance of the diffusion contacts under each S/D strip, from Magic's value a cut."""
    ohms = {}
    for index in regions:
        region = drawn.regions[index]
        cuts = 0
        for polygon in drawn.polygons:
            if (polygon.layer, polygon.datatype) == kit.CONT:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                cuts += region.left <= (x0 + x1) / 2 <= region.right and region.bottom <= (y0 + y1) / 2 <= region.top
        if not cuts:
            raise ReportError(f"the PCell draws no contact on S/D region {index}")
        if DIFFUSION_CONTACT not in contact:
            raise ReportError(f"Magic's extract section gives no {DIFFUSION_CONTACT} value")
        ohms[index] = contact[DIFFUSION_CONTACT] / cuts
    return ohms


def finger_drops(resistors, nodes, contacts, regions, currents=None):
    """Drop from the pin to the diffusion of each finger, each finger drawing its entry of currents, or
    FINGER_CURRENT where none are given, through the S/D region given for it."""
    if currents is None:
        currents = [FINGER_CURRENT] * len(regions)
    load = {}
    for region, current in zip(regions, currents):
        load[region] = load.get(region, 0.0) + current
    injections = {}
    for region, current in load.items():
        injections[nodes[region]] = injections.get(nodes[region], 0.0) + current
    voltages = solve(resistors, injections)
    return [float(voltages[nodes[region]]) + contacts[region] * load[region] for region in regions]


def branch_routes(mirror, drain_drops, source_drops):
    """Per branch, its drain and source route in ohm from the drops of its fingers."""
    placed = fingers(mirror)
    table = []
    for branch in range(len(mirror.ratio)):
        own = [n for n, (each, _, _) in enumerate(placed) if each == branch]
        current = len(own) * FINGER_CURRENT
        drain = sum(drain_drops[branch]) / len(own) / current
        source = sum(source_drops[n] for n in own) / len(own) / current
        table.append((drain, source))
    if bad := [row for row in table if not all(math.isfinite(ohm) and ohm > 0 for ohm in row)]:
        raise ReportError(f"{mirror.name}: routes without a positive finite resistance: {bad}")
    return table


def mirror_routes(gds_path, mirror, tech=None):
    """Per branch, its drain route and its share of the source route in ohm, from the drawn Metal1 to Metal3
    and the diffusion contacts.

    Each is the mean drop from the pin to the diffusion of the branch's fingers over the branch's current,
    with every real finger drawing the same current. The source drop therefore holds the other branches'
    currents too.
    """
    drawing = Drawing(gds_path, mirror.name, MIRROR_STACK)
    drawn = mirror_layout.pcell_device(mirror)
    resist, contact = magic_values(tech)
    placed = fingers(mirror)
    contacts = contact_ohms(drawn, range(len(drawn.regions)), contact)
    rail_drops = source_finger_drops(drawing, drawn, mirror, resist, contact)

    drain_drops = []
    for branch, drain_net in enumerate(mirror.drains):
        drains = [drain for each, _, drain in placed if each == branch]
        resistors, nodes = net_regions(drawing, drain_net, drawn, sorted(set(drains)), resist, contact)
        drain_drops.append(finger_drops(resistors, nodes, contacts, drains))
    return branch_routes(mirror, drain_drops, rail_drops)


def source_finger_drops(drawing, drawn, mirror, resist, contact, currents=None):
    """Drop from the rail pin to the diffusion of each real finger's source, left to right, each finger drawing
    its entry of currents or FINGER_CURRENT."""
    sources = [source for _, source, _ in fingers(mirror)]
    contacts = contact_ohms(drawn, sorted(set(sources)), contact)
    resistors, nodes = net_regions(drawing, mirror.rail, drawn, sorted(set(sources)), resist, contact)
    return finger_drops(resistors, nodes, contacts, sources, currents)


def source_drops(gds_path, mirror, currents, tech=None):
    """Per branch, the mean drop in V from the rail pin to the diffusion of its sources, with each branch's
    current in A, diode first, shared evenly by its fingers."""
    if len(currents) != len(mirror.ratio) or not all(math.isfinite(current) and current > 0
                                                     for current in currents):
        raise ReportError(f"{mirror.name}: {len(mirror.ratio)} positive branch currents needed, not {currents!r}")
    drawing = Drawing(gds_path, mirror.name, MIRROR_STACK)
    drawn = mirror_layout.pcell_device(mirror)
    resist, contact = magic_values(tech)
    placed = fingers(mirror)
    counts = Counter(branch for branch, _, _ in placed)
    drops = source_finger_drops(drawing, drawn, mirror, resist, contact,
                                [currents[branch] / counts[branch] for branch, _, _ in placed])
    return [sum(drop for (each, _, _), drop in zip(placed, drops) if each == branch) / counts[branch]
            for branch in range(len(mirror.ratio))]


# SECOND METHOD
def magic_elements(path, terminals, model=None):
    """Devices as their first `terminals` nodes, and resistors and capacitors as (a, b, value), of a flat netlist
    that Magic extracted. Where a model is given, every device must be one."""
    devices, resistors, capacitors = [], [], []
    lines = extracted_text(path).splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        try:
            if words[0][0] in "Xx":
                if len(words) < terminals + 2:
                    raise ValueError(f"a device needs {terminals} nodes and a model")
                if model is not None and words[terminals + 1] != model:
                    raise ValueError(f"a {words[terminals + 1]}, not a {model}")
                devices.append(tuple(words[1:terminals + 1]))
            elif words[0][0] in "Rr":
                resistors.append((words[1], words[2], spice_number(words[3])))
            elif words[0][0] in "Cc":
                capacitors.append((words[1], words[2], spice_number(words[3])))
            else:
                raise ValueError("not a device, resistor or capacitor")
        except (IndexError, ValueError) as error:
            raise ReportError(f"{path}:{number}: cannot read {line.strip()!r}: {error}") from None
    if not devices:
        raise ReportError(f"{path}: no {model or 'device'}")
    return devices, resistors, capacitors


def magic_netlist(path):
    """Devices as (drain, gate, source) and resistors as (a, b, ohm) of a flat netlist that Magic extracted."""
    devices, resistors, _ = magic_elements(path, 3)
    return devices, resistors


def net_of(node):
    return node.split("__")[0]


def magic_routes(netlist_path, mirror):
    """The same figures from Magic's RC extraction, where the drops run from the port's label to each finger's
    terminal and the contacts are in Magic's wires."""
    devices, resistors = magic_netlist(netlist_path)
    real = [device for device in devices if net_of(device[1]) != mirror.rail]
    by_branch = {drain: [] for drain in mirror.drains}
    sources = []
    for first, _, second in real:
        drain, source = (first, second) if net_of(first) != mirror.rail else (second, first)
        if net_of(drain) not in by_branch or net_of(source) != mirror.rail:
            raise ReportError(f"{netlist_path}: a finger from {first} to {second} is not between a drain and "
                              f"{mirror.rail}")
        by_branch[net_of(drain)].append(drain)
        sources.append((net_of(drain), source))

    def drops(net, terminals):
        port = ("port",)
        wires = [(port if a == net else a, port if b == net else b, ohm)
                 for a, b, ohm in resistors if net_of(a) == net and net_of(b) == net]
        nodes = [port if terminal == net else terminal for terminal in terminals]
        joined = reached(wires, port)
        if stray := sorted({str(node) for node in nodes if node not in joined}):
            raise ReportError(f"{netlist_path}: no wire joins {', '.join(stray)} to the port {net}")
        load = Counter(node for node in nodes if node != port)
        voltages = solve([wire for wire in wires if wire[0] in joined],
                         {node: count * FINGER_CURRENT for node, count in load.items()})
        voltages[port] = 0.0
        return [float(voltages[node]) for node in nodes]

    placed = fingers(mirror)
    if len(real) != len(placed):
        raise ReportError(f"{netlist_path}: {len(real)} real fingers, not the {len(placed)} of {mirror.name}")
    if empty := [drain for drain, terminals in by_branch.items() if not terminals]:
        raise ReportError(f"{netlist_path}: no finger on {', '.join(empty)}")
    source_by_finger = drops(mirror.rail, [terminal for _, terminal in sources])
    branch_of = [net for net, _ in sources]
    drain_drops = [drops(drain, by_branch[drain]) for drain in mirror.drains]
    table = []
    for drain, own in zip(mirror.drains, drain_drops):
        count = len(own)
        current = count * FINGER_CURRENT
        source = [drop for net, drop in zip(branch_of, source_by_finger) if net == drain]
        table.append((sum(own) / count / current, sum(source) / len(source) / current))
    return table


# The two extractions differ in how they split a via array and a contact row into squares.
METHOD_GAP = 0.2


def method_faults(cell, ours, magic):
    """One line for each route where the two extractions differ by more than METHOD_GAP."""
    faults = []
    for drain, mine, theirs in zip(cell.drains, ours, magic):
        for kind, a, b in (("drain", mine[0], theirs[0]), ("source", mine[1], theirs[1])):
            if not math.isfinite(b) or b <= 0 or abs(a - b) > METHOD_GAP * b:
                faults.append(f"{cell.name} {drain}: {kind} route {a:.2f} ohm from klayout.pex against {b:.2f} "
                              f"ohm from Magic, more than {METHOD_GAP:.0%} apart")
    return faults


def matching_table(cells, layout_path, extracted, tech=None):
    """Markdown table of each mirror's branches: units, centroid offset and the route resistances from
    klayout.pex and from Magic's RC netlists in the folder extracted, and the faults between the two."""
    lines = ["| cell | branch | units | drains | centroid offset (um) | drain route (ohm) | drain, Magic (ohm) "
             "| source route (ohm) | source, Magic (ohm) |",
             "|---|---|---|---|---|---|---|---|---|"]
    notes, faults = [], []
    for cell in cells:
        if not isinstance(cell, mirrors.Mirror):
            continue
        pitch = mirror_layout.pcell_device(cell).pitch
        offsets = mirrors.centroid_offsets(cell, pitch)
        ours = mirror_routes(layout_path.format(cell=cell.name), cell, tech)
        magic = magic_routes(Path(extracted) / f"{cell.name}.spice", cell)
        faults += method_faults(cell, ours, magic)
        for branch, (units, offset, mine, theirs) in enumerate(zip(cell.ratio, offsets, ours, magic)):
            lines.append(f"| {cell.name} | {cell.drains[branch]} | {units} | {cell.slots.count(branch)} | "
                         f"{offset:+.3f} | {mine[0]:.2f} | {theirs[0]:.2f} | {mine[1]:.2f} | {theirs[1]:.2f} |")
        pattern = "".join(string.ascii_uppercase[branch] for branch in cell.slots)
        if any(abs(offset) > 1e-9 for offset in offsets):
            notes.append(f"{cell.name}: drains {pattern}, which cannot put every branch's centroid on the "
                         "array centre")
        else:
            notes.append(f"{cell.name}: drains {pattern}, every branch centred")
    if len(lines) == 2:
        raise ReportError("no mos_mirror cell to tabulate")
    return "\n".join(lines + [""] + notes) + "\n", faults
