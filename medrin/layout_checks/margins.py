import argparse
import functools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from .. import kit
from ..cells.configuration import ConfigurationError, cell_layouts
from ..cells.names import from_name

RULE_DECKS = Path("libs.tech", "klayout", "tech", "drc", "rule_decks")
LAYER_MAP = "layers_def.drc"
RULE_VALUES = "sg13g2_tech_default.json"
LAYER_LINE = re.compile(r"^(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.MULTILINE)

# LATCH-UP
# We take the common derivations of the kit's ihp-sg13g2.drc by their names. The N+ area is nact_fet, that is
# nactiv = activ_drw.not(psd_drw.join(nsd_block)) and pwell. The substrate tie is ptap, that is
# pactiv = activ_drw.and(psd_drw) and pwell. pwell is CHIP.not(pwell_block).not(nwell_drw).not(digisub_gap), with
# digisub_gap the 1 nm rim of digisub_drw.
LATCHUP_LAYERS = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw")

# The ties grow by an exact Minkowski sum with a polygon inscribed in the circle, given enough sides to fall at
# most 0.5 nm short of it. Its corners snap to the 1 nm grid, and bisection stops at 1 nm. Both in um.
CIRCLE_ERROR = 0.0005
BISECTION_STEP = 0.001

# WIDE-METAL SPACING
# Only a neighbour closer than this is measured
SEARCH = 10.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    key: str
    cut: str = ""


SPACING_RULES = (
    SpacingRule("M1.e", "metal1_drw", "M1_e"),
    SpacingRule("M1.f", "metal1_drw", "M1_f"),
    *(SpacingRule(f"M{n}.{kind}", f"metal{n}_drw", f"Mn_{kind}") for n in range(2, 6) for kind in "ef"),
    SpacingRule("TM2.bR", "topmetal2_drw", "TM2_bR", cut="ind_drw"),
)
RULE_NAMES = ("LU.b",) + tuple(rule.name for rule in SPACING_RULES)


class MarginError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One measured rule of a cell. margin is None when there is nothing to measure."""
    rule: str
    limit: float | None
    measured: float | None = None
    margin: float | None = None
    place: tuple | None = None
    note: str = ""


# KIT RULE DECK
@dataclass(frozen=True)
class Deck:
    folder: Path
    layers: dict
    values: dict

    def layer(self, name):
        if name not in self.layers:
            raise MarginError(f"the kit's layer map {self.folder / LAYER_MAP} has no {name}")
        return self.layers[name]

    def value(self, key):
        value = self.values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(f"{self.folder / RULE_VALUES} has no rule value {key}")
        return float(value)


def read_deck(folder=None):
    """The layer names and rule values of the kit's KLayout rule deck."""
    folder = Path(folder) if folder else kit.root() / RULE_DECKS
    try:
        layer_text = (folder / LAYER_MAP).read_text()
        values = json.loads((folder / RULE_VALUES).read_text())["drc_rules"]
    except OSError as fault:
        raise MarginError(f"cannot read the kit's rule deck: {fault}") from None
    except (ValueError, KeyError, TypeError) as fault:
        raise MarginError(f"{folder / RULE_VALUES} holds no drc_rules table: {fault}") from None
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype in LAYER_LINE.findall(layer_text)}
    if not isinstance(values, dict):
        raise MarginError(f"{folder / RULE_VALUES}: drc_rules is not a table")
    return Deck(folder, layers, values)


