#!/usr/bin/env python3
"""Drift allowance by band"""

import re
import sys
from pathlib import Path

# counts of the last race, nominal and with vihalf
RACE_COUNTS = {"nominal": 40, "vihalf": 160}

BAND_ROW = re.compile(r"^\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$")


class LogError(ValueError):
    pass


def read_vco_log(text):
    """Band frequencies at vmid -0.13, vmid, vmid +0.13, the selectable bands, and the vihalf pull"""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("band  f(vmid-0.13)"))
    except StopIteration:
        raise LogError("no band frequency table in the vco log") from None

    bands = {}
    for line in lines[start + 1:]:
        match = BAND_ROW.match(line)
        if not match:
            break
        band = int(match.group(1))
        bands[band] = tuple(float(match.group(column)) for column in (2, 3, 4))
    if len(bands) != 32 or sorted(bands) != list(range(32)):
        raise LogError(f"band table holds {len(bands)} of 32 bands")

    selectable = re.search(r"^selectable bands:((?:\s+\d+)+)\s*$", text, re.M)
    measured_band = re.search(r"^vihalf at band (\d+)\s*$", text, re.M)
    pull = re.search(r"^pull_vihalf_pct = ([\d.eE+-]+)\s*$", text, re.M)
    if not (selectable and measured_band and pull):
        raise LogError("the vco log lacks the selectable bands or the pull with vihalf")
    return bands, [int(band) for band in selectable.group(1).split()], int(measured_band.group(1)), float(pull.group(1))


def half_pull_pct(bands, band):
    low, mid, high = bands[band]
    return 100 * (high - low) / 2 / mid


def one_sided_pct(bands, band):
    """Pull up and down from vmid, and the step up and down to the next band, as shares of this band"""
    low, mid, high = bands[band]
    up_step = bands[band + 1][1] / mid - 1 if band + 1 in bands else 0.0
    down_step = 1 - bands[band - 1][1] / mid if band - 1 in bands else 0.0
    return 100 * (high / mid - 1), 100 * (1 - low / mid), 100 * up_step, 100 * down_step


def allowance(bands, selectable, measured_band, pull_vihalf_pct):
    """Rows of band, GHz, pull, residual and drift allowance, nominal and vihalf, in %.

    A kept band's target lies up to half the step to a neighbour away, on either
    side, plus one count of the last race. The allowance is the smaller of the
    pull left upwards and downwards.
    """
    # scale every band's pull by the vihalf pull measured at one band
    vihalf_ratio = pull_vihalf_pct / half_pull_pct(bands, measured_band)
    rows = []
    for band in selectable:
        pull_up, pull_down, step_up, step_down = one_sided_pct(bands, band)
        row = {"band": band, "ghz": bands[band][1]}
        for mode, counts in RACE_COUNTS.items():
            scale = vihalf_ratio if mode == "vihalf" else 1.0
            count_pct = 100 / counts
            up = pull_up * scale - step_up / 2 - count_pct
            down = pull_down * scale - step_down / 2 - count_pct
            row[f"{mode}_pull_pct"] = min(pull_up, pull_down) * scale
            row[f"{mode}_residual_pct"] = max(step_up, step_down) / 2 + count_pct
            row[f"{mode}_drift_pct"] = min(up, down)
        rows.append(row)
    return rows


def table(rows):
    lines = ["| Band | GHz at vmid | Least pull | Worst residual | Drift allowance | Least pull, vihalf "
             "| Worst residual, vihalf | Drift allowance, vihalf |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['band']} | {row['ghz']:.3f} | {row['nominal_pull_pct']:.1f} % | "
                     f"{row['nominal_residual_pct']:.1f} % | {row['nominal_drift_pct']:.1f} % | "
                     f"{row['vihalf_pull_pct']:.1f} % | {row['vihalf_residual_pct']:.1f} % | "
                     f"{row['vihalf_drift_pct']:.1f} % |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: drift_allowance.py VCO_BENCH_LOG")
    path = Path(sys.argv[1])
    print(f"reading {path}", file=sys.stderr)
    rows = allowance(*read_vco_log(path.read_text()))
    print(table(rows))
    worst = min(rows, key=lambda row: row["vihalf_drift_pct"])
    print(f"\nleast drift allowance with vihalf: {worst['vihalf_drift_pct']:.2f} % at band {worst['band']}")


if __name__ == "__main__":
    main()
