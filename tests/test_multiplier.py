import errno
import math
import os
import pathlib
import re
import shutil
import warnings

import pytest

import medrin as m
from medrin.analysis import corners, measure, response, sizing, study
from medrin.cells import configuration, multiplier
from medrin.__main__ import main

from conftest import ROOT


@pytest.fixture(scope="module")
def cell():
    return m.synapse(i_fs=20e-6, supply=3.3)


@pytest.fixture(scope="module")
def text(cell):
    return multiplier.netlist(cell)


def instances(text, model):
    return [line for line in text.splitlines() if line.startswith("X") and f" {model} " in line]


# NETLIST
def test_ports_follow_the_port_table(text):
    assert ".subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN" in text


def subcircuit(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start + 1:lines.index(f".ends {name}", start)]


def test_every_unit_is_its_own_instance(cell, text):
    quad = [line for line in subcircuit(text, "hbt_quad_nx88") if " npn13G2 " in line]
    assert len(quad) == 4 * cell["n_unit"] == 352
    assert len([line for line in subcircuit(text, "hbt_pair_nx8") if " npn13G2 " in line]) == 2 * cell["n_w"]
    assert not [line for line in text.splitlines() if re.search(r"\bm\s*=", line)]


def test_primitives_take_the_synapse_nets(text):
    body = subcircuit(text, "synapse")
    assert "XQUAD C1 WP XP C2 WN XN VSS hbt_quad_nx88" in body
    assert "XWPAIR VB1 VB1 WP VB1 VB1 WN VSS hbt_pair_nx8" in body
    assert "XBIAS IBIAS VB1 REF NB VDD hv_pmos_mirror_r2_6_2_1_f2" in body
    assert "XTAILS NB TP TN VSS hv_nmos_mirror_r5_1_1_f4_w2" in body
    assert "XRREF REF RD VSS rppd_array_r2_w0p5_l46p25" in body
    assert "XRZ ZP VSS ZN VSS VSS rppd_array_r2_2_w0p5_l37p5" in body
    assert "XCC GP ZP GN ZN VSS cmim_array_r2_2_s11p5" in body


def test_every_primitive_is_a_listed_cell(text):
    listed = set(configuration.library_cells(ROOT / "signoff" / "synapse.toml"))
    defined = {line.split()[1] for line in text.splitlines() if line.startswith(".subckt ")}
    assert defined - {"synapse"} <= listed and "synapse" in listed
    assert len(defined) == 8


def test_no_ideal_element_in_the_block(text):
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".", "+"))]
    assert body and all(line.startswith("X") for line in body)


def test_wiring_is_only_in_study_netlists(cell, text):
    assert "CWIRE" not in text
    study_netlist = multiplier.netlist(cell, multiplier.Wiring(collector=2e-15, tail=3e-15, coupling=1e-15,
                                                               base=1e-15))
    capacitors = {line.split()[0]: line.split()[1:] for line in study_netlist.splitlines() if line.startswith("CWIRE")}
    units = 2 * cell["n_unit"]
    assert capacitors["CWIREC1"] == ["C1", "VSS", f"{2e-15 * units:.6g}"]
    assert capacitors["CWIREXP"] == ["XP", "VSS", f"{2e-15 * units:.6g}"]
    assert capacitors["CWIRETAILS"] == ["XP", "XN", f"{1e-15 * units:.6g}"]
    assert capacitors["CWIREWN"] == ["WN", "VSS", f"{1e-15 * units:.6g}"]
    assert len(capacitors) == 7


def test_wiring_with_coupling_past_the_tail_is_refused():
    with pytest.raises(ValueError, match="coupling inside the tail"):
        multiplier.Wiring(tail=1e-15, coupling=1.1e-15)
    with pytest.raises(ValueError, match="not negative"):
        multiplier.Wiring(collector=-1e-18)


def test_other_operating_points_are_refused():
    with pytest.raises(ValueError, match="sized for i_fs"):
        m.synapse(i_fs=10e-6)
    with pytest.raises(ValueError, match="sized for supply"):
        m.synapse(supply=1.2)


# SIZING TABLE
def edited_sizing(tmp_path, old, new):
    text = multiplier.SIZING_FILE.read_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


