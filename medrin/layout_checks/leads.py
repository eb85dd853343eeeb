import math
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import kit
from ..cells import layout
from ..cells.netlist import PARAMETERS, unit_line
from .matching import magic_elements
from .network import ReportError, extracted_text, solve
from .resistance import Drawing, Stack, magic_values, route_network

LEAD_STACK = Stack((kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5), kit.METAL4_PIN, kit.METAL4_LABEL,
                   kit.METAL4, kit.METAL1)
ROLES = ("collector", "base", "emitter")
MAGIC_MODEL = "npn13g2"
COMMAND = "medrin extract"

# The leads are ratios of drop to current, so any unit current gives them.
UNIT_CURRENT = 1e-6


# UNITS AND THEIR TERMINAL METAL
def terminal_boxes():
    """The kit unit's Metal1 under its collector, base and emitter, as (x0, y0, x1, y1) about the unit origin."""
    polygons, _ = layout.unit_shapes()
    marks = {"collector": (0.0, layout.COLLECTOR_Y), "base": (0.0, layout.BASE_Y), "emitter": (0.0, 0.0)}
    metal = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == kit.METAL1]
    boxes = {}
    for role, point in marks.items():
        under = [polygon for polygon in metal if polygon.contain(point)]
        if len(under) != 1:
            raise ReportError(f"the kit's npn13G2 unit has {len(under)} Metal1 shapes on its {role}, not one")
        (x0, y0), (x1, y1) = under[0].bounding_box()
        boxes[role] = (x0, y0, x1, y1)
    return boxes


# LEAD EXTRACTION
def net_leads(drawing, net, members, box, resist, contact):
    """Per unit of one net, the drop from the net's pin to the unit's terminal over one unit's current, every
    unit on the net drawing the same current."""
    pins, shapes = drawing.net(net)
    dbu = drawing.layout.dbu
    pads = {}
    for device, number, x, y in members:
        key = ("unit", f"{device.letter}{number}", x, y)
        pad = db.DBox(x + box[0], y + box[1], x + box[2], y + box[3])
        if not (db.Region(pad.to_itype(dbu)) - shapes[kit.METAL1]).is_empty():
            raise ReportError(f"{drawing.path}: {net} does not reach the Metal1 of unit {device.letter}{number} "
                              f"at ({x:.3f}, {y:.3f}) um")
        pads[key] = pad
    resistors, by_unit = route_network(drawing, net, (shapes, pins, pads), resist, contact)
    nodes = {name: found[0] for name, found in by_unit.items()}
    load = Counter(nodes.values())
    voltages = solve(resistors, {node: count * UNIT_CURRENT for node, count in load.items()})
    return {name: float(voltages[node]) / UNIT_CURRENT for name, node in nodes.items()}


def unit_leads(gds_path, cell, tech=None):
    """Per unit name (XQ without the prefix, such as A1), its collector, base and emitter lead in ohm, from the
    drawn Metal1 to Metal5 extracted with klayout.pex."""
    drawing = Drawing(gds_path, cell.name, LEAD_STACK)
    resist, contact = magic_values(tech)
    boxes = terminal_boxes()
    places = layout.core_units(cell)
    if not places:
        raise ReportError(f"{cell.name}: the pattern rows hold no unit")
    table = {f"{device.letter}{number}": {} for device, number, _, _ in places}
    for role in ROLES:
        for net in dict.fromkeys(getattr(device, role) for device in cell.devices):
            members = [place for place in places if getattr(place[0], role) == net]
            for name, ohm in net_leads(drawing, net, members, boxes[role], resist, contact).items():
                if not math.isfinite(ohm) or ohm <= 0:
                    raise ReportError(f"{drawing.path}: the {role} lead of unit {name} is {ohm} ohm")
                table[name][role] = ohm
    return table


