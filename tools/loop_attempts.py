#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import iq_sweep as sweep
from kit import corners

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/spordel.toml"

# CORNERS
CORNERS = corners()
SLOW = ("ss_cold", "ss_hot")
TYPICAL = "tt"
RANGES = (0, 1)
FULL_SCALE_UA = {0: 20.0, 1: 200.0}

# ATTEMPTS
# The drawn follower unit is 2 um by 0.13 um in two fingers, and the drawn inverter PMOS widths are 6 um
# (input inverter) and 3 um (cc_inv), both in 1.5 um fingers.
DRAWN_UNIT = "w=2u l=0.13u ng=2"
FOLLOWERS = [f"XF{kind}{index}" for kind in "NP" for index in range(10)]
REPLICAS = [f"XR{kind}{index}" for kind in "NP" for index in range(1, 5)]
INVERTER_PMOS = {"cc_input": ("XPI", 6.0, 4), "cc_inv": ("XP1", 3.0, 2)}


@dataclass(frozen=True)
class Attempt:
    name: str
    about: str
    width: int = 1  # follower and replica units, times the drawn unit
    pmos: float = 1.0  # input inverter and cc_inv PMOS, times the drawn width
    body_on_in: bool = False
    recorded: bool = True  # one of the attempts recorded against the loop row


ATTEMPTS = (
    Attempt("drawn", "project as committed", recorded=False),
    Attempt("wide2", "followers and replicas 2x, inverter PMOS 0.7x", width=2, pmos=0.7),
    Attempt("wide5", "followers and replicas 5x, inverter PMOS 0.7x", width=5, pmos=0.7),
    Attempt("body_in", "NMOS bodies on IN and X in isolated wells", body_on_in=True),
    Attempt("body_in_balanced", "as body_in, inverter PMOS 1.2x", pmos=1.2, body_on_in=True, recorded=False),
    Attempt("wide5_body_in", "wide5 and body_in together, inverter PMOS 1.1x", width=5, pmos=1.1,
            body_on_in=True, recorded=False),
)

# ISOLATED WELLS
# One row of units with a dummy unit at each end, 0.51 um per finger (gate and one contacted diffusion),
# inside a P+ tap ring that ties the well to its node. Across the row: 1 um fingers, gate end caps and
# contact heads, and the ring. The ring spacings are Activ space 0.30, tap 0.30 and tap to NWell 0.24 (NW.f).
FINGER_PITCH_UM = 0.51
ROW_END_UM = 0.38
RING_UM = 0.30 + 0.30 + 0.24
WELL_HEIGHT_UM = 3.2
ISOLATION_UM = 2.1  # isolbox outline beyond the inner p-well, from the kit's isolbox model
REVIEW_WELL_FF = 75.0  # the design review's estimate for the ten drawn NMOS units at ss_cold
WELL_CORNERS = (TYPICAL, *SLOW)
OFFSET_TEMPS = (-20, 110)  # typical models, no mismatch


def well_outline(units, width):
    """Inner p-well length and height in um for a row of units of 2 * width fingers."""
    length = (units + 2) * 2 * width * FINGER_PITCH_UM + ROW_END_UM + 2 * RING_UM
    return length, WELL_HEIGHT_UM


class AttemptError(Exception):
    pass


@dataclass
class Result:
    attempt: Attempt
    loop: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    quiescent: float = math.nan
    wells: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    errors: list = field(default_factory=list)


