import re
import sys
from dataclasses import dataclass, field

import numpy as np

from model import meter
from model.spice import ROOT, SimulationError, figures, run, table

SOURCE_RESISTANCE = 100e3  # the specification's source, 100 kOhm in parallel with 50 fF
IN_SPAN = 0.10             # forced IN, either side of VDD/2, fine steps
IN_STEP = 0.005
IN_COARSE_STEP = 0.025     # rail to rail
X_STEP = 0.01
AC_FREQUENCIES = np.logspace(6, 10, 41)
CAPACITANCE_FREQUENCY = 300e6  # about the decision's time scale of 0.5 ns
BACK_SLOPES = (3e6, 10e6, 30e6, 100e6, 300e6, 1000e6, 3000e6)  # X ramps, V/s
BACK_SPAN = 0.12           # X ramps this far either side of inv1's trip
BACK_HOLD = 15e-9


class Undecided(Exception):
    """The transistors gave no clean GATE edge for every input crossing."""


@dataclass
class Stage:
    """Block figures of the input stage in one range at one corner, read from the drawn core."""
    range200: int
    vdd: float
    v_in: np.ndarray                   # forced IN grid
    v_x: np.ndarray                    # forced X grid
    push: dict                         # state -> current pushed into IN by the core, [x, in]
    pull: dict                         # state -> current pushed into X, [x, in]
    x_trip: float                      # X where inv1's output crosses VDD/2
    c_in: float = 0.0                  # IN to ground, bench capacitor included
    c_miller: float = 0.0              # IN to X
    c_x: float = 0.0                   # X to ground, follower gate network included
    gate_share: float = 1.0            # part of a fast X step that reaches the follower gates at once
    gate_tau: float = 0.0              # the rest follows with this time constant
    gate_fit: float = 1.0              # share as fitted, before it is held to 1
    start: dict = field(default_factory=dict)

    @property
    def v_ref(self):
        return self.vdd / 2


@dataclass
class BackEnd:
    """Delays from X crossing inv1's trip to each stage's mid-swing, per X slope and GATE direction."""
    slopes: np.ndarray
    inverters: dict                    # direction -> seconds per slope, X to A
    level_shifter: dict                # A to Y
    driver: dict                       # Y to GATE
    hysteresis: dict                   # X to AH

    def delay(self, slope, direction):
        """X-crossing to GATE delay for an X edge of this slope, log-interpolated."""
        total = self.inverters[direction] + self.level_shifter[direction] + self.driver[direction]
        return float(np.interp(np.log(abs(slope)), np.log(self.slopes), total))

    def hysteresis_delay(self, slope, direction):
        return float(np.interp(np.log(abs(slope)), np.log(self.slopes), self.hysteresis[direction]))


