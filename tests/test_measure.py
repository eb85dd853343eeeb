import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from medrin.analysis import measure
from medrin.analysis.measure import MeasureError

CASES = Path(__file__).with_name("cases") / "measure"
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    """The committed case decks, run by ngspice into a scratch copy."""
    root = tmp_path_factory.mktemp("measure")
    shutil.copytree(CASES, root, dirs_exist_ok=True)
    for name, case in make_cases.CASES.items():
        make_cases.simulate(root / name, case[-1])
    for name, (bench, _, raws) in make_cases.BENCH_CASES.items():
        make_cases.assemble(root / name, bench)
        make_cases.simulate(root / name, raws)
    return root


# PLANE FIT AND GAIN
def test_plane_fit_returns_gain_offset_and_deviation():
    x, w = (grid.ravel() for grid in np.meshgrid([-0.8, 0.0, 0.8], [-0.8, 0.0, 0.8]))
    out = 0.97 * 2 * measure.I_X * x * w + 0.3e-6
    bump = 0.2e-6
    out[(x == 0.8) & (w == 0.0)] += bump

    # On this grid x * w sums to zero, so a bump where x * w = 0 leaves k alone, lifts c by
    # bump / 9 and stands 8 / 9 of bump above the plane.
    fit = measure.plane_fit(x, w, out, measure.I_X)
    assert fit.k == pytest.approx(0.97, abs=1e-9)
    assert fit.c == pytest.approx(0.3e-6 + bump / 9, abs=1e-15)
    assert fit.deviation == pytest.approx(8 * bump / 9, abs=1e-15)
    assert fit.at == (0.8, 0.0)


def test_plane_fit_without_varying_product_fails():
    with pytest.raises(MeasureError, match="undecided"):
        measure.plane_fit([0.0, 0.0, 0.0], [0.1, 0.5, 0.8], [1e-6, 2e-6, 3e-6], measure.I_X)


@pytest.mark.parametrize("k", [0.949, 1.051, -1.0, -0.98, float("nan")])
def test_gain_out_of_range_fails(k):
    with pytest.raises(MeasureError, match="outside 1"):
        measure.check_gain(k)


@pytest.mark.parametrize("k", [0.951, 1.049])
def test_gain_in_range_passes(k):
    measure.check_gain(k)


# VCE AND SUPPLY
PORTS = {"vdd": "vdd", "vss": "0", "ioutp": "ioutp"}
TERMINALS = [("xqa1", "c1", "b1", "vss"), ("xqb1", "ioutp", "b2", "e2")]


@pytest.mark.parametrize("first, second, device", [(1.4, 1.2, "xqa1"), (1.2, 1.4, "xqb1")])
def test_vce_max_picks_the_larger_device(first, second, device):
    # xqa1 has its emitter on a port tied to ground, xqb1 its collector on a port net.
    vectors = {"v(xdut.c1)": np.array([first - 0.3, first]),
               "v(ioutp)": np.array([1.65, 1.65]),
               "v(xdut.e2)": np.array([1.65 - second, 0.9])}
    assert measure.vce_max(vectors, TERMINALS, "XDUT", PORTS) == (pytest.approx(max(first, second)), device)


def test_vce_with_missing_node_fails():
    vectors = {"v(xdut.c1)": np.array([1.0]), "v(ioutp)": np.array([1.65])}
    with pytest.raises(MeasureError, match=r"v\(xdut.e2\) for the emitter of xqb1"):
        measure.vce_max(vectors, TERMINALS, "xdut", PORTS)


@pytest.mark.parametrize("first, second, device", [(0.30, 0.35, "xqa1"), (0.35, 0.30, "xqb1")])
def test_vce_min_picks_the_smaller_device(first, second, device):
    vectors = {"v(xdut.c1)": np.array([first + 0.3, first]),
               "v(ioutp)": np.array([1.65, 1.65]),
               "v(xdut.e2)": np.array([1.65 - second, 0.9])}
    assert measure.vce_min(vectors, TERMINALS, "XDUT", PORTS, ("xqa", "xqb")) == (pytest.approx(min(first, second)),
                                                                                device)


def test_vce_min_skips_devices_outside_the_prefixes():
    vectors = {"v(xdut.c1)": np.array([0.5]), "v(ioutp)": np.array([1.65]), "v(xdut.e2)": np.array([1.6])}
    assert measure.vce_min(vectors, TERMINALS, "XDUT", PORTS, ("xqa",)) == (pytest.approx(0.5), "xqa1")


