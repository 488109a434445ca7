#!/usr/bin/env python3
import argparse
import csv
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

# KIT
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = KIT / "osdi"

# CORNERS
CORNERS = {
    "tt": {"process": "tt", "passives": "typ", "temp": 27, "vdd": 1.2, "vddh": 3.3},
    "ss_hot": {"process": "ss", "passives": "wcs", "temp": 110, "vdd": 1.08, "vddh": 3.0},
    "ff_cold": {"process": "ff", "passives": "bcs", "temp": -20, "vdd": 1.32, "vddh": 3.6},
    "ss_cold": {"process": "ss", "passives": "wcs", "temp": -20, "vdd": 1.08, "vddh": 3.6},
}
DELAY_CORNERS = ("tt", "ss_hot")
OFFSET_TEMPS = (27, -20, 110)  # typical models, no mismatch
LOOP_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")

# SWEEP
IQ_UA = (0.25, 0.5, 1.0, 2.0)
DRAWN_IQ_UA = 0.5  # 2 uA battery current over four replica units in ip/cc_input.spice
DRAWN_BATTERY = {
    "XPB": "XPB GN VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2",
    "XNB": "XNB GP VBN VSS VSS sg13_lv_nmos w=2u l=1u",
}
LOOP_POINTS = (("zero", 0.0), ("plus_0.1fs", 0.1), ("minus_0.1fs", -0.1), ("plus_0.2fs", 0.2), ("minus_0.2fs", -0.2),
               ("plus_fs", 1.0), ("minus_fs", -1.0))
AC_START, AC_STOP, AC_PER_DECADE = 1e3, 1e11, 40
ROLLOFF_DB = -20  # the response must fall this far below its low-frequency value before AC_STOP
LOW_FLAT = 0.01  # the first decade must be flat to 1 %

OP_VECTORS = ("v(xdut.a)", "v(xdut.xcore.gn)", "v(xdut.xcore.gp)", "v(in)", "v(vdd)",
              "@n.xdut.xcore.xpp.xfn0.nsg13_lv_nmos[ids]", "@n.xdut.xcore.xpp.xfp0.nsg13_lv_pmos[ids]")

CELLS = ("cc_bias", "cc_input", "cc_pushpull", "cc_inv", "cc_core", "ls_hv", "drv_hv", "spordel")
FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|Transient op|on non-existent node", re.I | re.M)


class SweepError(Exception):
    pass


@dataclass
class Run:
    iq: float
    bench: str
    corner: str
    temp: float
    folder: Path
    deck: str
    range200: int = 0
    point: str = ""
    fraction: float = 0.0
    figures: dict = field(default_factory=dict)
    error: str = ""


# BATTERY SOURCES
def battery_lines(iq):
    """XPB and XNB scaled with Iq at their drawn finger widths, so each stays a copy of its reference."""
    scale = iq / DRAWN_IQ_UA
    if scale not in (0.5, 1, 2, 4):
        raise SweepError(f"Iq {iq} uA is not a width step of the battery sources")
    pmos_fingers = int(2 * scale)
    nmos_fingers = max(1, int(scale))
    nmos_width = 2 * scale
    current = 4 * iq
    return {
        "XPB": f"XPB GN VBP VDD VDD sg13_lv_pmos w={4 * pmos_fingers:g}u l=0.5u ng={pmos_fingers}"
               f"  ; {current:g} uA, {scale:g} times PREF",
        "XNB": f"XNB GP VBN VSS VSS sg13_lv_nmos w={nmos_width:g}u l=1u ng={nmos_fingers}"
               f"  ; {current:g} uA, {scale:g} times NPREF",
    }


def copy_blocks(iq, folder):
    ip = folder / "ip"
    bench = folder / "bench"
    for path in (ip, bench):
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
    for cell in CELLS:
        shutil.copy(ROOT / "ip" / f"{cell}.spice", ip)
    for deck in (ROOT / "bench").iterdir():
        shutil.copy(deck, bench)

    # The scaling assumes the drawn battery sources, so a changed cc_input stops the sweep.
    text = (ip / "cc_input.spice").read_text()
    for name, drawn in DRAWN_BATTERY.items():
        if len(re.findall(rf"^{re.escape(drawn)}\s*(;.*)?$", text, flags=re.M)) != 1:
            raise SweepError(f"cc_input: {name} is no longer drawn as '{drawn}'")
    if iq != DRAWN_IQ_UA:
        for name, line in battery_lines(iq).items():
            text = re.sub(rf"^{name} .*$", line, text, flags=re.M)
    (ip / "cc_input.spice").write_text(text)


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


