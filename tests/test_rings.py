import math

import gdstk
import pytest

import medrin as m
from medrin.cells import rings, views
from medrin.cells.names import from_name
from medrin.layout_checks import margins


@pytest.fixture(scope="module")
def deck():
    return margins.read_deck()


@pytest.fixture(autouse=True)
def needs_kit(kit_present):
    pass


# GUARD RING CELLS
@pytest.mark.parametrize("name, rings_drawn", [
    ("hbt_pair_nx2_ptap", (("substrate", "ptap"),)),
    ("hbt_quad_nx16_ptap_ntap", (("substrate", "ptap"), ("collector", "ntap"))),
    ("hbt_quad_nx2_ntap", (("collector", "ntap"),)),
    ("hv_nmos_mirror_r5_1_1_f4_w2_ntap", (("body", "ptap"), ("collector", "ntap"))),
])
def test_names_round_trip(name, rings_drawn):
    cell = from_name(name)
    assert cell.name == name
    assert cell.rings == rings_drawn


def test_ports_add_the_ring_net_once():
    quad = m.hbt_quad(nx=2)
    assert m.guard_ring("substrate", quad).ports == quad.ports
    assert m.guard_ring("collector", m.guard_ring("substrate", quad)).ports == quad.ports + ["VDD"]


@pytest.mark.parametrize("kind, around, message", [
    ("deep", "quad", "kind must be one of substrate, collector"),
    ("substrate", "text", "around must be a medrin cell"),
    ("substrate", "synapse", "the synapse has no layout"),
    ("substrate", "ringed", "already lies inside a substrate ring"),
])
def test_bad_rings_fail(kind, around, message):
    cells = {"quad": m.hbt_quad(nx=2), "text": "hbt_quad_nx2", "synapse": m.synapse(),
             "ringed": m.guard_ring("substrate", m.hbt_quad(nx=2))}
    with pytest.raises(ValueError, match=message):
        m.guard_ring(kind, cells[around])


def test_netlist_keeps_the_devices_and_renames_the_cell():
    ring = m.guard_ring("collector", m.hbt_pair(nx=2))
    text = views.schematic(ring)
    inner = views.schematic(ring.around)
    assert ".subckt hbt_pair_nx2_ntap CA BA EA CB BB EB VSS VDD" in text
    assert text.rstrip().endswith(".ends hbt_pair_nx2_ntap")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == [line for line in inner.splitlines() if line.startswith("X")]


def test_netlist_without_its_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt and .ends"):
        rings.netlist(m.guard_ring("substrate", m.hbt_pair(nx=2)), "* empty\n")


def layer_box(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes),
            max(b[1][1] for b in boxes))


def test_rings_stand_their_gap_and_width_off_the_guarded_cell():
    quad = m.hbt_quad(nx=2)
    inner = views.draw(quad)
    top = views.draw(m.guard_ring("collector", m.guard_ring("substrate", quad)))

    # ptap ring: GAP off the outline, WIDTH wide
    psd_ring = rings.outline(inner).grown(rings.GAP + rings.WIDTH + rings.IMPLANT_OVER_RING)
    assert layer_box(top, (14, 0))[0] == pytest.approx(psd_ring.left)

    # ntap ring: its well GAP off the ptap ring's implant, COLLECTOR_WELL wide
    well = layer_box(top, (31, 0))
    assert well[0] == pytest.approx(psd_ring.left - rings.GAP - rings.COLLECTOR_WELL)
    assert well[2] == pytest.approx(psd_ring.right + rings.GAP + rings.COLLECTOR_WELL)


def test_substrate_ring_is_strapped_to_the_guarded_pin():
    top = views.draw(m.guard_ring("substrate", m.hbt_pair(nx=2)))
    labels = [label for label in top.labels if label.text == "VSS"]
    assert len(labels) == 2
    inner_pin = min(labels, key=lambda label: -label.origin[0])
    strap = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (8, 0)
             and polygon.bounding_box()[1][0] == pytest.approx(inner_pin.origin[0])
             and polygon.bounding_box()[0][1] == pytest.approx(inner_pin.origin[1] - rings.STRAP_WIDTH / 2)]
    assert strap, "no Metal1 strap from the guarded VSS pin to the ring"


# RING CONTINUITY
# A square ring 9.5 um across and 0.5 um wide, with its contacts along the centre line at 1.5 um, the corners
# included. The farthest points are the edges halfway between two contacts, hypot(0.75 - 0.08, 0.25 - 0.08) um
# from the nearest contact.
SIZE, WIDTH, PITCH, CONTACT = 9.5, 0.5, 1.5, 0.16
CENTRES = [WIDTH / 2 + PITCH * n for n in range(7)]
FARTHEST = math.hypot(PITCH / 2 - CONTACT / 2, WIDTH / 2 - CONTACT / 2)


