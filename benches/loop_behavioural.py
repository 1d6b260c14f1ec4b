#!/usr/bin/env python3
"""Behavioural loop bench"""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicerun  # noqa: E402
from model import measure  # noqa: E402

ROOT = spicerun.ROOT
BLOCKS = ROOT / "benches" / "behavioural.spice"
FREF = 250e6
TREF = 1 / FREF
N = 16
NDIV = N // 2 - 6
RESISTOR = 3.45e3
C1 = 70e-12
C2 = 2.33e-12
WINDOW = 0.13
LAST = 10
SETTLE_WINDOW = 100e-9
RC_SCALES = (0.64, 1.0, 1.44)
START_PHASE = 0.75


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def corner_scales(header):
    """res_scale and cap_scale as the corner header sets them"""
    text = Path(header).read_text()
    scales = []
    for name in ("res_scale", "cap_scale"):
        match = re.search(rf"\b{name}\s*=\s*'?([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text)
        if not match:
            raise spicerun.SimulationError(f"{header} sets no {name}")
        scales.append(float(match.group(1)))
    return tuple(scales)


class LinearLoop:
    """Continuous-time model of the charge-pump loop with C2"""

    def __init__(self, icp, kvco, resistor, c1, c2, ratio=N):
        total = c1 + c2
        self.gain = icp * kvco / (ratio * total)
        self.zero = resistor * c1
        self.pole = resistor * c1 * c2 / total
        self.denominator = np.array([self.pole, 1.0, self.gain * self.zero, self.gain])

    def closed_loop(self, frequency):
        s = 2j * np.pi * frequency
        return self.gain * (1 + s * self.zero) / np.polyval(self.denominator, s)

    def bandwidth_and_peaking(self):
        frequency = np.logspace(4, 9, 50001)
        magnitude = 20 * np.log10(np.abs(self.closed_loop(frequency)))
        above = np.flatnonzero(magnitude > -3)
        if above.size == 0 or above[-1] + 1 >= frequency.size:
            raise ValueError("closed-loop response has no -3 dB point in the sweep")
        last = above[-1]
        fraction = (-3 - magnitude[last]) / (magnitude[last + 1] - magnitude[last])
        bandwidth = 10 ** (np.log10(frequency[last]) + fraction * np.log10(frequency[last + 1] / frequency[last]))
        return bandwidth, max(float(magnitude.max()), 0.0)

    def poles(self):
        return np.roots(self.denominator)

    def natural(self):
        """Natural frequency and damping of the loop without C2"""
        omega = np.sqrt(self.gain)
        return omega / (2 * np.pi), self.zero * omega / 2

    def step_error(self, step, times):
        """Phase error after a phase step of the reference, fb minus ref"""
        numerator = np.array([self.pole, 1.0, 0.0])
        derivative = np.polyder(self.denominator)
        error = np.zeros(len(times), dtype=complex)
        for pole in self.poles():
            residue = np.polyval(numerator, pole) / np.polyval(derivative, pole)
            error += residue * np.exp(pole * np.asarray(times))
        return step * error.real


class Bench:
    """Behavioural loop decks for one corner"""

    def __init__(self, run_dir, corner, options):
        self.run_dir = Path(run_dir)
        self.header, self.cells = spicerun.prepare(self.run_dir, corner)
        self.vdd, self.temp = spicerun.corner_values(corner)
        self.res_scale, self.cap_scale = corner_scales(self.header)
        self.options = options
        self.vmid = self.vdd / 2
        self.f0 = options.f0_ghz * 1e9
        self.kappa = options.kappa * options.kvco_scale
        self.alpha = options.alpha
        self.icp = options.icp_ua * 1e-6

        # control voltage at which f = N fref
        ratio = (N * FREF / self.f0) ** (1 / self.alpha)
        self.offset = (ratio - 1) / self.kappa
        self.vctrl = self.vmid + self.offset
        self.kvco = self.alpha * self.kappa * N * FREF / ratio

    def deck(self, name, ref_delay, stop):
        levels = {"icp2x": 0, "vihalf": 0, "settle": 0, "rstb": 1}
        levels.update(zip(("band4", "band3", "band2", "band1", "band0"), bits(0, 5)))
        levels.update(zip(("ndiv2", "ndiv1", "ndiv0"), bits(NDIV, 3)))
        pins = "\n".join(f"r{pin} {'vpin' if level else '0'} {pin} 1k" for pin, level in levels.items())
        text = f"""* ALPCAL behavioural loop, {name}
.include {self.header}
.include {self.cells}
.include {BLOCKS}

* A truncation tolerance of 1 keeps the time step inside the 10 ps edges of
* the models. The default of 7 lets fb edges wander by a picosecond.
.options method=trap trtol=1

* supplies and bias currents
vsupply vdd 0 {{vdd}}
vpins vpin 0 {{vdd}}
vmid vmid 0 {{vdd/2}}
ibias vdd ibias 10u
iiped vdd iped 160u
iirep vdd irep 10u

* control pins through 1k
{pins}

* reference with 20 ps edges through 300 Ohm
vrefs refs 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p {TREF / 2 - 20e-12:.6g} {TREF:.6g})
rref refs ref 300
cref ref 0 10f

* loop
xpfd ref fb up upb dn dnb lead lag vdd 0 pfd_b
xcp up upb dn dnb ibias icp2x vctrl vdd 0 cpump_b iup={self.icp:.6g} idn={self.icp:.6g}
xlf vctrl vc1 vdd 0 loopfilt
xvco vctrl vmid vihalf settle band4 band3 band2 band1 band0 iped irep outp outn vdd 0 vco_b
+ f0={self.f0:.9g} kappa={self.kappa:.6g} alpha={self.alpha:.6g}
xdiv outp outn rstb ndiv2 ndiv1 ndiv0 fb vdd 0 divider_b ratio=0

* start in lock
.ic v(vctrl)={self.vctrl:.9f} v(vc1)={self.vctrl:.9f} v(xvco.phase)={START_PHASE}

.control
set num_threads=1
tran 1p {stop * 1e9:.4f}n 0 {self.options.max_step_ps}p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {name}.txt v(ref) v(fb)
rusage time tranpoints
.endc
.end
"""
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(text)
        return deck

    def simulate(self, name, ref_delay, stop):
        deck = self.deck(name, ref_delay, stop)
        log = spicerun.run(deck, self.run_dir)
        cpu = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
        points = re.search(r"Transient timepoints = (\d+)", log)
        if not cpu or not points:
            raise spicerun.SimulationError(f"{name}: no run statistics in the log")
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        ref = measure.edge_times(data["time"], data["v(ref)"], self.vdd / 2, "rising")
        fb = measure.edge_times(data["time"], data["v(fb)"], self.vdd / 2, "rising")
        return ref, fb, float(cpu.group(1)), int(points.group(1))

    def first_edges(self):
        """First fb edge, and the delay from the source to the ref node"""
        delay = 2 * TREF
        ref, fb, _, _ = self.simulate("bhv_first_fb", delay, delay + TREF / 4)
        if len(fb) == 0 or len(ref) == 0:
            raise spicerun.SimulationError("bhv_first_fb: no fb or ref edge")
        if not fb[0] < ref[0]:
            raise spicerun.SimulationError(f"bhv_first_fb: fb's first edge at {fb[0] * 1e9:.3f} ns follows ref")
        return fb[0], ref[0] - delay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--kvco-scale", type=float, default=1.0, help="multiplies kappa, so Kvco at vmid")
    parser.add_argument("--icp-ua", type=float, default=35.0, help="up and down pump current")
    parser.add_argument("--f0-ghz", type=float, default=4.0, help="oscillator frequency at vmid")
    parser.add_argument("--alpha", type=float, default=0.8)
    parser.add_argument("--kappa", type=float, default=1.2)
    parser.add_argument("--step-ps", type=float, default=100.0, help="ref leads fb by this at the start")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--settle-us", type=float, default=2.0)
    parser.add_argument("--max-step-ps", type=float, default=4.0)
    options = parser.parse_args()
    if options.cycles <= LAST:
        parser.error(f"--cycles must be more than {LAST}")
    if os.environ.get("SIGNOFF_DIR") and not options.corner:
        run_dir, corner = os.environ["SIGNOFF_DIR"], None
    else:
        corner = options.corner or "tt"
        run_dir = options.run_dir or str(ROOT / "build" / "behavioural" / corner)
    wall = time.time()
    bench = Bench(run_dir, corner, options)
    step = options.step_ps * 1e-12
    print(f"behavioural loop in {run_dir}, vdd {bench.vdd} V, {bench.temp} C, "
          f"res_scale {bench.res_scale}, cap_scale {bench.cap_scale}", flush=True)

    # preset from the oscillator law
    print(f"vctrl_preset_v = {bench.vctrl:.6f}")
    print(f"kvco_ghz_per_v = {bench.kvco / 1e9:.4f}")
    if abs(bench.offset) > WINDOW:
        print(f"warning: preset {bench.offset * 1e3:+.1f} mV from vmid lies outside the control window")

    # linear model over the RC spread, Icp R held
    print("linear model, R and C each scaled by the square root of the RC scale, Icp R held:")
    for rc_scale in RC_SCALES:
        root = np.sqrt(rc_scale)
        model = LinearLoop(bench.icp / root, bench.kvco, RESISTOR * root, C1 * root, C2 * root)
        bandwidth, peaking = model.bandwidth_and_peaking()
        natural, damping = model.natural()
        constants = ", ".join(
            f"{1e9 / abs(pole.real):.1f} ns" + (f" ({pole.imag / (2 * np.pi * 1e6):.2f} MHz)" if pole.imag else "")
            for pole in sorted(model.poles(), key=lambda p: -abs(p.real)) if pole.imag >= 0
        )
        print(f"  RC {rc_scale:4.2f}: bandwidth {bandwidth / 1e6:5.2f} MHz, peaking {peaking:4.2f} dB, "
              f"fn {natural / 1e6:4.2f} MHz, zeta {damping:4.2f}, pole time constants {constants}, "
              f"R C1 {model.zero * 1e9:.0f} ns")
    model = LinearLoop(bench.icp, bench.kvco, RESISTOR * bench.res_scale,
                       C1 * bench.cap_scale, C2 * bench.cap_scale)
    bandwidth, peaking = model.bandwidth_and_peaking()
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}", flush=True)

    # first fb edge without a reference
    first_fb, ref_lag = bench.first_edges()
    ref_delay = first_fb - step - ref_lag
    if ref_delay < 0:
        raise spicerun.SimulationError(f"fb's first edge at {first_fb * 1e9:.3f} ns is too early for the step")
    print(f"first fb edge at {first_fb * 1e9:.4f} ns, ref leads it by {options.step_ps:g} ps", flush=True)

    # run the settling record, whose first cycles are the step response
    stop = options.settle_us * 1e-6
    ref, fb, cpu_settle, points_settle = bench.simulate("bhv_settle", ref_delay, stop)
    ref = ref[ref < stop - TREF / 2]
    if len(ref) < options.cycles:
        raise spicerun.SimulationError(f"settle: {len(ref)} reference edges, fewer than {options.cycles}")
    all_errors = measure.phase_errors(ref, fb)

    # compare the first cycles with the linear model
    errors = all_errors[:options.cycles]
    # The pump delivers each cycle's charge at the ref edge, so the loop leads
    # the averaged model by half a period.
    predicted = model.step_error(step, ref[:options.cycles] - ref[0] + TREF / 2)
    for cycle, (error, linear) in enumerate(zip(errors, predicted)):
        print(f"cycle {cycle:2d} phase error {error * 1e12:+8.2f} ps, linear model {linear * 1e12:+8.2f} ps")
    lock_error = np.max(np.abs(errors[-LAST:]))
    overshoot = max(0.0, float(np.max(-np.sign(step) * errors)))
    difference = np.max(np.abs(errors - predicted)) / abs(step) if step else 0.0
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"step_peak_ps = {np.max(np.abs(errors)) * 1e12:.3f}")
    print(f"step_overshoot_ps = {overshoot * 1e12:.3f}")
    print(f"linear_difference_pct = {difference * 100:.2f}", flush=True)

    # report the settling
    for index in range(0, len(ref), 25):
        print(f"settle at {ref[index] * 1e9:6.0f} ns phase error {all_errors[index] * 1e12:+8.2f} ps")
    window = all_errors[ref > stop - SETTLE_WINDOW]
    if window.size == 0:
        raise spicerun.SimulationError("settle: no reference edge in the last 100 ns")
    print(f"settle_error_ps = {np.max(np.abs(window)) * 1e12:.3f}")
    print(f"cpu_settle_s = {cpu_settle:.2f}")
    print(f"timepoints_settle = {points_settle}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"behavioural loop done in {time.time() - wall:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"behavioural loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
