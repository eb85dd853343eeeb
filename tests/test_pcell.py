import re
import subprocess

import gdstk
import pytest

import medrin as m
from medrin import kit
from medrin.kit import pcell

UNIT = {"Nx": "1", "le": "0.9u", "we": "0.07u"}


def fake_kit(pdk_root):
    """A kit under pdk_root whose PCell library is one Python file, enough to name a cache entry."""
    library = pdk_root / kit.NAME / kit.PYCELL_LIBRARY
    library.mkdir(parents=True)
    (library / "__init__.py").write_text("WIDTH = 1\n")
    return library


def small_gds(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell("unit"))
    path = tmp_path / "small.gds"
    library.write_gds(path)
    return path.read_bytes()


def test_key_ignores_parameter_order():
    shuffled = {"we": "0.07u", "Nx": "1", "le": "0.9u"}
    assert pcell.parameter_string("npn13G2", UNIT) == pcell.parameter_string("npn13G2", shuffled)
    assert pcell.parameter_string("npn13G2", UNIT) == "npn13G2(Nx=1,le=0.9u,we=0.07u)"


def test_key_tells_values_apart():
    other = dict(UNIT, Nx="2")
    assert pcell.cache_name(pcell.parameter_string("npn13G2", UNIT), "/kit", "0") != \
        pcell.cache_name(pcell.parameter_string("npn13G2", other), "/kit", "0")


def test_key_follows_the_resolved_kit_folder(tmp_path, monkeypatch):
    fake_kit(tmp_path / "first")
    fake_kit(tmp_path / "second")
    (tmp_path / "link").symlink_to(tmp_path / "first")
    entries = {}
    for name in ("first", "second", "link"):
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / name))
        entries[name] = pcell.cache_entry("npn13G2", UNIT, cache=tmp_path / "cache")
    assert entries["first"] != entries["second"]
    assert entries["first"] == entries["link"]


def test_library_hash_follows_paths_and_contents(tmp_path):
    library = fake_kit(tmp_path)
    first = pcell.source_hash(library)
    (library / "__init__.py").write_text("WIDTH = 2\n")
    assert pcell.source_hash(library) != first
    (library / "__init__.py").write_text("WIDTH = 1\n")
    assert pcell.source_hash(library) == first
    (library / "__init__.py").rename(library / "npn.py")
    assert pcell.source_hash(library) != first
    (library / "npn.py").rename(library / "__init__.py")
    (library / "sg13g2_tech.json").write_text("{}\n")
    assert pcell.source_hash(library) != first


def test_library_without_python_fails(tmp_path):
    library = fake_kit(tmp_path)
    (library / "__init__.py").unlink()
    with pytest.raises(kit.KitError, match=re.escape(str(library))):
        pcell.source_hash(library)


def test_parameters_must_be_strings():
    with pytest.raises(ValueError, match="Nx must be a string"):
        pcell.parameter_string("npn13G2", dict(UNIT, Nx=1))


def test_missing_kit_fails_and_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="nokit"):
        pcell.draw("npn13G2", UNIT, cache=tmp_path / "cache")
    assert not list(tmp_path.rglob("*.gds"))


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        pcell.draw("npn13G2", UNIT, cache=tmp_path)


def test_unknown_device_fails_and_leaves_no_gds(tmp_path, kit_present):
    with pytest.raises(kit.KitError, match="no PCell npn99"):
        pcell.draw("npn99", UNIT, cache=tmp_path)
    assert not list(tmp_path.rglob("*.gds"))


def test_warm_cache_without_kit_fails(tmp_path, monkeypatch, kit_present):
    pcell.draw("npn13G2", UNIT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="nokit"):
        pcell.draw("npn13G2", UNIT)
    with pytest.raises(kit.KitError, match="nokit"):
        m.build(m.hbt_pair(nx=2), tmp_path / "cells")
    assert not list(tmp_path.rglob("*.gds*"))
    assert not (tmp_path / "cells").exists()


def test_truncated_cache_entry_is_drawn_again(tmp_path, kit_present):
    whole = pcell.draw("npn13G2", UNIT).read_bytes()
    target = pcell.cache_entry("npn13G2", UNIT, cache=tmp_path)
    target.write_bytes(whole[:len(whole) // 2])
    assert pcell.draw("npn13G2", UNIT, cache=tmp_path) == target
    drawn = target.read_bytes()
    pcell.check_gds(drawn)
    assert len(drawn) == len(whole)
    assert all(not any(stamp) for kind, stamp in pcell.gds_records(drawn) if kind in (pcell.BGNLIB, pcell.BGNSTR))


def test_unreadable_cache_entry_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    fake_kit(tmp_path / "pdk")
    target = pcell.cache_entry("npn13G2", UNIT, cache=tmp_path / "cache")
    target.mkdir(parents=True)
    with pytest.raises(kit.KitError, match=re.escape(str(target))):
        pcell.draw("npn13G2", UNIT, cache=tmp_path / "cache")


def test_whole_gds_passes(tmp_path):
    data = small_gds(tmp_path)
    pcell.check_gds(data)
    pcell.check_gds(data + bytes(2048 - len(data) % 2048))


@pytest.mark.parametrize("fault, cut", [
    ("empty", lambda data: b""),
    ("one byte short", lambda data: data[:-1]),
    ("no ENDLIB", lambda data: data[:-4]),
    ("byte after ENDLIB", lambda data: data + b"\1"),
    ("no HEADER", lambda data: data[6:]),
    ("zero length record", lambda data: data[:6] + b"\0\0\0\0" + data[6:]),
])
def test_broken_gds_fails(tmp_path, fault, cut):
    with pytest.raises(ValueError):
        pcell.check_gds(cut(small_gds(tmp_path)))


def test_drawn_once_then_read_from_cache(tmp_path, monkeypatch, kit_present):
    first = pcell.draw("npn13G2", UNIT, cache=tmp_path)
    assert first.stat().st_size > 0

    def refuse(*arguments, **options):
        raise AssertionError("KLayout ran again for a cached PCell")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert pcell.draw("npn13G2", UNIT, cache=tmp_path) == first
