from typing import NamedTuple

import numpy as np
import scipy.fft
from scipy.interpolate import CubicSpline

from .measure import MeasureError, vector

HARMONICS = range(2, 11)

# A grid step may differ from the mean by this fraction, and a record from a whole number of periods by this
# fraction of one period. ngspice prints times to 16 digits, so both sit far below any real error.
GRID_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-6

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class Distortion(NamedTuple):
    thd_db: float
    fundamental: float
    mean: float
    levels_db: dict
    largest: int
    periods: int
    samples: int


# COHERENT RECORDS
def finite_vectors(time, values):
    time, values = (np.asarray(vector, dtype=float) for vector in (time, values))
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values must be vectors of one length, not {time.shape} and {values.shape}")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("the record holds a value that is not finite")
    return time, values


def whole_periods(duration, frequency):
    if not frequency > 0:
        raise MeasureError(f"the fundamental must be a positive frequency, not {frequency}")
    periods = duration * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE:
        raise MeasureError(f"the record spans {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    return count


def uniform_record(time, values, frequency):
    """The number of whole periods in a record on a uniform grid. The record holds each period's first sample
    and not the last period's end."""
    time, values = finite_vectors(time, values)
    if time.size < 4:
        raise MeasureError(f"a record needs at least 4 samples, not {time.size}")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError("the record is not on a uniform, rising time grid")
    return whole_periods(time.size * step, frequency)


def harmonic_levels(spectrum, periods, harmonics, samples):
    """THD over the fundamental's bin and the harmonics' bins of the one-sided spectrum of a record."""
    magnitude = np.abs(spectrum)
    highest = max(harmonics) * periods
    if 2 * highest >= samples:
        raise MeasureError(f"harmonic {max(harmonics)} lies above half the sample rate; the record needs more "
                           f"than {2 * highest} samples")
    fundamental = magnitude[periods]
    if not fundamental > 0:
        raise MeasureError("the fundamental's bin is empty")
    levels = {order: magnitude[order * periods] / fundamental for order in harmonics}
    total = np.sqrt(sum(level ** 2 for level in levels.values()))
    if not total > 0:
        raise MeasureError("every harmonic bin is exactly zero, so the distortion is undecided")
    largest = max(levels, key=levels.get)
    levels_db = {order: float(20 * np.log10(level)) if level > 0 else -np.inf for order, level in levels.items()}
    return float(20 * np.log10(total)), levels_db, largest


def thd(time, values, frequency, harmonics=HARMONICS):
    """Harmonic distortion of a coherent record on a uniform grid, by numpy's FFT."""
    periods = uniform_record(time, values, frequency)
    values = np.asarray(values, dtype=float)
    spectrum = np.fft.rfft(values - values.mean())
    total, levels, largest = harmonic_levels(spectrum, periods, harmonics, values.size)
    amplitude = 2 * np.abs(spectrum[periods]) / values.size
    return Distortion(total, float(amplitude), float(values.mean()), levels, largest, periods, values.size)


def thd_resampled(time, values, frequency, periods, samples, harmonics=HARMONICS):
    """Harmonic distortion of the last whole periods of a record on any rising time grid, spline-interpolated
    onto a uniform grid of the given sample count and taken by scipy's FFT."""
    time, values = finite_vectors(time, values)
    if time.size < 4 or not (np.diff(time) > 0).all():
        raise MeasureError("the record is not on a rising time grid of at least 4 points")
    if periods < 1 or samples < 4:
        raise MeasureError(f"{periods} periods in {samples} samples is not a record")
    start = time[-1] - periods / frequency
    if start < time[0] - PERIOD_TOLERANCE / frequency:
        raise MeasureError(f"the record holds {(time[-1] - time[0]) * frequency:.4g} periods, fewer than {periods}")

    grid = start + np.arange(samples) * periods / (frequency * samples)
    resampled = CubicSpline(time, values)(grid)
    spectrum = scipy.fft.rfft(resampled - resampled.mean())
    total, levels, largest = harmonic_levels(spectrum, periods, harmonics, samples)
    amplitude = 2 * np.abs(spectrum[periods]) / samples
    return Distortion(total, float(amplitude), float(resampled.mean()), levels, largest, periods, samples)


# NOISE
NOISE_BAND = (1.0, 1e6)


def integrated_noise(frequency, density, low, high):
    """The rms of a noise density integrated from low to high. The density is integrated as density^2 * f over
    ln f, which is exact for 1/f noise, and is interpolated the same way at band edges between sweep points."""
    frequency, density = finite_vectors(frequency, density)
    if frequency.size < 2 or not (np.diff(frequency) > 0).all():
        raise MeasureError("the noise sweep is not a rising list of at least two frequencies")
    if not 0 < low < high:
        raise MeasureError(f"the band {low} to {high} Hz is not a band")
    edge = GRID_TOLERANCE
    if frequency[0] > low * (1 + edge) or frequency[-1] < high * (1 - edge):
        raise MeasureError(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz and does not cover "
                           f"{low:g} to {high:g} Hz")
    if (density < 0).any():
        raise MeasureError("the noise density is negative at some frequency")

    logarithm = np.log(frequency)
    per_log = density ** 2 * frequency
    ends = np.log([max(low, frequency[0]), min(high, frequency[-1])])
    inside = (logarithm > ends[0]) & (logarithm < ends[1])
    points = np.concatenate([[ends[0]], logarithm[inside], [ends[1]]])
    values = np.interp(points, logarithm, per_log)
    total = np.sqrt(np.trapezoid(values, points))
    if not (np.isfinite(total) and total > 0):
        raise MeasureError(f"the integrated noise is {total}, so the output carries no measured noise")
    return float(total)


def output_noise(sweep, band=NOISE_BAND):
    """The integrated output noise of an ngspice noise1 plot, by lowercase vector name."""
    return integrated_noise(vector(sweep, "frequency"), vector(sweep, "onoise_spectrum"), *band)


# The noise bench's points: x = w = 0 and every combination of zero and full scale
NOISE_POINTS = tuple((x, w) for x in (0, 1, -1) for w in (0, 1, -1))


def worst_noise(totals, points=NOISE_POINTS):
    """The point and figure of the largest of {(x, w): rms noise}, which must hold each of points once."""
    if missing := [point for point in points if point not in totals]:
        raise MeasureError(f"no noise figure at (x, w) = {', '.join(map(str, missing))}")
    if extra := [point for point in totals if point not in points]:
        raise MeasureError(f"a noise figure at (x, w) = {', '.join(map(str, extra))}, which the bench does not run")
    if bad := [point for point, value in totals.items() if not (np.isfinite(value) and value > 0)]:
        raise MeasureError(f"the noise at (x, w) = {', '.join(map(str, bad))} is not a positive number")
    worst = max(points, key=totals.get)
    return worst, float(totals[worst])


def dynamic_range_db(full_scale_amplitude, noise_rms):
    if not (full_scale_amplitude > 0 and noise_rms > 0):
        raise MeasureError(f"a dynamic range needs a positive signal and noise, not {full_scale_amplitude} "
                           f"and {noise_rms}")
    return float(20 * np.log10(full_scale_amplitude / np.sqrt(2) / noise_rms))


def thermal_noise(resistance, celsius, bandwidth):
    """The rms short-circuit current noise of a resistor."""
    return float(np.sqrt(4 * BOLTZMANN * (celsius + ZERO_CELSIUS) / resistance * bandwidth))


def shot_noise(current, bandwidth):
    return float(np.sqrt(2 * CHARGE * current * bandwidth))
