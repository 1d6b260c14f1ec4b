#!/usr/bin/env python3
"""Feedback divider bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicerun  # noqa: E402
from model import measure  # noqa: E402

ROOT = spicerun.ROOT
NOMINAL_HZ = 4.0e9
TOP_HZ = 6.5e9
MARGIN_HZ = 10e9
LOW_HZ = 2.3e9
NOMINAL_CODE = 2
SWING = 0.3
SOURCE_OHMS = 2000
MAX_STEP = "2p"
RELEASE = 1.0e-9
HOLD = 2.0e-9
FB_PERIODS = 2


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def ratio_of(code):
    return 2 * (6 + code)


class Bench:
    """Divider decks at one corner"""

    def __init__(self, run_dir, corner):
        self.run_dir = Path(run_dir)
        self.header, self.cells = spicerun.prepare(self.run_dir, corner)
        self.vdd, self.temp = spicerun.corner_values(corner)
        self.cpu_seconds = 0.0

    def deck(self, name, freq, code, rstb_pwl, stop, vectors, analysis=None):
        """Ring-like drive, static code, rstb and a PFD-like load on fb"""
        if analysis:
            drive = [
                "* one ring output as a small-signal probe, the other held",
                f"vringp inp 0 dc {{vdd-{SWING / 2}}} ac 1",
                f"vringn ringn 0 {{vdd-{SWING / 2}}}",
            ]
        else:
            drive = [
                f"* ring outputs, vdd down to vdd - {SWING} V",
                f"vringp ringp 0 sin({{vdd-{SWING / 2}}} {SWING / 2} {freq:.6g} 0 0 0)",
                f"vringn ringn 0 sin({{vdd-{SWING / 2}}} {SWING / 2} {freq:.6g} 0 0 180)",
                f"rringp ringp inp {SOURCE_OHMS}",
            ]
        drive.append(f"rringn ringn inn {SOURCE_OHMS}")
        lines = [
            f"* divider {name}",
            "",
            f".include {self.header}",
            f".include {self.cells}",
            f".include {ROOT}/spice/divider.spice",
            "",
            "* supplies: the divider has its own for power",
            "vdiv vdiv 0 {vdd}",
            "vaux vaux 0 {vdd}",
            "",
        ] + drive + [
            "",
            "* code and reset through 1k",
        ]
        for pin, level in zip(("ndiv2", "ndiv1", "ndiv0"), bits(code, 3)):
            lines.append(f"r{pin} {'vaux' if level else '0'} {pin} 1k")
        lines += [
            f"vrstb rstbs 0 pwl({rstb_pwl})",
            "rrstb rstbs rstb 1k",
            "",
            "xdiv inp inn rstb ndiv2 ndiv1 ndiv0 fb vdiv 0 divider",
            "",
            "* PFD input as the load",
            "nloadp fbb fb vaux vaux pmos_slvt l=20n nfin=2",
            "nloadn fbb fb 0 0 nmos_slvt l=20n nfin=2",
            "* give the load its own fanout: a bare drain node stalls the time step at ff",
            "cloadb fbb 0 0.5f",
            "",
            ".options method=trap",
            ".control",
            "set num_threads=1",
        ]
        if analysis:
            lines += analysis
        else:
            lines += [
                f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP}",
                "* resample: the pwl corners repeat time points",
                "linearize",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata {name}.txt {' '.join(vectors)}",
            ]
        lines += ["rusage time", ".endc", ".end", ""]
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join(lines))
        return path

    def simulate(self, deck):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spicerun.run(deck, self.run_dir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return log

    def pulse(self, high_from, low_from=None, high_again=None):
        """rstb low, then high, with an optional second hold"""
        edge = 20e-12
        points = [(0, 0), (high_from, 0), (high_from + edge, 1)]
        if low_from is not None:
            points += [(low_from, 1), (low_from + edge, 0), (high_again, 0), (high_again + edge, 1)]
        return " ".join(f"{time:.6g} {'{vdd}' if level else 0}" for time, level in points)

    def waves(self, name):
        return measure.read_wrdata(self.run_dir / f"{name}.txt")

    def fb_edges(self, data, start):
        edges = measure.edge_times(data["time"], data["v(fb)"], self.vdd / 2, "rising")
        return edges[edges > start]

    def ratio_run(self, name, freq, code):
        """Count the ratio over whole fb periods after release"""
        period = ratio_of(code) / freq
        stop = RELEASE + 4 / freq + FB_PERIODS * period + 0.2e-9
        deck = self.deck(name, freq, code, self.pulse(RELEASE), stop, ["v(fb)"])
        self.simulate(deck)
        data = self.waves(name)
        edges = self.fb_edges(data, RELEASE)
        if edges.size < FB_PERIODS + 1:
            print(f"{name}: {edges.size} fb edges after release, expected {FB_PERIODS + 1}")
            return None
        ratios = np.diff(edges) * freq
        print(f"{name}: {freq / 1e9:.2f} GHz, code {code}, ratio " + " ".join(f"{r:.3f}" for r in ratios), flush=True)
        return ratios

    def restart_run(self, freq):
        """Release, run, hold again, release again, at the nominal code"""
        code = NOMINAL_CODE
        period = ratio_of(code) / freq
        hold_from = RELEASE + 4 / freq + FB_PERIODS * period
        # second release lands a fraction of a ring cycle off the first
        release_again = hold_from + HOLD + 0.37 / freq
        stop = release_again + 4 / freq + FB_PERIODS * period + 0.2e-9
        name = "restart"
        pwl = self.pulse(RELEASE, hold_from, release_again)
        vectors = ["v(fb)", "v(xdiv.half)", "i(vdiv)"]
        self.simulate(self.deck(name, freq, code, pwl, stop, vectors))
        data = self.waves(name)
        time = data["time"]
        fb = data["v(fb)"]
        clock = measure.edge_times(time, data["v(xdiv.half)"], self.vdd / 2, "rising")
        result = {"errors": 0}

        # latency of each release in clk cycles and in time
        cycles = []
        for index, release in enumerate((RELEASE, release_again)):
            middle = release + 10e-12
            edges = self.fb_edges(data, middle)
            if edges.size == 0:
                raise spicerun.SimulationError(f"no fb edge after release {index + 1}")
            first = edges[0]
            counted = int(np.sum((clock > middle) & (clock <= first + 1e-12)))
            cycles.append(counted)
            print(f"release {index + 1} at {middle * 1e9:.3f} ns: first fb edge {(first - middle) * 1e12:.1f} ps "
                  f"later, at clk edge {counted}")
            if index == 0:
                result["latency_ps"] = (first - middle) * 1e12
                result["latency_cycles"] = counted
                window = edges[: FB_PERIODS + 1]
                if window.size < FB_PERIODS + 1:
                    raise spicerun.SimulationError("too few fb edges for the power window")
                inside = (time >= window[0]) & (time <= window[-1])
                current = data["i(vdiv)"][inside]
                charge = float(np.sum(np.diff(time[inside]) * (current[1:] + current[:-1])) / 2)
                result["power_uw"] = -charge / (window[-1] - window[0]) * self.vdd * 1e6
                ratios = np.diff(window) * freq
                result["ratios"] = ratios
        if cycles[0] != cycles[1]:
            print(f"latency differs between releases: {cycles[0]} and {cycles[1]} clk cycles")
            result["errors"] += 1

        # fb must stay low through both holds
        highest = 0.0
        for start, stop in ((0.0, RELEASE), (hold_from + 50e-12, release_again)):
            inside = (time > start) & (time < stop)
            highest = max(highest, float(np.max(fb[inside])))
        print(f"fb while rstb is low: highest {highest * 1e3:.1f} mV")
        if highest > 0.2 * self.vdd:
            result["errors"] += 1
        return result

    def input_capacitance(self, freq):
        """Small-signal load on one ring output at the self-bias point, as C parallel R"""
        name = "input_cap"
        analysis = [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"let cin = abs(imag(i(vringp))) / (2 * pi * {freq:.6g})",
            "let rin = 1 / abs(real(i(vringp)))",
            "print cin rin",
        ]
        deck = self.deck(name, freq, NOMINAL_CODE, self.pulse(RELEASE), 0, [], analysis)
        log = self.simulate(deck)
        found = spicerun.figures(log)
        if "cin" not in found or "rin" not in found:
            raise spicerun.SimulationError("input load was not measured")
        return found["cin"] * 1e15, found["rin"] / 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--run-dir", default=None)
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR") and not args.corner:
        run_dir, corner = os.environ["SIGNOFF_DIR"], None
    else:
        corner = args.corner or "tt"
        run_dir = args.run_dir or str(ROOT / "build" / "divider" / corner)
    bench = Bench(run_dir, corner)
    print(f"divider bench in {run_dir}, vdd {bench.vdd} V, {bench.temp} C", flush=True)

    # every code at the nominal input
    errors = 0
    for code in range(5):
        ratios = bench.ratio_run(f"code{code}", NOMINAL_HZ, code)
        if ratios is None or np.any(np.abs(ratios - ratio_of(code)) > 0.25):
            print(f"code {code}: wrong ratio, expected {ratio_of(code)}")
            errors += 1

    # restart, latency and power at N = 16
    restart = bench.restart_run(NOMINAL_HZ)
    if np.any(np.abs(restart["ratios"] - ratio_of(NOMINAL_CODE)) > 0.25):
        print("restart run: wrong ratio")
        errors += 1

    # both ends of the ring range, then a margin run that only raises the top speed
    passed = []
    for name, freq, required in (("low", LOW_HZ, True), ("top", TOP_HZ, True), ("margin", MARGIN_HZ, False)):
        ratios = bench.ratio_run(name, freq, 0)
        if ratios is None or np.any(np.abs(ratios - ratio_of(0)) > 0.25):
            print(f"{name}: wrong ratio at {freq / 1e9:.2f} GHz")
            errors += int(required)
            break
        passed.append(freq)

    # load on the ring
    input_ff, input_kohm = bench.input_capacitance(NOMINAL_HZ)

    print(f"ratio_errors = {errors}")
    print(f"restart_errors = {restart['errors']}")
    print(f"latency_ps = {restart['latency_ps']:.1f}")
    print(f"latency_cycles = {restart['latency_cycles']}")
    print(f"max_input_ghz = {max(passed, default=0) / 1e9:.2f}")
    print(f"min_input_ghz = {min(passed, default=0) / 1e9:.2f}")
    print(f"power_uw = {restart['power_uw']:.1f}")
    print(f"input_ff = {input_ff:.3f}")
    print(f"input_kohm = {input_kohm:.1f}")
    print(f"cpu_s = {bench.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
