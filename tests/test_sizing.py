import math

import numpy as np
import pytest

from medrin.analysis import corners, sizing, study
from medrin.cells import multiplier
from medrin.cells.multiplier import SIZING_FILE, read_sizing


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
    with pytest.raises(ValueError, match="rerun python -m medrin.analysis.fit_mos"):
        sizing.reference_resistance(redrawn, 27.0)


# HEADROOM
def test_worst_headroom_is_the_smallest_in_either_order():
    assert sizing.worst_headroom({"cascode P": 0.31, "booster tail P": 0.12}) == ("booster tail P", 0.12)
    assert sizing.worst_headroom({"booster tail P": 0.42, "cascode P": 0.12}) == ("cascode P", 0.12)


# BANDWIDTH
def test_bandwidth_at_slow_hot_low_within_5_percent_of_ngspice(design):
    # 30.6 MHz from python -m medrin.analysis.study bandwidth, with the wiring allowance
    edge, _ = sizing.bandwidth(design, sizing.CORNERS["slow_hot_low"])
    assert edge == pytest.approx(30.6e6, rel=0.05)


def test_route_allowance_puts_the_worst_corner_on_the_target(design):
    allowance = sizing.route_allowance(design)
    quad = multiplier.QUAD_WIRING
    wiring = multiplier.Wiring(collector=quad.collector + allowance, tail=quad.tail + allowance,
                               coupling=quad.coupling)
    assert sizing.bandwidth(design, sizing.CORNERS["slow_hot_low"], wiring=wiring)[0] == pytest.approx(30e6, rel=1e-4)
    assert multiplier.ROUTE_ALLOWANCE < allowance


def test_route_allowance_counts_the_tail_coupling_twice(design):
    quad = multiplier.QUAD_WIRING
    grounded = multiplier.Wiring(collector=quad.collector, tail=quad.tail + quad.coupling)
    assert sizing.route_allowance(design, quad=grounded) == pytest.approx(sizing.route_allowance(design), rel=1e-3)


def test_route_allowance_fails_when_the_quad_alone_misses(design):
    heavy = multiplier.Wiring(collector=multiplier.QUAD_WIRING.collector, tail=10e-15)
    with pytest.raises(RuntimeError, match="quad's own wiring alone"):
        sizing.route_allowance(design, quad=heavy)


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
    top = {key: value for key, value in design.items() if key != "n_w"}
    with pytest.raises(ValueError, match="n_w"):
        sizing.check_sizing(top)
    nested = {**design, "booster": {key: value for key, value in design["booster"].items() if key != "cc_side"}}
    with pytest.raises(ValueError, match="booster.cc_side"):
        sizing.operating_point(nested, sizing.CORNERS["typ"])


def test_collector_currents_follow_the_output_sign():
    currents = {name: value.subs({sizing.I_X: 10e-6, sizing.x: 0.5, sizing.w: 0.5})
                for name, value in sizing.quad_currents().items()}
    assert float(currents["A"] + currents["C"]) == pytest.approx(10e-6 * (1 - 0.25))
    assert float(currents["B"] + currents["D"]) == pytest.approx(10e-6 * (1 + 0.25))


def test_off_centre_operating_point_agrees_with_ngspice(kit_present):
    cell = multiplier.synapse()
    simulated = study.operating_point(cell, corners.locked()["typ"], 0.5, 0.5)
    analytic = sizing.operating_point(cell.sizing, sizing.CORNERS["typ"], 0.5, 0.5)
    for node in ("XP", "XN", "WP", "WN", "GP", "GN"):
        assert simulated["voltage"][node] == pytest.approx(analytic[node], abs=0.02)
    assert (simulated["voltage"]["GP"] < simulated["voltage"]["GN"]) == (analytic["GP"] < analytic["GN"])


# OUTPUT NOISE
def test_output_noise_hand_figures():
    # 2 q (20 uA + 20 uA) over 1 MHz at x = 1, w = 0, the quad's 2 q 20 uA alone at x = w = 0, none at w = 1
    assert sizing.output_noise(10e-6, 10e-6, 1, 0) == pytest.approx(3.5801e-9, rel=1e-4)
    assert sizing.output_noise(10e-6, 10e-6, 0, 0) == pytest.approx(2.5313e-9, rel=1e-4)
    assert sizing.output_noise(10e-6, 10e-6, 1, 1) == 0
    assert sizing.output_noise(10e-6, 5e-6, 1, 0) > sizing.output_noise(10e-6, 20e-6, 1, 0)
    with pytest.raises(ValueError, match="within full scale"):
        sizing.output_noise(10e-6, 10e-6, 1.01, 0)


def test_worst_noise_point_is_full_scale_x_at_zero_w():
    figure, point = sizing.worst_output_noise(10e-6, 10e-6)
    assert point == (1, 0) and figure == pytest.approx(3.5801e-9, rel=1e-4)


def test_base_current_narrows_the_pair_split():
    # r = 10 uA / (250 x 10 uA) = 0.004, so the split falls by 1 / 1.008
    assert sizing.gain(10e-6, beta=math.inf, i_w=10e-6) == 1.0
    assert sizing.gain(10e-6, beta=250, i_w=10e-6) == pytest.approx(250 / 251 / 1.008, rel=1e-9)
    with pytest.raises(ValueError, match="reaches the w pair current"):
        sizing.gain(10e-6, beta=2, i_w=10e-6)


def test_base_current_error_at_slow_hot_low(design):
    beta = sizing.quad_beta(design, sizing.CORNERS["slow_hot_low"])
    ratio = 10e-6 / (beta * 10e-6)
    assert sizing.base_current_error(design, sizing.CORNERS["slow_hot_low"]) == pytest.approx(
        1 - 1 / (1 + 2 * ratio), rel=1e-9)


# BANDWIDTH EDGES
def single_pole(corner_frequency, start=1e5):
    frequencies = np.logspace(np.log10(start), 10, 1501)
    return frequencies, 1 / (1 + 1j * frequencies / corner_frequency)


def test_bandwidth_reads_a_single_pole(monkeypatch):
    monkeypatch.setattr(sizing, "frequency_response", lambda *arguments, **options: single_pole(30e6))
    edge, peaking = sizing.bandwidth({}, sizing.CORNERS["typ"], "regulated")
    assert edge == pytest.approx(30e6, rel=2e-3) and peaking == 0.0


def test_bandwidth_already_down_at_the_first_point_fails(monkeypatch):
    monkeypatch.setattr(sizing, "frequency_response", lambda *arguments, **options: single_pole(30e6, start=1e8))
    with pytest.raises(RuntimeError, match="already 3 dB down"):
        sizing.bandwidth({}, sizing.CORNERS["typ"], "regulated")
