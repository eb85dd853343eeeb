import math
import string
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from ..cells import capacitor_array, capacitor_layout
from .matching import magic_elements, net_of
from .network import ReportError
from .resistance import Stack, magic_values, mean_route
from .resistor_matching import read_drawing

TOP_STACK = Stack((kit.METAL5, kit.TOPMETAL1), kit.TOPMETAL1_PIN, kit.TOPMETAL1_LABEL, kit.TOPMETAL1,
                  kit.TOPMETAL1)
BOTTOM_STACK = Stack((kit.METAL4, kit.METAL5), kit.METAL5_PIN, kit.METAL5_LABEL, kit.METAL5, kit.METAL5)
MODEL = "cap_cmim"

# LIMITS
# A branch's centroid may sit off the centre of the real units by rounding only. The plate wiring of two
# branches, each over its own branch capacitance, may differ by WIRING_SPREAD, a little over half the 870 ppm
# sigma that the kit's cap_cmim mismatch (1 % over the unit side in um) gives the damping pair's ratio.
CENTROID_TOLERANCE = 1e-6
WIRING_SPREAD = 500e-6


@dataclass(frozen=True)
class Branch:
    """One branch's figures: its units, its centroid offset (x, y) in um, its top and bottom plate routes in
    ohm and the wiring capacitance on its two plate nets in F, None where the extraction lacks the net."""
    units: int
    offset: tuple
    top_route: float
    bottom_route: float
    top_wiring: float | None
    bottom_wiring: float | None


# UNITS OF THE DRAWN CELL
def mims(drawing):
    """Each MIM of the top cell, left to right and top to bottom."""
    index = drawing.layout.find_layer(*kit.MIM)
    if index is None:
        raise ReportError(f"{drawing.path}: no MIM on layer {kit.MIM[0]}/{kit.MIM[1]}")
    found = [polygon.bbox().to_dtype(drawing.layout.dbu)
             for polygon in db.Region(drawing.top.begin_shapes_rec(index)).merged().each()]
    return sorted(found, key=lambda box: (round(-box.center().y, 3), round(box.center().x, 3)))


def plate_net(drawing, layer, box):
    net = drawing.netlist.probe_net(drawing.layers[layer], box.center())
    return net.name if net is not None and net.name else None


def real_units(cell, top_drawing, bottom_drawing):
    """(branch, MIM box) of every real unit, each found by the labelled nets over and under its MIM. A MIM
    with neither plate on a port is a dummy."""
    boxes = mims(top_drawing)
    places = (cell.rows + 2 * cell.dummies) * (cell.columns + 2 * cell.dummies)
    if len(boxes) != places:
        raise ReportError(f"{top_drawing.path}: {len(boxes)} MIMs, not the {places} units and dummies of {cell.name}")
    plates = {cell.plates(branch): branch for branch in range(len(cell.ratio))}
    found = []
    for box in boxes:
        nets = (plate_net(top_drawing, kit.TOPMETAL1, box), plate_net(bottom_drawing, kit.METAL5, box))
        if nets in plates:
            found.append((plates[nets], box))
        elif any(nets):
            where = f"({box.center().x:.3f}, {box.center().y:.3f}) um"
            raise ReportError(f"{top_drawing.path}: the unit at {where} has its top plate on {nets[0] or 'no port'} "
                              f"and its bottom plate on {nets[1] or 'no port'}, which is no branch of {cell.name}")
    return found


def centroid_offsets(cell, units):
    """Each branch's centroid from the centroid of all real units, (x, y) in um."""
    centres = [(box.center().x, box.center().y) for _, box in units]
    middle = (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))
    offsets = []
    for branch in range(len(cell.ratio)):
        own = [centre for (each, _), centre in zip(units, centres) if each == branch]
        if not own:
            raise ReportError(f"{cell.name}: no drawn unit of branch {string.ascii_uppercase[branch]}")
        x = sum(x for x, _ in own) / len(own) - middle[0]
        y = sum(y for _, y in own) / len(own) - middle[1]
        offsets.append((round(x, 9) + 0.0, round(y, 9) + 0.0))
    return offsets