# PATCHES
def replace_once(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise AttemptError(f"{what}: expected one match of '{pattern}', found {count}")
    return text


def resize_units(text, devices, width):
    for device in devices:
        text = replace_once(text, rf"^({device} .*?){re.escape(DRAWN_UNIT)}(?=\s|$)",
                            rf"\g<1>w={2 * width}u l=0.13u ng={2 * width}", device)
    return text


def resize_pmos(text, cell, factor):
    device, drawn, fingers = INVERTER_PMOS[cell]
    finger = drawn * factor / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise AttemptError(f"{device}: {finger:g} um fingers are off the 10 nm grid")
    return replace_once(text, rf"^({device} .*?)w={drawn:g}u(?= l=0\.2u ng={fingers})",
                        rf"\g<1>w={drawn * factor:g}u", device)


def add_before_end(text, cell, line):
    return replace_once(text, rf"^\.ends {cell}$", f"{line}\n.ends {cell}", cell)


def patch(project, attempt, wells):
    paths = {cell: project / "ip" / f"{cell}.spice" for cell in ("cc_pushpull", "cc_input", "cc_inv")}
    texts = {cell: path.read_text() for cell, path in paths.items()}

    if attempt.width != 1:
        texts["cc_pushpull"] = resize_units(texts["cc_pushpull"], FOLLOWERS, attempt.width)
        texts["cc_input"] = resize_units(texts["cc_input"], REPLICAS, attempt.width)
    if attempt.pmos != 1:
        for cell in INVERTER_PMOS:
            texts[cell] = resize_pmos(texts[cell], cell, attempt.pmos)
    if attempt.body_on_in:
        for index in range(10):
            texts["cc_pushpull"] = replace_once(texts["cc_pushpull"], rf"^(XFN{index} IN GNU? VDD) VSS ",
                                                r"\g<1> IN ", f"XFN{index}")
        for index in range(1, 5):
            texts["cc_input"] = replace_once(texts["cc_input"], rf"^(XRN{index} GN GN X) VSS ",
                                             r"\g<1> X ", f"XRN{index}")
        texts["cc_pushpull"] = add_before_end(texts["cc_pushpull"], "cc_pushpull",
                                              f"XWELLIN IN VDD cparasitic c={wells['in_load_ff']:.0f}f")
        texts["cc_input"] = add_before_end(texts["cc_input"], "cc_input",
                                           f"XWELLX X VDD cparasitic c={wells['x_load_ff']:.0f}f")

    for cell, path in paths.items():
        path.write_text(texts[cell])

    # The loop bench found no operating point at zero input for some of the changed stages, so every copy
    # starts its operating points at mid-rail. The drawn copy shows that this moves no figure.
    bench = project / "bench" / "loop.sp"
    bench.write_text(replace_once(bench.read_text(), r"^(\.option itl1=500)$",
                                  r"\g<1>\n.nodeset v(in)={vdd/2} v(xdut.xcore.x)={vdd/2}", "loop.sp"))


def copy_project(commit, project):
    if project.exists():
        shutil.rmtree(project)
    project.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit], capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(project)], input=archive.stdout, check=True)


# WELL CAPACITANCE
def well_deck(corner, length, height):
    setting = CORNERS[corner]
    return sweep.bench_deck(f"isolated p-well, {corner}", corner, setting["temp"], [
        f"XISO well isolation 0 isolbox w={length + ISOLATION_UM:.2f}u l={height + ISOLATION_UM:.2f}u",
        "VWELL well 0 dc {vdd/2} ac 1",  # the well rests with IN and X near mid-rail
        "VISOLATION isolation 0 dc {vdd}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 10meg 10meg",
        "let capacitance = -imag(i(vwell))/(2*pi*real(frequency))",
        "wrdata well.txt capacitance",
        ".endc",
    ])


def well_capacitance(folder, units, width):
    """Largest capacitance over the well corners of the p-well to its isolation, in fF."""
    length, height = well_outline(units, width)
    values = []
    for corner in WELL_CORNERS:
        run = folder / f"well_{units}x{width}_{corner}"
        sweep.run_deck(run, well_deck(corner, length, height), ("well.txt",))
        (value,) = (column[0] for column in sweep.read_named(run / "well.txt", ["capacitance"]))
        if not 0 < value < 1e-11:
            raise AttemptError(f"well capacitance {value:g} F at {corner} is not plausible")
        values.append(value * 1e15)
    return {"length_um": length, "height_um": height, "area_um2": length * height, "ff": max(values)}


def wells_for(attempt, folder):
    if not attempt.body_on_in:
        return {}
    followers = well_capacitance(folder, 10, attempt.width)
    replicas = well_capacitance(folder, 4, attempt.width)
    review = REVIEW_WELL_FF if attempt.width == 1 else 0.0
    return {"in_own": followers, "x_own": replicas,
            "in_load_ff": math.ceil(max(followers["ff"], review)), "x_load_ff": math.ceil(replicas["ff"])}


