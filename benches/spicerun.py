"""ngspice runs for the benches"""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

# process, supply, temperature, resistor and capacitor scale
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
}

# ngspice 45 prints a failed measure as "Error: measure  name  when(WHEN) : out of interval"
# followed by the measure line itself and "failed!"
FAILURE_PATTERNS = (
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"doAnalyses: .*",
    r"^\s*Error[: ].*",
    r"error on line",
    r"could not find",
    r"unknown subckt",
    r"no such vector",
    r"^\s*\.?meas(?:ure)?\s+\w+\s+\S+.*\bfailed!?\s*$",
)

# the measure named by each failure line
MEASURE_FAILURES = (
    re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.I | re.M),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*\bfailed!?\s*$", re.I | re.M),
)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

DOT_ANALYSIS = re.compile(r"^\s*\.(tran|dc|ac|op|noise|pz|tf|sens|disto|pss|sp)\b", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where and at which corner a bench runs"""

    run_dir: Path
    corner: str
    label: str
    vdd: float
    temp: float
    header: Path
    cells: Path
    options: object = None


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


def corner_scale(name, corner=None):
    """res_scale or cap_scale of the corner in use"""
    if corner is None and f"SIGNOFF_{name.upper()}" in os.environ:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    _, _, _, res_scale, cap_scale = CORNERS[corner or "tt"]
    return {"res_scale": res_scale, "cap_scale": cap_scale}[name]


def prepare(run_dir, corner=None, build=None):
    """Make the run folder and return its header and cell netlist files.

    Under the sign-off tool the files it wrote are used as they are. A run by
    hand writes the same two files for the corner named.
    """
    # decks run inside run_dir, so every path they include must be absolute
    run_dir = Path(run_dir).resolve()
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


def bench_setup(description, name, argv=None, build_option=False, extra=()):
    """Parse a bench's options and prepare its run folder.

    Under the sign-off tool (SIGNOFF_DIR set and no --corner) the bench runs
    in SIGNOFF_DIR on the tool's header and netlist. By hand it runs at the
    corner named, tt by default, in build/runs/NAME_CORNER. Each entry of
    extra is an option name and its add_argument keywords, and the parsed
    options come back as setup.options.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--run-dir")
    if build_option:
        parser.add_argument("--build", help="folder of built cell netlists (default build/cells)")
    for option, keywords in extra:
        parser.add_argument(option, **keywords)
    args = parser.parse_args(argv)

    # pick the corner and the folder
    signoff = bool(os.environ.get("SIGNOFF_DIR")) and not args.corner
    corner = None if signoff else (args.corner or "tt")
    label = os.environ.get("SIGNOFF_CORNER", "signoff") if signoff else corner
    if args.run_dir:
        run_dir = Path(args.run_dir)
    elif signoff:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = ROOT / "build" / "runs" / f"{name}_{corner}"

    header, cells = prepare(run_dir, corner, getattr(args, "build", None))
    vdd, temp = corner_values(corner)
    return Setup(run_dir.resolve(), corner, label, vdd, temp, header, cells, args)


def deck_text(title, includes, body, control, options=("method=trap",)):
    """A batch deck: title, includes, circuit, and one .control block"""
    lines = [f"* {title}", ""]
    lines += [f'.include "{path}"' for path in includes]
    lines += [""]
    if options:
        lines.append(".option " + " ".join(options))
    lines += [*body, "", ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def wrdata_lines(file_name, vectors):
    """Control lines that write vectors with one time column and a header"""
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {file_name} {' '.join(vectors)}",
    ]


def average_line(name, expression, start, stop, run_stop):
    """A meas avg line whose window lies inside the run"""
    # ngspice clips a window that runs past the end without a word
    if not 0 <= start < stop <= run_stop:
        raise SimulationError(f"{name}: window {start:.4g} to {stop:.4g} s lies outside the run of {run_stop:.4g} s")
    return f"meas tran {name} avg {expression} from={start:.6e} to={stop:.6e}"


def check_deck(text, name="deck"):
    """Refuse a deck that would run its analysis twice"""
    in_control = False
    dot_analysis = None
    control_run = False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            in_control = True
        elif stripped.startswith(".endc"):
            in_control = False
        elif in_control and stripped == "run":
            control_run = True
        elif not in_control and DOT_ANALYSIS.match(line):
            dot_analysis = stripped.split()[0]
    if dot_analysis and control_run:
        raise SimulationError(f"{name}: {dot_analysis} in the netlist and run in .control run the analysis twice")


def failed_measures(log):
    """Names of the measures that ngspice reports as failed"""
    names = set()
    for pattern in MEASURE_FAILURES:
        names.update(match.group(1).lower() for match in pattern.finditer(log))
    return names


def run(deck, run_dir, may_fail=()):
    """Run one deck in batch mode and return its log, failing on any error.

    A measure named in may_fail may fail without voiding the run. Its value
    is then missing from figures(), and the caller must allow for that.
    """
    run_dir = Path(run_dir)
    deck = Path(deck)
    check_deck(deck.read_text(), deck.name)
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

    # allow only the measures that the caller expects to fail
    allowed = {name.lower() for name in may_fail}
    failed = failed_measures(result.stdout)
    if failed - allowed:
        raise SimulationError(f"{deck.name}: measure {', '.join(sorted(failed - allowed))} failed; see {log_path}")
    text = result.stdout
    if failed:
        text = "\n".join(line for line in text.splitlines()
                         if not any(pattern.match(line) for pattern in MEASURE_FAILURES))

    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, text, re.I | re.M)
        if match:
            raise SimulationError(f"{deck.name}: '{match.group(0).strip()}'; see {log_path}")
    return result.stdout


