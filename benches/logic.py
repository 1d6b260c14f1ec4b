#!/usr/bin/env python3
"""Logic bench: the controller closed around a behavioural PLL"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

ROOT = spicerun.ROOT
LOGIC = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
FREF_GHZ = 0.25

# residual budget, half a step at band 0 and one count in 40
RESIDUAL_LIMIT_PCT = 7.5

CHECK = re.compile(r"^check (\S+) (pass|FAIL) \((.*)\)$")

# the stop that the deck asks for when the sequence is done
PAUSE = "doAnalyses: pause requested"


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    sequence: str
    n: int
    f0_ghz: float
    tstop_us: float
    alpha: float = 0.8
    kappa: float = 1.2
    pump: float = 1.0
    band: int = -1
    residual_limit_pct: float = None
    sweep: bool = False
    step_ps: int = 20


def divide_ratio(ndiv):
    """Ratio D of the second divider for an ndiv code; refused codes keep 10"""
    return ndiv + 6 if ndiv <= 4 else 10


def divider_states():
    """State file of the XSPICE d_state divider by D = ndiv + 6

    Each D has its own states so that the output depends on the state alone.
    fb is high for the first D // 2 states of a period. The reset state 99
    and a run of low states lead into the first low state, so that the first
    rising edge after reset comes a whole period, D input edges, later.
    """

    def state(ratio, position):
        return 20 * (ratio - 6) + position

    rows = []
    for ratio in range(6, 11):
        for position in range(ratio):
            rows.append((state(ratio, position), position < ratio // 2, position))
        for position in range(11, 10 + ratio // 2):
            rows.append((state(ratio, position), False, position))
    rows.append((99, False, 10))

    lines = []
    for number, high, position in rows:
        for code in range(8):
            ratio = divide_ratio(code)
            if position < 10:
                following = state(ratio, position + 1) if position + 1 < ratio else state(ratio, 0)
            elif position + 1 < 10 + ratio // 2:
                following = state(ratio, position + 1)
            else:
                following = state(ratio, ratio // 2)
            inputs = " ".join(str((code >> bit) & 1) for bit in (2, 1, 0))
            head = f"{number} {'1s' if high else '0s'} " if code == 0 else "   "
            lines.append(f"{head}{inputs} -> {following}")
    return "\n".join(lines) + "\n"


def band_ratio(band, alpha):
    return ((8 + band) / 8) ** alpha


def f0_between(n, band, fraction, alpha=0.8):
    """f0 that puts N x fref a fraction of the way from band to band + 1"""
    low = band_ratio(band, alpha)
    high = band_ratio(band + 1, alpha)
    return n * FREF_GHZ / (low + fraction * (high - low))


def residual_pct(kept_ghz, n):
    """Distance of the kept band at vmid from N x fref, in percent"""
    target = n * FREF_GHZ
    if not kept_ghz > 0:
        raise ValueError(f"kept frequency must be positive, got {kept_ghz}")
    return 100 * abs(kept_ghz - target) / target


def parse_checks(log, name):
    """Checks of one sequence: (checks, failed, lines of the failed checks)

    The totals that the sequence prints must agree with its check lines,
    and its done line must be there, or the log counts as damaged.
    """
    lines = log.splitlines()
    results = [CHECK.match(line) for line in lines]
    results = [match for match in results if match]
    totals = {}
    for line in lines:
        match = re.match(rf"^{re.escape(name)} (checks|failed) = (\d+)$", line)
        if match:
            totals[match.group(1)] = int(match.group(2))

    # check the totals against the lines
    if f"{name} done" not in lines:
        raise ValueError(f"sequence {name} did not finish")
    if set(totals) != {"checks", "failed"}:
        raise ValueError(f"sequence {name} printed no totals")
    failed = [match.group(0) for match in results if match.group(2) == "FAIL"]
    if totals["checks"] != len(results) or totals["failed"] != len(failed):
        raise ValueError(
            f"sequence {name} reports {totals['checks']} checks and {totals['failed']} failed, "
            f"but printed {len(results)} and {len(failed)}"
        )
    if not results:
        raise ValueError(f"sequence {name} made no check")
    return len(results), len(failed), failed


def parse_unknown(log):
    """unknown_outputs of the reset test"""
    if "reset done" not in log.splitlines():
        raise ValueError("reset test did not finish")
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    if len(found) != 1:
        raise ValueError("reset test printed no single unknown_outputs line")
    return int(found[0])


def cases():
    nominal = 2.5
    sweep = [(16, 0, 0.5), (16, 0, 0.3), (16, 0, 0.7), (16, 1, 0.5), (16, 3, 0.5), (16, 7, 0.5), (12, 0, 0.5), (20, 30, 0.5)]
    fast_alpha = 0.85
    listed = [
        Case("main", "main", 16, nominal, 20.0),
        Case("unreachable", "unreachable", 16, 0.7 * 16 * FREF_GHZ / band_ratio(31, 0.8), 2.5, step_ps=30),
        Case("end_band_12", "end_band", 12, 1.07 * 12 * FREF_GHZ, 4.0, band=0),
        Case("end_band_20", "end_band", 20, 0.93 * 20 * FREF_GHZ / band_ratio(31, 0.8), 4.0, band=31),
        Case("no_lock", "no_lock", 16, nominal, 9.0, pump=0.0, step_ps=30),
        Case(
            "vihalf",
            "vihalf",
            16,
            f0_between(16, 0, 0.5, fast_alpha),
            6.0,
            alpha=fast_alpha,
            residual_limit_pct=100 * (band_ratio(1, fast_alpha) - 1) / 2 + 100 / 160,
        ),
    ]
    for n, band, fraction in sweep:
        listed.append(
            Case(
                f"sweep_{n}_{band}_{round(fraction * 10)}",
                "sweep",
                n,
                f0_between(n, band, fraction),
                2.5,
                residual_limit_pct=RESIDUAL_LIMIT_PCT,
                sweep=True,
                step_ps=30,
            )
        )
    return listed


def compile_all(run_dir):
    """Compile the oscillator and the three Icarus images in the run folder"""
    sources = [str(LOGIC / "timescale.sv")] + [str(path) for path in sorted(RTL.glob("*.sv"))]
    if len(sources) < 2:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    commands = [
        ["openvaf", str(LOGIC / "oscillator.va"), "-o", "oscillator.osdi"],
        ["iverilog", "-g2012", "-I", str(LOGIC), "-s", "logic_cosim", "-o", "cosim.vvp", *sources, str(LOGIC / "cosim_top.sv")],
        ["iverilog", "-g2012", "-I", str(LOGIC), "-s", "sequence_tb", "-o", "sequence.vvp", *sources, str(LOGIC / "sequence_tb.sv")],
        ["iverilog", "-g2012", "-I", str(LOGIC), "-s", "reset_tb", "-o", "reset.vvp", *sources, str(LOGIC / "reset_tb.sv")],
    ]
    for command in commands:
        print("compiling:", " ".join(Path(part).name if "/" in part else part for part in command), flush=True)
        result = subprocess.run(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed:\n{result.stdout}")
    (run_dir / "divider_states.txt").write_text(divider_states())
    (run_dir / ".spiceinit").write_text("osdi oscillator.osdi\nset num_threads=1\n")


def run_icarus(image, run_dir):
    result = subprocess.run(["vvp", "-n", image], cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / (Path(image).stem + ".log")).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"vvp {image} exited {result.returncode}")
    return result.stdout


def run_case(case, template, run_dir):
    """One ngspice run of a sequence; returns its log"""
    plusargs = [f'"+case_{case.sequence}"', f'"+n{case.n}"']
    if case.band >= 0:
        plusargs.append(f'"+band{case.band}"')
    deck = (
        template.replace("@F0@", f"{case.f0_ghz:.6f}g")
        .replace("@ALPHA@", f"{case.alpha}")
        .replace("@KAPPA@", f"{case.kappa}")
        .replace("@PUMP@", f"{case.pump}")
        .replace("@TSTOP@", f"{case.tstop_us}u")
        .replace("@STEP@", f"{case.step_ps}p")
        .replace("@PLUSARGS@", " ".join(plusargs))
    )
    if "@" in deck:
        raise BenchError(f"deck template has an unfilled field: {re.search(r'@[A-Z0-9]+@', deck).group(0)}")
    path = run_dir / f"{case.name}.cir"
    path.write_text(f"* Logic bench case {case.name}\n" + deck.split("\n", 1)[1])

    # keep stderr apart, because its progress lines have no newline and would cut into the checks
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (run_dir / f"{case.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}")
    spice_errors(result.stdout + "\n" + result.stderr)
    return result.stdout


def spice_errors(log):
    """Return the log, or raise on the first failure message of ngspice

    The stop that ends a finished sequence is the one message allowed. A run
    that reaches its end time without it has not finished its sequence.
    """
    lines = log.splitlines()
    if lines.count(PAUSE) != 1:
        raise BenchError("the run ended without the stop of a finished sequence")
    text = "\n".join(line for line in lines if line != PAUSE)
    for pattern in spicerun.FAILURE_PATTERNS:
        match = re.search(pattern, text, re.I | re.M)
        if match:
            raise BenchError(f"ngspice reported '{match.group(0).strip()}'")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "run")))
    parser.add_argument("--only", nargs="*", help="run these co-simulation cases alone")
    args = parser.parse_args()

    started = time.process_time()
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    failures = 0
    unknown = None
    residuals = []

    compile_all(run_dir)

    # run the behavioural sequences and the reset test in Icarus
    print("running the sequences in Icarus", flush=True)
    try:
        checks, failed, lines = parse_checks(run_icarus("sequence.vvp", run_dir), "sequence")
        print(f"  {checks} checks, {failed} failed")
        for line in lines:
            print(f"  {line}")
        failures += failed
    except (BenchError, ValueError) as error:
        print(f"  the sequences could not be judged: {error}")
        failures += 1

    print("running the reset test in Icarus", flush=True)
    try:
        unknown = parse_unknown(run_icarus("reset.vvp", run_dir))
        print(f"  {unknown} output bits unknown after reset")
    except (BenchError, ValueError) as error:
        print(f"  reset test could not be judged: {error}")
        failures += 1

    # run the co-simulation cases
    template = (LOGIC / "loop.cir").read_text()
    for case in cases():
        if args.only and case.name not in args.only:
            continue
        print(f"running {case.name} through d_cosim (N = {case.n}, f0 = {case.f0_ghz:.4f} GHz)", flush=True)
        try:
            log = run_case(case, template, run_dir)
            checks, failed, lines = parse_checks(log, case.sequence)
            print(f"  {checks} checks, {failed} failed")
            for line in lines:
                print(f"  {line}")
            failures += failed
            if case.residual_limit_pct is not None:
                figures = spicerun.figures(log)
                if "fkept" not in figures:
                    raise ValueError("no fkept measure in the log")
                residual = residual_pct(figures["fkept"], case.n)
                verdict = "pass" if residual <= case.residual_limit_pct else "FAIL"
                print(f"  residual {residual:.2f} % against {case.residual_limit_pct:.2f} %: {verdict}")
                if verdict == "FAIL":
                    failures += 1
                if case.sweep:
                    residuals.append(residual)
        except (spicerun.SimulationError, BenchError, ValueError) as error:
            print(f"  {case.name} could not be judged: {error}")
            failures += 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime

    print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if residuals:
        print(f"worst_residual_pct = {max(residuals):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    # The figures above are judged by the rows logic_bench and logic_reset;
    # failed checks are a figure, not a crash. Only a figure that could not
    # be produced makes the command fail.
    if unknown is None or (not args.only and not residuals):
        sys.exit(1)


if __name__ == "__main__":
    main()
