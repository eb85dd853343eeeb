import math
import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

import medrin as m
from medrin import kit
from medrin.__main__ import main
from medrin.cells import layout, primitives
from medrin.layout_checks import leads, symmetry
from medrin.layout_checks.network import ReportError

# KIT VALUES OF THE DEFAULT MAGIC STYLE
VIA_OHM = 9.0
SHEET = 0.088
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
ROOT = Path(__file__).resolve().parents[1]


# CELLS AND MAGIC'S NETLISTS
def two_units():
    """A pair of one unit a device in one column: A above B, inside one ring of dummies."""
    return primitives.Cell("hbt_pair_two_units", "hbt_pair", 1, ("A", "B"), 1, primitives.PAIR_DEVICES,
                           primitives.hbt_pair(nx=2).groups)


def draw(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.draw(cell))
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def magic_text(cell):
    """Magic's form of the cell's netlist: its units and dummies as npn13g2 and one capacitor a net."""
    places = layout.core_units(cell)
    total = (len(cell.rows) + 2 * cell.dummies) * (len(cell.rows[0]) + 2 * cell.dummies)
    lines = [f"* {cell.name}, extracted by Magic", f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [f"X{n} VSS VSS VSS VSS npn13g2 nx=1" for n in range(total - len(places))]
    lines += [f"X{n + total - len(places)} {device.collector} {device.base} {device.emitter} VSS npn13g2 nx=1"
              for n, (device, _, _, _) in enumerate(places)]
    lines += [f"Cw{n} {net} VSS {n + 1}f" for n, net in enumerate(cell.ports[:-1])]
    return "\n".join(lines + [f".ends {cell.name}", ""])


def magic_file(folder, cell, text=None):
    path = folder / f"{cell.name}.spice"
    path.write_text(magic_text(cell) if text is None else text)
    return path


def own_netlist(folder, cell, gds, table=None):
    path = folder / "own.spice"
    path.write_text(leads.netlist(cell, magic_file(folder, cell), table or leads.unit_leads(gds, cell), gds))
    return path


def delete_via1(gds, cell, unit, role, count, out):
    """A copy of the GDS with count of the Via1 cuts over one unit terminal's Metal1 removed."""
    boxes = leads.terminal_boxes()
    device, number, x, y = next(place for place in layout.core_units(cell)
                                if f"{place[0].letter}{place[1]}" == unit)
    x0, y0, x1, y1 = boxes[role]
    drawing = db.Layout()
    drawing.read(str(gds))
    top = drawing.top_cell()
    shapes = top.shapes(drawing.layer(*kit.VIA1))
    area = db.DBox(x + x0, y + y0, x + x1, y + y1)
    cuts = [shape for shape in shapes.each() if area.contains(shape.dbbox().center())]
    assert len(cuts) >= count
    for shape in cuts[:count]:
        shapes.erase(shape)
    drawing.write(str(out))
    return out


# TWO UNITS WORKED BY HAND
# A at (5.8, 12.42) and B at (5.8, 6.21). Tracks of the column: CA 3.55, BA 4.45, EA 5.25, EB 6.35, BB 7.15,
# CB 8.05. Bottom buses CB 0.195, BA -1.005, CA -2.205 with pins from x 3.35 to 4.35; top buses EA 18.435,
# BB 19.635, EB 20.835 with pins from x 7.25 to 8.25. Collector and base strips carry 4 Via1 and bands 0.24 um
# wide from the nearest strip via 0.615 um off the unit centre, tracks 0.4 um wide, 2 Via2 and 2 Via3; the
# emitter has 8 Via1, 3 Via2 and a 0.2 um track. Leads run from via group centres to the bus centre line.
BAND = SHEET / 0.24
TRACK = SHEET / 0.4
EMITTER_TRACK = SHEET / 0.2
BUS = SHEET / 0.7
STRIP = VIA_OHM / 4 + VIA_OHM / 2 + VIA_OHM / 2
EMITTER = VIA_OHM / 8 + VIA_OHM / 3 + VIA_OHM / 2
HAND = {
    ("A1", "collector"): STRIP + 1.635 * BAND + (13.775 + 2.205) * TRACK,
    ("A1", "base"): STRIP + 0.735 * BAND + (11.055 + 1.005) * TRACK + 0.1 * BUS,
    ("A1", "emitter"): EMITTER + 6.015 * EMITTER_TRACK + 2.0 * BUS,
    ("B1", "collector"): STRIP + 1.635 * BAND + (7.565 - 0.195) * TRACK + 3.7 * BUS,
    ("B1", "base"): STRIP + 0.735 * BAND + (19.635 - 4.845) * TRACK + 0.1 * BUS,
    ("B1", "emitter"): EMITTER + 14.625 * EMITTER_TRACK + 0.9 * BUS,
}


def test_two_units_against_hand_squares(tmp_path, kit_present):
    cell = two_units()
    gds = draw(cell, tmp_path)
    table = leads.unit_leads(gds, cell)
    for (unit, role), hand in HAND.items():
        assert table[unit][role] == pytest.approx(hand, rel=0.02), f"{unit} {role}"

    text = own_netlist(tmp_path, cell, gds, table).read_text()
    resistors = {words[1]: (words[2], float(words[3])) for words in map(str.split, text.splitlines())
                 if words and words[0].startswith("R")}
    assert len(resistors) == 6
    for (unit, role), hand in HAND.items():
        device = next(device for device in cell.devices if device.letter == unit[0])
        net = getattr(device, role)
        assert resistors[f"{net}__1"][0] == net
        assert resistors[f"{net}__1"][1] == pytest.approx(hand, rel=0.02)
    assert re.search(r"^XQA1 CA__1 BA__1 EA__1 VSS npn13G2 ", text, re.M)
    assert len(re.findall(r"^XD\d+ VSS VSS VSS VSS npn13G2 ", text, re.M)) == 10
    assert "written by medrin extract" in text.splitlines()[0]


# A DELETED VIA1
def test_deleted_via1_raises_the_lead_and_the_offset(tmp_path, kit_present):
    cell = m.hbt_quad(nx=2)
    drawn = m.build(cell, tmp_path)[0]
    cut = delete_via1(drawn, cell, "A1", "emitter", 1, tmp_path / "cut.gds")
    before, after = leads.unit_leads(drawn, cell), leads.unit_leads(cut, cell)
    rise = VIA_OHM / 7 - VIA_OHM / 8
    assert after["A1"]["emitter"] - before["A1"]["emitter"] == pytest.approx(rise, rel=0.05)
    for unit in before:
        for role in leads.ROLES:
            if (unit, role) != ("A1", "emitter"):
                assert after[unit][role] == pytest.approx(before[unit][role], abs=1e-6)

    folders = [tmp_path / "drawn", tmp_path / "cut"]
    offsets, device_leads = [], []
    for folder, gds in zip(folders, (drawn, cut)):
        folder.mkdir()
        netlist = own_netlist(folder, cell, gds)
        offsets.append(symmetry.systematic_offset(cell.name, netlist))
        device_leads.append(symmetry.netlist_leads(cell, netlist.read_text())["A"]["emitter"])
    # Device A's two units: the mean rise over their count
    assert device_leads[1] - device_leads[0] == pytest.approx(rise / 4, rel=0.05)
    # Four units share E1 at 2.5 uA each; A1 loses the drop over n V_T times its current.
    unit_current = 10e-6 / 4
    hand = -rise * unit_current ** 2 / (symmetry.IDEALITY * THERMAL_VOLTAGE)
    assert offsets[1] - offsets[0] == pytest.approx(hand, rel=0.05)


# UNEQUAL LEADS IN BOTH ORDERS
@pytest.mark.parametrize("longer, sign", [("A", -1), ("B", 1)])
def test_unequal_leads_give_offsets_of_opposite_sign(tmp_path, kit_present, longer, sign):
    cell = m.hbt_quad(nx=2)
    gds = m.build(cell, tmp_path)[0]
    table = leads.unit_leads(gds, cell)
    for unit in table:
        if unit[0] == longer:
            table[unit]["emitter"] += 40.0
    netlist = own_netlist(tmp_path, cell, gds, table)
    offset = symmetry.systematic_offset(cell.name, netlist)
    hand = symmetry.hand_systematic(cell, symmetry.netlist_leads(cell, netlist.read_text()))
    assert math.copysign(1, offset) == sign
    # 20 ohm more on a device at 5 uA: 0.1 mV over n V_T, times 5 uA, about 19 nA
    assert hand == pytest.approx(sign * 20.0 * 5e-6 ** 2 / (symmetry.IDEALITY * THERMAL_VOLTAGE), rel=0.05)
    assert offset == pytest.approx(hand, rel=0.1)
    assert symmetry.systematic_faults(cell.name, offset)


def test_drawn_quad_has_no_systematic_offset(tmp_path, kit_present):
    cell = m.hbt_quad(nx=2)
    gds = m.build(cell, tmp_path)[0]
    offset = symmetry.systematic_offset(cell.name, own_netlist(tmp_path, cell, gds))
    assert abs(100 * offset / symmetry.I_FS) < 0.001


# SYSTEMATIC OFFSET LIMIT
@pytest.mark.parametrize("percent", [0.0501, -0.0501])
def test_systematic_offset_just_past_the_limit_fails(percent):
    faults = symmetry.systematic_faults("hbt_quad_nx88", percent / 100 * symmetry.I_FS)
    assert len(faults) == 1 and "systematic offset" in faults[0]


@pytest.mark.parametrize("percent", [0.0499, -0.0499])
def test_systematic_offset_just_inside_the_limit_passes(percent):
    assert symmetry.systematic_faults("hbt_quad_nx88", percent / 100 * symmetry.I_FS) == []


def test_undecided_systematic_offset_fails():
    assert symmetry.systematic_faults("hbt_quad_nx88", math.nan)


# WHAT IS MISSING OR WRONG
def test_unit_cut_off_its_net_fails(tmp_path, kit_present):
    cell = m.hbt_quad(nx=2)
    drawn = m.build(cell, tmp_path)[0]
    cut = delete_via1(drawn, cell, "C2", "collector", 4, tmp_path / "cut.gds")
    with pytest.raises(ReportError, match="C1 does not reach the Metal1 of unit C2"):
        leads.unit_leads(cut, cell)


def test_missing_terminal_lead_fails(tmp_path, kit_present):
    cell = two_units()
    table = leads.unit_leads(draw(cell, tmp_path), cell)
    del table["B1"]["base"]
    with pytest.raises(ReportError, match="unit B1 has no base lead"):
        leads.netlist(cell, magic_file(tmp_path, cell), table, "two.gds")


def test_unknown_unit_fails(tmp_path, kit_present):
    cell = two_units()
    table = leads.unit_leads(draw(cell, tmp_path), cell)
    table["A2"] = dict(table["A1"])
    with pytest.raises(ReportError, match="names units A2"):
        leads.netlist(cell, magic_file(tmp_path, cell), table, "two.gds")


GOOD = {role: 10.0 for role in leads.ROLES}


@pytest.mark.parametrize("change, message", [
    (("X10 CA BA EA VSS", "X10 CA BB EA VSS"), "extra: 1 on CA BB EA VSS"),
    (("X11 CB BB EB VSS npn13g2 nx=1\n", ""), "missing: 1 on CB BB EB VSS"),
    (("Cw0 CA VSS 1f", "Cw0 CA VSS 1q"), "cannot read"),
    (("Cw0 CA VSS 1f", "Cw0 CA__2 VSS 1f"), "no port"),
    (("Cw0 CA VSS 1f", "Cw0 CA VSS -1f"), "a capacitor of"),
    (("Cw0 CA VSS 1f", "R0 CA VSS 1"), "already has 1 resistors"),
    ((".subckt hbt_pair_two_units CA", ".subckt hbt_pair_two_units CB"), "the subcircuit is"),
    (("X10 CA BA EA VSS npn13g2 nx=1", "X10 CA BA"), "cannot read"),
])
def test_garbled_magic_netlist_fails(tmp_path, change, message):
    cell = two_units()
    text = magic_text(cell)
    assert change[0] in text
    path = magic_file(tmp_path, cell, text.replace(change[0], change[1]))
    with pytest.raises(ReportError, match=message):
        leads.netlist(cell, path, {"A1": dict(GOOD), "B1": dict(GOOD)}, "two.gds")


def test_missing_magic_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="no netlist .* from signoff extract"):
        leads.write(two_units(), tmp_path / "absent", tmp_path, tmp_path / "{cell}.gds")


