#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kit import MODELS, OSDI, corners

# CORNERS
CORNERS = corners()
GMID_CORNERS = ["tt", "ss_cold", "ff_hot"]
DELAY_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str  # n or p
    lengths: tuple
    vds: float
    vgs_max: float


DEVICES = [
    Device("sg13_lv_nmos", "n", (0.13, 0.26, 0.5, 1.0), 0.6, 1.32),
    Device("sg13_lv_pmos", "p", (0.13, 0.26, 0.5, 1.0), 0.6, 1.32),
    Device("sg13_hv_nmos", "n", (0.45, 0.9, 1.8), 1.65, 3.6),
    Device("sg13_hv_pmos", "p", (0.45, 0.9, 1.8), 1.65, 3.6),
]

WIDTH_UM = 1.0
VGS_STEP = 0.005
VTH_CURRENT = 100e-9  # A per square (ID = 100 nA x W/L)
GMID_TARGETS = (10.0, 15.0, 20.0)
GM_CHECK_TOLERANCE = 0.02
GM_CHECK_FLOOR = 1e-9  # A/um, gm compared above this current

INVERTERS = {
    "lv": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "wn": 1.0, "wp": 2.0, "l": 0.13, "supply": "vdd"},
    "hv": {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "wn": 2.0, "wp": 4.0, "l": 0.45, "supply": "vddh"},
}
FANOUTS = (1, 2, 4, 8)
EDGE_PS = 50
DELAY_TIMES_NS = {"first_edge": 1.0, "second_edge": 6.0, "stop": 11.0, "step_ps": 1.0}


class TableError(Exception):
    pass


# DECKS
def spiceinit_text():
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {OSDI / 'psp103.osdi'}",
        f"osdi {OSDI / 'r3_cmc.osdi'}",
        "",
    ])


def model_lines(section):
    return [
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{section}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{section}",
    ]


def inner(device, index):
    return f"@n.x{index}.n{device.name}"


