#!/usr/bin/env python3
"""VCO range under mismatch"""

import argparse
import concurrent.futures
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import duty  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

ROOT = spicerun.ROOT
SEEDS = tuple(range(1, 21))
SIGMA_V = duty.SIGMA_V
BANDS = 32
OFFSETS = (-vco.WINDOW, 0.0, vco.WINDOW)
RANGE_GHZ = (3.0, 5.0)
REFERENCE_GHZ = vco.NOMINAL_RATIO * vco.FREF / 1e9
PULL_LIMIT = 2.0
LOG_SIGMA_AIM_PCT = 5.0
MEASURED_CYCLES = 2
START_CYCLES = 2

# The bench runs at 4 ps, twice the vco bench's step, to stay inside its time.
# At tt band 16 this moved the ring by 0.08 % against 2 ps.
MAX_STEPS = (4e-12, 2e-12)

# Windows are sized for a ring this much slower than the guess, and once more
# with the margin halved when a window holds no whole cycle.
SLOW_MARGIN = 0.7
LEAST_SWING = 0.1
SAME_START = 0.01
FULL_SWING = ".ic v(outp)={vdd} v(outn)=0"

# Window sizing for the matched run only, from the vco bench's band-0 guess,
# taken as proportional to the ring current.
GUESS_BAND = 0

# exponent of frequency against ring current inside a band, for window sizing only
BAND_EXPONENT = 0.8

# Newton iterations of a fresh operating point and of each step of a DC sweep.
# A sweep step that fails goes back to source stepping, each step of which is
# held to SWEEP_ITERATIONS as well.
DC_ITERATIONS = 100
SWEEP_ITERATIONS = 200

# Once source stepping fails, ngspice 45 runs a 10 us transient for the operating
# point, which on a free-running ring took more than 40 minutes. Every deck turns it
# off (step 0) and keeps ngspice's own choice of first iteration, gmin stepping and
# source stepping, so a point that does not converge stops its run.
TRANSIENT_OP_OFF = {True: "optran 1 0 1 0 1e-9 0", False: "optran 0 1 1 0 1e-9 0"}

# what each deck of a seed is, for its failure
DECKS = {"sweep": "DC sweep", "curve": "transient at vmid", "shape": "transient inside the bands",
         "full": "full-swing transient", "op": "operating point", "kicked": "kicked transient"}


class StepTooLarge(spicerun.SimulationError):
    pass


def spec_limit(name, bound, path=ROOT / "signoff/pll.toml"):
    """One bound (min or max) of a named row of the sign-off's specification"""
    with open(path, "rb") as handle:
        found = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(found) != 1 or bound not in found[0]:
        raise ValueError(f"{path}: no single row {name} with a {bound}")
    return float(found[0][bound])


def bounded(text):
    """A deck with its Newton iterations counted and ngspice's transient operating point off"""
    if text.count("\n.control\n") != 1:
        raise spicerun.SimulationError("a deck needs exactly one .control block")
    if "optran" in text or re.search(r"(?im)^\.option.*\bitl[12]\b", text):
        raise spicerun.SimulationError("the deck already sets its own iteration limits")
    dc_only = vco.OPERATING_POINT_OPTION in text
    return text.replace("\n.control\n", f"\n.option itl1={DC_ITERATIONS} itl2={SWEEP_ITERATIONS}\n.control\n"
                        f"{TRANSIENT_OP_OFF[dc_only]}\n", 1)


# measures on a band table

def check_table(low, mid, high, bands=BANDS):
    """Fail unless each column holds one positive finite frequency for every band"""
    for name, column in (("low", low), ("mid", mid), ("high", high)):
        if len(column) != bands:
            raise ValueError(f"{name}: {len(column)} bands, {bands} expected")
        for band, value in enumerate(column):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: band {band} has no frequency ({value!r})")


