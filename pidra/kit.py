# ----------------------------------------------------------------------------
# kit.py : sky130 kit paths and project folders
# ----------------------------------------------------------------------------
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("PIDRA_BUILD", ROOT / "build"))
CONFIG = ROOT / "config"
DECKS = ROOT / "decks"

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
VDD = 1.8
TEMP = 25.0


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} is missing; PDK_ROOT must hold {KIT}")
    return path


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def model_lib():
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


def cell_spice():
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def cell_lef():
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


def cell_liberty(corner=CORNER):
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib")
