import argparse
import math
import sys

import numpy as np

EN_LOW_SETTLE = 20e-9  # GATE must be below 10 % of VDDH this long after EN falls


class MeterError(Exception):
    pass


# TABLE READING

def read_table(path, columns):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeterError(f"cannot read {path}: {error}") from None

    if not lines or not lines[0].split():
        raise MeterError(f"{path}: no header line")
    names = lines[0].split()
    if len(names) != columns:
        raise MeterError(f"{path}: header has {len(names)} columns, expected {columns}")
    if all(_is_number(name) for name in names):
        raise MeterError(f"{path}: first line holds numbers, not vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeterError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeterError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeterError(f"{path}:{number}: value not finite: {line.strip()}")
        rows.append(values)

    if len(rows) < 2:
        raise MeterError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeterError(f"{path}:{number}: time does not increase")
    return table.T


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORM HELPERS

def crossings(t, x):
    """Times and directions (+1, -1) where x passes through zero.

    A sample exactly at zero keeps the sign of the sample before it, so a
    signal that touches zero and turns back does not cross.
    """
    sign = np.sign(x)
    index = np.where(sign != 0, np.arange(len(x)), 0)
    held = sign[np.maximum.accumulate(index)]
    edge = np.flatnonzero((held[:-1] != held[1:]) & (held[:-1] != 0))
    fraction = x[edge] / (x[edge] - x[edge + 1])
    times = t[edge] + fraction * (t[edge + 1] - t[edge])
    return times, held[edge + 1].astype(int)


def _select(times, directions, start, end):
    keep = (times >= start) & (times < end)
    return times[keep], directions[keep]


def _positive(t, x, start, end):
    """True when the piecewise-linear x stays above zero on [start, end]."""
    if end <= start:
        return True
    inside = x[(t > start) & (t < end)]
    ends = np.interp([start, end], t, x)
    return bool(np.all(inside > 0) and np.all(ends > 0))


def _gate_level(gate, vddh, fraction):
    return gate - fraction * vddh


# DELAY

def _transition(levels, t_mid, direction, lower, upper):
    """10-90 % time of the GATE edge that crosses half VDDH at t_mid."""
    (low_times, low_dirs), (high_times, high_dirs) = levels
    if direction > 0:
        first_times, first_dirs, last_times, last_dirs = low_times, low_dirs, high_times, high_dirs
    else:
        first_times, first_dirs, last_times, last_dirs = high_times, high_dirs, low_times, low_dirs

    before = first_times[(first_dirs == direction) & (first_times >= lower) & (first_times <= t_mid)]
    after = last_times[(last_dirs == direction) & (last_times >= t_mid) & (last_times < upper)]
    if len(before) == 0 or len(after) == 0:
        name = "rising" if direction > 0 else "falling"
        raise MeterError(f"{name} GATE edge at {t_mid:.6g} s does not span 10 to 90 % of VDDH")
    return after[0] - before[-1]


def measure_delay(t, iin, gate, vddh, after=0.0):
    input_times, input_dirs = crossings(t, iin)
    keep = input_times >= after
    input_times, input_dirs = input_times[keep], input_dirs[keep]
    if not np.any(input_dirs > 0) or not np.any(input_dirs < 0):
        raise MeterError("need a rising and a falling input crossing after --after")

    gate_times, gate_dirs = crossings(t, _gate_level(gate, vddh, 0.5))
    levels = [crossings(t, _gate_level(gate, vddh, fraction)) for fraction in (0.1, 0.9)]
    ends = np.append(input_times[1:], np.inf)
    delays = {1: [], -1: []}
    edges = []
    for start, end, direction in zip(input_times, ends, input_dirs):
        found_times, found_dirs = _select(gate_times, gate_dirs, start, end)
        if len(found_times) != 1:
            raise MeterError(f"{len(found_times)} GATE crossings after the input crossing at {start:.6g} s")
        if found_dirs[0] != direction:
            raise MeterError(f"GATE moves the wrong way after the input crossing at {start:.6g} s")
        delays[direction].append(found_times[0] - start)

        position = int(np.searchsorted(gate_times, found_times[0]))
        lower = gate_times[position - 1] if position > 0 else t[0]
        upper = gate_times[position + 1] if position + 1 < len(gate_times) else np.inf
        edges.append(_transition(levels, found_times[0], direction, lower, upper))

    rise, fall = max(delays[1]), max(delays[-1])
    return {
        "delay_ns": max(rise, fall) * 1e9,
        "delay_rise_ns": rise * 1e9,
        "delay_fall_ns": fall * 1e9,
        "edge_ns": max(edges) * 1e9,
    }


# DUTY

def measure_duty(t, gate, vddh, duty, period=500e-9, periods=4, skip=1):
    if not period > 0:
        raise MeterError("period must be positive")
    if not 0 <= duty <= 100:
        raise MeterError("duty must lie between 0 and 100 %")
    if not 0 <= skip < periods:
        raise MeterError("no period left to score")
    slack = 1e-9 * period
    if t[0] > skip * period + slack or t[-1] < periods * period - slack:
        raise MeterError(f"record {t[0]:.6g} s to {t[-1]:.6g} s does not cover the scored periods")

    gate_times, gate_dirs = crossings(t, _gate_level(gate, vddh, 0.5))
    scores = []
    for k in range(skip, periods):
        found_times, found_dirs = _select(gate_times, gate_dirs, k * period, (k + 1) * period)
        if list(found_dirs) == [1, -1]:
            measured = (found_times[1] - found_times[0]) / period * 100
            scores.append((abs(measured - duty), measured))
        else:
            scores.append((100.0, None))

    worst = max(range(len(scores)), key=lambda index: scores[index][0])
    figures = {
        "duty_error_pts": scores[worst][0],
        "wrong_periods": sum(1 for _, measured in scores if measured is None),
    }
    if scores[worst][1] is not None:
        figures["duty_pct"] = scores[worst][1]
    return figures


# OFFSET

def measure_offset(t, iin, gate, vddh, after=0.0, delay=0.0):
    window = t >= after
    if np.count_nonzero(window) < 2:
        raise MeterError("fewer than two samples after --after")
    t_window, iin_window = t[window], iin[window]
    if not (iin_window[0] < 0 < iin_window.max() and iin_window[-1] < 0):
        raise MeterError("input does not ramp up through zero and back down")
    top = np.flatnonzero(iin_window == iin_window.max())
    t_peak = 0.5 * (t_window[top[0]] + t_window[top[-1]])

    gate_times, gate_dirs = crossings(t, _gate_level(gate, vddh, 0.5))
    gate_times, gate_dirs = _select(gate_times, gate_dirs, after, np.inf)
    rising = gate_times[gate_dirs > 0]
    falling = gate_times[gate_dirs < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise MeterError(f"{len(rising)} rising and {len(falling)} falling GATE crossings, expected one each")
    if not rising[0] < t_peak <= falling[0]:
        raise MeterError("GATE crossings do not fall on the up and the down ramp")

    trip_times = np.array([rising[0], falling[0]]) - delay
    if np.any(trip_times < t[0]):
        raise MeterError("--delay reaches before the start of the record")
    trip_rise, trip_fall = np.interp(trip_times, t, iin) * 1e6
    return {
        "offset_ua": 0.5 * (trip_rise + trip_fall),
        "trip_rise_ua": trip_rise,
        "trip_fall_ua": trip_fall,
        "hysteresis_ua": trip_rise - trip_fall,
    }


# FUNCTION

UNDEFINED, LOW, HIGH, OFF = -1, 0, 1, 2  # OFF is ideal 0 with EN low


def _runs(t, iin, en, vdd, band):
    """Runs of constant state as (state, start, end), boundaries interpolated."""
    en_level = en - 0.5 * vdd
    above = iin - band
    below = iin + band
    enabled = en_level > 0
    state = np.where(~enabled, OFF, np.where(above > 0, HIGH, np.where(below < 0, LOW, UNDEFINED)))

    conditions = [(en_level, enabled), (above, above > 0), (below, below < 0)]
    starts = [t[0]]
    for i in np.flatnonzero(state[1:] != state[:-1]) + 1:
        times = []
        for level, flag in conditions:
            if flag[i] != flag[i - 1]:
                fraction = level[i - 1] / (level[i - 1] - level[i])
                times.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
        starts.append(min(times))
    ends = starts[1:] + [t[-1]]
    states = np.concatenate(([state[0]], state[1:][state[1:] != state[:-1]]))
    return list(zip(states.tolist(), starts, ends))


def _stretches(runs, after):
    """Merge runs of equal ideal state into stretches, clipped to start at after."""
    stretches = []
    for state, start, end in runs:
        if end <= after:
            continue
        start = max(start, after)
        ideal = LOW if state == OFF else state
        if stretches and stretches[-1]["ideal"] == ideal:
            stretches[-1]["end"] = end
            stretches[-1]["runs"].append((state, start, end))
        else:
            stretches.append({"ideal": ideal, "start": start, "end": end, "runs": [(state, start, end)]})
    return stretches


def measure_function(t, iin, gate, vddh, en, vdd, band, grace, after=0.0):
    if not band > 0 or not grace > 0:
        raise MeterError("band and grace must be positive")
    if t[-1] <= after:
        raise MeterError("no samples after --after")
    stretches = _stretches(_runs(t, iin, en, vdd, band), after)
    if all(stretch["ideal"] == UNDEFINED for stretch in stretches):
        raise MeterError("the ideal GATE state is never defined after --after")

    half = _gate_level(gate, vddh, 0.5)
    tenth = _gate_level(gate, vddh, 0.1)

    # state checks
    en_low_violations = wrong_stretches = 0
    for stretch in stretches:
        ideal, start, end = stretch["ideal"], stretch["start"], stretch["end"]
        if ideal == UNDEFINED:
            continue
        off_ok = all(
            _positive(t, -tenth, run_start + EN_LOW_SETTLE, run_end)
            for state, run_start, run_end in stretch["runs"]
            if state == OFF
        )
        sign = 1 if ideal == HIGH else -1
        if not off_ok:
            en_low_violations += 1
        elif not _positive(t, sign * half, start + grace, end):
            wrong_stretches += 1

    # edge counts
    gate_times, _ = crossings(t, half)
    edge_errors = 0
    for index, stretch in enumerate(stretches):
        if stretch["ideal"] != UNDEFINED:
            continue
        before = stretches[index - 1] if index > 0 else None
        following = stretches[index + 1] if index + 1 < len(stretches) else None
        end = stretch["end"]
        if following is not None:
            settle = EN_LOW_SETTLE if following["runs"][0][0] == OFF else grace
            end = min(following["start"] + settle, following["end"])
        count = np.count_nonzero((gate_times >= stretch["start"]) & (gate_times < end))
        if before is None or following is None:
            edge_errors += int(count > 1)
        else:
            expected = int(before["ideal"] != following["ideal"])
            edge_errors += int(count != expected)

    return {
        "errors": en_low_violations + wrong_stretches + edge_errors,
        "en_low_violations": en_low_violations,
        "wrong_stretches": wrong_stretches,
        "edge_errors": edge_errors,
    }


# EDGES

def measure_edges(t, gate, vddh, after=0.0):
    if t[-1] <= after:
        raise MeterError("no samples after --after")
    times, _ = crossings(t, _gate_level(gate, vddh, 0.5))
    return {"edges": int(np.count_nonzero(times >= after))}


# CHANNELS

UNITS = ("ua", "ns", "pts", "pct")


def channel_name(name, channel):
    """offset_ua becomes offset1_ua, errors becomes errors1."""
    stem, _, unit = name.rpartition("_")
    if stem and unit in UNITS:
        return f"{stem}{channel}_{unit}"
    return f"{name}{channel}"


def combine(kind, records):
    """Figures of several channels: each under its number, then the whole."""
    figures = {}
    for channel, record in enumerate(records, start=1):
        figures |= {channel_name(name, channel): value for name, value in record.items()}
    if kind == "offset":
        if len(records) != 2:
            raise MeterError(f"offset compares two records, got {len(records)}")
        figures["offset_difference_ua"] = records[0]["offset_ua"] - records[1]["offset_ua"]
    else:
        figures |= {name: sum(record[name] for record in records) for name in records[0]}
    return figures


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeterError(message)


def _parser():
    parser = _Parser(prog="python3 -m model.meter")
    kinds = parser.add_subparsers(dest="kind", required=True)

    delay = kinds.add_parser("delay")
    delay.add_argument("file")
    delay.add_argument("--after", type=float, default=0.0)

    duty = kinds.add_parser("duty")
    duty.add_argument("file")
    duty.add_argument("--duty", type=float, required=True)
    duty.add_argument("--period", type=float, default=500e-9)
    duty.add_argument("--periods", type=int, default=4)
    duty.add_argument("--skip", type=int, default=1)

    offset = kinds.add_parser("offset")
    offset.add_argument("file", nargs="+")
    offset.add_argument("--after", type=float, default=0.0)
    offset.add_argument("--delay", type=float, default=0.0)

    function = kinds.add_parser("function")
    function.add_argument("file", nargs="+")
    function.add_argument("--band", type=float, required=True)
    function.add_argument("--grace", type=float, required=True)
    function.add_argument("--after", type=float, default=0.0)

    edges = kinds.add_parser("edges")
    edges.add_argument("file", nargs="+")
    edges.add_argument("--after", type=float, default=0.0)
    return parser


def run(argv):
    options = _parser().parse_args(argv)
    for name, value in vars(options).items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeterError(f"--{name} is not finite")

    if isinstance(options.file, list):
        records = [measure(options, path) for path in options.file]
        return records[0] if len(records) == 1 else combine(options.kind, records)
    return measure(options, options.file)


def measure(options, path):
    if options.kind in ("function", "edges"):
        t, iin, gate, vddh, en, vdd = read_table(path, 6)
        if options.kind == "edges":
            return measure_edges(t, gate, vddh, options.after)
        return measure_function(t, iin, gate, vddh, en, vdd, options.band, options.grace, options.after)

    t, iin, gate, vddh = read_table(path, 4)
    if options.kind == "delay":
        return measure_delay(t, iin, gate, vddh, options.after)
    if options.kind == "duty":
        return measure_duty(t, gate, vddh, options.duty, options.period, options.periods, options.skip)
    return measure_offset(t, iin, gate, vddh, options.after, options.delay)


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.9g}"


def emit(figures):
    """Print the figures as name = value; a figure that is not finite prints nothing and fails."""
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"error: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except MeterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return emit(figures)


if __name__ == "__main__":
    sys.exit(main())
