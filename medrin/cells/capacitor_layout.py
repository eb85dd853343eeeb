from dataclasses import dataclass

import gdstk

from .. import kit
from ..kit import pcell
from . import rings
from .layout import rectangle, square
from .mirror_layout import Box, boxes

# PCELL SHAPES LEFT OUT
# Our own tracks carry the plates' nets, so the PCell's pin shapes and texts go.
DROPPED = {kit.METAL5_PIN, kit.TOPMETAL1_PIN}

# GRID, UM BETWEEN MIM EDGES
# Plates wider than 10 um keep 0.6 um of Metal5 apart (M5.f); the 2 um gap leaves them 0.8 um.
PLAIN_GAP = 2.0

# VIA SIZES, UM
TOPVIA = 0.42
TOPVIA_METAL5 = 0.1
TOPVIA_TOPMETAL = 0.42

# TOP PLATE CHANNEL, UM
# A bridge's TopVia1 pad keeps PAD_SPACE of Metal5 from the plate it leaves.
TOP_WIDTH = 2.0
TOP_SPACE = 1.7
PAD_SPACE = 0.4
TOP_OFFSET = 1.0

# The PCell's top plate lies inside its MIM, so a stub starts this far in to overlap it.
STUB_REACH = 0.5

# BOTTOM PLATE CHANNEL, UM
BOTTOM_WIDTH = 1.0
BOTTOM_SPACE = 0.6
PLATE_SPACE = 0.8
BRIDGE_WIDTH = 0.4
BRIDGE_END = 0.2
BOTTOM_OFFSET = 0.5

# SPINES, UM
SPINE_GAP = 1.0
TOP_SPINE_WIDTH = 1.0
TOP_SPINE_SPACE = 0.6
BOTTOM_SPINE_WIDTH = 0.6
BOTTOM_SPINE_SPACE = 0.6

# DUMMY TIES, UM
STRAP_METAL5 = 1.0
STRAP_TOPMETAL = 2.0
STRAP_REACH = 0.5
STACK_PAD = 0.4
TIE_WIDTH = 0.4

# RING AND PINS, UM
RING_WIDTH = rings.WIDTH
RING_GAP = 1.0
PIN_LENGTH = 1.0
PIN_GAP = 0.5

# Below this side the plate connections would reach past the unit's own MIM.
LEAST_DRAWN_SIDE = 5.0

STACK = ((kit.VIA4, kit.METAL4), (kit.VIA3, kit.METAL3), (kit.VIA2, kit.METAL2), (kit.VIA1, kit.METAL1))


@dataclass
class Unit:
    """The PCell's shapes of one unit, with its MIM, its Metal5 bottom plate and its TopMetal1 top plate."""
    polygons: list
    mim: Box
    bottom: Box
    top: Box

    @property
    def margin(self):
        return self.mim.left - self.bottom.left


def pcell_unit(cell):
    """One square cap_cmim of the cell's side, drawn by the kit's PCell."""
    size = f"{cell.side:.10g}u"
    parameters = {"w": size, "l": size}
    polygons, _ = pcell.flat_shapes("cmim", parameters, DROPPED)
    found = {layer: boxes(polygons, layer) for layer in (kit.MIM, kit.METAL5, kit.TOPMETAL1)}
    if any(len(each) != 1 for each in found.values()) or not boxes(polygons, kit.VMIM):
        raise kit.KitError(f"the cmim PCell of {parameters} drew {len(found[kit.MIM])} MIM, "
                           f"{len(found[kit.METAL5])} Metal5 and {len(found[kit.TOPMETAL1])} TopMetal1 shapes and "
                           f"{len(boxes(polygons, kit.VMIM))} vias, not one of each shape and its vias")
    return Unit(polygons, found[kit.MIM][0], found[kit.METAL5][0], found[kit.TOPMETAL1][0])


