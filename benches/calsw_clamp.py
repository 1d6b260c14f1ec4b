#!/usr/bin/env python3
"""Calibration switch clamp and leakage"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

OFFSET = 0.13
BAND = 1e-3
CLAMP_LIMIT = 20e-9
CAL_RISE = 1e-9
EDGE = 50e-12
AFTER = 4e-9
PROBE = 5e-3
SIDES = {OFFSET: "up", 0.0: "mid", -OFFSET: "down"}
SEED = 1
SIGMA = 0.02

# Release after a short calibration that just outlasts the fast clamp at ss. The
# controller holds cal for about 1.35 us, over which the vmid tie can only shrink
# the offset, so this release offset is the larger one.
CAL_HOLD = 40e-9

# receiving diodes of the bias outputs, nfin of an nmos_lvt l=40n
LOADS = {"icp": 2, "irep": 2, "iped": 4}


def settle_after(times, error, start, band=BAND):
    """Time from start until the error stays inside the band, None if it never does"""
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.size == 0 or times.shape != error.shape:
        raise ValueError(f"{times.size} times but {error.size} errors")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the record")
    outside = np.nonzero((times >= start) & (np.abs(error) > band))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1]] - start)


def worst_clamp(runs, limit=CLAMP_LIMIT):
    """Longest settling of each node over the runs, and the nodes that miss the limit.

    A node that never settles in a run counts as that run's whole calibration.
    """
    worst = {}
    missed = set()
    for result, hold in runs:
        for node in ("vctrl", "vc1"):
            time = result[node]
            if time is None or time > limit:
                missed.add(node)
            worst[node] = max(worst.get(node, 0.0), hold if time is None else time)
    return worst, sorted(missed)


def high_time(times, level, threshold):
    """Total time that a logic level spends above the threshold"""
    times = np.asarray(times, dtype=float)
    high = np.asarray(level, dtype=float) > threshold
    return float(np.sum(np.diff(times)[high[:-1]]))


class ClampBench:
    def __init__(self, setup, sigma=SIGMA):
        self.setup = setup
        self.vdd = setup.vdd

        # put the seeded mismatch on the switch cell only, so the bias stays the reference
        self.cells = setup.run_dir / "cells_mismatch.spice"
        self.cells.write_text(spicerun.with_mismatch(setup.cells, ["calsw"], SEED, sigma))

    def run(self, name, body, control, shunted=False):
        text = spicerun.deck_text(
            f"calsw {name}",
            [self.setup.header, self.cells],
            [
                "* supplies, the switches on their own source",
                "vsupply vdd 0 {vdd}",
                "vswitch vdds 0 {vdd}",
                "",
                "* bias running, its vmid shared with the switches",
                "* en and settle come straight from sources, because a 300 Ohm source on a node with only",
                "* its wire load stalls the time step at the cal edges",
                "ven en 0 {vdd}",
                "vsettle settle 0 0",
                "xbias en settle icp iped irep vmid vdd 0 bias",
                *[f"N{output} {output} {output} 0 0 nmos_lvt l=40n nfin={nfin}" for output, nfin in LOADS.items()],
                "",
                *body,
            ],
            control,
            # gear, because trap stalls now and then on the cal edges of this deck at ff
            options=("method=gear",),
        )
        path = self.setup.run_dir / f"{name}.sp"
        path.write_text(text)
        if shunted:
            return spicerun.run_operating_point(path, self.setup.run_dir)
        return spicerun.run(path, self.setup.run_dir)

    def control_pins(self, cal, hold=None):
        """cal and calb through 300 Ohm, held, or one pulse of the given length when cal is None"""
        if cal is not None:
            return [f"rcal {'vdd' if cal else '0'} cal 300", f"rcalb {'0' if cal else 'vdd'} calb 300"]
        fall = CAL_RISE + hold
        return [
            f"vcal cals 0 pwl(0 0 {CAL_RISE:.6g} 0 {CAL_RISE + EDGE:.6g} {{vdd}} "
            f"{fall:.6g} {{vdd}} {fall + EDGE:.6g} 0)",
            f"vcalb calbs 0 pwl(0 {{vdd}} {CAL_RISE:.6g} {{vdd}} {CAL_RISE + EDGE:.6g} 0 "
            f"{fall:.6g} 0 {fall + EDGE:.6g} {{vdd}})",
            "rcal cals cal 300",
            "rcalb calbs calb 300",
        ]

    def clamp(self, offset, hold):
        """One calibration of the given length with vctrl and C1 starting off vmid by the offset"""
        start = self.vdd / 2 + offset
        name = f"clamp_{SIDES[offset]}"
        fall = CAL_RISE + hold
        stop = fall + AFTER
        body = [
            *self.control_pins(None, hold),
            "xsw cpout vctrl vc1 vmid cal calb vdds 0 calsw",
            "xlf vctrl vc1 vdd 0 loopfilt",
            "* pump output while SW1 is open, kept off vmid so that it cannot pull the idle level",
            "cpump cpout 0 10f",
            "rpump cpout 0 1g",
            f".ic v(vctrl)={start:.6g} v(vc1)={start:.6g} v(cpout)={start:.6g}",
        ]
        control = [
            # hold the step at 5 ps, because longer steps let ngspice stall at the cal edges
            f"tran 5p {stop:.6g} 0 5p",
            *spicerun.wrdata_lines(f"{name}.txt", ["v(vctrl)", "v(vc1)", "v(vmid)", "v(cal)", "v(xsw.fast)",
                                                  "i(vswitch)"]),
        ]
        self.run(name, body, control)
        data = spicerun.read_waves(self.setup.run_dir / f"{name}.txt")
        times = data["time"]
        if times[-1] < stop * 0.999:
            raise spicerun.SimulationError(f"{name}: waveform ends at {times[-1]:.4g} s of {stop:.4g} s")

        # take the idle vmid just before cal rises, with no clamp on it
        idle = float(np.interp(CAL_RISE - 0.1e-9, times, data["v(vmid)"]))
        rise = CAL_RISE + EDGE / 2
        during = times <= fall
        result = {"idle": idle}
        for node in ("vctrl", "vc1"):
            error = data[f"v({node})"][during] - idle
            result[node] = settle_after(times[during], error, rise)

        # offset on the filter when cal falls, against the idle vmid
        result["release"] = max(abs(float(np.interp(fall, times, data[f"v({node})"])) - idle)
                                for node in ("vctrl", "vc1"))
        result["fast_s"] = high_time(times, data["v(xsw.fast)"], self.vdd / 2)

        # charge from the switch supply over the calibration
        current = -data["i(vswitch)"][during]
        result["charge_c"] = float(np.sum(np.diff(times[during]) * (current[1:] + current[:-1]) / 2))
        return result

    def static(self, name, cal, level, cpout_level=None):
        """DC with vctrl, vc1 and cpout forced, or left to the clamp when level is None"""
        body = [
            *self.control_pins(cal),
            "xsw cpout vctrl vc1 vmid cal calb vdds 0 calsw",
            "xlf vctrl vc1 vdd 0 loopfilt",
        ]
        if level is None:
            body += ["rpump cpout vmid 10meg"]
            probes = ['echo "into_vctrl = 0"', 'echo "into_vc1 = 0"', 'echo "pump_a = 0"']
        else:
            cpout_level = level if cpout_level is None else cpout_level
            body += [
                f"vfctrl vctrl 0 {level:.6g}",
                f"vfc1 vc1 0 {level:.6g}",
                f"vfpump cpout 0 {cpout_level:.6g}",
            ]
            probes = [
                'echo "into_vctrl = $&i(vfctrl)"',
                'echo "into_vc1 = $&i(vfc1)"',
                'echo "pump_a = $&i(vfpump)"',
            ]
        control = ["op", *probes, 'echo "switch_supply_a = $&i(vswitch)"', 'echo "vmid_dc = $&v(vmid)"']
        found = spicerun.figures(self.run(name, body, control, shunted=True))
        keys = ("into_vctrl", "into_vc1", "pump_a", "switch_supply_a", "vmid_dc")
        values = dict(zip(keys, spicerun.need(found, keys, name)))
        values["into_filter"] = values["into_vctrl"] + values["into_vc1"]
        return values


def main():
    mismatch = ("--mismatch-mv", {"type": float, "default": SIGMA * 1e3,
                                  "help": "threshold sigma on the calsw devices, 20 by default"})
    setup = spicerun.bench_setup(__doc__, "calsw_clamp", extra=[mismatch])
    options = setup.options
    bench = ClampBench(setup, options.mismatch_mv * 1e-3)
    mid = setup.vdd / 2
    print(f"clamp bench in {setup.run_dir}, corner {setup.label}, vdd {setup.vdd} V, {setup.temp} C, "
          f"mismatch seed {SEED} of {options.mismatch_mv:g} mV on calsw", flush=True)

    # clamp from either side of vmid
    runs = []
    release = 0.0
    fast = 0.0
    charge = 0.0
    for offset in (OFFSET, -OFFSET):
        print(f"calibration of {CAL_HOLD * 1e9:.0f} ns from vmid {offset * 1e3:+.0f} mV", flush=True)
        found = bench.clamp(offset, CAL_HOLD)
        print(f"idle vmid {found['idle']:.5f} V, fast clamp on for {found['fast_s'] * 1e9:.2f} ns, "
              f"offset at release {found['release'] * 1e3:.3f} mV")
        for node in ("vctrl", "vc1"):
            if found[node] is None:
                print(f"{node} never stays within {BAND * 1e3:.0f} mV of the idle vmid before cal falls")
            else:
                print(f"{node} within {BAND * 1e3:.0f} mV of the idle vmid after {found[node] * 1e9:.3f} ns")
        runs.append((found, CAL_HOLD))
        release = max(release, found["release"])
        fast = max(fast, found["fast_s"])
        charge = max(charge, found["charge_c"])
    worst, failed = worst_clamp(runs)

    # report a node that never settles as the whole calibration
    print(f"clamp_vctrl_ns = {worst['vctrl'] * 1e9:.3f}")
    print(f"clamp_vc1_ns = {worst['vc1'] * 1e9:.3f}")
    print(f"release_offset_mv = {release * 1e3:.4f}")
    print(f"fast_clamp_ns = {fast * 1e9:.3f}")
    print(f"cal_charge_pc = {charge * 1e12:.3f}", flush=True)

    # leakage of the open SW2 into the filter
    leak = 0.0
    idle = None
    for offset in SIDES:
        print(f"leakage with the filter at vmid {offset * 1e3:+.0f} mV", flush=True)
        found = bench.static(f"leak_{SIDES[offset]}", cal=0, level=mid + offset)
        print(f"into the filter {found['into_filter'] * 1e9:+.4f} nA")
        leak = max(leak, abs(found["into_filter"]))
        if offset == 0.0:
            idle = found
    print(f"sw2_leak_na = {leak * 1e9:.4f}", flush=True)

    # SW1 resistance over the control window
    ron = 0.0
    for offset in SIDES:
        print(f"SW1 resistance at vmid {offset * 1e3:+.0f} mV", flush=True)
        found = bench.static(f"sw1_{SIDES[offset]}", cal=0, level=mid + offset, cpout_level=mid + offset + PROBE)
        resistance = PROBE / abs(found["pump_a"])
        print(f"SW1 {resistance:.2f} ohm")
        ron = max(ron, resistance)
    print(f"sw1_ron_ohm = {ron:.3f}", flush=True)

    # current and vmid once the fast clamp has stopped and cal stays high
    print("cal held high", flush=True)
    held = bench.static("held", cal=1, level=None)
    print(f"cal_current_ua = {-held['switch_supply_a'] * 1e6:.4f}")
    print(f"idle_current_na = {-idle['switch_supply_a'] * 1e9:.4f}")
    print(f"vmid_shift_mv = {(held['vmid_dc'] - idle['vmid_dc']) * 1e3:.4f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}", flush=True)

    # A missed budget is only named here and the exit stays 0, because the sign-off voids
    # every figure of a bench that exits non-zero and judges the printed figures itself.
    if failed:
        print(f"clamp misses {CLAMP_LIMIT * 1e9:.0f} ns on {', '.join(sorted(set(failed)))}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError) as error:
        print(f"clamp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