def test_vce_min_with_no_matching_device_fails():
    with pytest.raises(MeasureError, match="no npn13G2 device starts with xqz"):
        measure.vce_min({}, TERMINALS, "XDUT", PORTS, ("xqz",))


def test_vce_min_with_missing_node_fails():
    vectors = {"v(xdut.c1)": np.array([1.0]), "v(ioutp)": np.array([1.65])}
    with pytest.raises(MeasureError, match=r"v\(xdut.e2\) for the emitter of xqb1"):
        measure.vce_min(vectors, TERMINALS, "xdut", PORTS, ("xqb",))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_supply_current_picks_the_largest_point(order):
    points = [(-150e-6, -40e-6, -45e-6), (-160e-6, -50e-6, -48e-6)]
    supply, load_p, load_n = (np.array([points[index][column] for index in order]) for column in range(3))
    vectors = {"i(vdd)": supply, "i(voutp)": load_p, "i(voutn)": load_n}
    assert measure.supply_current(vectors, "vdd", ["voutp", "voutn"]) == pytest.approx(258e-6)


def test_offset_needs_one_point():
    vectors = {"i(voutp)": np.array([-50e-6, -51e-6]), "i(voutn)": np.array([-50e-6, -49e-6])}
    with pytest.raises(MeasureError, match="one operating point"):
        measure.offset_pct_fs(vectors, measure.I_FS)


# RAW FILES
def test_ngspice_raw_file_reads_right(runs):
    plot, vectors = measure.read_raw(runs / "dc" / "dc_grid.raw")
    assert plot == "DC transfer characteristic"
    assert len(vectors) == 23
    assert vectors["v(x)"] == pytest.approx([-0.8, 0.0, 0.8] * 3)
    assert vectors["v(w)"] == pytest.approx(np.repeat([-0.8, 0.0, 0.8], 3))
    assert vectors["v(xdut.xt1.e1)"] == pytest.approx([0.3] * 9)
    assert vectors["i(vdd)"][4] == pytest.approx(-(30e-6 + (3.3 - 197 / 70) / 20e3))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.rindex("\t")], "truncated: point 8 holds 22 of 23"),
    (lambda text: text.replace("\t3.000000000000000e-01", "\t3.0000000000O0000e-01", 1), "is not a number"),
    (lambda text: text.replace("No. Variables: 23", "No. Variables: 24"), "states 24 variables, but 23"),
    (lambda text: text.replace("No. Points: 9", "No. Points: 10"), "truncated: it ends after 9 of 10"),
    (lambda text: text.replace("\tv(xn)\t", "\tv(xp)\t"), "v\\(xp\\) is listed twice"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "is not a complex number"),
    (lambda text: text.replace("Flags: real", "Flags: real complex"), "only real or complex values"),
    (lambda text: text.replace("Values:", "Binary:"), "binary raw file"),
])
def test_damaged_raw_file_fails(tmp_path, runs, edit, message):
    damaged = tmp_path / "dc_grid.raw"
    damaged.write_text(edit((runs / "dc" / "dc_grid.raw").read_text()))
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_raw(damaged)
    assert str(damaged) in str(error.value)


def test_complex_raw_file_reads_right(runs):
    plot, vectors = measure.read_raw(runs / "ac" / "ac_x.raw")
    assert plot == "AC Analysis"
    assert vectors["frequency"][0] == 1e3 and vectors["frequency"].dtype == complex
    assert vectors["v(x)"] == pytest.approx([1] * 241)

    # The 10 MHz pole of the stand-in turns the product by 45 degrees at its corner.
    corner = np.argmin(np.abs(vectors["frequency"] - 1e7))
    output = measure.output_current(vectors)[corner]
    assert np.angle(output, deg=True) == pytest.approx(-45, abs=0.1)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the raw file .*absent.raw"):
        measure.read_raw(tmp_path / "absent.raw")


# NETLISTS
def test_npn_terminals_expand_nested_subcircuit():
    terminals = measure.npn_terminals((CASES / "hierarchy.spice").read_text(), "TOP")
    assert terminals == [("xq0", "tail", "in", "vss"),
                         ("xp1.xq1", "outp", "xp1.b1", "tail"),
                         ("xp1.xq2", "outn", "xp1.b1", "tail")]


def test_npn_terminals_without_cell_or_devices_fail():
    with pytest.raises(MeasureError, match="no subcircuit absent"):
        measure.npn_terminals((CASES / "hierarchy.spice").read_text(), "absent")
    with pytest.raises(MeasureError, match="bias holds no npn13G2"):
        measure.npn_terminals(".subckt bias a b\nR1 a b 1k\nXM1 a b b b sg13_lv_nmos w=1u\n.ends bias\n", "bias")