# CHANNELS
def channel_of(index):
    """The gap that a core row or column takes its tracks from, as an offset from it. Rows pair up about the gap
    between them, and an odd last row takes the gap after it.

    Pairing leaves a plain gap between every two channels, so the dummies at the ends of the rows always have a
    dummy neighbour across a gap without tracks to be shorted to.
    """
    return 1 - index % 2


def top_edge():
    """Depth from a MIM edge to the first top plate track: the bridge's pad and TopVia1, then the space."""
    return PAD_SPACE + TOPVIA_METAL5 + TOPVIA + TOPVIA_TOPMETAL + TOP_SPACE


def top_channel_width(margin, tracks):
    return 2 * (margin + top_edge()) + tracks * TOP_WIDTH + (tracks - 1) * TOP_SPACE


def bottom_channel_width(margin, tracks):
    return 2 * (margin + PLATE_SPACE) + tracks * BOTTOM_WIDTH + (tracks - 1) * BOTTOM_SPACE


class Plan:
    """Where the grid's units, channels and tracks lie. Grid rows count from the top and columns from the left,
    dummies included. Gap n lies before grid row or column n, so gap 0 is outside the first."""

    def __init__(self, cell, unit):
        self.cell, self.unit = cell, unit
        d = cell.dummies
        self.grid_rows, self.grid_columns = cell.rows + 2 * d, cell.columns + 2 * d
        self.top_gap = [d + row + channel_of(row) for row in range(cell.rows)]
        self.bottom_gap = [d + column + channel_of(column) for column in range(cell.columns)]
        self.top_orders = self.orders(self.top_gap, lambda row, column: (row, d + row))
        self.bottom_orders = self.orders(self.bottom_gap, lambda row, column: (column, d + column))

        margin = unit.margin
        tracks = len(cell.ratio)
        self.row_gaps = [PLAIN_GAP if 0 < n < self.grid_rows else 0.0 for n in range(self.grid_rows + 1)]
        self.column_gaps = [PLAIN_GAP if 0 < n < self.grid_columns else 0.0 for n in range(self.grid_columns + 1)]
        for gap in self.top_orders:
            self.row_gaps[gap] = top_channel_width(margin, tracks)
        for gap in self.bottom_orders:
            self.column_gaps[gap] = bottom_channel_width(margin, tracks)

    def orders(self, gaps, place):
        """Track order of each channel, from its upper or left side: nets with more units on that side first."""
        found = {}
        for branch, _, row, column in self.cell.units():
            index, grid_index = place(row, column)
            gap = gaps[index]
            side = -1 if grid_index == gap - 1 else 1
            found.setdefault(gap, [0] * len(self.cell.ratio))[branch] += side
        return {gap: tuple(sorted(range(len(score)), key=lambda branch: (score[branch], branch)))
                for gap, score in sorted(found.items())}

    # Unit places
    def row_top(self, row):
        return -(sum(self.row_gaps[:row + 1]) + row * self.cell.side)

    def column_left(self, column):
        return sum(self.column_gaps[:column + 1]) + column * self.cell.side

    def mim(self, row, column):
        left, top = self.column_left(column), self.row_top(row)
        return Box(left, top - self.cell.side, left + self.cell.side, top)

    def origin(self, row, column):
        box = self.mim(row, column)
        return box.left - self.unit.mim.left, box.bottom - self.unit.mim.bottom

    def is_dummy(self, row, column):
        d = self.cell.dummies
        return not (d <= row < d + self.cell.rows and d <= column < d + self.cell.columns)

    # Tracks
    def top_track(self, gap, branch):
        """Centre y of a branch's top plate track in a channel."""
        upper = self.row_top(gap - 1) - self.cell.side
        index = self.top_orders[gap].index(branch)
        return upper - self.unit.margin - top_edge() - TOP_WIDTH / 2 - index * (TOP_WIDTH + TOP_SPACE)

    def bottom_track(self, gap, branch):
        """Centre x of a branch's bottom plate track in a channel."""
        left = self.column_left(gap - 1) + self.cell.side
        index = self.bottom_orders[gap].index(branch)
        return left + self.unit.margin + PLATE_SPACE + BOTTOM_WIDTH / 2 + index * (BOTTOM_WIDTH + BOTTOM_SPACE)

    # Extents of the drawn metal
    def metal_left(self):
        return self.column_left(0) - self.unit.margin

    def metal_top(self):
        return self.row_top(0) + self.unit.margin