# LAYOUT
def read_cell(path, name):
    """The layout of a GDS file and its top cell of the given name."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as fault:
        raise MarginError(f"{path} is not a readable GDS: {str(fault).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        raise MarginError(f"{path} has no top cell {name}")
    return layout, cell


def drawn(layout, cell, deck, name):
    """Every shape of one deck layer under the cell, flattened and merged."""
    index = layout.find_layer(*deck.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def in_units(layout, microns):
    return round(microns / layout.dbu)


# LU.B DISTANCE
def sides(radius, error):
    """Sides of a polygon inscribed in a circle of this radius that falls at most error short of it."""
    if radius <= error:
        return 8
    return max(8, math.ceil(math.pi / math.acos(1 - error / radius)))


def disk(centre, radius, count):
    return db.Polygon([db.Point(round(centre.x + radius * math.cos(2 * math.pi * n / count)),
                                round(centre.y + radius * math.sin(2 * math.pi * n / count)))
                       for n in range(count)])


def band(edge, radius):
    """Every point within radius of an edge, short of its rounded ends."""
    length = edge.length()
    across_x, across_y = -edge.dy() / length * radius, edge.dx() / length * radius
    corners = [(edge.p1.x + across_x, edge.p1.y + across_y), (edge.p2.x + across_x, edge.p2.y + across_y),
               (edge.p2.x - across_x, edge.p2.y - across_y), (edge.p1.x - across_x, edge.p1.y - across_y)]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in corners])


def contours(region):
    """Each hull and hole of a region as a list of points, hulls clockwise and holes counter-clockwise."""
    for polygon in region.each():
        yield list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            yield list(polygon.each_point_hole(hole))


def convex_corners(region):
    found = []
    for points in contours(region):
        for before, corner, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
            turn = (corner.x - before.x) * (after.y - corner.y) - (corner.y - before.y) * (after.x - corner.x)
            if turn < 0:
                found.append(corner)
    return found


def grown(ties, radius, error):
    """The ties grown by radius, as the ties, a band along each edge and a disk at each convex corner.

    KLayout's own minkowski_sum gives the same region but took 100 times longer on a tie ring.
    """
    shapes = ties.dup()
    for edge in ties.edges().each():
        shapes.insert(band(edge, radius))
    count = sides(radius, error)
    for corner in convex_corners(ties):
        shapes.insert(disk(corner, radius, count))
    return shapes.merged()


def nearest_tie(points, ties):
    """The distance from each point to the nearest tie edge, in database units."""
    edges = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()], dtype=float)
    start, direction = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    nearest = np.empty(len(points))
    for first in range(0, len(points), 256):
        chunk = points[first:first + 256]
        offset = chunk[:, None, :] - start[None]
        along = np.clip((offset * direction[None]).sum(axis=2) / length[None], 0.0, 1.0)
        foot = start[None] + along[..., None] * direction[None]
        nearest[first:first + 256] = np.sqrt(((chunk[:, None, :] - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def farthest_corner(region, ties):
    points = np.array([(point.x, point.y) for contour in contours(region) for point in contour], dtype=float)
    distances = nearest_tie(points, ties)
    worst = int(np.argmax(distances))
    return points[worst], float(distances[worst])


def farthest_point(area, ties, step, error, ceiling=None):
    """A point of area farthest from the ties, and the distance that no point of area exceeds, in database units.

    The distance is the upper end of the bisection, which errs on the safe side within the grid. The point lies in
    the last part of area left outside the grown ties. A ceiling, where given, must already hold for every point.
    """
    # Bounds from the corners of the area
    # nact_fet lies outside pSD and ptap inside, so a corner's distance to the tie edges is its distance to the ties.
    # No point of an area polygon lies farther from a tie than one of its corners plus the polygon's diagonal.
    point, low = farthest_corner(area, ties)
    high = low + max(math.hypot(polygon.bbox().width(), polygon.bbox().height()) for polygon in area.each())
    if ceiling is not None:
        high = min(high, ceiling)

    # Bisection on the grown ties
    while high - low > step:
        middle = (low + high) / 2
        outside = area - grown(ties, middle, error)
        if outside.is_empty():
            high = middle
        else:
            low = middle
            point = farthest_corner(outside, ties)[0]
    return point, high


def derived(layout, cell, deck):
    """The deck's N+ area outside a well (nact_fet), its substrate tie (ptap) and its well tie (ntap)."""
    activ, psd, nsd_block, nwell, pwell_block, digisub = (drawn(layout, cell, deck, name)
                                                          for name in LATCHUP_LAYERS)
    digisub_gap = digisub - digisub.sized(-in_units(layout, 0.001))
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    return {"nact_fet": nactiv & pwell, "ptap": (activ & psd) & pwell, "ntap": nactiv & nwell}


def latchup_margin(layout, cell, deck):
    """LU.b: the largest distance from N+ Activ outside an n-well to a pSD substrate tie."""
    limit = deck.value("LU_b")
    areas = derived(layout, cell, deck)
    nact_fet, ptap = areas["nact_fet"], areas["ptap"]
    if nact_fet.is_empty():
        return Row("LU.b", limit, note="no N+ outside a well")
    if ptap.is_empty():
        raise MarginError("N+ Activ outside an n-well (nact_fet) but no pSD substrate tie (ptap) in the cell")
    point, distance = farthest_point(nact_fet, ptap, BISECTION_STEP / layout.dbu, CIRCLE_ERROR / layout.dbu)
    distance = round(distance * layout.dbu, 6)
    place = (float(point[0]) * layout.dbu, float(point[1]) * layout.dbu)
    return Row("LU.b", limit, distance, round(limit - distance, 6), place, "farthest N+ point from a tie")


# WIDE-METAL SPACING
def shapes_apart(region):
    """The merged region with each shape tagged by its own number, so that checks can tell shapes apart."""
    tagged = db.Region()
    for number, polygon in enumerate(region.each(), 1):
        tagged.insert(db.PolygonWithProperties(polygon, {"shape": number}))
    return tagged


