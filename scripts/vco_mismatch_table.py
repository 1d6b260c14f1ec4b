#!/usr/bin/env python3
"""VCO mismatch results page"""

import argparse
import math
import re
import sys
from pathlib import Path

STAMP = re.compile(r"^run_(commit|date|corner|schematic):\s*(.+?)\s*$")
FIGURE = re.compile(r"^([a-z_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf)\s*$")
RECORD = re.compile(r"^seed_record((?:\s+\w+=\S+)+)\s*$")
MISS = re.compile(r"^seed\s+(\d+): (failed, |stopped at )(.+?)\s*$")

# summary rows: figure, label, digits
SUMMARY = (
    ("failed_seeds", "Seeds whose runs or band shapes failed", 0),
    ("stopped_seeds", "Seeds whose ring stopped", 0),
    ("uncovered_seeds", "Seeds that do not cover the range", 0),
    ("falling_seeds", "Seeds whose bands do not rise at vmid", 0),
    ("low_pull_seeds", "Seeds with too little pull over step", 0),
    ("kvco_outside_seeds", "Seeds with Kvco/f outside its window", 0),
    ("two_mode_seeds", "Seeds with two frequencies from the two starts", 0),
    ("pull_over_step_min", "Least pull over step", 3),
    ("pull_over_step_seed", "Seed with the least pull over step", 0),
    ("kvco_over_f_min", "Least Kvco/f (/V)", 3),
    ("kvco_over_f_max", "Greatest Kvco/f (/V)", 3),
    ("cover_low_max_ghz", "Highest low end of the range (GHz)", 3),
    ("cover_high_min_ghz", "Lowest high end of the range (GHz)", 3),
    ("reference_band", "Reference band (nearest 4 GHz at vmid, matched)", 0),
    ("matched_reference_ghz", "Reference band at vmid, matched (GHz)", 4),
    ("reference_min_ghz", "Reference band at vmid, slowest seed (GHz)", 4),
    ("reference_max_ghz", "Reference band at vmid, fastest seed (GHz)", 4),
    ("reference_log_sigma_pct", "Log sigma of the reference band (%)", 2),
    ("matched_pull_over_step", "Pull over step, matched", 3),
    ("matched_kvco_over_f_min", "Least Kvco/f, matched (/V)", 3),
    ("matched_kvco_over_f_max", "Greatest Kvco/f, matched (/V)", 3),
    ("swing_min_v", "Least single-ended swing (V)", 3),
    ("cpu_s", "CPU time (s)", 0),
    ("wall_s", "Wall time (s)", 0),
)

# printed by every run that finished, even when no seed ran
REQUIRED = ("failed_seeds", "stopped_seeds", "uncovered_seeds", "falling_seeds", "low_pull_seeds",
            "kvco_outside_seeds", "two_mode_seeds", "reference_band", "cpu_s", "wall_s")

SEED_COLUMNS = ("seed", "covers", "cover_low", "cover_high", "rises", "pull", "pull_band", "kvco_min", "kvco_max",
                "reference_ghz", "same_start")


class LogError(ValueError):
    pass


def read_log(path):
    """Run stamp, figures, seed records and the reasons of the seeds without figures of one corner's log"""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    stamp, figures, records, reasons = {}, {}, [], {}
    for line in path.read_text().splitlines():
        if match := STAMP.match(line):
            stamp[match.group(1)] = match.group(2)
        elif match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
        elif match := MISS.match(line):
            reasons[match.group(1)] = ("failed: " if match.group(2).startswith("failed") else "stopped at ") \
                + re.sub(r"/\S*/", "", match.group(3))
        elif line.startswith("seed_record"):
            match = RECORD.match(line)
            if not match:
                raise LogError(f"{path}: unreadable seed record {line!r}")
            fields = dict(field.split("=", 1) for field in match.group(1).split())
            if not {"seed", "stopped", "failed"} <= set(fields):
                raise LogError(f"{path}: seed record without seed, stopped or failed: {line!r}")
            records.append(fields)
    missing = [key for key in ("commit", "date", "corner", "schematic") if key not in stamp]
    if missing:
        raise LogError(f"{path}: no run_{', run_'.join(missing)} line")
    needed = [name for name in REQUIRED if name not in figures]
    if needed:
        raise LogError(f"{path}: no value for {', '.join(needed)}, so the run did not finish")
    if not records:
        raise LogError(f"{path}: no seed records")
    for record in records:
        if "1" in (record["stopped"], record["failed"]):
            if record["seed"] not in reasons:
                raise LogError(f"{path}: seed {record['seed']} has no figures and no reason")
            record["reason"] = reasons[record["seed"]]
    return stamp, figures, records


