"""Crossings configuration and results page"""

import json
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_config  # noqa: E402
import crossings_table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "crossings"

CI_CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25},
    {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125},
    {"name": "ff", "process": "ff", "vdd": 0.735, "temp": -40},
]


def small_config(rows):
    return {
        "kind": "models", "kit": "asap7", "vars": {"cells": "build/cells"}, "corner": CI_CORNERS,
        "cell": [{"name": "pfd", "netlist": "$cells/pfd.spice", "bench": "loop", "reason": "r"},
                 {"name": "cpump", "netlist": "$cells/cpump.spice", "bench": "loop", "reason": "r"}],
        "bench": [{"name": name, "cell": ["pfd"], "command": "true"} for name in crossings_config.BENCHES]
        + [{"name": "loop", "cell": ["pfd", "cpump"], "command": "true", "minutes": 75}],
        "spec": rows,
    }


def block_rows_only(config):
    return tomllib.loads(crossings_config.build(config, crossing_rows=[], crossing_benches=[]))


def test_committed_configuration_is_current():
    print("benches/crossings.toml against its generator")
    built = crossings_config.build(crossings_config.load(crossings_config.CONFIG))
    assert crossings_config.OUTPUT.read_text() == built


def test_every_block_row_at_every_crossing():
    print("each row of a chosen bench once at each crossing")
    row = {"name": "pfd_lead_lag", "figure": "pfd_window.lead_lag_errors", "max": 0, "about": "a"}
    other = {"name": "lock", "figure": "loop.lock_error_ps", "max": 50, "about": "b"}
    config = block_rows_only(small_config([row, other]))
    names = [spec["name"] for spec in config["spec"]]
    assert names == [f"pfd_lead_lag__{crossing[0]}" for crossing in crossings_config.CROSSINGS]
    assert len(names) == 5
    assert all(spec["corners"] == [spec["name"].rpartition("__")[2]] for spec in config["spec"])
    assert config["cell"][0]["bench"] == "pfd_window"


def test_corner_rows_follow_supply_and_temperature():
    print("a row held at ss goes to the crossings at 0.665 V and 125 C, one held at tt to none")
    hot = {"name": "swing", "figure": "vco.swing_min_v", "min": 0.25, "corners": ["ss"], "reason": "r", "about": "a"}
    cold = {"name": "cold", "figure": "vco.swing_max_v", "max": 0.3, "corners": ["ff"], "reason": "r", "about": "a"}
    typical = {"name": "typ", "figure": "vco.headroom_min_v", "min": 0.05, "corners": ["tt"], "reason": "r",
               "about": "a"}
    config = block_rows_only(small_config([hot, cold, typical]))
    names = [spec["name"] for spec in config["spec"]]
    assert names == ["swing__ff_hot", "swing__ss_rc_low", "cold__ff_rc_high"]


def test_crossing_values():
    print("crossing corners as chosen")
    by_name = {name: (process, vdd, temp, scale) for name, process, vdd, temp, scale, _ in crossings_config.CROSSINGS}
    assert by_name == {
        "ss_cold": ("ss", 0.665, -40, 1.2),
        "ff_hot": ("ff", 0.665, 125, 0.8),
        "ss_rc_low": ("ss", 0.665, 125, 0.8),
        "ff_rc_high": ("ff", 0.735, -40, 1.2),
        "ff_hot_high": ("ff", 0.735, 125, 0.8),
    }


def test_crossing_rows_and_bench_at_every_crossing():
    print("the crossing rows and the lock_sweep bench's rows at each of five crossings")
    config = tomllib.loads(crossings_config.build(small_config([])))
    crossings = [crossing[0] for crossing in crossings_config.CROSSINGS]
    [bench] = [bench for bench in config["bench"] if bench["name"] == "lock_sweep"]
    assert bench == {"name": "lock_sweep", "cell": ["pfd", "cpump"], "command": "python3 benches/lock_sweep.py",
                     "minutes": 240}
    assert "loop" not in [bench["name"] for bench in config["bench"]]
    rows = {spec["name"]: spec for spec in config["spec"]}
    limits = {"lock_gain_low": ("vco.lock_gain_min_per_v", "min", 0.67),
              "falling_bands": ("vco.falling_bands", "max", 0),
              "lock_every_n_logic": ("lock_sweep.logic_unlocked_n", "max", 0),
              "lock_every_n_loop": ("lock_sweep.loop_unlocked_n", "max", 0)}
    held = {name: crossings for name in limits}
    assert sorted(rows) == sorted(f"{name}__{corner}" for name in limits for corner in held[name])
    for name, (figure, side, value) in limits.items():
        for corner in held[name]:
            row = rows[f"{name}__{corner}"]
            assert row["figure"] == figure and row[side] == value and row["corners"] == [corner]
            assert ({"min", "max"} - {side}).isdisjoint(row)


