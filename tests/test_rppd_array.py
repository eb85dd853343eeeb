import dataclasses

import gdstk
import klayout.db as db
import pytest

import medrin as m
from medrin import kit
from medrin.__main__ import from_name, main
from medrin.analysis import study
from medrin.cells import resistor_array, resistor_layout
from medrin.layout_checks import resistor_matching
from medrin.layout_checks.network import ReportError

# KIT VALUES, UM AND OHM
# techParams: rppdG2_rspec, rppdG2_lwd and rppd_rzspec (35e-6 ohm m, 35 ohm um)
SHEET = 260.0
WIDENING = 0.006
TRANSITION = 35.0
METAL1_SHEET = 0.11
METAL2_SHEET = 0.088
VIA1_OHM = 9.0

REFERENCE = dict(ratio=(2,), width=0.5, length=46.25)
DAMPING = dict(ratio=(2, 2), width=0.5, length=37.5)


def hand_segment(width, length):
    """Sheet over the squares of the strip widened by lwd, and the transition into the body at each head."""
    return SHEET * length / (width + WIDENING) + 2 * TRANSITION / width


# PARAMETERS
def test_damping_pair_builds(tmp_path):
    cell = m.rppd_array(**DAMPING)
    assert cell.name == "rppd_array_r2_2_w0p5_l37p5"
    assert cell.ports == ["A1", "B1", "A2", "B2", "VSS"]
    assert "".join("AB"[n] for n in cell.order) == "ABBA"
    gds, spice = m.build(cell, tmp_path)
    assert gds.exists() and spice.read_text().count(" rppd w=0.5u l=37.5u b=0") == 4


@pytest.mark.parametrize("ratio", [(), [], 3, "22", (0,), (2, -2), (2, 1.5), (True, 2), (2.0,), (1, 1), (3, 1)])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ValueError, match="ratio"):
        m.rppd_array(ratio, 0.5, 10)


@pytest.mark.parametrize("name, value", [("width", 0.495), ("width", 0.5025), ("width", float("nan")),
                                         ("width", -1), ("width", "0.5"), ("width", True), ("width", 1000.005),
                                         ("length", 0.495), ("length", 10.002), ("length", float("inf")),
                                         ("length", 1000.005)])
def test_bad_size_fails(name, value):
    sizes = {"width": 0.5, "length": 10, name: value}
    with pytest.raises(ValueError, match=f"^{name}"):
        m.rppd_array((2,), **sizes)


@pytest.mark.parametrize("width, length", [(0.5, 0.5), (0.505, 10), (1000, 1000)])
def test_sizes_at_the_kit_limits_pass(width, length):
    cell = m.rppd_array((2,), width, length)
    assert (cell.width, cell.length) == (width, length)


@pytest.mark.parametrize("connection", ["Series", "serial", None, ""])
def test_bad_connection_fails(connection):
    with pytest.raises(ValueError, match="^connection"):
        m.rppd_array((2,), 0.5, 10, connection)


@pytest.mark.parametrize("dummies", [-1, 1.0, True, "1"])
def test_bad_dummies_fail(dummies):
    with pytest.raises(ValueError, match="^dummies"):
        m.rppd_array((2,), 0.5, 10, dummies=dummies)


def test_no_dummies_pass():
    assert m.rppd_array((2,), 0.5, 10, dummies=0).name == "rppd_array_r2_w0p5_l10_d0"


@pytest.mark.parametrize("pattern, message", [("ABBC", "C names no branch"), ("AABB", "not common-centroid"),
                                              ("ABA", "branch B has 1 segments"), ("", "string of branch letters"),
                                              ("abba", "names no branch")])
def test_bad_pattern_fails(pattern, message):
    with pytest.raises(ValueError, match=f"^pattern.*{message}"):
        m.rppd_array((2, 2), 0.5, 10, pattern=pattern)


def test_common_centroid_pattern_with_an_odd_branch_passes():
    cell = m.rppd_array((2, 2, 1), 0.5, 10, pattern="ABCBA")
    assert resistor_array.centroid_offsets(cell.order, 3, 1.5) == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("name", ["rppd_array_r2_w0p5_l46p25", "rppd_array_r2_2_w0p5_l37p5",
                                  "rppd_array_r4_w1_l10_parallel", "rppd_array_r2_2_w0p5_l5_d0_BAAB",
                                  "rppd_array_r2_2_1_w2p25_l20_parallel_d2_ABCBA", "rppd_array_r1_w0p5_l5"])
def test_names_round_trip(name):
    assert from_name(name).name == name


def test_name_with_the_default_dummies_spelled_out_fails():
    with pytest.raises(ValueError, match="would be built as"):
        from_name("rppd_array_r2_w0p5_l5_d1")