# ROUTES
def plate_pads(net, unit, mims, plate):
    """The PCell's plate of each drawn MIM, keyed as a unit of the net."""
    pads = {}
    for number, box in enumerate(mims, 1):
        dx, dy = box.left - unit.mim.left, box.bottom - unit.mim.bottom
        pads[("unit", f"{net}.{number}", box.center().x, box.center().y)] = db.DBox(
            plate.left + dx, plate.bottom + dy, plate.right + dx, plate.top + dy)
    return pads


def branch_routes(cell, gds_path, tech=None):
    """Per branch: its units, its centroid offset and its top and bottom plate routes in ohm over the drawn
    TopMetal1, Metal5 and Metal4, from the pin to the edge of each unit's plate."""
    top_drawing = read_drawing(gds_path, cell, TOP_STACK)
    bottom_drawing = read_drawing(gds_path, cell, BOTTOM_STACK)
    units = real_units(cell, top_drawing, bottom_drawing)
    offsets = centroid_offsets(cell, units)
    unit = capacitor_layout.pcell_unit(cell)
    resist, contact = magic_values(tech)
    found = []
    for branch, offset in enumerate(offsets):
        own = [box for each, box in units if each == branch]
        top, bottom = cell.plates(branch)
        top_route = mean_route(top_drawing, top, plate_pads(top, unit, own, unit.top), resist, contact)
        bottom_route = mean_route(bottom_drawing, bottom, plate_pads(bottom, unit, own, unit.bottom), resist, contact)
        if not all(math.isfinite(ohm) and ohm > 0 for ohm in (top_route, bottom_route)):
            raise ReportError(f"{cell.name}: {top} or {bottom} has no positive finite route: {top_route}, "
                              f"{bottom_route}")
        found.append((len(own), offset, top_route, bottom_route))
    return found


# MAGIC'S EXTRACTION
def magic_plates(path):
    """Devices as (top, bottom) and capacitors as (a, b, farads) of a flat netlist that Magic extracted."""
    devices, _, capacitors = magic_elements(path, 2, MODEL)
    return devices, capacitors


def net_wiring(capacitors):
    """Wiring capacitance on each net in F, a capacitor between two nets counted on both."""
    totals = {}
    for a, b, farads in capacitors:
        for net in {net_of(a), net_of(b)}:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def extraction_faults(cell, path, devices, totals):
    """A fault for each plate net that the extraction lacks, and for each branch with another unit count."""
    faults = []
    for branch, count in enumerate(cell.ratio):
        top, bottom = cell.plates(branch)
        for net in (top, bottom):
            if net not in totals:
                faults.append(f"{cell.name} {net}: no wiring capacitance on {net} in the extraction {path}")
        joined = sum(1 for a, b in devices if (net_of(a), net_of(b)) == (top, bottom))
        if joined != count:
            faults.append(f"{cell.name} {top} {bottom}: {joined} {MODEL} between {top} and {bottom} in the "
                          f"extraction {path}, not the {count} of branch {string.ascii_uppercase[branch]}")
    return faults


# TABLE
def spread(cell, figures, plate):
    """(most, least, share apart) of the branches' wiring on one plate, each over its branch capacitance, or
    None where a net is missing."""
    wiring = [getattr(branch, f"{plate}_wiring") for branch in figures]
    if any(value is None for value in wiring):
        return None
    shares = [value / capacitor_array.branch_farads(cell, n) for n, value in enumerate(wiring)]
    most = max(range(len(shares)), key=shares.__getitem__)
    least = min(range(len(shares)), key=shares.__getitem__)
    return most, least, shares[most] - shares[least]