def closest_points(first, second):
    """The nearest pair of points on two edges that do not cross."""
    def foot(point, edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        along = 0.0 if not length else min(1.0, max(0.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy)
                                                     / length))
        return (edge.p1.x + along * dx, edge.p1.y + along * dy)

    pairs = [((point.x, point.y), foot(point, second)) for point in (first.p1, first.p2)]
    pairs += [(foot(point, first), (point.x, point.y)) for point in (second.p1, second.p2)]
    return min(pairs, key=lambda pair: math.dist(*pair))


def spacing_margin(layout, cell, deck, rule):
    """The least space from the wide part of a line to another shape of its layer, over a long enough run."""
    required = deck.value(rule.key)
    width = deck.value(f"{rule.key}_w")
    run = deck.value(f"{rule.key}_cr")
    metal = shapes_apart(drawn(layout, cell, deck, rule.layer))
    body = metal
    if rule.cut:
        body = metal.not_(drawn(layout, cell, deck, rule.cut), db.Region.NoPropertyConstraint)

    # The deck's wide part, and its sep with projection_limits
    half = in_units(layout, width / 2)
    wide = body.sized(-half).sized(half)
    if wide.is_empty():
        return Row(rule.name, required, note="no wide line")
    pairs = metal.separation_check(wide, in_units(layout, SEARCH), False, db.Region.Euclidian, None,
                                   in_units(layout, run + 0.001), None, True, db.Region.NoOppositeFilter,
                                   db.Region.NoRectFilter, False, db.Region.DifferentPropertiesConstraint)
    if pairs.is_empty():
        return Row(rule.name, required, note=f"no neighbour within {SEARCH:g} um")

    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    space = nearest.distance()
    margin = (space - in_units(layout, required)) * layout.dbu
    (x1, y1), (x2, y2) = closest_points(nearest.first, nearest.second)
    place = ((x1 + x2) / 2 * layout.dbu, (y1 + y2) / 2 * layout.dbu)
    return Row(rule.name, required, space * layout.dbu, margin, place, "least space beside a wide line")


# RING CONTINUITY
# A ring is the part of its tap diffusion that Metal1 covers. Its contacts must reach every part of it within
# this distance, so that a long stretch of diffusion never hangs from the metal by its ends.
CONTACT_REACH = 1.0

# A ring holds hundreds of contacts, so its distance is found to 2 nm rather than 1 nm, which takes half the time.
RING_ERROR = 0.002
DEVICE_LAYERS = ("trans_drw", "polyres_drw", "mim_drw")


def devices(layout, cell, deck):
    """Where the cell's devices lie: each npn13G2's TRANS, each MOS gate, each rppd body and each MIM."""
    found = (drawn(layout, cell, deck, "gatpoly_drw") & drawn(layout, cell, deck, "activ_drw"))
    for name in DEVICE_LAYERS:
        found += drawn(layout, cell, deck, name)
    return found.merged()


def ring_row(layout, cell, deck, kind, tap, taps, guarded):
    """The row of one ring, or MarginError saying why it is no closed loop around the devices.

    The ring is the outermost shape of its tap diffusion under Metal1. It must have exactly one hole, and that
    hole must hold every device of the cell.
    """
    rule = f"ring {tap}"
    shapes = (taps[tap] & drawn(layout, cell, deck, "metal1_drw")).merged()
    if shapes.is_empty():
        raise MarginError(f"no {tap} diffusion under Metal1, so no {kind} ring")
    ring = max(shapes.each(), key=lambda polygon: polygon.bbox().area())
    box = ring.bbox().to_dtype(layout.dbu)
    where = f"the {kind} ring ({tap}) of ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"
    if ring.holes() == 0:
        raise MarginError(f"{where} is open: its diffusion and Metal1 make no closed loop")
    if ring.holes() > 1:
        raise MarginError(f"{where} has {ring.holes()} holes, not one")
    if guarded.is_empty():
        raise MarginError(f"{where} guards no device")
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    if not (outside := guarded - hole).is_empty():
        centre = outside.bbox().center().to_dtype(layout.dbu)
        raise MarginError(f"{where} leaves a device outside its hole, at ({centre.x:.3f}, {centre.y:.3f}) um")

    loop = db.Region(ring)
    contacts = drawn(layout, cell, deck, "cont_drw") & loop
    if contacts.is_empty():
        raise MarginError(f"{where} has no contact")
    reach, error = in_units(layout, CONTACT_REACH), RING_ERROR / layout.dbu
    if not (far := loop - grown(contacts, reach, error)).is_empty():
        centre = far.bbox().center().to_dtype(layout.dbu)
        raise MarginError(f"{where} runs more than {CONTACT_REACH:g} um from any contact, at ({centre.x:.3f}, "
                          f"{centre.y:.3f}) um")
    point, distance = farthest_point(loop, contacts, error, error, reach)
    distance = round(distance * layout.dbu, 6)
    place = (float(point[0]) * layout.dbu, float(point[1]) * layout.dbu)
    devices_inside = sum(1 for _ in guarded.each())
    return Row(rule, CONTACT_REACH, distance, round(CONTACT_REACH - distance, 6), place,
               f"{kind} ring closed around {devices_inside} device shapes, farthest point from a contact")