def merged_spans(intervals):
    """Continuous spans covered by a set of (low, high) intervals, lowest first"""
    spans = []
    for low, high in sorted(intervals):
        if low > high:
            raise ValueError(f"interval {low} to {high} runs backwards")
        if spans and low <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])
    return [tuple(span) for span in spans]


def coverage(bands, low, high, inside=REFERENCE_GHZ):
    """The continuous span of the bands' tuning ranges that holds inside, or None"""
    if not bands:
        raise ValueError("no band to cover with")
    for span in merged_spans([(low[band], high[band]) for band in bands]):
        if span[0] <= inside <= span[1]:
            return span
    return None


def covers(bands, low, high, target=RANGE_GHZ):
    """Whether the bands' tuning ranges cover the target range without a gap"""
    return any(start <= target[0] and target[1] <= stop
               for start, stop in merged_spans([(low[band], high[band]) for band in bands]))


def falling_bands(mid):
    """Bands whose frequency at vmid is not above the band below"""
    if len(mid) < 2:
        raise ValueError("a band order needs two bands or more")
    return [band for band in range(1, len(mid)) if not mid[band] > mid[band - 1]]


def least_pull(bands, low, mid, high):
    """Least pull over step of the bands below the top one, and its band

    A band whose neighbour above is slower gives a negative ratio, and one
    whose neighbour is exactly as fast gives minus infinity.
    """
    ratios = {}
    for band in bands:
        if band + 1 >= len(mid):
            continue
        step = mid[band + 1] - mid[band]
        ratios[band] = (high[band] - low[band]) / step if step else -math.inf
    if not ratios:
        raise ValueError("no band below the top one")
    worst = min(ratios, key=ratios.get)
    return ratios[worst], worst


def log_sigma_pct(frequencies):
    """Sample standard deviation of the natural log of the frequencies, in percent"""
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs two values or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a spread needs positive finite frequencies")
    return float(100 * np.std(np.log(values), ddof=1))


def seed_figures(low, mid, high, reference):
    """Range, order and pull of one seed's band table in GHz"""
    check_table(low, mid, high)
    bands = vco.selectable(mid)
    pull, pull_band = least_pull([band for band in bands if band + 1 < len(mid)], low, mid, high)
    span = coverage(bands, low, high)
    return {
        "bands": bands,
        "covers": covers(bands, low, high),
        "cover_low": span[0] if span else math.nan,
        "cover_high": span[1] if span else math.nan,
        "falling": falling_bands(mid),
        "pull": pull,
        "pull_band": pull_band,
        "reference_ghz": mid[reference],
    }


def shape_guess(bands, current, mid):
    """The selectable band likely to pull least over its step: the first falling one, else the vco bench's guess"""
    falling = [band for band in bands if band + 1 < len(mid) and not mid[band + 1] > mid[band]]
    if falling:
        return falling[0]
    return vco.likely_worst(bands, current, mid)


def shape_points(bands, worst):
    """Bands whose shape is measured, and the transient points for them

    As in the vco bench, each measured band runs at every offset of its
    shape, and the upper neighbour of the likely worst band at vmid.
    """
    measured = vco.shape_bands(bands, worst)
    points = [(band, offset) for band in measured for offset in vco.SHAPE_OFFSETS]
    if worst + 1 < BANDS and worst + 1 not in measured:
        position = len(vco.SHAPE_OFFSETS) * (measured.index(worst) + 1)
        points.insert(position, (worst + 1, 0.0))
    return measured, points


def vmid_curve(middle_current, points, frequencies):
    """Frequency of every band at vmid through the measured bands' frequency against ring current"""
    pairs = sorted((math.log(middle_current[band]), math.log(hz)) for (band, _), hz in zip(points, frequencies))
    fit = vco.monotone_curve([x for x, _ in pairs], [y for _, y in pairs])
    return [math.exp(fit(math.log(amps))) for amps in middle_current]


def band_table(relation, current, bands=BANDS):
    """Each band's frequency in GHz at vmid - 0.13 V, vmid and vmid + 0.13 V"""
    return [[relation(band, current[(band, round(offset, 3))]) / 1e9 for band in range(bands)]
            for offset in OFFSETS]


