import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

import medrin as m
from medrin import kit
from medrin.__main__ import from_name
from medrin.cells import mirror, mirror_layout
from medrin.kit.pcell import check_gds
from medrin.layout_checks import matching
from medrin.layout_checks.network import ReportError
from medrin.layout_checks.resistance import magic_values

ROOT = Path(__file__).resolve().parents[1]

# KIT VALUES, UM AND OHM
CONTACT_TO_GATE = 0.11
CONTACT = 0.16
METAL1_SHEET = 0.11
METAL2_SHEET = 0.088
VIA1_OHM = 9.0
DIFFUSION_CONTACT_OHM = 17.0


def gate_pitch(length):
    """A gate, the contact-to-gate space on either side and the contact between two gates."""
    return length + 2 * CONTACT_TO_GATE + CONTACT


# PARAMETERS
def test_user_mirror_builds(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1, 1, 1), fingers=4)
    assert cell.name == "hv_pmos_mirror_r1_1_1_1_f4"
    assert cell.ports == ["D1", "D2", "D3", "D4", "VDD"]
    assert cell.slots == (0, 1, 2, 3, 3, 2, 1, 0)
    gds, spice = m.build(cell, tmp_path)
    check_gds(gds.read_bytes())
    assert spice.read_text().count("sg13_hv_pmos w=4u l=2u ng=4") == 4


@pytest.mark.parametrize("ratio", [(1, 0), (1, 1.5), (2,), "11", (True, 1), 3])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ValueError, match="ratio"):
        m.mos_mirror("sg13_hv_pmos", ratio=ratio, fingers=4)


@pytest.mark.parametrize("fingers", [0, 3, 2.0, True])
def test_bad_finger_count_fails(fingers):
    with pytest.raises(ValueError, match="fingers"):
        m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=fingers)


@pytest.mark.parametrize("width, fingers, fails", [(1.16, 4, True), (1.2, 4, False), (4.003, 2, True),
                                                   (4.01, 2, False)])
def test_finger_width_at_its_minimum_and_grid(width, fingers, fails):
    if fails:
        with pytest.raises(ValueError, match="finger"):
            m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=fingers, width=width)
    else:
        assert m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=fingers, width=width).finger_width >= 0.3


@pytest.mark.parametrize("device, length, fails", [("sg13_hv_pmos", 0.39, True), ("sg13_hv_pmos", 0.4, False),
                                                   ("sg13_hv_nmos", 0.44, True), ("sg13_hv_nmos", 0.45, False)])
def test_length_at_the_kit_minimum(device, length, fails):
    if fails:
        with pytest.raises(ValueError, match="length"):
            m.mos_mirror(device, ratio=(1, 1), fingers=2, length=length)
    else:
        assert m.mos_mirror(device, ratio=(1, 1), fingers=2, length=length).length == length


def test_device_the_kit_lacks_fails():
    with pytest.raises(ValueError, match="device 'nokit'"):
        m.mos_mirror("nokit", ratio=(1, 1), fingers=2)


def test_kit_device_that_mirrors_do_not_draw_fails():
    with pytest.raises(ValueError, match="draws sg13_hv_pmos or sg13_hv_nmos"):
        m.mos_mirror("sg13_lv_nmos", ratio=(1, 1), fingers=2)


def test_more_gates_than_the_pcell_draws_fails():
    with pytest.raises(ValueError, match="gates"):
        m.mos_mirror("sg13_hv_pmos", ratio=(25, 25), fingers=2)


# The gate count must be refused before the slot order is built, which for 2**40 units would not end. The child
# reports its own time and peak memory, and the run limit turns a hang into a failure.
OVERSIZED = """
import resource, time
import medrin as m
start, memory = time.perf_counter(), resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
try:
    m.mos_mirror("sg13_hv_pmos", ratio=(1, {units}), fingers=4)
except ValueError as error:
    print(error)
print(time.perf_counter() - start, resource.getrusage(resource.RUSAGE_SELF).ru_maxrss - memory)
"""


