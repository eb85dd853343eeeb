import math
import statistics
from pathlib import Path

import pytest

import medrin as m
from medrin import symmetry
from medrin.symmetry import ReportError

CASES = Path(__file__).with_name("cases")
ROOT = Path(__file__).resolve().parents[1]


def test_capacitance_sums_every_piece_of_a_net():
    totals = symmetry.net_capacitance((CASES / "quad_extracted.spice").read_text(), ["C1", "C2"])
    assert totals["C1"] == pytest.approx(10e-15 + 2.5e-15 + 1e-15)
    assert totals["C2"] == pytest.approx(15e-15 + 1e-15)


@pytest.mark.parametrize("case, message", [("garbled_value", "not a number"), ("unparsed_line", "unparsed"),
                                           ("no_subcircuit", "no .subckt"),
                                           ("no_collector_wiring", "no wiring capacitance on C2")])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(ReportError, match=message):
        symmetry.net_capacitance((CASES / f"{case}.spice").read_text(), ["C1", "C2"])


@pytest.mark.parametrize("values", [{"A": 2.0, "B": 3.0}, {"A": 3.0, "B": 2.0}])
def test_largest_ratio_in_either_order(values):
    ratio, high, low = symmetry.largest_ratio(values)
    assert ratio == pytest.approx(1.5)
    assert values[high] == 3.0 and values[low] == 2.0


def test_largest_ratio_spans_extremes_not_neighbours():
    assert symmetry.largest_ratio({"A": 1.0, "B": 1.1, "C": 1.3, "D": 1.2})[0] == pytest.approx(1.3)


@pytest.mark.parametrize("values", [{"A": 1.0}, {"A": 1.0, "B": 0.0}, {"A": 1.0, "B": math.nan}])
def test_ratio_of_bad_table_fails(values):
    with pytest.raises(ReportError):
        symmetry.largest_ratio(values)


def test_emitter_lead_against_hand_figure():
    # Pair nx=2: pattern AB/BA, EA bus at y 0.195 with its pin centre at x 3.85. A's units sit at
    # (5.8, 12.42) on the track at x 5.35 and at (11.6, 6.21) on the track at x 11.15, 5 uA each.
    metal4 = 0.088 / 0.7
    metal3 = 0.088 / 0.4
    first_crossing = 10e-6 * 1.5 * metal4
    second_crossing = first_crossing + 5e-6 * 5.8 * metal4
    top = first_crossing + 5e-6 * (4.5 + 12.225 * metal3 + 3.0)
    bottom = second_crossing + 5e-6 * (4.5 + 6.015 * metal3 + 3.0)
    hand = (top + bottom) / 2 / 10e-6
    table = symmetry.emitter_resistance(m.hbt_pair(nx=2))
    assert table["A"] == pytest.approx(hand, rel=1e-3)
    assert table["B"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("nx", [2, 16])
def test_quad_routes_are_balanced(nx):
    assert symmetry.largest_ratio(symmetry.emitter_resistance(m.hbt_quad(nx=nx)))[0] == pytest.approx(1.0, abs=1e-6)


def test_explicit_pattern_shows_unequal_leads():
    table = symmetry.emitter_resistance(m.hbt_quad(nx=2, pattern="ABCD/DCBA"))
    assert symmetry.largest_ratio(table)[0] > 1.01


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="no extracted netlist"):
        symmetry.report([m.hbt_quad(nx=2)], tmp_path)


def test_simulation_of_truncated_netlist_fails(kit_present):
    with pytest.raises(ReportError, match="ngspice failed on seed 1"):
        symmetry.offset_samples("hbt_quad_nx1", CASES / "truncated.spice", seeds=[1])


def test_quad_off_its_operating_point_fails(kit_present):
    # The inductor shorts E1 to ground, so the quad sees 1.5 V across its base-emitter junctions. Some
    # ngspice set-ups give up on it and others converge to milliamperes, so either message will do.
    with pytest.raises(ReportError, match="ngspice failed on seed 1|seed 1: the collectors carry"):
        symmetry.offset_samples("hbt_quad_nx1", CASES / "unparsed_line.spice", seeds=[1])


def test_missing_netlist_fails_before_simulation(tmp_path):
    with pytest.raises(ReportError, match="no netlist"):
        symmetry.offset_samples("hbt_quad_nx2", tmp_path / "absent.spice")


def test_offset_sigma_against_hand_figure(kit_present):
    # Schematic of the quad at nx=2, 40 seeds at typical; a 40-sample sigma is good to about 11 %.
    netlist = ROOT / "build" / "cells" / "hbt_quad_nx2.spice"
    samples = symmetry.offset_samples("hbt_quad_nx2", netlist)
    assert len(samples) == 40
    hand = 10e-6 / 2 * 0.1 * 2 / math.sqrt(2)
    assert statistics.stdev(samples) / hand == pytest.approx(1.0, abs=0.3)
    assert abs(statistics.mean(samples)) < hand


def test_offset_that_no_seed_moves_fails(kit_present):
    with pytest.raises(ReportError, match="mismatch did not act"):
        symmetry.offset_samples("hbt_quad_nx1", CASES / "no_mismatch.spice", seeds=[1, 2])