def gmid_deck(device, corner, data_file):
    setting = CORNERS[corner]
    sign = 1.0 if device.polarity == "n" else -1.0
    lines = [f"gmid {device.name} {corner}"]
    lines += model_lines(setting["process"])
    lines.append(f".temp {setting['temp']:g}")
    lines.append("vg g 0 0")

    # One instance per length, each with its own drain source
    vectors = []
    for index, length in enumerate(device.lengths, start=1):
        lines.append(f"vd{index} d{index} 0 {sign * device.vds:g}")
        lines.append(f"x{index} d{index} g 0 0 {device.name} w={WIDTH_UM:g}u l={length:g}u ng=1")
        node = inner(device, index)
        vectors += [f"i(vd{index})"] + [f"{node}[{name}]" for name in ("gm", "gds", "cgg", "cgsol", "cgdol")]

    stop = sign * device.vgs_max
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(vectors),
        f"dc vg 0 {stop:g} {step:g}",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def delay_deck(kind, corner):
    setting = CORNERS[corner]
    inverter = INVERTERS[kind]
    supply = setting[inverter["supply"]]
    l = inverter["l"]
    edge = EDGE_PS * 1e-12
    t1 = DELAY_TIMES_NS["first_edge"] * 1e-9
    t2 = DELAY_TIMES_NS["second_edge"] * 1e-9

    lines = [f"delay {kind} inverter {corner}"]
    lines += model_lines(setting["process"])
    lines.append(f".temp {setting['temp']:g}")
    lines += [
        ".subckt inverter in out vp vn",
        f"xp out in vp vp {inverter['pmos']} w={inverter['wp']:g}u l={l:g}u ng=1",
        f"xn out in vn vn {inverter['nmos']} w={inverter['wn']:g}u l={l:g}u ng=1",
        ".ends",
        f"vsupply vp 0 {supply:g}",
        f"vin src 0 pwl(0 0 {t1:.4g} 0 {t1 + edge:.4g} {supply:g} {t2:.4g} {supply:g} {t2 + edge:.4g} 0)",
    ]

    # Driver, device under test and its fanout per column
    for fanout in FANOUTS:
        lines.append(f"xdrive{fanout} src a{fanout} vp 0 inverter")
        lines.append(f"xdut{fanout} a{fanout} y{fanout} vp 0 inverter")
        for load in range(1, fanout + 1):
            lines.append(f"xload{fanout}_{load} y{fanout} z{fanout}_{load} vp 0 inverter")

    half = supply / 2
    low = 0.1 * supply
    high = 0.9 * supply
    for fanout in FANOUTS:
        lines += [
            f".meas tran tplh_{fanout} trig v(a{fanout}) val={half:g} fall=1 targ v(y{fanout}) val={half:g} rise=1",
            f".meas tran tphl_{fanout} trig v(a{fanout}) val={half:g} rise=1 targ v(y{fanout}) val={half:g} fall=1",
            f".meas tran rise_{fanout} trig v(y{fanout}) val={low:g} rise=1 targ v(y{fanout}) val={high:g} rise=1",
            f".meas tran fall_{fanout} trig v(y{fanout}) val={high:g} fall=1 targ v(y{fanout}) val={low:g} fall=1",
        ]
    saved = " ".join(f"v(a{fanout}) v(y{fanout})" for fanout in FANOUTS)
    lines += [
        ".option method=gear reltol=1e-4",
        f".save {saved}",
        f".tran {DELAY_TIMES_NS['step_ps']:g}p {DELAY_TIMES_NS['stop']:g}n",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNS
def run_ngspice(work, deck_name, text):
    deck = work / deck_name
    deck.write_text(text)
    log = work / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise TableError(f"{deck.name}: ngspice did not start ({error})") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    return result.stdout


def read_wrdata(path, expected_columns):
    if not path.exists():
        raise TableError(f"{path.name}: no data written")
    with path.open() as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) != expected_columns + 1:
        raise TableError(f"{path.name}: {len(header)} columns, expected {expected_columns + 1}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError(f"{path.name}: unreadable row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise TableError(f"{path.name}: malformed or non-finite data")
    return data


def run_gmid(work, device, corner):
    data_name = f"gmid_{device.name}_{corner}.dat"
    (work / data_name).unlink(missing_ok=True)
    run_ngspice(work, f"gmid_{device.name}_{corner}.cir", gmid_deck(device, corner, data_name))
    data = read_wrdata(work / data_name, 6 * len(device.lengths))
    points = int(round(device.vgs_max / VGS_STEP)) + 1
    if data.shape[0] != points:
        raise TableError(f"{data_name}: {data.shape[0]} sweep points, expected {points}")
    return data


def run_delay(work, kind, corner):
    output = run_ngspice(work, f"delay_{kind}_{corner}.cir", delay_deck(kind, corner))
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", output, flags=re.MULTILINE))
    results = {}
    for fanout in FANOUTS:
        for name in ("tplh", "tphl", "rise", "fall"):
            key = f"{name}_{fanout}"
            if key not in found:
                raise TableError(f"delay_{kind}_{corner}: measure {key} missing")
            value = float(found[key])
            if not value > 0:
                raise TableError(f"delay_{kind}_{corner}: measure {key} = {value:g}")
            results[key] = value
    return results


# GM/ID REDUCTION
def threshold(vgs, current, target):
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    i = above[0]
    y0, y1 = math.log(current[i - 1]), math.log(current[i])
    return vgs[i - 1] + (math.log(target) - y0) / (y1 - y0) * (vgs[i] - vgs[i - 1])


def reduce_length(device, data, index, length):
    vgs = np.abs(data[:, 0])
    base = 1 + 6 * index
    drain, gm, gds, cgg, cgsol, cgdol = (data[:, base + k] for k in range(6))
    current = np.abs(drain)
    gm = np.abs(gm)
    gds = np.abs(gds)
    gate_cap = cgg + cgsol + cgdol  # equals the gate's small-signal input capacitance

    if np.any(current <= 0) or np.any(gate_cap <= 0) or np.any(gds <= 0):
        raise TableError(f"{device.name} L={length}: zero current, gds or gate capacitance in sweep")

    # Operating-point gm against the difference quotient of the drain current
    gm_difference = np.gradient(current, vgs)
    checked = (current / WIDTH_UM > GM_CHECK_FLOOR)
    checked[[0, -1]] = False
    if not np.any(checked):
        raise TableError(f"{device.name} L={length}: no point above the gm check floor")
    gm_error = float(np.max(np.abs(gm_difference[checked] - gm[checked]) / gm[checked]))

    vth = threshold(vgs, current, VTH_CURRENT * WIDTH_UM / length)
    if vth is None:
        raise TableError(f"{device.name} L={length}: threshold current not crossed in sweep")

    table = {
        "vgs": vgs,
        "id_per_um": current / WIDTH_UM,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "ft": gm / (2 * math.pi * gate_cap),
    }
    return table, vth, gm_error


def at_gm_id(table, target):
    # Strong-inversion side of the gm/ID peak only
    ratio = table["gm_id"]
    peak = int(np.argmax(ratio))
    for i in range(peak, len(ratio) - 1):
        if ratio[i] >= target > ratio[i + 1]:
            share = (ratio[i] - target) / (ratio[i] - ratio[i + 1])
            log_id = np.log(table["id_per_um"][i:i + 2])
            id_per_um = math.exp(log_id[0] + share * (log_id[1] - log_id[0]))
            ft = table["ft"][i] + share * (table["ft"][i + 1] - table["ft"][i])
            return id_per_um, ft
    return None


def write_gmid_csv(path, device, corner, length, table, vth, gm_error):
    setting = CORNERS[corner]
    polarity = "PMOS magnitudes (VSG, VSD, |ID|)" if device.polarity == "p" else "NMOS"
    header = [
        f"# {device.name} W={WIDTH_UM:g}u L={length:g}u ng=1, {corner} (mos_{setting['process']}, {setting['temp']:g} C)",
        f"# DC sweep of VGS in {VGS_STEP * 1e3:g} mV steps at VDS={device.vds:g} V, body at source, {polarity}",
        "# gm, gds and gate capacitance from the PSP operating point, ft = gm/(2 pi (cgg + cgsol + cgdol))",
        f"# vth is the constant-current threshold at ID = 100 nA x W/L ({VTH_CURRENT / length * 1e9:.4g} nA/um here)",
        f"# operating-point gm agrees with dID/dVGS within {gm_error * 100:.2f} % above {GM_CHECK_FLOOR:g} A/um",
        "# written by tools/sizing_tables.py",
    ]
    lines = header + ["vgs_V,id_per_um_A,gm_id_per_V,gm_gds,ft_Hz,vth_V"]
    for i in range(len(table["vgs"])):
        lines.append(",".join([
            f"{table['vgs'][i]:.4f}",
            f"{table['id_per_um'][i]:.6e}",
            f"{table['gm_id'][i]:.6g}",
            f"{table['gm_gds'][i]:.6g}",
            f"{table['ft'][i]:.6e}",
            f"{vth:.4f}",
        ]))
    path.write_text("\n".join(lines) + "\n")


def write_delay_csv(path, kind, results):
    inverter = INVERTERS[kind]
    header = [
        f"# {kind} inverter Wn={inverter['wn']:g}u Wp={inverter['wp']:g}u L={inverter['l']:g}u, "
        f"driven by an identical inverter from a {EDGE_PS} ps edge",
        "# delays at half supply, edges from 10 to 90 % of supply, fanout in copies of the same inverter",
        "# written by tools/sizing_tables.py",
        "corner,supply_V,temp_C,fanout,tplh_s,tphl_s,rise_s,fall_s",
    ]
    lines = list(header)
    for corner in DELAY_CORNERS:
        setting = CORNERS[corner]
        supply = setting[inverter["supply"]]
        for fanout in FANOUTS:
            values = results[corner]
            lines.append(",".join([
                corner, f"{supply:g}", f"{setting['temp']:g}", str(fanout),
                *(f"{values[f'{name}_{fanout}']:.4e}" for name in ("tplh", "tphl", "rise", "fall")),
            ]))
    path.write_text("\n".join(lines) + "\n")


# SUMMARY
def format_point(point):
    if point is None:
        return f"{'not reached':>22}"
    id_per_um, ft = point
    return f"{id_per_um * 1e6:9.3f} uA/um {ft / 1e9:6.2f} GHz"


def summary_text(gmid_results, delay_results):
    lines = ["GM/ID AT THE SHORTEST LENGTH", ""]
    title = f"{'device':<14}{'corner':<9}{'L/um':>6}{'vth/V':>8}"
    for target in GMID_TARGETS:
        title += f"  {'gm/ID=' + format(target, 'g'):>22}"
    lines.append(title)
    for device in DEVICES:
        for corner in GMID_CORNERS:
            length = device.lengths[0]
            table, vth, _ = gmid_results[(device.name, corner, length)]
            row = f"{device.name:<14}{corner:<9}{length:>6g}{vth:>8.3f}"
            for target in GMID_TARGETS:
                row += "  " + format_point(at_gm_id(table, target))
            peak = float(np.max(table["gm_id"]))
            if any(at_gm_id(table, target) is None for target in GMID_TARGETS):
                row += f"  (peak gm/ID {peak:.1f} /V)"
            lines.append(row)

    lines += ["", "THRESHOLD BY LENGTH (ID = 100 nA x W/L)", ""]
    for device in DEVICES:
        lines.append(f"{device.name:<14}" + "".join(f"{'L=' + format(length, 'g'):>10}" for length in device.lengths))
        for corner in GMID_CORNERS:
            values = [gmid_results[(device.name, corner, length)][1] for length in device.lengths]
            lines.append(f"  {corner:<12}" + "".join(f"{value:>10.3f}" for value in values))

    worst = max(result[2] for result in gmid_results.values())
    lines += ["", f"Operating-point gm matches dID/dVGS within {worst * 100:.2f} % over every sweep."]

    lines += ["", "INVERTER DELAY AT FANOUT 4", ""]
    lines.append(f"{'inverter':<10}{'corner':<9}{'supply/V':>9}{'tpLH/ps':>9}{'tpHL/ps':>9}{'rise/ps':>9}{'fall/ps':>9}")
    for kind in INVERTERS:
        for corner in DELAY_CORNERS:
            values = delay_results[kind][corner]
            supply = CORNERS[corner][INVERTERS[kind]["supply"]]
            lines.append(
                f"{kind:<10}{corner:<9}{supply:>9.2f}"
                + "".join(f"{values[f'{name}_4'] * 1e12:>9.1f}" for name in ("tplh", "tphl", "rise", "fall"))
            )
    return "\n".join(lines) + "\n"


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Build gm/ID and inverter delay tables from ngspice sweeps.")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    for required in (MODELS / "cornerMOSlv.lib", MODELS / "cornerMOShv.lib", OSDI / "psp103.osdi"):
        if not required.exists():
            print(f"error: kit file {required} not found", file=sys.stderr)
            return 1

    out = arguments.out
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit_text())

    # Tables of an earlier run must not survive a failed one
    for stale in [*out.glob("gmid_*.csv"), *out.glob("delay_*.csv"), out / "summary.txt"]:
        stale.unlink(missing_ok=True)

    gmid_jobs = [(device, corner) for device in DEVICES for corner in GMID_CORNERS]
    delay_jobs = [(kind, corner) for kind in INVERTERS for corner in DELAY_CORNERS]
    failures = []

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        gmid_futures = {job: pool.submit(run_gmid, work, *job) for job in gmid_jobs}
        delay_futures = {job: pool.submit(run_delay, work, *job) for job in delay_jobs}

        gmid_results = {}
        for (device, corner), future in gmid_futures.items():
            try:
                data = future.result()
                for index, length in enumerate(device.lengths):
                    table, vth, gm_error = reduce_length(device, data, index, length)
                    if gm_error > GM_CHECK_TOLERANCE:
                        raise TableError(
                            f"{device.name} L={length} {corner}: operating-point gm is "
                            f"{gm_error * 100:.1f} % off dID/dVGS")
                    gmid_results[(device.name, corner, length)] = (table, vth, gm_error)
            except TableError as error:
                failures.append(str(error))

        delay_results = {kind: {} for kind in INVERTERS}
        for (kind, corner), future in delay_futures.items():
            try:
                delay_results[kind][corner] = future.result()
            except TableError as error:
                failures.append(str(error))

    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    for device in DEVICES:
        for corner in GMID_CORNERS:
            for length in device.lengths:
                name = f"gmid_{device.name.removeprefix('sg13_')}_L{length:g}_{corner}.csv"
                write_gmid_csv(out / name, device, corner, length, *gmid_results[(device.name, corner, length)])
    for kind in INVERTERS:
        write_delay_csv(out / f"delay_{kind}.csv", kind, delay_results[kind])
    summary = summary_text(gmid_results, delay_results)
    (out / "summary.txt").write_text(summary)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
