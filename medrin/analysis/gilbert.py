from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from . import measure
from .measure import MeasureError

PARAMETERS = ("scale", "gain_x", "offset_x", "gain_w", "offset_w", "c")

# AGREEMENT, IN % FS
AGREEMENT_FLOOR = 0.05
AGREEMENT_FRACTION = 0.2

# Below this g u the tanh term and its derivative come from their series, since the closed form cancels.
SERIES_LIMIT = 1e-2

FIT_TOLERANCE = 1e-12


class TanhFit(NamedTuple):
    """The fitted out = scale * T(gain_x, x - offset_x) * T(gain_w, w - offset_w) + c, in amperes."""
    scale: float
    gain_x: float
    offset_x: float
    gain_w: float
    offset_w: float
    c: float
    model: np.ndarray


class Comparison(NamedTuple):
    data_pct_fs: float
    model_pct_fs: float
    allowed_pct_fs: float
    k: float
    agree: bool
    fit: TanhFit


# MODEL
def tanh_term(square_gain, u):
    """tanh(g u) / g, its derivative by g squared and its derivative by u."""
    gain = np.sqrt(max(square_gain, 0.0))
    argument = gain * u
    tanh = np.tanh(argument)
    by_u = 1 - tanh ** 2

    # series
    cube = u ** 3
    value = u - square_gain * cube / 3 + 2 * square_gain ** 2 * cube * u ** 2 / 15
    by_square = -cube / 3 + 4 * square_gain * cube * u ** 2 / 15 - 17 * square_gain ** 2 * cube * u ** 4 / 105
    if gain == 0:
        return value, by_square, by_u

    # Closed form only where the argument is large, because a gain near zero underflows its cube.
    large = np.abs(argument) >= SERIES_LIMIT
    value = np.where(large, np.divide(tanh, gain, out=np.zeros_like(tanh), where=large), value)
    by_square = np.where(large, np.divide(argument * by_u - tanh, 2 * gain ** 3, out=np.zeros_like(tanh),
                                          where=large), by_square)
    return value, by_square, by_u


def product(parameters, x, w):
    scale, square_x, offset_x, square_w, offset_w, c = parameters
    term_x, square_x_slope, x_slope = tanh_term(square_x, x - offset_x)
    term_w, square_w_slope, w_slope = tanh_term(square_w, w - offset_w)
    value = scale * term_x * term_w + c
    jacobian = np.column_stack([term_x * term_w,
                                scale * square_x_slope * term_w,
                                -scale * x_slope * term_w,
                                scale * term_x * square_w_slope,
                                -scale * term_x * w_slope,
                                np.ones_like(x)])
    return value, jacobian


# INPUT
def sweep_vectors(x, w, out):
    try:
        x, w, out = (np.asarray(values, dtype=float) for values in (x, w, out))
    except (TypeError, ValueError):
        raise MeasureError("x, w and the output must be vectors of numbers") from None
    if x.ndim != 1 or not x.shape == w.shape == out.shape:
        raise MeasureError(f"x, w and the output must be vectors of one length, not {x.shape}, {w.shape}, "
                           f"{out.shape}")
    if x.size < len(PARAMETERS):
        raise MeasureError(f"a tanh-product fit has {len(PARAMETERS)} parameters and needs at least as many "
                           f"points, not {x.size}")
    if not all(np.isfinite(values).all() for values in (x, w, out)):
        raise MeasureError("x, w or the output holds a value that is not finite")
    if np.ptp(x * w) == 0:
        raise MeasureError("x * w does not vary over the sweep, so the tanh product is undecided")
    return x, w, out


