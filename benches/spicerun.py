"""ngspice runs for the benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# process, supply, temperature, resistor and capacitor scale
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
}

FAILURE_PATTERNS = (
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"doAnalyses: .*",
    r"^Error[: ]",
    r"error on line",
    r"could not find",
    r"unknown subckt",
    r"no such vector",
    r"measure .* failed",
)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def corner_header(corner):
    process, vdd, temp, res_scale, cap_scale = CORNERS[corner]
    return (
        f"* {corner}\n"
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{process}.pm\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param res_scale={res_scale}\n"
        f".param cap_scale={cap_scale}\n"
    )


def corner_values(corner=None):
    """Supply and temperature of the corner in use"""
    if corner is None and "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    _, vdd, temp, _, _ = CORNERS[corner or "tt"]
    return vdd, temp


def prepare(run_dir, corner=None, build=None):
    """Make the run folder and return its header and cell netlist files.

    Under the sign-off tool the files it wrote are used as they are; a run by
    hand writes the same two files for the corner named.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    corner = corner or "tt"
    header = run_dir / "header.spice"
    header.write_text(corner_header(corner))
    cells = sorted((Path(build) if build else ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        raise SimulationError("no built cells: run make cells first")
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join(f'.include "{cell}"\n' for cell in cells))
    return header, netlist


def run(deck, run_dir):
    """Run one deck in batch mode and return its log, failing on any error"""
    run_dir = Path(run_dir)
    deck = Path(deck)
    log_path = run_dir / (deck.stem + ".log")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=run_dir,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log_path}")
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, result.stdout, re.I | re.M)
        if match:
            raise SimulationError(f"{deck.name}: '{match.group(0).strip()}'; see {log_path}")
    return result.stdout


def figures(log):
    """Every 'name = number' line of a log, the last value of each name"""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
