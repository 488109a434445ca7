import csv
import sys

from model import blocks, comparator, records
from model.bench import STEPS, characterise
from model.meter import emit
from model.spice import Cells, SimulationError

OVERDRIVES = {
    0: (0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6),
    1: (0.1e-6, 0.3e-6, 1e-6, 2e-6, 3e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6),
}
TRANSISTOR_OVERDRIVES = {0: (0.3e-6, 1e-6, 5e-6, 20e-6), 1: (3e-6, 10e-6, 50e-6, 200e-6)}
IN_BAND = "band"  # GATE did not follow a step that stays inside the hysteresis band


def band_reach(stage):
    """Largest overdrive whose step from -overdrive to +overdrive misses a trip point of the model."""
    trips = comparator.offset(stage)
    return max(trips["trip_rise"], -trips["trip_fall"])


def delays(cells, stage, back):
    """Model and transistor delays per overdrive. Only a step inside the band may go undecided."""
    reach = band_reach(stage)
    rows = []
    for overdrive in OVERDRIVES[stage.range200]:
        inside = overdrive <= reach
        try:
            model = comparator.delay(stage, back, overdrive)["delay"]
        except comparator.NoDecision as error:
            if not inside:
                raise comparator.NoDecision(f"model, {overdrive * 1e6:g} uA outside the band of "
                                            f"{reach * 1e6:.3f} uA: {error}") from None
            model = IN_BAND
        transistors = None
        if overdrive in TRANSISTOR_OVERDRIVES[stage.range200]:
            try:
                transistors = blocks.transistor_delay(cells, stage.range200, overdrive)["delay_ns"] * 1e-9
            except blocks.Undecided as error:
                if not inside:
                    raise SimulationError(f"transistors, {overdrive * 1e6:g} uA outside the model's band of "
                                          f"{reach * 1e6:.3f} uA: {error}") from None
                transistors = IN_BAND
        rows.append((stage.range200, overdrive, model, transistors))
    return rows


def written(delay):
    if delay is None or delay == IN_BAND:
        return "" if delay is None else IN_BAND
    return f"{delay * 1e9:.4f}"


def main():
    try:
        cells = Cells.from_environment()
        levels = blocks.corner_levels(cells)
        stages = {range200: characterise(cells, range200, levels) for range200 in (0, 1)}
        back = blocks.back_end(cells, levels["vdd"], levels["vddh"], stages[0].x_trip)

        sweep = []
        figures = {}
        for range200, stage in stages.items():
            suffix = "200" if range200 else ""
            sweep += delays(cells, stage, back)
            noise = blocks.noise(cells, range200)
            duty, edges = records.pwm(stage, back, noise["trrandom_1ns_na"] * 1e-9)
            result = records.score(duty, edges)
            figures[f"record{suffix}_worst_error_pts"] = result["worst_error_pts"]
            figures[f"record{suffix}_chatter_periods"] = result["chatter"]
            figures[f"record{suffix}_missing_periods"] = result["missing"]
            with open(cells.folder / f"record_{range200}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["duty_pct", "rise_ns", "fall_ns", "edges"])
                for expected, found in zip(duty, edges):
                    times = [time for time, _ in found]
                    rise = f"{times[0] * 1e9:.4f}" if len(found) == 2 else ""
                    fall = f"{times[1] * 1e9:.4f}" if len(found) == 2 else ""
                    writer.writerow([f"{expected * 100:.4f}", rise, fall, len(found)])

        with open(cells.folder / "sweep.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["range200", "overdrive_ua", "model_ns", "transistor_ns"])
            for range200, overdrive, model, transistors in sweep:
                writer.writerow([range200, f"{overdrive * 1e6:g}", written(model), written(transistors)])
        errors = [abs(model - transistors) / transistors * 100
                  for _, _, model, transistors in sweep if isinstance(model, float) and isinstance(transistors, float)]
        if not errors:
            raise SimulationError("no overdrive gave both a model and a transistor delay")
        figures["sweep_worst_error_pct"] = max(errors)
        figures["sweep_compared_points"] = len(errors)
        for range200, stage in stages.items():
            suffix = "200" if range200 else ""
            figures[f"delay{suffix}_ns"] = comparator.delay(stage, back, STEPS[range200])["delay"] * 1e9
    except (SimulationError, comparator.NoDecision) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return emit(figures)


if __name__ == "__main__":
    sys.exit(main())
