#!/usr/bin/env python3
"""Feedback divider bench"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from model import measure  # noqa: E402

ROOT = spicerun.ROOT
NOMINAL_HZ = 4.0e9
TOP_HZ = 6.5e9
LOW_HZ = 2.3e9
NOMINAL_CODE = 2
SWING = 0.3
SOURCE_OHMS = 2000
MAX_STEP = "2p"
HOLD = 0.4e-9
EDGE = 20e-12
MARGIN = 0.15e-9
RATIO_TOLERANCE = 0.25


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def ratio_of(code):
    return 2 * (6 + code)


@dataclass
class Segment:
    """One release of the divider: code, input frequency and whole fb periods to count"""

    name: str
    code: int
    freq: float
    periods: int
    same_phase_as: str = ""
    start: float = 0.0
    release: float = 0.0
    end: float = 0.0


# Every code at the top of the ring's range, N = 16 at 4 GHz twice, then the
# bottom of the range. rstb is asynchronous to the ring, so a release near a
# clock edge can take one clock more. The second release at N = 16 therefore
# lands at the ring phase of the first and an even number of ring cycles later,
# where the divide-by-2 is in the same state too, so any difference in latency
# is a state that the reset left behind.
SEGMENTS = [
    Segment("code0", 0, TOP_HZ, 1),
    Segment("code1", 1, TOP_HZ, 1),
    Segment("code3", 3, TOP_HZ, 1),
    Segment("code4", 4, TOP_HZ, 1),
    Segment("code2", 2, NOMINAL_HZ, 1),
    Segment("restart", 2, NOMINAL_HZ, 1, same_phase_as="code2"),
    Segment("low", 0, LOW_HZ, 1),
]


def plan(segments, first=0.3e-9):
    """Lay the segments end to end: rstb low for HOLD, then the counted periods"""
    time_now = first
    named = {}
    for segment in segments:
        segment.start = time_now
        segment.release = time_now + HOLD
        if segment.same_phase_as:
            # every segment since the one named must run at this frequency, so its phase is known
            earlier = named[segment.same_phase_as]
            between = segments[segments.index(earlier):segments.index(segment) + 1]
            if any(other.freq != segment.freq for other in between):
                raise ValueError(f"{segment.name}: a segment since {earlier.name} runs at another frequency")
            cycles = math.ceil((segment.release - earlier.release) * segment.freq / 2 - 1e-9) * 2
            segment.release = earlier.release + cycles / segment.freq
        named[segment.name] = segment
        latency = 0.5e-9
        segment.end = segment.release + latency + segment.periods * ratio_of(segment.code) / segment.freq + MARGIN
        # keep every breakpoint on a 1 ps grid
        segment.release = round(segment.release * 1e12) * 1e-12
        segment.end = round(segment.end * 1e12) * 1e-12
        time_now = segment.end
    return time_now


def phase_pwl(segments):
    """Ring phase in radians, rising at 2 pi f through each segment"""
    points = [(0.0, 0.0)]
    phase = 0.0
    previous = 0.0
    for segment in segments:
        phase += 2 * math.pi * segment.freq * (segment.end - previous)
        points.append((segment.end, phase))
        previous = segment.end
    return "pwl(" + " ".join(f"{time:.6e} {value:.9g}" for time, value in points) + ")"


def level_pwl(segments, level, start_level):
    """A control pin that takes level(segment) from each segment's start"""
    points = [(0.0, start_level)]
    for segment in segments:
        value = level(segment)
        points += [(segment.start, points[-1][1]), (segment.start + EDGE, value)]
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def rstb_pwl(segments):
    """rstb low from the start of each segment to its release, and through the operating point"""
    points = [(0.0, "0")]
    for segment in segments:
        if points[-1][1] != "0":
            points += [(segment.start, "{vdd}"), (segment.start + EDGE, "0")]
        points += [(segment.release, "0"), (segment.release + EDGE, "{vdd}")]
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def ratios_after(edges, freq, count):
    """Input cycles in each of the first count whole fb periods"""
    if edges.size < count + 1:
        return None
    return np.diff(edges[: count + 1]) * freq


