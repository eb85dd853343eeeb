import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from medrin.analysis import check, corners, gilbert, study
from medrin.__main__ import main


@pytest.fixture
def locked():
    return corners.locked()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synapse")
    assert main(["build", "synapse", str(folder)]) == 0
    return folder


def comparison(agree=True, k=1.0):
    return gilbert.Comparison(0.02, 0.021, 0.05, k, agree, None)


# CORNERS
def test_groups_stand_for_their_four_corners(locked):
    names = check.corner_names("typ,fast,slow", locked)
    assert names[0] == "typ" and len(names) == 9 and set(names) == set(locked)
    assert check.corner_names("fast", locked) == [name for name in locked if name.startswith("fast_")]


def test_a_corner_named_twice_runs_once(locked):
    assert check.corner_names("slow_hot_low,slow", locked).count("slow_hot_low") == 1


def test_unknown_corner_fails_with_the_known_names(built, capsys):
    assert main(["check", str(built), "--corners", "typ,nokit_corner", "--mc", "2"]) == 1
    error = capsys.readouterr().err
    assert "unknown corner 'nokit_corner'" in error and "slow_hot_low" in error and "fast" in error


# ARGUMENTS
def test_folder_without_a_synapse_fails(tmp_path, capsys):
    assert main(["check", str(tmp_path), "--corners", "typ"]) == 1
    error = capsys.readouterr().err
    assert "holds no built synapse" in error and "medrin build synapse" in error


def test_seed_that_is_not_a_number_fails(built, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["check", str(built), "--seed", "eleven"])
    assert stop.value.code != 0
    assert "--seed: invalid int value: 'eleven'" in capsys.readouterr().err


def test_missing_signoff_folder_is_refused(built, tmp_path, capsys):
    missing = tmp_path / "nokit_signoff"
    assert main(["check", str(built), "--mc", "2", "--signoff", str(missing)]) == 1
    error = capsys.readouterr().err
    assert f"medrin: the signoff folder {missing} given by --signoff does not exist" in error
    assert "[1/" not in error


def test_a_single_sample_is_refused(built, capsys):
    assert main(["check", str(built), "--mc", "1"]) == 1
    assert "at least 2 mismatch samples" in capsys.readouterr().err


# TYPICAL GATE
@pytest.mark.parametrize("agree, k, count", [(True, 1.0, 0), (False, 1.0, 1), (True, -1.0, 1), (False, 0.9, 2)])
def test_typical_gate_names_each_fault(agree, k, count):
    assert len(gilbert.faults(comparison(agree, k))) == count


# MISSING FIGURES
def test_thd_without_its_second_record_fails(tmp_path, locked, monkeypatch):
    monkeypatch.setattr(check, "ngspice_run", lambda *arguments: tmp_path)
    monkeypatch.setattr(study, "post_script", lambda bench, folder: (0, "thd_db = -90.1\n", ""))
    with pytest.raises(check.CheckError, match="printed no thd_second_db"):
        check.second_record_thd("", locked["typ"])


def test_offset_without_its_raw_file_fails(tmp_path, locked, monkeypatch):
    monkeypatch.setattr(check, "ngspice_run", lambda *arguments: tmp_path)
    with pytest.raises(check.CheckError, match="offset at typ: cannot read the raw file"):
        check.run_job("", locked["typ"], check.Job("offset", "typ", 11))


