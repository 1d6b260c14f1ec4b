#!/usr/bin/env python3
"""Wire-load margin table"""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BOUND = re.compile(r"at (least|most) (-?[\d.]+(?:e[-+]?\d+)?)")
LIMITS_IN_TEXT = re.compile(r"\(((?:at (?:least|most) [^,()]+)(?:, at (?:least|most) [^,()]+)?)\)")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), \w+: (.*)$")
WIRE_CAP = re.compile(r"^Cwire\d+ \S+ \S+ '([\d.]+)f\*cap_scale'", re.M)

# units whose share of the limit means nothing
NO_SHARE_UNITS = {"dB", "dBc"}
BLOCKS_LISTED = 5


class ReportError(ValueError):
    pass


@dataclass
class Limit:
    low: float | None = None
    high: float | None = None

    def margin(self, value):
        """Distance to the nearer bar, positive when the value holds"""
        margins = [(value - self.low, self.low)] if self.low is not None else []
        margins += [(self.high - value, self.high)] if self.high is not None else []
        if not margins:
            raise ReportError("a row with no limit has no margin")
        return min(margins)

    def text(self):
        words = [f"at least {self.low:g}"] if self.low is not None else []
        words += [f"at most {self.high:g}"] if self.high is not None else []
        return ", ".join(words)


@dataclass
class Row:
    name: str
    bench: str
    limit: Limit
    unit: str = ""
    stretch: bool = False


@dataclass
class Run:
    folder: Path
    verdict: str
    date: str
    commit: str
    cells: list
    load_ff: float | None
    values: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)
    missing: dict = field(default_factory=dict)


def parse_limit(text):
    """The bars in 'at least 40, at most 80'"""
    limit = Limit()
    for word, number in BOUND.findall(text):
        setattr(limit, "low" if word == "least" else "high", float(number))
    if limit.low is None and limit.high is None:
        raise ReportError(f"no limit in {text!r}")
    return limit


def read_config(path):
    """Rows of a configuration and its includes, in order, with their benches"""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    rows = {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows |= read_config(include)
    for entry in config.get("spec", []):
        if "min" not in entry and "max" not in entry:
            continue
        rows[entry["name"]] = Row(entry["name"], entry["figure"].split(".")[0],
                                  Limit(entry.get("min"), entry.get("max")),
                                  entry.get("unit", ""), entry.get("stretch", False))
    return rows


def project_root(folder, inputs):
    """The folder that the run's relative input paths start from"""
    netlists = [name for name in inputs if name.endswith(".spice")]
    for parent in [folder, *folder.resolve().parents]:
        if netlists and (parent / netlists[0]).is_file():
            return parent
    return None


def wire_load(folder, inputs):
    """Wire load of the run's netlists, if they are still the ones it read"""
    root = project_root(folder, inputs)
    if root is None:
        return None
    loads = set()
    for name, digest in inputs.items():
        if not name.endswith(".spice"):
            continue
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            return None
        loads |= {float(value) for value in WIRE_CAP.findall(path.read_text())}
    return loads.pop() if len(loads) == 1 else None


def stamp(folder, report_path):
    """Date and commit of a run, from run.txt if the run wrote one"""
    stamped = {}
    if (folder / "run.txt").is_file():
        for line in (folder / "run.txt").read_text().splitlines():
            key, _, value = line.partition("=")
            stamped[key.strip()] = value.strip()
    if "date" not in stamped:
        moment = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
        stamped["date"] = moment.strftime("%Y-%m-%dT%H:%M:%SZ") + " (report time)"
    if "commit" not in stamped:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=folder,
                              capture_output=True, text=True)
        found = done.stdout.strip() if done.returncode == 0 else "unknown"
        stamped["commit"] = f"{found} (checkout now, not recorded by the run)"
    return stamped["date"], stamped["commit"]


