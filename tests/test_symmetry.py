import dataclasses
import math
import statistics
from pathlib import Path

import pytest

import medrin as m
from medrin.layout_checks import symmetry
from medrin.layout_checks.network import ReportError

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


def test_coupling_sums_every_piece_of_a_net():
    table = symmetry.base_coupling(m.hbt_quad(nx=2), (CASES / "coupling.spice").read_text())
    assert table["A"]["own collector"] == pytest.approx(20e-15)
    assert table["A"]["other collector"] == pytest.approx(20.5e-15)
    assert table["D"]["own collector"] == pytest.approx(20.5e-15)
    assert table["A"]["own emitter"] == pytest.approx(4e-15)
    assert table["A"]["other emitter"] == pytest.approx(4.4e-15)
    assert table["B"]["own collector"] == table["B"]["other collector"] == pytest.approx(8e-15)


def test_coupling_faults_name_device_and_kind():
    cell = m.hbt_quad(nx=2)
    faults = symmetry.coupling_faults(cell, symmetry.base_coupling(cell, (CASES / "coupling.spice").read_text()))
    # B1 sees E1 and E2 10 % apart; its collectors are 2.5 % apart and B2 is balanced.
    assert len(faults) == 2
    assert all("base coupling to the emitters" in fault for fault in faults)
    assert {fault.split(":")[0] for fault in faults} == {"hbt_quad_nx2 device A", "hbt_quad_nx2 device D"}


def coupling_table(own, other):
    return {"A": {"own collector": own, "other collector": other, "own emitter": 1.0, "other emitter": 1.0}}


@pytest.mark.parametrize("own, other", [(1.0501, 1.0), (1.0, 1.0501)])
def test_coupling_just_past_limit_fails(own, other):
    cell = dataclasses.replace(m.hbt_quad(nx=2), devices=m.hbt_quad(nx=2).devices[:1])
    assert len(symmetry.coupling_faults(cell, coupling_table(own, other))) == 1


@pytest.mark.parametrize("own, other", [(1.0499, 1.0), (1.0, 1.0499)])
def test_coupling_just_within_limit_passes(own, other):
    cell = dataclasses.replace(m.hbt_quad(nx=2), devices=m.hbt_quad(nx=2).devices[:1])
    assert symmetry.coupling_faults(cell, coupling_table(own, other)) == []


def test_missing_coupling_reads_as_unbalanced():
    assert symmetry.pair_ratio(0.0, 1e-15) == math.inf


@pytest.mark.parametrize("own, other", [(0.0, 0.0), (math.nan, 1e-15), (-1e-15, 1e-15)])
def test_undecided_coupling_fails(own, other):
    with pytest.raises(ReportError):
        symmetry.pair_ratio(own, other)


def test_garbled_coupling_netlist_fails():
    with pytest.raises(ReportError, match="not a number"):
        symmetry.base_coupling(m.hbt_quad(nx=2), (CASES / "garbled_value.spice").read_text())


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


def test_tail_wiring_counts_the_coupling_once_more():
    totals, between, effective = symmetry.tail_wiring(m.hbt_quad(nx=2), (CASES / "tails.spice").read_text())
    assert totals["C1"] == pytest.approx(14e-15)
    assert totals["C2"] == pytest.approx(11e-15)
    assert totals["E1"] == pytest.approx(15.5e-15)
    assert totals["E2"] == pytest.approx(16.5e-15)
    assert between == pytest.approx(4.5e-15)
    assert effective == pytest.approx({"E1": 20e-15, "E2": 21e-15})


def test_pair_tail_wiring_uses_its_own_nets():
    text = (CASES / "tails.spice").read_text()
    for old, new in (("C1", "CA"), ("C2", "CB"), ("E1", "EA"), ("E2", "EB")):
        text = text.replace(old, new)
    totals, between, effective = symmetry.tail_wiring(m.hbt_pair(nx=2), text)
    assert sorted(totals) == ["CA", "CB", "EA", "EB"]
    assert effective == pytest.approx({"EA": 20e-15, "EB": 21e-15})


@pytest.mark.parametrize("case, message", [("garbled_value", "not a number"),
                                           ("no_collector_wiring", "no wiring capacitance on C2, E2")])
def test_tail_wiring_of_bad_netlist_fails(case, message):
    with pytest.raises(ReportError, match=message):
        symmetry.tail_wiring(m.hbt_quad(nx=2), (CASES / f"{case}.spice").read_text())


def test_emitter_lead_against_hand_figure():
    # Pair nx=2, pattern AB/BA, pin of EA at x 13.55 on the outer right bus at y 20.835. A's unit at
    # (11.6, 6.21) hangs on the 0.2 um track at x 11.05. A's unit at (5.8, 12.42) hangs on the track at
    # x 5.25 from the inner left bus at y 18.435, which the 0.4 um Metal5 bridge from x 9.7 to 7.7 joins.
    metal4 = 0.088 / 0.7
    track = 0.088 / 0.2
    rise = 0.088 / 0.4
    bridge = 2 * 4.5 + 2.4 * rise + 2.0 * metal4
    shared = 10e-6 * 2.5 * metal4
    right = shared + 5e-6 * (4.5 + 14.625 * track + 3.0)
    left = shared + 5e-6 * (1.35 * metal4 + bridge + 2.45 * metal4 + 4.5 + 6.015 * track + 3.0)
    hand = (right + left) / 2 / 10e-6
    assert symmetry.emitter_resistance(m.hbt_pair(nx=2))["A"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("nx", [2, 16, 88])
def test_quad_leads_are_balanced_in_each_tail(nx):
    table = symmetry.emitter_resistance(m.hbt_quad(nx=nx))
    assert table["A"] == pytest.approx(table["B"], rel=1e-9)
    assert table["C"] == pytest.approx(table["D"], rel=1e-9)


def test_methods_within_limit_pass():
    assert symmetry.method_faults("hbt_quad_nx2", 0.0199, "A") == []


@pytest.mark.parametrize("gap", [0.0201, math.nan])
def test_methods_past_limit_fail(gap):
    faults = symmetry.method_faults("hbt_quad_nx2", gap, "A")
    assert len(faults) == 1 and "device A" in faults[0]


def test_explicit_pattern_shows_unequal_leads():
    table = symmetry.emitter_resistance(m.hbt_quad(nx=2, pattern="ABCD/DCBA"))
    assert symmetry.largest_ratio(table)[0] > 1.01


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="no extracted netlist"):
        symmetry.report([m.hbt_quad(nx=2)], tmp_path, tmp_path / "{cell}.gds")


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
