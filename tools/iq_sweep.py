#!/usr/bin/env python3
import argparse
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The meter is imported from the source tree, so no bytecode may land beside it.
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import meter  # noqa: E402

from kit import MODELS, OSDI, corners  # noqa: E402

# CORNERS
# As locked in the limits file. Passives follow the process (slow takes wcs, fast bcs).
CORNERS = corners()
DELAY_CORNERS = tuple(CORNERS)
LOOP_CORNERS = tuple(CORNERS)
OFFSET_TEMPS = (-20, 27, 110)  # typical models, no mismatch

# POST-PROCESSING
# The same windows as the delay20, delay200 and offset20 benches of the sign-off configuration.
DELAY_AFTER = 250e-9
OFFSET_AFTER = 150e-9

# SWEEP
IQ_UA = (0.25, 0.5, 1.0, 2.0)
DRAWN_IQ_UA = 0.25  # 1 uA battery current over four replica units in ip/cc_input.spice
DRAWN_BATTERY = {
    "XPB": "XPB GN VBP VDD VDD sg13_lv_pmos w=4u l=0.5u",
    "XNB": "XNB GP VBN VSS VSS sg13_lv_nmos w=2u l=1u",
}
LOOP_POINTS = (("zero", 0.0), ("plus_0.1fs", 0.1), ("minus_0.1fs", -0.1), ("plus_0.2fs", 0.2),
               ("minus_0.2fs", -0.2), ("plus_fs", 1.0), ("minus_fs", -1.0), ("plus_1.8fs", 1.8),
               ("minus_1.8fs", -1.8))
AC_START, AC_STOP, AC_PER_DECADE = 1e3, 1e11, 40
ROLLOFF_DB = -20  # the response must fall this far below its low-frequency value before AC_STOP
LOW_FLAT = 0.01  # the first decade must be flat to 1 %
TRACKING = 0.5  # a follower gate that follows X by less than this is pinned, and the loop is open
DECIDED = 0.1  # A must lie this fraction of VDD away from mid-rail

# Starting guesses for the operating point, tried in turn while the previous one needed a transient op
# or settled with A near mid-rail. The first puts IN and X at mid-rail, where they balance. A starts
# at the rail that the sign of the input asks for, and at zero input at either rail.
LOOP_STARTS = (("v(in)", "v(xdut.xcore.x)"), (), ("v(in)",))

OP_VECTORS = ("v(xdut.a)", "v(xdut.xcore.gn)", "v(xdut.xcore.gp)", "v(in)", "v(vdd)",
              "@n.xdut.xcore.xpp.xfn0.nsg13_lv_nmos[ids]", "@n.xdut.xcore.xpp.xfp0.nsg13_lv_pmos[ids]")

CELLS = ("cc_bias", "cc_input", "cc_pushpull", "cc_inv", "cc_core", "ls_hv", "drv_hv", "spordel")
FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|iteration limit reached|"
    r"^Too (few|many) parameters for subcircuit|Transient op|on non-existent node", re.I | re.M)


class SweepError(Exception):
    pass


class OperatingPointError(SweepError):
    pass


@dataclass
class Run:
    iq: float
    bench: str
    corner: str
    temp: float
    folder: Path
    decks: tuple
    range200: int = 0
    point: str = ""
    fraction: float = 0.0
    figures: dict = field(default_factory=dict)
    error: str = ""


# BATTERY SOURCES
def battery_lines(iq):
    """XPB and XNB scaled with Iq in whole fingers of their drawn width where possible."""
    scale = iq / DRAWN_IQ_UA
    if scale not in (1, 2, 4, 8):
        raise SweepError(f"Iq {iq} uA is not a width step of the battery sources")
    fingers = int(scale)
    current = 4 * iq
    return {
        "XPB": f"XPB GN VBP VDD VDD sg13_lv_pmos w={4 * fingers:g}u l=0.5u ng={fingers}"
               f"  ; {current:g} uA, {scale:g} times PREF",
        "XNB": f"XNB GP VBN VSS VSS sg13_lv_nmos w={2 * fingers:g}u l=1u ng={fingers}"
               f"  ; {current:g} uA, {scale:g} times NPREF",
    }


