#!/usr/bin/env python3
"""PFD reset delay and lead/lag window"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

PERIOD = 4e-9
START = 1e-9
CYCLES = 3
EDGE = 20e-12

# fb edge relative to ref in ps, and the expected lead and lag levels
CASES = (
    (0, 0, 0),
    (30, 0, 0),
    (-30, 0, 0),
    (90, 1, 0),
    (-90, 0, 1),
)

MEASURES = ("up_rise", "up_fall", "dn_rise", "dn_fall", "lead_v", "lag_v",
            "i_pfd", "i_pump", "i_out")


def deck_text(header, cells, skew_ps):
    last_edge = START + (CYCLES - 1) * PERIOD
    window = last_edge - 0.5e-9
    sample = last_edge + 0.75 * PERIOD
    stop = sample + 0.2e-9
    fb_delay = START + skew_ps * 1e-12
    return f"""* PFD and pump at one phase error: fb {skew_ps:+d} ps from ref
.include "{header}"
.include "{cells}"

.subckt source_driver a y vdd vss
N1 m a vss vss nmos_slvt l=20n nfin=2
N2 m a vdd vdd pmos_slvt l=20n nfin=2
N3 y m vss vss nmos_slvt l=20n nfin=2
N4 y m vdd vdd pmos_slvt l=20n nfin=2
.ends

.subckt logic_load a vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=2
N2 y a vdd vdd pmos_slvt l=20n nfin=2
.ends

* supplies
Vdrv vdrv 0 {{vdd}}
Vpfd vpfd 0 {{vdd}}
Vpump vpump 0 {{vdd}}

* ref and fb through two inverters each
Vref ref_src 0 pulse(0 {{vdd}} {START:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Vfb fb_src 0 pulse(0 {{vdd}} {fb_delay:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Xref_drv ref_src ref vdrv 0 source_driver
Xfb_drv fb_src fb vdrv 0 source_driver

* detector, pump with out held at vmid, controller inputs
Xpfd ref fb up upb dn dnb lead lag vpfd 0 pfd
Ibias vpump ibias 10u
Vout out 0 {{vdd/2}}
Xpump up upb dn dnb ibias 0 out vpump 0 cpump
Xlead_load lead vdrv 0 logic_load
Xlag_load lag vdrv 0 logic_load

.option method=trap
.tran 1p {stop:.4e}

.meas tran up_rise when v(up)='vdd/2' rise=1 td={window:.4e}
.meas tran up_fall when v(up)='vdd/2' fall=1 td={window:.4e}
.meas tran dn_rise when v(dn)='vdd/2' rise=1 td={window:.4e}
.meas tran dn_fall when v(dn)='vdd/2' fall=1 td={window:.4e}
.meas tran lead_v find v(lead) at={sample:.4e}
.meas tran lag_v find v(lag) at={sample:.4e}
.control
set num_threads=1
run
meas tran i_pfd avg i(Vpfd) from={window:.4e} to={window + PERIOD:.4e}
meas tran i_pump avg i(Vpump) from={window:.4e} to={window + PERIOD:.4e}
echo "i_pfd = $&i_pfd"
meas tran i_out avg i(Vout) from={window:.4e} to={window + PERIOD:.4e}
echo "i_pump = $&i_pump"
echo "i_out = $&i_out"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS))
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    corner = args.corner
    vdd, temp = spicerun.corner_values(corner)
    label = corner or os.environ.get("SIGNOFF_CORNER", "signoff")
    run_dir = Path(args.run_dir or os.environ.get("SIGNOFF_DIR")
                   or spicerun.ROOT / "build" / "runs" / f"pfd_window_{label}")
    header, cells = spicerun.prepare(run_dir, corner)
    print(f"pfd_window: corner {label}, vdd {vdd} V, {temp} C, {CYCLES} ref cycles a case", flush=True)

    # run each phase error
    results = {}
    for skew, _, _ in CASES:
        name = f"pfd_window_{'p' if skew >= 0 else 'm'}{abs(skew)}"
        deck = run_dir / f"{name}.sp"
        deck.write_text(deck_text(header, cells, skew))
        print(f"running fb {skew:+d} ps", flush=True)
        found = spicerun.figures(spicerun.run(deck, run_dir))
        missing = [measure for measure in MEASURES if measure not in found]
        if missing:
            raise spicerun.SimulationError(f"{deck.name}: no value for {', '.join(missing)}")
        results[skew] = found

    # judge lead and lag, report pulse widths
    errors = 0
    print(f"{'fb ps':>6} {'up ps':>7} {'dn ps':>7} {'lead':>5} {'lag':>4} {'expected':>9}")
    for skew, lead_expected, lag_expected in CASES:
        found = results[skew]
        up_width = (found["up_fall"] - found["up_rise"]) * 1e12
        dn_width = (found["dn_fall"] - found["dn_rise"]) * 1e12
        lead = int(found["lead_v"] > vdd / 2)
        lag = int(found["lag_v"] > vdd / 2)
        wrong = (lead, lag) != (lead_expected, lag_expected)
        errors += wrong
        print(f"{skew:+6d} {up_width:7.1f} {dn_width:7.1f} {lead:5d} {lag:4d} "
              f"{lead_expected:5d} {lag_expected:3d}{'  wrong' if wrong else ''}")

    # overlap of up and dn at zero phase error
    zero = results[0]
    overlap = min(zero["up_fall"], zero["dn_fall"]) - max(zero["up_rise"], zero["dn_rise"])
    power_pfd = -zero["i_pfd"] * vdd * 1e6
    power_pump = -zero["i_pump"] * vdd * 1e6
    print(f"reset_delay_ps = {overlap * 1e12:.2f}")
    print(f"lead_lag_errors = {errors}")
    print(f"pfd_power_uw = {power_pfd:.2f}")
    print(f"pump_power_uw = {power_pump:.2f}")

    # net pump charge a cycle at zero error, positive into out
    print(f"pump_charge_fc = {zero['i_out'] * PERIOD * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SimulationError as error:
        print(f"pfd_window: {error}", file=sys.stderr)
        sys.exit(1)
