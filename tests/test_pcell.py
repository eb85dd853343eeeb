import subprocess

import pytest

from medrin import kit, pcell

UNIT = {"Nx": "1", "le": "0.9u", "we": "0.07u"}


def test_key_ignores_parameter_order():
    shuffled = {"we": "0.07u", "Nx": "1", "le": "0.9u"}
    assert pcell.parameter_string("npn13G2", UNIT) == pcell.parameter_string("npn13G2", shuffled)
    assert pcell.parameter_string("npn13G2", UNIT) == "npn13G2(Nx=1,le=0.9u,we=0.07u)"


def test_key_tells_values_apart():
    other = dict(UNIT, Nx="2")
    assert pcell.cache_name(pcell.parameter_string("npn13G2", UNIT)) != \
        pcell.cache_name(pcell.parameter_string("npn13G2", other))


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


def test_drawn_once_then_read_from_cache(tmp_path, monkeypatch, kit_present):
    first = pcell.draw("npn13G2", UNIT, cache=tmp_path)
    assert first.stat().st_size > 0

    def refuse(*arguments, **options):
        raise AssertionError("KLayout ran again for a cached PCell")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert pcell.draw("npn13G2", UNIT, cache=tmp_path) == first