def kvco_span(relation, current, bands):
    """Least and greatest Kvco/f over the bands at each offset, each read inside its own band"""
    values = [vco.gains(current, lambda amps, band=band: relation(band, amps), band, offset)[2]
              for band in bands for offset in OFFSETS]
    return min(values), max(values)


def failure_reason(error):
    """A failure's message without the log it points to"""
    return re.sub(r";\s*see \S+$", "", str(error).strip()).replace("\n", " ")


def sweep_failure(log):
    """Band and offset at which a log of the DC sweeps, one a band in order, first stopped"""
    stop = log.find("doAnalyses")
    if stop < 0:
        return ""
    before = log[:stop]
    band = before.count("No. of Data Rows")
    offsets = re.findall(r"Reference value :\s*([-+]?\d+\.\d+e[-+]\d+)", before.split("Doing analysis at TEMP")[-1])
    return f" of band {band}" + (f" at vmid{float(offsets[-1]):+.2f} V" if offsets else "")


# ring runs

def window_result(found, index):
    """Frequency, swing and drift of one window; no frequency when it holds no whole cycle"""
    top, bottom = found.get(f"w{index}_top"), found.get(f"w{index}_bottom")
    if top is None or bottom is None:
        raise spicerun.SimulationError(f"window {index}: no swing measured")
    swing = top - bottom
    first, second, last = (found.get(f"w{index}_{part}") for part in ("first", "second", "last"))
    if first is None or second is None or last is None or second <= first:
        return None, swing, 0.0
    period = second - first
    cycles = round((last - first) / period)
    mean = (last - first) / cycles
    return 1 / mean, swing, abs(period / mean - 1)


class Ring:
    """Runs of one netlist: seed 0 is the matched circuit"""

    def __init__(self, core, base, seed):
        self.core = core
        self.seed = seed
        self.run_dir = base / f"seed{seed:02d}"
        spicerun.prepare(self.run_dir, core.corner)
        self.netlist = self.run_dir / "netlist.spice"
        if seed:
            self.netlist.write_text(spicerun.with_mismatch(base / "core.spice", mismatch_cells(core), seed, SIGMA_V))
        else:
            self.netlist.write_text(spicerun.inline_includes(base / "core.spice") + "\n")
        self.max_step = MAX_STEPS[0]
        self.vdd, self.inner, self.meter = core.vdd, core.inner, core.meter

    def includes(self):
        return [f".include {self.core.header}", f".include {self.netlist}"]

    def run(self, name, text, may_fail=()):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(bounded(text))
        try:
            return spicerun.run(deck, self.run_dir, may_fail)
        except spicerun.SimulationError as error:
            log = self.run_dir / f"{name}.log"
            found = log.read_text() if log.exists() else ""
            if re.search(r"timestep too small", found, re.I):
                raise StepTooLarge(f"seed {self.seed}: {name} stopped on 'timestep too small'") from error
            where = DECKS.get(re.sub(r"_h\d+$", "", name), name)
            if name.startswith("sweep"):
                where += sweep_failure(found)
            raise spicerun.SimulationError(f"{where}: {failure_reason(error)}") from error

    def currents(self):
        """Ring current of every band over the sweep, from the vco bench's DC sweeps"""
        return vco.sweep_currents(self, range(BANDS))[0]

    def deck(self, windows, start, title):
        """The vco bench's transient deck on this netlist, with its own start and step

        The deck is taken from vco.transient_deck, so that both benches load
        the ring alike, and only the start, the step and the measures' failure
        handling differ.
        """
        text = vco.transient_deck(self, windows, title)
        kick = ".ic v(outp)={vdd} v(outn)={vdd-0.3}"
        step = f"{vco.MAX_STEP:.3e}"
        if text.count(kick) != 1 or text.count(step) != 2:
            raise spicerun.SimulationError("vco.transient_deck changed: its start or step line is not found")
        return text.replace(kick, "\n".join(start)).replace(step, f"{self.max_step:.3e}")

    def windows(self, windows, start, name):
        """Frequency, swing and drift of each window of one run"""
        names = [f"w{index}_{part}" for index in range(len(windows))
                 for part in ("first", "second", "last")]
        log = self.run(name, self.deck(windows, start, f"vco mismatch: seed {self.seed}, {name}"), names)
        found = vco.measures(log)
        return [window_result(found, index) for index in range(len(windows))]

    def operating_point(self, window):
        """Every node voltage at one window's band and control voltage"""
        values = self.run_dir / "op.txt"
        values.unlink(missing_ok=True)
        text = self.deck([window], [], f"vco mismatch: seed {self.seed}, operating point")
        control = re.compile(r"^tran .*?(?=^rusage time$)", re.M | re.S)
        if not control.search(text):
            raise spicerun.SimulationError("vco.transient_deck changed: its tran line is not found")
        text = control.sub(f"op\nprint all > {values.name}\n", text)
        text = text.replace(".control", f"{vco.OPERATING_POINT_OPTION}\n.control", 1)
        self.run("op", text)
        return duty.read_nodes(values)


