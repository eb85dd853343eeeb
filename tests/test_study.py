import numpy as np
import pytest

import medrin as m
from medrin.analysis import corners, sizing, study
from medrin.cells import multiplier

from conftest import ROOT


@pytest.fixture(scope="module")
def cell():
    return m.synapse()


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# CORNERS
def test_corners_come_from_the_locked_limits():
    table = corners.locked()
    assert len(table) == 9 and table["slow_hot_low"]["vdd"] == 2.97 and table["slow_hot_low"]["temp"] == 85


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'x'\n", "kind = 'analog'\n"])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.CornerError):
        corners.locked(path)


def test_header_picks_the_corner_sections(kit_present):
    text = study.header(corners.locked()["fast_cold_low"], mismatch=True, seed=7)
    assert "mos_ff_mismatch" in text and "hbt_bcs_mismatch" in text and ".temp -20" in text
    assert ".param vdd=2.97" in text and ".option seed=7" in text


# WORST MARGIN
@pytest.mark.parametrize("margins", [{"MCP": 0.135, "MTP": 0.306}, {"MTP": 0.306, "MCP": 0.135}])
def test_worst_margin_in_both_orders(margins):
    assert study.worst_margin(margins) == ("MCP", 0.135)


def test_no_margins_fail():
    with pytest.raises(study.StudyError):
        study.worst_margin({})


# FAILED RUNS
def test_ngspice_error_fails(kit_present):
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.run("* broken\nX1 a 0 nokit_device\n.end\n", "broken")


@pytest.mark.parametrize("printed, figures", [("gain = 2.5", {"gain": 2.5}), ("gain = unknown", {})])
def test_printed_figures_are_read_or_left_out(monkeypatch, printed, figures):
    monkeypatch.setattr(study, "ngspice", lambda folder, name: (0, f"Circuit: fake\n{printed}\n"))
    assert study.run("* fake\n.end\n", "fake") == figures


@pytest.mark.parametrize("printed", ["gain = nan", "gain = inf", "gain = -inf"])
def test_figure_that_is_not_finite_fails(monkeypatch, printed):
    monkeypatch.setattr(study, "ngspice", lambda folder, name: (0, f"{printed}\n"))
    with pytest.raises(study.StudyError, match="not a finite figure"):
        study.run("* fake\n.end\n", "fake")


def test_thd_step_keeps_the_record_and_grid():
    deck = (ROOT / "benches" / "thd.sp").read_text()
    edited = study.thd_step(deck, 512)
    assert "\ntran 78.125n 50u 10u 19.53125n\n" in edited
    assert edited.replace("19.53125n", "78.125n") == deck


@pytest.mark.parametrize("deck", ["* no analysis\n.end\n", "tran 1n 1u 0 1n\ntran 1n 1u 0 1n\n"])
def test_thd_step_needs_one_tran_line(deck):
    with pytest.raises(study.StudyError, match="tran lines, not one"):
        study.thd_step(deck, 128)


def test_resistor_noise_reads_its_thermal_figure(kit_present):
    reading, thermal = study.resistor_noise()
    assert thermal == pytest.approx(0.9104e-9, rel=1e-4)
    assert reading == pytest.approx(thermal, rel=0.01)


def test_timed_bench_with_failing_post_fails(kit_present):
    # A netlist with no synapse leaves the thd bench's instance unresolved, so ngspice stops and writes no raw file.
    with pytest.raises(study.StudyError, match="thd_typ"):
        study.timed_bench(".subckt other a b\nR1 a b 1k\n.ends other\n", "thd", corners.locked()["typ"])


def test_timed_bench_shows_the_ngspice_error_line(cell, kit_present):
    text = multiplier.netlist(cell).replace(" sg13_hv_pmos w=", " sg13_nokit_pmos w=", 1)
    with pytest.raises(study.StudyError, match="thd_typ: ngspice exited with 1: Error: unknown subckt: .*nokit"):
        study.timed_bench(text, "thd", corners.locked()["typ"])


# A cut netlist at typ, as ngspice 45 reports it, with the last line saying less than the first error line.
CUT_OUTPUT = """
Note: No compatibility mode selected!

Error: Mismatch of .subckt ... .ends statements!
    in file run.sp
    This will cause subsequent errors.

Check line .subckt synapse vdd vss xp xn wp wn ibias ioutp ioutn

ERROR: fatal error in ngspice, exit(1)
"""