# Shunts from every node to ground, largest first, for an operating point that fails.
# At -40 C the slow devices leak so little that a node between two off devices has no
# DC solution in ngspice, and gmin stepping does not reach one.
SHUNTS = (1e14, 1e12, 1e10)


def run_operating_point(deck, run_dir, may_fail=(), shunts=SHUNTS):
    """Run a deck, and once more with each shunt in turn while it fails"""
    deck = Path(deck)
    try:
        return run(deck, run_dir, may_fail)
    except SimulationError as error:
        first = error
    text = deck.read_text()
    if "\n.control" not in text:
        raise SimulationError(f"{deck.name}: no control block for a shunted rerun") from first
    for ohms in shunts:
        print(f"{deck.name}: no operating point, again with {ohms:.0e} ohm from every node to ground", flush=True)
        shunted = deck.with_name(f"{deck.stem}_shunt{ohms:.0e}{deck.suffix}")
        shunted.write_text(text.replace("\n.control", f"\n.option rshunt={ohms:.0e}\n.control", 1))
        try:
            return run(shunted, run_dir, may_fail)
        except SimulationError:
            continue
    raise first


def simulate(setup, name, title, body, control, includes=(), may_fail=(), options=("method=trap",)):
    """Write a deck on the setup's header and cells, run it, return its log"""
    text = deck_text(title, [setup.header, setup.cells, *includes], body, control, options)
    path = Path(setup.run_dir) / f"{name}.sp"
    path.write_text(text)
    return run(path, setup.run_dir, may_fail)


def figures(log):
    """Every 'name = number' line of a log, the last value of each name"""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, where):
    """The named figures, failing on any that is missing"""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def read_waves(path, names=()):
    """Vectors of a wrdata file, failing on a damaged file or a missing vector"""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform written: {path}")
    try:
        data = measure.read_wrdata(path)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    missing = [name for name in names if name not in data]
    if missing:
        raise SimulationError(f"{path}: no vector {', '.join(missing)}")
    return data


def cpu_seconds():
    """CPU time of this process and every simulation it has run"""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def inline_includes(path, seen=None):
    """Text of a netlist with every .include replaced by the file's own text"""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise SimulationError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.exists():
        raise SimulationError(f"netlist not found: {path}")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].lower() == ".include":
            target = Path(fields[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(inline_includes(target, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def with_mismatch(netlist, subckts, seed, sigma=0.02):
    """Netlist text with a seeded delvtrand on every device of the named subcircuits.

    Each N instance inside one of the subcircuits gets its own normal draw of
    sigma volts, in the order the instances appear, so a seed always gives
    the same offsets to the same devices.
    """
    import numpy as np

    generator = np.random.default_rng(seed)
    wanted = {name.lower() for name in subckts}
    found = set()
    current = None
    lines = []
    for line in inline_includes(netlist).splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            current = fields[1].lower()
            found.add(current)
        elif keyword == ".ends":
            current = None
        elif current in wanted and keyword.startswith("n"):
            if "delvtrand" in line.lower():
                raise SimulationError(f"{fields[0]} in {current} already has a delvtrand")
            line = f"{line} delvtrand={generator.normal(0.0, sigma):.6f}"
        lines.append(line)
    missing = wanted - found
    if missing:
        raise SimulationError(f"{netlist}: no subcircuit {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"
