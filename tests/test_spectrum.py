import numpy as np
import pytest

from medrin.analysis import spectrum
from medrin.analysis.measure import MeasureError

FREQUENCY = 100e3
PERIOD = 1 / FREQUENCY


def tone(time, levels_db, amplitude=12.8e-6, offset=3e-6):
    """A sine with harmonics at the given levels in dB below it, each with its own phase."""
    phase = 2 * np.pi * FREQUENCY * time
    values = offset + amplitude * np.sin(phase)
    for order, level in levels_db.items():
        values += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return values


def grid(periods, samples_per_period, start=PERIOD):
    return start + np.arange(periods * samples_per_period) * PERIOD / samples_per_period


def native(periods, start=PERIOD, seed=3):
    """Rising, uneven time points like a simulator's, at about 1/128 of a period, over the whole record."""
    steps = np.random.default_rng(seed).uniform(0.6, 1.0, periods * 160) * PERIOD / 128
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= start + periods * PERIOD + 1e-15]


# HARMONIC DISTORTION
@pytest.mark.parametrize("levels", [{3: -40.0}, {2: -60.0, 3: -40.0, 7: -70.0}])
def test_known_third_harmonic_reads_on_both_records(levels):
    expected = 10 * np.log10(sum(10 ** (level / 10) for level in levels.values()))
    time = grid(4, 128)
    first = spectrum.thd(time, tone(time, levels), FREQUENCY)
    points = native(5)
    second = spectrum.thd_resampled(points, tone(points, levels), FREQUENCY, 3, 600)
    assert first.thd_db == pytest.approx(expected, abs=0.1)
    assert second.thd_db == pytest.approx(expected, abs=0.1)
    assert (first.periods, first.samples, second.periods, second.samples) == (4, 512, 3, 600)
    assert first.fundamental == pytest.approx(12.8e-6, rel=1e-3)
    assert second.fundamental == pytest.approx(12.8e-6, rel=1e-3)


def test_third_harmonic_just_past_the_limit_reads_past_it():
    time = grid(4, 128)
    result = spectrum.thd(time, tone(time, {3: -39.95}), FREQUENCY)
    assert -40 < result.thd_db < -39.9


@pytest.mark.parametrize("third, fifth, largest", [(-50.0, -45.0, 5), (-45.0, -50.0, 3)])
def test_largest_harmonic_is_picked(third, fifth, largest):
    time = grid(4, 128)
    result = spectrum.thd(time, tone(time, {3: third, 5: fifth}), FREQUENCY)
    assert result.largest == largest
    assert result.levels_db[largest] == pytest.approx(-45.0, abs=0.01)


@pytest.mark.parametrize("periods", [4.5, 3.9])
def test_record_of_part_periods_fails(periods):
    time = PERIOD + np.arange(round(periods * 128)) * PERIOD / 128
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum.thd(time, tone(time, {3: -40.0}), FREQUENCY)


def test_uneven_grid_fails():
    time = grid(4, 128)
    time[100] += 0.01 * PERIOD / 128
    with pytest.raises(MeasureError, match="uniform"):
        spectrum.thd(time, tone(time, {3: -40.0}), FREQUENCY)


def test_harmonics_at_half_the_sample_rate_fail():
    time = grid(1, 20)
    with pytest.raises(MeasureError, match="harmonic 10 lies above"):
        spectrum.thd(time, tone(time, {3: -40.0}), FREQUENCY)
    time = grid(1, 21)
    assert spectrum.thd(time, tone(time, {3: -40.0}), FREQUENCY).thd_db == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("damage, message", [
    (lambda values: np.where(np.arange(values.size) == 7, np.nan, values), "not finite"),
    (lambda values: values[:-1], "one length"),
    (lambda values: np.full(values.size, 2e-6), "fundamental's bin is empty"),
])
def test_garbled_record_fails(damage, message):
    time = grid(4, 128)
    with pytest.raises(MeasureError, match=message):
        spectrum.thd(time, damage(tone(time, {3: -40.0})), FREQUENCY)


def test_spectrum_with_only_a_fundamental_is_undecided():
    bins = np.zeros(64)
    bins[2] = 1.0
    with pytest.raises(MeasureError, match="undecided"):
        spectrum.harmonic_levels(bins, 2, spectrum.HARMONICS, 126)


def test_second_record_may_start_at_the_first_point():
    points = native(3, start=0.0)
    points[-1] = 3 * PERIOD
    result = spectrum.thd_resampled(points, tone(points, {3: -40.0}), FREQUENCY, 3, 600)
    assert result.thd_db == pytest.approx(-40.0, abs=0.1)


def test_second_record_longer_than_the_run_fails():
    points = native(2)
    with pytest.raises(MeasureError, match="fewer than 3"):
        spectrum.thd_resampled(points, tone(points, {3: -40.0}), FREQUENCY, 3, 600)


def test_second_record_on_falling_time_fails():
    points = native(5)[::-1]
    with pytest.raises(MeasureError, match="rising"):
        spectrum.thd_resampled(points, tone(points, {3: -40.0}), FREQUENCY, 3, 600)