def test_committed_configuration_holds_the_crossing_rows():
    print("the committed configuration runs lock_sweep and judges the new rows at ff_hot_high")
    with open(crossings_config.OUTPUT, "rb") as handle:
        config = tomllib.load(handle)
    assert "ff_hot_high" in [corner["name"] for corner in config["corner"]]
    names = {spec["name"] for spec in config["spec"]}
    assert {"lock_gain_low__ff_hot_high", "falling_bands__ff_rc_high", "lock_every_n_loop__ff_hot_high"} <= names
    [bench] = [bench for bench in config["bench"] if bench["name"] == "lock_sweep"]
    loop = [bench for bench in crossings_config.load(crossings_config.CONFIG)["bench"] if bench["name"] == "loop"]
    assert bench["cell"] == loop[0]["cell"]


def test_crossing_bench_without_its_cells_bench_fails():
    print("a crossing bench whose model bench is missing must fail")
    config = small_config([])
    config["bench"] = [bench for bench in config["bench"] if bench["name"] != "loop"]
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(config)


def test_crossing_names_that_clash_fail():
    print("a configuration row or bench with a crossing row's or bench's name must fail")
    clash = {"name": "falling_bands", "figure": "vco.falling_bands", "max": 0, "about": "a"}
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(small_config([clash]))
    elsewhere = {"name": "lock_gain_low", "figure": "loop.lock_error_ps", "max": 50, "about": "a"}
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(small_config([elsewhere]))
    config = small_config([])
    config["bench"].append({"name": "lock_sweep", "cell": ["pfd"], "command": "true"})
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(config)


def test_crossing_row_of_a_bench_not_run_fails():
    print("a crossing row whose bench does not run at the crossings, or that names corners, must fail")
    stray = {"name": "stray", "figure": "loop.lock_error_ps", "max": 50, "about": "a"}
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(small_config([]), crossing_rows=[stray])
    narrow = {"name": "narrow", "figure": "vco.falling_bands", "max": 0, "corners": ["ff"], "about": "a"}
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(small_config([]), crossing_rows=[narrow])
    elsewhere = {"name": "elsewhere", "figure": "vco.falling_bands", "max": 0, "crossings": ["nowhere"], "about": "a"}
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(small_config([]), crossing_rows=[elsewhere])


def test_missing_bench_fails():
    print("a listed bench that the configuration lacks must fail")
    config = small_config([])
    config["bench"] = config["bench"][1:]
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(config)


def test_unknown_row_key_fails():
    print("a row key that is not copied must fail")
    row = {"name": "r", "figure": "vco.swing_min_v", "min": 0.2, "samples": 20, "about": "a"}
    with pytest.raises(crossings_config.ConfigError):
        crossings_config.build(small_config([row]))


def case_config():
    with open(CASE / "config.toml", "rb") as handle:
        return tomllib.load(handle)


def test_page_takes_signoff_status():
    print("met, missed and a failed bench, each from signoff's item")
    report, items, values = crossings_table.read_report(CASE / "run")
    text = crossings_table.page(case_config(), report, items, values, "2000-01-01 00:00 UTC", "commit abc")
    assert "| delay_max | at most 80 | ps | 92.5 **missed** | 61.2 met |" in text
    assert "| swing_min | at least 0.25 | V | not judged here | no value, **missed** |" in text
    assert "| delay_max | cold | 92.5 ps (at most 80) at cold |" in text
    assert "| swing_min | hot | the delay bench failed at hot |" in text
    assert "commit abc" in text and "FAIL" in text


def test_page_needs_every_item(tmp_path):
    print("a row with no item in the report must fail")
    shutil.copytree(CASE / "run", tmp_path / "run")
    report = json.loads((tmp_path / "run" / "report.json").read_text())
    report["checks"]["spec"]["items"].pop()
    (tmp_path / "run" / "report.json").write_text(json.dumps(report))
    _, items, values = crossings_table.read_report(tmp_path / "run")
    with pytest.raises(crossings_table.ReportError):
        crossings_table.tables(case_config(), items, values)


def test_missing_or_garbled_report_fails(tmp_path):
    print("a missing values file or a garbled report must fail")
    shutil.copytree(CASE / "run", tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(crossings_table.ReportError):
        crossings_table.read_report(tmp_path / "run")
    shutil.copy(CASE / "run" / "spec" / "values.csv", tmp_path / "run" / "spec" / "values.csv")
    (tmp_path / "run" / "report.json").write_text("{\"checks\": ")
    with pytest.raises(crossings_table.ReportError):
        crossings_table.read_report(tmp_path / "run")