@pytest.mark.parametrize("output, line", [
    (CUT_OUTPUT, "Error: Mismatch of .subckt ... .ends statements!"),
    ("Warning: cannot load psp103.osdi\nError: osdi library psp103.osdi not found\n",
     "Error: osdi library psp103.osdi not found"),
    ("Circuit: rc\nDoing analysis at TEMP = 27\n", "Doing analysis at TEMP = 27"),
    ("", "no output")])
def test_failure_line_is_the_first_error_line(output, line):
    assert study.failure_line(output) == line


def test_gain_netlist_that_is_not_utf8_names_its_file(tmp_path):
    netlist = tmp_path / "synapse.spice"
    netlist.write_bytes(".subckt synapse VDD VSS\n* Größe\n.ends synapse\n".encode("latin-1"))
    with pytest.raises(study.StudyError, match=f"the built netlist {netlist} is not UTF-8 text"):
        study.gain_check(netlist)


def test_missing_bandwidth_fails(cell, monkeypatch, kit_present):
    monkeypatch.setattr(study, "run", lambda deck, name: {"peaking_db": 0.1})
    with pytest.raises(study.StudyError, match="no -3 dB point"):
        study.bandwidth(cell, corners.locked()["typ"])


def test_missing_operating_point_figure_fails(cell, monkeypatch, kit_present):
    monkeypatch.setattr(study, "run", lambda deck, name: {"v_vb1": 2.0})
    with pytest.raises(study.StudyError, match="no figure for"):
        study.operating_point(cell, corners.locked()["typ"])


# SECOND METHODS
def test_bandwidth_agrees_with_the_analysis(cell, kit_present):
    corner = corners.locked()["slow_hot_low"]
    simulated, peaking = study.bandwidth(cell, corner)
    analytic, analytic_peaking = sizing.bandwidth(cell.sizing, sizing.CORNERS["slow_hot_low"])
    assert simulated == pytest.approx(analytic / 1e6, rel=0.2)
    assert peaking < 1.0 and analytic_peaking < 1.0


def test_operating_point_agrees_with_the_analysis(cell, kit_present):
    simulated = study.operating_point(cell, corners.locked()["slow_cold_low"])
    analytic = sizing.operating_point(cell.sizing, sizing.CORNERS["slow_cold_low"])
    for node in ("VB1", "XP", "WP", "C1", "REF"):
        assert simulated["voltage"][node] == pytest.approx(analytic[node], abs=0.02)
    assert all(margin > 0 for margin in simulated["margins"].values())


# INPUT SINKS
def sink_grid(margins, points=5):
    """Raw-file vectors with flat pin voltages, each sink's vdss set to give the margin asked for."""
    grid = {}
    for pin, margin in margins.items():
        grid[f"v({pin.lower()})"] = np.full(points, 1.0)
        grid[f"v({study.saturation_voltage(pin)})"] = np.full(points, 1.0 - margin)
    return grid


@pytest.mark.parametrize("order", [("XP", "XN", "WP", "WN"), ("WN", "WP", "XN", "XP")])
def test_least_sink_margin_in_both_orders(order):
    wanted = {"XP": 0.31, "XN": 0.29, "WP": 0.12, "WN": 0.15}
    margins = study.sink_margins(sink_grid({pin: wanted[pin] for pin in order}))
    assert margins == pytest.approx(wanted)
    assert study.worst_margin(margins) == ("WP", pytest.approx(0.12))


def test_sink_margin_takes_the_worst_sweep_point():
    grid = sink_grid({"XP": 0.3, "XN": 0.3, "WP": 0.2, "WN": 0.2})
    grid["v(wn)"][3] = 0.9
    assert study.sink_margins(grid)["WN"] == pytest.approx(0.1)


def test_missing_sink_saturation_voltage_fails():
    grid = sink_grid({"XP": 0.3, "XN": 0.3, "WP": 0.2, "WN": 0.2})
    del grid["v(@n.xsinkwn.nsg13_hv_nmos[vdss])"]
    with pytest.raises(study.StudyError, match="no vector"):
        study.sink_margins(grid)


