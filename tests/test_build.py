import errno
import hashlib
import os
import re
import signal
import subprocess
import sys
import time
from types import SimpleNamespace

import gdstk
import pytest

import medrin as m
from medrin.cells import layout, netlist
from medrin.kit import pcell

# Year since 1900, month, day, hour, minute and second of the last change, then of the last access.
FIXED_STAMP = bytes.fromhex("0064 0001 0001 0000 0000 0000" * 2)


@pytest.fixture
def square_layout(monkeypatch):
    """Draw each cell as one square, so that a build needs no kit."""
    def draw(cell):
        top = gdstk.Cell(cell.name)
        top.add(gdstk.rectangle((0, 0), (1, 1)))
        return top

    monkeypatch.setattr(layout, "draw", draw)


def test_build_writes_both_files(tmp_path, square_layout):
    gds, spice = m.build(m.hbt_pair(nx=2), tmp_path / "new" / "cells")
    assert gds == tmp_path / "new" / "cells" / "hbt_pair_nx2.gds"
    pcell.check_gds(gds.read_bytes())
    assert spice.read_text() == netlist.write(m.hbt_pair(nx=2))
    assert sorted(path.name for path in gds.parent.iterdir()) == ["hbt_pair_nx2.gds", "hbt_pair_nx2.spice"]


@pytest.mark.parametrize("cell", [object(), "hbt_pair_nx2", SimpleNamespace(name="hbt_pair_nx2", rows=())])
def test_foreign_cell_fails(tmp_path, cell):
    folder = tmp_path / "cells"
    with pytest.raises(m.BuildError, match=re.escape(str(folder))):
        m.build(cell, folder)
    assert not folder.exists()


def test_cell_name_with_a_path_fails(tmp_path):
    cell = SimpleNamespace(name="../hbt_pair_nx2", rows=(), devices=())
    with pytest.raises(m.BuildError, match=re.escape(str(tmp_path / "cells"))):
        m.build(cell, tmp_path / "cells")
    assert not list(tmp_path.iterdir())


def test_folder_that_is_a_file_fails(tmp_path, square_layout):
    folder = tmp_path / "cells"
    folder.write_text("not a folder\n")
    with pytest.raises(m.BuildError, match=re.escape(str(folder))):
        m.build(m.hbt_pair(nx=2), folder)
    assert folder.read_text() == "not a folder\n"
    assert list(tmp_path.iterdir()) == [folder]


def test_folder_that_cannot_be_made_fails(tmp_path, square_layout):
    (tmp_path / "file").write_text("")
    folder = tmp_path / "file" / "cells"
    with pytest.raises(m.BuildError, match=re.escape(str(folder))):
        m.build(m.hbt_pair(nx=2), folder)
    assert list(tmp_path.iterdir()) == [tmp_path / "file"]


def test_failed_netlist_removes_the_folders_it_made(tmp_path, square_layout, monkeypatch):
    def refuse(cell):
        raise RuntimeError("netlist writer failed")

    monkeypatch.setattr(netlist, "write", refuse)
    with pytest.raises(RuntimeError, match="netlist writer failed"):
        m.build(m.hbt_pair(nx=2), tmp_path / "new" / "cells")
    assert not list(tmp_path.iterdir())


class FailingLibrary:
    """Writes the first six bytes of a GDS, then fails or returns as if the file were whole."""
    fails = True

    def __init__(self, **options):
        pass

    def add(self, cell):
        pass

    def write_gds(self, path, **options):
        with open(path, "wb") as stream:
            stream.write(bytes.fromhex("0006 0002 0258"))
        if self.fails:
            raise OSError("disk full")


@pytest.mark.parametrize("fails", [True, False])
def test_failed_gds_leaves_the_old_files(tmp_path, square_layout, monkeypatch, fails):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "hbt_pair_nx2.gds").write_text("old layout\n")
    (folder / "hbt_pair_nx2.spice").write_text("old netlist\n")
    monkeypatch.setattr(FailingLibrary, "fails", fails)
    monkeypatch.setattr(gdstk, "Library", FailingLibrary)
    with pytest.raises(m.BuildError, match=re.escape(str(folder / "hbt_pair_nx2.gds.")) + r"\d+\.\w+\.part"):
        m.build(m.hbt_pair(nx=2), folder)
    assert sorted(path.name for path in folder.iterdir()) == ["hbt_pair_nx2.gds", "hbt_pair_nx2.spice"]
    assert (folder / "hbt_pair_nx2.gds").read_text() == "old layout\n"
    assert (folder / "hbt_pair_nx2.spice").read_text() == "old netlist\n"