# NETLIST
def test_series_netlist_chains_each_branch():
    text = resistor_array.netlist(m.rppd_array(**DAMPING))
    lines = text.splitlines()
    assert lines[0].startswith("* rppd_array_r2_2_w0p5_l37p5: ")
    assert "written by medrin.cells.resistor_array from the cell's parameters" in lines[0]
    assert lines[1:] == [".subckt rppd_array_r2_2_w0p5_l37p5 A1 B1 A2 B2 VSS",
                           "XR1_1 A1 N1_1 VSS rppd w=0.5u l=37.5u b=0",
                           "XR1_2 N1_1 B1 VSS rppd w=0.5u l=37.5u b=0",
                           "XR2_1 A2 N2_1 VSS rppd w=0.5u l=37.5u b=0",
                           "XR2_2 N2_1 B2 VSS rppd w=0.5u l=37.5u b=0",
                           ".ends rppd_array_r2_2_w0p5_l37p5"]
    assert " m=" not in text


def test_parallel_netlist_joins_both_ends():
    text = resistor_array.netlist(m.rppd_array((3,), 1, 10, "parallel", pattern="AAA"))
    assert text.count("A1 B1 VSS rppd w=1u l=10u b=0") == 3


# CENTROIDS
def test_default_orders_are_centred():
    for ratio, pattern in (((2, 2), "ABBA"), ((2, 4), "BABBAB"), ((1, 2), "BAB"), ((4,), "AAAA")):
        cell = m.rppd_array(ratio, 0.5, 10)
        assert "".join("AB"[n] for n in cell.order) == pattern
        assert resistor_array.centroid_offsets(cell.order, len(ratio), 1.5) == [0.0] * len(ratio)


def test_lopsided_order_offsets_by_one_pitch():
    # A holds segments 0 and 1 and B segments 2 and 3 of four, so each centroid lies one pitch off centre.
    assert resistor_array.centroid_offsets((0, 0, 1, 1), 2, 1.5) == [-1.5, 1.5]


def test_drawn_centroids_against_hand_figures(tmp_path):
    cell = m.rppd_array(**DAMPING)
    lopsided = dataclasses.replace(cell, name=f"{cell.name}_lopsided", order=(0, 0, 1, 1))
    gds, _ = m.build(lopsided, tmp_path)
    figures = resistor_matching.branch_figures(resistor_matching.read_drawing(gds, lopsided), lopsided)
    # The segment pitch is the 0.5 um width and the 1 um gap, and each centroid lies one pitch off centre.
    assert [row[1] for row in figures] == pytest.approx([-1.5, 1.5], abs=1e-6)
    faults = resistor_matching.wiring_faults(lopsided, figures)
    assert [fault.split(":")[0] for fault in faults] == [f"{lopsided.name} A", f"{lopsided.name} B"]