def test_sink_deck_keeps_the_grid_options_and_nodeset():
    bench = (ROOT / "benches" / "dc.sp").read_text()
    deck = study.sink_deck(bench)
    assert not [line for line in deck.splitlines() if line.startswith("B") and " 0 I = " in line]
    assert "XSINKWP WP GWP 0 0 sg13_hv_nmos w=1.1u l=4u" in deck
    assert "XDIODEXN GXN GXN 0 0 sg13_hv_nmos w=3.5u l=4u" in deck
    for line in bench.splitlines():
        if line.startswith((".option", ".nodeset", "+", "dc ", ".param", "write ")):
            assert line in deck.splitlines()


def test_bench_without_its_four_sinks_fails():
    bench = (ROOT / "benches" / "dc.sp").read_text()
    with pytest.raises(study.StudyError, match="not one each"):
        study.sink_deck("\n".join(line for line in bench.splitlines() if not line.startswith("BWN")))


def test_narrowest_sinks_stop_at_the_edge():
    # W edge 1.0 V and X edge 0.6 V, each with 50 mV kept
    saturations = {0.9: [{"W": 0.9501, "X": 0.5}, {"W": 0.90, "X": 0.5}],
                   1.0: [{"W": 0.9499, "X": 0.5501}, {"W": 0.95, "X": 0.54}],
                   1.1: [{"W": 0.93, "X": 0.5499}, {"W": 0.94, "X": 0.549}]}
    assert study.narrowest_sinks(saturations, grid=(0.9, 1.0, 1.1)) == {"W": 1.0, "X": 0.9}
    reordered = {width: points[::-1] for width, points in saturations.items()}
    assert study.narrowest_sinks(reordered, grid=(0.9, 1.0, 1.1)) == {"W": 1.0, "X": 0.9}


def test_narrowest_sinks_without_a_fit_fail():
    with pytest.raises(study.StudyError, match="no W sink width"):
        study.narrowest_sinks({1.0: [{"W": 0.96, "X": 0.1}]}, grid=(1.0,))
    with pytest.raises(study.StudyError, match="no X sink width"):
        study.narrowest_sinks({1.0: [{"W": 0.5, "X": 0.5501}]}, grid=(1.0,))
    with pytest.raises(study.StudyError, match="no W sink width"):
        study.narrowest_sinks({}, grid=(1.0,))


def test_sinks_saturate_below_the_compliance_edges(cell, kit_present):
    saturation = study.edge_saturation(cell, corners.locked()["slow_hot_low"])
    assert saturation["W"] + 0.05 <= study.W_COMPLIANCE
    assert saturation["X"] + 0.05 <= study.X_COMPLIANCE


def test_missing_dc_bench_fails(cell, monkeypatch, kit_present):
    monkeypatch.setattr(study, "BENCHES", ROOT / "tests" / "no_such_folder")
    with pytest.raises(study.StudyError, match="cannot read the dc bench"):
        study.sink_case(cell, corners.locked()["typ"])


def test_sink_run_without_a_sweep_fails(cell, monkeypatch, kit_present):
    monkeypatch.setattr(study, "sink_deck", lambda text: "* no analysis\n.end\n")
    with pytest.raises(study.StudyError):
        study.sink_case(cell, corners.locked()["typ"])


def test_hv_nmos_sinks_hold_the_gain(cell, kit_present):
    result = study.sink_case(cell, corners.locked()["slow_hot_low"])
    assert result["gain_k"] == pytest.approx(1.0, rel=0.05)
    assert result["pin_margin_v"] > 0


# THD OVER MISMATCH
@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_mismatch_table_ranks_and_counts_past_the_limit(cell, monkeypatch, order):
    runs = [{"thd_db": -39.9, "second_harmonic_db": -40.0, "mean_ua": -0.2},
            {"thd_db": -40.1, "second_harmonic_db": -61.0, "mean_ua": 0.02},
            {"thd_db": -50.0, "second_harmonic_db": -60.0, "mean_ua": 0.03}]
    figures = [runs[index] for index in order]
    monkeypatch.setattr(study, "parallel", lambda jobs, workers: figures)
    table = study.thd_mismatch_table(cell, 1, seeds=[5, 6, 7], names=("typ",))
    seed = {run["thd_db"]: seed for run, seed in zip(figures, [5, 6, 7])}
    lines = table.splitlines()
    assert lines[2] == f"| typ | -39.90 | {seed[-39.9]} | -40.10 | -40.00 | 1 of 3 |"
    assert lines[6] == f"| typ | {seed[-39.9]} | -39.90 | -40.00 | -0.2000 |"
    assert lines[-1] == f"| typ | {seed[-50.0]} | -50.00 | -60.00 | 0.0300 |"


