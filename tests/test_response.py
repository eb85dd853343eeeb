import numpy as np
import pytest

from medrin.analysis import response
from medrin.analysis.measure import MeasureError

FREQUENCY = np.logspace(3, 9, 241)


def single_pole(corner, gain=1.0):
    return gain / (1 + 1j * FREQUENCY / corner)


# BANDWIDTH
@pytest.mark.parametrize("corner", [1e5, 33.3e6, 250e6])
def test_single_pole_corner_reads_within_one_percent(corner):
    assert response.corner_frequency(FREQUENCY, single_pole(corner, 2e-5)) == pytest.approx(corner, rel=0.01)


def test_two_pole_corner_reads_within_one_percent():
    # Two equal poles at 10 MHz fall 3 dB at 10 MHz * sqrt(sqrt(2) - 1).
    corner = response.corner_frequency(FREQUENCY, single_pole(10e6) ** 2)
    assert corner == pytest.approx(10e6 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_corner_just_under_the_bandwidth_row_reads_under_it():
    # The -3 dB point of a single pole lies a little under its half-power corner.
    bandwidth = response.corner_frequency(FREQUENCY, single_pole(19.9e6))
    assert bandwidth < 20e6
    assert bandwidth == pytest.approx(19.9e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-6)


def test_rising_response_has_no_corner():
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        response.corner_frequency(FREQUENCY, 1 + 1j * FREQUENCY / 10e6)


def test_corner_is_found_on_the_fall_after_a_rise():
    # A zero at 10 MHz under poles at 20 and 200 MHz rises about 5.3 dB before it falls.
    peaked = (1 + 1j * FREQUENCY / 10e6) / ((1 + 1j * FREQUENCY / 20e6) * (1 + 1j * FREQUENCY / 200e6))
    corner = response.corner_frequency(FREQUENCY, peaked)
    level = 20 * np.log10(abs((1 + 1j * corner / 10e6) / ((1 + 1j * corner / 20e6) * (1 + 1j * corner / 200e6))))
    assert level == pytest.approx(-3, abs=0.01)
    assert corner > 200e6
    assert response.peaking_db(FREQUENCY, peaked) == pytest.approx(5.31, abs=0.01)


def test_single_pole_has_no_peaking():
    assert response.peaking_db(FREQUENCY, single_pole(10e6)) == 0.0


# FEEDTHROUGH
def two_peaks(first_db, second_db):
    """A feedthrough with a peak at 1 MHz and one at 10 MHz, and a larger one at 50 MHz past the band."""
    shape = np.zeros_like(FREQUENCY) - 120
    for centre, level in ((1e6, first_db), (10e6, second_db), (50e6, -20)):
        shape = np.maximum(shape, level - 200 * np.abs(np.log10(FREQUENCY / centre)))
    return 10 ** (shape / 20)


@pytest.mark.parametrize("first, second, largest, at", [(-60, -55, -55, 10e6), (-55, -60, -55, 1e6)])
def test_largest_feedthrough_is_picked_in_both_orders(first, second, largest, at):
    full_scale = np.ones_like(FREQUENCY)
    level, frequency = response.largest_ratio_db(FREQUENCY, two_peaks(first, second), full_scale, 20e6)
    assert level == pytest.approx(largest, abs=0.01)
    assert frequency == pytest.approx(at, rel=0.03)


def test_feedthrough_just_past_the_row_reads_past_it():
    full_scale = single_pole(30e6, 2e-5)
    level, _ = response.largest_ratio_db(FREQUENCY, full_scale * 10 ** (-49.9 / 20), full_scale, 20e6)
    assert level > -50
    assert level == pytest.approx(-49.9, abs=1e-9)


def test_feedthrough_is_taken_over_the_full_scale_response_at_each_frequency():
    # A flat feedthrough over a full-scale response that has fallen 3 dB reads 3 dB higher there.
    level, frequency = response.largest_ratio_db(FREQUENCY, np.full(FREQUENCY.size, 1e-3), single_pole(20e6), 20e6)
    assert level == pytest.approx(-60 + 3.01, abs=0.05)
    assert frequency <= 20e6


# SUPPLY REJECTION
def test_rejection_just_under_the_row_reads_under_it():
    reference = 20e-6 / 3.3
    supply_path = np.full(FREQUENCY.size, reference * 10 ** (-39.9 / 20))
    rejection = response.rejection_db(reference, FREQUENCY, supply_path, 1e6)
    assert rejection < 40
    assert rejection == pytest.approx(39.9, abs=1e-9)


def test_rejection_interpolates_between_sweep_points():
    # A path rising 20 dB a decade reads its value at 1 MHz from points on either side of it.
    sparse = np.array([0.5e6, 2e6])
    assert response.magnitude_at(sparse, 1e-9 * sparse / 1e6, 1e6) == pytest.approx(1e-9, rel=1e-9)


# BAD INPUT
@pytest.mark.parametrize("frequency, values, message", [
    (FREQUENCY[:10], np.ones(11), "10 frequencies but responses of 11"),
    (FREQUENCY[:1], np.ones(1), "at least two frequencies"),
    (FREQUENCY[::-1], np.ones(241), "positive and rising"),
    (np.append(FREQUENCY[:-1], np.nan), np.ones(241), "positive and rising"),
    (FREQUENCY, np.append(np.ones(240), np.nan), "not finite"),
    (FREQUENCY, np.append(np.ones(240), 0), "exactly zero"),
])
def test_garbled_sweep_fails(frequency, values, message):
    with pytest.raises(MeasureError, match=message):
        response.corner_frequency(frequency, values)


def test_rejection_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        response.rejection_db(1e-6, FREQUENCY[:40], np.ones(40), 1e6)


def test_feedthrough_band_below_the_sweep_fails():
    with pytest.raises(MeasureError, match="above"):
        response.largest_ratio_db(FREQUENCY, np.ones(241), np.ones(241), 500)
