import numpy as np
import pytest

from medrin.analysis import gilbert, measure
from medrin.analysis.measure import MeasureError

# THE DC BENCH GRID
LEVELS = np.round(np.arange(-8, 9) / 10, 1)
X, W = (grid.ravel() for grid in np.meshgrid(LEVELS, LEVELS, indexing="ij"))
UNIT = 2 * measure.I_X


def tanh_surface(gain_x, gain_w):
    return UNIT * np.tanh(gain_x * X) / gain_x * np.tanh(gain_w * W) / gain_w


# AGREEMENT
def test_tanh_surface_gives_back_its_gains():
    comparison = gilbert.compare(X, W, tanh_surface(1.3, 0.9))
    fit = comparison.fit
    assert (fit.gain_x, fit.gain_w) == pytest.approx((1.3, 0.9), abs=1e-6)
    assert (fit.offset_x, fit.offset_w) == pytest.approx((0, 0), abs=1e-6)
    assert fit.scale == pytest.approx(UNIT, rel=1e-6)

    # Computed once from this surface with measure.plane_fit.
    assert comparison.data_pct_fs == pytest.approx(6.14120, abs=1e-5)
    assert comparison.model_pct_fs == pytest.approx(comparison.data_pct_fs, abs=1e-3)
    assert comparison.agree


def test_square_term_on_a_plane_passes_on_the_floor():
    # x^2 w stands 0.512 of its coefficient off the plane, at the corners. The model follows only its
    # w feedthrough, 0.24 of the coefficient times w, so it reads 3 / 8 of the data's figure.
    comparison = gilbert.check(X, W, UNIT * (X * W + 1e-3 * X ** 2 * W))
    assert comparison.data_pct_fs == pytest.approx(0.0512, abs=1e-6)
    assert comparison.model_pct_fs == pytest.approx(0.0192, abs=1e-6)
    assert comparison.allowed_pct_fs == 0.05
    assert comparison.data_pct_fs - comparison.model_pct_fs > 0.2 * comparison.data_pct_fs


def test_square_term_on_a_compressed_surface_passes_on_the_fraction():
    comparison = gilbert.check(X, W, tanh_surface(0.3, 0.3) + UNIT * 3e-3 * X ** 2 * W)
    assert comparison.allowed_pct_fs == pytest.approx(0.2 * comparison.data_pct_fs)
    assert 0.05 < comparison.data_pct_fs - comparison.model_pct_fs < comparison.allowed_pct_fs


@pytest.mark.parametrize("bump_pct_fs, agree", [(0.0500, True), (0.0505, False)])
def test_bump_at_the_origin_fails_past_the_floor(bump_pct_fs, agree):
    out = UNIT * X * W
    out[(X == 0) & (W == 0)] += bump_pct_fs / 100 * measure.I_FS

    # The tanh product cannot follow the bump and moves only c, by 1 / 289 of it.
    comparison = gilbert.compare(X, W, out)
    assert comparison.model_pct_fs == pytest.approx(0, abs=1e-6)
    assert comparison.data_pct_fs == pytest.approx(bump_pct_fs * 288 / 289)
    assert comparison.agree == agree
    if agree:
        gilbert.check(X, W, out)
    else:
        message = r"reads 0\.0000 % FS .* data 0\.0503 % FS, more than 0\.0500 % FS apart"
        with pytest.raises(MeasureError, match=message):
            gilbert.check(X, W, out)


# GAIN
def test_swapped_outputs_fail_on_the_gain():
    out = -UNIT * X * W
    assert gilbert.compare(X, W, out).agree
    with pytest.raises(MeasureError, match=r"gain k = -1 in units of 2 I_X is outside 1 \+- 0\.05"):
        gilbert.check(X, W, out)


# GARBLED INPUT
@pytest.mark.parametrize("x, w, out, message", [
    (X, W[:-1], UNIT * X * W, "one length"),
    (X, W, np.where((X == 0.5) & (W == 0.5), np.nan, UNIT * X * W), "not finite"),
    (X[:5], W[:5], UNIT * X[:5] * W[:5], "at least as many points, not 5"),
    (np.zeros_like(X), W, np.zeros_like(X), "does not vary"),
])
def test_garbled_sweep_fails(x, w, out, message):
    with pytest.raises(MeasureError, match=message):
        gilbert.check(x, w, out)


def test_fit_cut_short_fails(monkeypatch):
    fit = gilbert.least_squares
    monkeypatch.setattr(gilbert, "least_squares", lambda *args, **options: fit(*args, **options, max_nfev=1))
    with pytest.raises(MeasureError, match="did not converge"):
        gilbert.fit_tanh_product(X, W, tanh_surface(1.3, 0.9), measure.I_X)


# RAW FILES
def raw_text(vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synapse dc transfer over x and w", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [f"{vectors[name][point]:.15e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def sweep(x, w, out):
    return {"v(x)": x, "v(w)": w, "i(voutp)": out / 2, "i(voutn)": -out / 2}


def test_raw_sweep_reads_as_the_vectors(tmp_path):
    out = tanh_surface(0.3, 0.3)
    path = tmp_path / "dc_grid.raw"
    path.write_text(raw_text(sweep(X, W, out)))
    assert gilbert.from_raw(path)[:5] == pytest.approx(gilbert.compare(X, W, out)[:5])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the raw file .*absent.raw"):
        gilbert.from_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("text, message", [
    (raw_text({"v(x)": X, "i(voutp)": X * W, "i(voutn)": -X * W}), "no vector v\\(w\\)"),
    (raw_text(sweep(X[:4], W[:4], X[:4] * W[:4])), "at least as many points, not 4"),
    (raw_text(sweep(X, W, UNIT * X * W))[:-200], "truncated"),
])
def test_garbled_raw_file_fails(tmp_path, text, message):
    path = tmp_path / "dc_grid.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        gilbert.from_raw(path)