@pytest.mark.parametrize("old, new, key", [
    (r"^n_unit = \d+$", "n_unit = 0", "n_unit"),
    (r"^n_unit = \d+$", "n_unit = -88", "n_unit"),
    (r"^n_unit = \d+$", "n_unit = 87.5", "n_unit"),
    (r"^n_unit = \d+$", "n_unit = true", "n_unit"),
    (r"^n_w = \d+\n", "", "n_w"),
    (r"^ibias_units = \d+$", "ibias_units = 0", "mirror.ibias_units"),
    (r"^segments = \d+$", "segments = 1.5", "reference.segments"),
    (r"^ng = \d+$", "ng = 0", "cascode.ng"),
    (r"^\[reference\]$", "[other]", "reference"),
    (r"^i_ref = \S+$", "i_ref = 7e-06", "i_ref"),
    (r"^rz_width = \S+\n", "", "booster.rz_width"),
    (r"^kind = \S+$", 'kind = "folded"', "cascode.kind"),
    (r"^supply = \S+$", 'supply = "3.3"', "supply"),
])
def test_bad_sizing_table_names_file_and_key(tmp_path, old, new, key):
    path = edited_sizing(tmp_path, old, new)
    with pytest.raises(ValueError, match=re.escape(f"{path}: ") + ".*" + re.escape(key)):
        m.synapse(sizing=path)


def test_smallest_quad_is_built(tmp_path):
    path = edited_sizing(tmp_path, r"^n_unit = \d+$", "n_unit = 2")
    text = multiplier.netlist(m.synapse(sizing=path))
    assert "XQUAD C1 WP XP C2 WN XN VSS hbt_quad_nx2" in text
    assert len([line for line in subcircuit(text, "hbt_quad_nx2") if line.startswith("XQA")]) == 2


def test_quad_that_no_primitive_draws_is_refused(tmp_path):
    path = edited_sizing(tmp_path, r"^n_unit = \d+$", "n_unit = 1")
    with pytest.raises(ValueError, match="nx=1: the ABBA pattern needs an even nx"):
        multiplier.netlist(m.synapse(sizing=path))


def test_table_with_no_quad_is_refused_as_a_table(cell):
    table = dict(cell.sizing, n_unit=0)
    with pytest.raises(ValueError, match="the sizing table given: n_unit must be a whole number"):
        m.synapse(sizing=table)


def test_command_refuses_a_bad_sizing_file_before_any_folder(tmp_path, capsys, monkeypatch):
    path = edited_sizing(tmp_path, r"^n_unit = \d+$", "n_unit = 0")
    monkeypatch.setattr(multiplier, "SIZING_FILE", path)
    assert main(["build", "synapse", str(tmp_path / "out" / "synapse")]) == 1
    assert f"{path}: n_unit must be a whole number" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, value", [("supply", "3.3"), ("supply", math.nan), ("i_fs", None), ("i_fs", -20e-6)])
def test_operating_point_that_is_no_number_names_the_parameter(name, value):
    with pytest.raises(ValueError, match=f"{name} must be a positive number"):
        m.synapse(**{name: value})


def test_benches_drive_the_sized_currents(cell):
    for bench in ("dc", "offset", "thd", "noise", "ac"):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        value = re.search(r"^\.param i_x=(\d+)u i_w=(\d+)u$", deck, re.M)
        assert value, bench
        assert float(value[1]) * 1e-6 == pytest.approx(cell["i_x"])
        assert float(value[2]) * 1e-6 == pytest.approx(cell["i_w"])


# BUILD
def test_build_writes_the_schematic_and_names_missing_views(cell, tmp_path):
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        gds, spice = m.build(cell, tmp_path / "synapse")
    assert gds is None and spice.read_text() == multiplier.netlist(cell)
    assert sorted(path.name for path in (tmp_path / "synapse").iterdir()) == ["synapse.spice"]
    message = str(caught[0].message)
    assert all(view in message for view in ("GDS", "LEF", "Verilog-A", "xschem symbol"))