def read_sources():
    """Every file that a deck includes, read once so that all Iq points see the same design."""
    sources = {f"ip/{cell}.spice": (ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS}
    for deck in sorted((ROOT / "bench").iterdir()):
        if deck.is_file():
            sources[f"bench/{deck.name}"] = deck.read_text()

    # The scaling assumes the drawn battery sources, so a changed cc_input stops the sweep.
    text = sources["ip/cc_input.spice"]
    for name, drawn in DRAWN_BATTERY.items():
        if len(re.findall(rf"^{re.escape(drawn)}\s*(;.*)?$", text, flags=re.M)) != 1:
            raise SweepError(f"cc_input: {name} is no longer drawn as '{drawn}'")
    return sources


def copy_blocks(iq, folder, sources):
    for path in (folder / "ip", folder / "bench"):
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
    for name, text in sources.items():
        if name == "ip/cc_input.spice" and iq != DRAWN_IQ_UA:
            for device, line in battery_lines(iq).items():
                text = re.sub(rf"^{device} .*$", line, text, flags=re.M)
        (folder / name).write_text(text)


# DECKS
def header(corner, temp):
    setting = CORNERS[corner]
    process, passives = setting["process"], setting["passives"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passives}",
                "CAP": f"cap_{passives}", "HBT": f"hbt_{passives}", "DIO": f"dio_{process}"}
    lines = [f".lib {MODELS / f'corner{name}.lib'} {section}" for name, section in sections.items()]
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {temp:g}",
              f".param vdd={setting['vdd']:g}", f".param vddh={setting['vddh']:g}"]
    return lines


