import gdstk
import pytest

import medrin as m
from medrin import kit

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