def loop_body(bench, range200, fraction):
    # A starts from the rail its input sign asks for, so the operating point lands on a
    # branch of the hysteresis loop. At zero input the systematic offset picks the branch.
    fs = 20e-6 * (10 if range200 else 1)
    nodeset = [] if fraction == 0 else [f".nodeset v(xdut.a)={'0' if fraction > 0 else '{vdd}'}"]
    return [
        f".param range200={range200}",
        *expand(bench / "chain.spice"),
        "VEN en_drive 0 {vdd}",
        f"IIN ref in_source dc {fraction * fs:g} ac 1",
        *nodeset,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata op.txt {' '.join(OP_VECTORS)}",
        "save xdut.xcore.gn",
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "let gain = mag(v(xdut.xcore.gn))",
        "wrdata ac.txt gain",
        ".endc",
    ]


# RUNS
def simulate(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("wave.txt", "op.txt", "ac.txt", "run.log"):
        (run.folder / stale).unlink(missing_ok=True)
    (run.folder / "run.sp").write_text(run.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder.parent.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (run.folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}")
    found = FAILURE.search(log)
    if found:
        raise SweepError(f"ngspice log: {found.group(0).strip()}")


def meter(kind, wave, after):
    result = subprocess.run([sys.executable, "-m", "model.meter", kind, str(wave), "--after", f"{after:g}"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"meter {kind}: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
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


def loop_figures(run, fraction):
    a, gn, gp, node_in, vdd, drain_n, drain_p = (column[0] for column in read_named(run.folder / "op.txt", OP_VECTORS))
    # positive input current holds A low
    low, high = a < 0.1 * vdd, a > 0.9 * vdd
    if not (low or high) or (fraction > 0 and not low) or (fraction < 0 and not high):
        raise SweepError(f"A rests at {a:.3f} V, not at the rail of the input sign")
    frequency, gain = read_named(run.folder / "ac.txt", ["frequency", "gain"])
    decade = frequency < 10 * AC_START
    if np.ptp(gain[decade]) > LOW_FLAT * gain[0]:
        raise SweepError("response not flat over the first decade")
    if 20 * math.log10(gain[-1] / gain[0]) > ROLLOFF_DB:
        raise SweepError("response has not rolled off by the end of the sweep")
    peak = int(np.argmax(gain))
    return {
        "peaking_db": 20 * math.log10(gain[peak] / gain[0]),
        "peak_hz": frequency[peak],
        "gain_ohm": gain[0],
        "gn_margin_v": vdd - gn,
        "gp_margin_v": gp,
        "in_rest_mv": (node_in - vdd / 2) * 1e3,
        "a_high": float(high),
        "follower_n_ua": abs(drain_n) * 1e6,
        "follower_p_ua": abs(drain_p) * 1e6,
    }


def execute(run):
    try:
        simulate(run)
        if run.bench.startswith("delay"):
            run.figures = meter("delay", run.folder / "wave.txt", 250e-9)
        elif run.bench == "offset20":
            run.figures = meter("offset", run.folder / "wave.txt", 150e-9)
        else:
            run.figures = loop_figures(run, run.fraction)
    except SweepError as error:
        run.error = str(error)
    return run


# PLAN
def plan(out):
    runs = []
    for iq in IQ_UA:
        folder = out / f"{iq:g}"
        copy_blocks(iq, folder)
        bench = folder / "bench"

        for name in ("delay20", "delay200"):
            for corner in DELAY_CORNERS:
                temp = CORNERS[corner]["temp"]
                deck = bench_deck(f"Iq {iq:g} uA, {name}, {corner}", corner, temp, expand(bench / f"{name}.sp"))
                runs.append(Run(iq, name, corner, temp, folder / "runs" / f"{name}_{corner}", deck))

        for temp in OFFSET_TEMPS:
            deck = bench_deck(f"Iq {iq:g} uA, offset20, tt at {temp} C", "tt", temp, expand(bench / "offset20.sp"))
            runs.append(Run(iq, "offset20", "tt", temp, folder / "runs" / f"offset20_tt_{temp}", deck))

        for range200 in (0, 1):
            for corner in LOOP_CORNERS:
                temp = CORNERS[corner]["temp"]
                for point, fraction in LOOP_POINTS:
                    body = loop_body(bench, range200, fraction)
                    title = f"Iq {iq:g} uA, loop, {'200' if range200 else '20'} uA range, {corner}, {point}"
                    name = f"loop{200 if range200 else 20}_{corner}_{point}"
                    runs.append(Run(iq, f"loop{200 if range200 else 20}", corner, temp, folder / "runs" / name,
                                    bench_deck(title, corner, temp, body), range200, point, fraction))
    return runs


# RESULTS
def summary(runs):
    """One row per Iq. A figure whose run failed stays empty."""
    rows = {iq: {"iq_ua": iq} for iq in IQ_UA}
    failed = {}
    for run in runs:
        row = rows[run.iq]
        if run.bench.startswith("delay"):
            key = f"{run.bench}_{run.corner}_ns"
            if run.error:
                failed[(run.iq, key)] = run.error
            else:
                row[key] = run.figures["delay_ns"]
        elif run.bench == "offset20":
            key = f"offset20_tt_{run.temp:g}C_ua"
            if run.error:
                failed[(run.iq, key)] = run.error
            else:
                row[key] = run.figures["offset_ua"]
                row[f"hysteresis20_tt_{run.temp:g}C_ua"] = run.figures["hysteresis_ua"]

    # worst peaking and tightest headroom over the DC points, only when every point ran
    loops = {}
    for run in runs:
        if run.bench.startswith("loop"):
            loops.setdefault((run.iq, run.bench, run.corner), []).append(run)
    for (iq, bench, corner), group in loops.items():
        keys = [f"{bench}_{corner}_peaking_db", f"{bench}_{corner}_peaking_zero_db",
                f"{bench}_{corner}_gn_margin_v", f"{bench}_{corner}_gp_margin_v", f"{bench}_{corner}_iq_ua"]
        broken = [run for run in group if run.error]
        if broken:
            for key in keys:
                failed[(iq, key)] = "; ".join(f"{run.point}: {run.error}" for run in broken)
            continue
        zero = next(run for run in group if run.point == "zero")
        rows[iq][keys[0]] = max(run.figures["peaking_db"] for run in group)
        rows[iq][keys[1]] = zero.figures["peaking_db"]
        rows[iq][keys[2]] = zero.figures["gn_margin_v"]
        rows[iq][keys[3]] = zero.figures["gp_margin_v"]
        rows[iq][keys[4]] = 0.5 * (zero.figures["follower_n_ua"] + zero.figures["follower_p_ua"])
    return rows, failed


def columns():
    names = ["iq_ua"]
    names += [f"{bench}_{corner}_ns" for bench in ("delay20", "delay200") for corner in DELAY_CORNERS]
    names += [f"offset20_tt_{temp:g}C_ua" for temp in OFFSET_TEMPS]
    names += [f"hysteresis20_tt_{temp:g}C_ua" for temp in OFFSET_TEMPS]
    names += [f"{bench}_{corner}_peaking{kind}_db" for bench in ("loop20", "loop200") for corner in LOOP_CORNERS
              for kind in ("", "_zero")]
    names += [f"loop20_{corner}_iq_ua" for corner in LOOP_CORNERS]
    names += [f"loop20_{corner}_{rail}_margin_v" for corner in LOOP_CORNERS for rail in ("gn", "gp")]
    return names


def write_csv(path, rows, names):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for iq in IQ_UA:
            writer.writerow(["" if name not in rows[iq] else f"{rows[iq][name]:.6g}" for name in names])


def write_points(path, runs):
    names = ["iq_ua", "bench", "corner", "temp_c", "point", "figure", "value"]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for run in runs:
            if run.error:
                writer.writerow([f"{run.iq:g}", run.bench, run.corner, f"{run.temp:g}", run.point, "error", ""])
                continue
            for figure, value in run.figures.items():
                writer.writerow([f"{run.iq:g}", run.bench, run.corner, f"{run.temp:g}", run.point, figure,
                                 f"{value:.6g}"])


def table(rows, names):
    shown = [name for name in names if name != "iq_ua"]
    lines = [f"{'figure':<32}" + "".join(f"{f'Iq {iq:g} uA':>12}" for iq in IQ_UA)]
    for name in shown:
        cells = ["failed" if name not in rows[iq] else f"{rows[iq][name]:.3f}" for iq in IQ_UA]
        lines.append(f"{name:<32}" + "".join(f"{cell:>12}" for cell in cells))
    return "\n".join(lines) + "\n"


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Sweep the follower quiescent current against delay, offset and loop peaking.")
    parser.add_argument("--out", default=ROOT / "build" / "iq_sweep", type=Path)
    parser.add_argument("--jobs", default=2, type=int, choices=(1, 2))
    arguments = parser.parse_args()

    for required in (MODELS / "cornerMOSlv.lib", OSDI / "psp103.osdi"):
        if not required.exists():
            print(f"error: kit file {required} not found", file=sys.stderr)
            return 1

    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in (out / "iq_sweep.csv", out / "points.csv", out / "table.txt"):
        stale.unlink(missing_ok=True)
    osdi = [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *osdi]
    for iq in IQ_UA:
        (out / f"{iq:g}").mkdir(exist_ok=True)
        (out / f"{iq:g}" / ".spiceinit").write_text("\n".join(init) + "\n")

    runs = plan(out)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(execute, runs))

    rows, failed = summary(runs)
    names = columns()
    write_csv(out / "iq_sweep.csv", rows, names)
    write_points(out / "points.csv", runs)
    text = table(rows, names)
    (out / "table.txt").write_text(text)
    print(text, end="")

    errors = [run for run in runs if run.error]
    for run in errors:
        print(f"error: Iq {run.iq:g} uA, {run.folder.name}: {run.error}", file=sys.stderr)
    return 1 if errors or failed else 0


if __name__ == "__main__":
    sys.exit(main())