def wiring_faults(cell, figures):
    """A fault for a branch off the centre, and one for each plate whose wiring, each over its own branch
    capacitance, spreads by more than WIRING_SPREAD."""
    faults = []
    for n, branch in enumerate(figures):
        if any(abs(value) > CENTROID_TOLERANCE for value in branch.offset):
            top, bottom = cell.plates(n)
            faults.append(f"{cell.name} {top} {bottom}: the centroid of branch {string.ascii_uppercase[n]} lies "
                          f"({branch.offset[0]:+.3f}, {branch.offset[1]:+.3f}) um off the centre of the real units")
    for index, plate in enumerate(("top", "bottom")):
        found = spread(cell, figures, plate)
        if found and found[2] > WIRING_SPREAD:
            most, least, share = found
            wiring = [getattr(branch, f"{plate}_wiring") for branch in figures]
            faults.append(f"{cell.name}: the {plate} plate wiring of {cell.plates(most)[index]} is "
                          f"{wiring[most] * 1e15:.3f} fF and that of {cell.plates(least)[index]} "
                          f"{wiring[least] * 1e15:.3f} fF, {share * 1e6:.0f} ppm of a branch apart, more than "
                          f"{WIRING_SPREAD * 1e6:.0f} ppm")
    return faults


def femtofarads(value):
    return "missing" if value is None else f"{value * 1e15:.3f}"


def spread_note(cell, figures, plate):
    found = spread(cell, figures, plate)
    if found is None:
        return f"{plate} plate spread unknown"
    most, least, share = found
    index = 0 if plate == "top" else 1
    apart = (getattr(figures[most], f"{plate}_wiring") - getattr(figures[least], f"{plate}_wiring")) * 1e15
    return (f"{plate} plate spread {apart:.3f} fF, {cell.plates(most)[index]} over {cell.plates(least)[index]}, "
            f"{share * 1e6:.0f} ppm of a branch")


def capacitor_table(cells, layout_path, extracted, tech=None):
    """Markdown table of each cmim array's branches: centroid offset, plate routes from the drawn metal with
    klayout.pex, and the wiring capacitance of each plate net from Magic's extraction in the folder extracted,
    with the faults found."""
    lines = ["| cell | branch | plates | units | centroid x (um) | centroid y (um) | top route (ohm) "
             "| bottom route (ohm) | top wiring (fF) | bottom wiring (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    notes, faults = [], []
    for cell in cells:
        if not isinstance(cell, capacitor_array.CapacitorArray):
            continue
        routes = branch_routes(cell, layout_path.format(cell=cell.name), tech)
        path = Path(extracted) / f"{cell.name}.spice"
        devices, capacitors = magic_plates(path)
        totals = net_wiring(capacitors)
        faults += extraction_faults(cell, path, devices, totals)
        figures = [Branch(units, offset, top, bottom, *(totals.get(net) for net in cell.plates(n)))
                   for n, (units, offset, top, bottom) in enumerate(routes)]
        faults += wiring_faults(cell, figures)
        for n, branch in enumerate(figures):
            lines.append(f"| {cell.name} | {string.ascii_uppercase[n]} | {' '.join(cell.plates(n))} | "
                         f"{branch.units} | {branch.offset[0]:+.3f} | {branch.offset[1]:+.3f} | "
                         f"{branch.top_route:.2f} | {branch.bottom_route:.2f} | {femtofarads(branch.top_wiring)} | "
                         f"{femtofarads(branch.bottom_wiring)} |")
        rings = "ring" if cell.dummies == 1 else "rings"
        notes.append(f"{cell.name}: units {cell.pattern} inside {cell.dummies} {rings} of dummies, "
                     f"{capacitor_array.unit_farads(cell.side) * 1e15:.1f} fF a unit; "
                     f"{spread_note(cell, figures, 'top')}; {spread_note(cell, figures, 'bottom')}")
    if len(lines) == 2:
        raise ReportError("no cmim_array cell to tabulate")
    return "\n".join(lines + [""] + notes) + "\n", faults
