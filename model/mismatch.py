import os
import re
from functools import cache
from pathlib import Path

import numpy as np

from model import comparator
from model.spice import ROOT, SimulationError

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

BATTERY = 1e-6             # each battery source, ip/cc_input.spice
SHIFT = 1e-3               # finite step for the sensitivities, V
SHIFT_CURRENT = 10e-9      # A

# DEVICE GROUPS
# Each group is one decision error. Devices listed together in a tuple are in parallel.
INVERTER_ONE = [("cc_inv", "XN1"), ("cc_inv", "XP1")]
INPUT_INVERTER = [("cc_input", "XNI"), ("cc_input", "XPI")]
FOLLOWER_N = {0: ["XFN0"], 1: [f"XFN{unit}" for unit in range(10)]}
FOLLOWER_P = {0: ["XFP0"], 1: [f"XFP{unit}" for unit in range(10)]}
REPLICA_N = [f"XRN{unit}" for unit in range(1, 5)]
REPLICA_P = [f"XRP{unit}" for unit in range(1, 5)]
BATTERY_DEVICES = [("cc_input", "XPB"), ("cc_bias", "XPREF"), ("cc_bias", "XNPREF"), ("cc_input", "XNB")]
HYSTERESIS = {0: [("XPH1", "XNH1", 1.0)],                          # pair, share of the hysteresis current
              1: [("XPH1", "XNH1", 0.2 / 1.4), ("XPH2", "XNH2", 1.2 / 1.4)]}


@cache
def kit_models():
    """Threshold mismatch coefficient of each MOS model, V um, from the kit's mismatch libraries."""
    coefficients = {}
    for oxide in ("lv", "hv"):
        path = KIT_MODELS / f"sg13g2_mos{oxide}_mismatch.lib"
        try:
            text = path.read_text()
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error}") from None
        for kind in ("nmos", "pmos"):
            found = re.search(rf"^\.param sg13g2_{oxide}_{kind}_delvto_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not found:
                raise SimulationError(f"{path} gives no threshold mismatch for sg13_{oxide}_{kind}")
            coefficients[f"sg13_{oxide}_{kind}"] = float(found.group(1))
    return coefficients


def _size(value):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    found = re.fullmatch(r"([0-9.]+)([unm]?)", value)
    if not found:
        raise SimulationError(f"cannot read size {value}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def devices(cell):
    """Type, W and L of each device of a block, from its schematic."""
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    found = {}
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].startswith("X") or not words[5].startswith("sg13_"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[words[0]] = (words[5], _size(sizes["w"]), _size(sizes["l"]))
    return found


def sigma_vt(model, width, length):
    """Pelgrom threshold spread, as the kit's mismatch library draws it."""
    coefficient = kit_models()[model]
    return coefficient / ((width * length * 1e12) ** 0.5)


def _group(cell, names):
    table = devices(cell)
    missing = [name for name in names if name not in table]
    if missing:
        raise SimulationError(f"{cell} has no {', '.join(missing)}")
    return [table[name] for name in names]


def _parallel(group):
    """Threshold spread of devices in parallel at equal current density."""
    area = sum(width * length for _, width, length in group)
    return sigma_vt(group[0][0], area / group[0][2], group[0][2])


def _inverter(pair):
    # Equal currents and about equal gm/ID put the trip midway between the two threshold errors.
    return 0.5 * sum(sigma_vt(model, width, length) ** 2 for model, width, length in pair) ** 0.5


def offset_sigma(stage, quiescent, hysteresis_current):
    """Offset spread from threshold mismatch, each error times the model's sensitivity to it."""
    terms = {}

    def sensitivity(**shift):
        moved = 0.5 * sum(comparator.trip_current(stage, comparator.state_for(stage, high), **shift) for high in (0, 1))
        base = 0.5 * sum(comparator.trip_current(stage, comparator.state_for(stage, high)) for high in (0, 1))
        step = next(iter(shift.values()))
        return (moved - base) / step

    inverter_one = [device for cell, name in INVERTER_ONE for device in _group(cell, [name])]
    terms["inv1 trip"] = abs(stage_trip_sensitivity(stage)) * _inverter(inverter_one)

    input_inverter = [device for cell, name in INPUT_INVERTER for device in _group(cell, [name])]
    terms["input inverter trip"] = abs(sensitivity(in_shift=SHIFT)) * _inverter(input_inverter)

    gates = abs(sensitivity(gate_shift=SHIFT))
    n_share = quiescent["iq_n"] / (quiescent["iq_n"] + quiescent["iq_p"])
    range200 = stage.range200
    n_error = (_parallel(_group("cc_pushpull", FOLLOWER_N[range200])) ** 2
               + _parallel(_group("cc_input", REPLICA_N)) ** 2) ** 0.5
    p_error = (_parallel(_group("cc_pushpull", FOLLOWER_P[range200])) ** 2
               + _parallel(_group("cc_input", REPLICA_P)) ** 2) ** 0.5
    terms["NMOS follower"] = gates * n_share * n_error
    terms["PMOS follower"] = gates * (1 - n_share) * p_error

    # Weak-inversion sources: a threshold error dV moves the current by I dV/s.
    slope = quiescent["slope"]
    battery = [device for cell, name in BATTERY_DEVICES for device in _group(cell, [name])]
    battery_error = BATTERY / slope * sum(sigma_vt(*device) ** 2 for device in battery) ** 0.5
    terms["battery"] = abs(sensitivity(x_current=SHIFT_CURRENT)) * battery_error

    spread = 0.0
    for p_name, n_name, share in HYSTERESIS[range200]:
        pair = _group("cc_bias", [p_name, n_name])
        current = hysteresis_current * share
        spread += (0.5 * current / slope) ** 2 * sum(sigma_vt(*device) ** 2 for device in pair)
    terms["hysteresis sources"] = spread ** 0.5

    total = sum(value ** 2 for value in terms.values()) ** 0.5
    return total, terms


def stage_trip_sensitivity(stage):
    """Input current per volt of inv1 trip error: the slope of the static transfer at the trip."""
    values = []
    for high in (0, 1):
        levels, currents = comparator.transfer(stage, comparator.state_for(stage, high))
        order = levels.argsort()
        values.append((float(np.interp(stage.x_trip + SHIFT, levels[order], currents[order]))
                       - float(np.interp(stage.x_trip, levels[order], currents[order]))) / SHIFT)
    return sum(values) / 2
