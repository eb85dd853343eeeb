import gdstk
import pytest

import medrin as m
from medrin import kit
from medrin.cells import layout

METALS = {kit.METAL4_LABEL: kit.METAL4, kit.METAL1_LABEL: kit.METAL1}


def labelled_ports(gds):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    assert len(tops) == 1
    top = tops[0]
    assert not top.references
    ports = {}
    for label in top.labels:
        layer = (label.layer, label.texttype)
        if layer not in METALS:
            continue
        metal = [p for p in top.polygons if (p.layer, p.datatype) == METALS[layer]]
        assert any(p.contain(label.origin) for p in metal), f"label {label.text} is on no metal"
        ports[label.text] = layer
    return ports


@pytest.mark.parametrize("make", [m.hbt_pair, m.hbt_quad])
def test_every_port_labelled_on_metal(make, tmp_path, kit_present):
    cell = make(nx=2)
    gds, _ = m.build(cell, tmp_path)
    ports = labelled_ports(gds)
    assert sorted(ports) == sorted(cell.ports)
    assert ports["VSS"] == kit.METAL1_LABEL
    assert not list(tmp_path.glob("*.part"))


def test_unit_count_drawn(tmp_path, kit_present):
    cell = m.hbt_quad(nx=2)
    gds, _ = m.build(cell, tmp_path)
    top = gdstk.read_gds(gds).top_level()[0]
    texts = [label for label in top.labels if (label.layer, label.texttype) == kit.DEVICE_TEXT
             and label.text == "npn13G2"]
    rows, columns = len(cell.rows) + 2, len(cell.rows[0]) + 2
    assert len(texts) == rows * columns


def test_missing_kit_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("MEDRIN_PCELL_CACHE", str(tmp_path / "cache"))
    with pytest.raises(m.KitError):
        m.build(m.hbt_quad(nx=2), tmp_path / "cells")
    assert not list(tmp_path.rglob("*.gds*"))


def side_by_side_lengths(cell):
    """Length over which each pair of nets runs on neighbouring Metal3 tracks, summed over the columns."""
    lengths = {}
    for core_column in range(len(cell.rows[0])):
        tracks = sorted(layout.column_tracks(cell, core_column).items(), key=lambda item: item[1][0])
        for (first, (_, _, first_span, _)), (second, (_, _, second_span, _)) in zip(tracks, tracks[1:]):
            overlap = min(first_span[1], second_span[1]) - max(first_span[0], second_span[0])
            if overlap > 0:
                pair = tuple(sorted((first, second)))
                lengths[pair] = lengths.get(pair, 0.0) + overlap
    return lengths


@pytest.mark.parametrize("nx", [2, 16, 88])
def test_each_base_runs_beside_both_collectors_and_emitters(nx):
    lengths = side_by_side_lengths(m.hbt_quad(nx=nx))
    for base in ("B1", "B2"):
        for first, second in (("C1", "C2"), ("E1", "E2")):
            a = lengths.get(tuple(sorted((base, first))), 0.0)
            b = lengths.get(tuple(sorted((base, second))), 0.0)
            assert a > 0 and a == pytest.approx(b, abs=1e-6)


def test_side_by_side_order_is_unbalanced(monkeypatch):
    monkeypatch.setattr(layout, "COLUMN_ORDERS", (layout.COLUMN_ORDERS[0],) * 2)
    monkeypatch.setattr(layout, "track_positions", lambda core_column, column_x, groups, core_columns: {
        groups[group][role]: column_x + slot for (role, group), slot in zip(layout.COLUMN_ORDERS[0], layout.SLOTS)})
    lengths = side_by_side_lengths(m.hbt_quad(nx=16))
    assert lengths.get(("B1", "C2"), 0.0) == 0.0 < lengths[("B1", "C1")]


def rectangles(top, layer):
    return [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == layer]