def band(x0, y0, x1, y1, width=WIDTH):
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def contacts(bottom=None, top=None):
    """Contacts on the centre line, with the bottom and top rows' x given where they differ."""
    bottom = bottom or CENTRES
    top = top or CENTRES
    places = [(x, WIDTH / 2) for x in bottom] + [(x, SIZE - WIDTH / 2) for x in top]
    places += [(x, y) for x in (WIDTH / 2, SIZE - WIDTH / 2) for y in CENTRES[1:-1]]
    return [(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2) for x, y in places]


def ring_cell(deck, tap="ptap", activ=None, metal=None, cuts=None, extra=(), device=(4, 4, 5.5, 5.5)):
    shapes = []
    activ = band(0, 0, SIZE, SIZE) if activ is None else activ
    metal = band(0, 0, SIZE, SIZE) if metal is None else metal
    cuts = contacts() if cuts is None else cuts
    shapes += [(*deck.layer("activ_drw"), *box) for box in activ]
    shapes += [(*deck.layer("metal1_drw"), *box) for box in metal]
    shapes += [(*deck.layer("cont_drw"), *box) for box in cuts]
    if tap == "ptap":
        shapes += [(*deck.layer("psd_drw"), *box) for box in band(-0.2, -0.2, SIZE + 0.2, SIZE + 0.2, WIDTH + 0.4)]
    else:
        shapes += [(*deck.layer("nwell_drw"), *box) for box in band(-1, -1, SIZE + 1, SIZE + 1, WIDTH + 2)]
    if device:
        shapes.append((*deck.layer("trans_drw"), *device))
    return shapes + list(extra)


def draw(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cell")
    for layer, datatype, *corners in shapes:
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def ring_check(deck, path, kinds=(("substrate", "ptap"),)):
    layout, cell = margins.read_cell(path, "cell")
    return margins.ring_rows(layout, cell, deck, kinds)


@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_closed_ring_matches_hand_figure(tmp_path, deck, tap):
    (row,), faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, tap)), (("guard", tap),))
    assert faults == []
    assert row.rule == f"ring {tap}"
    assert row.measured == pytest.approx(FARTHEST, abs=0.003)
    assert row.margin == pytest.approx(margins.CONTACT_REACH - FARTHEST, abs=0.003)


def gap_cut(boxes):
    """The bottom side drawn as two pieces with one 5 nm grid step between them."""
    x0, y0, x1, y1 = boxes[0]
    middle = (x0 + x1) / 2
    return [(x0, y0, middle, y1), (middle + 0.005, y0, x1, y1)] + boxes[1:]


@pytest.mark.parametrize("where", ["activ", "metal"])
def test_one_step_gap_fails(tmp_path, deck, where):
    cut = {where: gap_cut(band(0, 0, SIZE, SIZE))}
    (row,), faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, **cut)))
    assert row.margin is None
    assert len(faults) == 1 and "cell substrate ring" in faults[0] and "is open" in faults[0]


def test_two_holes_fail(tmp_path, deck):
    bar = [(0, 6, SIZE, 6.5)]
    implant = [(*deck.layer("psd_drw"), 0, 5.8, SIZE, 6.7)]
    shapes = ring_cell(deck, activ=band(0, 0, SIZE, SIZE) + bar, metal=band(0, 0, SIZE, SIZE) + bar, extra=implant)
    _, faults = ring_check(deck, draw(tmp_path / "cell.gds", shapes))
    assert "has 2 holes, not one" in faults[0]


def test_device_outside_the_ring_fails(tmp_path, deck):
    outside = [(*deck.layer("trans_drw"), 12, 12, 13, 13)]
    _, faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, extra=outside)))
    assert "leaves a device outside its hole, at (12.500, 12.500)" in faults[0]


def test_ring_with_no_device_fails(tmp_path, deck):
    _, faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, device=None)))
    assert "guards no device" in faults[0]


def test_listed_ring_that_is_not_drawn_fails(tmp_path, deck):
    shapes = [(*deck.layer("trans_drw"), 4, 4, 5, 5), (*deck.layer("metal1_drw"), 0, 0, 1, 1)]
    _, faults = ring_check(deck, draw(tmp_path / "cell.gds", shapes))
    assert "no ptap diffusion under Metal1, so no substrate ring" in faults[0]


