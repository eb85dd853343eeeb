from dataclasses import dataclass

import gdstk

from .. import kit
from ..kit import pcell

UNIT_PARAMETERS = {"Nx": "1", "le": "0.9u", "we": "0.07u"}

# UNIT GEOMETRY, UM
# The kit's npn13G2 draws its own uncontacted p+ ring 0.5 um wide. Neighbouring units overlap by one
# ring line, so each line between two units is shared.
PITCH_X = 5.8
PITCH_Y = 6.21
RING_WIDTH = 0.5
RING_LEFT = -2.9
RING_BOTTOM = -2.88
COLLECTOR_Y = 1.13
BASE_Y = -1.14
COLLECTOR_BAND_Y = 1.15
BASE_BAND_Y = -1.16
STRIP_VIAS_X = (-0.615, -0.205, 0.205, 0.615)
EMITTER_VIAS_Y = (-0.41, 0.0, 0.41)
EMITTER_PAD_HALF = 0.925
DUMMY_STRIP_HALF = 0.12

# ROUTING, UM
# The emitter tracks are half as wide as the others and keep their outer edges, so they stay 0.5 um from
# the base tracks and lie 0.9 um apart. The x input moves the two tails in antiphase, which counts the
# capacitance between them twice. A quiet VSS track in the gap cuts that coupling but adds more to ground
# than it saves.
BAND_WIDTH = 0.24
BAND_VIA_STEP = 0.41
TRACK_WIDTH = 0.4
EMITTER_WIDTH = 0.2
SLOTS = (-2.25, -1.35, -0.55, 0.55, 1.35, 2.25)
BUS_WIDTH = 0.7
BUS_PITCH = 1.2
BUS_EDGE = 0.9
CONTACT_PITCH = 0.5
PIN_LENGTH = 1.0
BUS_VIAS = (-0.205, 0.205)

# TRACK AND BUS ORDER
# Nets are named by role and group, group 0 being C1 B1 E1 (or CA BA EA). Odd columns swap the two
# collectors and the two emitters, so that each base track runs beside each collector and each emitter
# net for the same length. Columns of the right half take their order reversed. The two array edges then
# carry different collectors, which keeps the collector wiring and the base coupling balanced at the
# edges. The emitter tracks keep the two middle slots, which lie over the emitter pad.
COLUMN_ORDERS = (
    (("collector", 0), ("base", 0), ("emitter", 0), ("emitter", 1), ("base", 1), ("collector", 1)),
    (("collector", 1), ("base", 0), ("emitter", 1), ("emitter", 0), ("base", 1), ("collector", 0)),
)

# Buses nearest the array first, for the left and the right half of the array. Each base bus lies
# between the two collector buses or between the two emitter buses. Halfway along, the inner and outer
# nets change places, so that each runs half its length on either level and every base track crosses
# one bus of either net.
BUS_ORDERS = {
    "bottom": ((("collector", 1), ("base", 0), ("collector", 0)),
               (("collector", 0), ("base", 0), ("collector", 1))),
    "top": ((("emitter", 0), ("base", 1), ("emitter", 1)),
            (("emitter", 1), ("base", 1), ("emitter", 0))),
}

# BUS TWIST, UM FROM THE MIDDLE COLUMN BOUNDARY
# The net that moves inward crosses on a Metal3 strap on the boundary, which lies between two collector
# tracks and clear of the emitter tracks. The net that moves outward crosses on a Metal5 bridge with its
# Via4 a step either side.
TWIST_STEP = 1.0
TWIST_CLEARANCE = 0.45


@dataclass(frozen=True)
class Device:
    """One matched device: its letter in the pattern and the nets of its collector, base and emitter."""
    letter: str
    collector: str
    base: str
    emitter: str


def unit_origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def core_origin(core_row, core_column, core_rows, dummies):
    """Origin of a core unit, with the pattern's row 0 at the top."""
    return unit_origin(core_column + dummies, core_rows - 1 - core_row + dummies)


def core_units(cell):
    """(device, number, x, y) of every core unit along the pattern rows, numbered for each device."""
    by_letter = {device.letter: device for device in cell.devices}
    counts = {}
    units = []
    for core_row, row in enumerate(cell.rows):
        for core_column, letter in enumerate(row):
            if letter in by_letter:
                counts[letter] = counts.get(letter, 0) + 1
                x, y = core_origin(core_row, core_column, len(cell.rows), cell.dummies)
                units.append((by_letter[letter], counts[letter], x, y))
    return units


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def unit_shapes():
    """Polygons and labels of one kit unit, without the kit's Metal1 pins and stray device texts."""
    polygons, labels = pcell.flat_shapes("npn13G2", UNIT_PARAMETERS, kit.DROPPED)
    labels = [label for label in labels if kept(label)]
    return polygons, labels


