import hashlib
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import gdstk
import pytest

import medrin as m
from medrin import layout, netlist, pcell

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
    with pytest.raises(m.BuildError, match=re.escape(str(folder / "hbt_pair_nx2.gds.part"))):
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
