#!/usr/bin/env python3
"""VCO range and gain bench"""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
RATIOS = (12, 14, 16, 18, 20)
NOMINAL_RATIO = 16
WINDOW = 0.13
SLOPE_STEP = 0.02
MEASURED_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
BAND_SETTLE = 1.0e-9
VCTRL_SETTLE = 0.5e-9
CYCLES = 6
EDGE = 100e-12
BOLTZMANN = 1.380649e-23


@dataclass
class Window:
    band: int
    vctrl: float
    vihalf: int = 0
    relative: bool = True
    start: float = 0.0
    settle: float = 0.0
    end: float = 0.0


def guess_ghz(band):
    """Rough tt frequency, used only to size the windows"""
    return 2.5 * ((8 + band) / 8) ** 0.65


def plan(windows, cycles=CYCLES, slow=0.6):
    """Lay the windows end to end, each long enough for its cycles at a slow corner"""
    time_now = 300e-12
    previous = None
    for window in windows:
        band_changed = previous is None or window.band != previous.band or window.vihalf != previous.vihalf
        window.start = time_now
        window.settle = time_now + (BAND_SETTLE if band_changed else VCTRL_SETTLE)
        window.end = window.settle + (cycles + 1.5) / (slow * guess_ghz(window.band) * 1e9)
        # keep every breakpoint on a 1 ps grid, since ngspice can stall on a breakpoint a hair off its time step
        window.end = round(window.end * 1e12) * 1e-12
        time_now = window.end
        previous = window
    return time_now


def stepped(windows, value):
    """Behavioural source that takes value(window) in each window, with smooth steps between"""
    # tanh steps rather than a PWL, since ngspice can stall at a PWL corner in this deck
    terms = [f"{value(windows[0]):.6g}"]
    for before, after in zip(windows, windows[1:]):
        change = value(after) - value(before)
        if change:
            centre = after.start + EDGE / 2
            terms.append(f"{change / 2:.6g}*(1+tanh((time-{centre * 1e12:.0f}p)/{EDGE * 1e12 / 5:.0f}p))")
    return "v = " + " + ".join(terms)


