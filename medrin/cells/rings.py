from dataclasses import dataclass

import gdstk

from .. import kit
from .layout import contact_row, rectangle

# TAP RING, UM
WIDTH = 0.5
CONTACT_PITCH = 0.5
IMPLANT_OVER_RING = 0.18

# GUARD RING, UM
# GAP is the clear space from the guarded cell's outline to the ring's inner edge, its well included.
GAP = 1.0
PIN_LENGTH = 1.0
STRAP_WIDTH = 0.5

# The kit's DRC derives nBuLay under every NWell wider than 2.99 um, 1 um inside each edge. We draw the
# collector ring's well 3.2 um wide, so that it carries a 1.2 um buried layer, clear of the 1 um minimum
# width of NBL.a, and reaches down to the depth of the HBT collectors.
COLLECTOR_WELL = 3.2

# Kind of guard ring: its tap and its net
KINDS = {"substrate": ("ptap", "VSS"), "collector": ("ntap", "VDD")}


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def grown(self, margin):
        return Box(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)


def sides(inner, outer):
    """The four rectangles of the band between two boxes: bottom, top, left and right, the first two full
    length."""
    return ((outer.left, outer.bottom, outer.right, inner.bottom), (outer.left, inner.top, outer.right, outer.top),
            (outer.left, outer.bottom, inner.left, outer.top), (inner.right, outer.bottom, outer.right, outer.top))


def tap_ring(top, tap, inner, width=WIDTH):
    """A closed tap ring of Activ, contacts and Metal1 around the box inner, and its outer box. A ptap ring lies
    under pSD. The caller draws the n-well of an ntap ring."""
    outer = inner.grown(width)
    band = sides(inner, outer)
    for layer in (kit.ACTIV, kit.METAL1):
        for side in band:
            rectangle(top, layer, *side)

    # Contacts
    # The side rows stop a pitch short of the corners, where the top and bottom rows already sit.
    half = width / 2
    contact_row(top, outer.left + half, outer.right - half, inner.bottom - half, True, CONTACT_PITCH)
    contact_row(top, outer.left + half, outer.right - half, inner.top + half, True, CONTACT_PITCH)
    end = CONTACT_PITCH + half
    contact_row(top, outer.bottom + end, outer.top - end, inner.left - half, False, CONTACT_PITCH)
    contact_row(top, outer.bottom + end, outer.top - end, inner.right + half, False, CONTACT_PITCH)

    if tap == "ptap":
        margin = IMPLANT_OVER_RING
        for x0, y0, x1, y1 in band:
            rectangle(top, kit.PSD, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    return outer


# GUARD RING CELL
@dataclass(frozen=True)
class GuardRing:
    """A primitive inside a closed guard ring: a substrate ring (ptap, VSS) or a collector ring (ntap in a
    deep n-well, VDD)."""
    name: str
    kind: str
    around: object

    @property
    def tap(self):
        return KINDS[self.kind][0]

    @property
    def net(self):
        return KINDS[self.kind][1]

    @property
    def ports(self):
        inner = list(self.around.ports)
        return inner + ([self.net] if self.net not in inner else [])

    @property
    def rings(self):
        """(kind, tap) of every ring of the cell, innermost first."""
        return getattr(self.around, "rings", ()) + ((self.kind, self.tap),)


def guard_ring(kind, around):
    """The cell around inside a closed guard ring of the given kind, 'substrate' or 'collector'. The name adds
    the tap, for example hbt_quad_nx16_ptap."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if not isinstance(getattr(around, "name", None), str) or not hasattr(around, "ports"):
        raise ValueError(f"around must be a medrin cell with a name and ports, not {around!r}")
    if getattr(around, "kind", None) == "synapse":
        raise ValueError("the synapse has no layout yet, so no ring can be drawn around it")
    if any(each == kind for each, _ in getattr(around, "rings", ())):
        raise ValueError(f"{around.name} already lies inside a {kind} ring")
    return GuardRing(f"{around.name}_{KINDS[kind][0]}", kind, around)


def outline(cell):
    """The box of every polygon of a cell, labels left out."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons]
    if not boxes:
        raise ValueError(f"cell {cell.name} has no polygons to draw a ring around")
    return Box(min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
               max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def strap(top, label, ring_inner):
    """Metal1 from a Metal1 label of the ring's net, straight out to the nearer side of the ring."""
    x, y = label.origin
    end = ring_inner.left if x - ring_inner.left <= ring_inner.right - x else ring_inner.right
    rectangle(top, kit.METAL1, end, y - STRAP_WIDTH / 2, x, y + STRAP_WIDTH / 2)


def draw(ring, inner):
    """The flattened top cell of a guard ring cell, from the drawn top cell of the cell it guards."""
    top = gdstk.Cell(ring.name)
    for polygon in inner.polygons:
        top.add(polygon.copy())
    for label in inner.labels:
        top.add(gdstk.Label(label.text, label.origin, layer=label.layer, texttype=label.texttype))

    guarded = outline(inner)
    if ring.kind == "collector":
        well = guarded.grown(GAP)
        inside = well.grown((COLLECTOR_WELL - WIDTH) / 2)
        outer = tap_ring(top, ring.tap, inside)
        for side in sides(well, well.grown(COLLECTOR_WELL)):
            rectangle(top, kit.NWELL, *side)
    else:
        inside = guarded.grown(GAP)
        outer = tap_ring(top, ring.tap, inside)

    # A Metal1 pin of the ring's net in the guarded cell is strapped to the ring. Any other joins it through the
    # substrate only.
    for label in inner.labels:
        if label.text == ring.net and (label.layer, label.texttype) == kit.METAL1_LABEL:
            strap(top, label, inside)
            break

    rectangle(top, kit.METAL1_PIN, outer.left, outer.bottom, outer.left + PIN_LENGTH, outer.bottom + WIDTH)
    top.add(gdstk.Label(ring.net, (outer.left + PIN_LENGTH / 2, outer.bottom + WIDTH / 2),
                        layer=kit.METAL1_LABEL[0], texttype=kit.METAL1_LABEL[1]))
    return top


def netlist(ring, inner):
    """The schematic of a guard ring cell from the one of the cell it guards. The ring is a wire, so it adds
    only its port."""
    lines = inner.splitlines()
    header = f".subckt {ring.around.name} "
    if not any(line.startswith(header) for line in lines) or f".ends {ring.around.name}" not in lines:
        raise ValueError(f"the netlist of {ring.around.name} has no .subckt and .ends of that name")
    text = [f"* {ring.name}: {ring.around.name} inside a {ring.kind} ring, written by medrin.cells.rings"]
    for line in lines:
        if line.startswith(header):
            line = f".subckt {ring.name} {' '.join(ring.ports)}"
        elif line == f".ends {ring.around.name}":
            line = f".ends {ring.name}"
        elif line.startswith("*"):
            continue
        text.append(line)
    return "\n".join(text) + "\n"
