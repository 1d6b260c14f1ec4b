#!/usr/bin/env python3
"""PFD, pump and filter in lock, and the reference spur"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import pfd_window  # noqa: E402
import pump_dc  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
TARGET = 4e9
FIRST = 0.5e-9
EDGE = 20e-12
SOURCE_OHMS = 300
KVCO_STEP = 0.02

# The ring's first window settles 1 ns rather than the VCO bench's 2 ns. At
# tt band 14 moved by 0.002 % and Kvco by 0.02 %, which the spur reads as
# 0.002 dB.
RING_START_SETTLE = 1e-9

# The charge per cycle settles within one 2 ns cycle after the start, to
# 0.0001 fC of runs that settle one or two reference cycles, so every run
# begins with such a cycle. A search run is judged on the reference cycle
# after it, and the last run takes the ripple from the two after it.
SETTLE_PERIOD = 2e-9
SEARCH_CYCLES = 1
MEASURE_CYCLES = 2
SKEW_RUNS = 3

# Phase errors of the cycles after lock, in ps from the static offset, the
# PFD window bench's cases first. They run at a 2 ns period, since the pulses
# and lead and lag take under 0.2 ns.
STEP_ERRORS_PS = tuple(error for error, _, _ in pfd_window.CASES[1:]) + (10, -10, 94, -94)
STEP_PERIOD = 2e-9
SMALL_PS = 10
LARGE_PS = 94

# a cycle's window for pulses and charge, from before its ref edge
LEAD = 0.4e-9
PULSE_TOLERANCE_PS = 10.0

# The search stays within 1 ns of no delay, where the PFD is linear. A
# pump that cannot be balanced there is reported as out of lock.
SKEW_LIMIT = 1e-9
LOCK_TOLERANCE = 0.5e-12
PROBE = 10e-12

# ngspice stalls on the first ref edge at 5 ps and on the last run at 4 ps, so
# the runs take 2 ps, or all start again at 1 ps where one stalls
MAX_STEPS = (2e-12, 1e-12)

# A run whose operating point is not found stops at its initial timepoint,
# where no step helps. All runs then start again with a shunt from every node
# to ground, largest first. At 1e14 Ohm a node at vdd leaks 7 fA, or 3e-11 fC
# over a reference cycle.
SHUNTS = spicerun.SHUNTS


# run layout

def cycle_starts(lock_cycles, step_cycles=0):
    """ref edge and period of every cycle: the settling cycle, the lock cycles, then the step cycles"""
    starts = [(FIRST, SETTLE_PERIOD)]
    starts += [(FIRST + SETTLE_PERIOD + index * TREF, TREF) for index in range(lock_cycles)]
    after = FIRST + SETTLE_PERIOD + lock_cycles * TREF
    starts += [(after + index * STEP_PERIOD, STEP_PERIOD) for index in range(step_cycles)]
    return starts


def clock_pwl(starts):
    """A clock that rises at each (start, period) and falls half that period later"""
    points = [(0.0, "0")]
    for start, period in starts:
        points += [(start, "0"), (start + EDGE, "{vdd}"), (start + period / 2, "{vdd}"),
                   (start + period / 2 + EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def deck(setup, cycles, skews, vstart, band, table, max_step):
    feedbacks = [(start + skew * 1e-12, period) for (start, period), skew in zip(cycles, skews)]
    stop = cycles[-1][0] + cycles[-1][1] - LEAD + 20e-12
    body = [
        ".subckt logic_load a vdd vss",
        "N1 y a vss vss nmos_slvt l=20n nfin=2",
        "N2 y a vdd vdd pmos_slvt l=20n nfin=2",
        ".ends",
        "",
        "* supplies and control pins through 1k",
        "vsupply vdda 0 {vdd}",
        "vpins vpin 0 {vdd}",
        "ren vpin en 1k",
        "rsettle 0 settle 1k",
        "ricp2x 0 icp2x 1k",
        "rvihalf 0 vihalf 1k",
        *[f"rband{bit} {'vpin' if (band >> bit) & 1 else '0'} band{bit} 1k" for bit in range(5)],
        "",
        "* loop closed",
        "vcal cal 0 0",
        "vcalb calb 0 {vdd}",
        "",
        f"* ref and fb with {EDGE * 1e12:.0f} ps edges through {SOURCE_OHMS} Ohm",
        f"vrefs refs 0 {clock_pwl(cycles)}",
        f"vfbs fbs 0 {clock_pwl(feedbacks)}",
        f"rref refs ref {SOURCE_OHMS}",
        f"rfb fbs fb {SOURCE_OHMS}",
        "",
        "* bias, PFD, pump, switches and filter as in the PLL level",
        "xbias en settle icp iped irep vmid vdda 0 bias",
        "xpfd ref fb up upb dn dnb lead lag vdda 0 pfd",
        "xcp up upb dn dnb icp icp2x cpout vdda 0 cpump",
        "xsw cpout vctrl_sw vc1_sw vmid cal calb vdda 0 calsw",
        "vmv vctrl_sw vctrl 0",
        "vmc vc1_sw vc1 0",
        "xlf vctrl vc1 vdda 0 loopfilt",
        "",
        "* the V-I loads vctrl and iped as in the core",
        "xvi vctrl vmid iped vihalf settle ivi vdda 0 vi",
        "* the multiplier's input diode",
        "Nmult ivi ivi vdda vdda pmos_slvt l=40n nfin=900",
        "Nrep irep irep 0 0 nmos_lvt l=40n nfin=2",
        "",
        "* the controller's inputs",
        "xref_load ref vpin 0 logic_load",
        "xfb_load fb vpin 0 logic_load",
        "xlead_load lead vpin 0 logic_load",
        "xlag_load lag vpin 0 logic_load",
        "",
        "* PFD idle, filter at the lock point",
        ".ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}",
        f".ic v(vctrl)={vstart:.6f} v(vc1)={vstart:.6f}",
    ]
    control = [
        f"tran 1p {stop:.6e} 0 {max_step * 1e12:g}p",
        *spicerun.wrdata_lines(table, ["v(vctrl)", "v(vc1)", "i(vmv)", "i(vmc)", "v(up)", "v(dn)",
                                       "v(lead)", "v(lag)"]),
    ]
    return body, control, stop


# measurements

def next_skew(points, slope, limit=SKEW_LIMIT):
    """fb delay of the next lock run from the (delay, charge per cycle) points so far

    The first run takes no delay. The second steps by the DC pump current
    (charge per second of delay), or by PROBE against the sign of the charge
    if that current is not positive. Later runs take the secant, and every
    delay is held within the limit.
    """
    if not points:
        return 0.0
    if len(points) == 1:
        (skew, charge), = points
        step = skew - charge / slope if slope > 0 else skew - math.copysign(PROBE, charge)
    else:
        (s1, q1), (s2, q2) = points[-2], points[-1]
        if q2 == q1:
            raise ValueError("two lock runs gave the same charge, so the secant has no slope")
        step = s2 - q2 * (s2 - s1) / (q2 - q1)
    return min(max(step, -limit), limit)


def pulse_width(time, voltage, level, start, stop):
    """Width of the one pulse above level inside a window"""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {start:.4g} to {stop:.4g} s")
    if voltage[inside][0] > level or voltage[inside][-1] > level:
        raise ValueError(f"pulse from {start:.4g} to {stop:.4g} s is high at an end of its window")
    rises = measure.edge_times(time[inside], voltage[inside], level, "rising")
    falls = measure.edge_times(time[inside], voltage[inside], level, "falling")
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"{len(rises)} rises and {len(falls)} falls from {start:.4g} to {stop:.4g} s")
    return float(falls[0] - rises[0])


def pulse_errors(cycles, tolerance_ps=PULSE_TOLERANCE_PS):
    """Cycles whose up minus dn width misses the fb delay, from (delay, up, dn) in ps

    A cycle counts wrong when a pulse is missing (None), when the difference
    is off by more than the tolerance, or, for a delay beyond it, when it
    has the wrong sign.
    """
    wrong = []
    for index, (skew, up, down) in enumerate(cycles):
        if up is None or down is None:
            wrong.append(index)
            continue
        difference = up - down
        if up <= 0 or down <= 0 or abs(difference - skew) > tolerance_ps:
            wrong.append(index)
        elif abs(skew) > tolerance_ps and np.sign(difference) != np.sign(skew):
            wrong.append(index)
    return wrong


class Stalled(spicerun.SimulationError):
    def __init__(self, text, place):
        super().__init__(text)
        self.place = place


def stall_place(log):
    """Where a run stopped on a time step too small: "operating point", "transient", or None if it did not"""
    text = log.lower()
    if "timestep too small" not in text:
        return None
    if "initial timepoint" in text or "transient op failed" in text:
        return "operating point"
    return "transient"


def next_setting(max_step, shunt, place):
    """Maximum step and shunt of the runs after a stall, or None when none is left

    A stall in the transient takes the next smaller step, one at the
    operating point the next smaller shunt with the same step.
    """
    if place == "operating point":
        smaller = [ohms for ohms in SHUNTS if shunt is None or ohms < shunt]
        return (max_step, smaller[0]) if smaller else None
    if place == "transient":
        smaller = [step for step in MAX_STEPS if step < max_step]
        return (smaller[0], shunt) if smaller else None
    raise ValueError(f"no stall place {place!r}")


def setting_text(max_step, shunt):
    text = f"a {max_step * 1e12:g} ps step"
    return text + (f" and {shunt:.0e} Ohm from every node to ground" if shunt else "")


def lock_run(setup, name, cycles, skews, vstart, band, max_step, shunt=None):
    """One lock run and its waveforms"""
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    body, control, stop = deck(setup, cycles, skews, vstart, band, table.name, max_step)
    options = ("method=trap", "klu") + ((f"rshunt={shunt:.0e}",) if shunt else ())
    try:
        spicerun.simulate(setup, name, "PFD, pump and filter in lock", body, control, options=options)
    except spicerun.SimulationError as error:
        log = setup.run_dir / f"{name}.log"
        place = stall_place(log.read_text()) if log.exists() else None
        if place:
            raise Stalled(f"{name} stalled in its {place} with {setting_text(max_step, shunt)}", place) from error
        raise
    data = spicerun.read_waves(table, ["v(vctrl)", "v(vc1)", "i(vmv)", "i(vmc)", "v(up)", "v(dn)",
                                       "v(lead)", "v(lag)"])
    if data["time"][-1] < stop * 0.999:
        raise spicerun.SimulationError(f"{table}: ends at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data


def filter_charges(data, cycles):
    """Charge into the filter over each cycle, from LEAD before its ref edge to LEAD before the next"""
    current = data["i(vmv)"] + data["i(vmc)"]
    return [pump_dc.cycle_charges(data["time"], current, 1, first=start, period=period, lead=LEAD)[0]
            for start, period in cycles]


def control_ripple(time, vctrl, kvco):
    """Fundamental and peak-to-peak of vctrl over the measured lock cycles, and the spur"""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    start = FIRST + SETTLE_PERIOD - LEAD
    stop = start + MEASURE_CYCLES * TREF
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"the record does not cover the measured cycles, {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, vctrl)
    ripple = measure.ripple_amplitude(grid, level, FREF)
    spur = measure.reference_spur_dbc(grid, level, FREF, kvco)
    return ripple, float(level.max() - level.min()), spur


def search(setup, vstart, band, icp, capacitance, max_step, shunt=None):
    """Secant runs on the fb delay, the last with the step cycles after lock"""
    points = []
    for run in range(SKEW_RUNS):
        skew = next_skew(points, icp)
        if run < SKEW_RUNS - 1:
            cycles = cycle_starts(SEARCH_CYCLES)
            skews = [skew * 1e12] * (1 + SEARCH_CYCLES)
            judged = slice(1, 1 + SEARCH_CYCLES)
        else:
            cycles = cycle_starts(MEASURE_CYCLES, len(STEP_ERRORS_PS))
            skews = [skew * 1e12] * (1 + MEASURE_CYCLES) + [skew * 1e12 + error for error in STEP_ERRORS_PS]
            judged = slice(1, 1 + MEASURE_CYCLES)
        data = lock_run(setup, f"lock{run}", cycles, skews, vstart, band, max_step, shunt)
        charges = filter_charges(data, cycles)
        charge = float(np.mean(charges[judged]))
        print(f"  lock run {run} at {max_step * 1e12:g} ps: fb delay {skew * 1e12:+.3f} ps, "
              f"{charge * 1e15:+.4f} fC a cycle, drift {charge / capacitance * 1e6:+.3f} uV a cycle", flush=True)
        points.append((skew, charge))
    return points, data, cycles, charges


def oscillator_gain(setup, corner_name):
    """Band nearest the target at vmid, and Kvco there from two points near vmid"""
    core = vco.Core(setup.run_dir, setup.corner)
    band0 = vco.BAND0_GHZ.get(corner_name, vco.BAND0_GHZ["ss"])
    found = {}

    def frequency(band):
        if band not in found:
            (value, _), = vco.ring_frequencies(core, [(band, 0.0)], band0, f"ring_band{band:02d}", RING_START_SETTLE)
            found[band] = value
            print(f"  band {band:2d} at vmid: {value / 1e9:.4f} GHz", flush=True)
        return found[band]

    # start from band 0's rough frequency with the ring current's own ratio
    first = min(max(round(8 * TARGET / (band0 * 1e9) - 8), 0), 31)
    band, _ = loop.closest_band(frequency, TARGET, first)
    points = [(band, -KVCO_STEP), (band, KVCO_STEP)]
    (low, _), (high, _) = vco.ring_frequencies(core, points, band0, "ring_gain", RING_START_SETTLE)
    kvco = (high - low) / (2 * KVCO_STEP)
    if not kvco > 0:
        raise spicerun.SimulationError(f"band {band}: oscillator gain {kvco:.4g} Hz/V is not positive")
    return band, found[band], kvco


def main():
    setup = spicerun.bench_setup(__doc__, "pump")
    corner_name = os.environ.get("SIGNOFF_CORNER", setup.corner or "tt")
    vmid = setup.vdd / 2
    print(f"pump: corner {setup.label}, vdd {setup.vdd} V, {setup.temp} C", flush=True)

    # oscillator gain at the band nearest the target
    print(f"oscillator core: band nearest {TARGET / 1e9:g} GHz at vmid, Kvco at vmid +-{KVCO_STEP} V",
          flush=True)
    band, band_frequency, kvco = oscillator_gain(setup, corner_name)
    vlock = vmid + (TARGET - band_frequency) / kvco
    print(f"band_4ghz = {band}")
    print(f"band_vmid_ghz = {band_frequency / 1e9:.4f}")
    print(f"kvco = {kvco:.6e}")
    print(f"vctrl_lock_v = {vlock:.4f}", flush=True)

    # DC pump currents at the lock point
    pump_up, pump_down = loop.Loop(setup.run_dir, setup.corner, MAX_STEPS[0]).pump_currents(vlock)
    icp = (pump_up + pump_down) / 2
    print(f"icp_up_ua = {pump_up * 1e6:.3f}")
    print(f"icp_dn_ua = {pump_down * 1e6:.3f}", flush=True)

    # search the fb delay for zero net charge, every run on one setting
    res_scale = spicerun.corner_scale("res_scale", setup.corner)
    cap_scale = spicerun.corner_scale("cap_scale", setup.corner)
    _, c1, c2 = loop.loop_filter(setup.cells, res_scale, cap_scale)
    before_steps = 1 + MEASURE_CYCLES
    max_step, shunt = MAX_STEPS[0], None
    while True:
        try:
            points, data, cycles, charges = search(setup, vlock, band, icp, c1 + c2, max_step, shunt)
            break
        except Stalled as error:
            setting = next_setting(max_step, shunt, error.place)
            if setting is None:
                raise
            max_step, shunt = setting
            print(f"  {error}; every lock run starts again with {setting_text(max_step, shunt)}", flush=True)
    offset, charge = points[-1]
    locked = abs(charge) <= icp * LOCK_TOLERANCE
    if not locked:
        print(f"  the drift is {charge * 1e15:+.3f} fC a cycle at {offset * 1e12:+.1f} ps of delay, "
              f"more than {LOCK_TOLERANCE * 1e12:g} ps of pump current: not in lock, and the ripple "
              "below holds the drift's sawtooth", flush=True)
    print(f"locked = {int(locked)}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"charge_per_cycle_fc = {charge * 1e15:.4f}")
    print(f"drift_uv_per_cycle = {charge / (c1 + c2) * 1e6:.4f}")

    # ripple over the whole measured cycles, and the spur
    ripple, peak_to_peak, spur = control_ripple(data["time"], data["v(vctrl)"], kvco)
    print(f"ripple_uv = {ripple * 1e6:.4f}")
    print(f"ripple_pp_uv = {peak_to_peak * 1e6:.3f}")
    print(f"spur_dbc = {spur:.3f}", flush=True)

    # pulses, lead and lag and charge of the step cycles, the last lock cycle as zero error
    errors = [0] + list(STEP_ERRORS_PS)
    indices = [before_steps - 1] + list(range(before_steps, before_steps + len(STEP_ERRORS_PS)))
    level = setup.vdd / 2
    widths = []
    found = {}
    print(f"{'error ps':>9} {'up ps':>7} {'dn ps':>7} {'lead':>5} {'lag':>4} {'charge fC':>10}")
    for case, (error, index) in enumerate(zip(errors, indices)):
        edge, period = cycles[index]
        window = (edge - LEAD, edge + period / 2)
        pulses = []
        for pin in ("v(up)", "v(dn)"):
            # a cycle without one clean pulse on a pin counts as wrong
            try:
                pulses.append(pulse_width(data["time"], data[pin], level, *window) * 1e12)
            except ValueError as problem:
                print(f"  {problem}")
                pulses.append(None)
        up, down = pulses
        widths.append((offset * 1e12 + error, up, down))
        sample = edge + 0.75 * period
        found[f"lead{case}"] = float(np.interp(sample, data["time"], data["v(lead)"]))
        found[f"lag{case}"] = float(np.interp(sample, data["time"], data["v(lag)"]))
        shown = [f"{width:7.1f}" if width is not None else "   none" for width in pulses]
        print(f"{error:+9d} {shown[0]} {shown[1]} {int(found[f'lead{case}'] > level):5d} "
              f"{int(found[f'lag{case}'] > level):4d} {charges[index] * 1e15:+10.3f}")

    # the first cycles are the PFD window bench's own cases
    judged = len(pfd_window.CASES)
    level_errors, _ = pfd_window.lead_lag_errors(found, setup.vdd)
    wrong = sorted(set(level_errors) | set(pulse_errors(widths[:judged])))
    print(f"lead_lag_errors = {len(wrong)}")

    # charge per ps of error against the DC current
    step_charges = [charges[index] for index in indices[1:]]
    slopes = pump_dc.charge_slopes(step_charges, STEP_ERRORS_PS)
    for name, error in (("small", SMALL_PS), ("large", LARGE_PS)):
        print(f"charge_per_ps_{name}_fc = {slopes[error] * 1e15:.5f}")
        if icp > 0:
            print(f"charge_gain_{name}_pct = {100 * slopes[error] / (icp * 1e-12):.2f}")
        else:
            print(f"  no share of the DC current, which is {icp * 1e6:.3f} uA")
    print(f"max_step_ps = {max_step * 1e12:g}")
    if shunt:
        print(f"shunt_ohms = {shunt:.0e}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, vco.BenchError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
