#!/usr/bin/env python3
"""Lock transient plot"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

CYCLES = 40


def record_corner(source):
    """Name, supply and temperature of the corner header that the record's deck includes"""
    deck = Path(source).with_suffix(".sp")
    if not deck.is_file():
        raise ValueError(f"no deck {deck} beside the record, so its corner is unknown")
    for line in deck.read_text().splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".include":
            continue
        header = Path(fields[1].strip("\"'"))
        if not header.is_absolute():
            header = deck.parent / header
        if not header.is_file():
            continue
        text = header.read_text()
        vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+\d.eE]+)", text, re.M | re.I)
        temp = re.search(r"^\.temp\s+([-+\d.eE]+)", text, re.M | re.I)
        name = re.match(r"\*\s*(\S+)\s*$", text.splitlines()[0]) if text.strip() else None
        if vdd and temp and name:
            return name.group(1), float(vdd.group(1)), float(temp.group(1))
    raise ValueError(f"{deck} includes no corner header with a name, vdd and .temp")


def plot_title(corner):
    name, vdd, temp = corner
    return f"Closed loop on transistors, {name} ({vdd:g} V, {temp:g} C), N = 16 (schematic)"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOCK_WRDATA OUTPUT_PNG (a step.txt beside LOCK_WRDATA adds the model)")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        corner = record_corner(source)
    except ValueError as error:
        sys.exit(str(error))
    data = measure.read_wrdata(source)
    time = data["time"]
    vdd = max(data["v(ref)"])

    # find edges and phase errors
    ref_edges = measure.edge_times(time, data["v(ref)"], vdd / 2, "rising")
    fb_edges = measure.edge_times(time, data["v(fb)"], vdd / 2, "rising")
    count = min(len(ref_edges), CYCLES)
    errors = measure.phase_errors(ref_edges[:count], fb_edges)

    # read the model's record of the same run
    model = None
    step_file = source.parent / "step.txt"
    if step_file.exists():
        model = np.loadtxt(step_file, ndmin=2)
        if model.shape[1] != 3 or not np.allclose(model[:count, 1], errors, atol=1e-13):
            sys.exit(f"{step_file} does not belong to {source}")

    # draw the control node and the phase error
    print(f"plotting {source} ({corner[0]}) to {target}" + (" with the model" if model is not None else ""))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    upper.plot(time * 1e9, data["v(vctrl)"] * 1e3, label="vctrl", linewidth=0.6)
    upper.plot(time * 1e9, data["v(vc1)"] * 1e3, label="vc1", linewidth=1.2)
    upper.set_ylabel("mV")
    upper.legend(loc="best", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(ref_edges[:count] * 1e9, errors * 1e12, "o-", markersize=3, label="transistors")
    if model is not None:
        lower.plot(model[:, 0] * 1e9, model[:, 2] * 1e12, "s--", markersize=2, linewidth=0.8, label="model")
        lower.legend(loc="best", fontsize=8)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.suptitle(plot_title(corner), fontsize=10)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