# TOP PLATES
def top_connections(top, plan):
    """Each real unit's top plate to its track: straight down or up on TopMetal1 to the nearest track, or through
    a TopVia1, a Metal5 bridge under the tracks between and a TopVia1 up into a farther one. Returns the x of
    every connection in each channel."""
    cell, unit = plan.cell, plan.unit
    reach = {}
    for branch, _, row, column in cell.units():
        gap = plan.top_gap[row]
        grid_row, grid_column = cell.dummies + row, cell.dummies + column
        box = plan.mim(grid_row, grid_column)
        above = grid_row == gap - 1
        sign = -1 if above else 1
        edge = box.bottom if above else box.top
        x = (box.left + box.right) / 2 + sign * TOP_OFFSET
        track = plan.top_track(gap, branch)
        order = plan.top_orders[gap]
        nearest = order[0] if above else order[-1]
        start = edge - sign * STUB_REACH
        if branch == nearest:
            rectangle(top, kit.TOPMETAL1, x - TOP_WIDTH / 2, start, x + TOP_WIDTH / 2, track)
        else:
            via = edge + sign * (unit.margin + PAD_SPACE + TOPVIA_METAL5 + TOPVIA / 2)
            stub_end = via + sign * (TOPVIA / 2 + TOPVIA_TOPMETAL)
            pad = TOPVIA / 2 + TOPVIA_METAL5
            rectangle(top, kit.TOPMETAL1, x - TOP_WIDTH / 2, start, x + TOP_WIDTH / 2, stub_end)
            rectangle(top, kit.METAL5, x - pad, via - sign * pad, x + pad, track + sign * pad)
            square(top, kit.TOPVIA1, x, via, TOPVIA)
            square(top, kit.TOPVIA1, x, track, TOPVIA)
        reach.setdefault(gap, []).append(x)
    return reach


def top_tracks(top, plan, reach):
    """The TopMetal1 tracks of each channel, all of one length, from the grid's left edge to past the last
    connection."""
    for gap, xs in reach.items():
        right = max(xs) + TOP_WIDTH / 2
        for branch in plan.top_orders[gap]:
            y = plan.top_track(gap, branch)
            rectangle(top, kit.TOPMETAL1, plan.metal_left(), y - TOP_WIDTH / 2, right, y + TOP_WIDTH / 2)


# BOTTOM PLATES
def bottom_connections(top, plan):
    """Each real unit's bottom plate to its track: straight across on Metal5 to the nearest track, or through
    a Via4 under the plate's margin, a Metal4 bridge under the tracks between and a Via4 up into a farther one.
    Returns the y of every connection in each channel."""
    cell, unit = plan.cell, plan.unit
    reach = {}
    for branch, _, row, column in cell.units():
        gap = plan.bottom_gap[column]
        grid_row, grid_column = cell.dummies + row, cell.dummies + column
        box = plan.mim(grid_row, grid_column)
        left = grid_column == gap - 1
        sign = 1 if left else -1
        edge = box.right if left else box.left
        y = (box.bottom + box.top) / 2 + sign * BOTTOM_OFFSET
        track = plan.bottom_track(gap, branch)
        order = plan.bottom_orders[gap]
        nearest = order[0] if left else order[-1]
        if branch == nearest:
            rectangle(top, kit.METAL5, edge, y - BOTTOM_WIDTH / 2, track, y + BOTTOM_WIDTH / 2)
        else:
            via = edge + sign * unit.margin / 2
            rectangle(top, kit.METAL4, via - sign * BRIDGE_END, y - BRIDGE_WIDTH / 2, track + sign * BRIDGE_END,
                      y + BRIDGE_WIDTH / 2)
            square(top, kit.VIA4, via, y, kit.VIA_SIZE)
            square(top, kit.VIA4, track, y, kit.VIA_SIZE)
        reach.setdefault(gap, []).append(y)
    return reach


