import numpy as np
import pytest

from model import comparator, records
from model.blocks import BackEnd, Stage

GM = 300e-6        # input inverter
GO = 12e-6
FOLLOWERS = 20e-6
HYSTERESIS = 0.2e-6


def linear_stage(bias=0.0, sink_state="ah_low"):
    v_in = np.round(np.arange(0.5, 0.7001, 0.002), 6)
    v_x = np.round(np.arange(0.0, 1.2001, 0.01), 6)
    grid_in, grid_x = np.meshgrid(v_in, v_x)
    pull = -GM * (grid_in - 0.6) - GO * (grid_x - 0.6)
    source_state = "ah_high" if sink_state == "ah_low" else "ah_low"
    push = {sink_state: FOLLOWERS * (grid_x - grid_in) - HYSTERESIS + bias,
            source_state: FOLLOWERS * (grid_x - grid_in) + HYSTERESIS + bias}
    stage = Stage(range200=0, vdd=1.2, v_in=v_in, v_x=v_x, push=push,
                  pull={"ah_low": pull, "ah_high": pull}, x_trip=0.6)
    stage.c_in, stage.c_miller, stage.c_x = 150e-15, 30e-15, 80e-15
    stage.gate_share, stage.gate_tau = 0.7, 3e-9
    return stage


def flat_back_end(delay=2e-9):
    slopes = np.array([1e6, 1e9])
    share = {1: np.full(2, delay / 2), -1: np.full(2, delay / 2)}
    nothing = {1: np.zeros(2), -1: np.zeros(2)}
    return BackEnd(slopes, share, share, nothing, nothing)


# STATICS

def test_bilinear_is_exact_on_a_plane():
    stage = linear_stage()
    value = comparator.bilinear(stage, stage.pull["ah_low"], 0.6131, 0.4177)
    assert value == pytest.approx(-GM * 0.0131 - GO * (0.4177 - 0.6), rel=1e-9)


@pytest.mark.parametrize("sink_state", ["ah_low", "ah_high"])
def test_trips_and_offset_of_a_linear_stage(sink_state):
    stage = linear_stage(bias=0.05e-6, sink_state=sink_state)
    result = comparator.offset(stage)
    # At X = VDD/2 the inverter holds IN at VDD/2, so each trip is minus F there.
    assert result["trip_rise"] == pytest.approx(0.15e-6, abs=1e-12)
    assert result["trip_fall"] == pytest.approx(-0.25e-6, abs=1e-12)
    assert result["offset"] == pytest.approx(-0.05e-6, abs=1e-12)
    assert result["hysteresis"] == pytest.approx(0.4e-6, abs=1e-12)


def test_equilibrium_moves_x_down_for_positive_input():
    stage = linear_stage()
    state = comparator.state_for(stage, gate_high=False)
    _, low = comparator.equilibrium(stage, state, -1e-6)
    _, high = comparator.equilibrium(stage, state, 1e-6)
    assert low > stage.x_trip > high


def test_equilibrium_outside_the_tables_is_no_decision():
    stage = linear_stage()
    with pytest.raises(comparator.NoDecision):
        comparator.equilibrium(stage, "ah_low", 1.0)


# DYNAMICS

def test_delay_adds_the_back_end_and_needs_overdrive():
    stage = linear_stage()
    fast = comparator.delay(stage, flat_back_end(2e-9), 5e-6)
    slow = comparator.delay(stage, flat_back_end(2e-9), 1e-6)
    assert fast["back"] == pytest.approx(2e-9)
    assert 0 < fast["loop"] < slow["loop"]
    assert slow["delay"] == pytest.approx(slow["loop"] + 2e-9)
    with pytest.raises(comparator.NoDecision):
        comparator.delay(stage, flat_back_end(), 0.1e-6, stop=50e-9)


# RECORDS

def test_score_counts_clean_chatter_and_missing_periods():
    duty = np.array([0.5, 0.5, 0.5, 0.25])
    edges = [[(10e-9, 1), (260e-9, -1)],
             [(10e-9, 1), (20e-9, -1), (30e-9, 1), (260e-9, -1)],
             [],
             [(10e-9, 1), (135e-9, -1)]]
    result = records.score(duty, edges)
    assert result["clean"] == 2 and result["chatter"] == 1 and result["missing"] == 1
    assert result["worst_error_pts"] == pytest.approx(0.0, abs=1e-9)
    swapped = records.score(duty[::-1], edges[::-1])
    assert swapped["worst_error_pts"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_score_reads_the_error_sign_and_size(order):
    duty = np.array([0.2, 0.4])[::order]
    edges = [[(0, 1), (110e-9, -1)], [(0, 1), (195e-9, -1)]][::order]
    result = records.score(duty, edges)
    assert result["worst_error_pts"] == pytest.approx(2.0)
    assert result["mean_error_pts"] == pytest.approx(0.5)