def test_ntap_ring_is_no_ptap_ring(tmp_path, deck):
    _, faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, "ntap")))
    assert "no ptap diffusion under Metal1" in faults[0]


def test_ring_without_contacts_fails(tmp_path, deck):
    _, faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, cuts=[])))
    assert "has no contact" in faults[0]


# One contact of the bottom row moves so that it stands a given gap from its left neighbour, x = 3.25.
def moved(gap):
    return [x for x in CENTRES if x != 4.75] + [3.25 + gap]


def reach(gap):
    return math.hypot(gap / 2 - CONTACT / 2, WIDTH / 2 - CONTACT / 2)


@pytest.mark.parametrize("gap, passes", [(2.10, True), (2.16, False)])
def test_contact_reach_limit(tmp_path, deck, gap, passes):
    (row,), faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, cuts=contacts(bottom=moved(gap)))))
    assert (reach(2.10), reach(2.16)) == pytest.approx((0.9848, 1.0143), abs=0.0001)
    if passes:
        assert faults == [] and row.measured == pytest.approx(reach(gap), abs=0.003)
    else:
        assert "runs more than 1 um from any contact, at" in faults[0]


@pytest.mark.parametrize("bottom, top", [(1.9, 2.0), (2.0, 1.9)])
def test_contact_reach_takes_the_wider_gap(tmp_path, deck, bottom, top):
    cuts = contacts(bottom=moved(bottom), top=moved(top))
    (row,), faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, cuts=cuts)))
    assert faults == [] and row.measured == pytest.approx(reach(2.0), abs=0.003)


def test_outermost_shape_is_the_ring(tmp_path, deck):
    inner = band(2, 2, 7.5, 7.5)
    inner_tap = [(*deck.layer("activ_drw"), *box) for box in inner] + [(*deck.layer("metal1_drw"), *box)
                                                                       for box in inner]
    (row,), faults = ring_check(deck, draw(tmp_path / "cell.gds", ring_cell(deck, extra=inner_tap)))
    assert faults == [] and row.measured == pytest.approx(FARTHEST, abs=0.003)


# RUN
@pytest.fixture
def ring_run(tmp_path, monkeypatch):
    monkeypatch.setattr(margins, "cell_rings", lambda name: (("substrate", "ptap"),))
    configuration = tmp_path / "signoff.toml"
    configuration.write_text(f'[library]\ncells = ["cell"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    return configuration


@pytest.mark.parametrize("fault", ["missing", "garbled", "layer map"])
def test_what_cannot_be_checked_fails(tmp_path, deck, capsys, ring_run, fault):
    path = draw(tmp_path / "cell.gds", ring_cell(deck))
    options = [str(ring_run)]
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbled" * 40)
    else:
        folder = tmp_path / "deck"
        folder.mkdir()
        layers = (deck.folder / margins.LAYER_MAP).read_text().splitlines()
        (folder / margins.LAYER_MAP).write_text("\n".join(line for line in layers if "cont_drw =" not in line))
        (folder / margins.RULE_VALUES).write_text((deck.folder / margins.RULE_VALUES).read_text())
        options += ["--deck", str(folder)]
    assert margins.main(options) == 1
    error = capsys.readouterr().err
    assert error.startswith("margins: cell")
    if fault == "layer map":
        assert "substrate ring: the kit's layer map" in error and "has no cont_drw" in error


def test_open_ring_fails_the_run(tmp_path, deck, capsys, ring_run):
    draw(tmp_path / "cell.gds", ring_cell(deck, metal=gap_cut(band(0, 0, SIZE, SIZE))))
    assert margins.main([str(ring_run)]) == 1
    output = capsys.readouterr()
    assert "margins: cell substrate ring: the substrate ring (ptap) of" in output.err
    assert "ring ptap" in output.out and "not closed" in output.out


def test_unknown_cell_name_fails():
    with pytest.raises(margins.MarginError, match="not a medrin cell"):
        margins.cell_rings("nokit_cell")


def test_built_ring_cell_passes(tmp_path, deck):
    cell = m.guard_ring("collector", m.guard_ring("substrate", m.hbt_pair(nx=2)))
    gds, _ = m.build(cell, tmp_path)
    found, faults = margins.measure_cell(cell.name, gds, deck, margins.cell_rings(cell.name))
    by_rule = {row.rule: row for row in found}
    assert faults == []
    assert by_rule["ring ptap"].margin > 0 and by_rule["ring ntap"].margin > 0