# IN CAPACITANCE
# A second cc_input and cc_pushpull beside the chain, with every pin but IN held at the chain's rest
# voltages, so the AC current into IN gives the capacitance of the devices on IN alone.
PROBE_NODES = {"vpin": "v(in)", "vpx": "v(xdut.xcore.x)", "vpgn": "v(xdut.xcore.gn)", "vpgp": "v(xdut.xcore.gp)",
               "vpvbn": "v(xdut.xcore.vbn)", "vpvbp": "v(xdut.xcore.vbp)"}
FOLLOWER_CURRENTS = ("@n.xdut.xcore.xpp.xfn0.nsg13_lv_nmos[ids]", "@n.xdut.xcore.xpp.xfp0.nsg13_lv_pmos[ids]")


def capacitance_deck(project, range200):
    return sweep.bench_deck(f"IN capacitance, range200={range200}", TYPICAL, CORNERS[TYPICAL]["temp"], [
        f".param range200={range200}",
        *sweep.expand(project / "bench" / "chain.spice"),
        "VEN en_drive 0 {vdd}",
        "IIN ref in_source dc 0",
        ".nodeset v(in)={vdd/2} v(xdut.xcore.x)={vdd/2}",
        ".option itl1=500",
        "XPROBEIN pin pen penb pvbn pvbp px pgn pgp vdd 0 cc_input",
        "XPROBEPP pin pgn pgp prange pen vdd 0 cc_pushpull",
        *[f"{source.upper()} {source[1:]} 0 dc 0" for source in PROBE_NODES if source != "vpin"],
        "VPIN pin 0 dc 0 ac 1",
        "VPEN pen 0 dc {vdd}",
        "VPENB penb 0 dc 0",
        "VPRANGE prange 0 dc {range200*vdd}",
        ".control",
        "optran 1 1 1 0 1f 0",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata op.txt {' '.join(FOLLOWER_CURRENTS)}",
        *[f"let rest_{source} = {node}" for source, node in PROBE_NODES.items()],
        *[f"alter {source} dc = $&rest_{source}" for source in PROBE_NODES],
        "ac lin 1 10meg 10meg",
        "let capacitance = -imag(i(vpin))/(2*pi*real(frequency))",
        "wrdata capacitance.txt capacitance",
        ".endc",
    ])


def measure_capacitance(project, folder, result):
    for range200 in RANGES:
        run = folder / f"capacitance_range200_{range200}"
        sweep.run_deck(run, capacitance_deck(project, range200), ("op.txt", "capacitance.txt"))
        (value,) = (column[0] for column in sweep.read_named(run / "capacitance.txt", ["capacitance"]))
        if not 0 < value < 1e-11:
            raise AttemptError(f"IN capacitance {value:g} F on range200={range200} is not plausible")
        result.capacitance[range200] = value * 1e15
        if range200 == 0:
            currents = [abs(column[0]) * 1e6 for column in sweep.read_named(run / "op.txt", FOLLOWER_CURRENTS)]
            result.quiescent = sum(currents) / 2


# SIGN-OFF RUNS
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
POINT = re.compile(r"^loop point: input (?P<input>\S+) uA, .*?loop gain (?P<gain>[-+0-9.eE]+)(?P<open>, loop open)?")


def signoff_sim(project, out, benches, options):
    # The copies change the schematics only, so the drawn core must not stand in for them.
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", *options, "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)

    # Exit 1 says that a row is unmet or has no value, which is expected here, so each run is judged by the
    # figures that it printed instead.
    if result.returncode not in (0, 1):
        raise AttemptError(f"{' '.join(command[:3 + len(benches)])} exited with {result.returncode}")
    return result.stdout


def summaries(stdout):
    """Figures of each run as signoff sim prints them, by bench and place."""
    found = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if not match or match["bench"] == "row":
            continue
        figures = {}
        for item in match["figures"].split(", "):
            pair = FIGURE.match(item)
            if pair is None:
                figures = match["figures"]
                break
            figures[pair[1]] = float(pair[2])
        found[(match["bench"], match["where"])] = figures
    return found


