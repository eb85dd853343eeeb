import concurrent.futures
import contextlib
import csv
import json
import multiprocessing
import os
import shutil
import signal
import sys
import tempfile
import threading
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import kit
from ..cells.netlist import netlist_text
from . import corners, gilbert, measure, study

GROUPS = {"fast": "fast_", "slow": "slow_"}
SIGNOFF = Path("build/signoff/synapse")


class CheckError(RuntimeError):
    pass


class Job(NamedTuple):
    kind: str
    corner: str
    seed: int


# CORNERS
def corner_names(text, table):
    """The locked corners that a comma-separated list names, with fast and slow standing for their four each."""
    names = []
    for word in (part.strip() for part in text.split(",")):
        if word in table:
            chosen = [word]
        elif word in GROUPS:
            chosen = [name for name in table if name.startswith(GROUPS[word])]
        else:
            known = ", ".join([*table, *GROUPS])
            raise CheckError(f"unknown corner {word!r}; the locked corners and groups are {known}")
        names += [name for name in chosen if name not in names]
    if not names:
        raise CheckError("no corner named")
    return names


# RUNS
def ngspice_run(netlist_text, bench, corner, mismatch=False, seed=1):
    """A bench's run folder after ngspice, or CheckError when ngspice fails there."""
    folder = study.bench_folder(netlist_text, bench, corner, mismatch, seed)
    code, output = study.ngspice(folder, f"{bench}_{corner['name']}")
    if code:
        shutil.rmtree(folder, ignore_errors=True)
        raise CheckError(f"{bench} at {corner['name']}: ngspice exited with {code}: {study.failure_line(output)}")
    return folder


def tanh_check(netlist_text, corner):
    folder = ngspice_run(netlist_text, "dc", corner)
    try:
        _, grid = measure.read_raw(folder / "dc_grid.raw")
        return gilbert.compare(measure.vector(grid, measure.INPUT_X), measure.vector(grid, measure.INPUT_W),
                               measure.output_current(grid))
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def second_record_thd(netlist_text, corner):
    folder = ngspice_run(netlist_text, "thd", corner)
    try:
        code, output, error = study.post_script("thd", folder)
        if code:
            raise CheckError(f"thd at {corner['name']}: the post script failed: {error.strip()}")
        figures = study.printed(output)
        if "thd_second_db" not in figures:
            raise CheckError(f"thd at {corner['name']}: the post script printed no thd_second_db")
        return figures["thd_second_db"]
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def offset_sample(netlist_text, corner, seed):
    folder = ngspice_run(netlist_text, "offset", corner, True, seed)
    try:
        _, point = measure.read_raw(folder / "offset.raw")
        return measure.offset_pct_fs(point, measure.I_FS)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_job(netlist_text, corner, job):
    try:
        if job.kind == "tanh":
            return tanh_check(netlist_text, corner)
        if job.kind == "thd":
            return second_record_thd(netlist_text, corner)
        return offset_sample(netlist_text, corner, job.seed)
    except (measure.MeasureError, study.StudyError, kit.KitError) as error:
        raise CheckError(f"{job.kind} at {job.corner}: {error}") from None


# STOPPING
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)

# The pool is polled rather than waited on, so that a stop signal is acted on within this many seconds.
POLL_SECONDS = 0.2


class Stopped(Exception):
    def __init__(self, number):
        self.number = number
        super().__init__(f"check stopped by {signal.Signals(number).name}; its workers are ended and their run "
                         "folders removed")


@contextlib.contextmanager
def stop_signals():
    """The stop signals caught while the block runs, in the order they came."""
    caught = []
    if threading.current_thread() is not threading.main_thread():
        yield caught
        return
    def note(number, frame):
        caught.append(number)

    previous = {number: signal.signal(number, note) for number in STOP_SIGNALS}
    try:
        yield caught
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def start_worker(scratch):
    """Give a worker a process group of its own and put its run folders in the check's scratch folder.

    A Ctrl-C on the terminal then reaches only the check, and killing the group also kills the ngspice run
    and post script that the worker waits on.
    """
    os.setpgid(0, 0)
    for number in STOP_SIGNALS:
        signal.signal(number, signal.SIG_DFL)
    os.environ["TMPDIR"] = scratch
    tempfile.tempdir = scratch


def end_workers(pool, others):
    """Kill the process group of every child that the pool started, then let the pool reap them."""
    for process in set(multiprocessing.active_children()) - others:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            # A worker that has not yet made its own group has started no run either.
            process.kill()
    pool.shutdown(wait=True, cancel_futures=True)


