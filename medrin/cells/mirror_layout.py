from dataclasses import dataclass

import gdstk

from .. import kit
from ..kit import pcell
from . import rings
from .layout import rectangle, square

# PCELL SHAPES LEFT OUT
# The kit marks a MOS PCell's pins on Metal1 and GatPoly and its body on the Substrate layer. Our own
# tracks and ring carry the nets, so those shapes and every PCell text go.
DROPPED = {kit.METAL1_PIN, kit.GATPOLY_PIN, kit.SUBSTRATE}

# GATE STRAP, UM
# The strap starts above the fingers' end caps, so the S/D contacts keep their space to it.
STRAP_GAP = 0.12
STRAP_HEIGHT = 0.5
GATE_BAR = 0.3
OXIDE_OVER_POLY = 0.4

# TRACKS, UM
STRIP_WIDTH = 0.16
VIA_PAD = 0.29
FIRST_TRACK = 0.8
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
LINK_WIDTH = 0.3
LINK_PAD = 0.4
PIN_LENGTH = 1.0
PIN_GAP = 0.5

# BODY RING, UM
RING_WIDTH = 0.5
RING_SIDE = 1.5
RING_TOP = 1.2
RING_BOTTOM = 0.5
WELL_OVER_RING = 0.5


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.left, self.bottom, self.right, self.top = x0, y0, x1, y1

    @property
    def centre(self):
        return (self.left + self.right) / 2


@dataclass
class Drawn:
    """The PCell's shapes and where it put its S/D strips, its gates and its diffusion."""
    polygons: list
    regions: list
    gates: list
    active: Box
    oxide: Box

    @property
    def pitch(self):
        return self.gates[1].centre - self.gates[0].centre


def boxes(polygons, layer):
    found = []
    for polygon in polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Box(x0, y0, x1, y1))
    return sorted(found, key=lambda box: box.left)


def outline(found):
    return Box(min(box.left for box in found), min(box.bottom for box in found),
               max(box.right for box in found), max(box.top for box in found))


def pcell_device(mirror):
    """The kit's multi-finger PCell of every gate of the mirror, its dummies included."""
    parameters = {"w": f"{mirror.finger_width * mirror.gates:.10g}u", "l": f"{mirror.length:.10g}u",
                  "ng": str(mirror.gates)}
    polygons, _ = pcell.flat_shapes(mirror.pcell, parameters, DROPPED)

    regions = boxes(polygons, kit.METAL1)
    gates = boxes(polygons, kit.GATPOLY)
    active = boxes(polygons, kit.ACTIV)
    oxide = boxes(polygons, kit.THICK_GATE_OXIDE)
    if len(regions) != mirror.gates + 1 or len(gates) != mirror.gates or not active or not oxide:
        raise kit.KitError(f"the {mirror.pcell} PCell of {mirror.gates} gates drew {len(regions)} S/D strips and "
                           f"{len(gates)} gates, not {mirror.gates + 1} and {mirror.gates}")
    return Drawn(polygons, regions, gates, outline(active), outline(oxide))


def region_nets(mirror):
    """Net of each S/D region left to right: the rail at both ends and between slots, a drain in each slot."""
    nets = [mirror.rail, mirror.rail]
    for branch in mirror.slots:
        nets += [mirror.drains[branch], mirror.rail]
    return nets + [mirror.rail]


def track_levels(mirror, active):
    """Centre y of the rail track and of each drain track below the diffusion."""
    nets = [mirror.rail, *mirror.drains]
    return {net: active.bottom - FIRST_TRACK - n * TRACK_PITCH for n, net in enumerate(nets)}


def ring_box(mirror, drawn):
    """Inner edge of the body ring."""
    lowest = min(track_levels(mirror, drawn.active).values()) - TRACK_WIDTH / 2
    strap_top = drawn.active.top + STRAP_GAP + STRAP_HEIGHT
    return Box(drawn.active.left - RING_SIDE, lowest - RING_BOTTOM, drawn.active.right + RING_SIDE,
               strap_top + RING_TOP)


