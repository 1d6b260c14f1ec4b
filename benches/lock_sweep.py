#!/usr/bin/env python3
"""Lock at every N on the corner's own oscillator"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import logic  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
TREF = 1 / FREF
RATIOS = (12, 14, 16, 18, 20)
COLD_RATIO = 16
BANDS = tuple(range(32))
WINDOW = 0.13
TABLE_OFFSETS = vco.TABLE_OFFSETS
OFFSET_TOLERANCE = 1e-3

# logic run
SEQUENCE = "lock_sweep"
LOGIC_TSTOP_US = 60.0
LOGIC_STEP_PS = 20
RESULT = re.compile(r"^lock_sweep n (\d+) band (\d+) locked ([01]) cal_fail ([01]) lock_cycles (\d+) held (\d+)$")

# transistor run
# Released at vmid, a loop starts a calibration residual of up to a few percent
# away, and its frequency error then falls with the R C1 time constant (190 to
# 350 ns over the corners), so a 300 ns run ends inside 0.2 % only from a small
# residual. A run that is not there yet counts as pulling in when its period
# error has shrunk since the 40 ns before and is under 2 %, with vctrl inside
# the window.
RUN_TIME = 300e-9
JUDGED = 40e-9
PERIOD_TOLERANCE = 2e-3
PULL_IN_LIMIT = 2e-2

# the loop bench's maximum steps, then 1 ps
MAX_STEPS = loop.MAX_STEPS + (1e-12,)

# A deck whose operating point fails (gmin and source stepping both fail, so the
# transient's first point is too small a step) is run again at the same step with a
# shunt from every node to ground, largest first, as the static benches do. At ff,
# 0.735 V, -40 C with R and C high the decks of N = 14 and 20 need one; 1e14 Ohm
# leaks 4 fA from the filter at vmid against the pump's 30 uA.
OPERATING_POINT_FAILURE = re.compile(r"Transient op failed|initial timepoint", re.I)
SHUNTS = spicerun.SHUNTS

# The controller releases rstb on a reference edge, and the divider's first
# edge follows about 0.35 ns later, so ref's first edge is placed on the release.
FIRST_REF = loop.RELEASE
PARALLEL = 2

# A settled loop holds vctrl still. 2 mV is 0.2 % of frequency at the plan's
# Kvco/f of 1.0 /V, the period window, so a larger move over the judged 40 ns
# is a loop still slewing even when its mean period happens to fit.
DRIFT_LIMIT = 2e-3


class TableError(ValueError):
    pass


# band table

def check_table(table, bands=BANDS):
    """The table as {band: [(offset V, Hz), ...]} with sorted points, or TableError"""
    if not isinstance(table, dict) or not table:
        raise TableError("the band table is empty or not a mapping of bands")
    checked = {}
    for band, points in table.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 31:
            raise TableError(f"band {band!r} is not a band number from 0 to 31")
        try:
            pairs = [(float(offset), float(hz)) for offset, hz in points]
        except (TypeError, ValueError):
            raise TableError(f"band {band}: the points are not (offset, Hz) pairs") from None
        if len(pairs) < 3:
            raise TableError(f"band {band}: {len(pairs)} points, at least 3 are needed")
        offsets = [offset for offset, _ in pairs]
        hz = [value for _, value in pairs]
        if not all(math.isfinite(value) for value in offsets + hz):
            raise TableError(f"band {band}: a point is not finite")
        if not all(value > 0 for value in hz):
            raise TableError(f"band {band}: a frequency is not positive")
        if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
            raise TableError(f"band {band}: the offsets do not rise")
        if offsets[0] > -WINDOW + OFFSET_TOLERANCE or offsets[-1] < WINDOW - OFFSET_TOLERANCE:
            raise TableError(f"band {band}: the points span {offsets[0]:+.3f} to {offsets[-1]:+.3f} V, "
                             f"not vmid +-{WINDOW} V")
        if not any(abs(offset) <= OFFSET_TOLERANCE for offset in offsets):
            raise TableError(f"band {band}: no point at vmid")
        checked[int(band)] = pairs
    missing = sorted(set(bands) - set(checked))
    if missing:
        raise TableError(f"the band table has no band {', '.join(map(str, missing))}")
    return dict(sorted(checked.items()))


def frequency_at(points, offset, vihalf=False):
    """Frequency of one band at vctrl - vmid, linear between points and held beyond vmid +-WINDOW"""
    control = min(max(offset, -WINDOW), WINDOW)
    if vihalf:
        control /= 2
    offsets, hz = zip(*points)
    return float(np.interp(control, offsets, hz))


def kept_band(table, target):
    """Band nearest target at vmid, as the closest-band step keeps it

    Of two bands that miss by the same amount, the later one is kept when it
    runs below target, and the earlier one otherwise, as in cal_fsm.
    """
    if not target > 0:
        raise ValueError(f"target must be positive, got {target}")
    best = None
    for band in sorted(table):
        frequency = frequency_at(table[band], 0.0)
        error = abs(frequency - target)
        if best is None or error < best[1] or (error == best[1] and frequency < target):
            best = (band, error)
    if best is None:
        raise TableError("the band table is empty")
    return best[0]


def write_table(path, table, source):
    lines = [f"# band table from {source}", "band offset_v frequency_hz"]
    for band, points in sorted(table.items()):
        lines += [f"{band} {offset:+.4f} {hz:.6e}" for offset, hz in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, bands=BANDS):
    """A band table written by write_table, checked as check_table does"""
    path = Path(path)
    if not path.exists():
        raise TableError(f"no band table at {path}")
    table = {}
    header = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not header:
            if fields != ["band", "offset_v", "frequency_hz"]:
                raise TableError(f"{path}:{number}: the column names are missing")
            header = True
            continue
        try:
            band, offset, hz = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise TableError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(fields) != 3:
            raise TableError(f"{path}:{number}: cannot read {line.strip()!r}")
        table.setdefault(band, []).append((offset, hz))
    return check_table(table, bands)


def measured_table(run_dir, corner, process):
    """Every band at the table offsets, from the vco bench's own measurement"""
    core = vco.Core(run_dir, corner)
    corner_name = os.environ.get("SIGNOFF_CORNER", corner or "tt")
    survey = vco.measure_bands(core, vco.band0_guess(corner_name, process))
    return check_table(vco.band_table(survey, TABLE_OFFSETS))


