import math
import os
import re
import shutil

import pytest

import medrin as m
from medrin.analysis import corners, mirror_ratios, study
from medrin.analysis.study import StudyError
from medrin.cells import multiplier
from medrin.layout_checks import matching

from conftest import ROOT

LAYOUT = str(ROOT / "build" / "cells" / "{cell}.gds")

# SG13_HV_NMOS MISMATCH OF THE KIT, ONE SIGMA
THRESHOLD = 7e-3
CURRENT_FACTOR = 5e-3
WIDTH = 3e-9
LENGTH = 3e-9

# Forty samples leave a sigma about 11 % of itself uncertain. A third is three of those and still catches a
# sigma off by a factor of 2 either way.
TOLERANCE = 1 / 3


@pytest.fixture(scope="module")
def synapse():
    return m.synapse()


@pytest.fixture(scope="module")
def placed(synapse):
    return {part.instance: (part, currents) for part, currents in mirror_ratios.synapse_mirrors(synapse)}


@pytest.fixture(scope="module")
def typical():
    return corners.locked()["typ"]


@pytest.fixture(scope="module")
def voltages(synapse, typical):
    return study.operating_point(synapse, typical)["voltage"]


def drops(mirror, currents):
    return matching.source_drops(LAYOUT.format(cell=mirror.name), mirror, currents)


def microamperes(currents):
    return [round(current * 1e6, 9) for current in currents]


# BRANCH CURRENTS
def test_branch_currents_follow_ibias_through_both_mirrors(placed):
    assert microamperes(placed["XBIAS"][1]) == [10, 30, 10, 5]
    assert microamperes(placed["XTAILS"][1]) == [5, 1, 1]


def test_diode_that_nothing_feeds_fails(synapse, monkeypatch):
    parts = multiplier.parts(synapse)
    stray = [part._replace(nets=("NX",) + part.nets[1:]) if part.instance == "XTAILS" else part for part in parts]
    monkeypatch.setattr(multiplier, "parts", lambda cell: stray)
    with pytest.raises(StudyError, match="XTAILS on NX is fed neither"):
        mirror_ratios.synapse_mirrors(synapse)


# WORST BRANCH
def figures(part, currents, ratios, sigma):
    return mirror_ratios.Figures(part, currents, {name: ratios for name in mirror_ratios.CORNERS}, [1.0, 1.0], sigma,
                                 [12.0] * 3, [0.1] * 3, [0.05] * 2, [44e-6] * 3)


@pytest.mark.parametrize("ratios, sigma, worst, widest", [
    ([1.004, 0.993], [0.04, 0.05], "D3 (TN) at typ, 0.9930", "D3 (TN), 3 sigma 15.00 %"),
    ([0.993, 1.004], [0.05, 0.04], "D2 (TP) at typ, 0.9930", "D2 (TP), 3 sigma 15.00 %"),
    ([1.007, 0.996], [0.05, 0.04], "D2 (TP) at typ, 1.0070", "D2 (TP), 3 sigma 15.00 %"),
    ([0.996, 1.007], [0.04, 0.05], "D3 (TN) at typ, 1.0070", "D3 (TN), 3 sigma 15.00 %")])
def test_worst_branch_in_both_orders_of_error(placed, ratios, sigma, worst, widest):
    text = mirror_ratios.summary(figures(*placed["XTAILS"], ratios, sigma))
    assert f"furthest from 1 is {worst}." in text and f"widest spread is {widest}." in text


def test_no_ratio_to_judge_fails():
    with pytest.raises(StudyError, match="no ratio"):
        mirror_ratios.furthest_from_one({})


# FAILED RUNS
def figure_lines(mirror, garbled=None):
    return "\n".join(f"{name} = {garbled if name == 'i_d3' and garbled else '1e-06'}"
                     for name in mirror_ratios.figure_names(mirror))


def wrap_ngspice(tmp_path, monkeypatch, output, code=0):
    """ngspice as found on PATH, except on the tail mirror's run of seed 7, which prints output and exits with
    code."""
    real = shutil.which("ngspice")
    if real is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nif grep -q '^.option seed=7$' run.sp && grep -q '^XDUT D1 D2 D3 VSS' run.sp; then\n"
                      f"cat <<'END'\n{output}\nEND\nexit {code}\nfi\nexec {real} \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("output, code, message", [
    ("No. of Data Rows : 1", 0, "seed7: ngspice printed no i_d2, i_d3, gm_d1"),
    ("garbled", 0, "seed7: ngspice printed i_d3 = '-9.8e-07-', not a number"),
    ("nan", 0, "seed7: ngspice printed i_d3 = 'nan', not a number"),
    ("Error: no such vector i(vd2)", 1, "seed7: ngspice failed: Error: no such vector")])
def test_monte_carlo_with_a_bad_run_fails(synapse, placed, tmp_path, monkeypatch, kit_present, output, code, message):
    part, _ = placed["XTAILS"]
    if output in ("garbled", "nan"):
        output = figure_lines(part.cell, "-9.8e-07-" if output == "garbled" else "nan")
    wrap_ngspice(tmp_path, monkeypatch, output, code)
    monkeypatch.setattr(mirror_ratios, "SEEDS", range(1, 9))
    with pytest.raises(StudyError, match=re.escape(message)):
        mirror_ratios.mirror_report([part.cell], 4, drops, synapse)


def test_figure_printed_twice_fails(placed):
    mirror = placed["XTAILS"][0].cell
    with pytest.raises(StudyError, match="printed gm_d1 twice"):
        mirror_ratios.read_figures(figure_lines(mirror) + "\ngm_d1 = 1e-05", mirror_ratios.figure_names(mirror), "run")


def test_operating_point_without_a_drain_net_fails(placed, typical):
    part, currents = placed["XTAILS"]
    with pytest.raises(StudyError, match="no voltage for TN"):
        mirror_ratios.deck(part, currents, {"TP": 0.48}, typical)


# PELGROM POINT
def test_kit_mismatch_parameters_are_the_hand_figures(kit_present):
    assert mirror_ratios.kit_mismatch("sg13_hv_nmos") == pytest.approx(
        {"delvto": THRESHOLD, "factuo": CURRENT_FACTOR, "dw": WIDTH, "dl": LENGTH})


def test_tail_sigma_against_the_hand_pelgrom_figure(placed, voltages, typical, kit_present):
    part, currents = placed["XTAILS"]
    nominal = mirror_ratios.simulate(part, currents, voltages, typical)
    gm_over_id = nominal["gm_d2"] / nominal["ids_d2"]
    jobs = [(mirror_ratios.simulate, (part, currents, voltages, typical, True, seed)) for seed in mirror_ratios.SEEDS]
    samples = study.parallel(jobs, 4)
    _, sigma = mirror_ratios.spread([mirror_ratios.ratios(part.cell, currents, each) for each in samples])

    # TP is one 2 um by 2 um unit against the diode's five.
    unit = math.hypot(gm_over_id * THRESHOLD / 2, CURRENT_FACTOR / 2, WIDTH / 2e-6, LENGTH / 2e-6)
    hand = unit * math.sqrt(1 + 1 / 5)
    assert mirror_ratios.pelgrom_sigma(part.cell, 1, gm_over_id, mirror_ratios.kit_mismatch(part.cell.device)) == \
        pytest.approx(hand, rel=1e-9)
    assert sigma[0] == pytest.approx(hand, rel=TOLERANCE)


def test_sigma_twice_the_hand_figure_is_caught():
    hand = 0.0484
    assert 2 * hand != pytest.approx(hand, rel=TOLERANCE) and hand / 2 != pytest.approx(hand, rel=TOLERANCE)

