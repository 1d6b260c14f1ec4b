#!/usr/bin/env python3
"""Ring start under mismatch probe"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import duty  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT

# the matched band closest to 5 GHz at vmid; at ss band 31 reaches only 4.19 GHz there
BANDS = {"tt": 25, "ss": 31, "ff": 16}

RUN_NS = 4.0
WINDOW_NS = 2.0
KICK_V = 0.1
MAX_STEPS = (4e-12, 2e-12, 1e-12)
LEAST_SWING = 0.1

# operating point nodes printed for each seed
OP_NODES = ("xvco.vbp", "xvco.vbn", "outp", "outn", "xvco.xd1.tail", "xvco.xrep.rep")


def cell_netlist(build):
    """The bench's cells, one file after another as the sign-off tool writes them, and the VCO level"""
    cells = "".join((Path(build) / f"{cell}.spice").read_text() for cell in duty.CELL_ORDER)
    return cells + (ROOT / "spice/vco.spice").read_text()


def oscillation(time, outp, outn, start):
    """Frequency over the whole cycles after start, or 0 when the ring is still"""
    keep = time >= start
    difference = (outp - outn)[keep]
    swing = float(difference.max() - difference.min())
    if swing < LEAST_SWING:
        return 0.0, swing
    rising = duty.measure.edge_times(time[keep], difference, 0.0, "rising")
    if rising.size < 2:
        return 0.0, swing
    return float((rising.size - 1) / (rising[-1] - rising[0])), swing


def kicked_run(setup, cut, band, op, name, title, offset=0.0):
    """Frequency and swing of a run from an operating point with the ring kicked"""
    state = dict(op, outp=op["outp"] + KICK_V, outn=op["outn"] - KICK_V, offset=offset)
    state["vctrl_src"] = state["vmid"] + offset
    body = duty.circuit(f"voffset offset 0 {offset:.6f}") + duty.pin_lines(band) + ["", "* start state"]
    body += duty.ic_lines(state)

    # take a finer step after a stop on 'timestep too small'; the divide-by-2 behind the
    # input buffer has no operating point of its own, so it is left out
    path = setup.run_dir / f"{name}.txt"
    for max_step in MAX_STEPS:
        path.unlink(missing_ok=True)
        control = [f"tran 1p {RUN_NS * 1e3:.0f}p 0 {max_step:.3e}",
                   *spicerun.wrdata_lines(path.name, ["v(outp)", "v(outn)"])]
        try:
            duty.simulate(setup, name, title, body, control, cut)
            break
        except duty.StepTooLarge:
            if max_step == MAX_STEPS[-1]:
                raise
    waves = spicerun.read_waves(path, ["time", "v(outp)", "v(outn)"])
    return oscillation(waves["time"], waves["v(outp)"], waves["v(outn)"], (RUN_NS - WINDOW_NS) * 1e-9)


def probe(base, corner, band, seed):
    """Operating point and a kicked run of one seed; seed 0 is the matched circuit"""
    run_dir = base / f"seed{seed:02d}"
    header, _ = spicerun.prepare(run_dir, corner)
    matched = run_dir / "cells_matched.spice"
    matched.write_text(cell_netlist(ROOT / "build/cells"))
    cells = run_dir / "cells.spice"
    cells.write_text(spicerun.with_mismatch(matched, duty.CELLS, seed, duty.SIGMA_V) if seed else matched.read_text())
    vdd, temp = spicerun.corner_values(corner)
    setup = spicerun.Setup(run_dir.resolve(), corner, corner, vdd, temp, header, cells.resolve())
    _, cut = duty.level_files(setup)
    op = duty.operating_point(setup, cut, band, 0.0, "op")

    frequency, swing = kicked_run(setup, cut, band, op, "ring", f"ring probe: seed {seed}, band {band}")
    return seed, frequency, swing, {node: op.get(node, float("nan")) for node in OP_NODES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), default="tt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--seeds", default="1-20")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    band = BANDS[args.corner] if args.band is None else args.band
    first, _, last = args.seeds.partition("-")
    seeds = [0, *range(int(first), int(last or first) + 1)]
    base = Path(args.run_dir or ROOT / "build/ring_mismatch" / args.corner).resolve()
    print(f"ring probe: corner {args.corner}, band {band}, vctrl at vmid, seeds {seeds[1]} to {seeds[-1]}", flush=True)

    # run the seeds, a few at a time
    results = {}
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(probe, base, args.corner, band, seed) for seed in seeds]
        for job in concurrent.futures.as_completed(jobs):
            try:
                seed, frequency, swing, op = job.result()
            except spicerun.SimulationError as error:
                print(f"failed: {error}", flush=True)
                failed += 1
                continue
            results[seed] = frequency
            state = f"{frequency / 1e9:.3f} GHz" if frequency else "stopped"
            print(f"seed {seed:2d}: {state}, swing {swing:.3f} V, "
                  + ", ".join(f"{node} {value:.4f}" for node, value in op.items()), flush=True)

    # summarize the seeds with mismatch
    running = np.array([value for seed, value in results.items() if seed and value])
    stopped = sorted(seed for seed, value in results.items() if seed and not value)
    if 0 in results:
        print(f"matched_ghz = {results[0] / 1e9:.4f}")
    print(f"stopped_seeds = {len(stopped)}" + (f"  ({', '.join(map(str, stopped))})" if stopped else ""))
    if running.size:
        print(f"freq_min_ghz = {running.min() / 1e9:.4f}")
        print(f"freq_max_ghz = {running.max() / 1e9:.4f}")
        print(f"freq_sigma_pct = {100 * np.std(np.log(running), ddof=1):.2f}")
    print(f"failed_runs = {failed}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 1 if stopped or failed or 0 not in results else 0


if __name__ == "__main__":
    sys.exit(main())
