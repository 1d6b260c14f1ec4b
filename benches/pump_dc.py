#!/usr/bin/env python3
"""Charge pump currents and charge per phase error"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

WINDOW = 0.13
MISMATCH_LIMIT_PCT = 5.0
CHARGE_LIMIT_PCT = 5.0
STEP = 0.005

# PFD-like drive: fb edge minus ref edge of each 4 ns cycle, the first one to settle the pump
PERIOD = 4e-9
FIRST = 0.5e-9
RESET = 56e-12
EDGE = 20e-12
ERRORS_PS = (0, 0, 10, -10, 94, -94)
LEAD = 0.4e-9
SMALL_PS = 10
LARGE_PS = 94


def dc_deck(setup, table):
    """Up and down currents against out, one pump per case"""
    body = [
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vout out 0 {vdd/2}",
    ]
    cases = []
    for double in (0, 1):
        for side in ("up", "dn"):
            tag = f"{side}{double}"
            up, upb = ("hi", "0") if side == "up" else ("0", "hi")
            dn, dnb = ("hi", "0") if side == "dn" else ("0", "hi")
            enable = "hi" if double else "0"
            body += [
                f"i{tag} vdd ibias_{tag} 10u",
                f"v{tag} out_{tag} out 0",
                f"x{tag} {up} {upb} {dn} {dnb} ibias_{tag} {enable} out_{tag} vdd 0 cpump",
            ]
            cases.append(tag)
    control = [
        f"dc vout 0.15 {setup.vdd - 0.15 + 1e-6:.6f} {STEP}",
        *spicerun.wrdata_lines(table, [f"i(v{tag})" for tag in cases]),
    ]
    return body, control, cases


def pulse_pwl(starts, widths, high="{vdd}", low="0"):
    """PWL of one pulse a cycle, or its complement when high and low are swapped"""
    points = [(0.0, low)]
    for start, width in zip(starts, widths):
        points += [(start, low), (start + EDGE, high), (start + EDGE + width, high), (start + 2 * EDGE + width, low)]
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def drive_widths(errors_ps):
    """Start and width of up and dn in each cycle, as a type-IV PFD with its reset delay gives them"""
    up_starts, up_widths, dn_starts, dn_widths = [], [], [], []
    for index, error_ps in enumerate(errors_ps):
        reference = FIRST + index * PERIOD
        feedback = reference + error_ps * 1e-12
        reset = max(reference, feedback) + RESET
        up_starts.append(reference)
        up_widths.append(reset - reference)
        dn_starts.append(feedback)
        dn_widths.append(reset - feedback)
    return up_starts, up_widths, dn_starts, dn_widths


def transient_deck(setup, table):
    """Both pump settings driven through inverters with the same up and dn pulses"""
    up_starts, up_widths, dn_starts, dn_widths = drive_widths(ERRORS_PS)
    body = [
        ".subckt driver a y vdd vss",
        "N1 m a vss vss nmos_slvt l=20n nfin=4",
        "N2 m a vdd vdd pmos_slvt l=20n nfin=4",
        "N3 y m vss vss nmos_slvt l=20n nfin=4",
        "N4 y m vdd vdd pmos_slvt l=20n nfin=4",
        ".ends",
        "",
        "vdd vdd 0 {vdd}",
        "vout out 0 {vdd/2}",
        "",
        "* up and dn as the PFD sends them, each with its complement, through two inverters",
        f"vup up_src 0 {pulse_pwl(up_starts, up_widths)}",
        f"vupb upb_src 0 {pulse_pwl(up_starts, up_widths, '0', '{vdd}')}",
        f"vdn dn_src 0 {pulse_pwl(dn_starts, dn_widths)}",
        f"vdnb dnb_src 0 {pulse_pwl(dn_starts, dn_widths, '0', '{vdd}')}",
    ]
    for double in (0, 1):
        enable = "vdd" if double else "0"
        body += [
            "",
            f"* pump with icp2x = {double}",
            *[f"xd{pin}{double} {pin}_src {pin}{double} vdd 0 driver" for pin in ("up", "upb", "dn", "dnb")],
            f"ib{double} vdd ibias{double} 10u",
            f"vm{double} pout{double} out 0",
            f"xcp{double} up{double} upb{double} dn{double} dnb{double} ibias{double} {enable} pout{double} "
            "vdd 0 cpump",
        ]
    stop = FIRST + len(ERRORS_PS) * PERIOD
    control = [
        f"tran 1p {stop:.6e} 0 2p",
        *spicerun.wrdata_lines(table, ["i(vm0)", "i(vm1)"]),
    ]
    return body, control, stop


def mismatch_pct(up, down):
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def worst_mismatch(points, centre, window=WINDOW):
    """Largest up/down mismatch over out within the window around centre, from (out, up, down) points"""
    inside = [mismatch_pct(up, down) for volts, up, down in points if abs(volts - centre) <= window + 1e-9]
    if not inside:
        raise ValueError(f"no sweep point within {window} V of {centre} V")
    return max(inside)


def window_edges(points, limit):
    """Widest run of out voltages around the middle point whose mismatch stays under the limit"""
    middle = len(points) // 2
    if points[middle][1] >= limit:
        return None
    low = high = middle
    while low > 0 and points[low - 1][1] < limit:
        low -= 1
    while high < len(points) - 1 and points[high + 1][1] < limit:
        high += 1
    return points[low][0], points[high][0]


def cycle_charges(time, current, count, first=FIRST, period=PERIOD, lead=LEAD):
    """Charge of each cycle, from lead before its ref edge to the same point of the next cycle"""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for index in range(count):
        start = first + index * period - lead
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"cycle {index} ({start:.4g} to {stop:.4g} s) lies outside the record")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        level = np.interp(grid, time, current)
        charges.append(float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2)))
    return charges


def charge_slopes(charges, errors_ps):
    """Charge per ps of error between +e and -e, for each e, from cycle charges"""
    by_error = {}
    for charge, error in zip(charges, errors_ps):
        by_error[error] = charge
    slopes = {}
    for error in sorted({abs(error) for error in errors_ps if error}):
        if error not in by_error or -error not in by_error:
            raise ValueError(f"no cycle at -{error} ps to pair with +{error} ps")
        slopes[error] = (by_error[error] - by_error[-error]) / (2 * error)
    return slopes


def main():
    setup = spicerun.bench_setup(__doc__, "pump_dc")
    vmid = setup.vdd / 2
    print(f"pump_dc: corner {setup.label}, vdd {setup.vdd} V, {setup.temp} C, "
          f"out 0.15 V to {setup.vdd - 0.15:.3f} V", flush=True)

    # sweep out with each side held on
    table = setup.run_dir / "pump_dc.txt"
    table.unlink(missing_ok=True)
    body, control, cases = dc_deck(setup, table.name)
    spicerun.simulate(setup, "pump_dc", "charge pump up and down currents against out", body, control)
    data = spicerun.read_waves(table, [f"i(v{tag})" for tag in cases])
    sweep = data[next(iter(data))]
    if sweep.size < 10:
        raise spicerun.SimulationError(f"{table}: only {sweep.size} sweep points")

    # currents into out: up sources, dn sinks
    dc_current = {}
    for double in (0, 1):
        points = list(zip(sweep, data[f"i(vup{double})"], -data[f"i(vdn{double})"]))
        at_mid = min(points, key=lambda point: abs(point[0] - vmid))
        worst = worst_mismatch(points, vmid)
        spread = [(volts, mismatch_pct(up, down)) for volts, up, down in points]
        edges = window_edges(spread, MISMATCH_LIMIT_PCT)
        suffix = "" if double == 0 else "_2x"
        dc_current[double] = (at_mid[1], at_mid[2])

        print(f"icp2x {double}:", flush=True)
        print(f"{'out V':>8} {'up uA':>8} {'dn uA':>8} {'mismatch %':>11}")
        for volts, up, down in points[::10]:
            print(f"{volts:8.3f} {up * 1e6:8.2f} {down * 1e6:8.2f} {mismatch_pct(up, down):11.2f}")
        print(f"icp_up_ua{suffix} = {at_mid[1] * 1e6:.3f}")
        print(f"icp_dn_ua{suffix} = {at_mid[2] * 1e6:.3f}")
        print(f"mismatch_pct_max{suffix} = {worst:.3f}")
        if worst >= MISMATCH_LIMIT_PCT:
            print(f"mismatch reaches {worst:.2f} % inside vmid +-{WINDOW} V")
        if edges is None:
            print(f"mismatch reaches {MISMATCH_LIMIT_PCT} % at vmid itself")
        else:
            print(f"window_low_v{suffix} = {edges[0]:.3f}")
            print(f"window_high_v{suffix} = {edges[1]:.3f}")
        if min(at_mid[1], at_mid[2]) <= 0:
            print("pump current has the wrong sign")

    # charge per ps with PFD-like pulses, out held at vmid
    print(f"charge at {', '.join(f'{error:+d}' for error in ERRORS_PS[1:])} ps of error, "
          f"{RESET * 1e12:.0f} ps reset", flush=True)
    table = setup.run_dir / "pump_charge.txt"
    table.unlink(missing_ok=True)
    body, control, stop = transient_deck(setup, table.name)
    spicerun.simulate(setup, "pump_charge", "charge pump driven by PFD-like pulses", body, control)
    data = spicerun.read_waves(table, ["i(vm0)", "i(vm1)"])
    if data["time"][-1] < stop * 0.999:
        raise spicerun.SimulationError(f"{table}: ends at {data['time'][-1]:.4g} s of {stop:.4g} s")
    for double in (0, 1):
        suffix = "" if double == 0 else "_2x"
        charges = cycle_charges(data["time"], data[f"i(vm{double})"], len(ERRORS_PS))
        slopes = charge_slopes(charges[1:], ERRORS_PS[1:])
        expected = (dc_current[double][0] + dc_current[double][1]) / 2 * 1e-12
        for error in ERRORS_PS[1:]:
            print(f"icp2x {double}, {error:+4d} ps: {charges[ERRORS_PS.index(error, 1)] * 1e15:+8.3f} fC")
        print(f"charge_zero_fc{suffix} = {charges[1] * 1e15:.4f}")
        for name, error in (("small", SMALL_PS), ("large", LARGE_PS)):
            gain = 100.0 * slopes[error] / expected
            print(f"charge_per_ps_{name}_fc{suffix} = {slopes[error] * 1e15:.5f}")
            print(f"charge_gain_{name}_pct{suffix} = {gain:.2f}")
            if abs(gain - 100.0) > CHARGE_LIMIT_PCT:
                print(f"charge per ps at {error} ps is {gain:.1f} % of the DC current")

    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    # A missed budget is only named here and the exit stays 0, because the sign-off voids
    # every figure of a bench that exits non-zero and judges the printed figures itself.
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError) as error:
        print(f"pump_dc: {error}", file=sys.stderr)
        sys.exit(1)