def loop_points(log):
    points = []
    for line in log.read_text().splitlines():
        match = POINT.match(line)
        if match:
            points.append((float(match["input"]), bool(match["open"])))
    return points


def closed_span(points, full_scale):
    """Input range closed on each side of zero, in units of full scale, up to the first open point."""
    span = []
    for sign in (-1, 1):
        side = sorted((value for value in points if value[0] * sign >= 0), key=lambda point: abs(point[0]))
        reach = None
        for value, is_open in side:
            if is_open:
                break
            reach = value
        span.append(None if reach is None else reach / full_scale)
    return span


def run_loop(project, folder, result):
    stdout = signoff_sim(project, folder / "loop", ["loop"], ["--corner", ",".join(SLOW)])
    found = summaries(stdout)
    for corner in SLOW:
        for range200 in RANGES:
            figures = found.get(("loop", f"{corner} range200={range200}"))
            log = folder / "loop" / "spec" / "loop" / f"{corner}_range200_{range200}" / "run.log"
            points = loop_points(log) if log.exists() else []
            where = f"loop {corner} range200={range200}"
            if not isinstance(figures, dict) or not {"open_points", "gn_margin_mv", "gp_margin_mv"} <= set(figures):
                raise AttemptError(f"{where}: {figures or 'no figures printed'}")
            if len(points) != 9:
                raise AttemptError(f"{where}: {len(points)} loop points in run.log, expected 9")
            if sum(is_open for _, is_open in points) != figures["open_points"]:
                raise AttemptError(f"{where}: run.log and the printed open_points disagree")
            in_range = [value for value, is_open in points if is_open and abs(value) <= FULL_SCALE_UA[range200]]
            if bool(in_range) == ("peaking_db" in figures):
                raise AttemptError(f"{where}: peaking printed with open points within FS, or missing without")
            figures = dict(figures, open_in_range=len(in_range),
                           span=closed_span(points, FULL_SCALE_UA[range200]))
            result.loop[(corner, range200)] = figures


def run_delay(project, folder, result):
    found = summaries(signoff_sim(project, folder / "delay", ["delay20", "delay200"],
                                   ["--corner", TYPICAL, "--samples", "0"]))
    for bench in ("delay20", "delay200"):
        figures = found.get((bench, TYPICAL))
        if not isinstance(figures, dict) or "delay_ns" not in figures:
            raise AttemptError(f"{bench} {TYPICAL}: {figures or 'no figures printed'}")
        result.delay[bench] = figures["delay_ns"]


def run_rows(project, folder, result):
    """The other rows that the attempt could move. The duty rows run at ff_hot only, where the drawn copy
    is closest to both limits, and the offset is its systematic part at both temperature ends."""
    lines = []
    for name, benches, options in (
            ("rows", ["delay20", "delay200", "power", "function", "loop"], ["--samples", "0"]),
            ("duty", ["duty20", "duty200"], ["--corner", "ff_hot"])):
        stdout = signoff_sim(project, folder / name, benches, options)
        lines += [line for line in stdout.splitlines() if line.startswith("row ")]
    if not lines:
        raise AttemptError("no row printed")

    bench = project / "bench"
    for temp in OFFSET_TEMPS:
        run = folder / "runs" / f"offset20_tt_{temp}"
        deck = sweep.bench_deck(f"offset20, tt at {temp} C", TYPICAL, temp, sweep.expand(bench / "offset20.sp"))
        sweep.run_deck(run, deck)
        figures = sweep.measure("offset", run / "wave.txt")
        lines.append(f"systematic offset at tt and {temp} C: {figures['offset_ua']:.3f} uA "
                     f"(hysteresis {figures['hysteresis_ua']:.3f} uA)")
    result.rows = lines


# TABLE
def fraction(value):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    return f"{'+' if value > 0 else '-'}{'' if abs(value) == 1 else f'{abs(value):g} '}FS"