# JOBS
def run_all(netlist_text, table, names, samples, seed, workers, progress=None):
    """Every job's result by job, with a progress line on the terminal as each ends. SIGINT and SIGTERM end the
    workers, remove the run folders and raise Stopped."""
    jobs = [Job(kind, name, 0) for name in names for kind in ("tanh", "thd")]
    jobs += [Job("offset", name, seed + index) for name in names for index in range(samples)]
    progress = progress or sys.stderr
    results, failures = {}, []
    with stop_signals() as caught, tempfile.TemporaryDirectory(prefix="medrin_check_",
                                                                ignore_cleanup_errors=True) as scratch:
        others = set(multiprocessing.active_children())
        pool = concurrent.futures.ProcessPoolExecutor(workers, initializer=start_worker, initargs=(scratch,))
        try:
            futures = {pool.submit(run_job, netlist_text, table[job.corner], job): job for job in jobs}
            pending = set(futures)
            while pending and not caught:
                finished, pending = concurrent.futures.wait(pending, POLL_SECONDS,
                                                            concurrent.futures.FIRST_COMPLETED)
                for future in finished:
                    job = futures[future]
                    try:
                        results[job] = future.result()
                        state = "done"
                    except CheckError as error:
                        failures.append(str(error))
                        state = "failed"
                    sample = f" seed {job.seed}" if job.kind == "offset" else ""
                    print(f"[{len(results) + len(failures)}/{len(jobs)}] {job.kind} {job.corner}{sample} {state}",
                          file=progress, flush=True)
        except BaseException:
            end_workers(pool, others)
            raise
        if caught:
            end_workers(pool, others)
            raise Stopped(caught[0])
        pool.shutdown()
    if failures:
        raise CheckError(f"{len(failures)} of {len(jobs)} runs failed:\n  " + "\n  ".join(sorted(failures)))
    return results


# SIGNOFF FIGURES
def signoff_figures(folder):
    """Signoff's nonlinearity, THD and offset bounds by corner, or None when no report stands in the folder."""
    report = folder / "report.json"
    if not report.exists():
        return None
    try:
        name = json.loads(report.read_text()).get("name")
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {report}: {error}") from None
    if name != "synapse":
        raise CheckError(f"{report} is the report of {name!r}, not of the synapse")
    values = folder / "spec" / "values.csv"
    figures = {}
    try:
        with open(values, newline="") as stream:
            for row in csv.DictReader(stream):
                where = row["where"].split(",")[0].strip()
                figures.setdefault((row["row"], where), []).append(float(row["value"]))
    except (OSError, KeyError, TypeError, ValueError, csv.Error) as error:
        raise CheckError(f"cannot read signoff's figures from {values}: {error}") from None
    return figures


# TABLE
def cell(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def table(names, results, samples, seed, theirs):
    header = ["Corner", "Nonlinearity, % FS", "Tanh model, % FS", "Allowed, % FS", "Model k",
              "THD second record, dB", "Offset mean, % FS", "Offset sigma, % FS", "Mean +- 3 sigma, % FS"]
    if theirs is not None:
        header += ["Signoff nonlinearity, % FS", "Signoff THD, dB", "Signoff offset +- 3 sigma, % FS"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name in names:
        comparison = results[Job("tanh", name, 0)]
        offsets = np.array([results[Job("offset", name, seed + index)] for index in range(samples)])
        mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))
        row = [name, cell(comparison.data_pct_fs, 4), cell(comparison.model_pct_fs, 4),
               cell(comparison.allowed_pct_fs, 4), cell(comparison.k, 4), cell(results[Job("thd", name, 0)], 2),
               cell(mean, 3), cell(sigma, 3), f"{mean - 3 * sigma:.3f} to {mean + 3 * sigma:.3f}"]
        if theirs is not None:
            linearity = theirs.get(("nonlinearity", name), [None])[0]
            distortion = theirs.get(("thd", name), [None])[0]
            bounds = sorted(theirs.get(("offset", name), []))
            row += [cell(linearity, 4), cell(distortion, 2),
                    f"{bounds[0]:.3f} to {bounds[-1]:.3f}" if len(bounds) == 2 else "-"]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


# COMMAND
def check(folder, corners_text, samples, seed, workers, signoff=None, output=None, progress=None):
    """Run the project's own checks on a built synapse; 0 when every run gave its figures and the tanh model agrees
    at typ. A signoff folder that is given must exist, while the default one may be missing."""
    output, progress = output or sys.stdout, progress or sys.stderr
    netlist = Path(folder) / "synapse.spice"
    if not netlist.is_file():
        raise CheckError(f"{folder} holds no built synapse ({netlist} is missing); build it with "
                         f"medrin build synapse {folder}")
    if samples < 2:
        raise CheckError(f"the offset needs at least 2 mismatch samples for its sigma, not {samples}")
    if workers < 1:
        raise CheckError(f"workers must be at least 1, not {workers}")
    locked = corners.locked()
    names = corner_names(corners_text, locked)
    if signoff is not None and not Path(signoff).is_dir():
        raise CheckError(f"the signoff folder {signoff} given by --signoff does not exist or is not a folder")
    signoff = Path(signoff or SIGNOFF)
    theirs = signoff_figures(signoff)

    results = run_all(netlist_text(netlist, "built netlist", CheckError), locked, names, samples, seed, workers, progress)
    print(table(names, results, samples, seed, theirs), file=output)
    print(f"\nOffset over seeds {seed} to {seed + samples - 1}. Nonlinearity is the dc bench's plane fit; the tanh "
          "model must agree with it within the allowance at typ.", file=output)
    if theirs is None:
        print(f"No signoff report in {signoff}, so its figures are not shown.", file=output)

    if "typ" in names:
        faults = gilbert.faults(results[Job("tanh", "typ", 0)])
        for fault in faults:
            print(f"medrin check: at typ {fault}", file=progress)
        return 1 if faults else 0
    return 0
