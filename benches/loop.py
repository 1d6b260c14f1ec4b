#!/usr/bin/env python3
"""Closed-loop lock on transistors"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicerun  # noqa: E402
from model import measure  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
TREF = 1 / FREF
N = 16
NDIV = (N // 2) - 6
KAPPA_WINDOW = 0.13
PRESET_TOLERANCE = 3e-4
STEP_PS = 100.0
CYCLES = 40
LAST = 10
MAX_STEP = "2p"
OPEN_LOOP_DROPS = ("pfd", "cpump", "calsw", "loopfilt")
RELEASE = 0.6e-9
BEHAVIOURAL_ALPHA = 0.8
BEHAVIOURAL_KAPPA = 1.2


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


class Loop:
    """One corner's PLL deck and the runs made from it"""

    def __init__(self, run_dir, corner, behavioural=(), vco_params="", cells=None):
        self.run_dir = Path(run_dir)
        self.behavioural = set(behavioural)
        self.vco_params = vco_params
        self.header, self.cells = spicerun.prepare(self.run_dir, corner, cells)
        self.vdd, self.temp = spicerun.corner_values(corner)
        self.vmid = self.vdd / 2
        self.runs = 0
        self.cpu_seconds = 0.0
        self.timepoints = 0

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

    def pins(self, band, ref_source, vctrl_forced=None):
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
        lines += [
            "",
            "* divider held in reset, then released",
            f"vrstb rstbs 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 20e-12:.4g} {{vdd}})",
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
        """Start the ring off balance and the PFD idle"""
        lines = [".ic v(xpll.outp)={vdd} v(xpll.outn)={vdd-0.3}"]
        if "vco" in self.behavioural:
            # the bench oscillator's phase integrator has no DC path
            lines = [".ic v(xpll.xvco.phase)=0"]
        if closed:
            lines.append(".ic v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}")
        if vctrl is not None:
            lines.append(f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}")
        return "\n".join(lines) + "\n"

    def simulate(self, name, body, control, open_loop=False):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(
            f"* {name}\n"
            + self.includes(open_loop)
            + ".options method=trap\n"
            + body
            + ".control\nset num_threads=1\n"
            + control
            + "rusage time totiter traniter tranpoints\n.endc\n.end\n"
        )
        log = spicerun.run(deck, self.run_dir)
        self.runs += 1
        self.cpu_seconds += self._cpu(log)
        self.timepoints += self._points(log)
        return log

    @staticmethod
    def _cpu(log):
        match = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
        return float(match.group(1)) if match else 0.0

    @staticmethod
    def _points(log):
        match = re.search(r"Transient timepoints = (\d+)", log)
        return int(match.group(1)) if match else 0

    def frequency(self, band, vctrl, stop_ns=4.0, name="freq"):
        """Open-loop ring frequency at a held control voltage, same loads as in lock"""
        body = self.pins(band, "vrefs refs 0 0", vctrl_forced=vctrl) + self.initial(closed=False)
        control = (
            f"tran 1p {stop_ns}n 0 {MAX_STEP}\n"
            "let diff = v(xpll.outp) - v(xpll.outn)\n"
            f"wrdata {name}.txt diff\n"
        )
        self.simulate(name, body, "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n" + control, open_loop=True)
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        edges = measure.edge_times(data["time"], data["diff"], 0.0, "rising")
        edges = edges[3:]
        if len(edges) < 4:
            raise spicerun.SimulationError(f"{name}: the ring gave {len(edges)} usable edges")
        return measure.frequency(edges)

    def pump_currents(self, vout):
        """Up and down pump currents into the control voltage, from the real bias"""
        body = (
            "vsupply vdda 0 {vdd}\n"
            "ven en 0 {vdd}\nvsettle settle 0 0\n"
            "xbias en settle icp iped irep vmid vdda 0 bias\n"
            "nped iped iped 0 0 nmos_lvt l=40n nfin=4\n"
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
        figures = spicerun.figures(self.simulate_plain("pump", body, control))
        if "pump_up" not in figures or "pump_down" not in figures:
            raise spicerun.SimulationError("pump: currents not measured")
        return figures["pump_up"], figures["pump_down"]

    def simulate_plain(self, name, body, control):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(
            f"* {name}\n.include {self.header}\n.include {self.cells}\n"
            + body + ".control\nset num_threads=1\n" + control + ".endc\n.end\n"
        )
        return spicerun.run(deck, self.run_dir)

    def select_band(self):
        """Band at vmid closest to N fref, binary search then neighbours"""
        target = N * FREF
        band = 0
        for bit in reversed(range(5)):
            trial = band | (1 << bit)
            if self.frequency(trial, self.vmid, 2.5, f"band{trial:02d}") <= target:
                band = trial
        errors = {}
        self.band_frequency = {}
        for candidate in (band - 1, band, band + 1):
            if 0 <= candidate <= 31:
                freq = self.frequency(candidate, self.vmid, 2.5, f"near{candidate:02d}")
                self.band_frequency[candidate] = freq
                errors[candidate] = (freq - target) / target
        chosen = min(errors, key=lambda candidate: abs(errors[candidate]))
        return chosen, errors

    def preset(self, band):
        """Secant search of vctrl for N fref within the tolerance"""
        target = N * FREF
        low, high = self.vmid - KAPPA_WINDOW, self.vmid + KAPPA_WINDOW
        f_low = self.frequency(band, low, name="preset_low")
        f_high = self.frequency(band, high, name="preset_high")
        kvco = (f_high - f_low) / (high - low)
        if not f_low <= target <= f_high:
            raise spicerun.SimulationError(
                f"band {band} spans {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, not {target / 1e9:.3f} GHz"
            )
        points = [(low, f_low), (high, f_high)]
        for step in range(8):
            (v1, f1), (v2, f2) = points[-2], points[-1]
            guess = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
            guess = min(max(guess, low), high)
            freq = self.frequency(band, guess, name=f"preset{step}")
            points.append((guess, freq))
            if abs(freq - target) / target < PRESET_TOLERANCE:
                return guess, freq, kvco
        raise spicerun.SimulationError("preset search did not reach the tolerance in 8 runs")

    def first_feedback_edge(self, band, vctrl):
        """Time of the first fb edge with no reference, from the same start"""
        body = self.pins(band, "vrefs refs 0 0") + self.initial(vctrl)
        stop = RELEASE + (N + 8) / (N * FREF) + 2e-9
        control = (
            f"tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP}\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            "wrdata first_fb.txt v(fb)\n"
        )
        self.simulate("first_fb", body, control)
        data = measure.read_wrdata(self.run_dir / "first_fb.txt")
        edges = measure.edge_times(data["time"], data["v(fb)"], self.vdd / 2, "rising")
        if len(edges) == 0:
            raise spicerun.SimulationError("the divider gave no fb edge after release")
        return edges[0]

    def lock(self, band, vctrl, first_fb):
        """Closed loop from the preset with the reference early by the step"""
        ref_start = first_fb - STEP_PS * 1e-12
        stop = ref_start + CYCLES * TREF + 0.5e-9
        ref = (
            f"vrefs refs 0 pulse(0 {{vdd}} {ref_start - 10e-12:.6g} 20p 20p "
            f"{TREF / 2 - 20e-12:.6g} {TREF:.6g})"
        )
        body = self.pins(band, ref) + self.initial(vctrl)
        window = (stop - LAST * TREF - 0.5e-9, stop - 0.5e-9)
        control = (
            f"tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP}\n"
            f"meas tran supply_average avg i(vsupply) from={window[0]:.6g} to={window[1]:.6g}\n"
            "echo \"supply_current = $&supply_average\"\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            "wrdata lock.txt v(ref) v(fb) v(vctrl) v(vc1) v(clk_out)\n"
        )
        log = self.simulate("lock", body, control)
        current = spicerun.figures(log).get("supply_current")
        if current is None:
            raise spicerun.SimulationError("lock: the supply current was not measured")
        data = measure.read_wrdata(self.run_dir / "lock.txt")
        ref_edges = measure.edge_times(data["time"], data["v(ref)"], self.vdd / 2, "rising")
        fb_edges = measure.edge_times(data["time"], data["v(fb)"], self.vdd / 2, "rising")
        ref_edges = ref_edges[:CYCLES]
        if len(ref_edges) < CYCLES:
            raise spicerun.SimulationError(f"lock: {len(ref_edges)} reference edges, not {CYCLES}")
        errors = measure.phase_errors(ref_edges, fb_edges)
        return errors, -current * self.vdd, data


def settling_run(run_dir, corner, icp, f0, kvco):
    """The 2 us settling run on bench blocks fitted to this corner's figures"""
    kvco_scale = kvco / (f0 * BEHAVIOURAL_ALPHA * BEHAVIOURAL_KAPPA)
    command = [
        sys.executable, str(ROOT / "benches/loop_behavioural.py"),
        "--corner", corner, "--run-dir", str(Path(run_dir) / "settle"),
        "--icp-ua", f"{icp * 1e6:.4f}", "--f0-ghz", f"{f0 / 1e9:.6f}",
        "--alpha", f"{BEHAVIOURAL_ALPHA}", "--kappa", f"{BEHAVIOURAL_KAPPA}",
        "--kvco-scale", f"{kvco_scale:.5f}", "--step-ps", f"{STEP_PS}",
    ]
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
    """Transistors under the top subcircuit, through the hierarchy"""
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
                total += 1
            else:
                child = [field for field in fields[1:] if "=" not in field][-1]
                total += count(child)
        return total
    return count(top)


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
    swapped = [name for name in args.behavioural.split(",") if name]
    loop = Loop(run_dir, corner, swapped, args.vco_params, args.cells)
    if swapped:
        print(f"behavioural blocks in the loop: {', '.join(swapped)} (a bench study, not the IP)")
    print(f"loop bench in {run_dir}, vdd {loop.vdd} V, {loop.temp} C", flush=True)

    # pick the band as the search would
    band, errors = loop.select_band()
    for candidate, error in sorted(errors.items()):
        print(f"band {candidate:2d} at vmid: {loop.band_frequency[candidate] / 1e9:.4f} GHz, "
              f"{error * 100:+.2f} % from N fref")
    print(f"band_selected = {band}", flush=True)

    # preset the control node
    vctrl, freq, kvco = loop.preset(band)
    preset_error = (freq - N * FREF) / (N * FREF)
    print(f"vctrl_preset_v = {vctrl:.6f}")
    print(f"preset_error_pct = {preset_error * 100:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}", flush=True)

    # the pump at the lock point
    pump_up, pump_down = loop.pump_currents(vctrl)
    print(f"icp_up_ua = {pump_up * 1e6:.3f}")
    print(f"icp_down_ua = {pump_down * 1e6:.3f}", flush=True)

    # the closed loop
    first_fb = loop.first_feedback_edge(band, vctrl)
    print(f"first fb edge at {first_fb * 1e9:.4f} ns; reference leads it by {STEP_PS:.0f} ps", flush=True)
    errors_s, power, _ = loop.lock(band, vctrl, first_fb)
    for cycle, error in enumerate(errors_s):
        print(f"cycle {cycle:2d} phase error {error * 1e12:+8.2f} ps")
    last = errors_s[-LAST:]
    lock_error = measure.worst([abs(value) for value in last], "max")[0]
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"final_error_ps = {last[-1] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")

    # settling on bench blocks fitted to this corner
    settle = settling_run(run_dir, corner or os.environ["SIGNOFF_CORNER"], (pump_up + pump_down) / 2,
                          loop.band_frequency[band], kvco)
    for name in ("lock_error_ps", "settle_error_ps"):
        if name not in settle:
            raise spicerun.SimulationError(f"settling run printed no {name}")
    print("settling run (behavioural oscillator, pump, PFD and divider fitted to this corner):")
    print(f"settle_lock_error_ps = {settle['lock_error_ps']:.3f}")
    print(f"settle_error_ps = {settle['settle_error_ps']:.3f}")

    # cost of the run
    devices = count_devices(
        [line.split('"')[1] for line in Path(loop.cells).read_text().splitlines() if line.startswith(".include")]
        + [ROOT / "spice/vco.spice", ROOT / "spice/divider.spice", ROOT / "spice/pll.spice"]
    )
    print(f"cost: {devices} transistors, {loop.runs} runs, {loop.timepoints} time points, "
          f"{loop.cpu_seconds:.0f} s of ngspice analysis, {time.time() - wall:.0f} s in all")
    print(f"devices = {devices}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
