import functools
import json
import os
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
PYCELL_LIBRARY = Path("libs.tech", "klayout", "python", "sg13g2_pycell_lib")
TECH_PARAMETERS = PYCELL_LIBRARY / "sg13g2_tech.json"
GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
GATPOLY_PIN = (5, 2)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
THICK_GATE_OXIDE = (44, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_LABEL = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_LABEL = (67, 25)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_LABEL = (126, 25)

# PCELL SHAPES LEFT OUT
# The kit's Metal1 pin shapes would add unnamed ports to the top cell. The DRC decks find each npn13G2
# by its device text and its emitter text and Metal2 pin, so those stay while the other texts go.
DROPPED = {(8, 2)}
DEVICE_TEXT = (63, 0)
DEVICE_TEXTS_KEPT = {"npn13G2", "E"}

# RULES, UM
CONT_SIZE = 0.16
CONT_SPACE = 0.18
VIA_SIZE = 0.19
VIA1_SPACE = 0.22
VIA_SPACE = 0.22
ENDCAP = 0.05
ENCLOSURE = 0.005


class KitError(RuntimeError):
    pass


def root():
    """The kit's folder under PDK_ROOT, or KitError naming what is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(pdk_root) / NAME
    if not (folder / PYCELL_LIBRARY).is_dir():
        raise KitError(f"no {NAME} kit with KLayout PCells under PDK_ROOT={pdk_root}")
    return folder


def klayout_path():
    return root() / "libs.tech" / "klayout"


@functools.cache
def technology_parameters(folder):
    path = Path(folder) / TECH_PARAMETERS
    try:
        table = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the kit's technology parameters from {path}: {error}") from None
    if not isinstance(table, dict):
        raise KitError(f"{path}: techParams is not a table")
    return table


def parameters():
    """The techParams table of the kit's PCell library: models, minimum sizes and rule values."""
    return technology_parameters(root())


def models():
    """Every model name that the kit's PCells draw."""
    return {value for key, value in parameters().items() if key.endswith("_model")}