# FAILED RUNS
def test_failed_run_shows_the_ngspice_error_line(built, tmp_path, capsys, kit_present):
    text = (built / "synapse.spice").read_text().replace(" sg13_hv_pmos w=", " sg13_nokit_pmos w=", 1)
    (tmp_path / "synapse.spice").write_text(text)
    assert main(["check", str(tmp_path), "--mc", "2", "--workers", "2", "--signoff", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "4 of 4 runs failed" in error
    assert "offset at typ: ngspice exited with 1: Error: unknown subckt: " in error and "sg13_nokit_pmos" in error
    assert "no simulations run" not in error


def test_netlist_that_is_not_utf8_names_its_file(tmp_path, capsys):
    netlist = tmp_path / "synapse.spice"
    netlist.write_bytes(".subckt synapse VDD VSS\n* Größe\n.ends synapse\n".encode("latin-1"))
    assert main(["check", str(tmp_path), "--mc", "2", "--signoff", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"medrin: the built netlist {netlist} is not UTF-8 text: invalid start byte at byte 28" in error


# SIGNOFF FIGURES
def write_report(folder, name="synapse", values="row,where,value,unit,netlist\n"):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"name": name}))
    (folder / "spec" / "values.csv").write_text(values)


def test_no_report_shows_no_signoff_figures(tmp_path):
    assert check.signoff_figures(tmp_path) is None


def test_report_of_another_design_fails(tmp_path):
    write_report(tmp_path, name="nokit_block")
    with pytest.raises(check.CheckError, match="not of the synapse"):
        check.signoff_figures(tmp_path)


def test_signoff_offset_bounds_read_by_corner(tmp_path):
    write_report(tmp_path, values='row,where,value,unit,netlist\nthd,typ,-92.6,dB,schematic\n'
                                  'offset,"typ, 3sigma of 40 samples",1.7,% FS,schematic\n'
                                  'offset,"typ, 3sigma of 40 samples",-1.8,% FS,schematic\n')
    figures = check.signoff_figures(tmp_path)
    assert figures[("thd", "typ")] == [-92.6] and sorted(figures[("offset", "typ")]) == [-1.8, 1.7]


def test_garbled_signoff_value_fails(tmp_path):
    write_report(tmp_path, values="row,where,value,unit,netlist\nthd,typ,-9O.1,dB,schematic\n")
    with pytest.raises(check.CheckError, match="cannot read signoff's figures"):
        check.signoff_figures(tmp_path)


# ONE CORNER
def test_check_at_typ_prints_its_table(built, tmp_path, capsys, kit_present):
    assert main(["check", str(built), "--corners", "typ", "--mc", "2", "--seed", "11", "--workers", "4",
                 "--signoff", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    row = next(line for line in captured.out.splitlines() if line.startswith("| typ |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[1]) < 0.05 and float(cells[2]) < 0.05 and float(cells[5]) < -80
    assert "Offset over seeds 11 to 12" in captured.out and "No signoff report" in captured.out
    assert "[4/4]" in captured.err


# STOPPING
# The fake ngspice notes its own pid and its worker's, then sleeps far past any bound of these tests.
FAKE_NGSPICE = """#!/bin/sh
echo "$$ $PPID" > "$MEDRIN_FAKE_RUNS/$$.part" && mv "$MEDRIN_FAKE_RUNS/$$.part" "$MEDRIN_FAKE_RUNS/$$"
exec sleep 600
"""
BOUND = 10


def running(pid):
    """True while a process lives and is not yet a zombie."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] not in ("Z", "X")


def fake_runs(folder):
    return [int(pid) for name in os.listdir(folder) if name.isdigit()
            for pid in (folder / name).read_text().split()]


@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_stopped_check_ends_its_workers_and_run_folders(built, tmp_path, number, code):
    tools, runs, scratch, signoff = (tmp_path / name for name in ("tools", "runs", "scratch", "signoff"))
    for folder in (tools, runs, scratch, signoff):
        folder.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", TMPDIR=str(scratch),
                       MEDRIN_FAKE_RUNS=str(runs))
    command = [sys.executable, "-m", "medrin", "check", str(built), "--mc", "2", "--workers", "2",
               "--signoff", str(signoff)]
    process = subprocess.Popen(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        # Python and the kit tables load first, so the two runs get a longer bound than the stop.
        deadline = time.monotonic() + 6 * BOUND
        while len(os.listdir(runs)) < 2 or any(name.endswith(".part") for name in os.listdir(runs)):
            assert process.poll() is None, process.communicate()
            assert time.monotonic() < deadline, "the check started no two ngspice runs"
            time.sleep(0.05)
        assert list(scratch.iterdir())

        # SIGINT goes to the check's process group, as Ctrl-C on a terminal sends it, and SIGTERM to the check.
        if number == signal.SIGINT:
            os.killpg(process.pid, number)
        else:
            process.send_signal(number)
        start = time.monotonic()
        output, error = process.communicate(timeout=BOUND)
        seconds = time.monotonic() - start
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in fake_runs(runs):
            if running(pid):
                os.kill(pid, signal.SIGKILL)

    assert process.returncode == code and seconds < BOUND
    assert error.splitlines() == [f"medrin: check stopped by {signal.Signals(number).name}; its workers are ended "
                                  "and their run folders removed"]
    assert output == ""
    deadline = time.monotonic() + BOUND
    while (left := [pid for pid in fake_runs(runs) if running(pid)]) and time.monotonic() < deadline:
        time.sleep(0.05)
    assert len(fake_runs(runs)) == 4 and left == []
    assert list(scratch.iterdir()) == []