def test_command_builds_the_synapse(tmp_path, capsys):
    assert main(["build", "synapse", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert (tmp_path / "synapse.spice").exists() and "not written: GDS" in captured.err


def test_read_only_folder_reports_the_write_error(cell, tmp_path, monkeypatch):
    # A read-only mount refuses the removal of the missing part as well, which must not hide the first error.
    def refuse(path, *arguments, **options):
        raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(path))

    monkeypatch.setattr(pathlib.Path, "write_text", refuse)
    monkeypatch.setattr(pathlib.Path, "unlink", refuse)
    with pytest.raises(m.BuildError, match=re.escape(f"cannot write {tmp_path / 'synapse.spice'}: Read-only")):
        m.build(cell, tmp_path)


def test_command_refuses_an_unknown_cell(tmp_path, capsys):
    assert main(["build", "nokit_cell", str(tmp_path)]) == 1
    assert "nokit_cell" in capsys.readouterr().err


def test_degenerated_core_draws_the_primitives_mismatch(cell, kit_present):
    # With 1 mOhm of degeneration the unit lines must draw each unit's area from the same place in the seed's
    # sequence as the quad and pair subcircuits, or the degeneration table would compare different samples.
    corner = corners.locked()["typ"]
    degenerated = study.variant(cell, r_e=1e-3)
    for seed in (1, 2):
        plain = study.bench_run(multiplier.netlist(cell), "offset", corner, True, seed, False)
        loaded = study.bench_run(multiplier.netlist(degenerated), "offset", corner, True, seed, False)
        assert loaded["offset_pct_fs"] == pytest.approx(plain["offset_pct_fs"], rel=1e-4, abs=1e-5)
    assert "hbt_quad_nx88" not in multiplier.netlist(degenerated)


# REVIEW CASES ON THE SCHEMATIC
def test_half_scale_output_is_five_microamperes(cell, kit_present):
    point = study.operating_point(cell, corners.locked()["typ"], 0.5, 0.5)
    assert point["output_ua"] == pytest.approx(5.0, rel=0.02)


def test_fitted_gain_at_slow_hot_low_agrees_with_the_analysis(cell, text, kit_present):
    figures = study.bench_run(text, "dc", corners.locked()["slow_hot_low"], post=False)
    corner = sizing.CORNERS["slow_hot_low"]
    expected = sizing.gain(cell["i_x"], temperature=corner.temperature, beta=sizing.quad_beta(cell.sizing, corner),
                           i_w=cell["i_w"])
    assert figures["gain_k"] == pytest.approx(expected, rel=0.003)


def swapped_outputs(text):
    return text.replace("XMCP IOUTP", "XMCP IOUTN_SWAP").replace("XMCN IOUTN", "XMCN IOUTP").replace(
        "IOUTN_SWAP", "IOUTP")


def raised_bases(text, lift=0.35):
    # The third shunt diode sits on an ideal source, which lifts VB1 and the quad bases. 0.35 V puts the bases about
    # 0.5 V above the collectors at typ.
    lines = [line.replace(" S2 S2 VSS ", " S2 S2 LIFT ") if line.startswith("XQS3_") else line
             for line in text.splitlines()]
    lines.insert(lines.index(".ends synapse"), f"VLIFT LIFT VSS {lift}")
    return "\n".join(lines) + "\n"


def far_raised_bases(text):
    return raised_bases(text, 0.5)


def assert_post_fails_on_gain(text):
    code, output, error = study.bench_run(text, "dc", corners.locked()["typ"])
    assert code != 0 and "gain k" in error and not output.strip()


@pytest.mark.parametrize("damage", [swapped_outputs, far_raised_bases])
def test_dc_post_fails_on_lost_gain(text, damage, kit_present):
    assert_post_fails_on_gain(damage(text))


# At 60 nA a unit the quad keeps its gain with the bases 0.5 V above the collectors: this design gave k = 0.990,
# so the post passes and the case is a listed miss. Lifting by 0.5 V instead fails at k = 0.78.
@pytest.mark.xfail(reason="k = 0.990 with the quad bases 0.5 V above the collectors, inside the 5 % gate", strict=False)
def test_dc_post_fails_with_bases_half_a_volt_up(text, kit_present):
    assert_post_fails_on_gain(raised_bases(text))


def test_raised_bases_sit_half_a_volt_above_the_collectors(cell, text, kit_present, monkeypatch):
    monkeypatch.setattr(multiplier, "netlist", lambda *arguments, **keywords: raised_bases(text))
    point = study.operating_point(cell, corners.locked()["typ"])
    assert 0.45 <= max(device["vbc"] for device in point["quad"].values()) <= 0.6


# SIGNAL PATH AT TYP
def test_thd_agrees_on_both_records_at_typ(cell, text, kit_present):
    _, figures = study.timed_bench(text, "thd", corners.locked()["typ"])
    assert abs(figures["thd_db"] - figures["thd_second_db"]) <= 1.0

    # The record's trough is the dc point at x = +-0.8 with w = 0.8.
    troughs = [study.operating_point(cell, corners.locked()["typ"], x, 0.8)["quad"] for x in (0.8, -0.8)]
    least = min(device["vce"] for quad in troughs for device in quad.values())
    assert figures["quad_vce_min_v"] == pytest.approx(least, abs=0.005)


def test_noise_matches_the_shot_noise_estimate_at_typ(cell, text, kit_present):
    _, figures = study.timed_bench(text, "noise", corners.locked()["typ"])
    worst, _ = sizing.worst_output_noise(cell["i_x"], cell["i_w"])
    assert figures["noise_na"] == pytest.approx(worst * 1e9, rel=0.05)
    still = sizing.output_noise(cell["i_x"], cell["i_w"], 0, 0)
    assert figures["noise_zero_na"] == pytest.approx(still * 1e9, rel=0.05)


# SMALL-SIGNAL RESPONSE AT TYP
def test_ac_bandwidth_agrees_with_the_study_at_typ(cell, kit_present):
    # The study drives the tails from two current sources in antiphase and reads the -3 dB point with ngspice's meas,
    # on the netlist with the wiring allowance, whose tail pole sets the figure.
    wired = multiplier.netlist(cell, study.WIRING)
    _, figures = study.timed_bench(wired, "ac", corners.locked()["typ"])
    expected, _ = study.bandwidth(cell, corners.locked()["typ"])
    assert figures["bandwidth_mhz"] == pytest.approx(expected, rel=0.01)


def test_ac_feedthrough_of_a_tail_imbalance_matches_the_hand_figure(text, kit_present):
    # XP's sink runs 1 % of I_X high. At x = 0 the w drive then meets 0.01 I_X of tail difference, and at x = 1 it
    # meets 2.01 I_X, so the feedthrough is 0.01 / 2.01.
    def imbalance(deck):
        return deck.replace("BXP XP 0 I = {i_x}*(1 + v(x))", "BXP XP 0 I = {i_x}*(1.01 + v(x))")

    _, figures = study.timed_bench(text, "ac", corners.locked()["typ"], edit=imbalance)
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(0.01 / 2.01), abs=0.1)


