#!/usr/bin/env python3
"""Output buffer duty bench"""

import argparse
import math
import os
import sys
import time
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
OFFSET = 0.02
SETTLE_BAND_PCT = 0.5
FINAL_CYCLES = 20
STEP_PS = 1.0
RAMP_PS = 100

# The gates charge from 0 V through the feedback resistors after power-up and
# take some 25 ns at tt (35 ns at ss) to settle, so every run is long.
DUTY_NS = 80
POWER_NS = 40


def drive(freq_ghz, offset=0.0):
    period = 1e3 / freq_ghz
    edge = period / 6
    width = period / 2 - edge
    start = RAMP_PS
    return f"""\
* ring outputs, vdd down to vdd - {SWING} V, through the ring's impedance
Vshape_p shape_p 0 pulse(0 1 {start}p {edge}p {edge}p {width}p {period}p)
Vshape_n shape_n 0 pulse(0 1 {start + period / 2}p {edge}p {edge}p {width}p {period}p)
Edrive_p drive_p vdd shape_p 0 {-SWING}
Edrive_n level_n vdd shape_n 0 {-SWING}
Voffset level_n drive_n dc {offset}
Rsource_p drive_p inp {SOURCE_OHMS}
Rsource_n drive_n inn {SOURCE_OHMS}
"""


def transient_deck(title, header, cells, freq_ghz, stop_ns, data, offset=0.0):
    period = 1e3 / freq_ghz
    window = FINAL_CYCLES * period
    return f"""\
{title}
.include "{header}"
.include "{cells}"

* supply ramp from power-up
Vsupply vdd 0 pwl(0 0 {RAMP_PS}p {{vdd}})

{drive(freq_ghz, offset)}
Xbuffer inp inn out vdd 0 outbuf
Cbump out 0 {BUMP_FF}f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {STEP_PS / 2}p {stop_ns}n 0 {STEP_PS}p uic
let supply = -i(vsupply) * v(vdd)
meas tran power_w avg supply from={stop_ns * 1e3 - window}p to={stop_ns}n
print power_w
wrdata {data} v(out) v(xbuffer.gate_p)
.endc
.end
"""


def ac_deck(title, header, cells):
    return f"""\
{title}
.include "{header}"
.include "{cells}"

Vsupply vdd 0 {{vdd}}
Vinp inp 0 dc {{vdd - {SWING / 2}}} ac 1
Vinn inn 0 dc {{vdd - {SWING / 2}}}
Xbuffer inp inn out vdd 0 outbuf
Cbump out 0 {BUMP_FF}f

.control
set num_threads=1
op
ac dec 40 1meg 50g
let coupling = vdb(xbuffer.gate_p)
meas ac coupling_band find coupling at={BAND_LOW_GHZ}g
let corner_level = coupling_band - 3
meas ac highpass_hz when coupling=corner_level cross=1
let input_cap = imag(-i(vinp)) / (2 * pi * frequency)
meas ac input_f find input_cap at={DUTY_GHZ}g
print highpass_hz
print input_f
.endc
.end
"""


def read_waveform(path):
    """Time, bump and gate columns of the bench's waveform"""
    path = Path(path)
    if not path.exists():
        raise spicerun.SimulationError(f"no waveform written: {path}")
    data = measure.read_wrdata(path)
    return data["time"], data["v(out)"], data["v(xbuffer.gate_p)"]


def final_duty(duties, count=FINAL_CYCLES):
    """Duty over the last cycles"""
    if len(duties) < 2 * count:
        raise spicerun.SimulationError(f"only {len(duties)} cycles at the output")
    return float(np.mean(duties[-count:]))


def simulate(name, text, run_dir):
    deck = Path(run_dir) / f"{name}.spice"
    deck.write_text(text)
    print(f"running {name}", flush=True)
    began = time.time()
    log = spicerun.run(deck, run_dir)
    print(f"  {name} done in {time.time() - began:.0f} s", flush=True)
    return spicerun.figures(log)


def need(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise spicerun.SimulationError(f"{deck}: no value for {name}")
    return found[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), default=None)
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--build", default=None, help="folder of built cell netlists (default build/cells)")
    args = parser.parse_args()

    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        run_dir = spicerun.ROOT / "build" / "runs" / f"outbuf_duty_{args.corner or 'tt'}"
    run_dir = Path(run_dir)
    header, cells = spicerun.prepare(run_dir, args.corner, args.build)
    vdd, _ = spicerun.corner_values(args.corner)
    results = {}

    # duty, edges and settling at 5 GHz
    data = run_dir / "duty.dat"
    data.unlink(missing_ok=True)
    title = f"outbuf duty at {DUTY_GHZ} GHz into the bump"
    simulate("duty", transient_deck(title, header, cells, DUTY_GHZ, DUTY_NS, data.name), run_dir)
    time_s, out, gate = read_waveform(data)
    starts, duties = measure.cycle_duty_percent(time_s, out, vdd / 2)
    results["duty_pct"] = final_duty(duties)
    settled = measure.settle_time(starts, duties, results["duty_pct"], SETTLE_BAND_PCT)
    if settled > 0.7 * DUTY_NS * 1e-9:
        raise spicerun.SimulationError(f"duty still moving at {settled * 1e9:.1f} ns of {DUTY_NS} ns")
    results["settle_ns"] = settled * 1e9
    final = time_s >= starts[-FINAL_CYCLES]
    rise, fall = measure.rise_fall_times(time_s[final], out[final], 0.0, vdd)
    results["rise_ps"] = rise * 1e12
    results["fall_ps"] = fall * 1e12
    results["gate_mv"] = 1e3 * measure.window_average(time_s, gate, starts[-FINAL_CYCLES])

    # same drive with a 20 mV offset on inn
    data = run_dir / "offset.dat"
    data.unlink(missing_ok=True)
    title = f"outbuf duty at {DUTY_GHZ} GHz with {OFFSET * 1e3:.0f} mV on inn"
    simulate("offset", transient_deck(title, header, cells, DUTY_GHZ, DUTY_NS, data.name, OFFSET), run_dir)
    time_s, out, _ = read_waveform(data)
    results["duty_offset_pct"] = final_duty(measure.cycle_duty_percent(time_s, out, vdd / 2)[1])

    # supply power at 4 GHz
    data = run_dir / "power.dat"
    title = f"outbuf power at {POWER_GHZ} GHz into the bump"
    found = simulate("power", transient_deck(title, header, cells, POWER_GHZ, POWER_NS, data.name), run_dir)
    results["power_uw"] = need(found, "power_w", "power") * 1e6

    # input load and coupling corner at the bias point
    title = "outbuf input admittance and coupling corner"
    found = simulate("input", ac_deck(title, header, cells), run_dir)
    results["input_ff"] = need(found, "input_f", "input") * 1e15
    results["highpass_mhz"] = need(found, "highpass_hz", "input") * 1e-6

    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"outbuf_duty failed: {error}", file=sys.stderr)
        sys.exit(1)