def free_track_ends(gds):
    """Metal3 ends that stop anywhere but one via endcap past a Via2 or Via3."""
    top = gdstk.read_gds(gds).top_level()[0]
    vias = rectangles(top, kit.VIA2) + rectangles(top, kit.VIA3)
    free = []
    for (x0, y0), (x1, y1) in rectangles(top, kit.METAL3):
        inside = [((a, b), (c, d)) for (a, b), (c, d) in vias if x0 <= a and c <= x1]
        if not any(abs(d + kit.ENDCAP - y1) < 1e-3 for _, (_, d) in inside):
            free.append((x0, y1))
        if not any(abs(b - kit.ENDCAP - y0) < 1e-3 for (_, b), _ in inside):
            free.append((x0, y0))
    return free


@pytest.mark.parametrize("make", [m.hbt_pair, m.hbt_quad])
def test_every_track_ends_at_a_via(make, tmp_path, kit_present):
    gds, _ = m.build(make(nx=16), tmp_path)
    assert free_track_ends(gds) == []


def test_track_past_its_via_is_found(tmp_path, kit_present, monkeypatch):
    span = layout.track_span
    monkeypatch.setattr(layout, "track_span", lambda vias, side, bus_y: (span(vias, side, bus_y)[0] - 0.1,
                                                                         span(vias, side, bus_y)[1]))
    gds, _ = m.build(m.hbt_quad(nx=2), tmp_path)
    assert len(free_track_ends(gds)) == 12


def off_pad_vias(gds, cell):
    """Emitter Via2 of the core units that leave less than the Metal2 enclosure to the emitter pad's edge."""
    top = gdstk.read_gds(gds).top_level()[0]
    inside = layout.EMITTER_PAD_HALF - kit.ENCLOSURE
    off = []
    for core_row in range(len(cell.rows)):
        for core_column in range(len(cell.rows[0])):
            x, y = layout.core_origin(core_row, core_column, len(cell.rows), cell.dummies)
            for (x0, y0), (x1, y1) in rectangles(top, kit.VIA2):
                if abs(x0 + x1 - 2 * x) / 2 > layout.PITCH_X / 2:
                    continue
                if not any(abs((y0 + y1) / 2 - y - offset) < 1e-3 for offset in layout.EMITTER_VIAS_Y):
                    continue
                if x0 < x - inside - 1e-6 or x1 > x + inside + 1e-6:
                    off.append((x0, y0))
    return off


@pytest.mark.parametrize("make", [m.hbt_pair, m.hbt_quad])
def test_emitter_vias_on_the_pad(make, tmp_path, kit_present):
    cell = make(nx=2)
    gds, _ = m.build(cell, tmp_path)
    assert off_pad_vias(gds, cell) == []


def test_emitter_via_past_the_pad_is_found(tmp_path, kit_present, monkeypatch):
    edge = layout.EMITTER_PAD_HALF - kit.ENCLOSURE - kit.VIA_SIZE / 2 + 0.005
    monkeypatch.setattr(layout, "SLOTS", (-2.25, -1.35, -edge, edge, 1.35, 2.25))
    cell = m.hbt_quad(nx=2)
    gds, _ = m.build(cell, tmp_path)
    assert len(off_pad_vias(gds, cell)) == len(cell.units) * len(layout.EMITTER_VIAS_Y)


def test_two_via2_on_every_strip(tmp_path, kit_present):
    cell = m.hbt_quad(nx=2)
    gds, _ = m.build(cell, tmp_path)
    top = gdstk.read_gds(gds).top_level()[0]
    units = len(cell.devices) * cell.nx
    assert len(rectangles(top, kit.VIA2)) == units * (2 + 2 + len(layout.EMITTER_VIAS_Y))


def test_bus_orders_that_are_no_twist_fail(monkeypatch):
    first, _ = layout.BUS_ORDERS["bottom"]
    monkeypatch.setitem(layout.BUS_ORDERS, "bottom", (first, (first[1], first[0], first[2])))
    with pytest.raises(ValueError, match="bottom buses of the right half"):
        layout.bus_segments(m.hbt_quad(nx=2))