@pytest.mark.parametrize("change, message", [
    (("RCA_1 CA__1 CA", "RCA_1 CA__1 CB"), "not a lead resistor"),
    (("XQA1 CA__1", "XQA1 CB__1"), "not on a piece of CA"),
    (("XQB1 CB__1 BB__1 EB__1", "XQB1 CB__1 BB__1 EB__2"), "no lead resistor on EB__2"),
    (("XQB1", "XQE1"), "device E"),
])
def test_garbled_own_netlist_fails(tmp_path, change, message):
    cell = two_units()
    text = leads.netlist(cell, magic_file(tmp_path, cell), {"A1": dict(GOOD), "B1": dict(GOOD)}, "two.gds")
    assert change[0] in text
    with pytest.raises(ReportError, match=message):
        symmetry.netlist_leads(cell, text.replace(change[0], change[1]))


def test_netlist_without_leads_fails():
    with pytest.raises(ReportError, match="not one that medrin extract wrote"):
        symmetry.netlist_leads(two_units(), magic_text(two_units()))


# COMMAND
@pytest.mark.parametrize("name, message", [("hv_pmos_mirror_r1_1_1_1_f4", "hbt_pair and hbt_quad cells only"),
                                           ("hbt_quad_nx4", "not listed")])
def test_extract_refuses_other_cells(tmp_path, capsys, name, message):
    assert main(["extract", str(ROOT / "signoff" / "synapse.toml"), str(tmp_path), str(tmp_path), name]) == 1
    assert message in capsys.readouterr().err
