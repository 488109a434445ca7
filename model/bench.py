import argparse
import sys

from model import blocks, comparator, mismatch
from model.meter import emit
from model.spice import Cells, SimulationError

STEPS = {0: 1e-6, 1: 10e-6}  # the delay rows' steps


def characterise(cells, range200, levels):
    """Every block figure of one range that the model needs, from simulations of this corner."""
    stage = blocks.static(cells, range200, levels["vdd"])
    # The small-signal figures are taken at zero input with GATE low, the point that every decision passes.
    start = comparator.state_for(stage, gate_high=False)
    v_in, v_x = comparator.equilibrium(stage, start, 0.0)
    blocks.small_signal(cells, stage, start, v_in, v_x)
    return stage


def predict(stage, back):
    figures = {}
    trips = comparator.offset(stage)
    quiescent = comparator.quiescent(stage)
    sigma, _ = mismatch.offset_sigma(stage, quiescent, trips["hysteresis"] / 2)
    timing = comparator.delay(stage, back, STEPS[stage.range200])
    figures["offset_ua"] = trips["offset"] * 1e6
    figures["hysteresis_ua"] = trips["hysteresis"] * 1e6
    figures["sigma_ua"] = sigma * 1e6
    figures["offset_3sigma_ua"] = (abs(trips["offset"]) + 3 * sigma) * 1e6
    figures["delay_ns"] = timing["delay"] * 1e9
    figures["loop_ns"] = timing["loop"] * 1e9
    figures["back_end_ns"] = timing["back"] * 1e9
    figures["iq_n_ua"] = quiescent["iq_n"] * 1e6
    figures["iq_p_ua"] = quiescent["iq_p"] * 1e6
    figures["c_in_ff"] = stage.c_in * 1e15
    figures["c_x_ff"] = stage.c_x * 1e15
    figures["c_miller_ff"] = stage.c_miller * 1e15
    figures["gate_share"] = stage.gate_fit
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.parse_args(argv)
    try:
        cells = Cells.from_environment()
        levels = blocks.corner_levels(cells)
        stages = {range200: characterise(cells, range200, levels) for range200 in (0, 1)}
        back = blocks.back_end(cells, levels["vdd"], levels["vddh"], stages[0].x_trip)
        figures = {}
        for range200, stage in stages.items():
            suffix = "200" if range200 else ""
            for name, value in predict(stage, back).items():
                head, unit = name.rsplit("_", 1)
                figures[f"{head}{suffix}_{unit}"] = value
            noise = blocks.noise(cells, range200)
            figures[f"noise{suffix}_rms_na"] = noise["in_rms_na"]

        measured = blocks.transistor_delay(cells, 0, STEPS[0])
        figures["transistor_delay_ns"] = measured["delay_ns"]
        figures["delay_error_pct"] = 100 * abs(figures["delay_ns"] - measured["delay_ns"]) / measured["delay_ns"]
    except (SimulationError, comparator.NoDecision, blocks.Undecided) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return emit(figures)


if __name__ == "__main__":
    sys.exit(main())
