import numpy as np

from model.blocks import SOURCE_RESISTANCE

STEP = 2e-12
QUIESCENT_WINDOW = 0.05     # either side of balance, where both followers are in weak inversion
EDGE = 1e-9                 # input edges of the benches
LOW, HIGH = "ah_low", "ah_high"  # forced AH levels of the static tables


class NoDecision(Exception):
    pass


# TABLES

def bilinear(stage, table, v_in, v_x):
    """Table value at (IN, X), clamped to the forced grid; IN steps are uneven, X steps even."""
    a = np.minimum(np.interp(v_in, stage.v_in, np.arange(len(stage.v_in))), len(stage.v_in) - 1.000001)
    b = np.clip((np.asarray(v_x) - stage.v_x[0]) / (stage.v_x[1] - stage.v_x[0]), 0, len(stage.v_x) - 1.000001)
    i, j = a.astype(int), b.astype(int)
    u, w = a - i, b - j
    return ((1 - w) * ((1 - u) * table[j, i] + u * table[j, i + 1])
            + w * ((1 - u) * table[j + 1, i] + u * table[j + 1, i + 1]))


def state_for(stage, gate_high):
    """Which forced AH level holds the hysteresis current of a GATE level, read from the tables."""
    rest = np.argmin(abs(stage.v_in - stage.v_ref))
    middle = np.argmin(abs(stage.v_x - stage.x_trip))
    sinking = LOW if stage.push[LOW][middle, rest] < stage.push[HIGH][middle, rest] else HIGH
    if gate_high:
        return HIGH if sinking == LOW else LOW
    return sinking


# STATICS

def transfer(stage, state, in_shift=0.0, gate_shift=0.0, x_current=0.0):
    """Input current against X at DC: H = 0 gives IN for each X, then the IN node balance gives i_s.

    The shifts move the input inverter's trip, the follower gates and the current into X, for the
    mismatch sensitivities.
    """
    pull = stage.pull[state] + x_current
    levels, currents = [], []
    for j, v_x in enumerate(stage.v_x):
        row = pull[j]
        flips = np.flatnonzero(np.sign(row[:-1]) != np.sign(row[1:]))
        if len(flips) != 1:
            continue
        k = flips[0]
        v_in = stage.v_in[k] + row[k] / (row[k] - row[k + 1]) * (stage.v_in[k + 1] - stage.v_in[k]) + in_shift
        push = bilinear(stage, stage.push[state], v_in, v_x + gate_shift)
        levels.append(v_x)
        currents.append((v_in - stage.v_ref) / SOURCE_RESISTANCE - push)
    return np.array(levels), np.array(currents)


def trip_current(stage, state, **shifts):
    """Input current at which X sits at inv1's trip."""
    levels, currents = transfer(stage, state, **shifts)
    if len(levels) < 2 or not levels[0] < stage.x_trip < levels[-1]:
        raise NoDecision("X never reaches inv1's trip at DC")
    return float(np.interp(stage.x_trip, levels, currents))


def equilibrium(stage, state, current):
    """IN and X at DC for an input current.

    Beyond the loop's reach X sits at a rail, where the inverter can pull it no further, and IN alone
    balances the input against the source resistor and the conducting follower.
    """
    levels, currents = transfer(stage, state)
    if currents.min() <= current <= currents.max():
        order = np.argsort(currents)
        v_x = float(np.interp(current, currents[order], levels[order]))
        row = np.interp(v_x, stage.v_x, np.arange(len(stage.v_x)))
        j = int(row)
        upper = min(j + 1, len(stage.v_x) - 1)
        pull = stage.pull[state][j] * (1 - row + j) + stage.pull[state][upper] * (row - j)
        flips = np.flatnonzero(np.sign(pull[:-1]) != np.sign(pull[1:]))
        k = flips[0]
        v_in = stage.v_in[k] + pull[k] / (pull[k] - pull[k + 1]) * (stage.v_in[k + 1] - stage.v_in[k])
        return float(v_in), v_x

    v_x = float(stage.v_x[0] if current > currents.max() else stage.v_x[-1])
    along = (stage.v_in - stage.v_ref) / SOURCE_RESISTANCE - bilinear(stage, stage.push[state], stage.v_in, v_x)
    if not along.min() <= current <= along.max() or np.any(np.diff(along) <= 0):
        raise NoDecision(f"{current:.3g} A lies outside the static tables")
    return float(np.interp(current, along, stage.v_in)), v_x


def offset(stage):
    rise = trip_current(stage, state_for(stage, gate_high=False))
    fall = trip_current(stage, state_for(stage, gate_high=True))
    return {"offset": 0.5 * (rise + fall), "trip_rise": rise, "trip_fall": fall, "hysteresis": rise - fall}