def read_run(folder):
    """Values by row and corner, limits and unmeasured rows of one sign-off run"""
    folder = Path(folder)
    report_path = folder / "report.json"
    table_path = folder / "spec" / "values.csv"
    try:
        report = json.loads(report_path.read_text())
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report_path}: no readable spec check ({error})") from None

    # take the limits as the run judged them
    limits, missing = {}, {}
    texts = [(item["name"], item["text"]) for item in items if "/" not in item["name"]]
    texts += [match.groups() for match in map(STRETCH_NOTE.match, notes) if match]
    for name, text in texts:
        found = LIMITS_IN_TEXT.search(text)
        if found:
            limits[name] = parse_limit(found[1])
        else:
            missing[name] = text

    # read every value at every corner
    values = {}
    try:
        with open(table_path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"{table_path}: {error}") from None
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise ReportError(f"{table_path}: not a values table")
    for number, line in enumerate(lines[1:], 2):
        try:
            name, where, value = line[0], line[1], float(line[2])
        except (IndexError, ValueError):
            raise ReportError(f"{table_path}:{number}: unreadable line {line!r}") from None
        if name not in limits:
            raise ReportError(f"{table_path}:{number}: {name} has a value but no limit in {report_path}")
        values.setdefault(name, {})[where] = value

    inputs = report.get("inputs", {})
    cells = sorted({str(Path(name).parent) for name in inputs if name.endswith(".spice")})
    date, commit = stamp(folder, report_path)
    return Run(folder, report.get("verdict", "unknown"), date, commit, cells, wire_load(folder, inputs),
               values, limits, missing)


def share(margin, bar, unit):
    """Margin as a share of the limit, where that means something"""
    if bar == 0 or unit in NO_SHARE_UNITS:
        return None
    return margin / abs(bar)


def compare(rows, base, doubled):
    """One line for each row and corner: values, margins and change"""
    lines = []
    for row in rows.values():
        for run in (base, doubled):
            judged = run.limits.get(row.name)
            if judged is not None and judged != row.limit:
                raise ReportError(f"{run.folder}: {row.name} was judged against {judged.text()}, "
                                  f"not the configuration's {row.limit.text()}")
        corners = list(dict.fromkeys([*base.values.get(row.name, {}), *doubled.values.get(row.name, {})]))
        for where in corners:
            line = {"row": row, "where": where}
            for key, run in (("base", base), ("doubled", doubled)):
                value = run.values.get(row.name, {}).get(where)
                line[key] = value
                if value is None:
                    line[key + "_margin"] = line[key + "_share"] = None
                    continue
                margin, bar = row.limit.margin(value)
                line[key + "_margin"] = margin
                line[key + "_share"] = share(margin, bar, row.unit)
            both = line["base"] is not None and line["doubled"] is not None
            line["change"] = line["doubled"] - line["base"] if both else None
            lines.append(line)
    return lines


def losing_blocks(lines):
    """Benches ordered by the rows that miss only at the doubled load, then by their largest loss of margin"""
    blocks = {}
    for line in lines:
        if line["doubled_margin"] is None or line["row"].stretch:
            continue
        bench = line["row"].bench
        entry = blocks.setdefault(bench, {"misses": 0, "loss": 0.0, "worst": None})
        new_miss = line["doubled_margin"] < 0 and (line["base_margin"] is None or line["base_margin"] >= 0)
        entry["misses"] += new_miss
        if line["base_share"] is not None and line["doubled_share"] is not None:
            loss = line["base_share"] - line["doubled_share"]
            if loss > entry["loss"]:
                entry["loss"], entry["worst"] = loss, line
        elif new_miss and entry["worst"] is None:
            entry["worst"] = line
    ranked = sorted(blocks.items(), key=lambda item: (-item[1]["misses"], -item[1]["loss"]))
    return [(bench, entry) for bench, entry in ranked if entry["misses"] or entry["loss"] > 0]


def number(value):
    return "" if value is None else f"{value:.5g}"


def signed(value):
    return "" if value is None else f"{value:+.4g}"


def margin_cell(margin, portion):
    if margin is None:
        return ""
    return signed(margin) + (f" ({portion * 100:+.1f} %)" if portion is not None else "")


