import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kit

SCRIPT = Path(__file__).with_name("pcell_script.py")
DEFAULT_CACHE = Path("build") / "pcells"


def parameter_string(device, parameters):
    """The cache key: device and parameters in a fixed order, every value a string."""
    for key, value in parameters.items():
        if not isinstance(value, str):
            raise ValueError(f"PCell parameter {key} must be a string such as '2u', not {value!r}")
    return device + "(" + ",".join(f"{key}={parameters[key]}" for key in sorted(parameters)) + ")"


def cache_name(key):
    readable = re.sub(r"[^A-Za-z0-9]+", "_", key).strip("_")[:60]
    return f"{readable}_{hashlib.sha256(key.encode()).hexdigest()[:12]}.gds"


def draw(device, parameters, cache=None, timeout=300):
    """GDS of one kit PCell, drawn by KLayout once and then read from the cache."""
    key = parameter_string(device, parameters)
    folder = Path(cache or os.environ.get("MEDRIN_PCELL_CACHE") or DEFAULT_CACHE)
    target = folder / cache_name(key)
    if target.exists():
        return target

    klayout_path = kit.klayout_path()
    klayout = shutil.which("klayout")
    if not klayout:
        raise kit.KitError("klayout is not on PATH")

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
        if run.returncode != 0 or not output.exists() or output.stat().st_size == 0:
            tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
            raise kit.KitError(f"KLayout could not draw {key}:\n{tail}")
        os.replace(output, target)
    return target
