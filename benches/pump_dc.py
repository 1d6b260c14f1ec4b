#!/usr/bin/env python3
"""Charge pump DC currents"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

WINDOW = 0.13
MISMATCH_LIMIT_PCT = 5.0
STEP = 0.005


def deck_text(header, cells, vdd, table):
    lines = [
        "* charge pump up and down currents against out",
        f'.include "{header}"',
        f'.include "{cells}"',
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vout out 0 {vdd/2}",
    ]

    # one pump per case: up or dn held on, icp2x low or high
    cases = []
    for double in (0, 1):
        for side in ("up", "dn"):
            tag = f"{side}{double}"
            up, upb = ("hi", "0") if side == "up" else ("0", "hi")
            dn, dnb = ("hi", "0") if side == "dn" else ("0", "hi")
            enable = "hi" if double else "0"
            lines += [
                f"I{tag} vdd ibias_{tag} 10u",
                f"V{tag} out_{tag} out 0",
                f"X{tag} {up} {upb} {dn} {dnb} ibias_{tag} {enable} out_{tag} vdd 0 cpump",
            ]
            cases.append(tag)

    lines += [
        f".dc Vout 0.15 {vdd - 0.15 + 1e-6:.6f} {STEP}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {table} " + " ".join(f"i(V{tag})" for tag in cases),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cases


def read_table(path, cases):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) != len(cases) + 1:
        raise spicerun.SimulationError(f"{path}: expected {len(cases) + 1} columns, read {names}")
    data = []
    for row in rows[1:]:
        if row.strip():
            data.append([float(value) for value in row.split()])
    if len(data) < 10:
        raise spicerun.SimulationError(f"{path}: only {len(data)} sweep points")
    return data


def mismatch_pct(up, down):
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def window_edges(points, limit):
    """Widest run of out voltages around the middle point whose mismatch stays under the limit"""
    middle = len(points) // 2
    if points[middle][1] >= limit:
        return None
    low = high = middle
    while low > 0 and points[low - 1][1] < limit:
        low -= 1
    while high < len(points) - 1 and points[high + 1][1] < limit:
        high += 1
    return points[low][0], points[high][0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    corner = args.corner
    vdd, temp = spicerun.corner_values(corner)
    label = corner or os.environ.get("SIGNOFF_CORNER", "signoff")
    run_dir = Path(args.run_dir or os.environ.get("SIGNOFF_DIR")
                   or spicerun.ROOT / "build" / "runs" / f"pump_dc_{label}")
    header, cells = spicerun.prepare(run_dir, corner)
    vmid = vdd / 2

    # sweep out with each side held on
    print(f"pump_dc: corner {label}, vdd {vdd} V, {temp} C, out 0.15 V to {vdd - 0.15:.3f} V", flush=True)
    table = run_dir / "pump_dc.txt"
    if table.exists():
        table.unlink()
    text, cases = deck_text(header, cells, vdd, table.name)
    deck = run_dir / "pump_dc.sp"
    deck.write_text(text)
    spicerun.run(deck, run_dir)
    data = read_table(table, cases)

    # currents into out: up sources, dn sinks
    failed = False
    for double in (0, 1):
        column_up = 1 + cases.index(f"up{double}")
        column_dn = 1 + cases.index(f"dn{double}")
        points = []
        for row in data:
            points.append((row[0], row[column_up], -row[column_dn]))
        at_mid = min(points, key=lambda point: abs(point[0] - vmid))
        inside = [point for point in points if abs(point[0] - vmid) <= WINDOW + 1e-9]
        worst = max(mismatch_pct(up, down) for _, up, down in inside)
        spread = [(volts, mismatch_pct(up, down)) for volts, up, down in points]
        edges = window_edges(spread, MISMATCH_LIMIT_PCT)
        suffix = "" if double == 0 else "_2x"

        print(f"icp2x {double}:", flush=True)
        print(f"{'out V':>8} {'up uA':>8} {'dn uA':>8} {'mismatch %':>11}")
        for volts, up, down in points[::10]:
            print(f"{volts:8.3f} {up * 1e6:8.2f} {down * 1e6:8.2f} {mismatch_pct(up, down):11.2f}")
        print(f"icp_up_ua{suffix} = {at_mid[1] * 1e6:.3f}")
        print(f"icp_dn_ua{suffix} = {at_mid[2] * 1e6:.3f}")
        print(f"mismatch_pct_max{suffix} = {worst:.3f}")
        if edges is None:
            print(f"mismatch reaches {MISMATCH_LIMIT_PCT} % at vmid itself")
            failed = True
        else:
            print(f"window_low_v{suffix} = {edges[0]:.3f}")
            print(f"window_high_v{suffix} = {edges[1]:.3f}")
        if min(at_mid[1], at_mid[2]) <= 0:
            print("pump current has the wrong sign")
            failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SimulationError as error:
        print(f"pump_dc: {error}", file=sys.stderr)
        sys.exit(1)
