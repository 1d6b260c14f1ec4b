#!/usr/bin/env python3
"""Output buffer duty bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np  # noqa: E402

import spicerun  # noqa: E402
from model import measure  # noqa: E402

DUTY_GHZ = 5.0
BAND_LOW_GHZ = 2.3
POWER_GHZ = 4.0
SWING = 0.3
SOURCE_OHMS = 2e3
BUMP_FF = 100
SETTLE_BAND_PCT = 0.1
DUTY_LIMITS_PCT = (46.0, 54.0)
FINAL_CYCLES = 20
STEP_PS = 2.0
RAMP_PS = 100

# Each run starts from the operating point with the ring outputs at their mean.
# The gates' mean level still drifts for some 20 ns as the swing biases the
# self-biased inverters, so the duty run is 32 ns long.
DUTY_NS = 32
POWER_NS = 10


def shape_pwl(freq_ghz, stop_ns, delay_ps=0.0):
    """Trapezoid between 0 and 1 with edges of a sixth of the period, at 0.5 until it starts"""
    period = 1e3 / freq_ghz
    edge = period / 6
    width = period / 2 - edge
    start = RAMP_PS + delay_ps
    points = [(0.0, 0.5), (start - edge / 2, 0.5)]
    cycle = start
    while cycle < stop_ns * 1e3:
        points += [(cycle, 1), (cycle + width, 1), (cycle + width + edge, 0), (cycle + period - edge, 0),
                   (cycle + period, 1)]
        cycle += period
    text = []
    last = -1.0
    for time_ps, level in points:
        if time_ps > last:
            text.append(f"{time_ps:.4f}p {level}")
            last = time_ps
    return "pwl(" + " ".join(text) + ")"


def drive(freq_ghz, stop_ns):
    period = 1e3 / freq_ghz
    return [
        f"* ring outputs, vdd down to vdd - {SWING} V, through the ring's impedance",
        f"vshape_p shape_p 0 {shape_pwl(freq_ghz, stop_ns)}",
        f"vshape_n shape_n 0 {shape_pwl(freq_ghz, stop_ns, period / 2)}",
        f"edrive_p drive_p vdd shape_p 0 {-SWING}",
        f"edrive_n drive_n vdd shape_n 0 {-SWING}",
        f"rsource_p drive_p inp {SOURCE_OHMS}",
        f"rsource_n drive_n inn {SOURCE_OHMS}",
    ]


def transient(setup, name, title, freq_ghz, stop_ns, data):
    period = 1e3 / freq_ghz
    window = FINAL_CYCLES * period
    body = [
        "vsupply vdd 0 {vdd}",
        "",
        *drive(freq_ghz, stop_ns),
        "",
        "xbuffer inp inn out vdd 0 outbuf",
        f"cbump out 0 {BUMP_FF}f",
    ]
    control = [
        f"tran {STEP_PS / 2}p {stop_ns}n 0 {STEP_PS}p",
        "let supply = -i(vsupply) * v(vdd)",
        spicerun.average_line("power_w", "supply", (stop_ns * 1e3 - window) * 1e-12, stop_ns * 1e-9,
                              stop_ns * 1e-9),
        "print power_w",
        *spicerun.wrdata_lines(data, ["v(out)", "v(xbuffer.gate_p)"]),
    ]
    print(f"running {name}", flush=True)
    log = spicerun.simulate(setup, name, title, body, control)
    return spicerun.figures(log)


def ac_run(setup):
    """Input admittance and coupling corner at the bias point"""
    body = [
        "vsupply vdd 0 {vdd}",
        f"vinp inp 0 dc {{vdd - {SWING / 2}}} ac 1",
        f"vinn inn 0 dc {{vdd - {SWING / 2}}}",
        "xbuffer inp inn out vdd 0 outbuf",
        f"cbump out 0 {BUMP_FF}f",
    ]
    control = [
        "op",
        "ac dec 40 1meg 50g",
        "let coupling = vdb(xbuffer.gate_p)",
        f"meas ac coupling_band find coupling at={BAND_LOW_GHZ}g",
        "let corner_level = coupling_band - 3",
        "meas ac highpass_hz when coupling=corner_level cross=1",
        "let input_cap = imag(-i(vinp)) / (2 * pi * frequency)",
        f"meas ac input_f find input_cap at={DUTY_GHZ}g",
        "print highpass_hz",
        "print input_f",
    ]
    print("running input", flush=True)
    return spicerun.figures(spicerun.simulate(setup, "input", "outbuf input admittance and coupling corner",
                                              body, control, options=()))


def read_waveform(path):
    """Time, bump and gate columns of the bench's waveform"""
    data = spicerun.read_waves(path, ["v(out)", "v(xbuffer.gate_p)"])
    return data["time"], data["v(out)"], data["v(xbuffer.gate_p)"]


def final_duty(duties, count=FINAL_CYCLES):
    """Duty over the last cycles"""
    if len(duties) < 2 * count:
        raise spicerun.SimulationError(f"only {len(duties)} cycles at the output")
    return float(np.mean(duties[-count:]))


def need(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise spicerun.SimulationError(f"{deck}: no value for {name}")
    return found[name]


def main():
    setup = spicerun.bench_setup(__doc__, "outbuf_duty", build_option=True)
    vdd = setup.vdd
    print(f"outbuf_duty: corner {setup.label}, vdd {vdd} V, {setup.temp} C", flush=True)
    results = {}

    # duty, edges and settling at 5 GHz
    data = setup.run_dir / "duty.dat"
    data.unlink(missing_ok=True)
    transient(setup, "duty", f"outbuf duty at {DUTY_GHZ} GHz into the bump", DUTY_GHZ, DUTY_NS, data.name)
    time_s, out, gate = read_waveform(data)
    starts, duties = measure.cycle_duty_percent(time_s, out, vdd / 2)
    results["duty_pct"] = final_duty(duties)
    settled = measure.settle_time(starts, duties, results["duty_pct"], SETTLE_BAND_PCT)
    if settled > 0.8 * DUTY_NS * 1e-9:
        raise spicerun.SimulationError(f"duty still moving at {settled * 1e9:.1f} ns of {DUTY_NS} ns")
    results["settle_ns"] = settled * 1e9
    final = time_s >= starts[-FINAL_CYCLES]
    rise, fall = measure.rise_fall_times(time_s[final], out[final], 0.0, vdd)
    results["rise_ps"] = rise * 1e12
    results["fall_ps"] = fall * 1e12
    results["gate_mv"] = 1e3 * measure.window_average(time_s, gate, starts[-FINAL_CYCLES])

    # supply power at 4 GHz
    data = setup.run_dir / "power.dat"
    data.unlink(missing_ok=True)
    found = transient(setup, "power", f"outbuf power at {POWER_GHZ} GHz into the bump", POWER_GHZ, POWER_NS,
                      data.name)
    results["power_uw"] = need(found, "power_w", "power") * 1e6

    # input load and coupling corner at the bias point
    found = ac_run(setup)
    results["input_ff"] = need(found, "input_f", "input") * 1e15
    results["highpass_mhz"] = need(found, "highpass_hz", "input") * 1e-6

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")

    # A missed budget is only named here and the exit stays 0, because the sign-off voids
    # every figure of a bench that exits non-zero and judges the printed figures itself.
    low, high = DUTY_LIMITS_PCT
    if not low <= results["duty_pct"] <= high:
        print(f"duty {results['duty_pct']:.2f} % outside {low:g} to {high:g} %", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError) as error:
        print(f"outbuf_duty failed: {error}", file=sys.stderr)
        sys.exit(1)
