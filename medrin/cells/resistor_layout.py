from dataclasses import dataclass

import gdstk

from .. import kit
from ..kit import pcell
from . import rings
from .layout import rectangle, square
from .mirror_layout import Box, boxes, outline

POLYRES = (128, 0)

# PCELL SHAPES LEFT OUT
# The kit marks the two heads with Metal1 pins. Our own tracks carry the nets, so those pins and every
# PCell text go.
DROPPED = {kit.METAL1_PIN}

# ROW, UM
# Neighbouring SalBlock and EXTBlock keep 0.6 um apart, clear of Sal.b and EXTB.b.
SEGMENT_GAP = 1.0

# TRACKS, UM
FIRST_TRACK = 0.8
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
VIA_PAD = 0.29
VIA_ENCLOSURE = 0.05
PIN_LENGTH = 1.0
PIN_GAP = 0.5

# SUBSTRATE RING, UM
RING_WIDTH = rings.WIDTH
RING_SIDE = 1.0
RING_GAP = 0.5


@dataclass
class Segment:
    """The PCell's shapes of one segment, its body and its bottom and top heads."""
    polygons: list
    body: Box
    bottom: Box
    top: Box
    extent: Box


def pcell_segment(cell):
    """One straight rppd segment of the cell's size, drawn by the kit's PCell."""
    parameters = {"w": f"{cell.width:.10g}u", "l": f"{cell.length:.10g}u", "b": "0"}
    polygons, _ = pcell.flat_shapes("rppd", parameters, DROPPED)

    heads = sorted(boxes(polygons, kit.METAL1), key=lambda box: box.bottom)
    bodies = boxes(polygons, POLYRES)
    if len(heads) != 2 or len(bodies) != 1:
        raise kit.KitError(f"the rppd PCell of {parameters} drew {len(heads)} Metal1 heads and {len(bodies)} "
                           "bodies, not 2 and 1")
    extent = outline([Box(x0, y0, x1, y1) for (x0, y0), (x1, y1) in
                      (polygon.bounding_box() for polygon in polygons)])
    return Segment(polygons, bodies[0], heads[0], heads[1], extent)


def pitch(cell):
    return cell.width + SEGMENT_GAP


def segment_x(cell, position):
    """Offset of a segment's PCell origin, position 0 being the left dummy."""
    return position * pitch(cell)


def snapped(value):
    """The nearest point of the 5 nm grid. A head of a width off the 10 nm grid has its centre between two."""
    return round(value / kit.GRID) * kit.GRID


def real_positions(cell):
    return [cell.dummies + n for n in range(len(cell.order))]


# TRACKS
def side_nets(cell):
    """The nets with a head on each side, in track order from the row outward: by branch, A end first."""
    heads = cell.heads()
    order = [node for branch in range(len(cell.ratio)) for node in cell.nodes(branch)]
    found = {}
    for side, index in (("bottom", 0), ("top", 1)):
        present = {pair[index] for pair in heads}
        found[side] = [net for net in order if net in present]
    return found


def track_levels(cell, segment):
    """Centre y of each net's track, below the bottom heads or above the top heads."""
    levels = {}
    nets = side_nets(cell)
    for n, net in enumerate(nets["bottom"]):
        levels[net] = ("bottom", segment.bottom.bottom - FIRST_TRACK - n * TRACK_PITCH)
    for n, net in enumerate(nets["top"]):
        levels[net] = ("top", segment.top.top + FIRST_TRACK + n * TRACK_PITCH)
    return levels


def via_columns(head):
    """x of the Via1 across a head's stub, as many as fit."""
    span = head.right - head.left - 2 * VIA_ENCLOSURE
    count = max(1, int((span + kit.VIA1_SPACE) / (kit.VIA_SIZE + kit.VIA1_SPACE) + 1e-9))
    step = kit.VIA_SIZE + kit.VIA1_SPACE
    first = snapped(head.centre) - (count - 1) * step / 2
    return [first + n * step for n in range(count)]


def ring_box(cell, segment):
    """Inner edge of the substrate ring."""
    levels = [y for _, y in track_levels(cell, segment).values()]
    lowest = min(levels) - TRACK_WIDTH / 2
    highest = max(levels) + TRACK_WIDTH / 2
    right = segment_x(cell, cell.positions - 1) + segment.extent.right
    return Box(segment.extent.left - RING_SIDE, lowest - RING_GAP, right + RING_SIDE, highest + RING_GAP)