class Bench:
    """Divider decks at one corner"""

    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup.vdd

    def transient(self, name, segments):
        stop = plan(segments)
        body = [
            f'.include "{ROOT}/spice/divider.spice"',
            "",
            "* supplies: the divider has its own for power",
            "vdiv vdiv 0 {vdd}",
            "vaux vaux 0 {vdd}",
            "",
            f"* ring outputs, vdd down to vdd - {SWING} V, through the ring's impedance",
            f"vphase phase 0 {phase_pwl(segments)}",
            f"bringp ringp 0 v = {{vdd}} - {SWING / 2} + {SWING / 2} * sin(v(phase))",
            f"bringn ringn 0 v = {{vdd}} - {SWING / 2} - {SWING / 2} * sin(v(phase))",
            f"rringp ringp inp {SOURCE_OHMS}",
            f"rringn ringn inn {SOURCE_OHMS}",
            "",
            "* code and reset through 1k",
        ]
        for index, pin in enumerate(("ndiv2", "ndiv1", "ndiv0")):
            code = level_pwl(segments, lambda segment, index=index: "{vdd}" if bits(segment.code, 3)[index] else "0",
                             "0")
            body += [f"v{pin} {pin}s 0 {code}", f"r{pin} {pin}s {pin} 1k"]
        body += [
            f"vrstb rstbs 0 {rstb_pwl(segments)}",
            "rrstb rstbs rstb 1k",
            "",
            "xdiv inp inn rstb ndiv2 ndiv1 ndiv0 fb vdiv 0 divider",
            "",
            "* PFD input as the load",
            "nloadp fbb fb vaux vaux pmos_slvt l=20n nfin=2",
            "nloadn fbb fb 0 0 nmos_slvt l=20n nfin=2",
            "* give the load its own fanout: a bare drain node stalls the time step at ff",
            "cloadb fbb 0 0.5f",
        ]
        vectors = ["v(fb)", "v(xdiv.half)", "i(vdiv)"]
        control = [f"tran 1p {stop:.6e} 0 {MAX_STEP}", *spicerun.wrdata_lines(f"{name}.txt", vectors)]
        spicerun.simulate(self.setup, name, "divider over codes, restarts and input frequencies", body, control)
        data = spicerun.read_waves(self.setup.run_dir / f"{name}.txt", vectors)
        if data["time"][-1] < stop * 0.999:
            raise spicerun.SimulationError(f"{name}: waveform ends at {data['time'][-1]:.4g} s of {stop:.4g} s")
        return data

    def input_capacitance(self, freq):
        """Small-signal load on one ring output at the self-bias point, as C parallel R"""
        body = [
            f'.include "{ROOT}/spice/divider.spice"',
            "vdiv vdiv 0 {vdd}",
            "vaux vaux 0 {vdd}",
            "* one ring output as a small-signal probe, the other held",
            f"vringp inp 0 dc {{vdd-{SWING / 2}}} ac 1",
            f"vringn ringn 0 {{vdd-{SWING / 2}}}",
            f"rringn ringn inn {SOURCE_OHMS}",
            *[f"r{pin} {'vaux' if level else '0'} {pin} 1k"
              for pin, level in zip(("ndiv2", "ndiv1", "ndiv0"), bits(NOMINAL_CODE, 3))],
            "* counter held in reset",
            "rrstb 0 rstb 1k",
            "xdiv inp inn rstb ndiv2 ndiv1 ndiv0 fb vdiv 0 divider",
            "nloadp fbb fb vaux vaux pmos_slvt l=20n nfin=2",
            "nloadn fbb fb 0 0 nmos_slvt l=20n nfin=2",
            "cloadb fbb 0 0.5f",
        ]
        control = [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"let cin = abs(imag(i(vringp))) / (2 * pi * {freq:.6g})",
            "let rin = 1 / abs(real(i(vringp)))",
            "print cin rin",
        ]
        found = spicerun.figures(spicerun.simulate(self.setup, "input_cap", "divider input load", body, control))
        cin, rin = spicerun.need(found, ["cin", "rin"], "input_cap")
        return cin * 1e15, rin / 1e3


