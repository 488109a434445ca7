import contextlib
import io
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import meter

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
UA = 1e-6
VDD = 1.2
VDDH = 3.3
NAMES = ["time", "i(vin)", "v(gate)", "v(vddh)", "v(en)", "v(vdd)"]


# WAVEFORM BUILDERS

def sample(stop, step, *waves):
    """Sample piecewise-linear waves, given as (time, value) corners, on one grid.

    The grid holds every corner, rounded to 1 ps, so interpolation between
    samples reproduces each wave exactly.
    """
    corners = [time for wave in waves for time, _ in wave]
    picoseconds = np.round(np.concatenate([np.arange(0, stop, step), [stop], corners]) / 1e-12)
    t = np.unique(picoseconds[(picoseconds >= 0) & (picoseconds <= round(stop / 1e-12))]) * 1e-12
    return [t] + [np.interp(t, *zip(*wave)) for wave in waves]


def toggle(low, high, times, stop, start_high=False, width=1 * NS):
    """Two-level wave that changes state with a linear edge centred on each time."""
    widths = np.broadcast_to(width, len(times))
    level = high if start_high else low
    wave = [(0.0, level)]
    for time, edge in zip(times, widths):
        if time + edge / 2 >= stop:
            break
        wave.append((time - edge / 2, level))
        level = low if level == high else high
        wave.append((time + edge / 2, level))
    wave.append((stop, level))
    return wave


def constant(value, stop):
    return [(0.0, value), (stop, value)]


def write_table(path, *columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in NAMES[: len(columns)]) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def run_meter(kind, path, *options):
    return subprocess.run(
        [sys.executable, "-m", "model.meter", kind, str(path), *map(str, options)],
        cwd=ROOT, capture_output=True, text=True,
    )


