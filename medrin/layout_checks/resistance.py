import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.pex as pex

from .. import kit
from ..cells import layout
from .network import ReportError, device_leads, solve

METAL1, VIA1 = kit.METAL1, kit.VIA1
METAL2, VIA2, METAL3, VIA3, METAL4 = kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4
VIA4, METAL5 = kit.VIA4, kit.METAL5
TOPVIA1, TOPMETAL1 = kit.TOPVIA1, kit.TOPMETAL1
METAL4_PIN, METAL4_LABEL = kit.METAL4_PIN, kit.METAL4_LABEL

# Magic type of each conductor, and of each via with the conductors below and above it
CONDUCTORS = {METAL1: "allm1", METAL2: "allm2", METAL3: "allm3", METAL4: "allm4", METAL5: "allm5",
              TOPMETAL1: "allm6"}
VIAS = {VIA1: ("via1", METAL1, METAL2), VIA2: ("via2", METAL2, METAL3), VIA3: ("via3", METAL3, METAL4),
        VIA4: ("via4", METAL4, METAL5), TOPVIA1: ("via5", METAL5, TOPMETAL1)}


@dataclass(frozen=True)
class Stack:
    """The conductors of a route, the layers of its pins and labels, and the conductor its pads lie on."""
    conductors: tuple
    pin: tuple
    label: tuple
    labelled: tuple
    pads: tuple

    @property
    def vias(self):
        return {via: value for via, value in VIAS.items()
                if value[1] in self.conductors and value[2] in self.conductors}


EMITTER_STACK = Stack((METAL2, METAL3, METAL4, METAL5), METAL4_PIN, METAL4_LABEL, METAL4, METAL2)

# EMITTER PAD OF THE KIT UNIT, UM FROM THE UNIT ORIGIN
PAD = (-0.925, -0.785, 0.925, 0.77)

MAGIC_TECH = Path("libs.tech", "magic", "ihp-sg13g2.tech")
TAIL = 10e-6
PORT = ("port",)


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


