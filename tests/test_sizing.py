import math

import numpy as np
import pytest

from medrin import multiplier, sizing, study
from medrin.multiplier import SIZING_FILE, read_sizing


@pytest.fixture(scope="module")
def design():
    return sizing.choose()


# OFFSET
def test_offset_limit_falls_between_85_and_86_units():
    assert not sizing.offset_passes(85)
    assert sizing.offset_passes(86)
    assert sizing.minimum_units() == 86


def test_offset_plan_at_88_units_stays_inside_the_budget():
    plan = sizing.offset_plan(88)
    assert plan["three_sigma"] == pytest.approx(0.15 / math.sqrt(88))
    assert plan["planned"] == pytest.approx(0.0197, abs=5e-5)


# WINDOW
def test_window_margins_at_typ_match_a_hand_calculation(design):
    # Node voltages from the ngspice operating point at typ, x = w = 0
    ut = 8.617333e-5 * 300.15
    base, collector, emitter = 1.343, 1.187, 0.753
    fit = sizing.mos_parameters("cascode", "tt")
    inversion = 10e-6 / math.exp(fit["log_i_spec"])
    saturation = 2 * ut * math.sqrt(inversion + 0.25) + 3 * ut
    upper = 3.3 / 2 - saturation
    lower = max(base - 0.35, emitter + 0.3)

    margins = sizing.window(design, sizing.CORNERS["typ"])
    assert margins["margin upper"] == pytest.approx(upper - collector, abs=0.01)
    assert margins["margin lower"] == pytest.approx(collector - lower, abs=0.01)


# COLLECTOR REFERENCE
@pytest.mark.parametrize("corner, expected", [("typ", 1.183), ("slow_cold_low", 1.243), ("slow_hot_low", 1.122),
                                              ("fast_hot_high", 1.106)])
def test_reference_follows_ngspice_across_corners(design, corner, expected):
    assert sizing.operating_point(design, sizing.CORNERS[corner])["REF"] == pytest.approx(expected, abs=0.01)


def test_reference_falls_about_one_millivolt_per_kelvin(design):
    cold = sizing.operating_point(design, sizing.CORNERS["slow_cold_low"])["REF"]
    hot = sizing.operating_point(design, sizing.CORNERS["slow_hot_low"])["REF"]
    assert (hot - cold) / 105 == pytest.approx(-1e-3, abs=0.3e-3)


def test_resistor_drawn_unlike_its_measurement_is_refused(design):
    redrawn = {**design, "reference": {**design["reference"], "segments": 5}}
    with pytest.raises(ValueError, match="rerun medrin/data/fit_mos.py"):
        sizing.reference_resistance(redrawn, 27.0)


# HEADROOM
def test_worst_headroom_is_the_smallest_in_either_order():
    assert sizing.worst_headroom({"cascode P": 0.31, "booster tail P": 0.12}) == ("booster tail P", 0.12)
    assert sizing.worst_headroom({"booster tail P": 0.42, "cascode P": 0.12}) == ("cascode P", 0.12)


# BANDWIDTH
def test_bandwidth_at_slow_hot_low_within_20_percent_of_ngspice(design):
    edge, _ = sizing.bandwidth(design, sizing.CORNERS["slow_hot_low"])
    assert edge == pytest.approx(33.9e6, rel=0.2)


# SIZING FILE
def test_choose_reproduces_the_sizing_file(design):
    assert sizing.toml_text(design) == SIZING_FILE.read_text()


def test_garbled_sizing_file_is_refused(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("n_unit = = 88\n")
    with pytest.raises(ValueError, match="not TOML"):
        read_sizing(garbled)


def test_missing_sizing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_sizing(tmp_path / "absent.toml")


def test_sizing_without_a_key_is_refused(design):
    top = {key: value for key, value in design.items() if key != "n_x"}
    with pytest.raises(ValueError, match="n_x"):
        sizing.check_sizing(top)
    nested = {**design, "booster": {key: value for key, value in design["booster"].items() if key != "cc_side"}}
    with pytest.raises(ValueError, match="booster.cc_side"):
        sizing.operating_point(nested, sizing.CORNERS["typ"])


def test_collector_currents_follow_the_output_sign():
    currents = {name: value.subs({sizing.I_W: 10e-6, sizing.x: 0.5, sizing.w: 0.5})
                for name, value in sizing.quad_currents().items()}
    assert float(currents["A"] + currents["C"]) == pytest.approx(10e-6 * (1 - 0.25))
    assert float(currents["B"] + currents["D"]) == pytest.approx(10e-6 * (1 + 0.25))


def test_off_centre_operating_point_agrees_with_ngspice(kit_present):
    cell = multiplier.synapse()
    simulated = study.operating_point(cell, study.corners()["typ"], 0.5, 0.5)
    analytic = sizing.operating_point(cell.sizing, sizing.CORNERS["typ"], 0.5, 0.5)
    for node in ("XP", "XN", "WP", "WN", "GP", "GN"):
        assert simulated["voltage"][node] == pytest.approx(analytic[node], abs=0.02)
    assert (simulated["voltage"]["GP"] < simulated["voltage"]["GN"]) == (analytic["GP"] < analytic["GN"])


# OUTPUT NOISE
def test_output_noise_hand_figures():
    # 2 q (20 uA + 10 uA) over 1 MHz at w = 1, and the quad's 2 q 20 uA alone at w = 0
    assert sizing.output_noise(10e-6, 20e-6) == pytest.approx(3.1005e-9, rel=1e-4)
    assert sizing.output_noise(10e-6, 20e-6, w_value=0.0) == pytest.approx(2.5313e-9, rel=1e-4)
    assert sizing.output_noise(10e-6, 10e-6) > sizing.output_noise(10e-6, 40e-6)


# BANDWIDTH EDGES
def single_pole(corner_frequency, start=1e5):
    frequencies = np.logspace(np.log10(start), 10, 1501)
    return frequencies, 1 / (1 + 1j * frequencies / corner_frequency)


def test_bandwidth_reads_a_single_pole(monkeypatch):
    monkeypatch.setattr(sizing, "frequency_response", lambda *arguments: single_pole(30e6))
    edge, peaking = sizing.bandwidth({}, sizing.CORNERS["typ"], "regulated")
    assert edge == pytest.approx(30e6, rel=2e-3) and peaking == 0.0


def test_bandwidth_already_down_at_the_first_point_fails(monkeypatch):
    monkeypatch.setattr(sizing, "frequency_response", lambda *arguments: single_pole(30e6, start=1e8))
    with pytest.raises(RuntimeError, match="already 3 dB down"):
        sizing.bandwidth({}, sizing.CORNERS["typ"], "regulated")