def call_meter(kind, path, *options):
    """Same as run_meter, in this process, to keep the suite quick."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = meter.main([kind, str(path), *map(str, options)])
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:")


# DELAY

INPUT_CROSSINGS = [50.5 * NS, 150.5 * NS, 250.5 * NS, 350.5 * NS]
DELAY_STOP = 450 * NS


def delay_record(rise=(3, 3), fall=(5, 5), width=1 * NS, vddh=VDDH, gate_times=None, start_high=False,
                 gate_wave=None):
    """Input steps of +-1 uA with GATE edges at the given delays in ns, at gate_times, or as gate_wave."""
    if gate_times is None:
        delays = [rise[0], fall[0], rise[1], fall[1]]
        gate_times = [time + delay * NS for time, delay in zip(INPUT_CROSSINGS, delays)]
    if gate_wave is None:
        gate_wave = toggle(0.0, vddh, gate_times, DELAY_STOP, start_high, width)
    return sample(
        DELAY_STOP, 0.1 * NS,
        toggle(-1 * UA, 1 * UA, INPUT_CROSSINGS, DELAY_STOP),
        gate_wave,
        constant(vddh, DELAY_STOP),
    )


def test_delay_reads_rise_and_fall_separately(tmp_path):
    record = delay_record()
    expected = {"delay_ns": 5.0, "delay_rise_ns": 3.0, "delay_fall_ns": 5.0, "edge_ns": 0.8}
    measured = figures(run_meter("delay", write_table(tmp_path / "delay.txt", *record)))
    assert measured.keys() == expected.keys()
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, abs=1e-3)
        assert meter.measure_delay(*record)[name] == pytest.approx(value, abs=1e-3)


def test_delay_threshold_follows_vddh(tmp_path):
    record = delay_record(vddh=3.0)
    measured = figures(call_meter("delay", write_table(tmp_path / "delay.txt", *record)))
    assert measured["delay_rise_ns"] == pytest.approx(3.0, abs=1e-3)
    assert measured["delay_fall_ns"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize(
    "rise, fall, worst",
    [
        ((7, 3), (2, 4), {"delay_ns": 7, "delay_rise_ns": 7, "delay_fall_ns": 4}),
        ((3, 7), (4, 2), {"delay_ns": 7, "delay_rise_ns": 7, "delay_fall_ns": 4}),
        ((2, 4), (7, 3), {"delay_ns": 7, "delay_rise_ns": 4, "delay_fall_ns": 7}),
        ((4, 2), (3, 7), {"delay_ns": 7, "delay_rise_ns": 4, "delay_fall_ns": 7}),
    ],
)
def test_delay_picks_worst(rise, fall, worst):
    measured = meter.measure_delay(*delay_record(rise, fall))
    for name, value in worst.items():
        assert measured[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("width", [(2, 1, 1, 1), (1, 1, 1, 2)])
def test_edge_time_picks_worst(width):
    measured = meter.measure_delay(*delay_record(width=np.array(width) * NS))
    assert measured["edge_ns"] == pytest.approx(1.6, abs=1e-3)


def test_edge_time_ignores_foot_and_ringing():
    # a foot over 10 % and a dip under 90 % on the first rising and first falling edge
    ringing = [
        (0, 0), (52.0, 0), (52.2, 0.2), (52.4, 0), (53.4, 1), (53.6, 0.8), (53.8, 1),
        (154.5, 1), (154.7, 0.8), (154.9, 1), (155.9, 0), (156.1, 0.2), (156.3, 0),
    ]
    wave = [(time * NS, level * VDDH) for time, level in ringing]
    wave += toggle(0.0, VDDH, [253.5 * NS, 355.5 * NS], DELAY_STOP)[1:]
    assert meter.measure_delay(*delay_record(gate_wave=wave))["edge_ns"] == pytest.approx(0.8, abs=1e-3)


def test_delay_ignores_crossings_before_after(tmp_path):
    record = delay_record(rise=(30, 3), fall=(5, 5))
    path = write_table(tmp_path / "delay.txt", *record)
    assert figures(call_meter("delay", path))["delay_rise_ns"] == pytest.approx(30, abs=1e-3)
    measured = figures(call_meter("delay", path, "--after", 100e-9))
    assert measured["delay_rise_ns"] == pytest.approx(3, abs=1e-3)


def test_delay_wrong_direction_fails(tmp_path):
    t, iin, gate, vddh = delay_record(gate_times=[53.5 * NS], start_high=True)
    with pytest.raises(meter.MeterError, match="wrong way"):
        meter.measure_delay(t, iin, gate, vddh)
    assert_fails(call_meter("delay", write_table(tmp_path / "delay.txt", t, iin, gate, vddh)))


def test_delay_chatter_fails(tmp_path):
    gate_times = np.array([53.5, 54.5, 56.5, 155.5, 253.5, 355.5]) * NS
    t, iin, gate, vddh = delay_record(gate_times=gate_times, width=0.5 * NS)
    with pytest.raises(meter.MeterError, match="3 GATE crossings"):
        meter.measure_delay(t, iin, gate, vddh)
    assert_fails(call_meter("delay", write_table(tmp_path / "delay.txt", t, iin, gate, vddh)))


def test_delay_swapped_input_fails(tmp_path):
    t, iin, gate, vddh = delay_record()
    with pytest.raises(meter.MeterError):
        meter.measure_delay(t, -iin, gate, vddh)
    assert_fails(call_meter("delay", write_table(tmp_path / "delay.txt", t, -iin, gate, vddh)))


def test_delay_missing_edge_fails(tmp_path):
    t, iin, gate, vddh = delay_record(gate_times=np.array([53.5, 155.5, 253.5]) * NS)
    assert_fails(call_meter("delay", write_table(tmp_path / "delay.txt", t, iin, gate, vddh)))


def test_delay_partial_swing_fails():
    t, iin, gate, vddh = delay_record()
    with pytest.raises(meter.MeterError, match="10 to 90"):
        meter.measure_delay(t, iin, np.minimum(gate, 0.85 * VDDH), vddh)


def test_delay_needs_both_directions(tmp_path):
    path = write_table(tmp_path / "delay.txt", *delay_record())
    assert_fails(call_meter("delay", path, "--after", 300e-9))


# DUTY

PERIOD = 500 * NS
FULL_SCALE = 20 * UA


def duty_record(duties, rise_delay=5 * NS, start_high=False):
    """GATE pulses of the given duty in percent, one per period (None for no pulse).

    A GATE that starts high falls at 100 ns.
    """
    stop = len(duties) * PERIOD
    times = [100 * NS] if start_high else []
    for k, duty in enumerate(duties):
        if duty is not None:
            rise = k * PERIOD + rise_delay
            times += [rise, rise + duty / 100 * PERIOD]
    t, gate, vddh = sample(stop, 0.5 * NS, toggle(0.0, VDDH, times, stop, start_high), constant(VDDH, stop))
    iin = FULL_SCALE * (2 * duties[-1] / 100 - 1) - FULL_SCALE * (2 * (t % PERIOD) / PERIOD - 1)
    return t, iin, gate, vddh


def test_duty_exact(tmp_path):
    record = duty_record([30, 30, 30, 30])
    measured = figures(run_meter("duty", write_table(tmp_path / "duty.txt", *record), "--duty", 30))
    assert measured == pytest.approx({"duty_error_pts": 0, "wrong_periods": 0, "duty_pct": 30}, abs=1e-6)


def test_duty_error_in_points(tmp_path):
    record = duty_record([35, 35, 35, 35])
    measured = figures(call_meter("duty", write_table(tmp_path / "duty.txt", *record), "--duty", 30))
    assert measured["duty_error_pts"] == pytest.approx(5, abs=1e-6)
    assert measured["duty_pct"] == pytest.approx(35, abs=1e-6)
    t, _, gate, vddh = record
    assert meter.measure_duty(t, gate, vddh, 30)["duty_error_pts"] == pytest.approx(5, abs=1e-6)


@pytest.mark.parametrize("duties", [[30, 30, 34, 29], [30, 30, 29, 34]])
def test_duty_picks_worst(duties):
    t, _, gate, vddh = duty_record(duties)
    measured = meter.measure_duty(t, gate, vddh, 30)
    assert measured["duty_error_pts"] == pytest.approx(4, abs=1e-6)
    assert measured["duty_pct"] == pytest.approx(34, abs=1e-6)


def test_duty_missing_pulse_scores_100(tmp_path):
    record = duty_record([30, 30, None, 30])
    measured = figures(run_meter("duty", write_table(tmp_path / "duty.txt", *record), "--duty", 30))
    assert measured == {"duty_error_pts": 100, "wrong_periods": 1}


def test_duty_pulse_across_boundary_is_wrong():
    t, _, gate, vddh = duty_record([30, 30, 30, 30], rise_delay=400 * NS)
    measured = meter.measure_duty(t, gate, vddh, 30)
    assert measured == {"duty_error_pts": 100, "wrong_periods": 3}


def test_duty_skips_settling_periods():
    t, _, gate, vddh = duty_record([None, 30, 30, 30], start_high=True)
    assert meter.measure_duty(t, gate, vddh, 30, skip=0)["wrong_periods"] == 1
    assert meter.measure_duty(t, gate, vddh, 30) == pytest.approx(
        {"duty_error_pts": 0, "wrong_periods": 0, "duty_pct": 30}, abs=1e-6
    )


def test_duty_short_record_fails(tmp_path):
    record = duty_record([30, 30, 30])
    assert_fails(call_meter("duty", write_table(tmp_path / "duty.txt", *record), "--duty", 30))


# OFFSET

RAMP_PEAK = 2 * UA
RAMP_TIME = 2000 * NS
SLOPE = RAMP_PEAK * 2 / RAMP_TIME


def offset_record(trips=(0.3 * UA, -0.1 * UA), delay=0.0, extra=()):
    """Triangle input from -2 uA to +2 uA and back, GATE switching at the trip currents."""
    rise = (trips[0] + RAMP_PEAK) / SLOPE + delay
    fall = RAMP_TIME + (RAMP_PEAK - trips[1]) / SLOPE + delay
    stop = 2 * RAMP_TIME
    return sample(
        stop, 1 * NS,
        [(0.0, -RAMP_PEAK), (RAMP_TIME, RAMP_PEAK), (stop, -RAMP_PEAK)],
        toggle(0.0, VDDH, sorted([rise, fall, *extra]), stop),
        constant(VDDH, stop),
    )


def test_offset_mean_and_hysteresis(tmp_path):
    record = offset_record()
    expected = {"offset_ua": 0.1, "trip_rise_ua": 0.3, "trip_fall_ua": -0.1, "hysteresis_ua": 0.4}
    measured = figures(run_meter("offset", write_table(tmp_path / "offset.txt", *record)))
    assert measured == pytest.approx(expected, abs=1e-5)
    assert meter.measure_offset(*record) == pytest.approx(expected, abs=1e-5)


def test_offset_delay_correction(tmp_path):
    path = write_table(tmp_path / "offset.txt", *offset_record(delay=10 * NS))
    corrected = figures(call_meter("offset", path, "--delay", 10e-9))
    assert corrected["trip_rise_ua"] == pytest.approx(0.3, abs=1e-5)
    assert corrected["trip_fall_ua"] == pytest.approx(-0.1, abs=1e-5)
    late = figures(call_meter("offset", path))
    assert late["trip_rise_ua"] == pytest.approx(0.3 + 10 * NS * SLOPE / UA, abs=1e-5)


def test_offset_double_edge_fails(tmp_path):
    record = offset_record(extra=(1200 * NS, 1210 * NS))
    with pytest.raises(meter.MeterError):
        meter.measure_offset(*record)
    assert_fails(call_meter("offset", write_table(tmp_path / "offset.txt", *record)))


def test_offset_inverted_gate_fails(tmp_path):
    t, iin, gate, vddh = offset_record()
    assert_fails(call_meter("offset", write_table(tmp_path / "offset.txt", t, iin, VDDH - gate, vddh)))


# FUNCTION

FUNCTION_STOP = 1600 * NS
BAND = 2 * UA
GRACE = 40 * NS

MAIN_INPUT = [
    (0, -10 * UA), (200 * NS, -10 * UA), (201 * NS, 10 * UA),
    (500 * NS, 10 * UA), (700 * NS, -10 * UA),
    (900 * NS, -10 * UA), (901 * NS, 10 * UA),
    (1500 * NS, 10 * UA), (1501 * NS, -10 * UA), (FUNCTION_STOP, -10 * UA),
]
MAIN_EN = [1000.5 * NS, 1300.5 * NS]
GOOD_GATE = [210.5 * NS, 610 * NS, 910.5 * NS, 1005 * NS, 1310 * NS, 1510.5 * NS]

# input wanders into the band from 180 ns to 420 ns and returns negative
EXCURSION = [(0, -10 * UA), (100 * NS, -10 * UA), (200 * NS, 0.0), (400 * NS, 0.0), (500 * NS, -10 * UA)]

# input starts inside the band and leaves it at 120 ns
START_IN_BAND = [(0, 0.0), (100 * NS, 0.0), (200 * NS, 10 * UA), (600 * NS, 10 * UA)]


def function_record(gate_times=GOOD_GATE, start_high=False, input_wave=MAIN_INPUT, en_times=MAIN_EN,
                    width=1 * NS):
    """The main record steps up, crosses down slowly, drops EN at positive input and steps down."""
    stop = input_wave[-1][0]
    return sample(
        stop, 0.5 * NS,
        input_wave,
        toggle(0.0, VDDH, gate_times, stop, start_high, width),
        constant(VDDH, stop),
        toggle(0.0, VDD, en_times, stop, start_high=True),
        constant(VDD, stop),
    )


def judge(record, after=0.0):
    return meter.measure_function(*record, BAND, GRACE, after)


def test_function_perfect_chain(tmp_path):
    path = write_table(tmp_path / "function.txt", *function_record())
    measured = figures(run_meter("function", path, "--band", BAND, "--grace", GRACE))
    assert measured == {"errors": 0, "en_low_violations": 0, "wrong_stretches": 0, "edge_errors": 0}


def test_function_gate_high_with_en_low(tmp_path):
    gate_times = [210.5 * NS, 610 * NS, 910.5 * NS, 1510.5 * NS]
    path = write_table(tmp_path / "function.txt", *function_record(gate_times))
    measured = figures(call_meter("function", path, "--band", BAND, "--grace", GRACE))
    assert measured == {"errors": 1, "en_low_violations": 1, "wrong_stretches": 0, "edge_errors": 0}


def test_function_en_low_needs_ten_percent():
    record = function_record()
    t, iin, gate, vddh, en, vdd = record
    lingering = np.where((t > 1006 * NS) & (t < 1200 * NS), 0.2 * VDDH, gate)
    assert judge(record)["errors"] == 0
    assert judge((t, iin, lingering, vddh, en, vdd))["en_low_violations"] == 1


@pytest.mark.parametrize("gate_fall, violations", [(1020.2 * NS, 0), (1020.3 * NS, 1)])
def test_function_stretch_starts_between_samples(gate_fall, violations):
    # EN crosses half VDD at 1000.3 ns, between samples, so the 10 % check starts at 1020.3 ns
    gate_times = [210.5 * NS, 610 * NS, 910.5 * NS, gate_fall, 1310 * NS, 1510.5 * NS]
    width = np.array([1, 1, 1, 0.1, 1, 1]) * NS
    record = function_record(gate_times, en_times=[1000.3 * NS, 1300.5 * NS], width=width)
    assert judge(record)["en_low_violations"] == violations


def test_function_extra_pulse_in_slow_crossing(tmp_path):
    gate_times = sorted(GOOD_GATE + [605 * NS, 607 * NS])
    path = write_table(tmp_path / "function.txt", *function_record(gate_times))
    measured = figures(call_meter("function", path, "--band", BAND, "--grace", GRACE))
    assert measured == {"errors": 1, "en_low_violations": 0, "wrong_stretches": 0, "edge_errors": 1}


def test_function_missing_edge(tmp_path):
    gate_times = [210.5 * NS, 610 * NS, 1310 * NS, 1510.5 * NS]
    path = write_table(tmp_path / "function.txt", *function_record(gate_times))
    measured = figures(call_meter("function", path, "--band", BAND, "--grace", GRACE))
    assert measured == {"errors": 2, "en_low_violations": 0, "wrong_stretches": 1, "edge_errors": 1}


def test_function_stretch_fails_once():
    gate_times = sorted(GOOD_GATE + [300 * NS, 305 * NS, 400 * NS, 405 * NS])
    assert judge(function_record(gate_times)) == {
        "errors": 1, "en_low_violations": 0, "wrong_stretches": 1, "edge_errors": 0,
    }


def test_function_late_edge_is_wrong():
    gate_times = [210.5 * NS, 610 * NS, 945 * NS, 1005 * NS, 1310 * NS, 1510.5 * NS]
    assert judge(function_record(gate_times)) == {
        "errors": 2, "en_low_violations": 0, "wrong_stretches": 1, "edge_errors": 1,
    }


@pytest.mark.parametrize("gate_times, edge_errors", [([], 0), ([250 * NS, 260 * NS], 1)])
def test_function_excursion_into_band(gate_times, edge_errors):
    record = function_record(gate_times, input_wave=EXCURSION, en_times=[])
    assert judge(record) == {
        "errors": edge_errors, "en_low_violations": 0, "wrong_stretches": 0, "edge_errors": edge_errors,
    }


def test_function_pulse_after_en_falls_in_band():
    record = function_record([325 * NS, 335 * NS], input_wave=EXCURSION, en_times=[300.5 * NS])
    assert judge(record) == {"errors": 1, "en_low_violations": 1, "wrong_stretches": 0, "edge_errors": 0}


@pytest.mark.parametrize("gate_times, edge_errors", [([110 * NS], 0), ([30 * NS, 40 * NS, 110 * NS], 1)])
def test_function_record_starting_in_band(gate_times, edge_errors):
    record = function_record(gate_times, input_wave=START_IN_BAND, en_times=[])
    assert judge(record)["edge_errors"] == edge_errors


def test_function_after_skips_settling():
    record = function_record([50 * NS] + GOOD_GATE, start_high=True)
    assert judge(record)["wrong_stretches"] == 1
    assert judge(record, after=100 * NS)["errors"] == 0


# CHANNELS

@pytest.mark.parametrize(
    "name, channel, expected",
    [("offset_ua", 1, "offset1_ua"), ("trip_rise_ua", 2, "trip_rise2_ua"), ("errors", 2, "errors2"),
     ("edge_errors", 1, "edge_errors1"), ("delay_ns", 2, "delay2_ns")],
)
def test_channel_name(name, channel, expected):
    assert meter.channel_name(name, channel) == expected


def test_offset_of_two_channels(tmp_path):
    first = write_table(tmp_path / "first.txt", *offset_record(trips=(0.3 * UA, -0.1 * UA)))
    second = write_table(tmp_path / "second.txt", *offset_record(trips=(-0.2 * UA, -0.6 * UA)))
    measured = figures(run_meter("offset", first, second))
    assert measured == pytest.approx({
        "offset1_ua": 0.1, "trip_rise1_ua": 0.3, "trip_fall1_ua": -0.1, "hysteresis1_ua": 0.4,
        "offset2_ua": -0.4, "trip_rise2_ua": -0.2, "trip_fall2_ua": -0.6, "hysteresis2_ua": 0.4,
        "offset_difference_ua": 0.5,
    }, abs=1e-5)
    swapped = figures(call_meter("offset", second, first))
    assert swapped["offset1_ua"] == pytest.approx(-0.4, abs=1e-5)
    assert swapped["offset_difference_ua"] == pytest.approx(-0.5, abs=1e-5)


def test_offset_needs_exactly_two_channels(tmp_path):
    path = write_table(tmp_path / "offset.txt", *offset_record())
    assert_fails(call_meter("offset", path, path, path))


def test_offset_with_one_bad_channel_fails(tmp_path):
    good = write_table(tmp_path / "good.txt", *offset_record())
    bad = write_table(tmp_path / "bad.txt", *offset_record(extra=(1200 * NS, 1210 * NS)))
    assert_fails(call_meter("offset", good, bad))
    assert_fails(call_meter("offset", bad, good))
    assert_fails(call_meter("offset", good, tmp_path / "absent.txt"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_function_of_two_channels(tmp_path, order):
    extra_pulse = sorted(GOOD_GATE + [605 * NS, 607 * NS])
    missing_edge = [210.5 * NS, 610 * NS, 1310 * NS, 1510.5 * NS]
    records = [function_record(extra_pulse), function_record(missing_edge)]
    paths = [write_table(tmp_path / f"channel{index}.txt", *records[index]) for index in order]
    measured = figures(call_meter("function", *paths, "--band", BAND, "--grace", GRACE))
    extra, missing = (1, 2) if order == (0, 1) else (2, 1)
    assert measured[f"errors{extra}"] == 1
    assert measured[f"wrong_stretches{extra}"] == 0
    assert measured[f"errors{missing}"] == 2
    assert measured[f"wrong_stretches{missing}"] == 1
    totals = {name: measured[name] for name in ("errors", "en_low_violations", "wrong_stretches", "edge_errors")}
    assert totals == {"errors": 3, "en_low_violations": 0, "wrong_stretches": 1, "edge_errors": 2}


def test_delay_takes_one_channel(tmp_path):
    path = write_table(tmp_path / "delay.txt", *delay_record())
    assert_fails(call_meter("delay", path, path))


# EDGES

EDGES_STOP = 600 * NS


def edges_record(gate_wave, vddh=VDDH):
    return sample(
        EDGES_STOP, 0.5 * NS,
        constant(-1 * UA, EDGES_STOP),
        gate_wave,
        constant(vddh, EDGES_STOP),
        constant(VDD, EDGES_STOP),
        constant(VDD, EDGES_STOP),
    )


def test_edges_counts_after(tmp_path):
    wave = toggle(0.0, VDDH, [50 * NS, 200 * NS, 210 * NS, 400 * NS], EDGES_STOP)
    path = write_table(tmp_path / "edges.txt", *edges_record(wave))
    assert figures(run_meter("edges", path)) == {"edges": 4}
    assert figures(call_meter("edges", path, "--after", 100e-9)) == {"edges": 3}
    assert figures(call_meter("edges", path, "--after", 205e-9)) == {"edges": 2}


@pytest.mark.parametrize("height, edges", [(0.47, 0), (0.53, 2)])
def test_edges_threshold_is_half_vddh(height, edges):
    glitch = [(0, 0), (300 * NS, 0), (301 * NS, height * 3.0), (302 * NS, 0), (EDGES_STOP, 0)]
    t, _, gate, vddh, _, _ = edges_record(glitch, vddh=3.0)
    assert meter.measure_edges(t, gate, vddh) == {"edges": edges}


def test_edges_of_a_high_gate():
    wave = toggle(0.0, VDDH, [], EDGES_STOP, start_high=True)
    t, _, gate, vddh, _, _ = edges_record(wave)
    assert meter.measure_edges(t, gate, vddh) == {"edges": 0}
    assert meter.measure_edges(t, VDDH - gate, vddh) == {"edges": 0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_edges_of_two_channels(tmp_path, order):
    waves = [toggle(0.0, VDDH, [100 * NS, 300 * NS, 310 * NS], EDGES_STOP),
             toggle(0.0, VDDH, [250 * NS, 260 * NS, 270 * NS], EDGES_STOP)]
    paths = [write_table(tmp_path / f"channel{index}.txt", *edges_record(waves[index])) for index in order]
    measured = figures(call_meter("edges", *paths, "--after", 150e-9))
    fewer, more = (1, 2) if order == (0, 1) else (2, 1)
    assert measured == {f"edges{fewer}": 2, f"edges{more}": 3, "edges": 5}


def test_edges_bad_input_fails(tmp_path):
    path = write_table(tmp_path / "edges.txt", *edges_record(toggle(0.0, VDDH, [300 * NS], EDGES_STOP)))
    assert_fails(call_meter("edges", path, "--after", 700e-9))
    assert_fails(call_meter("edges", tmp_path / "absent.txt"))
    assert_fails(call_meter("edges", write_table(tmp_path / "delay.txt", *delay_record())))
    lines = path.read_text().splitlines(keepends=True)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(garble(lines, 40, "0.3.3")))
    assert_fails(call_meter("edges", garbled))


# BAD INPUT

def good_delay_table(tmp_path):
    return write_table(tmp_path / "delay.txt", *delay_record()).read_text().splitlines(keepends=True)


def garble(lines, index, text):
    fields = lines[index].split()
    fields[2] = text
    lines[index] = " ".join(fields) + "\n"
    return lines


BAD_TABLES = {
    "wrong column count": lambda lines: [lines[0].rstrip() + " v(en)\n"] + lines[1:],
    "short row": lambda lines: lines[:10] + [" ".join(lines[10].split()[:3]) + "\n"] + lines[11:],
    "garbled number": lambda lines: garble(lines, 20, "3.3x0"),
    "nan": lambda lines: garble(lines, 20, "nan"),
    "infinite": lambda lines: garble(lines, 20, "inf"),
    "decreasing time": lambda lines: lines[:30] + [lines[31], lines[30]] + lines[32:],
    "header only": lambda lines: lines[:1],
    "empty": lambda lines: [],
    "no header": lambda lines: lines[1:],
}


@pytest.mark.parametrize("fault", BAD_TABLES)
def test_bad_table_fails(tmp_path, fault):
    path = tmp_path / "bad.txt"
    path.write_text("".join(BAD_TABLES[fault](good_delay_table(tmp_path))))
    with pytest.raises(meter.MeterError):
        meter.read_table(path, 4)
    assert_fails(run_meter("delay", path))


def test_missing_file_fails(tmp_path):
    assert_fails(run_meter("delay", tmp_path / "absent.txt"))


def test_function_needs_six_columns(tmp_path):
    path = write_table(tmp_path / "function.txt", *function_record()[:4])
    assert_fails(call_meter("function", path, "--band", BAND, "--grace", GRACE))


def test_bad_options_fail(tmp_path):
    path = write_table(tmp_path / "duty.txt", *duty_record([30, 30, 30, 30]))
    assert_fails(call_meter("duty", path))
    assert_fails(call_meter("duty", path, "--duty", "nan"))
    assert_fails(call_meter("duty", path, "--duty", 30, "--skip", 4))
    assert_fails(call_meter("noise", path))