def rising_shape(currents, frequencies):
    """The vco bench's shape of one band through the points at SHAPE_OFFSETS, failing on a falling band

    The vco bench fits a falling band as well, but this bench lists a seed
    with one as failed, with the band's frequencies in its reason.
    """
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise vco.BenchError("frequency does not rise with the ring current inside the band")
    return vco.band_shape(currents, frequencies, vco.SHAPE_OFFSETS.index(0.0))


def mismatch_cells(core):
    """Every subcircuit under the deck's top instances that holds a device"""
    tops = ["bias", "vco_metered", "outbuf", "divbuf", "div2"]
    found = set()
    while tops:
        name = tops.pop()
        if name in found:
            continue
        if name not in core.subckts:
            raise spicerun.SimulationError(f"no subcircuit {name}")
        found.add(name)
        for fields in core.subckts[name][1]:
            if fields[0].startswith("x"):
                tops.append([field for field in fields[1:] if "=" not in field][-1])
    return sorted(name for name in found if any(fields[0].startswith("n") for fields in core.subckts[name][1]))


def core_netlist(core, path):
    """The duty bench's cells in its order, then the VCO level with its meters

    The mismatch writer draws in the order of the netlist, so a seed gives
    every device the offset that it has in the duty bench. It must also see
    the VCO level, to give each delay_cell instance its own copy.
    """
    cells = [ROOT / "build/cells" / f"{cell}.spice" for cell in duty.CELL_ORDER]
    missing = [str(cell) for cell in cells if not cell.is_file()]
    if missing:
        raise spicerun.SimulationError(f"no cell netlist {', '.join(missing)}: run make cells first")
    path.write_text("".join(f'.include "{cell}"\n' for cell in [*cells, core.level]))
    return path


def lay_out(windows, guesses, margin, cycles=MEASURED_CYCLES):
    """Windows end to end, each settled and then long enough for its cycles at margin times its guess"""
    time_now = 300e-12
    for index, (window, guess) in enumerate(zip(windows, guesses)):
        if index == 0:
            settle = vco.START_SETTLE
        elif window.band != windows[index - 1].band:
            settle = vco.BAND_SETTLE
        else:
            settle = vco.VCTRL_SETTLE
        window.start = round(time_now * 1e12) * 1e-12
        window.settle = round((time_now + settle) * 1e12) * 1e-12
        window.end = round((window.settle + (cycles + 1.5) / (margin * guess)) * 1e12) * 1e-12
        time_now = window.end