# MAGIC'S NETLIST
def magic_subcircuit(path, cell):
    """Magic's devices and capacitors of one cell, with its .subckt line checked against the cell's ports."""
    path = Path(path)
    devices, resistors, capacitors = magic_elements(path, 4, MAGIC_MODEL)
    heads = [line.split() for line in extracted_text(path).splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ReportError(f"{path}: {len(heads)} .subckt lines, not one")
    if heads[0][1:] != [cell.name, *cell.ports]:
        raise ReportError(f"{path}: the subcircuit is {' '.join(heads[0][1:])}, not {cell.name} "
                          f"{' '.join(cell.ports)}")
    if resistors:
        raise ReportError(f"{path}: Magic's netlist already has {len(resistors)} resistors; extract the cell with "
                          "capacitance only")
    known = set(cell.ports)
    for a, b, value in capacitors:
        if stray := {a, b} - known:
            raise ReportError(f"{path}: a capacitor on {', '.join(sorted(stray))}, which is no port of {cell.name}")
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{path}: a capacitor of {value} F between {a} and {b}")
    return devices, capacitors


def check_devices(path, cell, devices, places):
    """Magic's devices must be the pattern's units plus dummies shorted to VSS."""
    drawn = Counter((device.collector, device.base, device.emitter, "VSS") for device, _, _, _ in places)
    found = Counter(device for device in devices if set(device) != {"VSS"})
    if found != drawn:
        extra = ", ".join(f"{count} on {' '.join(nodes)}" for nodes, count in (found - drawn).items())
        missing = ", ".join(f"{count} on {' '.join(nodes)}" for nodes, count in (drawn - found).items())
        raise ReportError(f"{path}: Magic's npn13G2 units are not those of {cell.name}'s pattern; "
                          f"extra: {extra or 'none'}; missing: {missing or 'none'}")


# OWN EXTRACTED NETLIST
def netlist(cell, magic_path, leads, gds_path):
    """The cell with Magic's capacitors and one lead resistor from each unit terminal to its net. A unit
    terminal is the piece NET__n of its net, numbered along the units."""
    devices, capacitors = magic_subcircuit(magic_path, cell)
    places = layout.core_units(cell)
    check_devices(magic_path, cell, devices, places)
    drawn = {f"{device.letter}{number}" for device, number, _, _ in places}
    if set(leads) != drawn:
        stray, lost = sorted(set(leads) - drawn), sorted(drawn - set(leads))
        raise ReportError(f"{cell.name}: the lead table names units {', '.join(stray) or 'none'} that the pattern "
                          f"does not draw, and misses {', '.join(lost) or 'none'}")

    pieces = Counter()
    units, resistors = [], []
    for device, number, _, _ in places:
        name = f"{device.letter}{number}"
        nodes = []
        for role in ROLES:
            net = getattr(device, role)
            if role not in leads[name]:
                raise ReportError(f"{cell.name}: unit {name} has no {role} lead")
            pieces[net] += 1
            node = f"{net}__{pieces[net]}"
            nodes.append(node)
            resistors.append(f"R{net}_{pieces[net]} {node} {net} {leads[name][role]:.6g}")
        units.append(unit_line(device, number, nodes))
    dummies = [f"XD{number} VSS VSS VSS VSS npn13G2 {PARAMETERS}"
               for number in range(1, sum(set(device) == {"VSS"} for device in devices) + 1)]
    wiring = [f"Cw{number} {a} {b} {value:.6g}" for number, (a, b, value) in enumerate(capacitors)]

    lines = [f"* {cell.name}: Magic's wiring capacitance from {magic_path} and one klayout.pex lead resistor a "
             f"unit terminal from {gds_path}, written by {COMMAND}",
             f".subckt {cell.name} {' '.join(cell.ports)}",
             "* UNITS", *units,
             "* DUMMIES", *dummies,
             "* LEADS", *resistors,
             "* WIRING", *wiring,
             f".ends {cell.name}", ""]
    return "\n".join(lines)


def write(cell, magic_folder, folder, layouts, tech=None):
    """Extract one cell's leads and write folder/CELL.spice; returns its path."""
    gds = Path(str(layouts).format(cell=cell.name))
    magic = Path(magic_folder) / f"{cell.name}.spice"
    if not magic.is_file():
        raise ReportError(f"no netlist {magic} from signoff extract")
    text = netlist(cell, magic, unit_leads(gds, cell, tech), gds)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(text)
    return path
