#!/usr/bin/env python3
"""Closed-loop lock on transistors"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_behavioural  # noqa: E402
import spicerun  # noqa: E402
from model import measure, step  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
TREF = 1 / FREF
N = 16
NDIV = (N // 2) - 6
STEP_PS = 100.0
CYCLES = 40
LAST = 10
MAX_STEPS = (4e-12, 2.5e-12, 2e-12)
BAND_RUN = 2.5e-9
SETTLE = 3e-9
RELEASE = 7e-9
FIRST_FB_WAIT = 1e-9
SETTLE_BAND = 1e-4
FIRST_GUESS_GAIN = 1.0
PRESET_SPAN = 0.005
PRESET_TOLERANCE = 1e-4
PRESET_RUNS = 5
KAPPA_WINDOW = 0.13
BEHAVIOURAL_ALPHA = 0.8
BEHAVIOURAL_MAX_STEP = 4e-12
OPEN_LOOP_DROPS = ("pfd", "cpump", "calsw", "loopfilt")
FIRST_PERIOD_LIMIT = 0.01
LOCK_TAIL = 0.3e-9
CORRECTION_CYCLES = 5


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def step_text(seconds):
    return f"{seconds * 1e12:.6g}p"


class StepTooLarge(spicerun.SimulationError):
    pass


class Loop:
    """One corner's PLL deck and the runs made from it"""

    def __init__(self, run_dir, corner, max_step, behavioural=(), vco_params="", cells=None):
        self.run_dir = Path(run_dir).resolve()
        self.max_step = max_step
        self.behavioural = set(behavioural)
        self.vco_params = vco_params
        self.header, self.cells = spicerun.prepare(self.run_dir, corner, cells)
        self.vdd, self.temp = spicerun.corner_values(corner)
        self.vmid = self.vdd / 2
        self.runs = 0
        self.analysis_seconds = 0.0
        self.timepoints = 0
        self.nodesets = {}
        self.measured = {}

    def includes(self, open_loop=False):
        text = (ROOT / "spice/pll.spice").read_text()
        extra = ""
        if self.behavioural:
            text = swap_blocks(text, self.behavioural, self.vco_params)
            extra = f".include {ROOT}/benches/behavioural.spice\n"
        if open_loop:
            text = open_loop_level(text)
        top = self.run_dir / ("pll_open.spice" if open_loop else "pll_top.spice")
        top.write_text(text)
        return (
            f".include {self.header}\n"
            f".include {self.cells}\n"
            f".include {ROOT}/spice/vco.spice\n"
            f".include {ROOT}/spice/divider.spice\n"
            + extra
            + f".include {top}\n"
        )

    def pins(self, band, ref_source, release, vctrl_forced=None):
        """Sources of the PLL's control pins, each through a resistor"""
        levels = {
            "en": 1, "settle": 0, "cal": 0, "calb": 1, "icp2x": 0, "vihalf": 0,
        }
        for name, level in zip(("band4", "band3", "band2", "band1", "band0"), bits(band, 5)):
            levels[name] = level
        for name, level in zip(("ndiv2", "ndiv1", "ndiv0"), bits(NDIV, 3)):
            levels[name] = level
        lines = ["* supplies", "vsupply vdda 0 {vdd}", "vpins vpin 0 {vdd}", ""]
        lines.append("* control pins through 1k")
        for name, level in levels.items():
            node = "vpin" if level else "0"
            lines.append(f"r{name} {node} {name} 1k")
        if release is None:
            rstb = "vrstb rstbs 0 0"
        else:
            rstb = f"vrstb rstbs 0 pwl(0 0 {step_text(release)} 0 {step_text(release + 20e-12)} {{vdd}})"
        lines += [
            "",
            "* divider held in reset while the ring settles",
            rstb,
            "rrstb rstbs rstb 1k",
            "",
            "* reference with 20 ps edges through 300 Ohm",
            ref_source,
            "rref refs ref 300",
            "",
            "* the bump",
            "cbump clk_out 0 100f",
            "",
        ]
        if vctrl_forced is not None:
            lines += [
                "* control node held open-loop",
                f"vforce vctrl 0 {vctrl_forced:.6f}",
                f"vforce1 vc1 0 {vctrl_forced:.6f}",
                "",
            ]
        lines.append(
            "xpll ref en settle cal calb band4 band3 band2 band1 band0 ndiv2 ndiv1 ndiv0"
            " icp2x vihalf rstb clk_out fb lead lag vctrl vc1 vdda 0 pll"
        )
        return "\n".join(lines) + "\n"

    def initial(self, vctrl=None, closed=True):
        """Start the ring off balance, the PFD idle and the filter at the preset"""
        lines = [".ic v(xpll.outp)={vdd} v(xpll.outn)={vdd-0.3}"]
        if "vco" in self.behavioural:
            # the bench oscillator's phase integrator has no DC path
            lines = [".ic v(xpll.xvco.phase)=0"]
        if closed:
            lines.append(".ic v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}")
        if vctrl is not None:
            lines.append(f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}")
        return "\n".join(lines) + "\n"

    def simulate(self, name, body, control, kind, forced=()):
        """Run one deck of a kind (open or closed), starting its operating point
        from the first run of that kind"""
        deck = self.run_dir / f"{name}.sp"
        nodeset = self.nodesets.get(kind, "")
        deck.write_text(
            f"* {name}\n"
            + self.includes(kind == "open")
            + ".options method=trap klu\n"
            + body
            + nodeset
            + ".control\nset num_threads=1\n"
            + control
            + "rusage time totiter traniter tranpoints\n.endc\n.end\n"
        )
        try:
            log = spicerun.run(deck, self.run_dir)
        except spicerun.SimulationError as error:
            written = self.run_dir / f"{name}.log"
            if written.exists() and re.search(r"timestep too small", written.read_text(), re.I):
                raise StepTooLarge(f"{name} stopped on 'timestep too small'") from error
            raise
        self.runs += 1
        seconds = self._statistic(log, r"Total analysis time \(seconds\) = ([\d.eE+-]+)", float)
        points = self._statistic(log, r"Transient timepoints = (\d+)", int)
        self.analysis_seconds += seconds
        self.timepoints += points
        print(f"  {name}: {points} time points, {seconds:.1f} s"
              + (" (operating point from the first run)" if nodeset else ""), flush=True)
        if kind not in self.nodesets:
            self.nodesets[kind] = nodeset_lines(log, forced)
        return log

    @staticmethod
    def _statistic(log, pattern, kind):
        match = re.search(pattern, log)
        if not match:
            raise spicerun.SimulationError(f"no run statistics in the log (pattern {pattern})")
        return kind(match.group(1))

    def open_frequency(self, band, vctrl, name):
        """Ring frequency with the loop blocks left out, for the band search"""
        body = (self.pins(band, "vrefs refs 0 0", None, vctrl_forced=vctrl)
                + self.initial(closed=False))
        control = (
            f"tran 1p {BAND_RUN * 1e9:.4f}n 0 {step_text(self.max_step)}\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            f"wrdata {name}.txt v(xpll.outp) v(xpll.outn)\n"
        )
        self.simulate(name, body, control, "open", ("xpll.outp", "xpll.outn", "vctrl", "vc1"))
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        edges = measure.edge_times(data["time"], data["v(xpll.outp)"] - data["v(xpll.outn)"], 0.0, "rising")
        edges = edges[edges > BAND_RUN / 2]
        if len(edges) < 4:
            raise spicerun.SimulationError(f"{name}: the ring gave {len(edges)} usable edges")
        return measure.frequency(edges)

    def select_band(self):
        """Band at vmid closest to N fref"""
        found = {}

        def frequency(candidate):
            if candidate not in found:
                found[candidate] = self.open_frequency(candidate, self.vmid, f"band{candidate:02d}")
            return found[candidate]

        chosen, errors = closest_band(frequency, N * FREF)
        self.band_frequency = found
        return chosen, errors

    def closed_deck(self, band, vctrl, ref_source, release):
        return self.pins(band, ref_source, release) + self.initial(vctrl)

    def preset_run(self, band, vctrl, name, release):
        """Ring frequency over the preset window on the whole deck, pump idle"""
        # the first fb edge follows release by about 0.35 ns
        stop = RELEASE + (FIRST_FB_WAIT if release else 0.0)
        body = self.closed_deck(band, vctrl, "vrefs refs 0 0", RELEASE if release else None)
        control = (
            f"tran 1p {stop * 1e9:.4f}n 0 {step_text(self.max_step)}\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            f"wrdata {name}.txt v(xpll.outp) v(xpll.outn) v(fb) v(vctrl)\n"
        )
        self.simulate(name, body, control, "closed", CLOSED_FORCED)
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        ring = measure.edge_times(data["time"], data["v(xpll.outp)"] - data["v(xpll.outn)"], 0.0, "rising")
        window = ring[(ring >= SETTLE) & (ring <= RELEASE)]
        if len(window) < 8:
            raise spicerun.SimulationError(f"{name}: {len(window)} ring edges in the preset window")
        half = (SETTLE + RELEASE) / 2
        early = measure.frequency(window[window <= half])
        late = measure.frequency(window[window >= half])
        result = {"frequency": measure.frequency(window), "drift": late / early - 1}

        # time the ring's start from its kick, in groups of four periods
        before = ring[ring <= RELEASE]
        groups = before[: (len(before) - 1) // 4 * 4 + 1 : 4]
        group_frequency = 4 / np.diff(groups)
        result["settle"] = measure.settle_time(groups[:-1], group_frequency, result["frequency"],
                                               SETTLE_BAND * result["frequency"])
        if release:
            fb = measure.edge_times(data["time"], data["v(fb)"], self.vdd / 2, "rising")
            fb = fb[fb > RELEASE]
            if len(fb) == 0:
                raise spicerun.SimulationError(
                    f"{name}: the divider gave no fb edge within {FIRST_FB_WAIT * 1e9:g} ns of release")
            result["first_fb"] = fb[0]
        return result

    def preset(self, band):
        """Secant search of vctrl for N fref on the whole deck with the pump idle"""
        target = N * FREF
        open_frequency = self.band_frequency[band]
        guess = self.vmid + (target - open_frequency) / (FIRST_GUESS_GAIN * open_frequency)
        guess = min(max(guess, self.vmid - KAPPA_WINDOW), self.vmid + KAPPA_WINDOW)
        points = []
        for run in range(PRESET_RUNS):
            vctrl = next_vctrl(points, target, guess)
            if not self.vmid - KAPPA_WINDOW <= vctrl <= self.vmid + KAPPA_WINDOW:
                raise spicerun.SimulationError(
                    f"preset step {run} asks for vctrl {vctrl:.4f} V, outside vmid +-{KAPPA_WINDOW} V")
            result = self.preset_run(band, vctrl, f"preset{run}", release=run >= 2)
            error = result["frequency"] / target - 1
            print(f"  preset {run}: vctrl {vctrl:.6f} V, {result['frequency'] / 1e9:.6f} GHz, "
                  f"{error * 100:+.4f} %, ring drift over the window {result['drift'] * 1e6:+.1f} ppm, "
                  f"within 0.01 % from {result['settle'] * 1e9:.2f} ns",
                  flush=True)
            points.append((vctrl, result["frequency"]))
            if run == 1:
                (v1, f1), (v2, f2) = points
                kvco = (f2 - f1) / (v2 - v1)
                if not kvco > 0:
                    raise spicerun.SimulationError(f"oscillator gain {kvco:.4g} Hz/V is not positive")
            if run >= 2 and abs(error) <= PRESET_TOLERANCE:
                return vctrl, result, kvco, points
        raise spicerun.SimulationError(f"preset did not reach {PRESET_TOLERANCE * 100:.3f} % in {PRESET_RUNS} runs")

    def pump_currents(self, vout):
        """Up and down pump currents into the control voltage, from the real bias"""
        body = (
            "vsupply vdda 0 {vdd}\n"
            "ven en 0 {vdd}\nvsettle settle 0 0\n"
            "xbias en settle icp iped irep vmid vdda 0 bias\n"
            "nped iped iped 0 0 nmos_lvt l=40n nfin=32\n"
            "nrep irep irep 0 0 nmos_lvt l=40n nfin=2\n"
            f"vout out 0 {vout:.6f}\n"
            "vup up 0 {vdd*upon}\nvupb upb 0 {vdd*(1-upon)}\n"
            "vdn dn 0 {vdd*dnon}\nvdnb dnb 0 {vdd*(1-dnon)}\n"
            "vicp2x icp2x 0 0\n"
            "xcp up upb dn dnb icp icp2x out vdda 0 cpump\n"
            ".param upon=1 dnon=0\n"
        )
        control = (
            "op\nlet iup = i(vout)\necho \"pump_up = $&iup\"\n"
            "alterparam upon=0\nalterparam dnon=1\nreset\n"
            "op\nlet idn = -i(vout)\necho \"pump_down = $&idn\"\n"
        )
        deck = self.run_dir / "pump.sp"
        deck.write_text(
            f"* pump\n.include {self.header}\n.include {self.cells}\n"
            + body + ".control\nset num_threads=1\n" + control + ".endc\n.end\n"
        )
        figures = spicerun.figures(spicerun.run(deck, self.run_dir))
        self.runs += 1
        if "pump_up" not in figures or "pump_down" not in figures:
            raise spicerun.SimulationError("pump: currents not measured")
        return figures["pump_up"], figures["pump_down"]

    def lock(self, band, vctrl, first_fb):
        """Closed loop from the preset with the reference early by the step"""
        ref_start = first_fb - STEP_PS * 1e-12
        stop = ref_start + (CYCLES - 1) * TREF + LOCK_TAIL
        ref = (
            f"vrefs refs 0 pulse(0 {{vdd}} {ref_start - 10e-12:.6g} 20p 20p "
            f"{TREF / 2 - 20e-12:.6g} {TREF:.6g})"
        )
        body = self.closed_deck(band, vctrl, ref, RELEASE)
        window = (stop - LAST * TREF, stop)
        control = (
            f"tran 1p {stop * 1e9:.4f}n 0 {step_text(self.max_step)}\n"
            f"meas tran supply_average avg i(vsupply) from={window[0]:.6g} to={window[1]:.6g}\n"
            "echo \"supply_current = $&supply_average\"\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            "wrdata lock.txt v(ref) v(fb) v(vctrl) v(vc1) v(clk_out) v(xpll.up) v(xpll.dn)\n"
        )
        log = self.simulate("lock", body, control, "closed", CLOSED_FORCED)
        current = spicerun.figures(log).get("supply_current")
        if current is None:
            raise spicerun.SimulationError("lock: the supply current was not measured")
        return measure.read_wrdata(self.run_dir / "lock.txt"), -current * self.vdd


def next_vctrl(points, target, guess):
    """Control voltage of the next preset run from the (vctrl, frequency) points so far

    The first run takes the guess. The second steps from it by the plan's gain
    of 1.0 /V of frequency, at least 5 mV so that the pair gives Kvco, and every
    later run takes the secant through the last two points.
    """
    if not points:
        return guess
    if len(points) == 1:
        (v0, f0), = points
        step_size = (target - f0) / (FIRST_GUESS_GAIN * f0)
        direction = 1.0 if f0 < target else -1.0
        return v0 + direction * max(abs(step_size), PRESET_SPAN)
    (v1, f1), (v2, f2) = points[-2], points[-1]
    if f2 == f1:
        raise ValueError("two preset runs gave the same frequency, so the secant has no slope")
    return v2 + (target - f2) * (v2 - v1) / (f2 - f1)


def closest_band(frequency, target, first=16):
    """Band whose frequency at vmid lies closest to target, and the errors of the two around it

    It guesses from one band, then walks to the pair of bands on each side of
    target. The controller's binary search and neighbour race end on the same
    band, because the band frequencies rise monotonically.
    """
    # guess from the ring current, (8 + band) units, and f rising as its 0.8 power
    first_frequency = frequency(first)
    band = round((8 + first) * (target / first_frequency) ** (1 / BEHAVIOURAL_ALPHA) - 8)
    band = min(max(band, 0), 31)

    # guess again with the power law that the two bands measured
    # At ff the ring follows about the 1.2 power, so the first guess lands
    # three bands low and the walk alone would take two more runs.
    if band != first:
        power = np.log(frequency(band) / first_frequency) / np.log((8 + band) / (8 + first))
        if power > 0:
            band = round((8 + first) * (target / first_frequency) ** (1 / power) - 8)
            band = min(max(band, 0), 31)

    # walk to the pair of bands around target
    for _ in range(32):
        if frequency(band) > target:
            if band == 0:
                break
            band -= 1
        elif band == 31 or frequency(band + 1) > target:
            break
        else:
            band += 1
    else:
        raise ValueError("band search did not close in 32 steps")
    candidates = [band] if band == 31 or frequency(band) > target else [band, band + 1]
    errors = {candidate: frequency(candidate) / target - 1 for candidate in candidates}
    chosen = min(errors, key=lambda candidate: abs(errors[candidate]))
    return chosen, errors


CLOSED_FORCED = ("xpll.outp", "xpll.outn", "xpll.up", "xpll.dn", "xpll.upb", "xpll.dnb", "vctrl", "vc1")


def nodeset_lines(log, forced=()):
    """A .nodeset of every plain node of the first run's initial solution

    It only starts the operating point of the next run of the same deck, which
    otherwise spends about 2000 iterations in gmin and source stepping.
    """
    if "Initial Transient Solution" not in log:
        return ""
    block = log.split("Initial Transient Solution", 1)[1].split("Reference value", 1)[0]
    values = []
    for line in block.splitlines():
        fields = line.split()
        if len(fields) != 2 or "#" in fields[0] or fields[0] in forced:
            continue
        try:
            values.append(f"v({fields[0]})={float(fields[1]):.6g}")
        except ValueError:
            continue
    lines = [".nodeset " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]
    return "\n".join(lines) + "\n" if lines else ""


def loop_filter(netlist, res_scale, cap_scale):
    """R, C1 and C2 of the loopfilt cell as the corner sets them"""
    text = None
    for path in [netlist] + [line.split('"')[1] for line in Path(netlist).read_text().splitlines()
                             if line.lower().startswith(".include") and '"' in line]:
        content = Path(path).read_text()
        match = re.search(r"^\.subckt\s+loopfilt\b.*?^\.ends", content, re.M | re.S | re.I)
        if match:
            text = match.group(0)
            break
    if text is None:
        raise spicerun.SimulationError(f"{netlist}: no loopfilt subcircuit")
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "rc" or fields[0].lower().startswith("cwire"):
            continue
        name = fields[0].upper()
        match = re.fullmatch(r"'?([\d.]+)([a-zA-Z]*)\*(res_scale|cap_scale)'?", fields[3])
        if not match:
            raise spicerun.SimulationError(f"loopfilt: cannot read {line.strip()!r}")
        value = float(match.group(1)) * spice_scale(match.group(2))
        values[name] = value * (res_scale if match.group(3) == "res_scale" else cap_scale)
    for name in ("R1", "C1", "C2"):
        if name not in values:
            raise spicerun.SimulationError(f"loopfilt: no {name}")
    return values["R1"], values["C1"], values["C2"]


def spice_scale(suffix):
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if suffix.lower() not in scales:
        raise ValueError(f"unknown SPICE scale {suffix!r}")
    return scales[suffix.lower()]


def frequency_errors(time, vctrl, fb_edges, vpreset, kvco, ratio, fref):
    """Oscillator frequency error at the preset voltage over each feedback period

    Each period holds N ring cycles, so N / T = N fref (1 + error) + Kvco
    (mean vctrl over the period - vpreset). The mean takes in the pump's kicks.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    edges = np.asarray(fb_edges, dtype=float)
    if time.shape != vctrl.shape or time.size < 2:
        raise ValueError("time and vctrl must be records of equal length")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("need two or more increasing feedback edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("feedback edges lie outside the record")
    if not kvco > 0 or not ratio > 0 or not fref > 0:
        raise ValueError("kvco, ratio and fref must be positive")

    # integrate vctrl once, then difference it at the edges
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (vctrl[1:] + vctrl[:-1]) / 2)))
    at_edges = np.interp(edges, time, area)
    periods = np.diff(edges)
    means = np.diff(at_edges) / periods
    return (ratio / periods - kvco * (means - vpreset)) / (ratio * fref) - 1


def pulse_overlap(time, up, dn, level, after):
    """Median time that up and dn are both above level, per pulse pair after a time"""
    both = (np.asarray(up) > level) & (np.asarray(dn) > level)
    time = np.asarray(time)
    starts = np.flatnonzero(~both[:-1] & both[1:]) + 1
    ends = np.flatnonzero(both[:-1] & ~both[1:]) + 1
    widths = []
    for start in starts:
        later = ends[ends > start]
        if later.size and time[start] > after:
            widths.append(time[later[0]] - time[start])
    if not widths:
        raise ValueError("no overlap of up and dn found")
    return float(np.median(widths))


def settling_run(run_dir, corner, icp, vpreset, vmid, kvco):
    """The 2 us settling run on bench blocks fitted to this corner's lock point

    It keeps its own 4 ps maximum step at every corner. Its blocks have 5 to
    10 ps edges and no transistor, so the step of the transistor runs does not
    apply to it, and 2 ps would double its cost at ff.
    """
    offset = vpreset - vmid
    kappa = kvco / (BEHAVIOURAL_ALPHA * N * FREF - kvco * offset)
    f0 = N * FREF / (1 + kappa * offset) ** BEHAVIOURAL_ALPHA
    command = [
        sys.executable, str(ROOT / "benches/loop_behavioural.py"),
        "--run-dir", str(Path(run_dir) / "settle"),
        "--icp-ua", f"{icp * 1e6:.4f}", "--f0-ghz", f"{f0 / 1e9:.6f}",
        "--alpha", f"{BEHAVIOURAL_ALPHA}", "--kappa", f"{kappa:.6f}",
        "--step-ps", f"{STEP_PS}", "--max-step-ps", f"{BEHAVIOURAL_MAX_STEP * 1e12:g}",
    ]
    if corner:
        command += ["--corner", corner]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(run_dir) / "settle.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spicerun.SimulationError(f"settling run failed; see {Path(run_dir) / 'settle.log'}")
    return spicerun.figures(result.stdout)


def open_loop_level(text):
    """The PLL level without its loop, so the ring keeps exactly its loads"""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].removesuffix("_b") in OPEN_LOOP_DROPS:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def swap_blocks(text, blocks, vco_params=""):
    """The PLL level with the named blocks behavioural, for the swap study"""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in blocks:
            fields[-1] += "_b"
            if fields[-1] == "vco_b" and vco_params:
                fields.append(vco_params)
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def count_devices(paths, top="pll"):
    """Transistors under the top subcircuit, through the hierarchy, each copy of a device with m counted"""
    subckts = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt":
                name = fields[1]
                subckts[name] = []
            elif word.startswith(".ends"):
                name = None
            elif name and word[0] in "nx":
                subckts[name].append(fields)

    def count(name):
        total = 0
        for fields in subckts[name]:
            if fields[0][0].lower() == "n":
                copies = [field.split("=", 1)[1].strip("'{}") for field in fields[6:] if field.lower().startswith("m=")]
                total += int(copies[0]) if copies else 1
            else:
                child = [field for field in fields[1:] if "=" not in field][-1]
                total += count(child)
        return total
    return count(top)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--cells", default=None, help="folder of built leaf netlists, by hand only")
    parser.add_argument("--behavioural", default="", help="blocks to swap for bench models: pfd,cpump,vco,divider")
    parser.add_argument("--vco-params", default="", help="parameters of the bench oscillator, e.g. 'f0=3.9g alpha=0.8'")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR") and not args.corner:
        run_dir, corner = os.environ["SIGNOFF_DIR"], None
    else:
        corner = args.corner or "tt"
        run_dir = args.run_dir or str(ROOT / "build" / "loop" / corner)
    wall = time.time()

    # run every step of the bench at one maximum step, a smaller one if a run stops
    for attempt, max_step in enumerate(MAX_STEPS):
        try:
            run_bench(args, run_dir, corner, max_step, wall)
            return
        except StepTooLarge as error:
            if attempt + 1 == len(MAX_STEPS):
                raise
            print(f"{error} at a maximum step of {max_step * 1e12:g} ps; every run starts again at "
                  f"{MAX_STEPS[attempt + 1] * 1e12:g} ps", flush=True)


def run_bench(args, run_dir, corner, max_step, wall):
    swapped = [name for name in args.behavioural.split(",") if name]
    loop = Loop(run_dir, corner, max_step, swapped, args.vco_params, args.cells)
    if swapped:
        print(f"behavioural blocks in the loop: {', '.join(swapped)} (a bench study, not the IP)")
    print(f"loop bench in {run_dir}, vdd {loop.vdd} V, {loop.temp} C, "
          f"maximum step {max_step * 1e12:g} ps in every run", flush=True)

    # pick the band as the search would
    print("band search at vmid, loop blocks left out:", flush=True)
    band, errors = loop.select_band()
    for candidate, error in sorted(errors.items()):
        print(f"band {candidate:2d} at vmid: {loop.band_frequency[candidate] / 1e9:.4f} GHz, "
              f"{error * 100:+.2f} % from N fref")
    print(f"band_selected = {band}", flush=True)

    # preset the control node on the whole deck
    print(f"preset on the whole deck, divider in reset, pump idle, window {SETTLE * 1e9:g} "
          f"to {RELEASE * 1e9:g} ns:", flush=True)
    vctrl, preset, kvco, points = loop.preset(band)
    preset_error = preset["frequency"] / (N * FREF) - 1
    print(f"vctrl_preset_v = {vctrl:.6f}")
    print(f"preset_error_pct = {preset_error * 100:.4f}")
    print(f"preset_runs = {len(points)}")
    print(f"ring_drift_ppm = {preset['drift'] * 1e6:.2f}")
    print(f"ring_settle_ns = {preset['settle'] * 1e9:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}", flush=True)

    # measure the pump at the lock point
    pump_up, pump_down = loop.pump_currents(vctrl)
    print(f"icp_up_ua = {pump_up * 1e6:.3f}")
    print(f"icp_down_ua = {pump_down * 1e6:.3f}", flush=True)

    # close the loop with the reference early by the step
    first_fb = preset["first_fb"]
    print(f"divider released at {RELEASE * 1e9:g} ns, first fb edge at {first_fb * 1e9:.4f} ns; "
          f"reference placed {STEP_PS:.0f} ps ahead of it", flush=True)
    data, power = loop.lock(band, vctrl, first_fb)
    ref_edges = measure.edge_times(data["time"], data["v(ref)"], loop.vdd / 2, "rising")
    fb_edges = measure.edge_times(data["time"], data["v(fb)"], loop.vdd / 2, "rising")
    ref_edges = ref_edges[:CYCLES]
    if len(ref_edges) < CYCLES:
        raise spicerun.SimulationError(f"lock: {len(ref_edges)} reference edges, not {CYCLES}")
    errors_s = measure.phase_errors(ref_edges, fb_edges)
    fb_used = fb_edges[(fb_edges > ref_edges[0] - TREF / 2) & (fb_edges < ref_edges[-1] + TREF / 2)]
    if len(fb_used) != CYCLES:
        raise spicerun.SimulationError(f"lock: {len(fb_used)} fb edges pair with {CYCLES} reference edges")

    # measure the closed-loop frequency error from the feedback periods
    period_errors = frequency_errors(data["time"], data["v(vctrl)"], fb_used, vctrl, kvco, N, FREF)
    if abs(period_errors[0]) > FIRST_PERIOD_LIMIT:
        raise spicerun.SimulationError(
            f"the first feedback period is {period_errors[0] * 100:+.3f} % off, not a whole period")
    frequency_error = float(np.mean(period_errors))
    print("first feedback periods, frequency error at the preset voltage:")
    for cycle in range(4):
        print(f"  period {cycle}: {np.diff(fb_used)[cycle] * 1e12:.2f} ps, {period_errors[cycle] * 100:+.4f} %")
    print(f"closed_loop_error_pct = {frequency_error * 100:.4f}")
    integral_move = float(np.interp(fb_used[CORRECTION_CYCLES], data["time"], data["v(vc1)"])) - vctrl
    print(f"vc1 moved {integral_move * 1e3:+.4f} mV over the first {CORRECTION_CYCLES} cycles")
    print(f"closed_loop_spread_pct = {np.std(period_errors) * 100:.4f}", flush=True)

    # run the model from the measured start
    res_scale, cap_scale = loop_behavioural.corner_scales(loop.header)
    resistor, c1, c2 = loop_filter(loop.cells, res_scale, cap_scale)
    reset_delay = pulse_overlap(data["time"], data["v(xpll.up)"], data["v(xpll.dn)"], loop.vdd / 2,
                                ref_edges[-LAST])
    parameters = step.Loop(
        icp_up=pump_up, icp_down=pump_down, resistor=resistor, c1=c1, c2=c2, kvco=kvco,
        ratio=N, fref=FREF, frequency_error=frequency_error, reset_delay=reset_delay,
    )
    print(f"model: Icp {pump_up * 1e6:.2f}/{pump_down * 1e6:.2f} uA, R {resistor / 1e3:.4g} kOhm, "
          f"C1 {c1 * 1e12:.4g} pF, C2 {c2 * 1e12:.4g} pF, Kvco {kvco / 1e9:.4f} GHz/V, N {N}, "
          f"frequency error {frequency_error * 100:+.4f} %, up and dn overlap {reset_delay * 1e12:.1f} ps")
    predicted = step.step_response(parameters, errors_s[0], CYCLES)
    for cycle, (error, model_error) in enumerate(zip(errors_s, predicted)):
        print(f"cycle {cycle:2d} phase error {error * 1e12:+8.2f} ps, model {model_error * 1e12:+8.2f} ps")
    step_error = step.agreement_pct(errors_s, predicted, STEP_PS * 1e-12)
    np.savetxt(Path(run_dir) / "step.txt", np.column_stack((ref_edges, errors_s, predicted)),
               header="reference_edge_s transistor_error_s model_error_s")

    # judge the last cycles
    last = errors_s[-LAST:]
    lock_error = float(np.max(np.abs(last)))
    print("lock run (transistors, schematic):")
    print(f"step_start_ps = {errors_s[0] * 1e12:.3f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"final_error_ps = {last[-1] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"step_error_pct = {step_error:.3f}", flush=True)

    # settle on bench blocks fitted to this corner
    settle = settling_run(run_dir, corner, (pump_up + pump_down) / 2, vctrl, loop.vmid, kvco)
    for name in ("lock_error_ps", "settle_error_ps", "cpu_s"):
        if name not in settle:
            raise spicerun.SimulationError(f"settling run printed no {name}")
    print("settling run (behavioural oscillator, pump, PFD and divider fitted to this corner):")
    print(f"settle_lock_error_ps = {settle['lock_error_ps']:.3f}")
    print(f"settle_error_ps = {settle['settle_error_ps']:.3f}")

    # report the cost
    devices = count_devices(
        [line.split('"')[1] for line in Path(loop.cells).read_text().splitlines() if line.startswith(".include")]
        + [ROOT / "spice/vco.spice", ROOT / "spice/divider.spice", ROOT / "spice/pll.spice"]
    )
    print(f"cost: {devices} transistors, {loop.runs} transistor runs, {loop.timepoints} time points, "
          f"{loop.analysis_seconds:.0f} s of ngspice analysis, {time.time() - wall:.0f} s of wall time")
    print(f"devices = {devices}")
    print(f"timepoints = {loop.timepoints}")
    print(f"max_step_ps = {max_step * 1e12:g}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    # fail on a correction of the wrong sign or an error that does not shrink
    if not np.sign(integral_move) == np.sign(errors_s[0]):
        raise spicerun.SimulationError("the integral path moved against the step")
    if not abs(last[-1]) < abs(errors_s[0]):
        raise spicerun.SimulationError("the phase error did not shrink from the step")

if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