@pytest.mark.parametrize("units", [2**40, 10**7])
def test_oversized_ratio_is_refused_at_once(units):
    result = subprocess.run([sys.executable, "-c", OVERSIZED.format(units=units)], capture_output=True, text=True,
                            timeout=20)
    assert result.returncode == 0, result.stderr
    refusal, figures = result.stdout.splitlines()
    seconds, kilobytes = (float(figure) for figure in figures.split())
    assert f"needs {units * 4 + 6} gates" in refusal and "draws at most 100" in refusal
    assert seconds < 1.0 and kilobytes < 50_000


@pytest.mark.parametrize("size, fault", [({"width": 4.000000001}, "width 4.000000001 um makes no plain cell name"),
                                         ({"width": 4.0000001}, "width 4.0000001 um over 4 fingers"),
                                         ({"width": 1e23}, "width 1e+23 um makes no plain cell name"),
                                         ({"length": 2.000000001}, "length 2.000000001 um makes no plain cell name")])
def test_size_without_a_plain_name_is_refused(size, fault):
    with pytest.raises(ValueError, match=re.escape(fault)):
        m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=4, **size)


@pytest.mark.parametrize("size, name", [({"width": 0.3 * 4}, "hv_pmos_mirror_r1_1_f4_w1p2"),
                                        ({"width": 1e6}, "hv_pmos_mirror_r1_1_f4_w1000000"),
                                        ({"length": 1234.565}, "hv_pmos_mirror_r1_1_f4_l1234p565")])
def test_size_on_the_grid_gives_a_plain_name(size, name):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=4, **size)
    assert cell.name == name and from_name(name).name == name


def test_pattern_with_wrong_counts_fails():
    with pytest.raises(ValueError, match="branch A has 3 drains"):
        m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=4, pattern="AAAB")


@pytest.mark.parametrize("name", ["hv_pmos_mirror_r1_1_1_1_f4", "hv_nmos_mirror_r5_1_1_f4_w2",
                                  "hv_pmos_mirror_r1_1_f2_l0p5", "hv_pmos_mirror_r1_1_f4_AABB"])
def test_names_round_trip(name):
    assert from_name(name).name == name


def test_name_with_default_width_spelled_out_fails():
    with pytest.raises(ValueError, match="would be built as"):
        from_name("hv_pmos_mirror_r1_1_f4_w4")


# PATTERN AND CENTROIDS
def test_bias_mirror_pattern_is_centred():
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(2, 6, 2, 1), fingers=2)
    assert "".join("ABCD"[n] for n in cell.slots) == "BABCBDBCBAB"
    assert mirror.centroid_offsets(cell, 2.38) == [0.0] * 4


def test_pair_centroids_sit_on_the_centre():
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=4)
    assert mirror.centroid_offsets(cell, gate_pitch(2.0)) == [0.0, 0.0]


def test_pcell_gate_pitch_matches_the_kit_rules():
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=4)
    assert mirror_layout.pcell_device(cell).pitch == pytest.approx(gate_pitch(2.0), abs=1e-6)


def test_lopsided_pattern_offsets_by_two_gates():
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=4, pattern="AABB")
    pitch = mirror_layout.pcell_device(cell).pitch
    # A holds drains 0 and 1 and B drains 2 and 3, so each centroid lies one drain, two gates, off centre.
    assert mirror.centroid_offsets(cell, pitch) == pytest.approx([-4.76, 4.76], abs=1e-6)


def test_three_odd_branches_cannot_all_be_centred():
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1, 1), fingers=2)
    assert cell.slots == (1, 0, 2)
    assert mirror.centroid_offsets(cell, 2.38) == pytest.approx([0.0, -4.76, 4.76])


# VIEWS
def test_netlist_leaves_the_dummies_out():
    text = mirror.netlist(m.mos_mirror("sg13_hv_nmos", ratio=(5, 1, 1), fingers=4, width=2))
    assert ".subckt hv_nmos_mirror_r5_1_1_f4_w2 D1 D2 D3 VSS" in text
    assert text.count(" D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4") == 7
    assert text.count("XM1_") == 5


