import math
import string

import klayout.db as db

from .. import kit
from ..cells import resistor_array, resistor_layout
from .network import ReportError, solve
from .resistance import PORT, Drawing, Nodes, Stack, extracted_resistors, magic_values, mean_route, reached

STACK = Stack((kit.METAL1, kit.METAL2), kit.METAL2_PIN, kit.METAL2_LABEL, kit.METAL2, kit.METAL1)
HEAD = ("head",)

# LIMITS
# A branch's centroid may sit off the centre by rounding only. Its wiring, taken relative to the branch, may
# differ from another branch's by this much before the table calls it a fault.
CENTROID_TOLERANCE = 1e-6
WIRING_SPREAD = 1e-3


# SEGMENTS OF THE DRAWN CELL
def read_drawing(gds_path, cell, stack=STACK):
    try:
        return Drawing(gds_path, cell.name, stack)
    except RuntimeError as fault:
        raise ReportError(f"{gds_path} is not a readable GDS: {str(fault).splitlines()[0]}") from None


def bodies(drawing):
    """Each rppd body of the top cell, left to right."""
    index = drawing.layout.find_layer(*resistor_layout.POLYRES)
    if index is None:
        raise ReportError(f"{drawing.path}: no rppd body on layer {resistor_layout.POLYRES[0]}/"
                          f"{resistor_layout.POLYRES[1]}")
    found = [polygon.bbox() for polygon in db.Region(drawing.top.begin_shapes_rec(index)).merged().each()]
    return sorted((box.to_dtype(drawing.layout.dbu) for box in found), key=lambda box: box.left)


def head_pads(drawing, cell, segment):
    """The bottom and top head of each drawn body, as the PCell places them beside its body."""
    width = segment.body.right - segment.body.left
    pads = []
    for box in bodies(drawing):
        if max(abs(box.width() - width), abs(box.bottom - segment.body.bottom), abs(box.top - segment.body.top)) > 1e-6:
            raise ReportError(f"{drawing.path}: the rppd body at x = {box.left:.3f} um is not the "
                              f"{cell.width:g} um by {cell.length:g} um segment of {cell.name}")
        dx = box.left - segment.body.left
        pads.append(tuple(db.DBox(head.left + dx, head.bottom, head.right + dx, head.top)
                          for head in (segment.bottom, segment.top)))
    if len(pads) != cell.positions:
        raise ReportError(f"{drawing.path}: {len(pads)} rppd bodies, not the {cell.positions} segments of {cell.name}")
    return pads


def head_nets(drawing, pads):
    """The Metal1 net under each head."""
    nets = []
    for number, pair in enumerate(pads):
        found = []
        for pad in pair:
            net = drawing.netlist.probe_net(drawing.layers[kit.METAL1], pad.center())
            if net is None:
                raise ReportError(f"{drawing.path}: no Metal1 on the head of segment {number} at "
                                  f"({pad.center().x:.3f}, {pad.center().y:.3f}) um")
            found.append(net)
        nets.append(found)
    return nets


def chains(nets):
    """Segments joined through their heads' nets, each as a set of segment numbers."""
    parent = list(range(len(nets)))

    def find(number):
        while parent[number] != number:
            number = parent[number]
        return number

    first = {}
    for number, pair in enumerate(nets):
        for net in pair:
            parent[find(number)] = find(first.setdefault(net.cluster_id, number))
    groups = {}
    for number in range(len(nets)):
        groups.setdefault(find(number), set()).add(number)
    return list(groups.values())


# ROUTES
def link_route(drawing, net, pads, resist, contact):
    """Resistance of a link from one head to the other."""
    shapes = drawing.shapes(net)
    name = f"the link of segments {pads[0][0]} and {pads[1][0]}"
    ends = {PORT: pads[0][1], HEAD: pads[1][1]}

    # The two heads are ports of the Metal1 layer, numbered as given.
    nodes = Nodes(ends, STACK)
    ports = {kit.METAL1[0]: [pad.to_itype(drawing.layout.dbu) for pad in ends.values()]}
    resistors = extracted_resistors(drawing, name, shapes, ports, nodes, list(ends), resist, contact)
    joined = reached(resistors, PORT)
    if nodes.find(HEAD) == PORT or nodes.find(HEAD) not in joined:
        raise ReportError(f"{drawing.path}: the extracted network of {name} does not run from head to head")
    voltages = solve([resistor for resistor in resistors if resistor[0] in joined], {nodes.find(HEAD): 1.0})
    return float(voltages[nodes.find(HEAD)])


