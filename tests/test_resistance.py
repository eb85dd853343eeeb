import re
import shutil
from types import SimpleNamespace

import gdstk
import pytest

import medrin as m
from medrin import kit
from medrin.layout_checks import resistance, symmetry
from medrin.cells.layout import Device
from medrin.layout_checks.network import ReportError

# KIT VALUES OF THE DEFAULT MAGIC STYLE
METAL4_SHEET = 0.088
VIA_OHM = 9.0

BAR_WIDTH = 0.5
DEVICE_A = Device("A", "CA", "BA", "EA")
DEVICE_B = Device("B", "CB", "BB", "EB")


# SYNTHETIC LEADS
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def pad(cell, x):
    box(cell, resistance.METAL2, x + resistance.PAD[0], resistance.PAD[1], x + resistance.PAD[2], resistance.PAD[3])


def lead(cell, net, x, length, label=None):
    """A Metal4 bar from a via stack on the unit at (x, 0) down to a pin whose centre is length um away.

    The pin's label reads net unless label gives another text, and an empty label leaves it out.
    """
    half = BAR_WIDTH / 2
    box(cell, resistance.METAL4, x - half, -length - 0.5, x + half, 0.5)
    box(cell, resistance.METAL4_PIN, x - half, -length - 0.5, x + half, -length + 0.5)
    if label != "":
        cell.add(gdstk.Label(label or net, (x, -length), layer=resistance.METAL4_LABEL[0],
                             texttype=resistance.METAL4_LABEL[1]))
    box(cell, resistance.VIA3, x - 0.095, -0.095, x + 0.095, 0.095)
    box(cell, resistance.METAL3, x - 0.3, -0.3, x + 0.3, 0.3)
    box(cell, resistance.VIA2, x - 0.095, -0.095, x + 0.095, 0.095)
    pad(cell, x)


def write(path, draw):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library.new_cell("leads"))
    library.write_gds(path)
    return path


def cell(devices, row):
    return SimpleNamespace(name="leads", devices=devices, rows=(row,), dummies=0)


def hand_figure(length):
    return METAL4_SHEET * length / BAR_WIDTH + 2 * VIA_OHM


# EXTRACTION
def test_bar_against_hand_figure(tmp_path, kit_present):
    gds = write(tmp_path / "bar.gds", lambda top: lead(top, "EA", 0.0, 19.5))
    table = resistance.emitter_leads(gds, cell((DEVICE_A,), "A"))
    assert table["A"] == pytest.approx(hand_figure(19.5), rel=0.01)


@pytest.mark.parametrize("devices", [(DEVICE_A, DEVICE_B), (DEVICE_B, DEVICE_A)])
def test_unequal_devices_in_either_order(tmp_path, kit_present, devices):
    def draw(top):
        lead(top, "EA", 0.0, 10.0)
        lead(top, "EB", 5.8, 20.0)

    table = resistance.emitter_leads(write(tmp_path / "two.gds", draw), cell(devices, "AB"))
    assert table["A"] == pytest.approx(hand_figure(10.0), rel=0.01)
    assert table["B"] == pytest.approx(hand_figure(20.0), rel=0.01)
    assert symmetry.largest_ratio(table)[1:] == ("B", "A")


@pytest.mark.parametrize("modelled", [{"A": 10.0, "B": 20.0}, {"B": 20.0, "A": 10.0}])
def test_method_gap_names_the_worst_device(modelled):
    gap, worst = resistance.method_gap({"A": 10.1, "B": 21.0}, modelled)
    assert worst == "B"
    assert gap == pytest.approx(0.05)


def test_quad_against_route_model(tmp_path, kit_present):
    quad = m.hbt_quad(nx=2)
    m.build(quad, tmp_path)
    extracted = resistance.emitter_leads(tmp_path / f"{quad.name}.gds", quad)
    gap, worst = resistance.method_gap(extracted, symmetry.emitter_resistance(quad))
    assert gap < 0.02, f"device {worst}: extracted {extracted[worst]:.3f} ohm is {gap:.1%} off the route model"


# WHAT IS MISSING
def test_missing_gds_fails(tmp_path):
    with pytest.raises(ReportError, match="no GDS .*absent.gds"):
        resistance.emitter_leads(tmp_path / "absent.gds", cell((DEVICE_A,), "A"))


@pytest.mark.parametrize("label, message", [("", "no layer 50/25"), ("EX", "no label EA on layer 50/25")])
def test_missing_pin_label_fails(tmp_path, label, message):
    gds = write(tmp_path / "unlabelled.gds", lambda top: lead(top, "EA", 0.0, 10.0, label))
    with pytest.raises(ReportError, match=message):
        resistance.emitter_leads(gds, cell((DEVICE_A,), "A"))


def test_unreached_pad_fails(tmp_path):
    def draw(top):
        lead(top, "EA", 0.0, 10.0)
        pad(top, 5.8)

    gds = write(tmp_path / "open.gds", draw)
    with pytest.raises(ReportError, match=r"EA does not reach the emitter pad of unit A at \(5.800, 0.000\)"):
        resistance.emitter_leads(gds, cell((DEVICE_A,), "AA"))


# MAGIC TECH FILE
def test_kit_values(kit_present):
    resist, contact = resistance.magic_values()
    assert [resist[name] for name in ("allm2", "allm3", "allm4", "allm5")] == pytest.approx([0.088] * 4)
    assert [contact[name] for name in ("via2", "via3", "via4")] == pytest.approx([VIA_OHM] * 3)


@pytest.mark.parametrize("replacement, message", [(r"\g<1>8,8", "'8,8' is not a number"),
                                                  ("", "no resist value for allm3")])
def test_garbled_magic_tech_fails(tmp_path, kit_present, replacement, message):
    source = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    garbled = tmp_path / source.name
    shutil.copy(source, garbled)
    text, count = re.subn(r"(resist \(allm3\)/metal3\s+)88", replacement, garbled.read_text(), count=1)
    assert count == 1, f"{source} has no allm3 line of 88 milliohm to garble"
    garbled.write_text(text)
    with pytest.raises(ReportError, match=f"{re.escape(str(garbled))}.*{message}"):
        resistance.magic_values(garbled)
