#!/usr/bin/env python3
"""PFD reset delay and lead/lag window"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

# A 2 ns reference period keeps the run short. The detector's own delays are
# under 100 ps, so lead, lag and the reset delay do not depend on it.
PERIOD = 2e-9
FIRST = 0.5e-9
EDGE = 20e-12

# steps of 2 ps stall ngspice on a ref edge at ff
MAX_STEP = "1p"
RESET_LIMITS_PS = (40.0, 80.0)

# fb edge relative to ref in ps, and the lead and lag levels expected, one reference cycle each
CASES = (
    (0, 0, 0),
    (30, 0, 0),
    (-30, 0, 0),
    (90, 1, 0),
    (-90, 0, 1),
)
ZERO = 0


def edge_pwl(starts):
    """A clock that rises at each start and falls half a period later"""
    points = [(0.0, "0")]
    for start in starts:
        points += [(start, "0"), (start + EDGE, "{vdd}"), (start + PERIOD / 2, "{vdd}"),
                   (start + PERIOD / 2 + EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def cycle_window(index):
    """Start of a cycle's search window, its lead/lag sample and its end"""
    reference = FIRST + index * PERIOD
    return reference - 0.3e-9, reference + 0.75 * PERIOD, reference - 0.3e-9 + PERIOD


def deck(setup):
    references = [FIRST + index * PERIOD for index in range(len(CASES))]
    feedbacks = [reference + skew * 1e-12 for reference, (skew, _, _) in zip(references, CASES)]
    stop = cycle_window(len(CASES) - 1)[2]
    body = [
        ".subckt source_driver a y vdd vss",
        "N1 m a vss vss nmos_slvt l=20n nfin=2",
        "N2 m a vdd vdd pmos_slvt l=20n nfin=2",
        "N3 y m vss vss nmos_slvt l=20n nfin=2",
        "N4 y m vdd vdd pmos_slvt l=20n nfin=2",
        ".ends",
        "",
        ".subckt logic_load a vdd vss",
        "N1 y a vss vss nmos_slvt l=20n nfin=2",
        "N2 y a vdd vdd pmos_slvt l=20n nfin=2",
        ".ends",
        "",
        "* supplies",
        "vdrv vdrv 0 {vdd}",
        "vpfd vpfd 0 {vdd}",
        "vpump vpump 0 {vdd}",
        "",
        "* ref and fb through two inverters each, fb moved by the skew of each cycle",
        f"vref ref_src 0 {edge_pwl(references)}",
        f"vfb fb_src 0 {edge_pwl(feedbacks)}",
        "xref_drv ref_src ref vdrv 0 source_driver",
        "xfb_drv fb_src fb vdrv 0 source_driver",
        "",
        "* detector, pump with out held at vmid, controller inputs",
        "xpfd ref fb up upb dn dnb lead lag vpfd 0 pfd",
        "ibias vpump ibias 10u",
        "vout out 0 {vdd/2}",
        "xpump up upb dn dnb ibias 0 out vpump 0 cpump",
        "xlead_load lead vdrv 0 logic_load",
        "xlag_load lag vdrv 0 logic_load",
    ]
    control = [f"tran 1p {stop:.6e} 0 {MAX_STEP}"]
    for index in range(len(CASES)):
        start, sample, _ = cycle_window(index)
        for pin in ("up", "dn"):
            control.append(f"meas tran {pin}_rise{index} when v({pin})={setup.vdd / 2:.6g} rise=1 td={start:.6e}")
            control.append(f"meas tran {pin}_fall{index} when v({pin})={setup.vdd / 2:.6g} fall=1 td={start:.6e}")
        control.append(f"meas tran lead{index} find v(lead) at={sample:.6e}")
        control.append(f"meas tran lag{index} find v(lag) at={sample:.6e}")
    return body, control


def reset_overlap(found, index):
    """Time that up and dn are both high in one cycle"""
    return (min(found[f"up_fall{index}"], found[f"dn_fall{index}"])
            - max(found[f"up_rise{index}"], found[f"dn_rise{index}"]))


def lead_lag_errors(found, vdd, cases=CASES):
    """Cycles whose lead or lag differs from the expected level, with each cycle's levels"""
    errors = []
    levels = []
    for index, (_, lead_expected, lag_expected) in enumerate(cases):
        lead = int(found[f"lead{index}"] > vdd / 2)
        lag = int(found[f"lag{index}"] > vdd / 2)
        levels.append((lead, lag))
        if (lead, lag) != (lead_expected, lag_expected):
            errors.append(index)
    return errors, levels


def main():
    setup = spicerun.bench_setup(__doc__, "pfd_window")
    vdd = setup.vdd
    print(f"pfd_window: corner {setup.label}, vdd {vdd} V, {setup.temp} C, "
          f"{len(CASES)} reference cycles in one run", flush=True)

    # run every phase error in one transient
    body, control = deck(setup)
    log = spicerun.simulate(setup, "pfd_window", "PFD and pump over a set of phase errors", body, control)
    found = spicerun.figures(log)
    names = [f"{pin}_{edge}{index}" for index in range(len(CASES)) for pin in ("up", "dn")
             for edge in ("rise", "fall")]
    names += [f"{level}{index}" for index in range(len(CASES)) for level in ("lead", "lag")]
    spicerun.need(found, names, "pfd_window")

    # judge lead and lag, report pulse widths
    errors, levels = lead_lag_errors(found, vdd)
    print(f"{'fb ps':>6} {'up ps':>7} {'dn ps':>7} {'lead':>5} {'lag':>4} {'expected':>9}")
    for index, (skew, lead_expected, lag_expected) in enumerate(CASES):
        up_width = (found[f"up_fall{index}"] - found[f"up_rise{index}"]) * 1e12
        dn_width = (found[f"dn_fall{index}"] - found[f"dn_rise{index}"]) * 1e12
        lead, lag = levels[index]
        print(f"{skew:+6d} {up_width:7.1f} {dn_width:7.1f} {lead:5d} {lag:4d} "
              f"{lead_expected:5d} {lag_expected:3d}{'  wrong' if index in errors else ''}")

    # overlap of up and dn at zero phase error
    overlap = reset_overlap(found, ZERO) * 1e12
    print(f"reset_delay_ps = {overlap:.2f}")
    print(f"lead_lag_errors = {len(errors)}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")

    # A missed budget is only named here and the exit stays 0, because the sign-off voids
    # every figure of a bench that exits non-zero and judges the printed figures itself.
    if errors:
        print(f"lead or lag wrong in {len(errors)} of {len(CASES)} cycles", file=sys.stderr)
    if not RESET_LIMITS_PS[0] <= overlap <= RESET_LIMITS_PS[1]:
        print(f"reset delay {overlap:.1f} ps outside {RESET_LIMITS_PS[0]:g} to {RESET_LIMITS_PS[1]:g} ps",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError) as error:
        print(f"pfd_window: {error}", file=sys.stderr)
        sys.exit(1)