def test_mismatch_table_keeps_corners_apart(cell, monkeypatch):
    quiet = {"thd_db": -80.0, "second_harmonic_db": -90.0, "mean_ua": 0.01}
    loud = {"thd_db": -39.0, "second_harmonic_db": -41.0, "mean_ua": 0.3}
    monkeypatch.setattr(study, "parallel", lambda jobs, workers: [quiet, quiet, loud, quiet])
    lines = study.thd_mismatch_table(cell, 1, seeds=[1, 2], names=("typ", "slow_hot_low")).splitlines()
    assert lines[2] == "| typ | -80.00 | 1 | -80.00 | -90.00 | 0 of 2 |"
    assert lines[3] == "| slow_hot_low | -39.00 | 1 | -59.50 | -41.00 | 1 of 2 |"


def test_matched_switches_off_only_the_named_subcircuits():
    text = (".subckt hbt_pair_nx2 a b\nXQA1 a a b 0 npn13G2 Nx=1\n.ends hbt_pair_nx2\n"
            ".subckt hbt_quad_nx2 a b\nXQA1 a b 0 0 npn13G2 Nx=1\n.ends hbt_quad_nx2\n"
            ".subckt s a b\nXQS1 a a b 0 npn13G2 Nx=1\nXMCP a b 0 0 sg13_hv_nmos w=1u\n.ends s\n")
    lines = study.matched(text, ("hbt_quad",)).splitlines()
    assert [n for n, line in enumerate(lines) if line.endswith(" mm_ok=0")] == [4]
    lines = study.matched(text, ("hbt_pair",)).splitlines()
    assert [n for n, line in enumerate(lines) if line.endswith(" mm_ok=0")] == [1]
    assert study.matched(text, ()) == text
    with pytest.raises(study.StudyError, match="no npn13G2 unit in a subcircuit of hv_nmos_mirror"):
        study.matched(text, ("hv_nmos_mirror",))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_mismatch_parts_table_takes_each_part_worst(cell, monkeypatch, order):
    pairs = [[{"thd_db": -39.0, "mean_ua": 0.3}, {"thd_db": -45.0, "mean_ua": -0.1}][index] for index in order]
    monkeypatch.setattr(study, "parallel", lambda jobs, workers: pairs * len(study.MISMATCH_PARTS))
    rows = study.mismatch_parts_table(cell, 1, seeds=[1, 2]).splitlines()[2:]
    assert rows[0] == "| every device | 0.2828 | -39.00 | 1 of 2 |"
    assert len(rows) == 3


def test_failing_mismatch_run_fails(monkeypatch):
    monkeypatch.setattr(study, "bench_run", lambda *arguments: (1, "", "thd_post.py: no raw file"))
    with pytest.raises(study.StudyError, match="seed 4: the post script failed"):
        study.mismatch_thd("", corners.locked()["typ"], 4)


# COMMAND LINE
def test_command_prints_the_named_table(monkeypatch, capsys):
    monkeypatch.setitem(study.TABLES, "thd", lambda cell, workers: f"table on {workers} workers")
    assert study.main(["thd", "--workers", "3"]) == 0
    assert capsys.readouterr().out == "table on 3 workers\n"


def test_command_with_failing_table_exits_one(monkeypatch, capsys):
    def failing(cell, workers):
        raise study.StudyError("noise_typ: the post script failed")
    monkeypatch.setitem(study.TABLES, "noise", failing)
    assert study.main(["noise"]) == 1
    assert "the post script failed" in capsys.readouterr().err


def test_command_with_unknown_table_fails():
    with pytest.raises(SystemExit):
        study.main(["nokit"])