def quiescent(stage):
    """NMOS and PMOS follower currents per unit at balance (X = IN), with the slope of their branches.

    Near balance F = a exp(v/s) - b exp(-v/s) + c, with v = X - IN, a and b the NMOS and PMOS
    currents and c the hysteresis current. For each s the fit is linear in a, b and c.
    """
    rest = np.argmin(abs(stage.v_in - stage.v_ref))
    v = stage.v_x - stage.v_in[rest]
    window = abs(v) < QUIESCENT_WINDOW
    push = stage.push[LOW][:, rest][window]
    fits = []
    for slope in np.arange(0.020, 0.080, 0.0005):
        basis = np.column_stack([np.exp(v[window] / slope), -np.exp(-v[window] / slope), np.ones(len(push))])
        fit = np.linalg.lstsq(basis, push, rcond=None)[0]
        fits.append((float(np.sum((basis @ fit - push) ** 2)), slope, fit))
    _, slope, (n_current, p_current, _) = min(fits, key=lambda item: item[0])
    units = 10 if stage.range200 else 1
    return {"iq_n": n_current / units, "iq_p": p_current / units, "slope": slope}


# DYNAMICS

def simulate(stage, back, current, start_current, stop, gate_high=False, step=STEP, t_step=1e-9):
    """Step the input from start_current to current with a bench edge; return the X crossing of inv1's trip.

    Returns (time of the input's zero crossing, time X crosses the trip, X slope there).
    """
    state = state_for(stage, gate_high)
    v_in, v_x = equilibrium(stage, state, start_current)
    v_g = v_x
    capacitance = np.array([[stage.c_in + stage.c_miller, -stage.c_miller],
                            [-stage.c_miller, stage.c_x + stage.c_miller]])
    inverse = np.linalg.inv(capacitance)

    def source(t):
        fraction = np.clip((t - t_step) / EDGE, 0.0, 1.0)
        return start_current + fraction * (current - start_current)

    # (C_in + C_m) dIN/dt - C_m dX/dt = i_s - (IN - VDD/2)/R_s + F(IN, G)
    # (C_x + C_m) dX/dt - C_m dIN/dt = H(IN, X)
    # dG/dt = k dX/dt + (X - G)/tau
    def rates(t, y):
        v_in, v_x, v_g = y
        into_in = source(t) - (v_in - stage.v_ref) / SOURCE_RESISTANCE + bilinear(stage, stage.push[state], v_in, v_g)
        into_x = bilinear(stage, stage.pull[state], v_in, v_x)
        d_in = inverse[0, 0] * into_in + inverse[0, 1] * into_x
        d_x = inverse[1, 0] * into_in + inverse[1, 1] * into_x
        d_g = stage.gate_share * d_x + (v_x - v_g) / stage.gate_tau
        return np.array([d_in, d_x, d_g])

    crossing_level = stage.x_trip
    sign = np.sign(v_x - crossing_level)
    if sign == 0:
        raise NoDecision("X starts on inv1's trip")
    y = np.array([v_in, v_x, v_g])
    t = 0.0
    if start_current * current < 0:
        t_zero = t_step + EDGE * (-start_current) / (current - start_current)
    else:
        t_zero = t_step
    while t < stop:
        k1 = rates(t, y)
        k2 = rates(t + step / 2, y + step / 2 * k1)
        k3 = rates(t + step / 2, y + step / 2 * k2)
        k4 = rates(t + step, y + step * k3)
        following = y + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if np.sign(following[1] - crossing_level) != sign:
            fraction = (y[1] - crossing_level) / (y[1] - following[1])
            slope = (following[1] - y[1]) / step
            return t_zero, t + fraction * step, slope
        y = following
        t += step
    raise NoDecision(f"X does not reach inv1's trip within {stop * 1e9:.0f} ns")


def delay(stage, back, overdrive, stop=200e-9):
    """Worse of the rising and falling GATE delays for a step from -overdrive to +overdrive and back."""
    results = {}
    for direction, (start, end, gate_high) in {1: (-overdrive, overdrive, False), -1: (overdrive, -overdrive, True)}.items():
        t_zero, t_x, slope = simulate(stage, back, end, start, stop, gate_high=gate_high)
        results[direction] = {"loop": t_x - t_zero, "back": back.delay(slope, direction), "slope": slope}
        results[direction]["total"] = results[direction]["loop"] + results[direction]["back"]
    worst = max(results, key=lambda key: results[key]["total"])
    return {"delay": results[worst]["total"], "rise": results[1]["total"], "fall": results[-1]["total"],
            "loop": results[worst]["loop"], "back": results[worst]["back"], "slope": results[worst]["slope"]}