def test_ac_supply_path_of_a_resistor_matches_the_hand_figure(text, kit_present):
    # 100 kOhm from VDD to the load that follows VDD/2 adds 0.5 / 100 kOhm = 5 uA/V of output, against
    # 20 uA / 3.3 V of full scale a volt.
    def leak(deck):
        return deck.replace("IBIAS IBIAS 0 10u", "IBIAS IBIAS 0 10u\nRLEAK VDD IOUTN 100k")

    _, figures = study.timed_bench(text, "ac", corners.locked()["typ"], edit=leak)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10((20e-6 / 3.3) / 5e-6), abs=0.1)


def test_ac_supply_rejection_is_lower_away_from_the_balance_point(text, kit_present):
    # At x = 0 the supply ripple cancels in IOUTN - IOUTP, so the bench's point at x = w = 0.8 must read lower.
    def balanced(deck):
        return deck.replace("* SUPPLY TO OUTPUT, X AND W AT 80 % FS\n", "alter vx dc = 0\n")

    corner = corners.locked()["typ"]
    _, figures = study.timed_bench(text, "ac", corner)
    folder = study.bench_folder(text, "ac", corner, edit=balanced)
    try:
        study.ngspice(folder, "ac_balanced")
        _, vectors = measure.read_raw(folder / "ac_supply.raw")
        _, point = measure.read_raw(folder / "ac_op_supply.raw")
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    assert measure.vector(point, "v(x)")[0] == 0
    path = measure.output_current(vectors) / measure.vector(vectors, "v(vdd)")
    balanced_db = response.rejection_db(20e-6 / corner["vdd"], measure.vector(vectors, "frequency"), path, 1e6)
    assert balanced_db > figures["psrr_db"] + 6


# Seed 39 of the typ mismatch draw gave -32.2 dB when x drove the pair, with 7 of 40 seeds past the row.
def test_thd_with_mismatch_seed_39_meets_the_row(text, kit_present):
    code, output, error = study.bench_run(text, "thd", corners.locked()["typ"], True, 39)
    assert code == 0, error
    figures = study.printed(output)
    assert figures["thd_db"] <= -40
    assert figures["second_harmonic_db"] <= -60