# LAYOUT
def test_ports_are_labelled_on_pins_and_the_ring_holds_every_body(tmp_path):
    cell = m.rppd_array(**DAMPING)
    gds, _ = m.build(cell, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()

    labels = {}
    for label_layer, pin_layer in ((kit.METAL2_LABEL, kit.METAL2_PIN), (kit.METAL1_LABEL, kit.METAL1_PIN)):
        for text in db.Texts(top.begin_shapes_rec(layout.find_layer(*label_layer))).each():
            assert region(pin_layer).interacting(db.Region(text.bbox().enlarged(1))).count() == 1
            labels[text.string] = label_layer
    assert labels == {"A1": kit.METAL2_LABEL, "B1": kit.METAL2_LABEL, "A2": kit.METAL2_LABEL,
                      "B2": kit.METAL2_LABEL, "VSS": kit.METAL1_LABEL}

    ring = region(kit.ACTIV)
    loop = next(ring.each())
    assert ring.count() == 1 and loop.holes() == 1
    hole = db.Region(db.Polygon(list(loop.each_point_hull()))) - ring
    assert (region(resistor_layout.POLYRES) - hole).is_empty()
    assert region(resistor_layout.POLYRES).count() == cell.positions


# SIMULATION
def test_branch_resistance_from_ngspice_against_hand_figures(kit_present):
    series = m.rppd_array(**REFERENCE)
    parallel = m.rppd_array((2,), 0.5, 46.25, "parallel")
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    deck = "\n".join([
        "* rppd arrays at 27 C",
        f".lib {models}/cornerRES.lib res_typ",
        resistor_array.netlist(series), resistor_array.netlist(parallel),
        ".option seed=1", ".temp 27",
        f"XS a 0 0 {series.name}", f"XP b 0 0 {parallel.name}", "VS a 0 1", "VP b 0 1",
        ".control", "op", "let series = 1/abs(i(vs))", "let parallel = 1/abs(i(vp))", "print series parallel",
        ".endc", ".end", ""])
    figures = study.run(deck, "rppd_branch")

    # Hand: rspec l/(w + lwd) + 2 rzspec/w a segment, 23905 ohm at 0.5 um by 46.25 um, two in series or
    # two in parallel. The kit's model widens the strip by its xw of 6 nm on top of the 6 nm that its
    # subcircuit already adds, so ngspice reads 1.2 % below the hand figure.
    segment = hand_segment(0.5, 46.25)
    assert figures["series"] == pytest.approx(2 * segment, rel=0.02)
    assert figures["parallel"] == pytest.approx(segment / 2, rel=0.02)
    assert resistor_array.branch_ohms(series, 0) == pytest.approx(2 * segment, rel=1e-9)


# ROUTES
def test_port_route_against_hand_figure(tmp_path):
    cell = m.rppd_array(**REFERENCE)
    gds, _ = m.build(cell, tmp_path)
    figures = resistor_matching.branch_figures(resistor_matching.read_drawing(gds, cell), cell)

    # Hand: Metal2 from the pin's inner edge to the via, one Via1, and the Metal1 stub, as wide as the head,
    # from the via up to the head.
    segment = resistor_layout.pcell_segment(cell)
    ring = resistor_layout.ring_box(cell, segment)
    pin_edge = ring.left - resistor_layout.RING_WIDTH - resistor_layout.PIN_GAP
    via_x = resistor_layout.segment_x(cell, cell.dummies) + segment.bottom.centre
    track_y = resistor_layout.track_levels(cell, segment)["A1"][1]
    metal2 = METAL2_SHEET * (via_x - pin_edge) / resistor_layout.TRACK_WIDTH
    metal1 = METAL1_SHEET * (segment.bottom.bottom - track_y) / (segment.bottom.right - segment.bottom.left)
    assert figures[0][2] == pytest.approx(metal2 + VIA1_OHM + metal1, rel=0.05)


@pytest.mark.parametrize("spread", [1.1e-3, -1.1e-3])
def test_wiring_spread_past_the_limit_is_a_fault(spread):
    cell = m.rppd_array((2, 2), 0.5, 37.5)
    branch = resistor_array.branch_ohms(cell, 0)
    even = (2, 0.0, 10.0, 20.0, 10.0)
    odd = (2, 0.0, 10.0 + abs(spread) * branch, 20.0, 10.0)
    figures = [even, odd] if spread > 0 else [odd, even]
    faults = resistor_matching.wiring_faults(cell, figures)
    most, least = ("B", "A") if spread > 0 else ("A", "B")
    assert len(faults) == 1 and f"branch {most} is" in faults[0] and f"that of branch {least}" in faults[0]


def test_wiring_spread_inside_the_limit_passes():
    cell = m.rppd_array((2, 2), 0.5, 37.5)
    branch = resistor_array.branch_ohms(cell, 0)
    figures = [(2, 0.0, 10.0, 20.0, 10.0), (2, 0.0, 10.0 + 0.9e-3 * branch, 20.0, 10.0)]
    assert resistor_matching.wiring_faults(cell, figures) == []


@pytest.mark.parametrize("offset, faulty", [(1.1e-6, True), (-1.1e-6, True), (0.9e-6, False)])
def test_centroid_past_the_tolerance_is_a_fault(offset, faulty):
    cell = m.rppd_array((2,), 0.5, 37.5)
    assert bool(resistor_matching.wiring_faults(cell, [(2, offset, 10.0, 20.0, 10.0)])) == faulty


# TABLE INPUTS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(ReportError, match="no GDS"):
        resistor_matching.resistor_table([m.rppd_array(**REFERENCE)], str(tmp_path / "{cell}.gds"))


def test_garbled_gds_fails(tmp_path):
    cell = m.rppd_array(**REFERENCE)
    (tmp_path / f"{cell.name}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(ReportError, match="not a readable GDS"):
        resistor_matching.resistor_table([cell], str(tmp_path / "{cell}.gds"))


def test_port_that_reaches_no_head_fails(tmp_path):
    cell = m.rppd_array(**REFERENCE)
    gds, _ = m.build(cell, tmp_path)
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    track_y = resistor_layout.track_levels(cell, resistor_layout.pcell_segment(cell))["A1"][1]
    for polygon in top.polygons:
        (_, y0), (_, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == kit.VIA1 and y0 < track_y < y1:
            top.remove(polygon)
    library.write_gds(gds)
    with pytest.raises(ReportError, match="port A1 reaches no rppd head"):
        resistor_matching.resistor_table([cell], str(tmp_path / "{cell}.gds"))


def test_table_without_arrays_fails():
    with pytest.raises(ReportError, match="no rppd_array cell"):
        resistor_matching.resistor_table([m.mos_mirror("sg13_hv_pmos", (1, 1), 2)], "{cell}.gds")


def test_matching_command_prints_the_array_table(tmp_path, capsys):
    cell = m.rppd_array(**REFERENCE)
    m.build(cell, tmp_path)
    configuration = tmp_path / "lib.toml"
    configuration.write_text(f'[library]\ncells = ["{cell.name}"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    assert main(["matching", str(configuration), str(tmp_path), cell.name]) == 0
    assert f"| {cell.name} | A | 2 | series | +0.000 |" in capsys.readouterr().out
