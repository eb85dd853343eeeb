import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

from .. import kit

SCRIPT = Path(__file__).with_name("pcell_script.py")
DEFAULT_CACHE = Path("build") / "pcells"

# GDSII RECORD TYPES
HEADER = 0x00
BGNLIB = 0x01
ENDLIB = 0x04
BGNSTR = 0x05


def parameter_string(device, parameters):
    """Device and parameters in a fixed order, every value a string."""
    for key, value in parameters.items():
        if not isinstance(value, str):
            raise ValueError(f"PCell parameter {key} must be a string such as '2u', not {value!r}")
    return device + "(" + ",".join(f"{key}={parameters[key]}" for key in sorted(parameters)) + ")"


def source_hash(library):
    """SHA-256 over the relative path and content of every file of a PCell library, its technology
    tables included, and of our own drawing script."""
    names = sorted(path.relative_to(library).as_posix() for path in library.rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts)
    if not any(name.endswith(".py") for name in names):
        raise kit.KitError(f"the PCell library {library} holds no Python files")
    digest = hashlib.sha256()
    for name in names:
        try:
            content = (library / name).read_bytes()
        except OSError as error:
            raise kit.KitError(f"cannot read the PCell library file {library / name}: {error.strerror}") from None
        digest.update(name.encode() + b"\0" + len(content).to_bytes(8, "big") + content)
    digest.update(SCRIPT.read_bytes())
    return digest.hexdigest()


@functools.cache
def library_hash(library):
    return source_hash(library)


def kit_source():
    """The resolved kit folder and the hash of its PCell library."""
    folder = kit.root().resolve()
    return folder, library_hash(folder / kit.PYCELL_LIBRARY)


def cache_name(key, kit_folder, source):
    readable = re.sub(r"[^A-Za-z0-9]+", "_", key).strip("_")[:60]
    digest = hashlib.sha256("\n".join([key, str(kit_folder), source]).encode()).hexdigest()
    return f"{readable}_{digest[:12]}.gds"


def cache_entry(device, parameters, cache=None):
    """Where the cache keeps a PCell drawn by the kit under PDK_ROOT. Raises KitError when there is no kit."""
    key = parameter_string(device, parameters)
    kit_folder, source = kit_source()
    folder = Path(cache or os.environ.get("MEDRIN_PCELL_CACHE") or DEFAULT_CACHE)
    return folder / cache_name(key, kit_folder, source)


def gds_records(data):
    """Type and payload of each GDSII record up to ENDLIB. Raises ValueError where the stream is cut or garbled."""
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise ValueError(f"it ends at byte {len(data)} without an ENDLIB record")
        length = int.from_bytes(data[offset:offset + 2], "big")
        kind = data[offset + 2]
        if length < 4 or length % 2:
            raise ValueError(f"the record at byte {offset} has length {length}")
        if offset + length > len(data):
            raise ValueError(f"it ends at byte {len(data)} inside the record at byte {offset}")
        if offset == 0 and kind != HEADER:
            raise ValueError("it does not begin with a HEADER record")
        yield kind, data[offset + 4:offset + length]
        offset += length
        if kind == ENDLIB:
            if data[offset:].strip(b"\0"):
                raise ValueError(f"it goes on for {len(data) - offset} bytes after ENDLIB")
            return


def check_gds(data):
    for _ in gds_records(data):
        pass


def cached(target):
    """True for a whole cache entry. A cut or garbled one is removed, so that KLayout draws it again."""
    try:
        data = target.read_bytes()
    except FileNotFoundError:
        return False
    except OSError as error:
        raise kit.KitError(f"cannot read the cached PCell {target} ({error.strerror}), "
                           "remove it and build again") from None
    try:
        check_gds(data)
        return True
    except ValueError:
        pass

    try:
        target.unlink(missing_ok=True)
    except OSError as error:
        raise kit.KitError(f"cannot remove the broken cached PCell {target}: {error.strerror}") from None
    return False


def draw(device, parameters, cache=None, timeout=300):
    """GDS of one kit PCell, drawn by KLayout once and then read from the cache."""
    key = parameter_string(device, parameters)

    # The kit is resolved before the cache is read, so that a warm cache cannot hide a missing kit.
    target = cache_entry(device, parameters, cache)
    if cached(target):
        return target

    klayout_path = kit.klayout_path()
    klayout = shutil.which("klayout")
    if not klayout:
        raise kit.KitError("klayout is not on PATH")

    folder = target.parent
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        request = Path(work) / "request.json"
        output = Path(work) / "cell.gds"
        request.write_text(json.dumps({"technology": kit.TECHNOLOGY, "library": kit.LIBRARY, "device": device,
                                       "cell": re.sub(r"\W+", "_", key), "parameters": parameters}))
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), KLAYOUT_HOME=work)
        try:
            run = subprocess.run([klayout, "-zz", "-rd", f"request_path={request}", "-rd", f"output_path={output}",
                                  "-r", str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise kit.KitError(f"KLayout did not draw {key} within {timeout} s") from None
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        if run.returncode != 0 or not output.exists():
            raise kit.KitError(f"KLayout could not draw {key}:\n{tail}")
        try:
            check_gds(output.read_bytes())
        except ValueError as fault:
            raise kit.KitError(f"KLayout wrote a broken GDS for {key} ({fault}):\n{tail}") from None
        os.replace(output, target)
    return target


def flat_shapes(device, parameters, dropped):
    """Polygons and labels of one kit PCell, its one top cell flattened, without the polygons on dropped layers."""
    tops = gdstk.read_gds(draw(device, parameters)).top_level()
    if len(tops) != 1:
        raise kit.KitError(f"the {device} PCell gave {len(tops)} top cells, not one")
    source = tops[0]
    source.flatten()
    return [polygon for polygon in source.polygons if (polygon.layer, polygon.datatype) not in dropped], source.labels