def ring_rows(layout, cell, deck, rings):
    """A row for each (kind, tap) ring, and a fault for each ring that is not closed around the devices."""
    if not rings:
        return [], []
    taps = derived(layout, cell, deck)
    guarded = devices(layout, cell, deck)
    rows, faults = [], []
    for kind, tap in rings:
        try:
            rows.append(ring_row(layout, cell, deck, kind, tap, taps, guarded))
        except MarginError as fault:
            rows.append(Row(f"ring {tap}", None, note=f"not closed: {fault}"))
            faults.append(f"{cell.name} {kind} ring: {fault}")
    return rows, faults


def cell_rings(name):
    """(kind, tap) of each ring that the medrin cell of this name draws."""
    try:
        cell = from_name(name)
    except ValueError as fault:
        raise MarginError(f"not a medrin cell, so its rings are unknown: {fault}") from None
    return tuple(getattr(cell, "rings", ()))


# REPORT
def measure_cell(name, path, deck, rings=()):
    """Every rule's row for one cell and each of its (kind, tap) rings, and a fault for each rule that could not
    be measured or ring that is not closed."""
    layout, cell = read_cell(path, name)
    measures = [functools.partial(latchup_margin, layout, cell, deck)]
    measures += [functools.partial(spacing_margin, layout, cell, deck, rule) for rule in SPACING_RULES]
    rows, faults = [], []
    for rule, measure in zip(RULE_NAMES, measures):
        try:
            rows.append(measure())
        except MarginError as fault:
            rows.append(Row(rule, None, note=f"not measured: {fault}"))
            faults.append(f"{name} {rule}: {fault}")
    ring_found, ring_faults = ring_rows(layout, cell, deck, rings)
    return rows + ring_found, faults + ring_faults


def row_line(cell, row, width):
    limit = "" if row.limit is None else f"{row.limit:.3f}"
    line = f"{cell:<{width}}  {row.rule:<9} {limit:>9}"
    if row.margin is None:
        return f"{line} {'':>12} {'':>10}  {row.note}"
    x, y = row.place
    return f"{line} {row.measured:>12.3f} {row.margin:>10.3f}  ({x:.3f}, {y:.3f})  {row.note}"


def check(configuration, deck_folder=None):
    """The report lines and the faults for every cell of a signoff configuration."""
    layouts = cell_layouts(configuration)
    deck = read_deck(deck_folder)
    width = max(len("cell"), *(len(name) for name in layouts))
    lines = [f"{'cell':<{width}}  {'rule':<9} {'limit um':>9} {'measured um':>12} {'margin um':>10}  at x, y um"]
    faults = []
    for name, path in layouts.items():
        if path is None:
            lines.append(f"{name:<{width}}  no layout yet, not measured")
            continue
        try:
            rings = cell_rings(name)
        except MarginError as fault:
            lines.append(f"{name:<{width}}  not measured: {fault}")
            faults.append(f"{name} rings: {fault}")
            continue
        try:
            rows, cell_faults = measure_cell(name, path, deck, rings)
        except MarginError as fault:
            lines.append(f"{name:<{width}}  not measured: {fault}")
            faults.append(f"{name} {', '.join(RULE_NAMES)}: {fault}")
            continue
        faults += cell_faults
        for row in rows:
            lines.append(row_line(name, row, width))
            if row.margin is not None and row.margin < 0:
                x, y = row.place
                faults.append(f"{name} {row.rule}: margin {row.margin:.3f} um, {row.measured:.3f} um against "
                              f"{row.limit:g} um at ({x:.3f}, {y:.3f})")
    return lines, faults


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m medrin.layout_checks.margins",
                                     description="LU.b and wide-metal spacing margins and guard ring continuity of every "
                                     "listed cell")
    parser.add_argument("configuration", type=Path)
    parser.add_argument("--deck", type=Path, help="the kit's rule_decks folder, in place of the one under PDK_ROOT")
    options = parser.parse_args(arguments)
    try:
        lines, faults = check(options.configuration, options.deck)
    except (MarginError, ConfigurationError, kit.KitError) as fault:
        print(f"margins: {fault}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for fault in faults:
        print(f"margins: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