# NOISE
def sweep(low=1.0, high=1e6, per_decade=20):
    decades = round(np.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def test_flat_spectrum_integrates_to_its_hand_figure():
    # 1 pA/sqrt(Hz) over 1 Hz to 1 MHz is 1 pA * sqrt(999999 Hz), 0.999999 nA.
    frequency = sweep()
    total = spectrum.integrated_noise(frequency, np.full(frequency.size, 1e-12), 1.0, 1e6)
    assert total == pytest.approx(1e-12 * np.sqrt(1e6 - 1), rel=2e-3)


def test_flicker_spectrum_integrates_exactly():
    # 1/f power of 1e-24 A^2 gives 1e-24 ln(1e6) A^2 over six decades.
    frequency = sweep(per_decade=5)
    total = spectrum.integrated_noise(frequency, np.sqrt(1e-24 / frequency), 1.0, 1e6)
    assert total == pytest.approx(np.sqrt(1e-24 * np.log(1e6)), rel=1e-9)


def test_band_inside_a_wider_sweep_integrates_only_the_band():
    frequency = sweep(0.1, 1e7)
    total = spectrum.integrated_noise(frequency, np.full(frequency.size, 1e-12), 1.0, 1e6)
    assert total == pytest.approx(1e-12 * np.sqrt(1e6 - 1), rel=2e-3)


def test_band_edges_between_sweep_points_integrate_the_band_alone():
    # 1 pA/sqrt(Hz) over 3 Hz to 300 kHz, neither edge on the sweep
    frequency = sweep()
    total = spectrum.integrated_noise(frequency, np.full(frequency.size, 1e-12), 3.0, 3e5)
    assert total == pytest.approx(1e-12 * np.sqrt(3e5 - 3), rel=2e-3)


def test_output_noise_reads_the_noise_plot():
    frequency = sweep()
    plot = {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, 1e-12)}
    assert spectrum.output_noise(plot) == pytest.approx(1e-12 * np.sqrt(1e6 - 1), rel=2e-3)
    with pytest.raises(MeasureError, match="no vector onoise_spectrum"):
        spectrum.output_noise({"frequency": frequency})


@pytest.mark.parametrize("density, message", [
    (np.zeros(121), "carries no measured noise"),
    (np.where(np.arange(121) == 40, -1e-12, 1e-12), "negative"),
    (np.where(np.arange(121) == 40, np.inf, 1e-12), "not finite"),
    (np.full(120, 1e-12), "one length"),
])
def test_empty_or_garbled_noise_fails(density, message):
    with pytest.raises(MeasureError, match=message):
        spectrum.integrated_noise(sweep(), density, 1.0, 1e6)


@pytest.mark.parametrize("low, high", [(10.0, 1e6), (1.0, 1e5)])
def test_sweep_short_of_the_band_fails(low, high):
    frequency = sweep(low, high)
    with pytest.raises(MeasureError, match="does not cover"):
        spectrum.integrated_noise(frequency, np.full(frequency.size, 1e-12), 1.0, 1e6)


def test_dynamic_range_of_full_scale_sine():
    # 20 uA peak is 14.142 uA rms, 60 dB over 14.142 nA.
    assert spectrum.dynamic_range_db(20e-6, 20e-9 / np.sqrt(2)) == pytest.approx(60.0, abs=1e-9)
    assert spectrum.dynamic_range_db(20e-6, 14.16e-9) < 60
    with pytest.raises(MeasureError, match="positive"):
        spectrum.dynamic_range_db(20e-6, 0.0)


def test_thermal_and_shot_noise_hand_figures():
    assert spectrum.thermal_noise(20e3, 27, 1e6) == pytest.approx(0.9104e-9, rel=1e-4)
    assert spectrum.shot_noise(20e-6, 1e6) == pytest.approx(2.5313e-9, rel=1e-4)


# WORST NOISE POINT
def noise_grid(value=2e-9):
    return {point: value for point in spectrum.NOISE_POINTS}


@pytest.mark.parametrize("first, second", [((1, 0), (-1, 1)), ((-1, 1), (1, 0))])
def test_worst_noise_picks_the_largest_point(first, second):
    totals = noise_grid()
    totals[first], totals[second] = 3.6e-9, 3.5e-9
    assert spectrum.worst_noise(totals) == (first, 3.6e-9)


def test_worst_noise_without_a_point_fails():
    totals = noise_grid()
    del totals[(-1, -1)]
    with pytest.raises(MeasureError, match=r"no noise figure at \(x, w\) = \(-1, -1\)"):
        spectrum.worst_noise(totals)


def test_worst_noise_with_a_point_the_bench_does_not_run_fails():
    totals = {**noise_grid(), (0.5, 0): 1e-9}
    with pytest.raises(MeasureError, match="does not run"):
        spectrum.worst_noise(totals)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), float("inf")])
def test_worst_noise_with_a_figure_that_is_no_noise_fails(value):
    totals = noise_grid()
    totals[(0, 1)] = value
    with pytest.raises(MeasureError, match="not a positive number"):
        spectrum.worst_noise(totals)