def branch_figures(drawing, cell, tech=None):
    """Per branch: its segments, its centroid offset from the centre of the row in um, and its A route, links
    and B route in ohm over the drawn Metal1 and Metal2, the heads' contacts left to the device."""
    segment = resistor_layout.pcell_segment(cell)
    pads = head_pads(drawing, cell, segment)
    nets = head_nets(drawing, pads)
    groups = chains(nets)
    resist, contact = magic_values(tech)
    centres = [pair[0].center().x for pair in pads]
    centre = sum(centres) / len(centres)

    figures = []
    for branch in range(len(cell.ratio)):
        ends = cell.ends(branch)
        clusters = [drawing.pins(end)[1].cluster_id for end in ends]
        on_end = [[(number, pair[side]) for number, pair in enumerate(pads) for side in (0, 1)
                   if nets[number][side].cluster_id == cluster] for cluster in clusters]
        for end, heads in zip(ends, on_end):
            if not heads:
                raise ReportError(f"{drawing.path}: port {end} reaches no rppd head")
        group = next(group for group in groups if on_end[0][0][0] in group)
        if on_end[1][0][0] not in group:
            raise ReportError(f"{drawing.path}: {ends[0]} and {ends[1]} lie on no one chain of segments")
        if len(group) != cell.ratio[branch]:
            raise ReportError(f"{drawing.path}: branch {string.ascii_uppercase[branch]} joins {len(group)} "
                              f"segments, not the {cell.ratio[branch]} of {cell.name}")

        routes = [mean_route(drawing, end, {("segment", number, pad.center().x, pad.center().y): pad
                                            for number, pad in heads}, resist, contact)
                  for end, heads in zip(ends, on_end)]
        links = {}
        for number in sorted(group):
            for side in (0, 1):
                net = nets[number][side]
                if net.cluster_id not in clusters:
                    links.setdefault(net.cluster_id, (net, []))[1].append((number, pads[number][side]))
        link_ohms = 0.0
        for net, heads in links.values():
            if len(heads) != 2:
                raise ReportError(f"{drawing.path}: a link of branch {string.ascii_uppercase[branch]} joins "
                                  f"{len(heads)} heads, not 2")
            link_ohms += link_route(drawing, net, heads, resist, contact)
        offset = sum(centres[number] for number in group) / len(group) - centre
        figures.append((len(group), offset, routes[0], link_ohms, routes[1]))
    if bad := [row for row in figures if not all(math.isfinite(value) for value in row[1:])
               or not all(value > 0 for value in (row[2], row[4]))]:
        raise ReportError(f"{cell.name}: routes without a positive finite resistance: {bad}")
    return figures


# TABLE
def wiring_faults(cell, figures):
    """A fault for a branch off the centre, and one where the branches' wiring, each over its own branch
    resistance, spreads by more than WIRING_SPREAD."""
    faults = []
    letters = string.ascii_uppercase
    for branch, (_, offset, *_) in enumerate(figures):
        if abs(offset) > CENTROID_TOLERANCE:
            faults.append(f"{cell.name} {letters[branch]}: centroid {offset:+.3f} um off the centre of the row")
    shares = [(a + links + b) / resistor_array.branch_ohms(cell, branch)
              for branch, (_, _, a, links, b) in enumerate(figures)]
    most = max(range(len(shares)), key=shares.__getitem__)
    least = min(range(len(shares)), key=shares.__getitem__)
    if shares[most] - shares[least] > WIRING_SPREAD:
        faults.append(f"{cell.name}: the wiring of branch {letters[most]} is {shares[most] * 1e6:.0f} ppm of it and "
                      f"that of branch {letters[least]} {shares[least] * 1e6:.0f} ppm, more than "
                      f"{WIRING_SPREAD * 1e6:.0f} ppm apart")
    return faults


def resistor_table(cells, layout_path, tech=None):
    """Markdown table of each rppd array's branches: centroid offset, routes from the drawn metal with
    klayout.pex, and the branch resistance from the kit's PCell formula, with the faults found."""
    lines = ["| cell | branch | segments | joined | centroid offset (um) | A route (ohm) | links (ohm) "
             "| B route (ohm) | branch (ohm) | wiring (ppm) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    notes, faults = [], []
    for cell in cells:
        if not isinstance(cell, resistor_array.ResistorArray):
            continue
        drawing = read_drawing(layout_path.format(cell=cell.name), cell)
        figures = branch_figures(drawing, cell, tech)
        faults += wiring_faults(cell, figures)
        for branch, (count, offset, a, links, b) in enumerate(figures):
            ohms = resistor_array.branch_ohms(cell, branch)
            lines.append(f"| {cell.name} | {string.ascii_uppercase[branch]} | {count} | {cell.connection} | "
                         f"{offset:+.3f} | {a:.2f} | {links:.2f} | {b:.2f} | {ohms:.0f} | "
                         f"{(a + links + b) / ohms * 1e6:.0f} |")
        pattern = "".join(string.ascii_uppercase[branch] for branch in cell.order)
        notes.append(f"{cell.name}: segments {'.' * cell.dummies}{pattern}{'.' * cell.dummies} at a "
                     f"{resistor_layout.pitch(cell):g} um pitch, dummies as dots")
    if len(lines) == 2:
        raise ReportError("no rppd_array cell to tabulate")
    return "\n".join(lines + [""] + notes) + "\n", faults