def bottom_tracks(top, plan, reach):
    """The Metal5 tracks of each channel, all of one length, from the grid's top edge to past the last
    connection."""
    for gap, ys in reach.items():
        bottom = min(ys) - BOTTOM_WIDTH / 2
        for branch in plan.bottom_orders[gap]:
            x = plan.bottom_track(gap, branch)
            rectangle(top, kit.METAL5, x - BOTTOM_WIDTH / 2, bottom, x + BOTTOM_WIDTH / 2, plan.metal_top())


# SPINES
def top_spines(top, plan):
    """Where the top plate tracks lie in more than one channel, a Metal5 spine for each net left of the grid,
    with a TopVia1 from each of its tracks."""
    gaps = list(plan.top_orders)
    if len(gaps) < 2:
        return
    for branch in range(len(plan.cell.ratio)):
        x = plan.metal_left() - SPINE_GAP - TOP_SPINE_WIDTH / 2 - branch * (TOP_SPINE_WIDTH + TOP_SPINE_SPACE)
        ys = [plan.top_track(gap, branch) for gap in gaps]
        rectangle(top, kit.METAL5, x - TOP_SPINE_WIDTH / 2, min(ys) - TOP_SPINE_WIDTH / 2,
                  x + TOP_SPINE_WIDTH / 2, max(ys) + TOP_SPINE_WIDTH / 2)
        for y in ys:
            square(top, kit.TOPVIA1, x, y, TOPVIA)
            end = x - TOPVIA / 2 - TOPVIA_TOPMETAL
            rectangle(top, kit.TOPMETAL1, end, y - TOP_WIDTH / 2, plan.metal_left(), y + TOP_WIDTH / 2)


def bottom_spines(top, plan):
    """Where the bottom plate tracks lie in more than one channel, a Metal4 spine for each net above the grid,
    with a Via4 from each of its tracks."""
    gaps = list(plan.bottom_orders)
    if len(gaps) < 2:
        return
    for branch in range(len(plan.cell.ratio)):
        y = plan.metal_top() + SPINE_GAP + BOTTOM_SPINE_WIDTH / 2 + branch * (BOTTOM_SPINE_WIDTH + BOTTOM_SPINE_SPACE)
        xs = [plan.bottom_track(gap, branch) for gap in gaps]
        rectangle(top, kit.METAL4, min(xs) - BOTTOM_WIDTH / 2, y - BOTTOM_SPINE_WIDTH / 2,
                  max(xs) + BOTTOM_WIDTH / 2, y + BOTTOM_SPINE_WIDTH / 2)
        for x in xs:
            square(top, kit.VIA4, x, y, kit.VIA_SIZE)
            rectangle(top, kit.METAL5, x - BOTTOM_WIDTH / 2, plan.metal_top(), x + BOTTOM_WIDTH / 2,
                      y + BOTTOM_SPINE_WIDTH / 2)


# DUMMIES
def dummy_pairs(plan):
    """Neighbouring dummies across a gap that carries no track, as ((row, column), (row, column), across
    rows)."""
    pairs = []
    for row in range(plan.grid_rows):
        for column in range(plan.grid_columns):
            if not plan.is_dummy(row, column):
                continue
            if (column + 1 < plan.grid_columns and plan.is_dummy(row, column + 1)
                    and column + 1 not in plan.bottom_orders):
                pairs.append(((row, column), (row, column + 1), False))
            if row + 1 < plan.grid_rows and plan.is_dummy(row + 1, column) and row + 1 not in plan.top_orders:
                pairs.append(((row, column), (row + 1, column), True))
    return pairs


