#!/usr/bin/env python3
"""Calibration switch clamp and leakage"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

ROOT = spicerun.ROOT
OFFSET = 0.13
BAND = 1e-3
CAL_RISE = 2e-9
CAL_FALL = 32e-9
EDGE = 50e-12
STOP = 48e-9
MAX_STEP = "5p"
PROBE = 5e-3
SIDES = {OFFSET: "up", 0.0: "mid", -OFFSET: "down"}

# receiving diodes of the bias outputs, nfin of an nmos_lvt l=40n
LOADS = {"icp": 2, "irep": 2, "iped": 4}


def settle_after(times, error, start, band=BAND):
    """Time from start until the error stays inside the band, None if it never does"""
    last = start
    for time, value in zip(times, error):
        if time >= start and abs(value) > band:
            last = time
    if last >= times[-1]:
        return None
    return last - start


class ClampBench:
    def __init__(self, run_dir, corner):
        self.run_dir = Path(run_dir)
        self.header, self.cells = spicerun.prepare(self.run_dir, corner)
        self.vdd, self.temp = spicerun.corner_values(corner)

    def run(self, name, body, control):
        text = [
            f"* calsw {name}",
            "",
            f".include {self.header}",
            f".include {self.cells}",
            ".option method=trap",
            "",
            "* supplies, the switches on their own source",
            "vsupply vdd 0 {vdd}",
            "vswitch vdds 0 {vdd}",
            "",
            "* bias running, its vmid shared with the switches",
            "ren vdd en 300",
            "rsettle 0 settle 300",
            "xbias en settle icp iped irep vmid vdd 0 bias",
        ]
        for output, nfin in LOADS.items():
            text.append(f"N{output} {output} {output} 0 0 nmos_lvt l=40n nfin={nfin}")
        text += [
            "",
            *body,
            "",
            ".control",
            "set num_threads=1",
            *control,
            ".endc",
            ".end",
            "",
        ]
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join(text))
        return spicerun.run(path, self.run_dir)

    def control_pins(self, cal):
        if cal is None:
            return [
                f"vcal cals 0 pwl(0 0 {CAL_RISE:.6g} 0 {CAL_RISE + EDGE:.6g} {{vdd}} "
                f"{CAL_FALL:.6g} {{vdd}} {CAL_FALL + EDGE:.6g} 0)",
                f"vcalb calbs 0 pwl(0 {{vdd}} {CAL_RISE:.6g} {{vdd}} {CAL_RISE + EDGE:.6g} 0 "
                f"{CAL_FALL:.6g} 0 {CAL_FALL + EDGE:.6g} {{vdd}})",
                "rcal cals cal 300",
                "rcalb calbs calb 300",
            ]
        return [f"rcal {'vdd' if cal else '0'} cal 300", f"rcalb {'0' if cal else 'vdd'} calb 300"]

    def clamp(self, offset):
        """cal rising with vctrl and C1 held off vmid by the offset"""
        start = self.vdd / 2 + offset
        body = [
            *self.control_pins(None),
            "xsw cpout vctrl vc1 vmid cal calb vdds 0 calsw",
            "xlf vctrl vc1 vdd 0 loopfilt",
            "* pump output while SW1 is open",
            "cpump cpout 0 10f",
            "rpump cpout vmid 10meg",
            f".ic v(vctrl)={start:.6g} v(vc1)={start:.6g} v(cpout)={start:.6g}",
        ]
        name = f"clamp_{SIDES[offset]}"
        control = [
            f"tran {MAX_STEP} {STOP:.6g} 0 {MAX_STEP}",
            f"wrdata {name}.txt v(vctrl) v(vc1) v(vmid) v(cal)",
        ]
        self.run(name, body, control)
        rows = []
        for line in (self.run_dir / f"{name}.txt").read_text().splitlines():
            if line.split():
                rows.append([float(field) for field in line.split()])
        if not rows or rows[-1][0] < STOP * 0.999:
            raise spicerun.SimulationError(f"{name}: waveform ends early")
        times = [row[0] for row in rows]
        vctrl = [row[1] for row in rows]
        vc1 = [row[3] for row in rows]
        vmid = [row[5] for row in rows]
        cal = [row[7] for row in rows]
        rise = next(time for time, level in zip(times, cal) if level > self.vdd / 2)

        # judge against the settled vmid, since the tie also pulls vmid toward vc1
        end = max(index for index, time in enumerate(times) if time < CAL_FALL) + 1
        final = vmid[end - 1]
        if abs(vctrl[end - 1] - final) > BAND / 10 or abs(vc1[end - 1] - final) > BAND / 10:
            raise spicerun.SimulationError(f"{name}: filter not at vmid when cal falls")
        result = {node: settle_after(times[:end], [value - final for value in wave[:end]], rise)
                  for node, wave in (("vctrl", vctrl), ("vc1", vc1), ("vmid", vmid))}

        # offset left on the filter once the switches open
        result["release"] = max(abs(vctrl[-1] - vmid[-1]), abs(vc1[-1] - vmid[-1]))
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
            probes = ["echo \"into_vctrl = 0\"", "echo \"into_vc1 = 0\"", "echo \"pump_a = 0\""]
        else:
            cpout_level = level if cpout_level is None else cpout_level
            body += [
                f"vfctrl vctrl 0 {level:.6g}",
                f"vfc1 vc1 0 {level:.6g}",
                f"vfpump cpout 0 {cpout_level:.6g}",
            ]
            probes = [
                "echo \"into_vctrl = $&i(vfctrl)\"",
                "echo \"into_vc1 = $&i(vfc1)\"",
                "echo \"pump_a = $&i(vfpump)\"",
            ]
        control = [
            "op",
            *probes,
            "echo \"switch_supply_a = $&i(vswitch)\"",
            "echo \"vmid_dc = $&v(vmid)\"",
        ]
        found = spicerun.figures(self.run(name, body, control))
        missing = [key for key in ("into_vctrl", "into_vc1", "pump_a", "switch_supply_a", "vmid_dc")
                   if key not in found]
        if missing:
            raise spicerun.SimulationError(f"{name}: no value for {', '.join(missing)}")
        found["into_filter"] = found["into_vctrl"] + found["into_vc1"]
        return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--run-dir", default=None)
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR") and not args.corner:
        run_dir, corner = os.environ["SIGNOFF_DIR"], None
    else:
        corner = args.corner or "tt"
        run_dir = args.run_dir or str(ROOT / "build" / "calsw_clamp" / corner)
    bench = ClampBench(run_dir, corner)
    mid = bench.vdd / 2
    print(f"clamp bench in {run_dir}, vdd {bench.vdd} V, {bench.temp} C", flush=True)

    # clamp from either side of vmid
    worst = {"vctrl": 0.0, "vc1": 0.0, "vmid": 0.0}
    release = 0.0
    failed = False
    for offset in (OFFSET, -OFFSET):
        print(f"clamp from vmid {offset * 1e3:+.0f} mV", flush=True)
        times = bench.clamp(offset)
        release = max(release, times.pop("release"))
        for node, time in times.items():
            if time is None:
                print(f"{node} not within 1 mV of the final vmid before cal falls", flush=True)
                failed = True
                continue
            print(f"{node} settles in {time * 1e9:.3f} ns")
            worst[node] = max(worst[node], time)
    if not failed:
        print(f"clamp_vctrl_ns = {worst['vctrl'] * 1e9:.3f}")
        print(f"clamp_vc1_ns = {worst['vc1'] * 1e9:.3f}")
        print(f"vmid_settle_ns = {worst['vmid'] * 1e9:.3f}")
    print(f"release_offset_mv = {release * 1e3:.4f}", flush=True)

    # leakage of the open SW2 into the filter
    leak = 0.0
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
        found = bench.static(f"sw1_{SIDES[offset]}", cal=0, level=mid + offset,
                             cpout_level=mid + offset + PROBE)
        resistance = PROBE / abs(found["pump_a"])
        print(f"SW1 {resistance:.2f} ohm")
        ron = max(ron, resistance)
    print(f"sw1_ron_ohm = {ron:.3f}", flush=True)

    # driver current and vmid while cal = 1
    print("driver held on", flush=True)
    held = bench.static("held", cal=1, level=None)
    print(f"cal_current_ma = {-held['switch_supply_a'] * 1e3:.4f}")
    print(f"idle_current_na = {-idle['switch_supply_a'] * 1e9:.4f}")
    print(f"vmid_shift_mv = {(held['vmid_dc'] - idle['vmid_dc']) * 1e3:.4f}", flush=True)

    if failed:
        print("clamp did not settle", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SimulationError as error:
        print(f"clamp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
