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


MULTIPLIER = re.compile(r"\s+m\s*=\s*('[^']*'|\{[^}]*\}|\S+)", re.I)


def logical_lines(text):
    """Lines of a netlist with every + continuation joined to the line it continues"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SimulationError("a continuation line opens the netlist")
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line)
    return lines


def placed_subckt(line):
    """Fields of an X line, and the index of the subcircuit it places"""
    fields = re.sub(r"\s*=\s*", "=", line.strip()).split()
    nodes = [index for index, field in enumerate(fields[1:], 1) if "=" not in field and field.lower() != "params:"]
    if not nodes:
        raise SimulationError(f"no subcircuit on the line {line.strip()!r}")
    return fields, nodes[-1]


def split_subckts(lines):
    """Top-level lines and each subcircuit's definition, in the netlist's order"""
    parts = []
    definitions = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {current['name']} is not closed before the next .subckt")
            if len(fields) < 2:
                raise SimulationError(f"no name on the line {line.strip()!r}")
            name = fields[1].lower()
            if name in definitions:
                raise SimulationError(f"subcircuit {name} is defined twice")
            current = {"name": name, "lines": [line]}
            definitions[name] = current
            parts.append(current)
        elif keyword == ".ends":
            if current is None:
                raise SimulationError(f"{line.strip()!r} closes no subcircuit")
            current["lines"].append(line)
            current = None
        elif current is not None:
            current["lines"].append(line)
        else:
            parts.append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {current['name']} has no .ends")
    return parts, definitions


def instance_paths(parts, definitions):
    """Every instance path of each subcircuit, as tuples of instance names

    A subcircuit that nothing in the netlist places is taken to be placed
    once by the deck that includes the netlist, and its path is ().
    """
    children = {}
    for name, definition in definitions.items():
        children[name] = []
        for line in definition["lines"][1:-1]:
            if line.split() and line.split()[0].lower().startswith("x"):
                fields, index = placed_subckt(line)
                child = fields[index].lower()
                if child not in definitions:
                    raise SimulationError(f"{name} places {child}, which the netlist does not define")
                if any(instance == fields[0].lower() for instance, _ in children[name]):
                    raise SimulationError(f"{name} holds two instances named {fields[0]}")
                children[name].append((fields[0].lower(), child))
    top = []
    for part in parts:
        if isinstance(part, str) and part.split() and part.split()[0].lower().startswith("x"):
            fields, index = placed_subckt(part)
            child = fields[index].lower()
            if child not in definitions:
                raise SimulationError(f"the netlist places {child}, which it does not define")
            if any(instance == fields[0].lower() for instance, _ in top):
                raise SimulationError(f"the netlist holds two instances named {fields[0]}")
            top.append((fields[0].lower(), child))

    paths = {name: [] for name in definitions}

    def descend(name, path, above):
        if name in above:
            raise SimulationError(f"subcircuit {name} places itself")
        paths[name].append(path)
        for instance, child in children[name]:
            descend(child, path + (instance,), above | {name})

    placed = {child for pairs in children.values() for _, child in pairs} | {child for _, child in top}
    for part in parts:
        if isinstance(part, dict) and part["name"] not in placed:
            descend(part["name"], (), frozenset())
    for instance, child in top:
        descend(child, (instance,), frozenset())
    circular = sorted(name for name, found in paths.items() if not found)
    if circular:
        raise SimulationError(f"subcircuits {', '.join(circular)} place themselves in a loop")
    return paths, children


def single_devices(line, names):
    """A device line, as one line for each of its m copies"""
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise SimulationError(f"unreadable device line {line.strip()!r}")
    if "delvtrand" in line.lower():
        raise SimulationError(f"{fields[0]} already has a delvtrand")
    found = MULTIPLIER.findall(line)
    if not found:
        return [line]
    value = found[-1].strip("'{}").strip()
    if len(found) > 1 or not value.isdigit() or int(value) < 1:
        raise SimulationError(f"{fields[0]}: m must be one positive whole number, not {', '.join(found)}")
    count = int(value)
    bare = MULTIPLIER.sub("", line)
    if count == 1:
        return [bare]
    copies = []
    for index in range(1, count + 1):
        name = f"{fields[0]}_{index}"
        if name.lower() in names:
            raise SimulationError(f"{fields[0]}: its copy {name} clashes with a device of the same name")
        copies.append(bare.replace(fields[0], name, 1))
    return copies


def with_mismatch(netlist, subckts, seed, sigma=0.02):
    """Netlist text with a seeded delvtrand on every device of the named subcircuits.

    Every instance path of a named subcircuit gets its own copy of the
    definition, and every device in a copy its own normal draw of sigma
    volts. A device with m=K becomes K single devices. The draws follow the
    order of the written netlist, so a seed always gives the same offsets to
    the same devices. Subcircuits that hold no named one are left as they are.
    """
    # Copies with numbers in them are used rather than agauss with .option seed: every draw
    # can be read in the netlist, ngspice's generator plays no part, and a cell placed once
    # keeps the draws that the one-copy writer gave it.
    import numpy as np

    generator = np.random.default_rng(seed)
    wanted = {name.lower() for name in subckts}
    if not wanted:
        raise SimulationError("no subcircuit named for mismatch")
    parts, definitions = split_subckts(logical_lines(inline_includes(netlist)))
    missing = wanted - set(definitions)
    if missing:
        raise SimulationError(f"{netlist}: no subcircuit {', '.join(sorted(missing))}")
    paths, children = instance_paths(parts, definitions)

    # find the subcircuits that hold a named one, and those to copy
    holds = {}

    def holding(name):
        if name not in holds:
            holds[name] = name in wanted or any(holding(child) for _, child in children[name])
        return holds[name]

    names = {}
    for name in definitions:
        if holding(name) and len(paths[name]) > 1:
            for path in paths[name]:
                names[(name, path)] = f"{name}__{'_'.join(path)}"
    taken = set(definitions)
    for copy in names.values():
        if copy in taken:
            raise SimulationError(f"the copy {copy} clashes with another subcircuit")
        taken.add(copy)

    def name_at(name, path):
        return names.get((name, path), name)

    def placing(line, path):
        fields, index = placed_subckt(line)
        copy = name_at(fields[index].lower(), path + (fields[0].lower(),))
        if copy == fields[index].lower():
            return line
        fields[index] = copy
        return " ".join(fields)

    # write each definition once for each of its paths, or as it is
    lines = []
    for part in parts:
        if isinstance(part, str):
            fields = part.split()
            lines.append(placing(part, ()) if fields and fields[0].lower().startswith("x") else part)
            continue
        name = part["name"]
        copies = paths[name] if (name, paths[name][0]) in names else [paths[name][0]]
        devices = {line.split()[0].lower() for line in part["lines"][1:-1] if line.split()}
        for path in copies:
            copy = name_at(name, path)
            header, *body, ends = part["lines"]
            if copy != name:
                lines.append(f"* {name} at {'.'.join(path)}")
                header = re.sub(r"(?i)^(\s*\.subckt\s+)\S+", rf"\g<1>{copy}", header)
                ends = re.sub(r"(?i)^(\s*\.ends\s+)\S+", rf"\g<1>{copy}", ends)
            lines.append(header)
            for line in body:
                keyword = line.split()[0].lower() if line.split() else ""
                if keyword.startswith("x"):
                    lines.append(placing(line, path))
                elif name in wanted and keyword.startswith("n"):
                    for device in single_devices(line, devices):
                        lines.append(f"{device} delvtrand={generator.normal(0.0, sigma):.6f}")
                else:
                    lines.append(line)
            lines.append(ends)
    return "\n".join(lines) + "\n"
