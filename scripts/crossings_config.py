#!/usr/bin/env python3
"""Crossing corners configuration"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/pll.toml"
OUTPUT = ROOT / "benches/crossings.toml"

# the shortest bench of each block, and the model bench, which judges the loop's bandwidth and peaking
BENCHES = ["pfd_window", "pump_dc", "calsw_clamp", "bias_start", "divider", "outbuf_duty", "vco", "model"]

# name, process, supply, temperature, resistor and capacitor scale
CROSSINGS = [
    ("ss_cold", "ss", 0.665, -40, 1.2, "slow and cold at the low supply, passives high"),
    ("ff_hot", "ff", 0.665, 125, 0.8, "fast and hot at the low supply, passives low"),
    ("ss_rc_low", "ss", 0.665, 125, 0.8, "slow transistors against low passives"),
    ("ff_rc_high", "ff", 0.735, -40, 1.2, "fast transistors against high passives"),
    ("ff_hot_high", "ff", 0.735, 125, 0.8, "fast and hot at the high supply, passives low"),
]

# rows judged at the crossings only
CROSSING_ROWS = [
    {"name": "lock_gain_low", "figure": "vco.lock_gain_min_per_v", "min": 0.67, "unit": "/V",
     "about": "least Kvco/f, over N from 12 to 20, where the band kept at vmid for N reaches N times 250 MHz"
              " inside vmid +-0.13 V, the loop-gain window that the bandwidth row rests on"},
    {"name": "falling_bands", "figure": "vco.falling_bands", "max": 0,
     "about": "selectable bands whose frequency does not rise over the window on the vco bench's measured points"},
]

# benches run at the crossings only: the bench, the bench whose cells it takes, and its rows
CROSSING_BENCHES = [
    # Five 300 ns runs of the whole transistor PLL take about two and a half hours of CPU a
    # crossing, and every N must lock at every crossing.
    ({"name": "lock_sweep", "command": "python3 benches/lock_sweep.py", "minutes": 240}, "loop", [
        {"name": "lock_every_n_logic", "figure": "lock_sweep.logic_unlocked_n", "max": 0,
         "crossings": [name for name, *_ in CROSSINGS],
         "about": "ratios N from 12 to 20 that the lock sweep's logic run leaves unlocked"},
        {"name": "lock_every_n_loop", "figure": "lock_sweep.loop_unlocked_n", "max": 0,
         "crossings": [name for name, *_ in CROSSINGS],
         "about": "ratios N from 12 to 20 that the lock sweep's transistor run leaves neither locked nor pulling in"},
    ]),
]

CELL_KEYS = ("name", "netlist", "bench", "reason")
BENCH_KEYS = ("name", "cell", "command", "deck", "post", "may_fail", "minutes", "as_printed")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "stretch", "corners", "reason", "about")


class ConfigError(ValueError):
    pass


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + " }"
    raise ConfigError(f"no TOML form for {value!r}")


def table_text(kind, entry, keys):
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise ConfigError(f"{kind} {entry.get('name')}: keys {', '.join(unknown)} are not copied")
    lines = [f"[[{kind}]]"]
    lines += [f"{key} = {value_text(entry[key])}" for key in keys if key in entry]
    return "\n".join(lines)


def load(path):
    """A configuration with every file that it includes"""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {key: value for key, value in data.items() if key != "include"}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load(ROOT / name).items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            elif key not in merged:
                merged[key] = value
    return merged


def bench_cells(bench):
    cells = bench.get("cell", [])
    return [cells] if isinstance(cells, str) else cells


def crossing_corners(row, ci_corners):
    """Crossings at which a row applies: every one, or those that share the supply and temperature of its corners"""
    if "corners" not in row:
        return [crossing[0] for crossing in CROSSINGS]
    conditions = set()
    for name in row["corners"]:
        if name not in ci_corners:
            raise ConfigError(f"row {row['name']}: no corner {name}")
        conditions.add((ci_corners[name]["vdd"], ci_corners[name]["temp"]))
    return [name for name, _, vdd, temp, _, _ in CROSSINGS if (vdd, temp) in conditions]


def own_benches(benches_by_name, extra):
    """The crossing benches as bench entries, each with the cells of the bench it follows"""
    found = []
    for bench, like, _ in extra:
        if bench["name"] in benches_by_name:
            raise ConfigError(f"bench {bench['name']} is in the configuration and among the crossing benches")
        if like not in benches_by_name:
            raise ConfigError(f"bench {bench['name']}: no bench {like} to take its cells from")
        found.append(dict(bench, cell=bench_cells(benches_by_name[like])))
    return found


def spec_lines(row, corners, reason):
    """One row a crossing, each named for its crossing"""
    if "samples" in row or "at" in row or "statistic" in row:
        raise ConfigError(f"row {row['name']}: samples and sweeps are not copied")
    out = []
    for corner in corners:
        entry = {key: value for key, value in row.items() if key not in ("corners", "reason")}
        entry["name"] = f"{row['name']}__{corner}"
        entry["corners"] = [corner]
        entry["reason"] = reason(corner)
        out += [table_text("spec", entry, ROW_KEYS), ""]
    return out


def build(config, benches=BENCHES, crossing_rows=CROSSING_ROWS, crossing_benches=CROSSING_BENCHES):
    benches_by_name = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in benches if name not in benches_by_name]
    if missing:
        raise ConfigError(f"no bench {', '.join(missing)} in the configuration")
    chosen = [benches_by_name[name] for name in benches]
    extra = own_benches(benches_by_name, crossing_benches)
    own_rows = list(crossing_rows) + [row for _, _, rows in crossing_benches for row in rows]
    judged = set(benches) | {bench["name"] for bench in extra}
    for row in own_rows:
        if row["figure"].split(".")[0] not in judged:
            raise ConfigError(f"row {row['name']}: its bench is not run at the crossings")
        if "corners" in row:
            raise ConfigError(f"row {row['name']}: a crossing row names crossings, not corners")
        unknown = sorted(set(row.get("crossings", [])) - {crossing[0] for crossing in CROSSINGS})
        if unknown:
            raise ConfigError(f"row {row['name']}: no crossing {', '.join(unknown)}")
    ci_corners = {corner["name"]: corner for corner in config.get("corner", [])}
    cells_by_name = {cell["name"]: cell for cell in config.get("cell", [])}

    # header and corners
    out = [
        "# ALPCAL block benches at the crossings of the ranges",
        "#",
        "# Generated by scripts/crossings_config.py from signoff/pll.toml and the",
        "# files that it includes, with the rows and benches of the crossings alone",
        "# that the generator holds. Run it again after a change to either. The",
        "# configuration lies outside signoff/, so CI does not run it, and",
        "# `make crossings` runs it. Each row is judged at each crossing on its own.",
        "",
        f'kind = {value_text(config["kind"])}',
        f'kit = {value_text(config["kit"])}',
        "",
        "[models]",
        'no_liberty = "the rows judge transistor benches of the blocks, not Liberty timing"',
        "",
        "[vars]",
    ]
    out += [f"{key} = {value_text(value)}" for key, value in config.get("vars", {}).items()]
    out += ["", "# Corners", ""]
    for name, process, vdd, temp, scale, about in CROSSINGS:
        out += [f"# {about}", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                f"temp = {temp}", f"params = {{ res_scale = {scale}, cap_scale = {scale} }}", ""]

    # cells, each held by the chosen bench with the fewest cells that simulates it
    out += ["# Leaf cells", ""]
    holders = {}
    for bench in chosen + extra:
        for cell in bench_cells(bench):
            if cell not in cells_by_name:
                raise ConfigError(f"bench {bench['name']}: no cell {cell}")
            if cell not in holders or len(bench_cells(bench)) < len(bench_cells(holders[cell])):
                holders[cell] = bench
    for cell, bench in holders.items():
        entry = dict(cells_by_name[cell], bench=bench["name"],
                     reason=f"a block judged by the rows of its {bench['name']} bench, not by a Liberty function")
        out += [table_text("cell", entry, CELL_KEYS), ""]

    # benches
    out += ["# Benches, the shortest of each block", ""]
    out += [item for bench in chosen for item in (table_text("bench", bench, BENCH_KEYS), "")]
    if extra:
        out += ["# Benches run at the crossings only", ""]
        out += [item for bench in extra for item in (table_text("bench", bench, BENCH_KEYS), "")]

    # rows, one a crossing
    out += ["# Rows, one for each crossing", ""]
    rows = [row for row in config.get("spec", []) if row["figure"].split(".")[0] in benches]
    for row in rows:
        def reason(corner, row=row):
            text = f"the row {row['name']} judged at the crossing {corner} on its own"
            if "corners" in row:
                text += f", which shares the supply and temperature of {', '.join(row['corners'])}"
            return text

        out += spec_lines(row, crossing_corners(row, ci_corners), reason)
    if own_rows:
        out += ["# Rows judged at the crossings only, one for each crossing", ""]
        names = {row["name"] for row in config.get("spec", [])}
        every = [crossing[0] for crossing in CROSSINGS]
        for row in own_rows:
            if row["name"] in names:
                raise ConfigError(f"row {row['name']} is in the configuration and among the crossing rows")
            entry = {key: value for key, value in row.items() if key != "crossings"}
            out += spec_lines(entry, row.get("crossings", every), lambda corner, row=row: (
                f"the crossing row {row['name']} judged at {corner} on its own, since CI does not judge it"))
    return "\n".join(out).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--check", action="store_true", help="fail if the output file differs")
    args = parser.parse_args()
    try:
        text = build(load(Path(args.config)))
    except (ConfigError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings configuration: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    if args.check:
        same = output.exists() and output.read_text() == text
        print(f"{output}: {'up to date' if same else 'differs from its generator'}")
        return 0 if same else 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