# MAGIC SHEET AND VIA VALUES
def magic_lines(path):
    """Words of every line of a Magic tech file, its include files read in place."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no Magic tech file {path}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "include" and len(words) == 2:
            target = path.parent / words[1]
            if not target.is_file():
                target = path.parent / f"{words[1]}.tech"
            yield from magic_lines(target)
            continue
        yield path, number, words


def magic_value(path, number, words):
    """Ohm of one resist or contact line, or None for types that Magic keeps out of extraction."""
    if len(words) not in (3, 4):
        raise ReportError(f"{path}:{number}: cannot parse {' '.join(words)!r}")
    if words[2] == "None":
        return None
    try:
        milliohm = float(words[2])
    except ValueError:
        raise ReportError(f"{path}:{number}: {words[0]} value {words[2]!r} is not a number") from None
    if not math.isfinite(milliohm) or milliohm <= 0:
        raise ReportError(f"{path}:{number}: {words[0]} value {words[2]} is not a positive resistance")
    return milliohm / 1000


def magic_values(tech=None):
    """Sheet resistance of each resist type in ohm per square and resistance of each contact cut in ohm,
    from the default style of the extract section."""
    tech = Path(tech) if tech else kit.root() / MAGIC_TECH
    tables = {"resist": {}, "contact": {}}
    inside = False
    style = None
    active = True
    for path, number, words in magic_lines(tech):
        head = words[0]
        if not inside:
            inside = words == ["extract"]
            continue
        if head == "end":
            break

        # Magic extracts with the first style and the first of its variants unless told otherwise.
        if head == "style":
            if style is not None:
                break
            style = "".join(words[3:]).split(",")[0] if words[2:3] == ["variants"] else ""
            active = True
        elif head == "variants":
            chosen = "".join(words[1:]).split(",")
            active = style in chosen or "*" in chosen
        elif head in tables and active:
            types = words[1].split("/")[0].strip("()")
            value = magic_value(path, number, words)
            if value is None:
                continue
            if tables[head].setdefault(types, value) != value:
                raise ReportError(f"{path}:{number}: a second {head} value for {types}")

    if not inside:
        raise ReportError(f"{tech}: no extract section")
    needed = {"resist": CONDUCTORS.values(), "contact": [name for name, _, _ in VIAS.values()]}
    for head, names in needed.items():
        if missing := [name for name in names if name not in tables[head]]:
            raise ReportError(f"{tech}: no {head} value for {', '.join(missing)} in the default extract style")
    return tables["resist"], tables["contact"]


# NETS OF THE DRAWN CELL
class Drawing:
    """The top cell of a GDS with the conductors of a stack joined into nets named by its labels."""

    def __init__(self, gds_path, cell_name, stack=EMITTER_STACK):
        self.stack = stack
        self.path = Path(gds_path)
        if not self.path.is_file():
            raise ReportError(f"no GDS {self.path}")
        self.layout = db.Layout()
        self.layout.read(str(self.path))
        self.top = self.layout.cell(cell_name)
        if self.top is None:
            raise ReportError(f"{self.path}: no cell {cell_name}")
        self.indexes = {}
        for layer in (stack.pin, stack.label):
            index = self.layout.find_layer(*layer)
            if index is None:
                raise ReportError(f"{self.path}: no layer {layer_name(layer)}")
            self.indexes[layer] = index
        # A conductor or via layer that the cell does not draw, such as Metal5 without a bus twist, is
        # taken as empty.
        for layer in (*stack.conductors, *stack.vias):
            self.indexes[layer] = self.layout.layer(*layer)

        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {layer: self.netlist.make_layer(self.indexes[layer], layer_name(layer))
                       for layer in (*stack.conductors, *stack.vias)}
        labels = self.netlist.make_text_layer(self.indexes[stack.label], "labels")
        for region in self.layers.values():
            self.netlist.connect(region)
        for via, (_, bottom, upper) in stack.vias.items():
            self.netlist.connect(self.layers[bottom], self.layers[via])
            self.netlist.connect(self.layers[via], self.layers[upper])
        self.netlist.connect(self.layers[stack.labelled], labels)
        self.netlist.extract_netlist()

    def pins(self, name):
        """Pin shapes under the labels of a port, and the net they sit on."""
        stack = self.stack
        texts = db.Texts(self.top.begin_shapes_rec(self.indexes[stack.label]))
        spots = [text.position() for text in texts.each() if text.string == name]
        if not spots:
            raise ReportError(f"{self.path}: no label {name} on layer {layer_name(stack.label)}")
        shapes = list(db.Region(self.top.begin_shapes_rec(self.indexes[stack.pin])).merged().each())
        pins = []
        nets = set()
        for spot in spots:
            where = f"label {name} at {spot.to_dtype(self.layout.dbu)}"
            under = [pin for pin in shapes if pin.inside(spot)]
            if not under:
                raise ReportError(f"{self.path}: {where} sits on no pin of layer {layer_name(stack.pin)}")
            for pin in under:
                if pin not in pins:
                    pins.append(pin)
            net = self.netlist.probe_net(self.layers[stack.labelled], spot)
            if net is None:
                raise ReportError(f"{self.path}: {where} is off layer {layer_name(stack.labelled)}")
            if net.name != name:
                raise ReportError(f"{self.path}: the net under {where} carries the labels {net.name}")
            nets.add(net.cluster_id)
        if len(nets) > 1:
            raise ReportError(f"{self.path}: the labels {name} sit on {len(nets)} separate nets")
        return pins, net

    def net(self, name):
        """Pins and shapes of the net under the labels of a port, each pin inside the labelled conductor."""
        pins, found = self.pins(name)
        shapes = self.shapes(found)
        if not (db.Region(pins) - shapes[self.stack.labelled]).is_empty():
            raise ReportError(f"{self.path}: a pin of {name} reaches beyond its {layer_name(self.stack.labelled)}")
        return pins, shapes

    def shapes(self, net):
        return {layer: self.netlist.shapes_of_net(net, region, True).merged() for layer, region in self.layers.items()}


def emitter_units(cell, net):
    """(letter, x, y) of every unit whose emitter is on net, origins in um."""
    return [(device.letter, x, y) for device, _, x, y in layout.core_units(cell) if device.emitter == net]


def emitter_geometry(drawing, cell, net):
    """Shapes of one emitter net, its pins and the emitter pad of each of its units."""
    pins, shapes = drawing.net(net)
    dbu = drawing.layout.dbu
    units = emitter_units(cell, net)
    if not units:
        raise ReportError(f"{cell.name}: no unit has its emitter on {net}")
    pads = {}
    for letter, x, y in units:
        pad = db.DBox(x + PAD[0], y + PAD[1], x + PAD[2], y + PAD[3])
        if not (db.Region(pad.to_itype(dbu)) - shapes[METAL2]).is_empty():
            raise ReportError(f"{drawing.path}: {net} does not reach the emitter pad of unit {letter} at "
                              f"({x:.3f}, {y:.3f}) um")
        pads[("unit", letter, x, y)] = pad
    return shapes, pins, pads


# RESISTOR NETWORK
def extractor_tech(resist, contact, cuts, stack=EMITTER_STACK):
    tech = pex.RExtractorTech()
    # Keep the elements as drawn, since the pad nodes are merged afterwards and a series chain that
    # simplification folds through a pad could not be split again.
    tech.skip_simplify = True
    for layer in stack.conductors:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = layer[0]
        conductor.resistance = resist[CONDUCTORS[layer]]
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    for layer, (name, bottom, upper) in stack.vias.items():
        if cuts[layer] is None:
            continue
        via = pex.RExtractorTechVia()
        via.cut_layer = layer[0]
        via.bottom_conductor = bottom[0]
        via.top_conductor = upper[0]
        # Magic gives ohm per cut while the extractor takes ohm times cut area.
        via.resistance = contact[name] * cuts[layer]
        via.merge_distance = 0
        tech.add_via(via)
    return tech


def cut_area(drawing, net, layer, region):
    """Area of one cut in um2, or None where the net has no cut on the layer."""
    areas = {polygon.area() for polygon in region.each()}
    if not areas:
        return None
    if len(areas) != 1:
        raise ReportError(f"{drawing.path}: {net} has cuts of {len(areas)} sizes on layer {layer_name(layer)}, "
                          "and the Magic value holds for one cut size")
    return areas.pop() * drawing.layout.dbu ** 2


class Nodes:
    """Node names of an extracted network, with shorted nodes joined."""

    def __init__(self, pads, stack=EMITTER_STACK, pins=0):
        self.pads = pads
        self.stack = stack
        self.pins = pins
        self.parent = {}

    def name(self, node, units):
        if node.type() == pex.RNode.PolygonPort:
            index = node.port_index()
            if node.layer() != self.stack.labelled[0]:
                return units[index]
            if self.stack.pads != self.stack.labelled:
                return PORT
            # Pads on the pin layer follow the pins in one list of ports.
            return PORT if index < self.pins else units[index - self.pins]
        # A pad is one node, so every node on it is that unit's node.
        if node.layer() == self.stack.pads[0]:
            centre = node.location().center()
            for unit, pad in self.pads.items():
                if pad.contains(centre):
                    return unit
        return ("node", node.object_id())

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, a, b):
        kept, dropped = sorted((self.find(a), self.find(b)), key=lambda node: (node != PORT, node[0] == "node"))
        if kept != dropped:
            self.parent[dropped] = kept


def reached(resistors, start):
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    found = {start}
    frontier = [start]
    while frontier:
        for other in neighbours.get(frontier.pop(), []):
            if other not in found:
                found.add(other)
                frontier.append(other)
    return found


def extracted_resistors(drawing, name, shapes, ports, nodes, keys, resist, contact):
    """Resistors of one net between the given ports, extracted with klayout.pex, with the shorted nodes joined.
    A port of the layer that the ports list gives it is named by its place in keys."""
    cuts = {layer: cut_area(drawing, name, layer, shapes[layer]) for layer in drawing.stack.vias}
    network = pex.RNetExtractor(drawing.layout.dbu).extract(extractor_tech(resist, contact, cuts, drawing.stack),
                                                            {layer[0]: region for layer, region in shapes.items()},
                                                            {}, ports)
    elements = [(nodes.name(element.a(), keys), nodes.name(element.b(), keys), element.resistance())
                for element in network.each_element()]
    for a, b, ohm in elements:
        if ohm == 0:
            nodes.join(a, b)
    return [(nodes.find(a), nodes.find(b), ohm) for a, b, ohm in elements if nodes.find(a) != nodes.find(b)]


def route_network(drawing, net, geometry, resist, contact):
    """Resistors of one net from its pin to every unit's pad, and the nodes of each unit's device. Units are
    (key, device, x, y) and pads are keyed by unit."""
    shapes, pins, pads = geometry
    stack = drawing.stack
    dbu = drawing.layout.dbu
    if stack.pads == stack.labelled:
        ports = {stack.labelled[0]: [*pins, *(db.Polygon(pad.to_itype(dbu)) for pad in pads.values())]}
    else:
        ports = {stack.labelled[0]: pins, stack.pads[0]: [pad.to_itype(dbu) for pad in pads.values()]}
    nodes = Nodes(pads, stack, len(pins))
    units = list(pads)
    resistors = extracted_resistors(drawing, net, shapes, ports, nodes, units, resist, contact)

    joined = reached(resistors, PORT)
    for unit in units:
        where = f"unit {unit[1]} at ({unit[2]:.3f}, {unit[3]:.3f}) um"
        if nodes.find(unit) == PORT:
            raise ReportError(f"{drawing.path}: the extracted network of {net} shorts {where} to its pin")
        if nodes.find(unit) not in joined:
            raise ReportError(f"{drawing.path}: the extracted network of {net} does not join {where} to its pin")
    by_device = {}
    for unit in units:
        by_device.setdefault(unit[1], []).append(nodes.find(unit))
    return [resistor for resistor in resistors if resistor[0] in joined], by_device


def mean_route(drawing, net, pads, resist, contact):
    """Mean drop from a port's pin to its pads over their current, every pad drawing the same current. Pads are
    keyed as the units of route_network."""
    pins, shapes = drawing.net(net)
    resistors, by_unit = route_network(drawing, net, (shapes, pins, pads), resist, contact)
    nodes = [node for each in by_unit.values() for node in each]
    voltages = solve(resistors, {node: float(nodes.count(node)) for node in set(nodes)})
    return sum(float(voltages[node]) for node in nodes) / len(nodes) / len(nodes)


def emitter_leads(gds_path, cell, tail=TAIL, tech=None):
    """Per device, the mean drop from its emitter pin to its units over its own current, in ohm, with the
    tail shared equally by every unit on the emitter net and the drawn Metal2 to Metal5 as the lead."""
    drawing = Drawing(gds_path, cell.name)
    nets = dict.fromkeys(device.emitter for device in cell.devices)
    geometry = {net: emitter_geometry(drawing, cell, net) for net in nets}
    resist, contact = magic_values(tech)
    table = {}
    for net in nets:
        table.update(device_leads(*route_network(drawing, net, geometry[net], resist, contact), tail))
    if bad := {letter: ohm for letter, ohm in table.items() if not math.isfinite(ohm) or ohm <= 0}:
        raise ReportError(f"{drawing.path}: emitter leads without a positive finite figure: {bad}")
    if unplaced := [device.letter for device in cell.devices if device.letter not in table]:
        raise ReportError(f"{cell.name}: no unit of {', '.join(unplaced)} in the pattern rows")
    return {device.letter: table[device.letter] for device in cell.devices}


# TWO METHODS
def method_gap(extracted, modelled):
    """Largest relative difference of the extracted figures from the route model, and its device."""
    if not extracted or set(extracted) != set(modelled):
        raise ReportError(f"the two tables name different devices: {sorted(extracted)} and {sorted(modelled)}")
    gaps = {letter: abs(extracted[letter] - modelled[letter]) / modelled[letter] for letter in extracted}
    worst = max(gaps, key=gaps.get)
    return float(gaps[worst]), worst