def corner_levels(cells):
    text = cells.header.read_text()
    levels = {}
    for name in ("vdd", "vddh"):
        found = re.search(rf"^\.param {name}=(\S+)", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"{cells.header} sets no {name}")
        levels[name] = float(found.group(1))
    found = re.search(r"^\.temp (\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"{cells.header} sets no temperature")
    levels["temp"] = float(found.group(1))
    return levels


def _forcing(cells, vdd, v_in, v_x, ah):
    return "\n".join([
        "VEN en_drive 0 {vdd}",
        "IIN ref in_source dc 0",
        f"VIN in 0 dc {v_in:.6f}",
        f"VX {cells.core_node('x')} 0 dc {v_x:.6f}",
        f"VAH {cells.core_node('xbias.ah')} 0 dc {ah:.6f}",
        "",
    ])


# STATIC TABLES

def _grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def static(cells, range200, vdd):
    """IN and X currents with both nodes forced, for either hysteresis state.

    IN is swept finely around its rest and coarsely from rail to rail, because a large step drives
    it far from the rest for a few hundred picoseconds.
    """
    sweeps = {"fine": _grid(vdd / 2 - IN_SPAN, vdd / 2 + IN_SPAN, IN_STEP), "coarse": _grid(0.0, vdd, IN_COARSE_STEP)}
    steps = {"fine": IN_STEP, "coarse": IN_COARSE_STEP}
    v_x = _grid(0.0, vdd, X_STEP)
    x1 = cells.core_node("x1")
    body = [cells.preamble(f"Spordel model, static tables, range200={range200}", range200),
            _forcing(cells, vdd, vdd / 2, vdd / 2, 0.0), ".control", "set wr_singlescale", "set wr_vecnames"]
    for state, level in (("ah_low", 0.0), ("ah_high", vdd)):
        body.append(f"alter VAH dc = {level}")
        for name, grid in sweeps.items():
            body += [f"dc VIN {grid[0]} {grid[-1]} {steps[name]} VX {v_x[0]} {v_x[-1]} {X_STEP}",
                     f"wrdata static_{range200}_{state}_{name}.txt i(vin) i(vx) v({x1})"]
    body += [".endc", ".end", ""]
    run(cells, f"static_{range200}", "\n".join(body))

    # merged IN axis: the coarse points outside the fine window
    coarse = sweeps["coarse"]
    outside = (coarse < sweeps["fine"][0] - 1e-9) | (coarse > sweeps["fine"][-1] + 1e-9)
    v_in = np.concatenate([coarse[outside], sweeps["fine"]])
    order = np.argsort(v_in)
    v_in = v_in[order]

    push, pull, trips = {}, {}, []
    for state in ("ah_low", "ah_high"):
        columns = {}
        for name, grid in sweeps.items():
            sweep, i_in, i_x, out = table(cells, f"static_{range200}_{state}_{name}.txt", 4)
            shape = (len(v_x), len(grid))
            if sweep.size != shape[0] * shape[1]:
                raise SimulationError(f"static table holds {sweep.size} points, expected {shape[0] * shape[1]}")
            if not np.allclose(sweep.reshape(shape)[0], grid, atol=1e-6):
                raise SimulationError("static table is not ordered IN within X")
            columns[name] = [i_in.reshape(shape), i_x.reshape(shape), out.reshape(shape)]
        merged = [np.concatenate([low[:, outside], fine], axis=1)[:, order]
                  for low, fine in zip(columns["coarse"], columns["fine"])]
        i_in, i_x, out = merged
        # The source resistor is the bench's and stays in the equations.
        push[state] = i_in + (v_in[None, :] - vdd / 2) / SOURCE_RESISTANCE
        pull[state] = i_x
        middle = columns["fine"][2][:, len(sweeps["fine"]) // 2] - vdd / 2
        times, _ = meter.crossings(v_x, middle)
        if len(times) != 1:
            raise SimulationError(f"inv1's output crosses VDD/2 {len(times)} times over X")
        trips.append(times[0])
    return Stage(range200=range200, vdd=vdd, v_in=v_in, v_x=v_x, push=push, pull=pull, x_trip=float(np.mean(trips)))


# CAPACITANCES AND GATE LAG

def small_signal(cells, stage, state, v_in, v_x):
    """IN, X and Miller capacitances and the follower-gate lag at one operating point."""
    ah = 0.0 if state == "ah_low" else stage.vdd
    gn, gp = cells.core_node("gn"), cells.core_node("gp")
    deck = "\n".join([
        cells.preamble(f"Spordel model, capacitances, range200={stage.range200}", stage.range200),
        _forcing(cells, stage.vdd, v_in, v_x, ah),
        ".control", "set wr_singlescale", "set wr_vecnames",
        "alter @VIN[acmag] = 1", "alter @VX[acmag] = 0",
        f"ac dec 10 {AC_FREQUENCIES[0]:.6g} {AC_FREQUENCIES[-1]:.6g}",
        "let in_in = imag(i(vin))", "let in_x = imag(i(vx))",
        f"wrdata ac_{stage.range200}_in.txt in_in in_x",
        "alter @VIN[acmag] = 0", "alter @VX[acmag] = 1",
        f"ac dec 10 {AC_FREQUENCIES[0]:.6g} {AC_FREQUENCIES[-1]:.6g}",
        "let x_x = imag(i(vx))",
        f"let gn_re = real(v({gn}))", f"let gn_im = imag(v({gn}))",
        f"let gp_re = real(v({gp}))", f"let gp_im = imag(v({gp}))",
        f"wrdata ac_{stage.range200}_x.txt x_x gn_re gn_im gp_re gp_im",
        ".endc", ".end", "",
    ])
    run(cells, f"ac_{stage.range200}", deck)
    frequency, in_in, in_x = table(cells, f"ac_{stage.range200}_in.txt", 3)
    frequency_x, x_x, gn_re, gn_im, gp_re, gp_im = table(cells, f"ac_{stage.range200}_x.txt", 6)
    if len(frequency) != len(AC_FREQUENCIES) or not np.allclose(frequency, frequency_x):
        raise SimulationError("AC runs give other frequencies than asked")
    omega = 2 * np.pi * frequency

    # capacitances at the decision's time scale
    at = np.argmin(abs(np.log(frequency / CAPACITANCE_FREQUENCY)))
    stage.c_miller = in_x[at] / omega[at]
    stage.c_in = -in_in[at] / omega[at] - stage.c_miller
    stage.c_x = -x_x[at] / omega[at] - stage.c_miller
    if not (stage.c_miller > 0 and stage.c_in > 0 and stage.c_x > 0):
        raise SimulationError(f"capacitances out of sign: IN {stage.c_in:.3g} F, X {stage.c_x:.3g} F, "
                              f"Miller {stage.c_miller:.3g} F")

    # gate lag: H = a/(1 + s tau) + b s tau/(1 + s tau), with the share k = b/a; linear in a and b for each tau
    response = 0.5 * ((gn_re + 1j * gn_im) + (gp_re + 1j * gp_im))
    s = 1j * omega
    fits = []
    for tau in np.logspace(-10, -7, 301):
        basis = np.column_stack([1 / (1 + s * tau), s * tau / (1 + s * tau)])
        rows = np.vstack([basis.real, basis.imag])
        rhs = np.concatenate([response.real, response.imag])
        (low, high), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
        fits.append((float(np.sum((rows @ [low, high] - rhs) ** 2)), tau, low, high))
    _, tau, low, high = min(fits, key=lambda item: item[0])
    share = high / low
    if not (1e-10 < tau < 1e-7 and 0 < share <= 1.05):
        raise SimulationError(f"follower gates do not follow X as a lead-lag: tau {tau:.3g} s, share {share:.3g}")
    # A share a little above 1 is fitting noise and is taken as 1, with a note; beyond 1.05 the fit fails above.
    if share > 1.0:
        print(f"note: range200={stage.range200}: fitted gate share {share:.4f} taken as 1", file=sys.stderr)
    stage.gate_tau = tau
    stage.gate_fit = share
    stage.gate_share = min(share, 1.0)
    return stage


# BACK END

def back_end(cells, vdd, vddh, x_trip):
    """inv1, inv2, level shifter and driver, with X ramped through inv1's trip at several slopes."""
    points = [(0.0, x_trip + BACK_SPAN)]
    marks = []
    now = BACK_HOLD
    level = x_trip + BACK_SPAN
    for slope in BACK_SLOPES:
        for direction in (1, -1):                  # X falling makes GATE rise
            duration = 2 * BACK_SPAN / slope
            target = x_trip - direction * BACK_SPAN
            points += [(now, level), (now + duration, target)]
            marks.append((slope, direction, now + duration / 2))
            now += duration + BACK_HOLD
            level = target
    stop = now
    pwl = " ".join(f"{time:.6g} {value:.6f}" for time, value in points)
    a, y, ah = "xdut.a", "xdut.y", cells.core_node("xbias.ah")
    deck = "\n".join([
        cells.preamble("Spordel model, back end", 0),
        "VEN en_drive 0 {vdd}",
        "IIN ref in_source dc 0",
        f"VIN in 0 dc {vdd / 2:.6f}",
        f"VX {cells.core_node('x')} 0 pwl({pwl})",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save v({a}) v({y}) v(gate) v({ah})",
        f"tran 0.01n {stop:.6g} 0 0.05n",
        f"wrdata back.txt v({a}) v({y}) v(gate) v({ah})",
        ".endc", ".end", "",
    ])
    run(cells, "back", deck)
    t, v_a, v_y, v_gate, v_ah = table(cells, "back.txt", 5)

    def crossing(signal, level, direction, after):
        times, directions = meter.crossings(t, signal - level)
        found = times[(directions == direction) & (times > after)]
        if len(found) == 0:
            raise SimulationError(f"no {'rising' if direction > 0 else 'falling'} crossing after {after:.4g} s")
        return found[0]

    inverters, shifter, driver, hysteresis = ({1: [], -1: []} for _ in range(4))
    for slope, direction, t_x in marks:
        # A, Y and AH move with X, GATE against it.
        t_a = crossing(v_a, vdd / 2, -direction, t_x - 2e-9)
        t_y = crossing(v_y, vddh / 2, -direction, t_a - 2e-9)
        t_gate = crossing(v_gate, vddh / 2, direction, t_y - 2e-9)
        t_ah = crossing(v_ah, vdd / 2, -direction, t_x - 2e-9)
        if not t_x < t_a < t_y < t_gate:
            raise SimulationError(f"back-end edges out of order at {slope:.3g} V/s")
        inverters[direction].append(t_a - t_x)
        shifter[direction].append(t_y - t_a)
        driver[direction].append(t_gate - t_y)
        hysteresis[direction].append(t_ah - t_x)
    arrays = [{key: np.array(value) for key, value in group.items()}
              for group in (inverters, shifter, driver, hysteresis)]
    return BackEnd(np.array(BACK_SLOPES), *arrays)


# NOISE

NOISE_FIGURES = ("in_rms_na", "in_density_pa", "trrandom_1ns_na", "transimpedance_kohm")


def noise(cells, range200):
    """The noise bench's own analysis on the drawn core, at zero input."""
    text = (ROOT / "bench" / "noise.sp").read_text()
    lines = text.split("\n")
    replaced = (".include chain.spice", ".param range200=0", ".end")
    keep = [line for line in lines[1:] if line.strip() not in replaced]
    if len(keep) != len(lines) - 1 - len(replaced):
        raise SimulationError("the noise bench no longer has the lines that the model replaces")
    deck = cells.preamble(f"Spordel model, noise, range200={range200}", range200) + "\n".join(keep) + "\n.end\n"
    log = run(cells, f"noise_{range200}", deck)
    return figures(log, NOISE_FIGURES)


# TRANSISTOR DELAY

def transistor_delay(cells, range200, step):
    """The delay bench's stimulus on the whole chain, measured by the product meter."""
    stimulus = (ROOT / "bench" / "delay.spice").read_text().replace("wave.txt", f"delay_{range200}.txt")
    deck = (cells.preamble(f"Spordel model, transistor delay, range200={range200}", range200)
            + f".param istep={step:.6g}\n" + stimulus + "\n.end\n")
    run(cells, f"delay_{range200}", deck)
    path = cells.folder / f"delay_{range200}.txt"
    try:
        t, iin, gate, vddh = meter.read_table(path, 4)
    except meter.MeterError as error:
        raise SimulationError(str(error)) from None
    try:
        return meter.measure_delay(t, iin, gate, vddh, after=250e-9)
    except meter.MeterError as error:
        raise Undecided(str(error)) from None