def deck_text(header, cells, windows, title, extra=(), max_step=2e-12):
    relative = windows[0].relative
    if any(window.relative != relative for window in windows):
        raise ValueError("mixed relative and absolute control voltages in one deck")
    lines = [
        f"* VCO bench: {title}",
        "",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/vco.spice",
        f".include {ROOT}/spice/divider.spice",
    ]
    lines += [f".include {Path(path).resolve()}" for path in extra]
    lines += [
        "",
        "* supply and bias",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vsettle settle 0 0",
        "xbias en settle icp iped irep vmid vdd 0 bias",
        "Nicp icp icp 0 0 nmos_slvt l=40n nfin=4",
        "",
        "* control voltage, about vmid or absolute",
        f"evctrl vctrl_src offset vmid 0 {1 if relative else 0}",
        "rvctrl vctrl_src vctrl 100",
        f"boffset offset 0 {stepped(windows, lambda w: w.vctrl)}",
        "",
        "* band bits and gain trim through a resistor",
    ]
    for bit in range(5):
        lines.append(f"bband{bit} band{bit}_src 0 {stepped(windows, lambda w, bit=bit: (w.band >> bit) & 1)}")
        lines.append(f"eband{bit} band{bit}_drv 0 band{bit}_src 0 {{vdd}}")
        lines.append(f"rband{bit} band{bit}_drv band{bit} 1k")
    lines += [
        f"bvihalf vihalf_src 0 {stepped(windows, lambda w: w.vihalf)}",
        "evihalf vihalf_drv 0 vihalf_src 0 {vdd}",
        "rvihalf vihalf_drv vihalf 1k",
        "",
        "xvco vctrl vmid vihalf band4 band3 band2 band1 band0 iped irep outp outn vdd 0 vco",
        "",
        "* output buffer into the bump, and the divider at N = 16",
        "xob outp outn clk_out vdd 0 outbuf",
        "cbump clk_out 0 100f",
        "* hold the counter in reset through the operating point",
        "vrstb rstb_src 0 pwl(0 0 300p 0 320p {vdd})",
        "rrstb rstb_src rstb 1k",
        "vndiv2 ndiv2 0 0",
        "vndiv1 ndiv1 0 {vdd}",
        "vndiv0 ndiv0 0 0",
        "xdiv outp outn rstb ndiv2 ndiv1 ndiv0 fb vdd 0 divider",
        "",
        "* kick the ring off its symmetric point",
        ".ic v(xvco.p2)={vdd} v(xvco.n2)=0",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {max_step:.3e} {round(windows[-1].end * 1e12)}p 0 {max_step:.3e}",
    ]
    for index, window in enumerate(windows):
        span = f"from={round(window.settle * 1e12)}p to={round(window.end * 1e12)}p"
        lines.append(f"meas tran w{index}_first when v(outp)=v(outn) rise=1 {span}")
        lines.append(f"meas tran w{index}_second when v(outp)=v(outn) rise=2 {span}")
        lines.append(f"meas tran w{index}_last when v(outp)=v(outn) rise=last {span}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(log, count):
    """Frequency of each window from its first, second and last rising crossing"""
    found = spicerun.figures(log)
    result = []
    for index in range(count):
        names = [f"w{index}_first", f"w{index}_second", f"w{index}_last"]
        missing = [name for name in names if name not in found]
        if missing:
            raise spicerun.SimulationError(f"window {index}: no value for {', '.join(missing)}")
        first, second, last = (found[name] for name in names)
        period = second - first
        if period <= 0:
            raise spicerun.SimulationError(f"window {index}: no oscillation")
        cycles = round((last - first) / period)
        if cycles < 3:
            raise spicerun.SimulationError(f"window {index}: only {cycles} cycles measured")
        mean = (last - first) / cycles
        # a first period far from the mean means the window had not settled
        if abs(period - mean) > 0.01 * mean:
            raise spicerun.SimulationError(f"window {index}: period drifts {100 * (period / mean - 1):.2f} %")
        result.append(1.0 / mean)
    return result


def simulate(windows, run_dir, name, corner=None, extra=(), cycles=CYCLES, max_step=2e-12):
    header, cells = spicerun.prepare(run_dir, corner)
    plan(windows, cycles)
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(deck_text(header, cells, windows, name, extra, max_step))
    log = spicerun.run(deck, run_dir)
    return frequencies(log, len(windows))


def measure_frequency(vctrl, band, run_dir, corner=None, vihalf=0, extra=(), cycles=40, max_step=1e-12):
    """Frequency of the loaded VCO at an absolute vctrl and a band, in Hz"""
    windows = [Window(band, vctrl, vihalf, relative=False)]
    return simulate(windows, run_dir, f"frequency_b{band}", corner, extra, cycles, max_step)[0]


def ring_currents(points, run_dir, corner=None, extra=()):
    """Ring bias current from the multiplier at each (band, offset, vihalf), from operating points"""
    # the loads hang on the ring outputs only, so they are left out of these DC solutions
    header, cells = spicerun.prepare(run_dir, corner)
    lines = [
        "* VCO bench: ring current over bands and control voltage",
        "",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/vco.spice",
        "",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vsettle settle 0 0",
        "xbias en settle icp iped irep vmid vdd 0 bias",
        "Nicp icp icp 0 0 nmos_slvt l=40n nfin=4",
        "evctrl vctrl offset vmid 0 1",
        "voffset offset 0 0",
        *[f"vband{bit} band{bit} 0 0" for bit in range(5)],
        "vvihalf vihalf 0 0",
        "xvco vctrl vmid vihalf band4 band3 band2 band1 band0 iped irep outp outn vdd 0 vco",
        "",
        ".control",
        "set num_threads=1",
    ]
    vdd = spicerun.corner_values(corner)[0]
    for index, (band, offset, vihalf) in enumerate(points):
        lines.append(f"alter voffset dc={offset:.6g}")
        for bit in range(5):
            lines.append(f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}")
        lines.append(f"alter vvihalf dc={vdd if vihalf else 0}")
        lines += ["op", f"echo \"ring_{index} = $&@n.xvco.xrep.n1[ids]\""]
    lines += [".endc", ".end", ""]
    deck = Path(run_dir) / "currents.sp"
    deck.write_text("\n".join(lines))
    found = spicerun.figures(spicerun.run(deck, run_dir))
    currents = []
    for index in range(len(points)):
        if f"ring_{index}" not in found or found[f"ring_{index}"] <= 0:
            raise spicerun.SimulationError(f"operating point {points[index]}: no ring current")
        currents.append(found[f"ring_{index}"])
    return currents


def monotone_curve(xs, ys):
    """Monotone cubic (Fritsch and Carlson) through sorted points"""
    count = len(xs)
    slopes = [(ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]) for i in range(count - 1)]
    tangents = [slopes[0]] + [(slopes[i - 1] + slopes[i]) / 2 for i in range(1, count - 1)] + [slopes[-1]]
    for i, slope in enumerate(slopes):
        if slope == 0:
            tangents[i] = tangents[i + 1] = 0.0
            continue
        a, b = tangents[i] / slope, tangents[i + 1] / slope
        if a * a + b * b > 9:
            scale = 3 / math.hypot(a, b)
            tangents[i], tangents[i + 1] = scale * a * slope, scale * b * slope

    def curve(x):
        if not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
            raise spicerun.SimulationError(f"ring current {math.exp(x):.3e} A lies outside the measured span")
        i = max(0, min(count - 2, next((k for k in range(count - 1) if x <= xs[k + 1]), count - 2)))
        width = xs[i + 1] - xs[i]
        t = (x - xs[i]) / width
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * ys[i] + (t ** 3 - 2 * t ** 2 + t) * width * tangents[i]
                + (-2 * t ** 3 + 3 * t ** 2) * ys[i + 1] + (t ** 3 - t ** 2) * width * tangents[i + 1])

    return curve