def timed_windows(ring, points, guess, start, name, margin=SLOW_MARGIN):
    """Frequency, swing and drift at each point, the windows lengthened once when one holds no whole cycle"""
    for attempt in range(2):
        windows = [vco.Window(band, offset) for band, offset in points]
        lay_out(windows, [guess(band, offset) for band, offset in points], margin)
        results = ring.windows(windows, start, name)
        slow = [window for window, (frequency, swing, _) in zip(windows, results)
                if frequency is None and swing >= LEAST_SWING]
        if not slow or attempt:
            return results
        print(f"  seed {ring.seed}: no whole cycle at band {slow[0].band}, so the windows are lengthened", flush=True)
        margin /= 2


def stopped_at(points, results):
    return [f"band {band} at vmid{offset:+.2f} V" for (band, offset), (found, _, _) in zip(points, results)
            if found is None]


def kicked_run(ring, guess, reference):
    """The reference band from its own operating point with a small kick"""
    window = vco.Window(reference, 0.0)
    op = ring.operating_point(window)
    lay_out([window], [guess(reference, 0.0)], SLOW_MARGIN, START_CYCLES)
    return ring.windows([window], duty.ic_lines(duty.kicked(op)), "kicked")[0]


def full_swing_run(ring, guess, reference):
    """The reference band alone from full swing"""
    window = vco.Window(reference, 0.0)
    lay_out([window], [guess(reference, 0.0)], SLOW_MARGIN, START_CYCLES)
    return ring.windows([window], [FULL_SWING], "full")[0]


def measure(ring, current, guess, reference=None):
    """One seed's band table and gains from its transients, or where its ring stopped

    Frequency at vmid comes from the vco bench's curve bands, run from full
    swing with the reference band first. Inside a band the loads stay fixed,
    so each band's own shape in vctrl is measured on the lowest and highest
    selectable band and the one likely to pull least, and Kvco/f is read
    from it, as in the vco bench.
    """
    curve_bands = [band for band in vco.CURVE_BANDS if band != reference]
    points = [(band, 0.0) for band in ([] if reference is None else [reference]) + curve_bands]
    curve = timed_windows(ring, points, guess, [FULL_SWING], "curve")
    record = {"seed": ring.seed, "stopped": stopped_at(points, curve)}
    runs = list(curve)
    if record["stopped"]:
        return record, None

    middle_current = [current[(band, 0.0)] for band in range(BANDS)]
    middle_hz = vmid_curve(middle_current, points, [found for found, _, _ in curve])
    mid = [value / 1e9 for value in middle_hz]
    if reference is None:
        reference = min(range(BANDS), key=lambda band: abs(mid[band] - REFERENCE_GHZ))
        print(f"matched circuit: band {reference} is nearest {REFERENCE_GHZ:g} GHz at vmid", flush=True)
        full = full_swing_run(ring, lambda band, offset: middle_hz[band], reference)
        runs.append(full)
    else:
        full = curve[0]

    # shape of the bands inside the window
    bands = vco.selectable(mid)
    measured, shape = shape_points(bands, shape_guess(bands, current, mid))

    def own_guess(band, offset):
        return middle_hz[band] * (current[(band, round(offset, 3))] / middle_current[band]) ** BAND_EXPONENT

    # the seed's own vmid curve sizes these windows, so they take the vco bench's margin for known bands
    inside = timed_windows(ring, shape, own_guess, [FULL_SWING], "shape", vco.KNOWN_MARGIN)
    runs += inside
    record["stopped"] = stopped_at(shape, inside)
    if full[0] is None:
        record["stopped"].append("the reference band from full swing")
    if record["stopped"]:
        return record, None
    found = {point: hz for point, (hz, _, _) in zip(shape, inside)}
    shapes = {}
    for band in measured:
        try:
            shapes[band] = rising_shape([current[(band, offset)] for offset in vco.SHAPE_OFFSETS],
                                        [found[(band, offset)] for offset in vco.SHAPE_OFFSETS])
        except vco.BenchError as error:
            frequencies = ", ".join(f"{found[(band, offset)] / 1e9:.3f}" for offset in vco.SHAPE_OFFSETS)
            raise vco.BenchError(f"band {band}: {error} ({frequencies} GHz at vmid "
                                 f"{', '.join(f'{offset:+.2f}' for offset in vco.SHAPE_OFFSETS)} V)") from error
    relation = vco.band_relation(middle_current, middle_hz, shapes)

    # the reference band from its own operating point
    kicked = kicked_run(ring, own_guess, reference)
    runs.append(kicked)
    if kicked[0] is None:
        record["stopped"] = ["the reference band from its kicked operating point"]
        return record, None

    record.update({
        "reference": reference, "measured_bands": measured, "table": band_table(relation, current),
        "full_ghz": full[0] / 1e9, "kicked_ghz": kicked[0] / 1e9,
        "swing_v": min(swing for _, swing, _ in runs), "drift_pct": 100 * max(drift for _, _, drift in runs),
    })
    return record, relation