def dummy_straps(top, plan):
    """Each pair of neighbouring dummies joined on Metal5 and on TopMetal1, with a TopVia1 between the two,
    which shorts both plates of both dummies.

    A dummy with no such pair reaches a shorted neighbour on TopMetal1 alone, across a bottom plate channel
    whose Metal5 tracks pass under the strap. Its own via stack ties its Metal5.
    """
    tied = set()
    for first, second, vertical in dummy_pairs(plan):
        one, other = plan.mim(*first), plan.mim(*second)
        if vertical:
            x = (one.left + one.right) / 2
            start, end = other.top, one.bottom
            rectangle(top, kit.METAL5, x - STRAP_METAL5 / 2, start, x + STRAP_METAL5 / 2, end)
            rectangle(top, kit.TOPMETAL1, x - STRAP_TOPMETAL / 2, start - STRAP_REACH, x + STRAP_TOPMETAL / 2,
                      end + STRAP_REACH)
            square(top, kit.TOPVIA1, x, (start + end) / 2, TOPVIA)
        else:
            start, end = one.right, other.left
            horizontal_strap(top, one, start, end)
            rectangle(top, kit.METAL5, start, (one.bottom + one.top) / 2 - STRAP_METAL5 / 2, end,
                      (one.bottom + one.top) / 2 + STRAP_METAL5 / 2)
            square(top, kit.TOPVIA1, (start + end) / 2, (one.bottom + one.top) / 2, TOPVIA)
        tied.update((first, second))

    loose = sorted((row, column) for row in range(plan.grid_rows) for column in range(plan.grid_columns)
                   if plan.is_dummy(row, column) and (row, column) not in tied)
    while loose:
        found = next((((row, column), other) for row, column in loose
                      for other in ((row, column - 1), (row, column + 1))
                      if other in tied and max(column, other[1]) in plan.bottom_orders), None)
        if found is None:
            raise ValueError(f"{plan.cell.name}: the dummies at grid places {loose} have no shorted dummy "
                             "neighbour, so their top plates cannot be tied")
        place, other = found
        left, right = sorted((place, other), key=lambda each: each[1])
        one = plan.mim(*left)
        horizontal_strap(top, one, one.right, plan.mim(*right).left)
        tied.add(place)
        loose.remove(place)


def horizontal_strap(top, box, start, end):
    y = (box.bottom + box.top) / 2
    rectangle(top, kit.TOPMETAL1, start - STRAP_REACH, y - STRAP_TOPMETAL / 2, end + STRAP_REACH,
              y + STRAP_TOPMETAL / 2)


def dummy_side(plan, row, column):
    d = plan.cell.dummies
    if column < d:
        return "left"
    if column >= plan.grid_columns - d:
        return "right"
    return "top" if row < d else "bottom"


def dummy_stacks(top, plan):
    """A via stack from each dummy's Metal5 margin down to Metal1, on the side that faces the nearer edge of the
    grid. Returns (side, x, y) of each stack."""
    stacks = []
    half = plan.unit.margin / 2
    for row in range(plan.grid_rows):
        for column in range(plan.grid_columns):
            if not plan.is_dummy(row, column):
                continue
            box = plan.mim(row, column)
            side = dummy_side(plan, row, column)
            x = {"left": box.left - half, "right": box.right + half}.get(side, (box.left + box.right) / 2)
            y = {"top": box.top + half, "bottom": box.bottom - half}.get(side, (box.bottom + box.top) / 2)
            for via, metal in STACK:
                square(top, via, x, y, kit.VIA_SIZE)
                square(top, metal, x, y, STACK_PAD)
            stacks.append((side, x, y))
    return stacks


def dummy_ties(top, stacks, ring):
    """Metal1 from each dummy's stack out to the middle of the ring."""
    half = TIE_WIDTH / 2
    for side, x, y in stacks:
        if side == "left":
            rectangle(top, kit.METAL1, ring.left - RING_WIDTH / 2, y - half, x, y + half)
        elif side == "right":
            rectangle(top, kit.METAL1, x, y - half, ring.right + RING_WIDTH / 2, y + half)
        elif side == "top":
            rectangle(top, kit.METAL1, x - half, y, x + half, ring.top + RING_WIDTH / 2)
        else:
            rectangle(top, kit.METAL1, x - half, ring.bottom - RING_WIDTH / 2, x + half, y)