def test_instance_nets_follow_the_deck():
    deck = (CASES / "dc" / "run.sp").read_text()
    ports = measure.cell_ports((CASES / "dc" / "cells.spice").read_text(), "synapse")
    nets = measure.instance_nets(deck, "xdut", "synapse", ports)
    assert nets == {"vdd": "vdd", "vss": "0", "xp": "xp", "xn": "xn", "wp": "wp", "wn": "wn",
                    "ibias": "ibias", "ioutp": "ioutp", "ioutn": "ioutn"}
    with pytest.raises(MeasureError, match="connects 9 pins, synapse has 8"):
        measure.instance_nets(deck, "xdut", "synapse", ports[:-1])
    with pytest.raises(MeasureError, match="no instance XOTHER"):
        measure.instance_nets(deck, "XOTHER", "synapse", ports)


# POST SCRIPTS
def post(script, folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if not line.startswith("#"))
    return run, {name: float(value) for name, value in figures.items()}


def test_dc_post_prints_figures(runs):
    run, figures = post("dc_post.py", runs / "dc")
    assert run.returncode == 0, run.stderr

    # The stand-in draws 30 uA in its tail, 24.3 uA in its collector resistor and 110 uA through the
    # loads at x = +1. Its w feedthrough is 0.4 % FS, and its tail device sits at 3.0 V.
    assert figures == pytest.approx({"supply_current_ua": 30 + (3.3 - 197 / 70) / 20e3 * 1e6 + 110,
                                     "nonlinearity_pct_fs": 0.4, "vce_max_v": 3.0, "gain_k": 0.98}, rel=1e-5)
    assert "largest VCE on xt1.xqt1" in run.stdout


def test_offset_post_prints_figures(runs):
    run, figures = post("offset_post.py", runs / "offset")
    assert run.returncode == 0, run.stderr
    assert figures == pytest.approx({"offset_pct_fs": 0.5, "vce_max_v": 3.0}, rel=1e-5)


def test_dc_post_with_low_gain_fails(runs):
    run, figures = post("dc_post.py", runs / "dc_low_gain")
    assert run.returncode != 0
    assert "k = 0.9 " in run.stderr and len(run.stderr.splitlines()) == 1
    assert figures == {}