def main():
    setup = spicerun.bench_setup(__doc__, "divider")
    bench = Bench(setup)
    vdd = setup.vdd
    print(f"divider bench in {setup.run_dir}, corner {setup.label}, vdd {vdd} V, {setup.temp} C", flush=True)

    # count every release of one transient
    segments = [Segment(**{key: getattr(segment, key) for key in ("name", "code", "freq", "periods",
                                                                   "same_phase_as")}) for segment in SEGMENTS]
    data = bench.transient("divider", segments)
    time = data["time"]
    fb = data["v(fb)"]
    fb_edges = measure.edge_times(time, fb, vdd / 2, "rising")
    clock_edges = measure.edge_times(time, data["v(xdiv.half)"], vdd / 2, "rising")

    ratio_errors = 0
    restart_errors = 0
    found = {}
    for segment in segments:
        middle = segment.release + EDGE / 2
        edges = fb_edges[(fb_edges > middle) & (fb_edges < segment.end)]
        ratios = ratios_after(edges, segment.freq, segment.periods)
        if ratios is None:
            print(f"{segment.name}: {edges.size} fb edges after release, expected {segment.periods + 1}")
            ratio_errors += 1
            continue
        print(f"{segment.name}: {segment.freq / 1e9:.2f} GHz, code {segment.code}, ratio "
              + " ".join(f"{ratio:.3f}" for ratio in ratios), flush=True)
        if np.any(np.abs(ratios - ratio_of(segment.code)) > RATIO_TOLERANCE):
            print(f"{segment.name}: wrong ratio, expected {ratio_of(segment.code)}")
            ratio_errors += 1

        # latency of the release in clk cycles and in time
        counted = int(np.sum((clock_edges > middle) & (clock_edges <= edges[0] + 1e-12)))
        found[segment.name] = (edges, counted, (edges[0] - middle) * 1e12)

        # fb must stay low while rstb is low
        holding = (time > segment.start + 50e-12) & (time < segment.release)
        if np.any(fb[holding] > 0.2 * vdd):
            print(f"{segment.name}: fb rose to {np.max(fb[holding]) * 1e3:.0f} mV with rstb low")
            restart_errors += 1

    # same latency on both releases at N = 16 and the same ring phase
    if "code2" in found and "restart" in found:
        first, again = found["code2"][1], found["restart"][1]
        print(f"release latency at N = 16: {first} and {again} clk cycles, "
              f"{found['code2'][2]:.1f} and {found['restart'][2]:.1f} ps")
        if first != again or abs(found["code2"][2] - found["restart"][2]) > 2.0:
            restart_errors += 1
    else:
        restart_errors += 1

    # power over one fb period at N = 16 and 4 GHz
    power = None
    if "code2" in found:
        edges = found["code2"][0][:2]
        inside = (time >= edges[0]) & (time <= edges[-1])
        current = data["i(vdiv)"][inside]
        charge = float(np.sum(np.diff(time[inside]) * (current[1:] + current[:-1]) / 2))
        power = -charge / (edges[-1] - edges[0]) * vdd

    # load on the ring
    input_ff, input_kohm = bench.input_capacitance(NOMINAL_HZ)

    print(f"ratio_errors = {ratio_errors}")
    print(f"restart_errors = {restart_errors}")
    if "code2" in found:
        print(f"latency_ps = {found['code2'][2]:.1f}")
        print(f"latency_cycles = {found['code2'][1]}")
    if power is not None:
        print(f"power_uw = {power * 1e6:.1f}")
    print(f"input_ff = {input_ff:.3f}")
    print(f"input_kohm = {input_kohm:.1f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")

    # A missed budget is only named here and the exit stays 0, because the sign-off voids
    # every figure of a bench that exits non-zero and judges the printed figures itself.
    if ratio_errors or restart_errors:
        print(f"divider failed: {ratio_errors} ratio and {restart_errors} restart errors", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
