#!/usr/bin/env python3
"""Crossings results page"""

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches/crossings.toml"
STATUS = {"pass": "met", "fail": "missed"}


class ReportError(ValueError):
    pass


def read_report(out_dir):
    """The spec items and the per-corner values of one signoff run"""
    report_path = out_dir / "report.json"
    values_path = out_dir / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise ReportError(f"missing {path}")
    try:
        report = json.loads(report_path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"unreadable {report_path}: {error}") from error
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"unreadable {values_path}: no row, where and value columns")
        for line in reader:
            if line["value"] not in ("", None):
                values[(line["row"], line["where"])] = line["value"]
    return report, items, values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def cell_text(item, value):
    status = STATUS.get(item["status"], item["status"])
    if status != "met":
        status = f"**{status}**"
    return f"no value, {status}" if value is None else f"{value} {status}"


def tables(config, items, values):
    """Results table in the configuration's row order, and the rows that failed"""
    corners = [corner["name"] for corner in config["corner"]]
    rows = {}
    for spec in config["spec"]:
        base, _, corner = spec["name"].rpartition("__")
        if corner not in corners or spec.get("corners") != [corner]:
            raise ReportError(f"row {spec['name']} is not a row of one crossing")
        rows.setdefault(base, (spec, {}))[1][corner] = spec["name"]

    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    failed = []
    for base, (spec, names) in rows.items():
        cells = []
        for corner in corners:
            if corner not in names:
                cells.append("not judged here")
                continue
            name = names[corner]
            if spec.get("stretch"):
                # signoff prints a stretch row's figure but judges no item for it
                value = values.get((name, corner))
                cells.append("no value, stretch, not judged" if value is None else f"{value}, stretch, not judged")
                continue
            if name not in items:
                raise ReportError(f"the report holds no item for {name}")
            item = items[name]
            cells.append(cell_text(item, values.get((name, corner))))
            if item["status"] != "pass":
                failed.append((base, corner, item.get("text", "")))
        lines.append(f"| {base} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + " |")
    return lines, failed


def commit_text():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def page(config, report, items, values, run_date, commit):
    table, failed = tables(config, items, values)
    corner_lines = ["| Corner | Process | Supply | Temperature | R and C scale |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        params = corner.get("params", {})
        corner_lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C"
                            f" | {params.get('res_scale', 1):g} and {params.get('cap_scale', 1):g} |")
    # the lock sweep and the model bench judge the loop, not one block
    blocks = ", ".join(bench["name"] for bench in config["bench"] if bench["name"] not in ("lock_sweep", "model"))
    own = [bench["name"] for bench in config["bench"] if bench["name"] == "lock_sweep"]
    model = any(bench["name"] == "model" for bench in config["bench"])
    out = [
        "# Block benches at the crossings",
        "",
        "This page is generated by `scripts/crossings_table.py` from the report of",
        "`make crossings`, which runs `signoff run benches/crossings.toml`. Do not edit it.",
        f"It comes from the run of {run_date} on {commit}, with signoff {report.get('version', '')},",
        "on the schematic netlists with their wire loads.",
        "",
        "The CI corners pair each process with one end of the supply, temperature and",
        "passive ranges. The crossings below pair them the other way, and each block's",
        f"shortest bench ({blocks}) runs once at each."
        + (" So does the model bench, which judges the loop's bandwidth, peaking, jitter and lock time"
           " from the blocks at that crossing." if model else "")
        + (" The lock sweep, the controller and the whole transistor PLL at every N, runs"
           " where its rows name a crossing." if own else ""),
        "",
        *corner_lines,
        "",
        "## Results",
        "",
        f"Every row is judged by signoff at each crossing on its own. The run's verdict is {report['verdict']}.",
        "",
        *table,
        "",
        "## Failures",
        "",
    ]
    if failed:
        out += ["These are signoff's words for each row that failed.", "",
                "| Row | Crossing | Signoff |", "|---|---|---|"]
        out += [f"| {base} | {corner} | {text} |" for base, corner, text in failed]
    else:
        out.append("No row failed at any crossing.")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_dir", help="signoff's output folder of the run")
    parser.add_argument("page", help="markdown file to write")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args()
    out_dir = Path(args.out_dir)
    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
        report, items, values = read_report(out_dir)
        stamp = datetime.fromtimestamp((out_dir / "report.json").stat().st_mtime, timezone.utc)
        text = page(config, report, items, values, stamp.strftime("%Y-%m-%d %H:%M UTC"), commit_text())
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings page: {error}", file=sys.stderr)
        return 1
    Path(args.page).write_text(text)
    print(f"wrote {args.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
