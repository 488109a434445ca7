"""Kit paths and the locked corners, shared by the design-data scripts."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "spordel.limits.toml"

# KIT
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = KIT / "osdi"


# CORNERS

def corners():
    """The corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    table = {}
    for corner in limits["corner"]:
        table[corner["name"]] = {
            "process": corner["process"],
            "passives": corner.get("res", "typ"),
            "temp": float(corner["temp"]),
            "vdd": float(corner["vdd"]),
            "vddh": float(corner["params"]["vddh"]),
        }
    return table