def test_pcell_draws_every_gate_and_the_two_dummies():
    cell = m.mos_mirror("sg13_hv_nmos", ratio=(5, 1, 1), fingers=4, width=2)
    drawn = mirror_layout.pcell_device(cell)
    assert len(drawn.gates) == 2 * 14 + 2
    assert mirror_layout.region_nets(cell)[:4] == ["VSS", "VSS", "D1", "VSS"]
    assert mirror_layout.region_nets(cell)[-2:] == ["VSS", "VSS"]


def test_ports_are_labelled_on_metal2(tmp_path):
    gds, _ = m.build(m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2), tmp_path)
    top = gdstk.read_gds(gds).top_level()[0]
    labels = {label.text for label in top.labels if (label.layer, label.texttype) == kit.METAL2_LABEL}
    assert labels == {"D1", "D2", "VDD"}


@pytest.mark.parametrize("ratio, pattern", [((1, 1, 1), None), ((1, 1), "BBAA"), ((1, 1), "AABB")])
def test_diode_track_reaches_the_gate_link(tmp_path, ratio, pattern):
    cell = m.mos_mirror("sg13_hv_nmos", ratio=ratio, fingers=2 if pattern is None else 4, length=0.45,
                        pattern=pattern)
    gds, _ = m.build(cell, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    via2, metal2 = (db.Region(top.begin_shapes_rec(layout.find_layer(*layer))) for layer in (kit.VIA2, kit.METAL2))
    assert via2.count() == 2 and (via2 - metal2).is_empty()


# ROUTE RESISTANCE
def hand_drain_route(cell):
    """Drain route of branch A of a one-drain-a-branch mirror: Metal2 from the pin's edge to the strip, one Via1,
    the Metal1 strip up to the middle of the S/D region, where both extractions end it, and the contacts of the
    region."""
    drawn = mirror_layout.pcell_device(cell)
    region = drawn.regions[2 * cell.slots.index(0) + 2]
    ring = mirror_layout.ring_box(cell, drawn)
    pin_edge = ring.left - mirror_layout.RING_WIDTH - mirror_layout.PIN_GAP
    track_y = mirror_layout.track_levels(cell, drawn.active)["D1"]
    metal2 = METAL2_SHEET * (region.centre - pin_edge) / mirror_layout.TRACK_WIDTH
    reach = drawn.active.bottom + cell.finger_width / 2 - track_y - mirror_layout.VIA_PAD / 2
    metal1 = METAL1_SHEET * reach / mirror_layout.STRIP_WIDTH
    cuts = int((cell.finger_width - 2 * 0.07 + 0.18) / 0.34)
    return metal2 + VIA1_OHM + metal1 + DIFFUSION_CONTACT_OHM / cuts


def test_drain_route_against_hand_figure(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    gds, _ = m.build(cell, tmp_path)
    figure = matching.mirror_routes(gds, cell)[0][0]
    assert figure == pytest.approx(hand_drain_route(cell), rel=0.05)


def test_source_drops_at_the_synapse_currents(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(2, 6, 2, 1), fingers=2)
    gds, _ = m.build(cell, tmp_path)
    currents = [10e-6, 30e-6, 10e-6, 5e-6]
    routes = matching.mirror_routes(gds, cell)
    # Every unit carries 5 uA, so every finger draws the same and each drop is the route times the current.
    expected = [source * current for (_, source), current in zip(routes, currents)]
    assert matching.source_drops(gds, cell, currents) == pytest.approx(expected, rel=1e-9)


def test_source_drops_need_a_current_a_branch(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    gds, _ = m.build(cell, tmp_path)
    with pytest.raises(ReportError, match="2 positive branch currents"):
        matching.source_drops(gds, cell, [10e-6])


def test_magic_values_hold_the_hand_figures():
    resist, contact = magic_values()
    assert (resist["allm1"], resist["allm2"], contact["via1"], contact["alldiffcont"]) == (
        METAL1_SHEET, METAL2_SHEET, VIA1_OHM, DIFFUSION_CONTACT_OHM)


def test_routes_agree_with_magic_extraction():
    name = "hv_pmos_mirror_r1_1_1_1_f4"
    cell = from_name(name)
    gds = ROOT / "build" / "cells" / f"{name}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; make cells builds it")
    run = subprocess.run(["signoff", "extract", "signoff/synapse.toml", name], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    ours = matching.mirror_routes(gds, cell)
    magic = matching.magic_routes(ROOT / "build" / "extracted" / f"{name}.spice", cell)
    assert matching.method_faults(cell, ours, magic) == []


@pytest.mark.parametrize("ours, magic", [((20.0, 10.0), (10.0, 10.0)), ((10.0, 10.0), (20.0, 10.0)),
                                         ((10.0, 10.0), (10.0, 21.0)), ((10.0, 21.0), (10.0, 10.0))])
def test_methods_twice_apart_are_a_fault(ours, magic):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    faults = matching.method_faults(cell, [ours, (10.0, 10.0)], [magic, (10.0, 10.0)])
    assert len(faults) == 1 and faults[0].startswith(f"{cell.name} D1")


def test_methods_just_inside_the_gap_pass():
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    assert matching.method_faults(cell, [(11.9, 8.1), (10.0, 10.0)], [(10.0, 10.0), (10.0, 10.0)]) == []


def test_garbled_magic_netlist_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell D1 D2 VDD\nX0 D1 D1 VDD VDD sg13_hv_pmos w=1u l=2u\nR0 D1 D1__a one\n")
    with pytest.raises(ReportError, match="cannot read"):
        matching.magic_netlist(netlist)


def test_magic_netlist_that_is_not_utf8_names_its_file(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_bytes(".subckt cell D1 D2 VDD\n* Größe\nX0 D1 D1 VDD VDD sg13_hv_pmos w=1u l=2u\n".encode("latin-1"))
    with pytest.raises(ReportError, match=re.escape(f"the extracted netlist {netlist} is not UTF-8 text")):
        matching.magic_netlist(netlist)


def test_missing_magic_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read the extracted netlist"):
        matching.magic_netlist(tmp_path / "none.spice")


def test_finger_off_the_rail_fails(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("X0 D1 D1 D2 VDD sg13_hv_pmos w=1u l=2u\nR0 D1 D1__a 1\n")
    with pytest.raises(ReportError, match="not between a drain and VDD"):
        matching.magic_routes(netlist, cell)


def test_finger_terminal_without_wire_fails(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    netlist = tmp_path / "cell.spice"
    fingers = ["X0 D2__a D1 VDD__a VDD sg13_hv_pmos", "X1 D2__a D1 VDD__b VDD sg13_hv_pmos",
               "X2 D1__a D1 VDD__b VDD sg13_hv_pmos", "X3 D1__a D1 VDD__c VDD sg13_hv_pmos"]
    wires = ["R0 D1 D1__a 1", "R1 D2 D2__a 1", "R2 VDD VDD__a 1", "R3 VDD VDD__b 1", "R4 VDD__x VDD__c 1"]
    netlist.write_text("\n".join(fingers + wires) + "\n")
    with pytest.raises(ReportError, match="no wire joins VDD__c to the port VDD"):
        matching.magic_routes(netlist, cell)


def test_branch_without_fingers_fails(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    netlist = tmp_path / "cell.spice"
    fingers = [f"X{n} D1__a D1 VDD__a VDD sg13_hv_pmos" for n in range(4)]
    netlist.write_text("\n".join(fingers + ["R0 D1 D1__a 1", "R1 VDD VDD__a 1"]) + "\n")
    with pytest.raises(ReportError, match="no finger on D2"):
        matching.magic_routes(netlist, cell)


def test_unlabelled_drain_fails(tmp_path):
    cell = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1), fingers=2)
    gds, _ = m.build(cell, tmp_path)
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    for label in [label for label in top.labels if label.text == "D2"]:
        top.remove(label)
    library.write_gds(gds)
    with pytest.raises(ReportError, match="no label D2"):
        matching.mirror_routes(gds, cell)