def stubs(top, cell, segment, levels):
    """Each real head on Metal1 out to its own track, with Via1 there. Returns the via x of each net."""
    reach = {}
    for position, nets in zip(real_positions(cell), cell.heads()):
        dx = segment_x(cell, position)
        for head, net in zip((segment.bottom, segment.top), nets):
            side, y = levels[net]
            left, right = head.left + dx, head.right + dx
            if side == "bottom":
                rectangle(top, kit.METAL1, left, y - VIA_PAD / 2, right, head.top)
            else:
                rectangle(top, kit.METAL1, left, head.bottom, right, y + VIA_PAD / 2)
            columns = via_columns(Box(left, head.bottom, right, head.top))
            for x in columns:
                square(top, kit.VIA1, x, y, kit.VIA_SIZE)
            reach.setdefault(net, []).extend(columns)
    return reach


def tracks(top, cell, levels, reach, ring):
    """Metal2 tracks over their vias. A port's track runs on left across the ring to its pin."""
    start = ring.left - RING_WIDTH - PIN_GAP - PIN_LENGTH
    end_cap = kit.VIA_SIZE / 2 + VIA_ENCLOSURE
    for net, (_, y) in levels.items():
        left = min(reach[net]) - end_cap
        right = max(reach[net]) + end_cap
        if net in cell.ports:
            left = start
            rectangle(top, kit.METAL2_PIN, start, y - TRACK_WIDTH / 2, start + PIN_LENGTH, y + TRACK_WIDTH / 2)
            top.add(gdstk.Label(net, (start + PIN_LENGTH / 2, y), layer=kit.METAL2_LABEL[0],
                                texttype=kit.METAL2_LABEL[1]))
        rectangle(top, kit.METAL2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


# DUMMIES AND RING
def dummy_ties(top, cell, segment, ring):
    """Both heads of the dummies at each end on a Metal2 strap to the side of the ring, with Via1 at every head
    and on the ring, so that lvs drops the dummies as shorted devices.

    The straps run on Metal2 so that the ring's Metal1 stays a plain loop.
    """
    ends = ((range(cell.dummies), ring.left - RING_WIDTH / 2),
            (range(cell.positions - cell.dummies, cell.positions), ring.right + RING_WIDTH / 2))
    for head in (segment.bottom, segment.top):
        y = (head.bottom + head.top) / 2
        for positions, ring_x in ends:
            if not positions:
                continue
            xs = [snapped(segment_x(cell, position) + head.centre) for position in positions] + [ring_x]
            for x in xs:
                square(top, kit.VIA1, x, y, kit.VIA_SIZE)
            rectangle(top, kit.METAL2, min(xs) - VIA_PAD / 2, head.bottom, max(xs) + VIA_PAD / 2, head.top)


def substrate_ring(top, ring):
    """The closed ptap ring that ties the resistors' body, with the VSS pin at its lower left corner."""
    outer = rings.tap_ring(top, "ptap", rings.Box(ring.left, ring.bottom, ring.right, ring.top), RING_WIDTH)
    rectangle(top, kit.METAL1_PIN, outer.left, outer.bottom, outer.left + PIN_LENGTH, outer.bottom + RING_WIDTH)
    top.add(gdstk.Label("VSS", (outer.left + PIN_LENGTH / 2, outer.bottom + RING_WIDTH / 2),
                        layer=kit.METAL1_LABEL[0], texttype=kit.METAL1_LABEL[1]))


def draw(cell):
    segment = pcell_segment(cell)
    top = gdstk.Cell(cell.name)
    for position in range(cell.positions):
        dx = segment_x(cell, position)
        for polygon in segment.polygons:
            top.add(polygon.copy().translate(dx, 0))

    levels = track_levels(cell, segment)
    ring = ring_box(cell, segment)
    reach = stubs(top, cell, segment, levels)
    tracks(top, cell, levels, reach, ring)
    dummy_ties(top, cell, segment, ring)
    substrate_ring(top, ring)
    return top