def test_same_parameters_give_the_same_gds(tmp_path, kit_present):
    # The second build runs in its own process with another hash seed, as a second make cells would.
    first, _ = m.build(m.hbt_pair(nx=2), tmp_path / "first")
    script = f"import medrin as m; m.build(m.hbt_pair(nx=2), {str(tmp_path / 'second')!r})"
    run = subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONHASHSEED="7"),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    second = tmp_path / "second" / first.name
    assert hashlib.sha256(first.read_bytes()).hexdigest() == hashlib.sha256(second.read_bytes()).hexdigest()
    stamps = [stamp for kind, stamp in pcell.gds_records(first.read_bytes()) if kind in (pcell.BGNLIB, pcell.BGNSTR)]
    assert stamps and all(stamp == FIXED_STAMP for stamp in stamps)


# RENAMES, PARALLEL BUILDS AND SIGTERM
@pytest.mark.parametrize("old, links", [(True, True), (True, False), (False, True)])
def test_failed_gds_rename_keeps_the_old_pair_or_neither(tmp_path, square_layout, monkeypatch, old, links):
    folder = tmp_path / "cells"
    folder.mkdir()
    if old:
        (folder / "hbt_pair_nx2.gds").write_text("old layout\n")
        (folder / "hbt_pair_nx2.spice").write_text("old netlist\n")
    if not links:
        def refuse_link(source, target):
            raise OSError(errno.EPERM, os.strerror(errno.EPERM), str(source))

        monkeypatch.setattr(os, "link", refuse_link)
    replace = os.replace

    def refuse_gds(source, target):
        if str(target).endswith(".gds"):
            raise OSError(errno.EXDEV, os.strerror(errno.EXDEV), str(source))
        replace(source, target)

    monkeypatch.setattr(os, "replace", refuse_gds)
    with pytest.raises(m.BuildError, match=re.escape(f"to {folder / 'hbt_pair_nx2.gds'}")):
        m.build(m.hbt_pair(nx=2), folder)
    left = {path.name: path.read_text() for path in folder.iterdir()}
    if old:
        assert left == {"hbt_pair_nx2.gds": "old layout\n", "hbt_pair_nx2.spice": "old netlist\n"}
    else:
        assert left == {}


def test_parallel_builds_into_one_folder(tmp_path, kit_present):
    command = [sys.executable, "-m", "medrin", "build", "hbt_quad_nx16", str(tmp_path)]
    runs = [subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(6)]
    for run in runs:
        _, error = run.communicate(timeout=300)
        assert run.returncode == 0, error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["hbt_quad_nx16.gds", "hbt_quad_nx16.spice"]
    pcell.check_gds((tmp_path / "hbt_quad_nx16.gds").read_bytes())
    assert (tmp_path / "hbt_quad_nx16.spice").read_text() == netlist.write(m.hbt_quad(nx=16))


def terminate_when(run, ready, limit=600):
    """Send SIGTERM once ready() holds, polling at most limit times."""
    for _ in range(limit):
        if ready():
            run.send_signal(signal.SIGTERM)
            return run.wait(timeout=60)
        if run.poll() is not None:
            pytest.fail(f"the build ended with {run.returncode} before it could be stopped: {run.stderr.read()}")
        time.sleep(0.05)
    run.kill()
    pytest.fail("the build never reached the point to stop it at")


def test_sigterm_while_writing_leaves_no_part(tmp_path):
    # The child draws a square and then stalls in the GDS writer, with the netlist part already written.
    script = (
        "import time, gdstk\n"
        "import medrin as m\n"
        "from medrin.cells import build, layout\n"
        "layout.draw = lambda cell: gdstk.Cell(cell.name)\n"
        "def stall(top, path):\n"
        "    path.write_bytes(b'')\n"
        "    time.sleep(120)\n"
        "build.write_gds = stall\n"
        f"m.build(m.hbt_pair(nx=2), {str(tmp_path / 'cells')!r})\n")
    run = subprocess.Popen([sys.executable, "-c", script], stderr=subprocess.PIPE, text=True)
    status = terminate_when(run, lambda: len(list((tmp_path / "cells").glob("*.part"))) == 2)
    assert status == 128 + signal.SIGTERM
    assert not (tmp_path / "cells").exists()


def test_sigterm_while_klayout_draws_leaves_no_cache_folder(tmp_path, kit_present):
    cache = tmp_path / "cache"
    command = [sys.executable, "-m", "medrin", "build", "hbt_pair_nx2", str(tmp_path / "cells")]
    run = subprocess.Popen(command, env=dict(os.environ, MEDRIN_PCELL_CACHE=str(cache)), stderr=subprocess.PIPE,
                           text=True)
    status = terminate_when(run, lambda: cache.is_dir() and any(path.is_dir() for path in cache.iterdir()))
    assert status != 0
    assert not [path for path in cache.iterdir() if path.is_dir()]
    assert not (tmp_path / "cells").exists()