# GATES
def gate_strap(top, mirror, drawn):
    """Poly strap over the real gates with a contact on each, and each dummy gate contacted to the end strip
    beside it, which is on the rail."""
    bottom = drawn.active.top + STRAP_GAP
    upper = bottom + STRAP_HEIGHT
    middle = (bottom + upper) / 2
    real = drawn.gates[1:-1]
    rectangle(top, kit.GATPOLY, real[0].left, bottom, real[-1].right, upper)
    for gate in real:
        square(top, kit.CONT, gate.centre, middle, kit.CONT_SIZE)
    rectangle(top, kit.METAL1, real[0].centre - GATE_BAR / 2, middle - GATE_BAR / 2, real[-1].centre + GATE_BAR / 2,
              middle + GATE_BAR / 2)

    for gate, strip in ((drawn.gates[0], drawn.regions[0]), (drawn.gates[-1], drawn.regions[-1])):
        rectangle(top, kit.GATPOLY, gate.left, gate.top - 0.01, gate.right, upper)
        square(top, kit.CONT, gate.centre, middle, kit.CONT_SIZE)
        left, right = sorted((strip.centre, gate.centre))
        rectangle(top, kit.METAL1, left - GATE_BAR / 2, middle - GATE_BAR / 2, right + GATE_BAR / 2,
                  middle + GATE_BAR / 2)
        rectangle(top, kit.METAL1, strip.centre - STRIP_WIDTH / 2, strip.top - 0.01, strip.centre + STRIP_WIDTH / 2,
                  middle)

    # The thick oxide must cover the strap as it covers the gates.
    oxide = drawn.oxide
    rectangle(top, kit.THICK_GATE_OXIDE, oxide.left, oxide.bottom, oxide.right,
              max(oxide.top, upper + OXIDE_OVER_POLY))
    return middle


def link_x(mirror, drawn):
    """Where the gates go down to the diode's drain track: over the gate right of the array centre."""
    return drawn.gates[len(mirror.slots) + 1].centre


def diode_link(top, mirror, drawn, bar_y, levels):
    """The gate bar to the diode's drain track: Via1 and Via2 on the bar, Metal3 down, Via2 on the track."""
    x = link_x(mirror, drawn)
    track_y = levels[mirror.drains[0]]
    square(top, kit.VIA1, x, bar_y, kit.VIA_SIZE)
    square(top, kit.METAL2, x, bar_y, LINK_PAD)
    square(top, kit.VIA2, x, bar_y, kit.VIA_SIZE)
    square(top, kit.VIA2, x, track_y, kit.VIA_SIZE)
    rectangle(top, kit.METAL3, x - LINK_WIDTH / 2, track_y - LINK_WIDTH / 2, x + LINK_WIDTH / 2,
              bar_y + LINK_WIDTH / 2)


# S/D STRIPS AND TRACKS
def strips(top, mirror, drawn, levels):
    """Each S/D strip down to its own track, with Via1 there. Returns the x of every strip of each net."""
    reach = {}
    for region, net in zip(drawn.regions, region_nets(mirror)):
        y = levels[net]
        rectangle(top, kit.METAL1, region.centre - STRIP_WIDTH / 2, y, region.centre + STRIP_WIDTH / 2,
                  region.bottom + 0.01)
        square(top, kit.METAL1, region.centre, y, VIA_PAD)
        square(top, kit.VIA1, region.centre, y, kit.VIA_SIZE)
        reach.setdefault(net, []).append(region.centre)
    return reach


def tracks(top, mirror, levels, reach, ring, link):
    """Metal2 tracks from their pins left of the ring to their last strip, and the diode's on to the gate link.
    The rail runs on across the ring and takes Via1 to it on both sides."""
    start = ring.left - RING_WIDTH - PIN_GAP - PIN_LENGTH
    for net, y in levels.items():
        end = max(reach[net] + ([link] if net == mirror.drains[0] else [])) + VIA_PAD / 2
        if net == mirror.rail:
            end = ring.right + RING_WIDTH
            for x in (ring.left - RING_WIDTH / 2, ring.right + RING_WIDTH / 2):
                square(top, kit.VIA1, x, y, kit.VIA_SIZE)
        rectangle(top, kit.METAL2, start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
        rectangle(top, kit.METAL2_PIN, start, y - TRACK_WIDTH / 2, start + PIN_LENGTH, y + TRACK_WIDTH / 2)
        top.add(gdstk.Label(net, (start + PIN_LENGTH / 2, y), layer=kit.METAL2_LABEL[0],
                            texttype=kit.METAL2_LABEL[1]))


# BODY RING
def body_ring(top, mirror, ring):
    """A closed tap ring: an ntap in one n-well over the whole mirror for pmos, a ptap under pSD for nmos."""
    pmos = mirror.rail == "VDD"
    outer = rings.tap_ring(top, "ntap" if pmos else "ptap", rings.Box(ring.left, ring.bottom, ring.right, ring.top),
                           RING_WIDTH)
    if pmos:
        rectangle(top, kit.NWELL, outer.left - WELL_OVER_RING, outer.bottom - WELL_OVER_RING,
                  outer.right + WELL_OVER_RING, outer.top + WELL_OVER_RING)


def draw(mirror):
    drawn = pcell_device(mirror)
    top = gdstk.Cell(mirror.name)
    for polygon in drawn.polygons:
        top.add(polygon.copy())

    levels = track_levels(mirror, drawn.active)
    ring = ring_box(mirror, drawn)
    bar_y = gate_strap(top, mirror, drawn)
    reach = strips(top, mirror, drawn, levels)
    diode_link(top, mirror, drawn, bar_y, levels)
    tracks(top, mirror, levels, reach, ring, link_x(mirror, drawn))
    body_ring(top, mirror, ring)
    return top