def kept(label):
    layer = (label.layer, label.texttype)
    if layer == kit.DEVICE_TEXT:
        return label.text in kit.DEVICE_TEXTS_KEPT
    return layer not in kit.DROPPED


def place_unit(cell, shapes, x, y):
    polygons, labels = shapes
    for polygon in polygons:
        cell.add(polygon.copy().translate(x, y))
    for label in labels:
        cell.add(gdstk.Label(label.text, (label.origin[0] + x, label.origin[1] + y),
                             layer=label.layer, texttype=label.texttype))


# SUBSTRATE RING
def ring_contacts(cell, start, stop, across, horizontal):
    """Contacts along one ring segment between two crossings, kept clear of the crossings."""
    margin = RING_WIDTH / 2 + 0.1 + kit.CONT_SIZE / 2
    if stop - start - 2 * margin < 0:
        return
    contact_row(cell, start + margin, stop - margin, across, horizontal)


def contact_row(cell, start, stop, across, horizontal, pitch=CONTACT_PITCH):
    """As many contacts at the pitch as fit from start to stop, centred on the span, along x or along y."""
    count = int((stop - start) / pitch) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        along = first + n * pitch
        x, y = (along, across) if horizontal else (across, along)
        square(cell, kit.CONT, x, y, kit.CONT_SIZE)


def substrate_mesh(cell, columns, rows):
    """Contacts and Metal1 over every ring line, so that the whole mesh is one substrate tie."""
    xs = [RING_LEFT + k * PITCH_X for k in range(columns + 1)]
    ys = [RING_BOTTOM + k * PITCH_Y for k in range(rows + 1)]
    half = RING_WIDTH / 2
    for y in ys:
        rectangle(cell, kit.METAL1, xs[0] - half, y - half, xs[-1] + half, y + half)
        for left, right in zip(xs, xs[1:]):
            ring_contacts(cell, left, right, y, horizontal=True)
    for x in xs:
        rectangle(cell, kit.METAL1, x - half, ys[0] - half, x + half, ys[-1] + half)
        for bottom, top in zip(ys, ys[1:]):
            ring_contacts(cell, bottom, top, x, horizontal=False)
    return xs, ys


def tie_dummy(cell, x, y):
    """Collector, base and emitter of a dummy unit strapped on Metal1 to the substrate ring."""
    rectangle(cell, kit.METAL1, x - DUMMY_STRIP_HALF, y + COLLECTOR_Y, x + DUMMY_STRIP_HALF,
              y + RING_BOTTOM + PITCH_Y)
    rectangle(cell, kit.METAL1, x - DUMMY_STRIP_HALF, y + BASE_Y, x + DUMMY_STRIP_HALF, y + RING_BOTTOM)
    rectangle(cell, kit.METAL1, x, y - 0.2, x + RING_LEFT + PITCH_X, y + 0.2)


# SIGNAL ROUTING
def band_vias(strip_y, y, outward):
    """Via2 centres of a band at its track: one on the band and one further from the emitter pad."""
    return (y, y + outward * BAND_VIA_STEP)


def band(cell, x, strip_y, y, track_x, outward):
    """A Metal2 band from a unit's strip vias to its track, with Via1 on the strip and two Via2 at the track.

    The band sits a little off the strip centre, away from the emitter pad, to keep the wide-line
    spacing to the pad.
    """
    for offset in STRIP_VIAS_X:
        square(cell, kit.VIA1, x + offset, strip_y, kit.VIA_SIZE)
    reach = max(STRIP_VIAS_X) + kit.VIA_SIZE / 2 + kit.ENDCAP
    end = kit.VIA_SIZE / 2 + kit.ENDCAP
    left = min(x - reach, track_x - end)
    right = max(x + reach, track_x + end)
    rectangle(cell, kit.METAL2, left, y - BAND_WIDTH / 2, right, y + BAND_WIDTH / 2)
    vias = band_vias(strip_y, y, outward)
    rectangle(cell, kit.METAL2, track_x - end, min(vias) - end, track_x + end, max(vias) + end)
    for via_y in vias:
        square(cell, kit.VIA2, track_x, via_y, kit.VIA_SIZE)


def emitter_vias(cell, track_x, y):
    for offset in EMITTER_VIAS_Y:
        square(cell, kit.VIA2, track_x, y + offset, kit.VIA_SIZE)


def track_width(groups, net):
    return EMITTER_WIDTH if net in {group["emitter"] for group in groups} else TRACK_WIDTH


def track_positions(core_column, column_x, groups, core_columns):
    """Track x of every net in one core column."""
    order = COLUMN_ORDERS[core_column % 2]
    if column_half(core_column, core_columns):
        order = order[::-1]
    return {groups[group][role]: column_x + slot for (role, group), slot in zip(order, SLOTS)}


