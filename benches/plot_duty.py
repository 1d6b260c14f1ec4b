#!/usr/bin/env python3
"""Duty over the mismatch seeds from duty bench logs"""

import re
import sys
from pathlib import Path

LIMITS_PCT = (46.0, 54.0)
SEED = re.compile(r"^seed (\d+): duty ([\d.]+) %, .*?, ([\d.]+) GHz \(first run")
LOST = re.compile(r"^seed (\d+): (no oscillation|not settled)")


def read_seeds(path):
    """Duty in percent and frequency in GHz by seed, None for a seed that stopped or did not settle"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.startswith("seed "):
            continue
        match = SEED.match(line)
        lost = LOST.match(line)
        if not match and not lost:
            raise ValueError(f"{path}: unreadable seed line {line!r}")
        seed = int((match or lost).group(1))
        if seed in rows:
            raise ValueError(f"{path}: seed {seed} twice")
        rows[seed] = (float(match.group(2)), float(match.group(3))) if match else None
    if not rows:
        raise ValueError(f"{path}: no seed lines")
    if "cpu_s = " not in path.read_text():
        raise ValueError(f"{path}: the bench did not finish")
    return dict(sorted(rows.items()))


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_duty.py OUTPUT_PNG CORNER=DUTY_LOG ...")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    target = sys.argv[1]
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for pair in sys.argv[2:]:
        corner, path = pair.split("=", 1)
        print(f"reading {corner} from {path}")
        rows = read_seeds(path)
        kept = {seed: row for seed, row in rows.items() if row is not None}
        lost = len(rows) - len(kept)
        label = corner + (f", {lost} seeds stopped or unsettled" if lost else "")
        axis.plot(list(kept), [duty for duty, _ in kept.values()], "o", markersize=5, label=label)
    for limit in LIMITS_PCT:
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("duty at the bump, %")
    axis.set_xticks(range(1, 21))
    axis.set_title("Duty at 5 GHz into 100 fF, 20 mV sigma on every device (schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