def expand(path):
    """Lines of a bench file with its includes written out and its title, model cards and .end left off."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if path.suffix == ".sp" and number == 0:
            continue
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if target.parent.name == "ip":
                lines.append(f".include {target}")
            else:
                lines += expand(target)
        elif words and words[0].lower() in (".lib", ".end"):
            continue
        else:
            lines.append(line)
    return lines


def bench_deck(title, corner, temp, body):
    return "\n".join([title, *header(corner, temp), *body, ".end", ""])


def loop_body(bench, range200, fraction, start, a_high):
    fs = 20e-6 * (10 if range200 else 1)
    nodeset = [f"{node}={{vdd/2}}" for node in start] + [f"v(xdut.a)={'{vdd}' if a_high else '0'}"]
    return [
        f".param range200={range200}",
        *expand(bench / "chain.spice"),
        "VEN en_drive 0 {vdd}",
        f"IIN ref in_source dc {fraction * fs:g} ac 1",
        f".nodeset {' '.join(nodeset)}",
        # The VDD-good mirror of the level shifter runs at nanoamps at ss_cold and can need more than
        # the default 100 Newton iterations.
        ".option itl1=500",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata op.txt {' '.join(OP_VECTORS)}",
        "save xdut.xcore.gn xdut.xcore.gp xdut.xcore.x",
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "let gain = mag(v(xdut.xcore.gn))",
        *[f"let {node}_{part} = {part}(v(xdut.xcore.{node}))" for node in ("gn", "gp", "x") for part in ("real", "imag")],
        "wrdata ac.txt gain gn_real gn_imag gp_real gp_imag x_real x_imag",
        ".endc",
    ]


# RUNS
def write_init(folder):
    """The .spiceinit that run_deck finds two levels above each run folder."""
    osdi = [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *osdi]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_deck(folder, deck, outputs=("wave.txt", "op.txt", "ac.txt")):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*outputs, "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}")
    found = FAILURE.search(log)
    if found:
        error = OperatingPointError if found.group(0).lower() == "transient op" else SweepError
        raise error(f"ngspice log: {found.group(0).strip()}")


def simulate(run, deck):
    run_deck(run.folder, deck)


def measure(kind, wave):
    try:
        t, iin, gate, vddh = meter.read_table(wave, 4)
        if kind == "delay":
            figures = meter.measure_delay(t, iin, gate, vddh, DELAY_AFTER)
        else:
            figures = meter.measure_offset(t, iin, gate, vddh, OFFSET_AFTER)
    except meter.MeterError as error:
        raise SweepError(f"meter {kind}: {error}") from None
    if not all(math.isfinite(value) for value in figures.values()):
        raise SweepError(f"meter {kind}: a figure came out not finite")
    return {name: float(value) for name, value in figures.items()}


def read_named(path, names):
    """Columns of a wrdata table picked by their header names."""
    if not path.exists():
        raise SweepError(f"{path.name} not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SweepError(f"{path.name}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name}: ragged or non-finite table")
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError(f"{path.name}: no column {', '.join(missing)}")
    return [data[:, header.index(name)] for name in names]


def loop_figures(run):
    a, gn, gp, node_in, vdd, drain_n, drain_p = (column[0] for column in read_named(run.folder / "op.txt", OP_VECTORS))

    # A failed operating point leaves IN far from mid-rail, as in the loop bench.
    if abs(node_in - vdd / 2) > vdd / 4:
        raise OperatingPointError(f"operating point refused, IN rests at {node_in:.3f} V")

    # Positive input current holds A low. Near a trip point A is not full swing, so it is judged
    # against mid-rail, where the hysteresis steering and the level shifter decide. A point that
    # settles with A close to mid-rail is the unstable balance of the hysteresis loop.
    low, high = a < (0.5 - DECIDED) * vdd, a > (0.5 + DECIDED) * vdd
    if not (low or high) or (run.fraction > 0 and not low) or (run.fraction < 0 and not high):
        raise OperatingPointError(f"A rests at {a:.3f} V, not on the side of the input sign")

    names = ["frequency", "gain", "gn_real", "gn_imag", "gp_real", "gp_imag", "x_real", "x_imag"]
    frequency, gain, *parts = read_named(run.folder / "ac.txt", names)
    gn_ac, gp_ac, x_ac = (complex(real[0], imaginary[0]) for real, imaginary in zip(parts[0::2], parts[1::2]))
    if x_ac == 0:
        raise SweepError("X does not move at the lowest frequency")
    track_n, track_p = (gn_ac / x_ac).real, (gp_ac / x_ac).real
    open_loop = min(track_n, track_p) < TRACKING

    # An open point gives no peaking, so its response is not held to the sweep checks.
    decade = frequency < 10 * AC_START
    if not open_loop and np.ptp(gain[decade]) > LOW_FLAT * gain[0]:
        raise SweepError("response not flat over the first decade")
    if not open_loop and 20 * math.log10(gain[-1] / gain[0]) > ROLLOFF_DB:
        raise SweepError("response has not rolled off by the end of the sweep")
    peak = int(np.argmax(gain))
    return {
        "peaking_db": 20 * math.log10(gain[peak] / gain[0]),
        "peak_hz": float(frequency[peak]),
        "gain_ohm": float(gain[0]),
        "track_n": track_n,
        "track_p": track_p,
        "open": float(open_loop),
        "gn_margin_v": float(vdd - gn),
        "gp_margin_v": float(gp),
        "in_rest_mv": float((node_in - vdd / 2) * 1e3),
        "a_high": float(high),
        "follower_n_ua": float(abs(drain_n) * 1e6),
        "follower_p_ua": float(abs(drain_p) * 1e6),
    }


def execute(run):
    try:
        if run.bench.startswith("delay"):
            simulate(run, run.decks[0])
            run.figures = measure("delay", run.folder / "wave.txt")
        elif run.bench == "offset20":
            simulate(run, run.decks[0])
            run.figures = measure("offset", run.folder / "wave.txt")
        else:
            for attempt, deck in enumerate(run.decks):
                try:
                    simulate(run, deck)
                    run.figures = loop_figures(run)
                    run.figures["start"] = float(attempt)
                    break
                except OperatingPointError as error:
                    if attempt + 1 == len(run.decks):
                        raise SweepError(f"{error}, at every one of {len(run.decks)} starting points") from None
    except SweepError as error:
        run.error = str(error)
    return run


# PLAN
def plan(out, sources):
    runs = []
    for iq in IQ_UA:
        folder = out / f"{iq:g}"
        copy_blocks(iq, folder, sources)
        bench = folder / "bench"

        for name in ("delay20", "delay200"):
            for corner in DELAY_CORNERS:
                temp = CORNERS[corner]["temp"]
                deck = bench_deck(f"Iq {iq:g} uA, {name}, {corner}", corner, temp, expand(bench / f"{name}.sp"))
                runs.append(Run(iq, name, corner, temp, folder / "runs" / f"{name}_{corner}", (deck,)))

        for temp in OFFSET_TEMPS:
            deck = bench_deck(f"Iq {iq:g} uA, offset20, tt at {temp} C", "tt", temp, expand(bench / "offset20.sp"))
            runs.append(Run(iq, "offset20", "tt", temp, folder / "runs" / f"offset20_tt_{temp}", (deck,)))

        for range200 in (0, 1):
            loop = f"loop{200 if range200 else 20}"
            for corner in LOOP_CORNERS:
                temp = CORNERS[corner]["temp"]
                for point, fraction in LOOP_POINTS:
                    title = f"Iq {iq:g} uA, loop, {'200' if range200 else '20'} uA range, {corner}, {point}"
                    branches = (False, True) if fraction == 0 else (fraction < 0,)
                    decks = tuple(bench_deck(title, corner, temp, loop_body(bench, range200, fraction, start, a_high))
                                  for start in LOOP_STARTS for a_high in branches)
                    runs.append(Run(iq, loop, corner, temp, folder / "runs" / f"{loop}_{corner}_{point}",
                                    decks, range200, point, fraction))
    return runs


# RESULTS
def summary(runs):
    """One row per Iq. A figure that could not be taken is left out and listed in failed, with its
    reason and whether a run failed for it (those are reported run by run)."""
    rows = {iq: {"iq_ua": iq} for iq in IQ_UA}
    failed = {}
    for run in runs:
        row = rows[run.iq]
        if run.bench.startswith("delay"):
            key = f"{run.bench}_{run.corner}_ns"
            if run.error:
                failed[(run.iq, key)] = (run.error, True)
            else:
                row[key] = run.figures["delay_ns"]
        elif run.bench == "offset20":
            keys = (f"offset20_tt_{run.temp:g}C_ua", f"hysteresis20_tt_{run.temp:g}C_ua")
            if run.error:
                for key in keys:
                    failed[(run.iq, key)] = (run.error, True)
            else:
                row[keys[0]] = run.figures["offset_ua"]
                row[keys[1]] = run.figures["hysteresis_ua"]

    # Peaking is the worst over the points where both follower gates still follow X. Points where
    # one is pinned at its rail are counted instead, because their ratio compares feedthrough with
    # a near-zero low-frequency value. Nothing is reported for a group in which any point failed.
    loops = {}
    for run in runs:
        if run.bench.startswith("loop"):
            loops.setdefault((run.iq, run.bench, run.corner), []).append(run)
    for (iq, bench, corner), group in loops.items():
        prefix = f"{bench}_{corner}"
        keys = [f"{prefix}_peaking_db", f"{prefix}_open_points", f"{prefix}_zero_peaking_db",
                f"{prefix}_gn_margin_v", f"{prefix}_gp_margin_v", f"{prefix}_iq_ua"]
        broken = [run for run in group if run.error]
        if broken:
            for key in keys:
                failed[(iq, key)] = ("; ".join(f"{run.point}: {run.error}" for run in broken), True)
            continue
        zero = next(run for run in group if run.point == "zero")
        closed = [run for run in group if not run.figures["open"]]
        if closed:
            worst = max(closed, key=lambda run: run.figures["peaking_db"])
            rows[iq][keys[0]] = worst.figures["peaking_db"]
            rows[iq][f"{prefix}_peaking_point"] = worst.point
        else:
            failed[(iq, keys[0])] = ("the loop is open at every point", False)
        rows[iq][keys[1]] = sum(1 for run in group if run.figures["open"])
        rows[iq][keys[2]] = zero.figures["peaking_db"]
        rows[iq][keys[3]] = zero.figures["gn_margin_v"]
        rows[iq][keys[4]] = zero.figures["gp_margin_v"]
        rows[iq][keys[5]] = 0.5 * (zero.figures["follower_n_ua"] + zero.figures["follower_p_ua"])
    return rows, failed


def columns():
    names = ["iq_ua"]
    names += [f"{bench}_{corner}_ns" for bench in ("delay20", "delay200") for corner in DELAY_CORNERS]
    names += [f"offset20_tt_{temp:g}C_ua" for temp in OFFSET_TEMPS]
    names += [f"hysteresis20_tt_{temp:g}C_ua" for temp in OFFSET_TEMPS]
    for bench in ("loop20", "loop200"):
        for corner in LOOP_CORNERS:
            names += [f"{bench}_{corner}_{kind}" for kind in
                      ("peaking_db", "peaking_point", "open_points", "zero_peaking_db")]
    names += [f"loop20_{corner}_iq_ua" for corner in LOOP_CORNERS]
    names += [f"loop20_{corner}_{rail}_margin_v" for corner in LOOP_CORNERS for rail in ("gn", "gp")]
    return names


def cell(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def write_csv(path, rows, names):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for iq in IQ_UA:
            writer.writerow([cell(rows[iq][name]) if name in rows[iq] else "failed" for name in names])


def write_points(path, runs):
    names = ["iq_ua", "bench", "corner", "temp_c", "point", "figure", "value"]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for run in runs:
            where = [f"{run.iq:g}", run.bench, run.corner, f"{run.temp:g}", run.point]
            if run.error:
                writer.writerow([*where, "error", run.error])
                continue
            for figure, value in run.figures.items():
                writer.writerow([*where, figure, f"{value:.6g}"])


def write_sources(path, sources):
    lines = [f"{hashlib.sha256(text.encode()).hexdigest()[:16]}  {name}" for name, text in sorted(sources.items())]
    path.write_text("\n".join(lines) + "\n")


# SHORT TABLE
def worst(row, keys, corners, largest=True):
    """Worst value over corners and the corner it belongs to, or None when any corner failed."""
    if not keys or any(key not in row for key in keys):
        return None
    values = [row[key] for key in keys]
    index = int(np.argmax(values) if largest else np.argmin(values))
    return values[index], corners[index]


def table(rows, failed):
    lines = [("figure", [f"Iq {iq:g} uA" for iq in IQ_UA])]

    def add(label, texts):
        lines.append((label, texts))

    def missing(iq, keys):
        # a peaking figure that is missing only because the loop is open everywhere says so
        causes = [failed[(iq, key)] for key in keys if (iq, key) in failed]
        return "failed (open)" if causes and not any(from_run for _, from_run in causes) else "failed"

    def single(label, name, digits, unit):
        add(label, [f"{rows[iq][name]:.{digits}f} {unit}" if name in rows[iq] else missing(iq, [name])
                    for iq in IQ_UA])

    def worst_row(label, template, corners, digits, unit, largest=True):
        texts = []
        for iq in IQ_UA:
            keys = [template.format(corner=corner) for corner in corners]
            found = worst(rows[iq], keys, corners, largest)
            texts.append(missing(iq, keys) if found is None else f"{found[0]:.{digits}f} {unit} {found[1]}")
        add(label, texts)

    for corner in ("tt", "ss_cold", "ss_hot"):
        single(f"Iq per unit, {corner}", f"loop20_{corner}_iq_ua", 3, "uA")
    worst_row("delay20, worst", "delay20_{corner}_ns", DELAY_CORNERS, 2, "ns")
    worst_row("delay200, worst", "delay200_{corner}_ns", DELAY_CORNERS, 2, "ns")
    for temp in OFFSET_TEMPS:
        single(f"offset20, tt {temp} C", f"offset20_tt_{temp:g}C_ua", 3, "uA")
    worst_row("peaking 20 uA range, worst", "loop20_{corner}_peaking_db", LOOP_CORNERS, 2, "dB")
    worst_row("peaking 200 uA range, worst", "loop200_{corner}_peaking_db", LOOP_CORNERS, 2, "dB")
    for bench in ("loop20", "loop200"):
        texts = []
        for iq in IQ_UA:
            counts = [rows[iq].get(f"{bench}_{corner}_open_points") for corner in LOOP_CORNERS]
            texts.append("failed" if None in counts else f"{sum(counts):g} of {len(LOOP_POINTS) * len(LOOP_CORNERS)}")
        add(f"open points, {bench[4:]} uA range", texts)
    worst_row("GN margin, worst", "loop20_{corner}_gn_margin_v", LOOP_CORNERS, 3, "V", largest=False)
    worst_row("GP margin, worst", "loop20_{corner}_gp_margin_v", LOOP_CORNERS, 3, "V", largest=False)

    label_width = max(len(label) for label, _ in lines) + 2
    cell_width = max(len(text) for _, texts in lines for text in texts) + 2
    return "\n".join(f"{label:<{label_width}}" + "".join(f"{text:>{cell_width}}" for text in texts)
                     for label, texts in lines) + "\n"


# MAIN
def missing_tools(commands=("ngspice",)):
    problems = [f"kit file {path} not found" for path in (MODELS / "cornerMOSlv.lib", OSDI / "psp103.osdi")
                if not path.exists()]
    problems += [f"{command} not found" for command in commands if shutil.which(command) is None]
    return problems


def main():
    parser = argparse.ArgumentParser(description="Sweep the follower quiescent current against delay, offset and loop peaking.")
    parser.add_argument("--out", default=ROOT / "build" / "iq_sweep", type=Path)
    parser.add_argument("--jobs", default=2, type=int, choices=(1, 2))
    arguments = parser.parse_args()

    problems = missing_tools()
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        return 1
    try:
        sources = read_sources()
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("iq_sweep.csv", "points.csv", "table.txt", "sources.txt"):
        (out / stale).unlink(missing_ok=True)
    for iq in IQ_UA:
        write_init(out / f"{iq:g}")
    write_sources(out / "sources.txt", sources)

    runs = plan(out, sources)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(execute, runs))

    rows, failed = summary(runs)
    write_csv(out / "iq_sweep.csv", rows, columns())
    write_points(out / "points.csv", runs)
    text = table(rows, failed)
    (out / "table.txt").write_text(text)
    print(text, end="")

    for run in runs:
        if run.error:
            print(f"error: Iq {run.iq:g} uA, {run.folder.name}: {run.error}", file=sys.stderr)
    for (iq, key), (reason, from_run) in failed.items():
        if not from_run:
            print(f"error: Iq {iq:g} uA, {key}: {reason}", file=sys.stderr)
    return 1 if failed or any(run.error for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
