from dataclasses import dataclass

import gdstk

from . import kit, pcell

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
BAND_WIDTH = 0.24
TRACK_WIDTH = 0.4
TRACK_OFFSETS = {"collector": 2.25, "base": 1.35, "emitter": 0.45}
BUS_WIDTH = 0.7
BUS_PITCH = 1.2
BUS_EDGE = 0.9
CONTACT_PITCH = 0.5
PIN_LENGTH = 1.0
BUS_VIAS = (-0.205, 0.205)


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


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def unit_shapes():
    """Polygons and labels of one kit unit, without the kit's Metal1 pins and stray device texts."""
    library = gdstk.read_gds(pcell.draw("npn13G2", UNIT_PARAMETERS))
    tops = library.top_level()
    if len(tops) != 1:
        raise kit.KitError(f"the npn13G2 PCell gave {len(tops)} top cells, not one")
    source = tops[0]
    source.flatten()
    polygons = [p for p in source.polygons if (p.layer, p.datatype) not in kit.DROPPED]
    labels = [label for label in source.labels if kept(label)]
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
    length = stop - start - 2 * margin
    if length < 0:
        return
    count = int(length / CONTACT_PITCH) + 1
    first = (start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2
    for n in range(count):
        along = first + n * CONTACT_PITCH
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
def band(cell, x, strip_y, y, track_x):
    """A Metal2 band from a unit's strip vias to its track, with Via1 on the strip and Via2 at the track.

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
    square(cell, kit.VIA2, track_x, y, kit.VIA_SIZE)


def emitter_vias(cell, track_x, y):
    for offset in EMITTER_VIAS_Y:
        square(cell, kit.VIA2, track_x, y + offset, kit.VIA_SIZE)


def track_positions(column_x, left_group, right_group):
    """Track x of every net in one column: the left group outward from the centre, the right group mirrored."""
    positions = {}
    for role, offset in TRACK_OFFSETS.items():
        positions[left_group[role]] = column_x - offset
        positions[right_group[role]] = column_x + offset
    return positions


def bus_extent(columns, dummies):
    """Left and right ends of the buses, flush with the outer collector tracks of the core."""
    left = unit_origin(dummies, 0)[0] - TRACK_OFFSETS["collector"] - TRACK_WIDTH / 2
    right = unit_origin(dummies + columns - 1, 0)[0] + TRACK_OFFSETS["collector"] + TRACK_WIDTH / 2
    return left, right


def port_x(side, bus_left, bus_right):
    """Pin centre on a bus. The top buses take their pins at the right end so that the two emitter
    routes are each other's image through the array centre."""
    if side == "bottom":
        return bus_left + PIN_LENGTH / 2
    return bus_right - PIN_LENGTH / 2


def bus_levels(core_rows, dummies):
    """Bus centres: the emitter bus nearest the array, then base, then collector outermost."""
    bottom = unit_origin(0, 0)[1] - PITCH_Y / 2 + BUS_EDGE
    top = unit_origin(0, core_rows + 2 * dummies - 1)[1] + PITCH_Y / 2 - BUS_EDGE
    levels = {}
    for n, role in enumerate(("collector", "base", "emitter")):
        levels[("bottom", role)] = bottom + n * BUS_PITCH
        levels[("top", role)] = top - n * BUS_PITCH
    return levels


def draw(name, rows, devices, left_group, right_group, dummies):
    """One flattened top cell: the pattern grid of units inside a border of dummy units.

    rows lists the pattern top row first; left_group and right_group map collector, base and emitter
    to the nets whose tracks run on the left and right of each column and whose buses lie below and
    above the array.
    """
    shapes = unit_shapes()
    core_rows = len(rows)
    core_columns = len(rows[0])
    columns = core_columns + 2 * dummies
    total_rows = core_rows + 2 * dummies
    cell = gdstk.Cell(name)
    by_letter = {device.letter: device for device in devices}

    placed = {}
    for row in range(total_rows):
        for column in range(columns):
            x, y = unit_origin(column, row)
            place_unit(cell, shapes, x, y)
            core_row = total_rows - 1 - row - dummies
            core_column = column - dummies
            letter = None
            if 0 <= core_row < core_rows and 0 <= core_column < core_columns:
                letter = rows[core_row][core_column]
            device = by_letter.get(letter)
            if device is None:
                tie_dummy(cell, x, y)
            placed[(column, row)] = device

    xs, ys = substrate_mesh(cell, columns, total_rows)

    # Tracks and buses
    levels = bus_levels(core_rows, dummies)
    track_bottom = levels[("bottom", "collector")] - BUS_WIDTH / 2
    track_top = levels[("top", "collector")] + BUS_WIDTH / 2
    bus_left, bus_right = bus_extent(core_columns, dummies)
    for side, group in (("bottom", left_group), ("top", right_group)):
        for role, net in group.items():
            y = levels[(side, role)]
            rectangle(cell, kit.METAL4, bus_left, y - BUS_WIDTH / 2, bus_right, y + BUS_WIDTH / 2)

    for column in range(dummies, dummies + core_columns):
        column_x = unit_origin(column, 0)[0]
        tracks = track_positions(column_x, left_group, right_group)
        for side, group in (("bottom", left_group), ("top", right_group)):
            for role, net in group.items():
                track_x = tracks[net]
                rectangle(cell, kit.METAL3, track_x - TRACK_WIDTH / 2, track_bottom, track_x + TRACK_WIDTH / 2,
                          track_top)
                for offset in BUS_VIAS:
                    square(cell, kit.VIA3, track_x, levels[(side, role)] + offset, kit.VIA_SIZE)

        for row in range(total_rows):
            device = placed[(column, row)]
            if device is None:
                continue
            x, y = unit_origin(column, row)
            band(cell, x, y + COLLECTOR_Y, y + COLLECTOR_BAND_Y, tracks[device.collector])
            band(cell, x, y + BASE_Y, y + BASE_BAND_Y, tracks[device.base])
            emitter_vias(cell, tracks[device.emitter], y)

    # Ports
    for side, group in (("bottom", left_group), ("top", right_group)):
        x = port_x(side, bus_left, bus_right)
        for role, net in group.items():
            y = levels[(side, role)]
            rectangle(cell, kit.METAL4_PIN, x - PIN_LENGTH / 2, y - BUS_WIDTH / 2, x + PIN_LENGTH / 2,
                      y + BUS_WIDTH / 2)
            cell.add(gdstk.Label(net, (x, y), layer=kit.METAL4_LABEL[0], texttype=kit.METAL4_LABEL[1]))
    half = RING_WIDTH / 2
    rectangle(cell, kit.METAL1_PIN, xs[0] - half, ys[0] - half, xs[0] + half, ys[0] + half)
    cell.add(gdstk.Label("VSS", (xs[0], ys[0]), layer=kit.METAL1_LABEL[0], texttype=kit.METAL1_LABEL[1]))
    return cell
