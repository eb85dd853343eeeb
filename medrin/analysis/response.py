import numpy as np

from .measure import MeasureError


# SWEEP CHECKS
def sweep(frequency, *responses):
    """The frequencies as floats and the responses as complex arrays, refused unless they make one sweep."""
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise MeasureError("the frequency vector has an imaginary part")
        frequency = frequency.real
    frequency = frequency.astype(float)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError(f"a response needs at least two frequencies, not {frequency.size}")
    if any(response.shape != frequency.shape for response in responses):
        raise MeasureError(f"{frequency.size} frequencies but responses of "
                           f"{', '.join(str(response.size) for response in responses)} points")
    if not (np.isfinite(frequency).all() and frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise MeasureError("the frequencies must be finite, positive and rising")
    if not all(np.isfinite(response).all() for response in responses):
        raise MeasureError("a response holds a value that is not finite")
    return (frequency, *responses)


def level_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("a response is exactly zero, so its level in dB is undecided")
    return 20 * np.log10(magnitude)


# BANDWIDTH
def corner_frequency(frequency, response, drop_db=3.0):
    """The first frequency where the response falls drop_db below its level at the lowest frequency."""
    frequency, response = sweep(frequency, response)
    gain = level_db(response) - level_db(response[:1])[0]
    below = np.flatnonzero(gain < -drop_db)
    if below.size == 0:
        raise MeasureError(f"the response does not fall {drop_db:g} dB below its low-frequency level up to "
                           f"{frequency[-1]:.4g} Hz")
    upper = int(below[0])

    # Interpolate the inverse power gain on a squared-frequency axis, which is exact for a single pole.
    inverse = 10 ** (-gain[upper - 1:upper + 1] / 10)
    squared = frequency[upper - 1:upper + 1] ** 2
    fraction = (10 ** (drop_db / 10) - inverse[0]) / (inverse[1] - inverse[0])
    return float(np.sqrt(squared[0] + fraction * (squared[1] - squared[0])))


def peaking_db(frequency, response):
    """How far the response rises above its level at the lowest frequency, or 0."""
    frequency, response = sweep(frequency, response)
    gain = level_db(response) - level_db(response[:1])[0]
    return float(max(gain.max(), 0.0))


# FEEDTHROUGH
def largest_ratio_db(frequency, numerator, denominator, highest):
    """The largest |numerator / denominator| in dB at the sweep points up to highest, and its frequency."""
    frequency, numerator, denominator = sweep(frequency, numerator, denominator)
    kept = frequency <= highest * (1 + 1e-9)
    if not kept.any():
        raise MeasureError(f"the sweep starts at {frequency[0]:.4g} Hz, above {highest:.4g} Hz")
    ratio = level_db(numerator[kept]) - level_db(denominator[kept])
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), float(frequency[kept][worst])


# SUPPLY REJECTION
def magnitude_at(frequency, response, at):
    """|response| at one frequency, interpolated in dB on a log-frequency axis."""
    frequency, response = sweep(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    level = np.interp(np.log10(at), np.log10(frequency), level_db(response))
    return float(10 ** (level / 20))


def rejection_db(reference, frequency, response, at):
    """20 log10 of the reference over |response| at one frequency."""
    if not reference > 0:
        raise MeasureError(f"the reference must be positive, not {reference}")
    return float(20 * np.log10(reference / magnitude_at(frequency, response, at)))
