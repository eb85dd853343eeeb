import pytest

import medrin as m
from medrin import sizing, study

from conftest import ROOT


@pytest.fixture(scope="module")
def cell():
    return m.synapse()


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# CORNERS
def test_corners_come_from_the_locked_limits():
    table = study.corners()
    assert len(table) == 9 and table["slow_hot_low"]["vdd"] == 2.97 and table["slow_hot_low"]["temp"] == 85


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'x'\n", "kind = 'analog'\n"])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError):
        study.corners(path)


def test_header_picks_the_corner_sections(kit_present):
    text = study.header(study.corners()["fast_cold_low"], mismatch=True, seed=7)
    assert "mos_ff_mismatch" in text and "hbt_bcs_mismatch" in text and ".temp -20" in text
    assert ".param vdd=2.97" in text and ".option seed=7" in text


# WORST MARGIN
@pytest.mark.parametrize("margins", [{"MCP": 0.135, "MTP": 0.306}, {"MTP": 0.306, "MCP": 0.135}])
def test_worst_margin_in_both_orders(margins):
    assert study.worst_margin(margins) == ("MCP", 0.135)


def test_no_margins_fail():
    with pytest.raises(study.StudyError):
        study.worst_margin({})


# FAILED RUNS
def test_ngspice_error_fails(kit_present):
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.run("* broken\nX1 a 0 nokit_device\n.end\n", "broken")


def test_missing_bandwidth_fails(cell, monkeypatch, kit_present):
    monkeypatch.setattr(study, "run", lambda deck, name: {"peaking_db": 0.1})
    with pytest.raises(study.StudyError, match="no -3 dB point"):
        study.bandwidth(cell, study.corners()["typ"])


def test_missing_operating_point_figure_fails(cell, monkeypatch, kit_present):
    monkeypatch.setattr(study, "run", lambda deck, name: {"v_vb1": 2.0})
    with pytest.raises(study.StudyError, match="no figure for"):
        study.operating_point(cell, study.corners()["typ"])


# SECOND METHODS
def test_bandwidth_agrees_with_the_analysis(cell, kit_present):
    corner = study.corners()["slow_hot_low"]
    simulated, peaking = study.bandwidth(cell, corner)
    analytic, analytic_peaking = sizing.bandwidth(cell.sizing, sizing.CORNERS["slow_hot_low"])
    assert simulated == pytest.approx(analytic / 1e6, rel=0.2)
    assert peaking < 1.0 and analytic_peaking < 1.0


def test_operating_point_agrees_with_the_analysis(cell, kit_present):
    simulated = study.operating_point(cell, study.corners()["slow_cold_low"])
    analytic = sizing.operating_point(cell.sizing, sizing.CORNERS["slow_cold_low"])
    for node in ("VB1", "XP", "WP", "C1", "REF"):
        assert simulated["voltage"][node] == pytest.approx(analytic[node], abs=0.02)
    assert all(margin > 0 for margin in simulated["margins"].values())