def selectable(vmid_ghz):
    """Bands closest at vmid to each target, with both neighbours"""
    bands = set()
    for ratio in RATIOS:
        target = ratio * FREF / 1e9
        best = min(range(len(vmid_ghz)), key=lambda band: abs(vmid_ghz[band] - target))
        bands.update(band for band in (best - 1, best, best + 1) if 0 <= band < len(vmid_ghz))
    return sorted(bands)


def coverage(bands, low, high):
    """Continuous range of the selectable bands, stopped at the first gap"""
    cover_low = low[bands[0]]
    cover_high = high[bands[0]]
    for band in bands[1:]:
        if low[band] > cover_high:
            break
        cover_high = max(cover_high, high[band])
    return cover_low, cover_high


def operating_point(run_dir, corner, band, extra=()):
    """Branch noise of the V-I output and multiplier input, and block power"""
    header, cells = spicerun.prepare(run_dir, corner)
    level = (ROOT / "spice/vco.spice").read_text()
    split = []
    for line in level.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            group = "vimult" if fields[-1] in ("vi", "mult") else "ring"
            fields[-3] = f"vdd_{group}"
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".subckt":
            fields[1] = "vco_split"
            fields[-2:-2] = ["vdd_vimult", "vdd_ring"]
            line = " ".join(fields)
        split.append(line)
    (Path(run_dir) / "vco_split.spice").write_text("\n".join(split) + "\n")
    bits = " ".join("{vdd}" if (band >> bit) & 1 else "0" for bit in (4, 3, 2, 1, 0))
    deck = "\n".join([
        "* VCO bench: operating point",
        "",
        f".include {header}",
        f".include {cells}",
        f".include {Path(run_dir).resolve() / 'vco_split.spice'}",
        *[f".include {Path(path).resolve()}" for path in extra],
        "",
        "vdd vdd 0 {vdd}",
        "vvimult vdd_vimult 0 {vdd}",
        "vring vdd_ring 0 {vdd}",
        "ven en 0 {vdd}",
        "vsettle settle 0 0",
        "xbias en settle icp iped irep vmid vdd 0 bias",
        "Nicp icp icp 0 0 nmos_slvt l=40n nfin=4",
        "evctrl vctrl 0 vmid 0 1",
        "vvihalf vihalf 0 0",
        *[f"vband{bit} band{bit} 0 {value}" for bit, value in zip((4, 3, 2, 1, 0), bits.split())],
        "xvco vctrl vmid vihalf band4 band3 band2 band1 band0 iped irep outp outn vdd_vimult vdd_ring vdd 0 vco_split",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let mult_i = 0",
        *[f"let mult_i = mult_i + @n.xvco.xmult.n{index}[ids]" for index in range(1, 9)],
        "echo \"vi_output_ma = $&@n.xvco.xvi.n2[ids]\"",
        "echo \"vi_output_vgs = $&v(xvco.xvi.pg)\"",
        "echo \"vi_output_vth = $&@n.xvco.xvi.n2[vth]\"",
        "echo \"mult_input_ma = $&mult_i\"",
        "let mult_vsg = v(vdd_vimult) - v(xvco.ivi)",
        "echo \"mult_input_vsg = $&mult_vsg\"",
        "echo \"mult_input_vth = $&@n.xvco.xmult.n1[vth]\"",
        "echo \"vimult_supply = $&i(vvimult)\"",
        "echo \"ring_supply = $&i(vring)\"",
        "echo \"supply_v = $&v(vdd)\"",
        ".endc",
        ".end",
        "",
    ])
    path = Path(run_dir) / "operating_point.sp"
    path.write_text(deck)
    found = spicerun.figures(spicerun.run(path, run_dir))
    needed = ("vi_output_ma", "vi_output_vgs", "vi_output_vth", "mult_input_ma", "mult_input_vsg",
              "mult_input_vth", "vimult_supply", "ring_supply", "supply_v")
    missing = [name for name in needed if name not in found]
    if missing:
        raise spicerun.SimulationError(f"operating point: no value for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="corner for a run by hand")
    parser.add_argument("--run-dir", default="build/run/vco", help="run folder for a run by hand")
    parser.add_argument("--include", action="append", default=[], help="extra netlist to include")
    args = parser.parse_args()

    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = None if under_signoff else (args.corner or "tt")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if under_signoff else Path(args.run_dir)
    _, temperature = spicerun.corner_values(corner)

    # ring current at every band and control voltage
    offsets = (-WINDOW, -SLOPE_STEP, 0.0, SLOPE_STEP, WINDOW)
    points = [(band, offset, 0) for band in range(32) for offset in offsets]
    print(f"operating points at {len(points)} bands and control voltages", flush=True)
    current = dict(zip(points, ring_currents(points, run_dir, corner, args.include)))

    # frequency against ring current, measured with the real loads
    measured = [(band, 0.0) for band in MEASURED_BANDS] + [(0, -WINDOW), (31, WINDOW)]
    print(f"measuring the loaded ring at {len(measured)} points", flush=True)
    windows = [Window(band, offset) for band, offset in measured]
    found = simulate(windows, run_dir, "ring", corner, args.include)
    pairs = sorted((math.log(current[(band, offset, 0)]), math.log(frequency))
                   for (band, offset), frequency in zip(measured, found))
    curve = monotone_curve([x for x, _ in pairs], [y for _, y in pairs])
    print("band  offset V  ring uA  measured GHz")
    for (band, offset), frequency in zip(measured, found):
        print(f"{band:4d}  {offset:+8.3f}  {current[(band, offset, 0)] * 1e6:7.2f}  {frequency / 1e9:12.4f}")

    def ghz(key):
        return math.exp(curve(math.log(current[key]))) / 1e9

    low = [ghz((band, -WINDOW, 0)) for band in range(32)]
    mid = [ghz((band, 0.0, 0)) for band in range(32)]
    high = [ghz((band, WINDOW, 0)) for band in range(32)]
    print("band  f(vmid-0.13)  f(vmid)  f(vmid+0.13)  GHz, from the ring current and the measured curve")
    for band in range(32):
        print(f"{band:4d}  {low[band]:12.4f}  {mid[band]:7.4f}  {high[band]:12.4f}")

    # pick the bands the search can reach
    bands = selectable(mid)
    band_4ghz = min(range(32), key=lambda band: abs(mid[band] - NOMINAL_RATIO * FREF / 1e9))
    print(f"selectable bands: {' '.join(str(band) for band in bands)}", flush=True)

    # slope at vmid, and the pull with vihalf
    alpha_kappa = {}
    for band in bands:
        below, above = ghz((band, -SLOPE_STEP, 0)), ghz((band, SLOPE_STEP, 0))
        alpha_kappa[band] = math.log(above / below) / (2 * SLOPE_STEP)
    kvco = (ghz((band_4ghz, SLOPE_STEP, 0)) - ghz((band_4ghz, -SLOPE_STEP, 0))) * 1e9 / (2 * SLOPE_STEP)
    halved = [(band_4ghz, offset, 1) for offset in (-WINDOW, 0.0, WINDOW)]
    current.update(zip(halved, ring_currents(halved, run_dir, corner, args.include)))
    half_low, half_mid, half_high = (ghz(key) for key in halved)
    pull_vihalf = 100 * (half_high - half_low) / 2 / half_mid

    # range and pull over the selectable bands
    cover_low, cover_high = coverage(bands, low, high)
    ratios = [(high[band] - low[band]) / (mid[band + 1] - mid[band]) for band in bands if band < 31]
    if any(mid[band + 1] <= mid[band] for band in bands if band < 31):
        print("a band is not faster than the one below it")
    pull_over_step = min(ratios)

    # operating point at the 4 GHz band
    print(f"operating point at band {band_4ghz}", flush=True)
    point = operating_point(run_dir, corner, band_4ghz, args.include)
    kelvin = temperature + 273.15
    branches = (
        ("vi output", point["vi_output_ma"], point["vi_output_vgs"] - point["vi_output_vth"]),
        ("mult input", abs(point["mult_input_ma"]), point["mult_input_vsg"] - abs(point["mult_input_vth"])),
    )
    noise = 0.0
    for name, current, overdrive in branches:
        share = 8 * BOLTZMANN * kelvin / (current * overdrive)
        noise += share
        print(f"{name}: {current * 1e3:.3f} mA at {overdrive:.3f} V overdrive, 8kT/(I Veff) = {share:.3e} /Hz")
    supply = point["supply_v"]

    print(f"cover_low_ghz = {cover_low:.4f}")
    print(f"cover_high_ghz = {cover_high:.4f}")
    print(f"pull_over_step = {pull_over_step:.4f}")
    print(f"band0_vmid_ghz = {mid[0]:.4f}")
    print(f"band31_vmid_ghz = {mid[31]:.4f}")
    print(f"alpha_kappa_min = {min(alpha_kappa.values()):.4f}")
    print(f"alpha_kappa_max = {max(alpha_kappa.values()):.4f}")
    print(f"alpha_kappa_spread = {max(alpha_kappa.values()) / min(alpha_kappa.values()):.4f}")
    print(f"pull_vihalf_pct = {pull_vihalf:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"band_4ghz = {band_4ghz}")
    print(f"branch_noise_per_hz = {noise:.4e}")
    print(f"vimult_power_mw = {-point['vimult_supply'] * supply * 1e3:.4f}")
    print(f"ring_power_mw = {-point['ring_supply'] * supply * 1e3:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
