#!/usr/bin/env python3
"""Tuning curves from vco bench logs"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$")


def read_table(path):
    """Band rows of the table after the f(vmid) heading"""
    lines = Path(path).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if "f(vmid-0.13)" in line), None)
    if start is None:
        raise ValueError(f"{path}: no tuning table")
    rows = []
    for line in lines[start + 1:]:
        match = ROW.match(line)
        if not match:
            break
        rows.append([int(match.group(1))] + [float(value) for value in match.groups()[1:]])
    if len(rows) != 32:
        raise ValueError(f"{path}: {len(rows)} band rows, not 32")
    return rows


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py OUTPUT_PNG CORNER=VCO_LOG ...")
    target = sys.argv[1]
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for pair in sys.argv[2:]:
        corner, path = pair.split("=", 1)
        print(f"reading {corner} from {path}")
        rows = read_table(path)
        bands = [row[0] for row in rows]
        line, = axis.plot(bands, [row[2] for row in rows], label=f"{corner} at vmid")
        axis.fill_between(bands, [row[1] for row in rows], [row[3] for row in rows],
                          color=line.get_color(), alpha=0.2)
    axis.axhspan(3.0, 5.0, color="grey", alpha=0.1, label="3.0 to 5.0 GHz")
    axis.set_xlabel("band")
    axis.set_ylabel("GHz")
    axis.set_title("Ring frequency by band, shaded over vmid +-0.13 V (schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