def number(value, digits):
    if value is None:
        return "none"
    if math.isinf(value):
        return "-inf" if value < 0 else "inf"
    return f"{value:.{digits}f}"


def seed_cell(record, column):
    if record["failed"] == "1":
        return "**failed**" if column == "covers" else ""
    if record["stopped"] == "1":
        return "**stopped**" if column == "covers" else ""
    value = record.get(column)
    if value is None:
        raise LogError(f"seed {record['seed']}: no {column}")
    if column in ("covers", "rises", "same_start"):
        return {"1": "yes", "0": "**no**"}.get(value, value)
    return value


def notes_of(notes):
    """Each note as (corner, text), from CORNER:TEXT"""
    found = []
    for note in notes:
        corner, separator, text = note.partition(":")
        if not separator or not text.strip():
            raise LogError(f"a note must read CORNER:TEXT, not {note!r}")
        found.append((corner.strip(), text.strip()))
    return found


def corner_list(corners):
    return corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"


def page(runs, missing=(), notes=()):
    corners = [stamp["corner"] for stamp, _, _ in runs]
    out = [
        "# VCO range under mismatch",
        "",
        "This page is generated by `scripts/vco_mismatch_table.py` from the logs of",
        "`make vco-mismatch-all`, which runs `benches/vco_mismatch.py` at each corner. Do not edit it.",
        "Every figure is from the schematic (pre-layout), on the cells built from the commit named below.",
        "",
        "Every seed of the duty bench gives each device of the bias, the VCO, the output buffer and the",
        "divider's front its own threshold offset, drawn with a sigma of 20 mV, each ring stage included.",
        "A seed's ring current comes from a DC sweep of every band over vmid +-0.15 V. Its frequency at",
        "vmid is measured on the vco bench's curve bands and the reference band, and its shape in vctrl",
        "on the lowest and highest selectable band and the band likely to pull least, so Kvco/f is read",
        "inside each band as in the vco bench. The reference band is also run from its operating point",
        "with a small kick. Every DC point and sweep step is held to a count of Newton iterations. A",
        "seed whose sweep does not converge, or whose frequency inside a measured band does not rise",
        "with vctrl, has no figures and is listed with its reason.",
        "",
        "A seed meets the range when its selectable bands cover 3.0 to 5.0 GHz without a gap, its bands",
        "rise with the band code at vmid, its least pull over step is 2 or more and its Kvco/f stays",
        "inside 0.67 to 1.33 /V. The aim for the log sigma of the reference band at vmid is about 5 %.",
        "",
        "| Corner | Commit | Date | Schematic |",
        "|---|---|---|---|",
    ]
    out += [f"| {stamp['corner']} | {stamp['commit']} | {stamp['date']} | {stamp['schematic']} |"
            for stamp, _, _ in runs]
    if missing:
        out += ["", f"No log was finished at {corner_list(list(missing))}, so "
                    f"{'that corner is' if len(missing) == 1 else 'those corners are'} not in the tables."]
    out += ["", "## Summary", "", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label, digits in SUMMARY:
        out.append(f"| {label} | " + " | ".join(number(figures.get(name), digits) for _, figures, _ in runs) + " |")
    for stamp, _, records in runs:
        out += ["", f"## Seeds at {stamp['corner']}", "",
                "| Seed | Covers | Low end GHz | High end GHz | Rises | Pull over step | At band "
                "| Kvco/f min /V | Kvco/f max /V | Reference GHz | Same from both starts |",
                "|" + "---|" * len(SEED_COLUMNS)]
        for record in records:
            out.append("| " + " | ".join(seed_cell(record, column) if column != "seed" else record["seed"]
                                         for column in SEED_COLUMNS) + " |")
        missed = [record for record in records if "reason" in record]
        if missed:
            out += ["", "Seeds without figures:", ""]
            out += [f"- Seed {record['seed']}: {record['reason']}." for record in missed]
        remarks = [text for corner, text in notes_of(notes) if corner == stamp["corner"]]
        if remarks:
            out += [""] + remarks
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="one log of benches/vco_mismatch.py a corner")
    parser.add_argument("--missing", action="append", default=[], help="a corner whose run did not finish")
    parser.add_argument("--note", action="append", default=[], metavar="CORNER:TEXT",
                        help="a sentence printed under the seeds of a corner")
    parser.add_argument("--out", default="doc/vco_mismatch.md")
    args = parser.parse_args()
    try:
        runs = [read_log(path) for path in args.logs]
        print(f"read {len(runs)} corner logs", flush=True)
        for corner, _ in notes_of(args.note):
            if corner not in [stamp["corner"] for stamp, _, _ in runs]:
                raise LogError(f"a note for {corner}, which has no log")
        text = page(runs, args.missing, args.note)
    except LogError as error:
        print(f"vco mismatch page: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