# fitted oscillator

def oscillator_source(table, origin):
    """Verilog-A banded oscillator whose bands follow the table"""
    lines = [
        f"// Generated by benches/lock_sweep.py from {origin}",
        "",
        '`include "disciplines.vams"',
        '`include "constants.vams"',
        "",
        "module fitted_oscillator(vctrl, vmid, vihalf, en, band4, band3, band2, band1, band0, out, freq);",
        "  input vctrl, vmid, vihalf, en, band4, band3, band2, band1, band0;",
        "  output out, freq;",
        "  electrical vctrl, vmid, vihalf, en, band4, band3, band2, band1, band0, out, freq;",
        "",
        f"  parameter real window = {WINDOW} from (0:inf);",
        "  parameter real threshold = 0.35;",
        "",
        "  real band, control, frequency;",
        "",
        "  analog begin",
        "    band = 16 * (V(band4) > threshold) + 8 * (V(band3) > threshold) + 4 * (V(band2) > threshold)",
        "         + 2 * (V(band1) > threshold) + (V(band0) > threshold);",
        "",
        "    // hold the pull at the window's ends, and halve it about vmid with vihalf",
        "    control = V(vctrl) - V(vmid);",
        "    if (control > window)",
        "      control = window;",
        "    if (control < -window)",
        "      control = -window;",
        "    if (V(vihalf) > threshold)",
        "      control = control / 2;",
        "",
        "    // each band linear between its measured points",
    ]
    for position, (band, points) in enumerate(sorted(table.items())):
        opening = "    if" if position == 0 else "    else if"
        lines.append(f"{opening} (band < {band + 0.5}) begin")
        lines.append(f"      if (control <= {points[0][0]:.6f})")
        lines.append(f"        frequency = {points[0][1]:.6e};")
        for (x0, f0), (x1, f1) in zip(points, points[1:]):
            shift = f"control {'-' if x0 >= 0 else '+'} {abs(x0):.6f}"
            lines.append(f"      else if (control <= {x1:.6f})")
            lines.append(f"        frequency = {f0:.6e} + ({f1:.6e} - {f0:.6e}) * ({shift}) / {x1 - x0:.6f};")
        lines.append("      else")
        lines.append(f"        frequency = {points[-1][1]:.6e};")
        lines.append("    end")
    lines += [
        "    else",
        "      frequency = 0;",
        "    if (V(en) <= threshold)",
        "      frequency = 0;",
        "",
        "    // integrate the phase; the sine crosses zero twice a cycle",
        "    V(out) <+ sin(2 * `M_PI * idt(frequency, 0));",
        "    V(freq) <+ frequency * 1e-9;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def logic_template(template, icp, resistor, c1, c2):
    """The logic bench's deck with the fitted oscillator and the corner's pump and filter"""
    replacements = (
        (r"^\.param icp=\S+$", f".param icp={icp:.6g}"),
        (r"^\* The filter is [^\n]*\n(?:\*[^\n]*\n)*(?=\.param rfilter)", "* The corner's own filter, unscaled\n"),
        (r"^\.param rfilter=\S+$", f".param rfilter={resistor:.6g}"),
        (r"^\.param c1filter=\S+$", f".param c1filter={c1:.6g}"),
        (r"^\.param c2filter=\S+$", f".param c2filter={c2:.6g}"),
        (r"^\.model vco_model banded_oscillator .*$", ".model vco_model fitted_oscillator"),
    )
    for pattern, replacement in replacements:
        template, count = re.subn(pattern, replacement, template, flags=re.M)
        if count != 1:
            raise logic.BenchError(f"the logic deck has {count} matches of {pattern!r}, not one")
    return template


def compile_logic(run_dir, table, origin):
    """Fitted oscillator, controller and sequence image, built in the run folder"""
    (run_dir / "fitted_oscillator.va").write_text(oscillator_source(table, origin))
    sources = [str(logic.LOGIC / "timescale.sv")] + [str(path) for path in sorted(logic.RTL.glob("*.sv"))]
    commands = [
        ["openvaf", "fitted_oscillator.va", "-o", "fitted_oscillator.osdi"],
        ["iverilog", "-g2012", "-I", str(logic.LOGIC), "-s", "logic_cosim", "-o", "cosim.vvp", *sources,
         str(logic.LOGIC / "cosim_top.sv")],
    ]
    for command in commands:
        print("compiling:", " ".join(Path(part).name if "/" in part else part for part in command), flush=True)
        result = subprocess.run(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise logic.BenchError(f"{command[0]} failed:\n{result.stdout}")
    (run_dir / "divider_states.txt").write_text(logic.divider_states())
    (run_dir / ".spiceinit").write_text("osdi fitted_oscillator.osdi\nset num_threads=1\n")


def parse_results(log):
    """{N: (band, locked, cal_fail)} of the sweep sequence, one line for every N"""
    found = {}
    for line in log.splitlines():
        if not line.startswith("lock_sweep n "):
            continue
        match = RESULT.match(line)
        if not match:
            raise ValueError(f"cannot read {line!r}")
        ratio, band, locked, cal_fail = (int(match.group(index)) for index in range(1, 5))
        if ratio in found:
            raise ValueError(f"two results for N = {ratio}")
        found[ratio] = (band, locked, cal_fail)
    missing = [ratio for ratio in RATIOS if ratio not in found]
    if missing:
        raise ValueError(f"no result for N = {', '.join(map(str, missing))}")
    if set(found) - set(RATIOS):
        raise ValueError(f"results for N = {sorted(set(found) - set(RATIOS))}, outside the sweep")
    return found


def logic_run(run_dir, table, origin, icp, resistor, c1, c2):
    run_dir.mkdir(parents=True, exist_ok=True)
    compile_logic(run_dir, table, origin)
    template = logic_template((logic.LOGIC / "loop.cir").read_text(), icp, resistor, c1, c2)
    case = logic.Case(SEQUENCE, SEQUENCE, COLD_RATIO, 0.0, LOGIC_TSTOP_US, step_ps=LOGIC_STEP_PS)
    print(f"running {SEQUENCE} through d_cosim: cold start at N = {COLD_RATIO}, then a write of each other N",
          flush=True)
    log = logic.run_case(case, template, run_dir)
    checks, failed, _ = logic.parse_checks(log, SEQUENCE)
    results = parse_results(log)
    unlocked = sum(1 for _, locked, cal_fail in results.values() if not (locked and not cal_fail))
    if checks != len(RATIOS) or failed != unlocked:
        raise ValueError(f"the sequence made {checks} checks with {failed} failed, "
                         f"against {len(RATIOS)} results with {unlocked} unlocked")
    for line in log.splitlines():
        if line.startswith("lock_sweep n "):
            print(f"  {line}")
    return results


# transistor run

class RatioLoop(loop.Loop):
    """The loop bench's deck at any N"""

    def __init__(self, run_dir, corner, max_step, ratio):
        super().__init__(run_dir, corner, max_step)
        if ratio not in RATIOS:
            raise ValueError(f"N = {ratio} is not one of {RATIOS}")
        self.ratio = ratio

    def pins(self, band, ref_source, release, vctrl_forced=None):
        text = super().pins(band, ref_source, release, vctrl_forced)
        for name, level in zip(("ndiv2", "ndiv1", "ndiv0"), loop.bits(self.ratio // 2 - 6, 3)):
            line = f"r{name} {'vpin' if level else '0'} {name} 1k"
            text, count = re.subn(rf"^r{name} (vpin|0) {name} 1k$", line, text, flags=re.M)
            if count != 1:
                raise spicerun.SimulationError(f"the loop deck has {count} lines for {name}, not one")
        return text


def judge_lock(time, vctrl, fb_edges, vmid, stop, span=JUDGED):
    """Lock over the last span of a run: mean fb period, vctrl window and drift"""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    edges = np.asarray(fb_edges, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2:
        raise ValueError("time and vctrl must be records of equal length")
    if not np.all(np.isfinite(vctrl)) or np.any(np.diff(time) <= 0):
        raise ValueError("the vctrl record is not finite or its time does not rise")
    start = stop - span
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9) or span < 2 * TREF:
        raise ValueError(f"the judged span {start:.4g} to {stop:.4g} s lies outside the record")
    stop = min(stop, time[-1])

    judged = edges[(edges >= start) & (edges <= stop)]
    before = edges[(edges >= start - span) & (edges <= start)]
    inside = (time >= start) & (time <= stop)
    lowest = float(vctrl[inside].min()) - vmid
    highest = float(vctrl[inside].max()) - vmid
    first = measure.interval_average(time, vctrl, start, start + TREF) - vmid
    last = measure.interval_average(time, vctrl, stop - TREF, stop) - vmid
    result = {
        "edges": int(judged.size),
        "period": (judged[-1] - judged[0]) / (judged.size - 1) if judged.size >= 2 else None,
        "period_before": (before[-1] - before[0]) / (before.size - 1) if before.size >= 2 else None,
        "offset": last,
        "drift": last - first,
        "lowest": lowest,
        "highest": highest,
    }
    result["period_ok"] = result["period"] is not None and bool(abs(result["period"] / TREF - 1) <= PERIOD_TOLERANCE)
    result["window_ok"] = bool(-WINDOW <= lowest and highest <= WINDOW)
    result["drift_ok"] = bool(abs(result["drift"]) <= DRIFT_LIMIT)
    error = None if result["period"] is None else abs(result["period"] / TREF - 1)
    before = None if result["period_before"] is None else abs(result["period_before"] / TREF - 1)
    result["pulling_in"] = bool(error is not None and before is not None and error < before
                                and error <= PULL_IN_LIMIT and result["window_ok"])
    result["locked"] = (result["period_ok"] and result["window_ok"] and result["drift_ok"]) or result["pulling_in"]
    return result


def operating_point_failed(run_dir):
    """Whether the last lock deck stopped on its operating point, not inside the run"""
    log = Path(run_dir) / "lock.log"
    return log.exists() and bool(OPERATING_POINT_FAILURE.search(log.read_text()))


def transistor_run(run_dir, corner, ratio, band):
    """The whole PLL at one N from vmid, at the loop bench's steps, a smaller one if a run
    stops, and with a shunt at the same step if its operating point fails"""
    reference = (f"vrefs refs 0 pulse(0 {{vdd}} {FIRST_REF - 10e-12:.6g} 20p 20p "
                 f"{TREF / 2 - 20e-12:.6g} {TREF:.6g})")
    seconds, points = 0.0, 0
    for attempt, max_step in enumerate(MAX_STEPS):
        for shunt in (None,) + SHUNTS:
            pll = RatioLoop(run_dir, corner, max_step, ratio)
            body = pll.closed_deck(band, pll.vmid, reference, loop.RELEASE)
            if shunt is not None:
                body += f".option rshunt={shunt:.0e}\n"
            control = (f"tran 1p {RUN_TIME * 1e9:.4f}n 0 {loop.step_text(max_step)}\n"
                       + "\n".join(spicerun.wrdata_lines("lock.txt", ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)"]))
                       + "\n")
            try:
                pll.simulate("lock", body, control, "closed", loop.CLOSED_FORCED)
            except loop.StepTooLarge as error:
                if operating_point_failed(run_dir) and shunt != SHUNTS[-1]:
                    following = SHUNTS[0] if shunt is None else SHUNTS[SHUNTS.index(shunt) + 1]
                    print(f"  N {ratio}: {error} on its operating point at {max_step * 1e12:g} ps, "
                          f"again with {following:.0e} Ohm from every node to ground", flush=True)
                    continue
                if attempt + 1 == len(MAX_STEPS):
                    raise
                print(f"  N {ratio}: {error} at {max_step * 1e12:g} ps, "
                      f"again at {MAX_STEPS[attempt + 1] * 1e12:g} ps", flush=True)
                break
            seconds += pll.analysis_seconds
            points += pll.timepoints
            data = spicerun.read_waves(Path(run_dir) / "lock.txt", ("v(fb)", "v(vctrl)"))
            fb = measure.edge_times(data["time"], data["v(fb)"], pll.vdd / 2, "rising")
            result = judge_lock(data["time"], data["v(vctrl)"], fb, pll.vmid, RUN_TIME)
            result.update(band=band, max_step=max_step, shunt=shunt, timepoints=points, seconds=seconds)
            return result
    raise AssertionError("every step either returns or raises")


def loop_runs(run_dir, corner, bands):
    """Transistor runs of every N, PARALLEL at a time"""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(transistor_run, run_dir / f"loop_n{ratio}", corner, ratio, band): ratio
                   for ratio, band in bands.items()}
        for future in concurrent.futures.as_completed(futures):
            ratio = futures[future]
            results[ratio] = future.result()
            found = results[ratio]
            period = "no fb edges" if found["period"] is None else f"fb period {found['period'] * 1e9:.4f} ns"
            shunt = "" if found["shunt"] is None else f", {found['shunt']:.0e} Ohm shunts"
            print(f"  N {ratio} on band {found['band']}: {period}, vctrl - vmid {found['offset']:+.4f} V, "
                  f"drift {found['drift'] * 1e3:+.2f} mV, {found['max_step'] * 1e12:g} ps step{shunt}, "
                  f"{found['timepoints']} points, {found['seconds']:.0f} s of analysis", flush=True)
    return dict(sorted(results.items()))


# corner and main

def hand_corner(args):
    """Corner name for a run by hand, registered in spicerun for a crossing given by its values"""
    values = (args.process, args.vdd, args.temp, args.res_scale, args.cap_scale)
    if all(value is None for value in values):
        return args.corner or "tt"
    if any(value is None for value in values) or args.corner:
        raise SystemExit("give --process, --vdd, --temp, --res-scale and --cap-scale together, without --corner")
    name = f"{args.process}_{args.vdd:g}v_{args.temp:g}c_r{args.res_scale:g}_c{args.cap_scale:g}"
    spicerun.CORNERS[name] = (args.process.upper(), args.vdd, args.temp, args.res_scale, args.cap_scale)
    return name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--process", choices=("tt", "ss", "ff"), help="process of a crossing run by hand")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res-scale", type=float)
    parser.add_argument("--cap-scale", type=float)
    parser.add_argument("--run-dir")
    parser.add_argument("--only", choices=("logic", "loop"), help="run one part, by hand")
    parser.add_argument("--ratios", type=int, nargs="+", choices=RATIOS, help="N of the transistor run, by hand")
    parser.add_argument("--table", help="band table written by an earlier run, in place of the measurement, by hand")
    parser.add_argument("--band", type=int, choices=BANDS, help="band of a transistor run of one N, by hand")
    args = parser.parse_args()
    wall = time.time()

    # pick the corner and the folder
    by_hand = any(value is not None for value in (args.corner, args.process))
    signoff = bool(os.environ.get("SIGNOFF_DIR")) and not by_hand
    if signoff and any((args.only, args.ratios, args.table, args.band is not None)):
        raise SystemExit("--only, --ratios, --table and --band are for runs by hand")
    corner = None if signoff else hand_corner(args)
    if args.run_dir:
        run_dir = Path(args.run_dir)
    elif signoff:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = ROOT / "build" / "runs" / f"lock_sweep_{corner}"
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd, temperature = spicerun.corner_values(corner)
    res_scale = spicerun.corner_scale("res_scale", corner)
    cap_scale = spicerun.corner_scale("cap_scale", corner)
    print(f"lock sweep in {run_dir}: {os.environ.get('SIGNOFF_PROCESS', '') if signoff else corner}, "
          f"vdd {vdd} V, {temperature} C, res_scale {res_scale}, cap_scale {cap_scale}", flush=True)
    ratios = tuple(sorted(args.ratios)) if args.ratios else RATIOS
    if args.band is not None and (len(ratios) != 1 or args.only != "loop"):
        raise SystemExit("--band needs --only loop and one N in --ratios")

    # band table of the corner
    if args.band is not None:
        table, origin = None, None
    elif args.table:
        table, origin = read_table(args.table), Path(args.table).resolve()
        print(f"band table read from {origin}")
    else:
        print("band table from the vco bench's own measurement", flush=True)
        process = os.environ.get("SIGNOFF_PROCESS", "") if signoff else spicerun.CORNERS[corner][0]
        table = measured_table(run_dir / "vco", corner, process.lower())
        origin = run_dir / "table.txt"
    if table is not None:
        if origin == run_dir / "table.txt":
            write_table(origin, table, "the vco bench's measurement")
        print("band  GHz at vmid " + "  ".join(f"{offset:+.2f}" for offset in TABLE_OFFSETS) + " V")
        for band, points in table.items():
            print(f"{band:4d}  " + "  ".join(f"{frequency_at(points, offset) / 1e9:.4f}" for offset in TABLE_OFFSETS))
    bands = ({ratio: args.band for ratio in ratios} if args.band is not None
             else {ratio: kept_band(table, ratio * FREF) for ratio in ratios})

    # pump and filter of the corner
    if args.only != "loop":
        pump = loop.Loop(run_dir / "pump", corner, loop.MAX_STEPS[0])
        pump_up, pump_down = pump.pump_currents(pump.vmid)
        resistor, c1, c2 = loop.loop_filter(pump.cells, res_scale, cap_scale)
        icp = (pump_up + pump_down) / 2
        print(f"pump {pump_up * 1e6:.2f} up, {pump_down * 1e6:.2f} down uA at vmid; filter R {resistor / 1e3:.4g} kOhm, "
              f"C1 {c1 * 1e12:.4g} pF, C2 {c2 * 1e12:.4g} pF, as the corner sets them", flush=True)

        # controller around the fitted oscillator
        results = logic_run(run_dir / "logic", table, origin, icp, resistor, c1, c2)
        unlocked = 0
        for ratio, (band, locked, cal_fail) in results.items():
            print(f"logic_band_n{ratio} = {band}")
            print(f"logic_locked_n{ratio} = {int(locked and not cal_fail)}")
            print(f"logic_cal_fail_n{ratio} = {cal_fail}")
            unlocked += not (locked and not cal_fail)
        print(f"logic_unlocked_n = {unlocked}", flush=True)
        for ratio, (band, _, _) in results.items():
            if ratio in bands and band != bands[ratio]:
                print(f"at N {ratio} the controller kept band {band}, and the table's nearest band at vmid is "
                      f"{bands[ratio]}, which the transistor run takes", flush=True)

    # whole transistor PLL at every N
    if args.only != "logic":
        print(f"transistor runs of {RUN_TIME * 1e9:g} ns from vmid, divider released at {loop.RELEASE * 1e9:g} ns, "
              f"first reference edge at {FIRST_REF * 1e9:g} ns, judged over the last {JUDGED * 1e9:g} ns", flush=True)
        found = loop_runs(run_dir, corner, bands)
        unlocked = 0
        for ratio, result in found.items():
            print(f"loop_band_n{ratio} = {result['band']}")
            print(f"loop_vctrl_offset_v_n{ratio} = {result['offset']:.4f}")
            if result["period"] is not None:
                print(f"loop_fb_period_ns_n{ratio} = {result['period'] * 1e9:.4f}")
            if result["period_before"] is not None:
                print(f"loop_fb_period_before_ns_n{ratio} = {result['period_before'] * 1e9:.4f}")
            print(f"loop_vctrl_drift_mv_n{ratio} = {result['drift'] * 1e3:.3f}")
            print(f"loop_pulling_in_n{ratio} = {int(result['pulling_in'])}")
            print(f"loop_locked_n{ratio} = {int(result['locked'])}")
            unlocked += not result["locked"]
        print(f"loop_unlocked_n = {unlocked}")

    print(f"wall_s = {time.time() - wall:.0f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, logic.BenchError, ValueError) as error:
        print(f"lock sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
