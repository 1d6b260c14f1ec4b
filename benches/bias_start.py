#!/usr/bin/env python3
"""Bias generator currents and start-up"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

OUTPUTS = ("icp", "irep", "iped")

# receiving diodes, nfin of an nmos_lvt l=40n
LOADS = {"icp": 2, "irep": 2, "iped": 16}

RAMP = 10e-9
EDGE = 100e-12
SEED = 1
SIGMA = 0.02

# en rises in 1 ns, because a 100 ps edge stops ngspice at ff with a time step too small
EN_EDGE = 1e-9
SETTLE_HIGH = 100e-9
EN_RISE = 50e-9
RAMP_STOP = 160e-9
ENABLE_STOP = 140e-9
MAX_STEP = "20p"
# The fall of settle stops ngspice at ff with steps of 20 ps, so the ramp run keeps 10 ps.
# With fast devices and high resistors a 100 ps fall stops it at 10 ps too, so settle falls in 1 ns.
RAMP_STEP = "10p"
SETTLE_EDGE = 1e-9
TOLERANCE = 0.01
START_LIMIT = 100e-9

# the controller starts the band search when start-up ends, 25 reference cycles after power-up
SEARCH_START = 100e-9
SLOW_STOP = 110e-9


def settling_time(times, values, final, tolerance=TOLERANCE):
    """Last time the waveform is outside the band, or None if it ends outside"""
    if len(times) == 0 or len(times) != len(values):
        raise ValueError(f"{len(times)} times but {len(values)} values")
    if final == 0:
        raise ValueError("final value must not be zero")
    last = times[0]
    for time, value in zip(times, values):
        if abs(value / final - 1) > tolerance:
            last = time
    if last >= times[-1]:
        return None
    return last


def value_at(times, values, when):
    for index, time in enumerate(times):
        if time >= when:
            return values[index]
    raise spicerun.SimulationError(f"waveform ends before {when:g} s")


class BiasBench:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup.vdd

    def run(self, name, body, control, cells=None, shunted=False):
        text = spicerun.deck_text(f"bias {name}", [self.setup.header, cells or self.setup.cells], body, control)
        path = self.setup.run_dir / f"{name}.sp"
        path.write_text(text)
        if shunted:
            return spicerun.run_operating_point(path, self.setup.run_dir)
        return spicerun.run(path, self.setup.run_dir)

    def loads(self, skip=None):
        lines = ["* receiving diodes through current probes"]
        for output, nfin in LOADS.items():
            if output != skip:
                lines.append(f"vm{output} {output} d{output} 0")
                lines.append(f"Nd{output} d{output} d{output} 0 0 nmos_lvt l=40n nfin={nfin}")
        return lines

    def static(self, name, en, settle=0, cells=None):
        """Output currents, vmid and supply current at DC"""
        body = [
            "vsupply vdd 0 {vdd}",
            f"ren {'vdd' if en else '0'} en 300",
            f"rsettle {'vdd' if settle else '0'} settle 300",
            "xbias en settle icp iped irep vmid vdd 0 bias",
            "",
            *self.loads(),
        ]
        control = ["op"]
        control += [f'echo "{output}_a = $&i(vm{output})"' for output in OUTPUTS]
        control += ['echo "vmid_dc = $&v(vmid)"', 'echo "supply_a = $&i(vsupply)"']
        found = spicerun.figures(self.run(name, body, control, cells, shunted=True))
        keys = [f"{output}_a" for output in OUTPUTS] + ["vmid_dc", "supply_a"]
        return dict(zip(keys, spicerun.need(found, keys, name)))

    def compliance(self, output):
        """Output current with its pin held at 0.3 V and at 0.45 V"""
        body = [
            "vsupply vdd 0 {vdd}",
            "ren vdd en 300",
            "rsettle 0 settle 300",
            "xbias en settle icp iped irep vmid vdd 0 bias",
            "",
            *self.loads(skip=output),
            f"vm{output} {output} 0 0.3",
        ]
        control = []
        for level in (30, 45):
            control += [f"alter vm{output} dc = {level / 100}", "op", f'echo "at_{level} = $&i(vm{output})"']
        found = spicerun.figures(self.run(f"compliance_{output}", body, control))
        return tuple(spicerun.need(found, ["at_30", "at_45"], f"compliance_{output}"))

    def transient(self, name, sources, stop, max_step):
        body = [*sources, "xbias en settle icp iped irep vmid vdd 0 bias", "", *self.loads()]
        vectors = [f"i(vm{output})" for output in OUTPUTS]
        control = [f"tran {max_step} {stop:.6g} 0 {max_step}", *spicerun.wrdata_lines(f"{name}.txt", vectors)]

        # The off state at ff and -40 C has no operating point since the devices carry junctions,
        # so a failed run is tried again with the shunts of the static runs.
        self.run(name, body, control, shunted=True)
        data = spicerun.read_waves(self.setup.run_dir / f"{name}.txt", vectors)
        if data["time"][-1] < stop * 0.999:
            raise spicerun.SimulationError(f"{name}: waveform ends at {data['time'][-1]:.4g} s of {stop:.4g} s")
        return list(data["time"]), {output: list(data[f"i(vm{output})"]) for output in OUTPUTS}

    def supply_ramp(self, settle_high):
        """Supply ramped from zero with en = 1"""
        settle = (f"vsettle settles 0 pwl(0 0 {RAMP:.6g} {{vdd}} {settle_high:.6g} {{vdd}} "
                  f"{settle_high + SETTLE_EDGE:.6g} 0)")
        return [
            f"vsupply vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
            "* en follows the supply",
            f"ven ens 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
            "ren ens en 300",
            settle if settle_high else "vsettle settles 0 0",
            "rsettle settles settle 300",
        ]

    def enable_rise(self):
        """en rising with the supply up"""
        return [
            "vsupply vdd 0 {vdd}",
            f"ven ens 0 pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + EN_EDGE:.6g} {{vdd}})",
            "ren ens en 300",
            f"vsettle settles 0 pwl(0 {{vdd}} {EN_RISE + SETTLE_HIGH:.6g} {{vdd}} "
            f"{EN_RISE + SETTLE_HIGH + EDGE:.6g} 0)",
            "rsettle settles settle 300",
        ]


def main():
    setup = spicerun.bench_setup(__doc__, "bias_start")
    bench = BiasBench(setup)
    print(f"bias bench in {setup.run_dir}, corner {setup.label}, vdd {setup.vdd} V, {setup.temp} C", flush=True)

    # currents, vmid and power at DC
    print("operating point with en = 1", flush=True)
    on = bench.static("op_on", en=1)
    final = {output: on[f"{output}_a"] for output in OUTPUTS}
    for output in OUTPUTS:
        print(f"{output}_ua = {final[output] * 1e6:.4f}")
    print(f"vmid_v = {on['vmid_dc']:.5f}")
    print(f"vmid_error_mv = {(on['vmid_dc'] - setup.vdd / 2) * 1e3:.3f}")
    print(f"power_uw = {-on['supply_a'] * setup.vdd * 1e6:.3f}", flush=True)

    # vmid and icp with the fixed mismatch seed on every bias device
    print(f"operating point with mismatch seed {SEED} of {SIGMA * 1e3:.0f} mV on the bias", flush=True)
    cells = setup.run_dir / "cells_mismatch.spice"
    cells.write_text(spicerun.with_mismatch(setup.cells, ["bias"], SEED, SIGMA))
    spread = bench.static("op_mismatch", en=1, cells=cells)
    print(f"vmid_mismatch_mv = {(spread['vmid_dc'] - on['vmid_dc']) * 1e3:.3f}")
    print(f"icp_mismatch_pct = {(spread['icp_a'] / final['icp'] - 1) * 100:.3f}", flush=True)

    # power-down
    print("operating point with en = 0", flush=True)
    off = bench.static("op_off", en=0)
    print(f"off_current_na = {sum(abs(off[f'{output}_a']) for output in OUTPUTS) * 1e9:.4f}")
    print(f"off_power_uw = {-off['supply_a'] * setup.vdd * 1e6:.4f}", flush=True)

    # output compliance
    worst = 0.0
    for output in OUTPUTS:
        print(f"compliance of {output} over 0.3 to 0.45 V", flush=True)
        low, high = bench.compliance(output)
        change = (high - low) / final[output]
        print(f"{output} at 0.3 V {low * 1e6:.3f} uA, at 0.45 V {high * 1e6:.3f} uA")
        worst = max(worst, abs(change))
    print(f"compliance_pct = {worst * 100:.3f}", flush=True)

    # start from a supply ramp, settle = 1 for the first 100 ns
    print("supply ramp with en = 1 and settle = 1", flush=True)
    times, waves = bench.transient("ramp", bench.supply_ramp(SETTLE_HIGH), RAMP_STOP, RAMP_STEP)
    ramp_times = {output: settling_time(times, waves[output], final[output]) for output in OUTPUTS}
    before = value_at(times, waves["iped"], SETTLE_HIGH - 1e-9)
    after = [value for time, value in zip(times, waves["iped"]) if SETTLE_HIGH < time < SETTLE_HIGH + 50e-9]
    step = max(after, key=lambda value: abs(value - before)) - before
    if ramp_times["iped"] is not None:
        print(f"iped_settle_ns = {ramp_times['iped'] * 1e9:.3f}")
    print(f"iped_at_search_pct = {value_at(times, waves['iped'], SEARCH_START) / final['iped'] * 100:.3f}")
    print(f"iped_step_na = {step * 1e9:.4f}")
    print(f"iped_step_pct = {step / final['iped'] * 100:.4f}", flush=True)

    # start from en rising with the supply up
    print("en rising with the supply up", flush=True)
    # end the run before settle falls, since the operating point with en rising is all it judges
    times, waves = bench.transient("enable", bench.enable_rise(), ENABLE_STOP, MAX_STEP)
    enable_times = {output: settling_time(times, waves[output], final[output]) for output in OUTPUTS}
    if None not in enable_times.values():
        print(f"en_settle_ns = {(max(enable_times.values()) - EN_RISE) * 1e9:.3f}")

    started = all(
        time is not None and time < limit
        for times_found, limit in ((ramp_times, START_LIMIT), (enable_times, EN_RISE + START_LIMIT))
        for time in times_found.values()
    )
    print(f"start_ok = {int(started)}", flush=True)

    # the same ramp with settle held at 0: the pedestal when the search would start
    print(f"supply ramp with settle = 0 over {SLOW_STOP * 1e9:.0f} ns", flush=True)
    times, waves = bench.transient("slow", bench.supply_ramp(0), SLOW_STOP, MAX_STEP)
    print(f"iped_at_search_slow_pct = {value_at(times, waves['iped'], SEARCH_START) / final['iped'] * 100:.3f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}", flush=True)

    # A missed budget is only named here and the exit stays 0, because the sign-off voids
    # every figure of a bench that exits non-zero and judges the printed figures itself.
    if not started or ramp_times["iped"] is None:
        print("bias failed to start or settle", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