def bus_extent(columns, dummies):
    """Left and right ends of the buses, flush with the outer tracks of the core."""
    left = unit_origin(dummies, 0)[0] + SLOTS[0] - TRACK_WIDTH / 2
    right = unit_origin(dummies + columns - 1, 0)[0] + SLOTS[-1] + TRACK_WIDTH / 2
    return left, right


def port_x(side, bus_left, bus_right):
    """Pin centre on a bus: the left end below the array, the right end above it."""
    if side == "bottom":
        return bus_left + PIN_LENGTH / 2
    return bus_right - PIN_LENGTH / 2


def bus_levels(core_rows, dummies):
    """Centre y of the inner, middle and outer bus on each side."""
    bottom = unit_origin(0, 0)[1] - PITCH_Y / 2 + BUS_EDGE
    top = unit_origin(0, core_rows + 2 * dummies - 1)[1] + PITCH_Y / 2 - BUS_EDGE
    return {"bottom": tuple(bottom + (2 - n) * BUS_PITCH for n in range(3)),
            "top": tuple(top - (2 - n) * BUS_PITCH for n in range(3))}


def column_half(core_column, core_columns):
    return int(core_columns > 1 and core_column >= core_columns // 2)


def twist_x(core_columns, dummies):
    """The boundary between the two middle core columns, where the buses change places."""
    return unit_origin(dummies + core_columns // 2, 0)[0] - PITCH_X / 2


def bus_places(core_rows, dummies):
    """Side and centre y of the bus of each (role, group) in each half of the array."""
    levels = bus_levels(core_rows, dummies)
    return {(key, half): (side, levels[side][n])
            for side, halves in BUS_ORDERS.items() for half, order in enumerate(halves)
            for n, key in enumerate(order)}


def bus_segments(cell):
    """Metal4 pieces of every bus as (net, side, y, x0, x1), and the crossings of the twist.

    Each crossing is (side, strap net, bridge net, x). A side whose halves share one order, or an array of
    one column, has straight buses.
    """
    core_rows, core_columns = len(cell.rows), len(cell.rows[0])
    left, right = bus_extent(core_columns, cell.dummies)
    levels = bus_levels(core_rows, cell.dummies)
    segments, crossings = [], []
    for side, (first, second) in BUS_ORDERS.items():
        ys = levels[side]
        net = {key: cell.groups[key[1]][key[0]] for key in first}
        if core_columns < 2 or first == second:
            segments += [(net[key], side, y, left, right) for key, y in zip(first, ys)]
            continue
        if second != first[::-1]:
            raise ValueError(f"the {side} buses of the right half must be those of the left half with the inner "
                             f"and outer bus exchanged, not {second}")
        x = twist_x(core_columns, cell.dummies)
        half = TRACK_WIDTH / 2
        strap, bridge = net[first[2]], net[first[0]]
        segments += [(net[first[1]], side, ys[1], left, right),
                     (bridge, side, ys[0], left, x - TWIST_CLEARANCE),
                     (strap, side, ys[0], x - half, right),
                     (strap, side, ys[2], left, x + half),
                     (bridge, side, ys[2], x + TWIST_CLEARANCE, right)]
        crossings.append((side, strap, bridge, x))
    return segments, crossings


def draw_twist(top, side, x, ys):
    """Metal3 strap on x from the outer to the inner bus, and the Metal5 bridge from the inner bus a step
    left of x to the outer bus a step right of it."""
    inner, _, outer = ys
    end = BUS_WIDTH / 2
    rectangle(top, kit.METAL3, x - TRACK_WIDTH / 2, min(inner, outer) - end, x + TRACK_WIDTH / 2,
              max(inner, outer) + end)
    for y in (inner, outer):
        for offset in BUS_VIAS:
            square(top, kit.VIA3, x, y + offset, kit.VIA_SIZE)

    start, stop = x - TWIST_STEP, x + TWIST_STEP
    for via_x, y in ((start, inner), (stop, outer)):
        for offset in BUS_VIAS:
            square(top, kit.VIA4, via_x, y + offset, kit.VIA_SIZE)
    # The bridge turns at the corner that keeps it off every base track.
    corner_x, corner_y = (start, outer) if side == "bottom" else (stop, inner)
    rectangle(top, kit.METAL5, corner_x - TRACK_WIDTH / 2, min(inner, outer) - end, corner_x + TRACK_WIDTH / 2,
              max(inner, outer) + end)
    rectangle(top, kit.METAL5, start - TRACK_WIDTH / 2, corner_y - end, stop + TRACK_WIDTH / 2, corner_y + end)


def unit_vias(device, y):
    """Via2 centres of one unit by net: its collector and base bands and its emitter pad."""
    return {device.collector: band_vias(y + COLLECTOR_Y, y + COLLECTOR_BAND_Y, 1),
            device.base: band_vias(y + BASE_Y, y + BASE_BAND_Y, -1),
            device.emitter: tuple(y + offset for offset in EMITTER_VIAS_Y)}


def track_span(vias, side, bus_y):
    """Bottom and top of a track that runs from its bus edge to its farthest via."""
    end = kit.VIA_SIZE / 2 + kit.ENDCAP
    if side == "bottom":
        return bus_y - BUS_WIDTH / 2, max(vias) + end
    return min(vias) - end, bus_y + BUS_WIDTH / 2


def column_tracks(cell, core_column):
    """Per net of one core column: track x, its Via2 centres, its span and its bus y.

    A net with no unit in the column, which only an explicit pattern gives, has no track there.
    """
    column = core_column + cell.dummies
    column_x = unit_origin(column, 0)[0]
    positions = track_positions(core_column, column_x, cell.groups, len(cell.rows[0]))
    places = bus_places(len(cell.rows), cell.dummies)
    half = column_half(core_column, len(cell.rows[0]))
    by_letter = {device.letter: device for device in cell.devices}
    vias = {net: [] for net in positions}
    for core_row, row in enumerate(cell.rows):
        device = by_letter.get(row[core_column])
        if device is None:
            continue
        y = core_origin(core_row, core_column, len(cell.rows), cell.dummies)[1]
        for net, centres in unit_vias(device, y).items():
            vias[net].extend(centres)
    tracks = {}
    for ((role, group), place_half), (side, bus_y) in places.items():
        net = cell.groups[group][role]
        if place_half == half and vias[net]:
            tracks[net] = (positions[net], sorted(vias[net]), track_span(vias[net], side, bus_y), bus_y)
    return tracks


def draw(cell):
    """One flattened top cell: the pattern grid of units inside a border of dummy units."""
    shapes = unit_shapes()
    core_rows = len(cell.rows)
    core_columns = len(cell.rows[0])
    columns = core_columns + 2 * cell.dummies
    total_rows = core_rows + 2 * cell.dummies
    top = gdstk.Cell(cell.name)
    by_letter = {device.letter: device for device in cell.devices}

    for row in range(total_rows):
        for column in range(columns):
            x, y = unit_origin(column, row)
            place_unit(top, shapes, x, y)
            core_row = total_rows - 1 - row - cell.dummies
            core_column = column - cell.dummies
            device = None
            if 0 <= core_row < core_rows and 0 <= core_column < core_columns:
                device = by_letter.get(cell.rows[core_row][core_column])
            if device is None:
                tie_dummy(top, x, y)
                continue
            tracks = track_positions(core_column, x, cell.groups, core_columns)
            band(top, x, y + COLLECTOR_Y, y + COLLECTOR_BAND_Y, tracks[device.collector], 1)
            band(top, x, y + BASE_Y, y + BASE_BAND_Y, tracks[device.base], -1)
            emitter_vias(top, tracks[device.emitter], y)

    xs, ys = substrate_mesh(top, columns, total_rows)

    # Tracks
    for core_column in range(core_columns):
        for net, (track_x, _, (bottom, upper), bus_y) in column_tracks(cell, core_column).items():
            half = track_width(cell.groups, net) / 2
            rectangle(top, kit.METAL3, track_x - half, bottom, track_x + half, upper)
            for offset in BUS_VIAS:
                square(top, kit.VIA3, track_x, bus_y + offset, kit.VIA_SIZE)

    # Buses and ports
    bus_left, bus_right = bus_extent(core_columns, cell.dummies)
    segments, crossings = bus_segments(cell)
    for net, side, y, x0, x1 in segments:
        rectangle(top, kit.METAL4, x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)
        x = port_x(side, bus_left, bus_right)
        if x0 <= x - PIN_LENGTH / 2 and x + PIN_LENGTH / 2 <= x1:
            rectangle(top, kit.METAL4_PIN, x - PIN_LENGTH / 2, y - BUS_WIDTH / 2, x + PIN_LENGTH / 2,
                      y + BUS_WIDTH / 2)
            top.add(gdstk.Label(net, (x, y), layer=kit.METAL4_LABEL[0], texttype=kit.METAL4_LABEL[1]))
    levels = bus_levels(core_rows, cell.dummies)
    for side, _, _, x in crossings:
        draw_twist(top, side, x, levels[side])
    half = RING_WIDTH / 2
    rectangle(top, kit.METAL1_PIN, xs[0] - half, ys[0] - half, xs[0] + half, ys[0] + half)
    top.add(gdstk.Label("VSS", (xs[0], ys[0]), layer=kit.METAL1_LABEL[0], texttype=kit.METAL1_LABEL[1]))
    return top
