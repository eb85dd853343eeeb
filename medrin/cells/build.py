import contextlib
import datetime
import fcntl
import os
import re
import shutil
import signal
import threading
import uuid
import warnings
from pathlib import Path

import gdstk

from . import capacitor_array, mirror, multiplier, resistor_array, rings, views
from ..kit.pcell import check_gds

# Writing the same fixed time into every GDS makes a rebuild from the same parameters byte-identical.
TIMESTAMP = datetime.datetime(2000, 1, 1)
CELL_NAME = re.compile(r"\w+", re.ASCII)


class BuildError(RuntimeError):
    pass


# Views that the synapse does not have until its layout is drawn
SYNAPSE_UNWRITTEN = ("GDS", "LEF", "Verilog-A", "xschem symbol")


def check_cell(cell, folder):
    if isinstance(cell, (multiplier.Synapse, mirror.Mirror, resistor_array.ResistorArray,
                         capacitor_array.CapacitorArray, rings.GuardRing)):
        pass
    elif not all(hasattr(cell, attribute) for attribute in ("name", "rows", "devices")):
        raise BuildError(f"cannot build {cell!r} into {folder}: it is not a medrin primitive cell "
                         "with a name, rows and devices")
    if not isinstance(cell.name, str) or not CELL_NAME.fullmatch(cell.name):
        raise BuildError(f"cannot build into {folder}: the cell name {cell.name!r} is not a plain file name")


def make_folder(folder):
    """Create folder and any missing parents, and return the folders made, outermost first."""
    missing = []
    for each in [folder, *folder.parents]:
        if each.is_dir():
            break
        if each.exists():
            raise BuildError(f"cannot build into {folder}: {each} is a file, not a folder")
        missing.append(each)

    made = []
    for each in reversed(missing):
        try:
            each.mkdir()
            made.append(each)
        except FileExistsError:
            if not each.is_dir():
                remove_folders(made)
                raise BuildError(f"cannot build into {folder}: {each} is a file, not a folder") from None
        except OSError as error:
            remove_folders(made)
            raise BuildError(f"cannot create the folder {each}: {error.strerror}") from None
    return made


def remove_folders(made):
    """Remove the folders a build made, innermost first, and only while they are empty."""
    for each in reversed(made):
        with contextlib.suppress(OSError):
            each.rmdir()


def write_gds(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path, timestamp=TIMESTAMP)
    check_gds(path.read_bytes())


def part_path(path):
    """A name beside path for its part, unique to this process and call, so that builds into one folder
    from several processes never write into each other's parts."""
    return path.with_name(f"{path.name}.{os.getpid()}.{uuid.uuid4().hex[:8]}.part")


def remove_parts(*parts):
    for part in parts:
        with contextlib.suppress(OSError):
            part.unlink(missing_ok=True)


def stop(number, frame):
    raise SystemExit(128 + number)


@contextlib.contextmanager
def terminable():
    """Let SIGTERM raise SystemExit while a build runs, so that its parts and the PCell cache's temporary
    folders are removed on the way out. A handler that the caller set is left alone."""
    if (threading.current_thread() is not threading.main_thread()
            or signal.getsignal(signal.SIGTERM) is not signal.SIG_DFL):
        yield
        return
    signal.signal(signal.SIGTERM, stop)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, signal.SIG_DFL)


@contextlib.contextmanager
def locked(folder):
    """An exclusive lock on the folder itself, so that builds from other processes replace their pairs in
    turn and leave no file of one build beside a file of another."""
    handle = os.open(folder, os.O_RDONLY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


def replace_pair(spice_part, spice, gds_part, gds):
    """Move both parts into place, the netlist first, so that a GDS never stands without its SPICE. When the
    GDS cannot be moved, the old netlist goes back, or the new one is removed when there was none."""
    backup = part_path(spice)
    try:
        os.link(spice, backup)
    except FileNotFoundError:
        backup = None
    except OSError:
        # Some file systems refuse hard links, so the old netlist is copied instead.
        try:
            shutil.copyfile(spice, backup)
        except OSError as error:
            remove_parts(backup)
            raise BuildError(f"cannot keep the old {spice} while replacing it: {error.strerror}") from None
    try:
        os.replace(spice_part, spice)
        try:
            os.replace(gds_part, gds)
        except OSError as error:
            with contextlib.suppress(OSError):
                if backup:
                    os.replace(backup, spice)
                else:
                    spice.unlink()
            raise BuildError(f"cannot move {gds_part} to {gds}: {error.strerror}") from None
    except OSError as error:
        raise BuildError(f"cannot move {spice_part} to {spice}: {error.strerror}") from None
    finally:
        if backup:
            remove_parts(backup)


def build_schematic(cell, folder):
    """Write NAME.spice alone, and warn which views are not written."""
    made = make_folder(folder)
    spice = folder / f"{cell.name}.spice"
    spice_part = part_path(spice)
    try:
        spice_part.write_text(multiplier.netlist(cell))
        os.replace(spice_part, spice)
    except BaseException as error:
        remove_parts(spice_part)
        remove_folders(made)
        if isinstance(error, OSError):
            raise BuildError(f"cannot write {spice}: {error.strerror}") from None
        raise
    warnings.warn(f"{cell.name}: wrote the SPICE netlist only; not written: {', '.join(SYNAPSE_UNWRITTEN)}, "
                  "because the synapse layout is not drawn yet", stacklevel=3)
    return None, spice


def build(cell, folder):
    """Write NAME.gds and NAME.spice of a cell into folder. Both appear together, and only when both are whole.
    The synapse has no layout yet, so it gets its SPICE netlist alone and the GDS path is None."""
    folder = Path(folder)
    check_cell(cell, folder)
    with terminable():
        if isinstance(cell, multiplier.Synapse):
            return build_schematic(cell, folder)
        return build_layout(cell, folder)


def build_layout(cell, folder):
    made = make_folder(folder)
    gds = folder / f"{cell.name}.gds"
    spice = folder / f"{cell.name}.spice"
    gds_part = part_path(gds)
    spice_part = part_path(spice)

    try:
        # draw, then write both parts
        top, text = views.draw(cell), views.schematic(cell)
        try:
            spice_part.write_text(text)
        except OSError as error:
            raise BuildError(f"cannot write {spice_part}: {error.strerror}") from None
        try:
            write_gds(top, gds_part)
        except (OSError, ValueError) as error:
            raise BuildError(f"cannot write {gds_part}: {getattr(error, 'strerror', None) or error}") from None

        with locked(folder):
            replace_pair(spice_part, spice, gds_part, gds)
    except BaseException:
        remove_parts(spice_part, gds_part)
        remove_folders(made)
        raise
    return gds, spice
