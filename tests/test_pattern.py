import subprocess
import sys

import pytest

import medrin as m
from medrin.cells import pattern

QUAD = list("ABCD")


@pytest.mark.parametrize("nx", [2, 4, 6, 16])
def test_named_pattern_is_common_centroid(nx):
    rows = pattern.interleaved(QUAD, nx)
    pattern.check(rows, QUAD, nx)
    for column in zip(*rows):
        assert sorted(column) == sorted(QUAD * (len(rows) // 4))


def test_explicit_centroid_pattern_passes():
    assert pattern.parse("ABCD/DCBA", QUAD, 2) == ["ABCD", "DCBA"]


def test_dummies_in_pattern_are_allowed():
    assert pattern.parse(".AB./.BA.", ["A", "B"], 2) == [".AB.", ".BA."]


def test_off_centre_by_one_column_fails():
    with pytest.raises(ValueError, match="not common-centroid"):
        pattern.parse("ABCD/CDBA", QUAD, 2)


def test_non_centroid_pattern_fails():
    with pytest.raises(ValueError, match="device B is centred"):
        pattern.parse("AABB", ["A", "B"], 2)


@pytest.mark.parametrize("garbled", ["", "AB/B", "AB//BA", "AX/XA", 42])
def test_garbled_pattern_fails(garbled):
    with pytest.raises(ValueError, match="pattern"):
        pattern.parse(garbled, ["A", "B"], 1)


def test_wrong_unit_count_fails():
    with pytest.raises(ValueError, match="device A has 2 units, not nx=1"):
        pattern.parse("AB/BA", ["A", "B"], 1)


@pytest.mark.parametrize("nx", [0, -2, 2.0, True])
def test_bad_nx_names_nx(nx):
    with pytest.raises(ValueError, match="nx"):
        m.hbt_quad(nx=nx)


def test_unit_count_at_the_cap_is_patterned():
    assert sum(row.count("A") for row in m.hbt_pair(nx=4096).rows) == 4096


@pytest.mark.parametrize("make, nx", [("hbt_pair", 4097), ("hbt_quad", 20000), ("hbt_quad", 10**9)])
def test_unit_count_past_the_cap_fails_at_once(make, nx):
    # A child process with a time limit, since a pattern of 10**9 units would never return.
    script = f"import medrin as m; m.{make}(nx={nx})"
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=30)
    assert run.returncode != 0
    assert f"nx = {nx}: a device may have at most 4096 units" in run.stderr


def test_odd_nx_with_named_pattern_names_nx():
    with pytest.raises(ValueError, match="nx=3"):
        m.hbt_pair(nx=3)


def test_unknown_device_names_pattern():
    with pytest.raises(ValueError, match="pattern 'AE/EA'.*E names no device"):
        m.hbt_pair(nx=1, pattern="AE/EA")


def test_bad_dummies_names_dummies():
    with pytest.raises(ValueError, match="dummies"):
        m.hbt_pair(nx=2, dummies=-1)
