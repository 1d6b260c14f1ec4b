#!/usr/bin/env python3
"""Output duty under mismatch bench"""

import copy
import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import loop  # noqa: E402
import outbuf_duty  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

ROOT = spicerun.ROOT
TARGET_HZ = outbuf_duty.DUTY_GHZ * 1e9
SEEDS = tuple(range(1, 21))
SIGMA_V = 0.02
CELLS = ("bias", "vi", "mult", "replica", "delay_cell", "outbuf", "divbuf", "div2")

# the sign-off tool writes the bench's cells in this order, which sets the draws of a seed
CELL_ORDER = ("bias", "vi", "mult", "delay_cell", "replica", "outbuf", "divbuf", "div2")
MAX_STEPS = (4e-12, 2e-12)
SEARCH_BANDS = (16, 31)
WINDOW = loop.KAPPA_WINDOW
FREQUENCY_TOLERANCE = 0.005
GATE_TOLERANCE = 0.3e-3
SHOOTING_RUNS = 8
FIRST_SLOPE = -3.0
SLOPE_RANGE = (-8.0, -1.5)
SHIFT_LIMIT = 0.1
SEED_RUNS = 8
BAND_CHOICES = 4
SEED_SLOPE_RANGE = (-8.0, -0.3)
SEED_FREQUENCY_TOLERANCE = 0.01
RETUNE_ERROR = 0.08
SEED_GATE_TOLERANCE = 1e-3
FULL_ERROR = 0.02
KICK_V = 0.02
STOP_KICK_V = 0.1
STOP_SWING = 0.1

# cycles of each run: settling from a kicked start, in the matched runs, in a seed's runs
# after a vctrl step, after a band change, after the kick of a stopped ring and when only
# the gates move, and measured in a probe and in a duty run
START_CYCLES = 10
NOMINAL_CYCLES = 3
SETTLE_CYCLES = 2
BAND_CYCLES = 2
STOP_CYCLES = 4
GATE_CYCLES = 1
PROBE_CYCLES = 2
DUTY_CYCLES = 5

# least speed of a seed before it is retuned and once retuned, as a share of the target
SLOWEST = 0.75
TRIMMED = 0.95

# the long run of --check, started from the seed's own operating point
CHECK_NS = 50
CHECK_CYCLES = 20

# Gain of the band each seed keeps for 5 GHz. Each level is held from its own operating
# point with the ring kicked, and after HOLD_SETTLE_CYCLES its frequency over the last
# span must agree with the span before within HOLD_TOLERANCE. A span holds at least
# HOLD_SPAN_CYCLES whole cycles of a ring at SLOWEST times the target. A level that has
# not settled runs again with both stretched by the run's count, up to HOLD_RUNS runs.
# The holds are far shorter than the vco bench's HOLD, which would cost about 160 s of
# CPU a level on a mismatch deck. On seed 13 at tt the frequency after 1 ns of a hold
# lies within 0.03 % of its value after 16 ns.
GAIN_LEVELS = (-WINDOW, 0.0, WINDOW)
HOLD_SETTLE_CYCLES = 5
HOLD_SPAN_CYCLES = 2
HOLD_TOLERANCE = 1e-3
HOLD_RUNS = 3

# AC-coupled gates and the self-biased stage that sets each one's level
GATES = (
    ("xob.gate_p", "xob.first_p"),
    ("xob.gate_n", "xob.first_n"),
    ("xdiv.xbuf.ap", "xdiv.xbuf.bp"),
    ("xdiv.xbuf.an", "xdiv.xbuf.bn"),
)

OUTPUT = "clk_out"

# The ring drives the divider's input buffer, which drives the divide-by-2.
# The counter behind them loads no node of the ring and is left out.
RING_LOAD = ("divbuf", "div2")


# the deck

def divider_front(text, keep):
    """The divider level with only the instances of the cells in keep"""
    lines = []
    inside = False
    found = set()
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and fields[1].lower() == "divider":
            inside = True
            lines.append(line)
        elif inside and keyword == ".ends":
            inside = False
            lines.append(line)
        elif inside and keyword.startswith("x") and fields[-1].lower() in keep:
            lines.append(line)
            found.add(fields[-1].lower())
    missing = set(keep) - found
    if missing:
        raise spicerun.SimulationError(f"spice/divider.spice: no {', '.join(sorted(missing))} in subckt divider")
    return "\n".join(lines) + "\n"


def pin_lines(band):
    """Band bits, vihalf and the divider pins, each through 1k"""
    lines = ["* band bits, vihalf low, divider held in reset, each through 1k"]
    for bit in range(5):
        lines.append(f"rband{bit} {'vdd' if (band >> bit) & 1 else '0'} band{bit} 1k")
    for name, level in zip(("ndiv2", "ndiv1", "ndiv0"), loop.bits(loop.NDIV, 3)):
        lines.append(f"r{name} {'vdd' if level else '0'} {name} 1k")
    lines += ["rvihalf vihalf 0 1k", "rrstb rstb 0 1k"]
    return lines


def circuit(offset_source):
    """Bias, core, buffer into the bump and the divider"""
    return [
        *vco.bias_lines(),
        "",
        "* control voltage about vmid through the filter's source resistance",
        "evctrl vctrl_src offset vmid 0 1",
        offset_source,
        "rvctrl vctrl_src vctrl 100",
        "",
        "xvco vctrl vmid vihalf settle band4 band3 band2 band1 band0 iped irep outp outn vdd 0 vco",
        "xob outp outn clk_out vdd 0 outbuf",
        f"cbump clk_out 0 {outbuf_duty.BUMP_FF}f",
        "xdiv outp outn rstb ndiv2 ndiv1 ndiv0 fb vdd 0 divider",
    ]