def test_thd_post_prints_figures(runs):
    run, figures = post("thd_post.py", runs / "thd")
    assert run.returncode == 0, run.stderr

    # At x = w = 0.8 the stand-in gives 0.98 * 12.8 uA of product, 1 uA * x^3, which is 0.384 uA more at the
    # fundamental and 0.128 uA at the third harmonic, and 0.2 uA * x^2, which is 0.064 uA at the second harmonic
    # and at dc. Its offset and w feedthrough add 0.18 uA at dc.
    fundamental = 0.98 * 12.8 + 0.384
    expected = 20 * np.log10(np.hypot(0.128, 0.064) / fundamental)
    assert figures["thd_second_db"] == pytest.approx(expected, abs=0.01)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.05)
    assert figures["second_harmonic_db"] == pytest.approx(20 * np.log10(0.064 / fundamental), abs=0.05)
    assert figures["fundamental_ua"] == pytest.approx(fundamental, rel=1e-3)
    assert figures["mean_ua"] == pytest.approx(0.18 + 0.064, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(3.0, rel=1e-5)
    assert "largest harmonic 3 " in run.stdout


def test_noise_bench_reads_a_resistor_into_a_short(runs):
    # The bench deck itself, with a 20 kohm resistor from IOUTN to ground in place of the synapse.
    run, figures = post("noise_post.py", runs / "noise")
    assert run.returncode == 0, run.stderr
    assert figures["noise_na"] == pytest.approx(0.9104, rel=0.01)
    assert figures["dynamic_range_db"] == pytest.approx(20 * np.log10(20e-6 / np.sqrt(2) / 0.9104e-9), abs=0.09)
    assert figures["vce_max_v"] == pytest.approx(1.0, rel=1e-5)


def test_ac_bench_reads_the_stand_in(runs):
    # The bench deck itself on a stand-in with a 10 MHz pole, 1 % of full scale of w feedthrough and 0.1 % of VDD
    # in the product. With x at full scale the w drive gives 1.01 of full scale, so the feedthrough is 0.01 / 1.01.
    # The supply term gives 20 nA/V through the pole, whose magnitude at 1 MHz is 1 / sqrt(1.01).
    run, figures = post("ac_post.py", runs / "ac")
    assert run.returncode == 0, run.stderr
    assert figures["bandwidth_mhz"] == pytest.approx(10.0, rel=0.01)
    assert figures["bandwidth_large_mhz"] == pytest.approx(10.0, rel=0.01)
    assert figures["feedthrough_db"] == pytest.approx(20 * np.log10(0.01 / 1.01), abs=0.01)
    rejection = (20e-6 / 3.3) / (20e-9 / np.sqrt(1.01))
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(rejection), abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(1.0, rel=1e-5)
    assert figures["x_gain_k"] == pytest.approx(1.0, rel=1e-5)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("raw, message", [("ac_op_x.raw", r"ac_op_x.raw holds v\(w\) = 0, not 1"),
                                          ("ac_op_supply.raw", r"ac_op_supply.raw holds v\(x\) = 0, not 0.8")])
def test_ac_post_with_a_case_at_the_wrong_point_fails(tmp_path, runs, raw, message):
    folder = tmp_path / "ac"
    shutil.copytree(runs / "ac", folder)
    shutil.copy(folder / "ac_op_w.raw", folder / raw)
    run, figures = post("ac_post.py", folder)
    assert run.returncode != 0
    assert re.search(message, run.stderr) and len(run.stderr.splitlines()) == 1
    assert figures == {}


def test_ac_post_with_an_undriven_case_fails(tmp_path, runs):
    folder = tmp_path / "ac"
    shutil.copytree(runs / "ac", folder)
    shutil.copy(folder / "ac_w.raw", folder / "ac_supply.raw")
    run, figures = post("ac_post.py", folder)
    assert run.returncode != 0
    assert "has no vector v(vdd)" in run.stderr
    assert figures == {}


def test_noise_post_with_held_output_fails(runs):
    run, figures = post("noise_post.py", runs / "noise_held")
    assert run.returncode != 0
    assert "carries no measured noise" in run.stderr and len(run.stderr.splitlines()) == 1
    assert figures == {}


def test_noise_post_with_a_point_that_did_not_move_fails(tmp_path, runs):
    folder = tmp_path / "noise"
    shutil.copytree(runs / "noise", folder)
    shutil.copy(folder / "noise_op_x0_w0.raw", folder / "noise_op_x1_w0.raw")
    run, figures = post("noise_post.py", folder)
    assert run.returncode != 0
    assert "noise_op_x1_w0.raw holds v(x) = 0, not 1" in run.stderr
    assert figures == {}


POST_RAWS = [("dc_post.py", "dc", "dc_full.raw"), ("offset_post.py", "offset", "offset.raw"),
             ("thd_post.py", "thd", "thd.raw"), ("thd_post.py", "thd", "thd_native.raw"),
             ("noise_post.py", "noise", "noise_op_x1_w0.raw"), ("noise_post.py", "noise", "noise_x0_w0.raw"),
             ("noise_post.py", "noise", "noise_total_x-1_w1.raw"), ("ac_post.py", "ac", "ac_op_w_full.raw"),
             ("ac_post.py", "ac", "ac_x.raw"), ("ac_post.py", "ac", "ac_supply.raw")]


@pytest.mark.parametrize("script, case, raw", POST_RAWS)
def test_post_without_raw_file_fails(tmp_path, runs, script, case, raw):
    folder = tmp_path / case
    shutil.copytree(runs / case, folder)
    (folder / raw).unlink()
    run, figures = post(script, folder)
    assert run.returncode != 0
    assert raw in run.stderr and len(run.stderr.splitlines()) == 1
    assert figures == {}


@pytest.mark.parametrize("script, case, raw", POST_RAWS)
def test_post_with_garbled_raw_file_fails(tmp_path, runs, script, case, raw):
    folder = tmp_path / case
    shutil.copytree(runs / case, folder)
    text = (folder / raw).read_text()
    last = text.rstrip().rsplit(None, 1)[1]
    garbled = last.rpartition(",")[0] + ",0.5e-O3" if "," in last else "0.5e-O3"
    (folder / raw).write_text(text.rstrip()[:-len(last)] + garbled + "\n")
    run, figures = post(script, folder)
    assert run.returncode != 0
    assert "is not a number" in run.stderr and len(run.stderr.splitlines()) == 1
    assert figures == {}


@pytest.mark.parametrize("script", ["dc_post.py", "offset_post.py", "thd_post.py", "noise_post.py", "ac_post.py"])
def test_post_without_run_folder_fails(script):
    run, figures = post(script, None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stderr
    assert figures == {}
