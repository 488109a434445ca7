#!/usr/bin/env python3
"""Draw the datasheet curves from fresh testbench runs at the typical corner."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.meter import read_table  # noqa: E402

CONFIG = "signoff/spordel.toml"
BENCHES = ("delay20", "function", "offset20")
FIGURE = re.compile(r"^offset_ua = (\S+)$", re.MULTILINE)


def simulate(out, corner):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--out", str(out), "-j", "4"]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} exited with {result.returncode}")


def wave(out, bench, run):
    path = out / "spec" / bench / run / "wave.txt"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return path


# DELAY

def plot_delay(out, corner, target):
    t, current, gate, _ = read_table(wave(out, "delay20", corner), 4)
    window = (t > 296e-9) & (t < 316e-9)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    upper.plot(t[window] * 1e9, current[window] * 1e6)
    upper.set_ylabel("Input (uA)")
    lower.plot(t[window] * 1e9, gate[window])
    lower.set_ylabel("GATE (V)")
    lower.set_xlabel("Time (ns)")
    upper.set_title(f"+-1 uA step, 20 uA range, {corner}, every block extracted")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# FUNCTION

def plot_function(out, corner, target):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(8, 4.5))
    for column, range200 in enumerate((0, 1)):
        t, current, gate, vddh, enable, _ = read_table(wave(out, "function", f"{corner}_range200_{range200}"), 6)
        window = t < 3000e-9
        axes[0][column].plot(t[window] * 1e6, current[window], label="input (FS)")
        axes[0][column].plot(t[window] * 1e6, enable[window], label="EN (V)")
        axes[0][column].set_title(f"{20 * (1 + 9 * range200)} uA range, {corner}, every block extracted")
        axes[1][column].plot(t[window] * 1e6, gate[window] / vddh[window])
        axes[1][column].set_xlabel("Time (us)")
    axes[0][0].legend(loc="lower left", fontsize=7)
    axes[1][0].set_ylabel("GATE / VDDH")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# OFFSET

def plot_offset(out, target):
    figure, axis = plt.subplots(figsize=(6, 3))
    for temp in (-20, 110):
        values = []
        for run in sorted((out / "spec" / "offset20").glob(f"tt_temp_{temp}_sample_*")):
            found = FIGURE.findall((run / "post.log").read_text()) if (run / "post.log").is_file() else []
            if len(found) != 1:
                raise SystemExit(f"{run}: no single offset figure")
            values.append(float(found[0]))
        if len(values) != 30:
            raise SystemExit(f"{len(values)} offset samples at {temp} C, expected 30")
        axis.hist(values, bins=12, range=(-0.5, 0.5), alpha=0.6, label=f"{temp} C")
    axis.set_xlabel("Offset (uA)")
    axis.set_ylabel("Samples")
    axis.set_title("20 uA range, 30 mismatch samples at tt, every block extracted")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/plots", help="folder for the runs")
    parser.add_argument("--images", default="doc/img", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    images = ROOT / args.images
    images.mkdir(parents=True, exist_ok=True)
    simulate(out, args.corner)
    plot_delay(out, args.corner, images / "delay20.png")
    plot_function(out, args.corner, images / "function.png")
    plot_offset(out, images / "offset_histogram.png")


if __name__ == "__main__":
    main()