def loop_cell(figures):
    low, high = figures["span"]
    closed = f"{fraction(low)} to {fraction(high)}"
    peaking = f"{figures['peaking_db']:.2f} dB" if "peaking_db" in figures else f"open at {figures['open_in_range']} in FS"
    return f"{peaking}; closed {closed}; margins {figures['gn_margin_mv']:.0f}/{figures['gp_margin_mv']:.0f} mV"


def table(results):
    drawn = next((result for result in results if result.attempt.name == "drawn" and not result.errors), None)
    lines = []
    for result in results:
        attempt = result.attempt
        lines.append(f"{attempt.name}: {attempt.about}")
        if result.wells:
            wells = result.wells
            lines.append(f"  wells: IN {wells['in_own']['area_um2']:.0f} um2, {wells['in_own']['ff']:.1f} fF own, "
                         f"{wells['in_load_ff']} fF loaded; X {wells['x_own']['area_um2']:.0f} um2, "
                         f"{wells['x_own']['ff']:.1f} fF own, {wells['x_load_ff']} fF loaded")
        for (corner, range200), figures in sorted(result.loop.items()):
            lines.append(f"  loop {corner} {FULL_SCALE_UA[range200]:g} uA: {loop_cell(figures)}")
        if result.delay:
            lines.append(f"  tt: delay20 {result.delay['delay20']:.2f} ns, delay200 {result.delay['delay200']:.2f} ns, "
                         f"Iq {result.quiescent:.3f} uA per unit")
        if result.capacitance:
            added = ""
            if drawn is not None and drawn.capacitance:
                added = ", added " + " and ".join(f"{result.capacitance[r] - drawn.capacitance[r]:+.1f}" for r in RANGES) + " fF"
            lines.append(f"  tt: IN capacitance {result.capacitance[0]:.1f} fF (20 uA range) and "
                         f"{result.capacitance[1]:.1f} fF (200 uA range){added}")
        lines += [f"  {line}" for line in result.rows]
        lines += [f"  failed: {error}" for error in result.errors]
    return "\n".join(lines) + "\n"


# MAIN
def execute(attempt, out, commit, rows):
    result = Result(attempt)
    folder = out / attempt.name
    project = folder / "project"
    try:
        sweep.write_init(folder)
        result.wells = wells_for(attempt, folder / "runs")
        copy_project(commit, project)
        patch(project, attempt, result.wells)
    except (AttemptError, sweep.SweepError, subprocess.CalledProcessError) as error:
        result.errors.append(f"setting up the copy: {error}")
        return result

    steps = [("loop", run_loop), ("delay", run_delay),
             ("IN capacitance", lambda p, f, r: measure_capacitance(p, f / "runs", r))]
    if rows:
        steps = [("other rows", run_rows)]
    for name, step in steps:
        try:
            step(project, folder, result)
        except (AttemptError, sweep.SweepError) as error:
            result.errors.append(f"{name}: {error}")
    return result


def main():
    parser = argparse.ArgumentParser(description="Run the recorded attempts at closing the input loop at the slow corners.")
    parser.add_argument("--out", default=ROOT / "build" / "loop_attempts", type=Path)
    parser.add_argument("--only", nargs="+", choices=[attempt.name for attempt in ATTEMPTS])
    parser.add_argument("--rows", action="store_true", help="run the other rows on the recorded attempts instead")
    arguments = parser.parse_args()

    problems = sweep.missing_tools(("ngspice", "signoff", "git", "tar"))
    if not (sweep.MODELS / "cornerDIO.lib").exists():
        problems.append(f"kit file {sweep.MODELS / 'cornerDIO.lib'} not found")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        return 1

    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    print(f"copies made from {commit}", flush=True)

    results = []
    for attempt in ATTEMPTS:
        if arguments.only and attempt.name not in arguments.only:
            continue
        if arguments.rows and not attempt.recorded:
            continue
        results.append(execute(attempt, out, commit, arguments.rows))
        print(table(results[-1:]), end="", flush=True)

    text = f"copies made from {commit}\n" + table(results)
    (out / ("rows.txt" if arguments.rows else "table.txt")).write_text(text)
    failures = [f"{result.attempt.name}: {error}" for result in results for error in result.errors]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