# RING AND PINS
def ring_box(top):
    """Inner edge of the substrate ring, RING_GAP clear of everything drawn."""
    (left, bottom), (right, upper) = top.bounding_box()
    return rings.Box(left - RING_GAP, bottom - RING_GAP, right + RING_GAP, upper + RING_GAP)


def top_pins(top, plan, ring):
    """The first channel's top plate tracks run left across the ring to their pins."""
    gap = min(plan.top_orders)
    start = ring.left - RING_WIDTH - PIN_GAP - PIN_LENGTH
    for branch in plan.top_orders[gap]:
        y = plan.top_track(gap, branch)
        name = plan.cell.plates(branch)[0]
        rectangle(top, kit.TOPMETAL1, start, y - TOP_WIDTH / 2, plan.metal_left(), y + TOP_WIDTH / 2)
        rectangle(top, kit.TOPMETAL1_PIN, start, y - TOP_WIDTH / 2, start + PIN_LENGTH, y + TOP_WIDTH / 2)
        top.add(gdstk.Label(name, (start + PIN_LENGTH / 2, y), layer=kit.TOPMETAL1_LABEL[0],
                            texttype=kit.TOPMETAL1_LABEL[1]))


def bottom_pins(top, plan, ring):
    """The first channel's bottom plate tracks run up across the ring to their pins."""
    gap = min(plan.bottom_orders)
    end = ring.top + RING_WIDTH + PIN_GAP + PIN_LENGTH
    for branch in plan.bottom_orders[gap]:
        x = plan.bottom_track(gap, branch)
        name = plan.cell.plates(branch)[1]
        rectangle(top, kit.METAL5, x - BOTTOM_WIDTH / 2, plan.metal_top(), x + BOTTOM_WIDTH / 2, end)
        rectangle(top, kit.METAL5_PIN, x - BOTTOM_WIDTH / 2, end - PIN_LENGTH, x + BOTTOM_WIDTH / 2, end)
        top.add(gdstk.Label(name, (x, end - PIN_LENGTH / 2), layer=kit.METAL5_LABEL[0], texttype=kit.METAL5_LABEL[1]))


def substrate_ring(top, ring):
    """The closed ptap ring around the grid, with the VSS pin at its lower left corner."""
    outer = rings.tap_ring(top, "ptap", ring, RING_WIDTH)
    rectangle(top, kit.METAL1_PIN, outer.left, outer.bottom, outer.left + PIN_LENGTH, outer.bottom + RING_WIDTH)
    top.add(gdstk.Label("VSS", (outer.left + PIN_LENGTH / 2, outer.bottom + RING_WIDTH / 2),
                        layer=kit.METAL1_LABEL[0], texttype=kit.METAL1_LABEL[1]))


def draw(cell):
    if cell.side < LEAST_DRAWN_SIDE - 1e-9:
        raise ValueError(f"side {cell.side:g} um is under the {LEAST_DRAWN_SIDE:g} um that the array's plate "
                         "connections need")
    unit = pcell_unit(cell)
    plan = Plan(cell, unit)
    top = gdstk.Cell(cell.name)
    for row in range(plan.grid_rows):
        for column in range(plan.grid_columns):
            dx, dy = plan.origin(row, column)
            for polygon in unit.polygons:
                top.add(polygon.copy().translate(dx, dy))

    top_tracks(top, plan, top_connections(top, plan))
    bottom_tracks(top, plan, bottom_connections(top, plan))
    top_spines(top, plan)
    bottom_spines(top, plan)
    dummy_straps(top, plan)
    stacks = dummy_stacks(top, plan)

    ring = ring_box(top)
    top_pins(top, plan, ring)
    bottom_pins(top, plan, ring)
    dummy_ties(top, stacks, ring)
    substrate_ring(top, ring)
    return top