def summarize_seed(record, relation, current):
    """Add the figures of one running seed to its record"""
    low, mid, high = record["table"]
    record.update(seed_figures(low, mid, high, record["reference"]))
    record["kvco_min"], record["kvco_max"] = kvco_span(relation, current, record["bands"])
    record["same_start"] = abs(record["kicked_ghz"] / record["full_ghz"] - 1) <= SAME_START
    return record


def record_line(record):
    """One seed as key=value fields, for the table script"""
    if "failed" in record:
        return f"seed_record seed={record['seed']} stopped=0 failed=1"
    if record["stopped"]:
        return f"seed_record seed={record['seed']} stopped=1 failed=0"
    fields = {
        "seed": record["seed"], "stopped": 0, "failed": 0, "covers": int(record["covers"]),
        "cover_low": f"{record['cover_low']:.4f}", "cover_high": f"{record['cover_high']:.4f}",
        "rises": int(not record["falling"]), "pull": f"{record['pull']:.4f}", "pull_band": record["pull_band"],
        "kvco_min": f"{record['kvco_min']:.4f}", "kvco_max": f"{record['kvco_max']:.4f}",
        "reference_ghz": f"{record['reference_ghz']:.4f}", "kicked_ghz": f"{record['kicked_ghz']:.4f}",
        "full_ghz": f"{record['full_ghz']:.4f}", "same_start": int(record["same_start"]),
    }
    return "seed_record " + " ".join(f"{key}={value}" for key, value in fields.items())


def seed_text(record):
    if "failed" in record:
        return f"seed {record['seed']:2d}: failed, {record['failed']}"
    if record["stopped"]:
        return f"seed {record['seed']:2d}: stopped at {', '.join(record['stopped'])}"
    falling = ", ".join(map(str, record["falling"])) or "none"
    span = "no span at 4 GHz" if math.isnan(record["cover_low"]) else \
        f"{record['cover_low']:.3f} to {record['cover_high']:.3f} GHz"
    return (f"seed {record['seed']:2d}: {span}, covers {'yes' if record['covers'] else 'NO'}, "
            f"bands not rising {falling}, pull over step {record['pull']:.3f} at band {record['pull_band']}, "
            f"Kvco/f {record['kvco_min']:.3f} to {record['kvco_max']:.3f} /V "
            f"(shapes of bands {' '.join(map(str, record['measured_bands']))}), "
            f"reference {record['reference_ghz']:.4f} GHz, starts {record['kicked_ghz']:.4f} (kicked) and "
            f"{record['full_ghz']:.4f} (full swing) GHz, swing {record['swing_v']:.3f} V, "
            f"drift {record['drift_pct']:.2f} %, step {record['max_step'] * 1e12:g} ps")