def render(rows, base, doubled, labels):
    lines = compare(rows, base, doubled)
    out = [
        "# Wire-load margins",
        "",
        "This file is generated by scripts/wire_table.py from the two sign-off runs below. "
        "Make it again with `make wire-table` after both runs rather than editing it.",
        "",
        "| Wire load | Run | Cells read | Date | Commit | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    for label, run in zip(labels, (base, doubled)):
        read = f"{run.load_ff:g} fF in its netlists" if run.load_ff is not None else "netlists changed since the run"
        out.append(f"| {label} | {run.folder} | {', '.join(run.cells)} ({read}) | {run.date} | {run.commit} | {run.verdict} |")
    out += [
        "",
        "Every local net of a leaf carries a wire load that scripts/wireload.py adds at netlisting. "
        "The second run doubles every load, which stands in for the layout step until ASAP7 has drawn analog cells. "
        "The margin of a value is its distance to the nearer limit, positive when the row is met, "
        "and in brackets as a share of that limit where a share means something. "
        "The change is the value at the doubled load less the value at the normal one.",
        "",
    ]

    # list the rows that miss at the doubled load
    misses = [line for line in lines if line["doubled_margin"] is not None and line["doubled_margin"] < 0]
    out += [f"## Rows that miss at {labels[1]}", ""]
    for line in misses:
        row = line["row"]
        before = f"{number(line['base'])} {row.unit}".strip() if line["base"] is not None else "no value"
        notes = ["stretch row"] * row.stretch + [f"missed at {labels[0]} too"] * (line["base_margin"] is not None
                                                                               and line["base_margin"] < 0)
        remark = f" ({', '.join(notes)})" if notes else ""
        out.append(f"- {row.name} at {line['where']}: {number(line['doubled'])} {row.unit} against "
                   f"{row.limit.text()}, {before} at {labels[0]}{remark}".replace("  ", " "))
    lost = [name for name in rows if name in base.values and name not in doubled.values]
    for name in lost:
        out.append(f"- {name}: no value at {labels[1]}, {doubled.missing.get(name, 'not in the run')}")
    out += (["None."] if not misses and not lost else []) + [""]

    # rank the blocks that lose most
    out += ["## Blocks that lose most margin", ""]
    blocks = losing_blocks(lines)[:BLOCKS_LISTED]
    for bench, entry in blocks:
        worst = entry["worst"]
        if worst is None:
            continue
        moved = (f"margin {worst['base_share'] * 100:+.1f} % to {worst['doubled_share'] * 100:+.1f} % of the limit"
                 if worst["base_share"] is not None and worst["doubled_share"] is not None
                 else f"{number(worst['base'])} to {number(worst['doubled'])}")
        missed = f", {entry['misses']} new misses" if entry["misses"] > 1 else ", 1 new miss" if entry["misses"] else ""
        out.append(f"- {bench}: {worst['row'].name} at {worst['where']}, {moved}{missed}")
    out += (["None lose margin."] if not blocks else []) + [""]

    # tabulate every row at every corner
    out += [
        "## Every row",
        "",
        f"| Row | Corner | Limit | Unit | {labels[0]} | Margin | {labels[1]} | Margin | Change |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        row = line["row"]
        name = row.name + " (stretch)" * row.stretch
        out.append(f"| {name} | {line['where']} | {row.limit.text()} | {row.unit} | {number(line['base'])} | "
                   f"{margin_cell(line['base_margin'], line['base_share'])} | {number(line['doubled'])} | "
                   f"{margin_cell(line['doubled_margin'], line['doubled_share'])} | {signed(line['change'])} |")

    # name the rows without a value
    unmeasured = [name for name in rows if name not in base.values and name not in doubled.values]
    if unmeasured:
        out += ["", "## Rows without a value", ""]
        for name in unmeasured:
            reason = doubled.missing.get(name) or base.missing.get(name) or "not in either run"
            out.append(f"- {name}: {reason}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="sign-off folder at the normal wire load")
    parser.add_argument("doubled", help="sign-off folder at the doubled wire load")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--loads", default="0.15,0.30", help="wire loads of the two runs, fF")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        loads = [float(value) for value in args.loads.split(",")]
        if len(loads) != 2:
            raise ValueError
    except ValueError:
        parser.error("--loads takes two numbers")

    try:
        print(f"reading {args.config}")
        rows = read_config(args.config)
        runs = []
        for folder, load in zip((args.base, args.doubled), loads):
            print(f"reading {folder}")
            run = read_run(folder)
            if run.load_ff is not None and abs(run.load_ff - load) > 1e-9:
                raise ReportError(f"{folder} read netlists with {run.load_ff:g} fF, not {load:g} fF")
            runs.append(run)
        text = render(rows, *runs, [f"{load:.2f} fF" for load in loads])
    except ReportError as error:
        print(f"wire_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
