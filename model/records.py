import numpy as np

from model import comparator
from model.blocks import SOURCE_RESISTANCE

PERIOD = 500e-9
PERIODS = 1000
FALL = 1e-9                 # the sawtooth's return edge
RECORD_STEP = 10e-12
NOISE_HOLD = 1e-9           # the function bench's noise current is held for 1 ns
SEED = 7


def duties(periods=PERIODS):
    """A slow sweep of the duty from 10 % to 90 % and back, one cycle over the record."""
    phase = 2 * np.pi * np.arange(periods) / periods
    return 0.5 - 0.4 * np.cos(phase)


def pwm(stage, back, noise_rms, periods=PERIODS, step=RECORD_STEP, seed=SEED):
    """GATE of every period of a long sawtooth record, the periods run side by side.

    Each period starts from DC at the previous period's last input with GATE low, takes the
    sawtooth's 1 ns return edge and then the falling ramp. The input is FS(2D - 1) minus a ramp
    from -FS to +FS, so GATE is ideally high for the first D of the period. A Gaussian current of
    noise_rms, held for 1 ns, is added to the input.
    """
    full_scale = 200e-6 if stage.range200 else 20e-6
    duty = duties(periods)
    previous = np.roll(duty, 1)
    start = full_scale * (2 * previous - 1) - full_scale
    top = full_scale * (2 * duty - 1) + full_scale

    low_state = comparator.state_for(stage, gate_high=False)
    high_state = comparator.state_for(stage, gate_high=True)
    v_in = np.empty(periods)
    v_x = np.empty(periods)
    for k in range(periods):
        v_in[k], v_x[k] = comparator.equilibrium(stage, low_state, start[k])
    v_g = v_x.copy()
    gate_high = np.zeros(periods, dtype=bool)       # hysteresis state
    pending = np.full(periods, np.inf)              # time the hysteresis state flips
    inverse = np.linalg.inv(np.array([[stage.c_in + stage.c_miller, -stage.c_miller],
                                      [-stage.c_miller, stage.c_x + stage.c_miller]]))
    rng = np.random.default_rng(seed)
    holds = int(np.ceil(PERIOD / NOISE_HOLD)) + 1
    noise = rng.normal(0.0, noise_rms, size=(holds, periods))

    def source(t):
        edge = np.clip(t / FALL, 0.0, 1.0)
        ramp = np.clip((t - FALL) / (PERIOD - FALL), 0.0, 1.0)
        level = start + edge * (top - start) - ramp * 2 * full_scale
        return level + noise[min(int(t / NOISE_HOLD), holds - 1)]

    def rates(t, v_in, v_x, v_g):
        push = np.where(gate_high, comparator.bilinear(stage, stage.push[high_state], v_in, v_g),
                        comparator.bilinear(stage, stage.push[low_state], v_in, v_g))
        pull = np.where(gate_high, comparator.bilinear(stage, stage.pull[high_state], v_in, v_x),
                        comparator.bilinear(stage, stage.pull[low_state], v_in, v_x))
        into_in = source(t) - (v_in - stage.v_ref) / SOURCE_RESISTANCE + push
        d_in = inverse[0, 0] * into_in + inverse[0, 1] * pull
        d_x = inverse[1, 0] * into_in + inverse[1, 1] * pull
        d_g = stage.gate_share * d_x + (v_x - v_g) / stage.gate_tau
        return d_in, d_x, d_g

    edges = [[] for _ in range(periods)]
    above = v_x > stage.x_trip
    t = 0.0
    for _ in range(int(round(PERIOD / step))):
        k1 = rates(t, v_in, v_x, v_g)
        k2 = rates(t + step / 2, *(value + step / 2 * rate for value, rate in zip((v_in, v_x, v_g), k1)))
        k3 = rates(t + step / 2, *(value + step / 2 * rate for value, rate in zip((v_in, v_x, v_g), k2)))
        k4 = rates(t + step, *(value + step * rate for value, rate in zip((v_in, v_x, v_g), k3)))
        new = [value + step / 6 * (a + 2 * b + 2 * c + d)
               for value, a, b, c, d in zip((v_in, v_x, v_g), k1, k2, k3, k4)]
        now_above = new[1] > stage.x_trip
        for k in np.flatnonzero(now_above != above):
            fraction = (v_x[k] - stage.x_trip) / (v_x[k] - new[1][k])
            slope = (new[1][k] - v_x[k]) / step
            direction = 1 if slope < 0 else -1      # X falling raises GATE
            crossing = t + fraction * step
            edges[k].append((crossing + back.delay(slope, direction), direction))
            pending[k] = crossing + back.hysteresis_delay(slope, direction)
        v_in, v_x, v_g = new
        above = now_above
        t += step
        flip = pending <= t
        gate_high[flip] = ~gate_high[flip]
        pending[flip] = np.inf

    return duty, edges


def score(duty, edges):
    """Duty error of each period with one clean pulse, and the count of periods with extra edges."""
    errors, chatter, missing = [], 0, 0
    for expected, found in zip(duty, edges):
        directions = [direction for _, direction in found]
        if directions == [1, -1]:
            errors.append((found[1][0] - found[0][0]) / PERIOD * 100 - expected * 100)
        elif len(found) > 2:
            chatter += 1
        else:
            missing += 1
    errors = np.array(errors)
    return {"periods": len(duty), "clean": len(errors), "chatter": chatter, "missing": missing,
            "worst_error_pts": float(np.max(np.abs(errors))) if len(errors) else float("nan"),
            "mean_error_pts": float(np.mean(errors)) if len(errors) else float("nan")}