# FIT
def fit_tanh_product(x, w, out, i_x):
    """Least-squares fit of a scaled product of tanh terms in x and w to the output current."""
    x, w, out = sweep_vectors(x, w, out)
    if not i_x > 0:
        raise MeasureError(f"I_X must be positive, not {i_x}")
    unit = 2 * i_x
    target = out / unit

    # start from the plane
    basis = np.column_stack([x * w, np.ones_like(x)])
    (slope, level), *_ = np.linalg.lstsq(basis, target, rcond=None)
    start = np.array([slope, 0.0, 0.0, 0.0, 0.0, level])

    # Fit the squared gains, not the gains. T is even in g, so its derivative by g vanishes at g = 0 and a fit of
    # a nearly linear surface would stall there.
    lower = [-np.inf, 0.0, -np.inf, 0.0, -np.inf, -np.inf]
    try:
        result = least_squares(lambda parameters: product(parameters, x, w)[0] - target, start,
                               jac=lambda parameters: product(parameters, x, w)[1], bounds=(lower, np.inf),
                               x_scale="jac", ftol=FIT_TOLERANCE, xtol=FIT_TOLERANCE, gtol=FIT_TOLERANCE)
    except (ValueError, FloatingPointError, np.linalg.LinAlgError) as error:
        raise MeasureError(f"the tanh-product fit failed: {error}") from None
    if result.status <= 0:
        raise MeasureError(f"the tanh-product fit did not converge: {result.message}")

    model = product(result.x, x, w)[0]
    if not (np.isfinite(result.x).all() and np.isfinite(model).all()):
        raise MeasureError("the tanh-product fit returned a value that is not finite")
    scale, square_x, offset_x, square_w, offset_w, c = (float(value) for value in result.x)
    return TanhFit(scale * unit, float(np.sqrt(square_x)), offset_x, float(np.sqrt(square_w)), offset_w, c * unit,
                   model * unit)


# COMPARISON
def compare(x, w, out, i_x=measure.I_X, i_fs=measure.I_FS):
    """The plane-fit nonlinearity of the data and of its tanh-product model, in % FS."""
    x, w, out = sweep_vectors(x, w, out)
    if not i_fs > 0:
        raise MeasureError(f"I_FS must be positive, not {i_fs}")
    data = measure.plane_fit(x, w, out, i_x)
    fit = fit_tanh_product(x, w, out, i_x)
    model = measure.plane_fit(x, w, fit.model, i_x)

    data_pct_fs = 100 * data.deviation / i_fs
    model_pct_fs = 100 * model.deviation / i_fs
    allowed_pct_fs = max(AGREEMENT_FLOOR, AGREEMENT_FRACTION * data_pct_fs)
    agree = bool(abs(model_pct_fs - data_pct_fs) <= allowed_pct_fs)
    return Comparison(data_pct_fs, model_pct_fs, allowed_pct_fs, model.k, agree, fit)


def faults(comparison, tolerance=measure.GAIN_TOLERANCE):
    """What is wrong with a comparison: a model gain outside the gate, or a model that disagrees with the data."""
    found = []
    try:
        measure.check_gain(comparison.k, tolerance)
    except MeasureError as error:
        found.append(f"in the tanh-product model, {error}")
    if not comparison.agree:
        found.append(f"the tanh-product model reads {comparison.model_pct_fs:.4f} % FS of nonlinearity and the "
                     f"data {comparison.data_pct_fs:.4f} % FS, more than {comparison.allowed_pct_fs:.4f} % FS apart")
    return found


def check(x, w, out, i_x=measure.I_X, i_fs=measure.I_FS, tolerance=measure.GAIN_TOLERANCE):
    comparison = compare(x, w, out, i_x, i_fs)
    if found := faults(comparison, tolerance):
        raise MeasureError("; ".join(found))
    return comparison


def from_raw(path, i_x=measure.I_X, i_fs=measure.I_FS):
    """The check on the dc sweep in an ASCII raw file, such as the dc bench's dc_grid.raw."""
    _, vectors = measure.read_raw(path)
    try:
        x = measure.vector(vectors, measure.INPUT_X)
        w = measure.vector(vectors, measure.INPUT_W)
        return check(x, w, measure.output_current(vectors), i_x, i_fs)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
