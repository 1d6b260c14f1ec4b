#!/usr/bin/env python3
"""Duty over the mismatch seeds from duty bench logs"""

import re
import sys
from pathlib import Path

LIMITS_PCT = (46.0, 54.0)
SEED = re.compile(r"^seed (\d+): duty ([\d.]+) %, .*?, ([\d.]+) GHz \(first run")


def read_seeds(path):
    """Seed, duty in percent and frequency in GHz of every seed line of a log"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.startswith("seed "):
            continue
        match = SEED.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable seed line {line!r}")
        seed = int(match.group(1))
        if seed in rows:
            raise ValueError(f"{path}: seed {seed} twice")
        rows[seed] = (float(match.group(2)), float(match.group(3)))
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
        axis.plot(list(rows), [duty for duty, _ in rows.values()], "o-", markersize=4, label=corner)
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