def ic_lines(state):
    """Initial conditions of every node"""
    items = [f"v({node})={value:.6g}" for node, value in sorted(state.items())]
    return [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def core_setup(setup):
    """The setup with the VCO level included after the cells

    The mismatch writer must see the VCO level to give each delay_cell
    instance its own copy. The divider level places divbuf and div2 once
    each, so it stays out and each deck includes the cut it needs.
    """
    # by hand, take the bench's cells in the sign-off order, so that a seed gives the same draws
    if setup.corner is None:
        cells = [setup.cells]
    else:
        cells = [ROOT / "build/cells" / f"{cell}.spice" for cell in CELL_ORDER]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise spicerun.SimulationError(f"no cell netlist {', '.join(missing)}: run make cells first")
    path = setup.run_dir / "cells_core.spice"
    path.write_text("".join(f'.include "{cell}"\n' for cell in [*cells, ROOT / "spice/vco.spice"]))
    return dataclasses.replace(setup, cells=path)


def level_files(setup):
    """The divider cut to its ring load, and to its input buffer alone"""
    divider = (ROOT / "spice/divider.spice").read_text()
    files = []
    for name, keep in (("divider_load", RING_LOAD), ("divider_input", ("divbuf",))):
        path = setup.run_dir / f"{name}.spice"
        path.write_text(divider_front(divider, keep))
        files.append([path])
    return files


# operating points and states

NODE = re.compile(r"^\s*(?:v\()?([A-Za-z0-9_.]+)\)?\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_nodes(path):
    """Node voltages of a 'print all' file, failing on an empty or damaged one"""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"{path}: not written")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or "#" in line or "@" in line:
            continue
        match = NODE.match(line)
        if not match:
            raise spicerun.SimulationError(f"{path}: unreadable line {line.strip()!r}")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise spicerun.SimulationError(f"{path}: no node voltages")
    return values


def operating_point(setup, levels, band, offset, name, start=None):
    """Node voltages at the operating point, with the divider cut to its input

    From scratch ngspice reaches it only through gmin stepping, about 12 s on
    a mismatch deck, so a nearby solution (start) is given as a nodeset.
    """
    values = setup.run_dir / f"{name}.txt"
    values.unlink(missing_ok=True)
    body = circuit(f"voffset offset 0 {offset:.6f}") + pin_lines(band)
    if start:
        body += ["", "* a nearby operating point as a start"]
        body += [line.replace(".ic ", ".nodeset ", 1) for line in ic_lines(start)]
    spicerun.simulate(setup, name, f"duty bench: operating point, band {band}", body,
                      ["op", f"print all > {values.name}"], includes=levels)
    return read_nodes(values)


def shifted_state(nominal_state, nominal_op, seed_op):
    """Start of a mismatch run: the matched periodic state moved by the operating point's shift

    Nodes whose operating point moved more than SHIFT_LIMIT are latch or
    logic nodes without one clear DC level, and they keep the matched state.
    """
    state = {}
    for node, value in nominal_state.items():
        shift = seed_op.get(node, 0.0) - nominal_op.get(node, 0.0)
        state[node] = value + shift if abs(shift) <= SHIFT_LIMIT else value
    return state


def moved_point(point, matched_from, matched_to):
    """A seed's operating point carried to another band by the matched ring's shift between the bands"""
    return {node: value + matched_to.get(node, 0.0) - matched_from.get(node, 0.0) for node, value in point.items()}


def corrected(state, gates, slopes):
    """A run's end state with each gate moved by its estimated error"""
    moved = dict(state)
    for gate, (_, residual) in gates.items():
        moved[gate] -= residual / slopes[gate]
    return moved


def end_state(vectors):
    """Last value of every node voltage in a raw file"""
    state = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in name:
            state[match.group(1).lower()] = float(values[-1])
    if not state:
        raise spicerun.SimulationError("no node voltages in the raw file")
    return state


# measures

def whole_cycles(time, voltage, level, cycles):
    """Rising edges that bound the last whole cycles"""
    rising = measure.edge_times(time, voltage, level, "rising")
    if rising.size < cycles + 1:
        raise ValueError(f"{rising.size - 1} whole cycles, {cycles} needed")
    return rising[-cycles - 1:]


def window_duty(time, voltage, level, cycles):
    """Duty in percent over the last whole cycles, rising edge to rising edge"""
    rising = whole_cycles(time, voltage, level, cycles)
    falling = measure.edge_times(time, voltage, level, "falling")
    falls = falling[(falling > rising[0]) & (falling < rising[-1])]
    if falls.size != cycles or not np.all((falls > rising[:-1]) & (falls < rising[1:])):
        raise ValueError(f"{falls.size} falling edges in {cycles} cycles, one a cycle needed")
    return float(100 * np.sum(falls - rising[:-1]) / (rising[-1] - rising[0]))


def gate_residuals(time, vectors, start, stop):
    """Mean level of each gate and of its stage output less the gate, over whole cycles"""
    found = {}
    for gate, stage in GATES:
        level = measure.interval_average(time, vectors[f"v({gate})"], start, stop)
        residual = measure.interval_average(time, vectors[f"v({stage})"] - vectors[f"v({gate})"], start, stop)
        found[gate] = (level, residual)
    return found


def next_gates(history, first_slope=FIRST_SLOPE, slopes=SLOPE_RANGE):
    """Target mean level of each gate, by secant steps on the stage residual

    history holds one {gate: (level, residual)} a run, oldest first. At the
    self-biased level the stage output averages to the gate level, so the
    residual is zero. A secant slope outside the range, or one from two runs
    too close together, gives way to first_slope.
    """
    if not history:
        raise ValueError("no run to step from")
    slope = secant_slopes(history, first_slope, slopes)
    return {gate: level - residual / slope[gate] for gate, (level, residual) in history[-1].items()}


def secant_slopes(history, first_slope=FIRST_SLOPE, slopes=SLOPE_RANGE):
    """Slope of each gate's stage residual over its level, from the last two runs"""
    found = {}
    for gate in history[-1]:
        found[gate] = first_slope
        if len(history) >= 2:
            (level, residual), (earlier_level, earlier_residual) = history[-1][gate], history[-2][gate]
            if abs(level - earlier_level) > 0.2e-3:
                secant = (residual - earlier_residual) / (level - earlier_level)
                if slopes[0] <= secant <= slopes[1]:
                    found[gate] = secant
    return found


def retune(band, offset, frequency, power, gain=loop.FIRST_GUESS_GAIN):
    """Band and vctrl offset for the target from one measured frequency

    The band is the one that leaves vctrl closest to vmid, as calibration
    picks it, with the frequency rising as (8 + band)^power and by gain a
    volt of vctrl. Where no band reaches the target, vctrl stops at the edge
    of the window.
    """
    if not frequency > 0 or not power > 0 or not gain > 0:
        raise ValueError("retune needs a positive frequency, power and gain")
    needed = math.log(TARGET_HZ / frequency)

    def offset_for(candidate):
        return offset + (needed - power * math.log((8 + candidate) / (8 + band))) / gain

    chosen = min(range(32), key=lambda candidate: abs(offset_for(candidate)))
    return chosen, clamp(offset_for(chosen))


def seed_power(tried, power, gain=loop.FIRST_GUESS_GAIN):
    """The seed's own band power from its last two runs on different bands, or the matched one

    tried holds (band, vctrl offset, frequency) of each run. Under mismatch a
    band step can be twice the matched one, and retuning on the matched power
    then swings between the bands on either side of the target.
    """
    last_band, last_offset, last_frequency = tried[-1]
    for band, offset, frequency in reversed(tried[:-1]):
        if band != last_band:
            found = ((math.log(last_frequency / frequency) - gain * (last_offset - offset))
                     / math.log((8 + last_band) / (8 + band)))
            return found if found > 0 else power
    return power


def clamp(offset):
    """vctrl offset held inside the control window"""
    return min(max(offset, -WINDOW), WINDOW)


def band_walk(found, first, target=TARGET_HZ):
    """Next band to hold at vmid, or None once the walk from first brackets the target or leaves the bands

    found maps each band held so far to its frequency at vmid. The walk goes
    up from first while the bands are slow and down while they are fast.
    """
    if first not in found:
        raise ValueError(f"band {first} has not been held")
    slow = found[first] < target
    band = first
    while band in found and (found[band] < target) == slow:
        band += 1 if slow else -1
    if band in found or not 0 <= band < 32:
        return None
    return band


def nearest_band(found, target=TARGET_HZ):
    """Held band nearest the target at vmid, as the controller's closest-band step keeps it"""
    if not found:
        raise ValueError("no band held")
    return min(sorted(found), key=lambda band: abs(found[band] - target))


def level_gains(levels):
    """Kvco/f between neighbouring levels, from (vctrl offset V, Hz) in rising offset"""
    if len(levels) < 2:
        raise ValueError("a gain needs two levels")
    gains = []
    for (low, low_hz), (high, high_hz) in zip(levels, levels[1:]):
        if not high > low:
            raise ValueError("levels must rise in vctrl")
        if not (low_hz > 0 and high_hz > 0 and math.isfinite(low_hz) and math.isfinite(high_hz)):
            raise ValueError(f"no frequency at vmid{low:+.3f} or vmid{high:+.3f} V")
        gains.append(math.log(high_hz / low_hz) / (high - low))
    return gains


def least_gain(rows):
    """Least Kvco/f over the seeds and where it lies: rows are (seed, band, gains)"""
    if not rows:
        raise ValueError("no seed gain measured")
    value, seed, band = min((min(gains), seed, band) for seed, band, gains in rows)
    return value, seed, band


def spans_agree(before, last, tolerance=HOLD_TOLERANCE):
    """Whether the frequencies of the last span and the span before agree"""
    if not (before > 0 and last > 0):
        raise ValueError("a span without a frequency")
    return abs(last / before - 1) <= tolerance


def summary(rows):
    """Worst figures over the seeds: rows are (seed, duty %, rise s, fall s, frequency Hz)"""
    if not rows:
        raise ValueError("no seed ran")
    for row in rows:
        if len(row) != 5 or not all(math.isfinite(value) for value in row[1:]):
            raise ValueError(f"bad seed row {row!r}")
    seeds = [row[0] for row in rows]
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed appears twice")
    duty = np.array([row[1] for row in rows])
    rise = np.array([row[2] for row in rows])
    fall = np.array([row[3] for row in rows])
    frequency = np.array([row[4] for row in rows])
    return {
        "duty_min_pct": float(duty.min()),
        "duty_min_seed": seeds[int(duty.argmin())],
        "duty_max_pct": float(duty.max()),
        "duty_max_seed": seeds[int(duty.argmax())],
        "duty_mean_pct": float(duty.mean()),
        "duty_sigma_pct": float(duty.std(ddof=1)) if duty.size > 1 else 0.0,
        "rise_ps": float(rise.max() * 1e12),
        "fall_ps": float(fall.max() * 1e12),
        "freq_min_ghz": float(frequency.min() / 1e9),
        "freq_max_ghz": float(frequency.max() / 1e9),
    }


# transient runs

class RingStopped(spicerun.SimulationError):
    def __init__(self, message, swing=0.0):
        super().__init__(message)
        self.swing = swing


class StepTooLarge(spicerun.SimulationError):
    pass


class SeedUnsettled(spicerun.SimulationError):
    pass


def simulate(setup, name, title, body, control, includes, may_fail=()):
    """spicerun.simulate, telling a stop on 'timestep too small' apart"""
    try:
        return spicerun.simulate(setup, name, title, body, control, includes=includes, may_fail=may_fail)
    except spicerun.SimulationError as error:
        log = setup.run_dir / f"{name}.log"
        if log.exists() and re.search(r"timestep too small", log.read_text(), re.I):
            raise StepTooLarge(f"{name} stopped on 'timestep too small'") from error
        raise


class Bench:
    def __init__(self, setup, max_step):
        self.setup = setup
        self.max_step = max_step
        self.vdd = setup.vdd
        self.whole, self.cut = level_files(setup)
        self.period = 1 / TARGET_HZ
        self.matched_points = {}
        self.seed_points = {}
        self.seed_bands = {}

    def seed_setup(self, seed):
        """The corner's netlist with the seed's offsets"""
        path = self.setup.run_dir / f"cells_seed{seed:02d}.spice"
        path.write_text(spicerun.with_mismatch(self.setup.cells, CELLS, seed, SIGMA_V))
        return dataclasses.replace(self.setup, cells=path)

    def matched_point(self, band, offset, nominal_op, nominal_band):
        """Operating point of the matched ring on a band, kept for every later seed"""
        self.matched_points.setdefault(nominal_band, nominal_op)
        if band not in self.matched_points:
            near = min(self.matched_points, key=lambda other: abs(other - band))
            self.matched_points[band] = operating_point(self.setup, self.cut, band, offset, f"op_band{band:02d}",
                                                        start=self.matched_points[near])
        return self.matched_points[band]

    def band_windows(self, start):
        """Ring frequency at vmid on each search band, in one run"""
        windows = [vco.Window(band, 0.0) for band in SEARCH_BANDS]
        band0 = vco.BAND0_GHZ.get(self.setup.label, vco.BAND0_GHZ["ss"])
        stop = vco.plan(windows, band0)
        body = circuit("voffset offset 0 0") + ["* band bits stepped by window"]
        for bit in range(5):
            body.append(f"bband{bit} band{bit}_src 0 {vco.stepped(windows, lambda w, bit=bit: (w.band >> bit) & 1)}")
            body.append(f"eband{bit} band{bit}_drv 0 band{bit}_src 0 {{vdd}}")
            body.append(f"rband{bit} band{bit}_drv band{bit} 1k")
        for name, level in zip(("ndiv2", "ndiv1", "ndiv0"), loop.bits(loop.NDIV, 3)):
            body.append(f"r{name} {'vdd' if level else '0'} {name} 1k")
        body += ["rvihalf vihalf 0 1k", "rrstb rstb 0 1k", "", "* the operating point, ring kicked"]
        kicked = dict(start, outp=self.vdd, outn=self.vdd - 0.3)
        body += ic_lines(kicked)
        control = [f"tran 1p {round(stop * 1e12)}p 0 {self.max_step:.3e}"]
        for index, window in enumerate(windows):
            span = f"from={round(window.settle * 1e12)}p to={round(window.end * 1e12)}p"
            control += [f"meas tran w{index}_first when v(outp)=v(outn) rise=1 {span}",
                        f"meas tran w{index}_second when v(outp)=v(outn) rise=2 {span}",
                        f"meas tran w{index}_last when v(outp)=v(outn) rise=last {span}",
                        f"meas tran w{index}_top max v(outp) {span}",
                        f"meas tran w{index}_bottom min v(outp) {span}"]
        print(f"running bands {', '.join(str(band) for band in SEARCH_BANDS)} at vmid", flush=True)
        log = simulate(self.setup, "bands", "duty bench: search bands at vmid", body, control, self.whole)
        found = vco.window_results(vco.measures(log), len(windows))
        return {window.band: frequency for window, (frequency, _) in zip(windows, found)}

    def run(self, setup, name, band, offset, state, settle_cycles, cycles, speed=1.0):
        """One run from a full state: frequency, duty, edges and gate residuals over its last cycles

        The measured cycles are laid out at speed times the target frequency.
        """
        settle = settle_cycles * self.period
        stop = settle + (cycles + 1.5) * self.period / speed
        raw = setup.run_dir / f"{name}.raw"
        raw.unlink(missing_ok=True)
        body = circuit(f"voffset offset 0 {offset:.6f}") + pin_lines(band) + ["", "* start state"]
        state = dict(state, offset=offset)
        state["vctrl_src"] = state["vmid"] + offset
        body += ic_lines(state)
        control = [
            f"tran 1p {stop * 1e12:.0f}p {settle * 1e12:.0f}p {self.max_step:.3e}",
            "set filetype=ascii",
            f"write {raw.name}",
        ]
        simulate(setup, name, f"duty bench: {name}", body, control, self.whole)
        try:
            vectors = measure.read_raw(raw)
        except ValueError as error:
            raise spicerun.SimulationError(str(error)) from None
        return self.figures(vectors, cycles)

    def probe(self, setup, name, band, offset, state, settle_cycles, speed):
        """A short run for the frequency and the gate residuals, at the finer step if the corner's step stops

        A probe only guides the next run, and every duty figure comes from a
        run at the corner's step.
        """
        try:
            return self.any_step(setup, name, band, offset, state, settle_cycles, PROBE_CYCLES, speed)
        except RingStopped as error:
            if error.swing < STOP_SWING:
                raise
            # a ring far below the target swings both ways and still gives no whole cycle in a probe
            print(f"  {name}: no whole cycle, but the ring swings {error.swing:.3f} V each way, so it runs "
                  f"again for {DUTY_CYCLES} cycles", flush=True)
            return self.any_step(setup, name, band, offset, state, settle_cycles, DUTY_CYCLES, speed)

    def any_step(self, setup, name, band, offset, state, settle_cycles, cycles, speed):
        """run, once more at the finer step if the corner's step stops"""
        try:
            return self.run(setup, name, band, offset, state, settle_cycles, cycles, speed)
        except StepTooLarge:
            if self.max_step == MAX_STEPS[-1]:
                raise
            print(f"  {name} stopped on 'timestep too small', so it runs again at {MAX_STEPS[-1] * 1e12:g} ps",
                  flush=True)
            finer = copy.copy(self)
            finer.max_step = MAX_STEPS[-1]
            return finer.run(setup, name, band, offset, state, settle_cycles, cycles, speed)

    def figures(self, vectors, cycles):
        """Figures over the last whole ring cycles; duty and edges only where the bump toggles"""
        for node in [node for pair in GATES for node in pair] + ["outp", "outn", OUTPUT]:
            if f"v({node})" not in vectors:
                raise spicerun.SimulationError(f"no vector v({node})")
        time = vectors["time"]
        difference = vectors["v(outp)"] - vectors["v(outn)"]
        rising = measure.edge_times(time, difference, 0.0, "rising")
        if rising.size < 2:
            # the smaller of the two swings of the difference, above zero for a ring that crosses
            swing = float(min(difference.max(), -difference.min()))
            raise RingStopped(f"the ring gave no whole cycle in the last {(time[-1] - time[0]) * 1e9:.2f} ns", swing)
        # a run far off its frequency can hold fewer cycles than asked, and is only retuned
        ring = rising[-cycles - 1:]
        found = {
            "frequency": measure.frequency(ring),
            "gates": gate_residuals(time, vectors, ring[0], ring[-1]),
            "state": end_state(vectors),
            "duty": None,
            "cycles": ring.size - 1,
        }
        out = vectors[f"v({OUTPUT})"]
        try:
            if ring.size < cycles + 1:
                raise ValueError(f"{ring.size - 1} whole ring cycles")
            found["duty"] = window_duty(time, out, self.vdd / 2, cycles)
            keep = time >= whole_cycles(time, out, self.vdd / 2, cycles)[0]
            found["rise"], found["fall"] = measure.rise_fall_times(time[keep], out[keep], 0.0, self.vdd)
        except ValueError as error:
            found["output_error"] = str(error)
        return found

    def settle_nominal(self, band, offset, start):
        """vctrl and the gate levels brought to 5 GHz and to their periodic level

        The first run starts from the operating point with the ring kicked,
        which leaves every gate far off. The second starts each gate at its
        operating point, the stage's own switching level, and later runs take
        secant steps on the stage residual. vctrl steps by the plan's gain.
        """
        history = []
        state = kicked(start)
        settle_cycles = START_CYCLES
        for index in range(SHOOTING_RUNS):
            found = self.run(self.setup, f"nominal{index}", band, offset, state, settle_cycles, DUTY_CYCLES)
            error = found["frequency"] / TARGET_HZ - 1
            if index == 0:
                targets = {gate: start[gate] for gate, _ in GATES}
            else:
                history.append(found["gates"])
                targets = next_gates(history)
            moves = {gate: targets[gate] - found["gates"][gate][0] for gate in targets}
            worst = max(abs(move) for move in moves.values())
            duty = "no output" if found["duty"] is None else f"duty {found['duty']:.3f} %"
            print(f"  nominal {index}: vctrl vmid{offset:+.4f} V, {found['frequency'] / 1e9:.4f} GHz "
                  f"({error * 100:+.2f} %), {duty}, gate step {worst * 1e3:.2f} mV", flush=True)
            if index > 0 and abs(error) <= FREQUENCY_TOLERANCE and worst <= GATE_TOLERANCE and found["duty"] is not None:
                return offset, found, secant_slopes(history)
            state = dict(found["state"])
            for gate, move in moves.items():
                state[gate] += move
            if abs(error) > FREQUENCY_TOLERANCE:
                offset += math.log(TARGET_HZ / found["frequency"]) / loop.FIRST_GUESS_GAIN
                if abs(offset) > WINDOW:
                    raise spicerun.SimulationError(f"5 GHz needs vctrl vmid{offset:+.3f} V, outside +-{WINDOW} V")
            settle_cycles = NOMINAL_CYCLES
        raise spicerun.SimulationError(f"nominal run not settled in {SHOOTING_RUNS} runs")

    def seed(self, seed, band, offset, nominal, slopes, power):
        """One seed: a run for its frequency and gate offsets, retuned, then trimmed runs until settled

        A seed that cannot reach the target within the window is measured at
        the edge of the window, and its frequency is printed.
        """
        setup = self.seed_setup(seed)
        seed_op = operating_point(setup, self.cut, band, offset, f"op_seed{seed:02d}", start=nominal["op"])
        state = shifted_state(nominal["state"], nominal["op"], seed_op)
        known = self.seed_points[seed] = {band: seed_op}
        self.seed_bands[seed] = band
        matched_band, matched_offset = band, offset

        def point(new_band, new_offset):
            """The seed's operating point on a band, from its point on the nearest band it has run"""
            if new_band not in known:
                near = min(known, key=lambda other: abs(other - new_band))
                start = moved_point(known[near], self.matched_point(near, matched_offset, nominal["op"], matched_band),
                                    self.matched_point(new_band, matched_offset, nominal["op"], matched_band))
                known[new_band] = operating_point(setup, self.cut, new_band, new_offset,
                                                  f"op_seed{seed:02d}_band{new_band:02d}", start=start)
            return known[new_band]

        try:
            found = self.probe(setup, f"seed{seed:02d}a", band, offset, state, SETTLE_CYCLES, SLOWEST)
        except RingStopped:
            # A stopped ring dies out within three cycles, so one short run from the
            # seed's own operating point with a larger kick confirms the stop.
            print(f"  seed {seed}: the ring stopped, so one short run starts again from its own operating point",
                  flush=True)
            kick = dict(seed_op, outp=seed_op["outp"] + STOP_KICK_V, outn=seed_op["outn"] - STOP_KICK_V)
            found = self.probe(setup, f"seed{seed:02d}s", band, offset, kick, STOP_CYCLES, SLOWEST)
        first = found["frequency"]
        history = [found["gates"]]
        tried = [(band, offset, first)]

        # retune on the band calibration would take, then trim vctrl and the gates
        new_band, offset = retune(band, offset, first, power)
        settle = SETTLE_CYCLES if new_band == band else BAND_CYCLES
        points = []
        last = first
        last_band, last_offset = band, offset
        bands = [new_band]
        for index in range(1, SEED_RUNS):
            # A run after a band change or a large vctrl step has never settled, so it is
            # a short probe for the frequency and the gate residuals.
            full = new_band == last_band and (offset == last_offset or abs(math.log(last / TARGET_HZ)) <= FULL_ERROR)
            if new_band == last_band and offset == last_offset:
                # The ring goes on from where it stopped and only the gate levels move, and the
                # duty then drifts by about 0.001 % a cycle.
                settle = GATE_CYCLES
            state = corrected(found["state"], found["gates"], own_slopes(history, slopes))
            if new_band != last_band:
                # start the new band from the last state moved by the seed's own shift between the bands
                state = shifted_state(state, point(last_band, offset), point(new_band, offset))
            last_band, last_offset = new_band, offset
            name = f"seed{seed:02d}{'abcdefghij'[index]}"
            speed = TRIMMED * min(1.0, last / TARGET_HZ)
            if full:
                found = self.run(setup, name, new_band, offset, state, settle, DUTY_CYCLES, speed)
            else:
                found = self.probe(setup, name, new_band, offset, state, settle, speed)
            self.seed_bands[seed] = new_band
            points.append((offset, found["frequency"]))
            tried.append((new_band, offset, found["frequency"]))
            last = found["frequency"]
            if index > 1:
                history.append(found["gates"])
            else:
                history = [found["gates"]]
            error = found["frequency"] / TARGET_HZ - 1
            step = own_slopes(history, slopes)
            gate_error = max(abs(residual / step[gate]) for gate, (_, residual) in found["gates"].items())
            print(f"  seed {seed} run {index + 1}: band {new_band}, vctrl vmid{offset:+.4f} V, "
                  f"{found['frequency'] / 1e9:.4f} GHz, gate error {gate_error * 1e3:.2f} mV"
                  f"{'' if full else ', probe'}", flush=True)
            at_edge = abs(offset) >= WINDOW and ((error < 0 and new_band == 31) or (error > 0 and new_band == 0))
            if (full and (abs(error) <= SEED_FREQUENCY_TOLERANCE or at_edge) and gate_error <= SEED_GATE_TOLERANCE
                    and found["duty"] is not None):
                found.update(band=new_band, offset=offset, first=first, gate_error=gate_error, runs=index + 1,
                             op=point(new_band, offset))
                return setup, found
            settle = SETTLE_CYCLES
            if abs(error) > RETUNE_ERROR or (abs(offset) >= WINDOW and abs(error) > SEED_FREQUENCY_TOLERANCE):
                # still far off, so the band is chosen again from this run
                retuned = retune(new_band, offset, found["frequency"], seed_power(tried, power))
                if retuned[0] not in bands:
                    bands.append(retuned[0])
                if len(bands) > BAND_CHOICES:
                    raise SeedUnsettled(f"not settled on {BAND_CHOICES} bands ({', '.join(map(str, bands[:-1]))}), "
                                        f"last at {found['frequency'] / 1e9:.4f} GHz on band {last_band}")
                settle = SETTLE_CYCLES if retuned[0] == new_band else BAND_CYCLES
                new_band, offset = retuned
                points = []
            elif abs(error) > SEED_FREQUENCY_TOLERANCE / 2:
                distinct = points[-2:] if len(points) > 1 and abs(points[-1][0] - points[-2][0]) > 1e-5 else points[-1:]
                offset = clamp(loop.next_vctrl(distinct, TARGET_HZ, offset))
        raise SeedUnsettled(f"not settled in {SEED_RUNS} runs, last at {found['frequency'] / 1e9:.4f} GHz on band "
                            f"{last_band} with a gate error of {gate_error * 1e3:.2f} mV")

    def held(self, setup, name, band, offset, start):
        """Frequency and swing of a band held at vmid + offset from its own operating point, ring kicked"""
        step = self.max_step
        run = 1
        while True:
            settle = run * HOLD_SETTLE_CYCLES * self.period
            span = run * (HOLD_SPAN_CYCLES + 1.5) * self.period / SLOWEST
            stop = settle + 2 * span
            state = dict(kicked(start), offset=offset)
            state["vctrl_src"] = state["vmid"] + offset
            body = circuit(f"voffset offset 0 {offset:.6f}") + pin_lines(band) + ["", "* operating point, ring kicked"]
            body += ic_lines(state)
            control = [f"tran 1p {round(stop * 1e12)}p 0 {step:.3e}"]
            crossings = []
            for index, begin in enumerate((settle, settle + span)):
                window = f"from={round(begin * 1e12)}p to={round((begin + span) * 1e12)}p"
                for part, rise in (("first", "1"), ("second", "2"), ("last", "last")):
                    crossings.append(f"w{index}_{part}")
                    control.append(f"meas tran w{index}_{part} when v(outp)=v(outn) rise={rise} {window}")
                control += [f"meas tran w{index}_top max v(outp) {window}",
                            f"meas tran w{index}_bottom min v(outp) {window}"]
            label = f"{name}_{run}"
            try:
                log = simulate(setup, label, f"duty bench: band {band} held at vmid{offset:+.3f} V", body, control,
                               self.whole, may_fail=crossings)
            except StepTooLarge:
                if step == MAX_STEPS[-1]:
                    raise
                print(f"  {label} stopped on 'timestep too small', so it runs again at {MAX_STEPS[-1] * 1e12:g} ps",
                      flush=True)
                step = MAX_STEPS[-1]
                continue
            found = vco.measures(log)
            if any(f"w1_{part}" not in found for part in ("first", "second")):
                raise RingStopped(f"band {band} held at vmid{offset:+.3f} V: the ring stopped, no whole cycle "
                                  f"after {(settle + span) * 1e9:.2f} ns")
            try:
                if any(f"w0_{part}" not in found for part in ("first", "second")):
                    raise vco.Unsettled("no whole cycle in the span before the last")
                (before, _), (last, swing) = (vco.window_result(found, index) for index in (0, 1))
                if not spans_agree(before, last):
                    raise vco.Unsettled(f"the last span is {100 * (last / before - 1):+.3f} % off the span before")
            except vco.Unsettled as error:
                if run == HOLD_RUNS:
                    raise SeedUnsettled(f"band {band} held at vmid{offset:+.3f} V for {stop * 1e9:.2f} ns: "
                                        f"{error}") from None
                print(f"  {label}: {error}, so it runs again {run + 1} times as long", flush=True)
                run += 1
                continue
            print(f"  {label}: band {band} at vmid{offset:+.3f} V, {last / 1e9:.4f} GHz, swing {swing:.4f} V",
                  flush=True)
            return last, swing

    def seed_gain(self, seed, band, offset, nominal, settled=None):
        """Band a seed keeps for 5 GHz and its frequency at each level of the window

        A seed that settled keeps the band of its duty run, whose vctrl and
        frequency stand in for the middle level, so only the window's ends
        are held. For any other seed the band comes from holds at vmid. The
        walk starts on the last band of the seed's duty runs, or on the
        matched circuit's band for a seed that ran none. A band's operating
        point starts from the seed's own point there, or else from the
        nearest band held, moved by the matched ring's shift between the two.
        """
        setup = self.seed_setup(seed)
        if settled is not None:
            kept = settled["band"]
            levels = [(settled["offset"], settled["frequency"])]
            for level in (-WINDOW, WINDOW):
                if abs(level - settled["offset"]) < 1e-6:
                    continue
                name = f"gain{seed:02d}_band{kept:02d}_{'low' if level < 0 else 'high'}"
                start = operating_point(setup, self.cut, kept, level, f"op_{name}", start=settled["op"])
                levels.append((level, self.held(setup, name, kept, level, start)[0]))
            return kept, {}, sorted(levels)
        first = self.seed_bands.get(seed, band)
        known = self.seed_points.get(seed, {band: nominal["op"]})
        points = {}
        middle = {}
        walk = first
        while walk is not None:
            if walk in known:
                start = known[walk]
            else:
                near = min(points, key=lambda other: abs(other - walk))
                start = moved_point(points[near], self.matched_point(near, offset, nominal["op"], band),
                                    self.matched_point(walk, offset, nominal["op"], band))
            points[walk] = operating_point(setup, self.cut, walk, 0.0, f"op_gain{seed:02d}_band{walk:02d}",
                                           start=start)
            middle[walk], _ = self.held(setup, f"gain{seed:02d}_band{walk:02d}_mid", walk, 0.0, points[walk])
            walk = band_walk(middle, first)
        kept = nearest_band(middle)

        levels = []
        for level in GAIN_LEVELS:
            if level == 0.0:
                levels.append((level, middle[kept]))
                continue
            name = f"gain{seed:02d}_band{kept:02d}_{'low' if level < 0 else 'high'}"
            start = operating_point(setup, self.cut, kept, level, f"op_{name}", start=points[kept])
            levels.append((level, self.held(setup, name, kept, level, start)[0]))
        return kept, middle, levels


def gain_line(seed, kept, middle, levels, gains):
    if middle:
        held = ", ".join(f"band {band} {hz / 1e9:.4f}" for band, hz in sorted(middle.items()))
        source = f"({held} GHz at vmid)"
    else:
        source = "(its duty run)"
    offsets = ", ".join(f"{offset:+.3f}" for offset, _ in levels)
    return (f"gain of seed {seed}: band {kept} kept for 5 GHz {source}; at vmid {offsets} V "
            f"{', '.join(f'{hz / 1e9:.4f}' for _, hz in levels)} GHz, Kvco/f "
            f"{', '.join(f'{gain:+.3f}' for gain in gains)} /V")


def own_slopes(history, nominal):
    """Each gate's secant slope from a seed's own runs, or the matched one"""
    found = dict(nominal)
    if len(history) >= 2:
        for gate, slope in secant_slopes(history, 0.0, SEED_SLOPE_RANGE).items():
            if slope:
                found[gate] = slope
    return found


def choose_band(frequencies):
    """Band closest to the target at vmid, from a power law in the ring current through the search bands"""
    (low, f_low), (high, f_high) = sorted(frequencies.items())
    power = math.log(f_high / f_low) / math.log((8 + high) / (8 + low))
    if not power > 0:
        raise spicerun.SimulationError(f"band {high} is not faster than band {low}")

    def estimate(band):
        return f_low * ((8 + band) / (8 + low)) ** power

    band = min(range(32), key=lambda candidate: abs(math.log(estimate(candidate) / TARGET_HZ)))
    return band, estimate(band), power


def kicked(state):
    """An operating point with the ring pushed off balance

    The kick is small, so the coupled gates start close to their level.
    """
    return dict(state, outp=state["outp"] + KICK_V, outn=state["outn"] - KICK_V)


def start_at(setup, seed, band, offset, start=None):
    """Balance and start margin of the opened ring at a seed's own band and vctrl"""
    import ring_start

    bench = ring_start.Bench(setup, band, offset, kick=False, prefix="start_")
    found = bench.measure(seed, start)
    print(f"  {ring_start.seed_line(found)}", flush=True)
    return found


def seed_line(seed, found):
    return (f"seed {seed}: duty {found['duty']:.3f} %, rise {found['rise'] * 1e12:.2f} ps, "
            f"fall {found['fall'] * 1e12:.2f} ps, {found['frequency'] / 1e9:.4f} GHz "
            f"(first run {found['first'] / 1e9:.4f} GHz), band {found['band']}, "
            f"vctrl vmid{found['offset']:+.4f} V, gate error {found['gate_error'] * 1e3:.2f} mV, {found['runs']} runs")


def main():
    setup = spicerun.bench_setup(__doc__, "duty", extra=(
        ("--check", {"type": int, "metavar": "SEED",
                     "help": f"also run SEED for {CHECK_NS} ns from its own operating point"}),
    ))
    setup = core_setup(setup)
    print(f"duty: corner {setup.label}, vdd {setup.vdd} V, {setup.temp} C, seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"sigma {SIGMA_V * 1e3:.0f} mV", flush=True)

    # every run of the bench shares one maximum step, the next one down after a stop
    for max_step in MAX_STEPS:
        print(f"maximum step {max_step * 1e12:g} ps", flush=True)
        try:
            return measure_corner(setup, Bench(setup, max_step))
        except StepTooLarge as error:
            if max_step == MAX_STEPS[-1]:
                raise
            print(f"  {error}, so every run starts again", flush=True)


def measure_corner(setup, bench):
    # band and vctrl for 5 GHz, no mismatch
    start = operating_point(setup, bench.cut, SEARCH_BANDS[0], 0.0, "op_search")
    search = bench.band_windows(kicked(start))
    band, estimate, power = choose_band(search)
    offset = math.log(TARGET_HZ / estimate) / loop.FIRST_GUESS_GAIN
    print("  " + ", ".join(f"band {key}: {value / 1e9:.4f} GHz" for key, value in search.items())
          + f"; f rises as (8 + band)^{power:.3f}, so band {band}, {estimate / 1e9:.3f} GHz at vmid", flush=True)
    start = operating_point(setup, bench.cut, band, offset, "op_band")
    offset, nominal, slopes = bench.settle_nominal(band, offset, start)
    nominal["op"] = operating_point(setup, bench.cut, band, offset, "op_nominal")

    # every seed from the matched periodic state
    rows = []
    starts = [start_at(setup, 0, band, offset, nominal["op"])]
    stopped = []
    unsettled = []
    settled = {}
    for seed in SEEDS:
        try:
            try:
                seed_setup, found = bench.seed(seed, band, offset, nominal, slopes, power)
            except StepTooLarge as error:
                if bench.max_step == MAX_STEPS[-1]:
                    raise
                # a seed is measured on its own, so it alone runs again at the finer step
                print(f"  seed {seed}: {error}, so the seed runs again at {MAX_STEPS[-1] * 1e12:g} ps", flush=True)
                seed_setup, found = Bench(setup, MAX_STEPS[-1]).seed(seed, band, offset, nominal, slopes, power)
        except RingStopped as error:
            print(f"seed {seed}: no oscillation, {error}", flush=True)
            stopped.append(seed)
            continue
        except SeedUnsettled as error:
            print(f"seed {seed}: {error}", flush=True)
            unsettled.append(seed)
            continue
        print(seed_line(seed, found), flush=True)
        rows.append((seed, found["duty"], found["rise"], found["fall"], found["frequency"]))
        settled[seed] = found
        starts.append(start_at(setup, seed, found["band"], found["offset"], found["op"]))
        if seed == setup.options.check:
            check_op = operating_point(seed_setup, bench.cut, found["band"], found["offset"], f"op_check{seed:02d}")
            print(f"running seed {seed} for {CHECK_NS} ns from its own operating point", flush=True)
            long_run = bench.run(seed_setup, f"check{seed:02d}", found["band"], found["offset"],
                                 kicked(check_op),
                                 round(CHECK_NS * 1e-9 / bench.period) - CHECK_CYCLES - 2, CHECK_CYCLES)
            print(f"check: {long_run['frequency'] / 1e9:.4f} GHz, stage residual "
                  f"{max(abs(value) for _, value in long_run['gates'].values()) * 1e3:.3f} mV")
            print(f"check_duty_pct = {long_run['duty']:.4f}")
            print(f"check_difference_pct = {long_run['duty'] - found['duty']:.4f}")
    if setup.options.check is not None and setup.options.check not in SEEDS:
        raise ValueError(f"--check {setup.options.check}: not one of the seeds")

    # the band every seed keeps for 5 GHz, settled or not, held across the window
    held_at = ", ".join(f"vmid{level:+.2f} V" for level in GAIN_LEVELS)
    print(f"gain of the band each seed keeps for 5 GHz: a settled seed from its duty run to the window's ends "
          f"held, any other held at {held_at}", flush=True)
    gain_start = spicerun.cpu_seconds()
    gain_rows = []
    gain_failed = []
    for seed in SEEDS:
        try:
            kept, middle, levels = bench.seed_gain(seed, band, offset, nominal, settled.get(seed))
        except spicerun.SimulationError as error:
            print(f"gain of seed {seed}: not measured, {error}", flush=True)
            gain_failed.append(seed)
            continue
        gains = level_gains(levels)
        print(gain_line(seed, kept, middle, levels, gains), flush=True)
        gain_rows.append((seed, kept, gains))
    gain_cpu = spicerun.cpu_seconds() - gain_start

    print(f"band = {band}")
    print(f"vctrl_offset_mv = {offset * 1e3:.2f}")
    print(f"freq_ghz = {nominal['frequency'] / 1e9:.4f}")
    print(f"duty_nominal_pct = {nominal['duty']:.3f}")
    if rows:
        figures = summary(rows)
        print(f"worst over the {len(rows)} seeds that settled: least duty at seed {figures.pop('duty_min_seed')}, "
              f"greatest at seed {figures.pop('duty_max_seed')}, slowest rise and fall of any seed")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    matched = starts.pop(0)
    print(f"balance_matched_v = {min(matched.balance):.4f}")
    print(f"start_margin_matched = {matched.margin:.4f}")
    if starts:
        print(f"balance_min_v = {min(min(start.balance) for start in starts):.4f}")
        print(f"start_margin_min = {min(start.margin for start in starts):.4f}")
        print(f"stage_gain_balance_min = {min(min(start.stage_gain) for start in starts):.4f}")
    print(f"stopped_seeds = {len(stopped)}")
    print(f"unsettled_seeds = {len(unsettled)}")
    # A seed without a gain leaves seed_gain_min_per_v unprinted, so that row alone has no figure
    if gain_rows:
        least, least_seed, least_band = least_gain(gain_rows)
        print(f"least Kvco/f of a kept band over the {len(gain_rows)} seeds measured: {least:+.4f} /V, "
              f"seed {least_seed}, band {least_band}")
        if not gain_failed:
            print(f"seed_gain_min_per_v = {least:.4f}")
            print(f"seed_gain_min_seed = {least_seed}")
            print(f"seed_gain_min_band = {least_band}")
    print(f"seed_gain_unmeasured = {len(gain_failed)}")
    print(f"seed_gain_cpu_s = {gain_cpu:.1f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    if gain_failed:
        print(f"seeds {', '.join(map(str, gain_failed))} have no gain of their kept band, so "
              "seed_gain_min_per_v is not given", file=sys.stderr)
    if stopped or unsettled:
        print(f"seeds {', '.join(map(str, stopped + unsettled))} did not oscillate or did not settle at 5 GHz, "
              "so their duty is not known", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, vco.BenchError, ValueError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