def run_stamp(corner):
    """Commit, date and schematic of this run"""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else "unknown"

    digest = hashlib.sha1()
    for path in sorted((ROOT / "xschem").glob("*.sch")) + [ROOT / "spice/vco.spice"]:
        digest.update(path.read_bytes())
    return {
        "commit": git("describe", "--always", "--dirty"),
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "corner": corner,
        "schematic": f"xschem and spice/vco.spice last changed in {git('log', '-1', '--format=%h', '--', 'xschem', 'spice/vco.spice')}"
                     f", sha1 {digest.hexdigest()[:12]}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), default="tt")
    parser.add_argument("--seeds", default=f"{SEEDS[0]}-{SEEDS[-1]}")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    first, _, last = args.seeds.partition("-")
    seeds = list(range(int(first), int(last or first) + 1))
    base = Path(args.run_dir or ROOT / "build/vco_mismatch" / args.corner).resolve()
    base.mkdir(parents=True, exist_ok=True)
    for key, value in run_stamp(args.corner).items():
        print(f"run_{key}: {value}")
    print(f"vco mismatch: corner {args.corner}, seeds {seeds[0]} to {seeds[-1]}, sigma {SIGMA_V * 1e3:.0f} mV, "
          f"{args.jobs} runs at a time, {DC_ITERATIONS} and {SWEEP_ITERATIONS} Newton iterations "
          f"a DC point and sweep step", flush=True)
    started = datetime.now(timezone.utc)
    limits = (spec_limit("vco_gain_low", "min"), spec_limit("vco_gain_high", "max"))

    # the VCO level with its ring current metered
    core = vco.Core(base / "core", args.corner)
    core_netlist(core, base / "core.spice")
    print(f"mismatch on {', '.join(mismatch_cells(core))}", flush=True)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        # the matched circuit first, with the seeds' netlists and DC sweeps beside it
        matched = pool.submit(run_matched, core, base)
        rings = {seed: pool.submit(Ring, core, base, seed) for seed in seeds}
        sweeps = {seed: pool.submit(lambda seed=seed: rings[seed].result().currents()) for seed in seeds}
        record0, relation0, reference = matched.result()

        # then every seed's runs
        jobs = {seed: pool.submit(seed_run, seed, rings[seed], sweeps[seed], relation0, reference) for seed in seeds}
        records = []
        for seed in seeds:
            record = jobs[seed].result()
            print(seed_text(record), flush=True)
            print(record_line(record), flush=True)
            records.append(record)

    return report(record0, records, reference, limits, started)


def run_matched(core, base):
    """The matched circuit: its band table, its frequency against ring current, and the reference band"""
    ring = Ring(core, base, 0)
    print("matched circuit: ring current of every band", flush=True)
    current = ring.currents()
    unit = vco.BAND0_GHZ[core.corner] * 1e9 / current[(GUESS_BAND, 0.0)]
    record, relation = with_steps(ring, lambda: measure(
        ring, current, lambda band, offset: unit * current[(band, round(offset, 3))]))
    if relation is None:
        raise spicerun.SimulationError(f"the matched ring stopped at {', '.join(record['stopped'])}")
    record = summarize_seed(record, relation, current)
    record["max_step"] = ring.max_step
    print("band  f(vmid-0.13)  f(vmid)  f(vmid+0.13)  GHz, matched")
    for band in range(BANDS):
        print(f"{band:4d}  {record['table'][0][band]:12.4f}  {record['table'][1][band]:7.4f}  "
              f"{record['table'][2][band]:12.4f}")
    print(seed_text(record).replace("seed  0", "matched"), flush=True)
    return record, relation, record["reference"]


def with_steps(ring, action):
    """An action at the bench's step, and again at the finer step after 'timestep too small'"""
    for max_step in MAX_STEPS:
        ring.max_step = max_step
        try:
            return action()
        except StepTooLarge as error:
            if max_step == MAX_STEPS[-1]:
                raise
            print(f"  {error}, so the seed's runs start again at {MAX_STEPS[-1] * 1e12:g} ps", flush=True)


def seed_run(seed, ring, sweep, matched, reference):
    """One seed's runs and figures, or the reason it has none"""
    try:
        ring = ring.result()
        current = sweep.result()

        # size the windows from the matched circuit at this seed's ring current
        def guess(band, offset):
            return matched(band, current[(band, round(offset, 3))])

        record, relation = with_steps(ring, lambda: measure(ring, current, guess, reference))
        record["max_step"] = ring.max_step
        if relation is None:
            return record
        return summarize_seed(record, relation, current)
    except (spicerun.SimulationError, vco.BenchError, ValueError) as error:
        return {"seed": seed, "failed": failure_reason(error)}


def report(matched, records, reference, limits, started):
    failed = [record["seed"] for record in records if "failed" in record]
    stopped = [record["seed"] for record in records if "failed" not in record and record["stopped"]]
    running = [record for record in records if "failed" not in record and not record["stopped"]]
    uncovered = [record["seed"] for record in running if not record["covers"]]
    falling = [record["seed"] for record in running if record["falling"]]
    mixed = [record["seed"] for record in running if not record["same_start"]]
    low_pull = [record["seed"] for record in running if record["pull"] < PULL_LIMIT]
    outside = [record["seed"] for record in running
               if record["kvco_min"] < limits[0] or record["kvco_max"] > limits[1]]

    def seed_list(values):
        return ", ".join(map(str, values)) if values else "none"

    print(f"seeds that failed to run: {seed_list(failed)}")
    print(f"stopped seeds: {seed_list(stopped)}")
    print(f"seeds that do not cover {RANGE_GHZ[0]:g} to {RANGE_GHZ[1]:g} GHz: {seed_list(uncovered)}")
    print(f"seeds whose bands do not rise at vmid: {seed_list(falling)}")
    print(f"seeds with pull over step below {PULL_LIMIT:g}: {seed_list(low_pull)}")
    print(f"seeds with Kvco/f outside {limits[0]:g} to {limits[1]:g} /V: {seed_list(outside)}")
    print(f"seeds with two frequencies from the two starts: {seed_list(mixed)}")
    print(f"reference_band = {reference}")
    print(f"matched_reference_ghz = {matched['reference_ghz']:.4f}")
    print(f"matched_pull_over_step = {matched['pull']:.4f}")
    print(f"matched_kvco_over_f_min = {matched['kvco_min']:.4f}")
    print(f"matched_kvco_over_f_max = {matched['kvco_max']:.4f}")
    print(f"failed_seeds = {len(failed)}")
    print(f"stopped_seeds = {len(stopped)}")
    print(f"uncovered_seeds = {len(uncovered)}")
    print(f"falling_seeds = {len(falling)}")
    print(f"low_pull_seeds = {len(low_pull)}")
    print(f"kvco_outside_seeds = {len(outside)}")
    print(f"two_mode_seeds = {len(mixed)}")
    if running:
        worst = min(running, key=lambda record: record["pull"])
        print(f"pull_over_step_min = {worst['pull']:.4f}")
        print(f"pull_over_step_seed = {worst['seed']}")
        print(f"kvco_over_f_min = {min(record['kvco_min'] for record in running):.4f}")
        print(f"kvco_over_f_max = {max(record['kvco_max'] for record in running):.4f}")
        print(f"cover_low_max_ghz = {max(record['cover_low'] for record in running):.4f}")
        print(f"cover_high_min_ghz = {min(record['cover_high'] for record in running):.4f}")
        print(f"swing_min_v = {min(record['swing_v'] for record in running):.4f}")
        print(f"drift_max_pct = {max(record['drift_pct'] for record in running):.3f}")
    if len(running) > 1:
        reference_ghz = [record["reference_ghz"] for record in running]
        print(f"reference_min_ghz = {min(reference_ghz):.4f}")
        print(f"reference_max_ghz = {max(reference_ghz):.4f}")
        print(f"reference_log_sigma_pct = {log_sigma_pct(reference_ghz):.3f}")
        print(f"reference_log_sigma_aim_pct = {LOG_SIGMA_AIM_PCT:.1f}")
    print(f"wall_s = {(datetime.now(timezone.utc) - started).total_seconds():.1f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, vco.BenchError, ValueError) as error:
        print(f"vco mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
