#!/usr/bin/env python3
"""VCO range, gain, swing and headroom bench"""

import argparse
import math
import os
import re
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
DELTA = 0.01
SWEEP = 0.15
CURVE_BANDS = (0, 6, 12, 18, 24, 31)
SHAPE_OFFSETS = tuple(round(value, 3) for value in (-WINDOW - DELTA, -WINDOW + DELTA, 0.0, WINDOW - DELTA,
                                                    WINDOW + DELTA))
BAND_SETTLE = 1.2e-9
VCTRL_SETTLE = 0.8e-9
START_SETTLE = 2.0e-9
CYCLES = 3
EDGE = 100e-12
MAX_STEP = 2e-12

# A point whose stepped window has not settled runs again on its own for HOLD and is
# measured over its last HOLD_SPAN. Each rerun adds HOLD, up to MAX_HOLD.
HOLD = 16e-9
HOLD_SPAN = 5e-9
MAX_HOLD = 48e-9

BOLTZMANN = 1.380649e-23

# rough band-0 frequency at vmid for sizing the windows only, by process at its CI corner
BAND0_GHZ = {"tt": 1.38, "ss": 1.13, "ff": 2.09}

# Size the windows for a ring this much slower at any other supply, temperature or
# passive scale, since a window too short for its cycles voids the run.
OTHER_CORNER_MARGIN = 0.5

# share of an estimated frequency that a window is sized for, once the bands are measured
KNOWN_MARGIN = 0.9

# current sources of the core: cell, label, drain, gate, source (None matches any net).
# The vi and mult sources are stacks of 20 nm devices, and a row takes the top
# device of each, whose margin over its own vdssat is the stack's.
SOURCES = (
    ("vi", "pedestal sink", "iout", "pg", None),
    ("vi", "vctrl sink", "iout", "nx", None),
    ("vi", "switched sink", "iout", "gb", None),
    ("vi", "vctrl driver", "x", "yx", None),
    ("vi", "vctrl driver copy", "nx", "yx", None),
    ("vi", "vctrl amplifier mirror", "yx", "mx", None),
    ("vi", "vmid driver", "xm", "ym", None),
    ("vi", "vmid driver copy", "nm", "ym", None),
    ("vi", "vmid amplifier mirror", "ym", "mm", None),
    ("mult", "unit", "iout", None, None),
    ("replica", "tail", "rtail", "vbn", "vss"),
    ("replica", "amplifier mirror", "vbp", "am", "vdd"),
    ("replica", "swing reference sink", "dq", "irep", "ro"),
    ("delay_cell", "tail", "tail", "vbn", "vss"),
)

# a device of a row carrying less than this is switched off and left out
OFF_CURRENT = 1e-7

# Every band's DC sweep and every op starts its operating point afresh. Direct
# Newton fails there and gmin stepping takes about 700 iterations, where
# source stepping takes about 250, so the DC decks go straight to it.
OPERATING_POINT_OPTION = ".option gminsteps=0 noopiter"


class BenchError(RuntimeError):
    pass


# netlist reading

@dataclass(frozen=True)
class Device:
    path: str
    name: str
    cell: str
    drain: str
    gate: str
    source: str
    model: str
    local: tuple
    copies: int = 1

    @property
    def probe(self):
        return f"n.{self.path}.{self.name.lower()}"

    @property
    def pmos(self):
        return self.model.lower().startswith("pmos")


def read_netlist(path, seen=None):
    """Text of a netlist with every .include expanded in place"""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise BenchError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    out = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) < 2:
                raise BenchError(f"{path}: .include without a file")
            target = Path(fields[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            out.append(read_netlist(target, seen))
        else:
            out.append(line)
    return "\n".join(out)


def parse_subckts(text):
    """Every subcircuit of a netlist as name: (ports, cards), names in lower case"""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise BenchError("continuation line with nothing before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    subckts = {}
    current = None
    for line in joined:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subckt {fields[1]} opens inside {current}")
            if len(fields) < 2:
                raise BenchError(".subckt without a name")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subckts[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(fields)
    if current is not None:
        raise BenchError(f"subckt {current} has no .ends")
    return subckts


def device_copies(fields):
    """m of a device card, 1 without one"""
    found = [field.split("=", 1)[1].strip("'{}") for field in fields[6:] if field.startswith("m=")]
    if not found:
        return 1
    if len(found) > 1 or not found[0].isdigit() or int(found[0]) < 1:
        raise BenchError(f"{fields[0]}: m must be one positive whole number")
    return int(found[0])


def flatten(subckts, cell, path, nets):
    """MOS devices under one instance, with their nets named from the top"""
    if cell not in subckts:
        raise BenchError(f"no subckt {cell}")
    ports, cards = subckts[cell]
    if len(ports) != len(nets):
        raise BenchError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{path}.{name}"

    devices = []
    for fields in cards:
        kind = fields[0][0]
        if kind in "nm":
            if len(fields) < 6:
                raise BenchError(f"{path}: short device card {' '.join(fields)}")
            drain, gate, source = fields[1:4]
            devices.append(Device(path, fields[0], cell, net(drain), net(gate), net(source), fields[5],
                                  (drain, gate, source), device_copies(fields)))
        elif kind == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            child, child_nets = nodes[-1], nodes[:-1]
            devices += flatten(subckts, child, f"{path}.{fields[0]}", [net(name) for name in child_nets])
    return devices


def match_sources(devices, table=SOURCES):
    """Each row of the table with the devices whose nets it names; a row with none fails"""
    rows = []
    for cell, label, drain, gate, source in table:
        found = [device for device in devices if device.cell == cell
                 and all(want is None or want == have
                         for want, have in zip((drain, gate, source), device.local))]
        if not found:
            raise BenchError(f"no device in {cell} with drain {drain}, gate {gate}, source {source} ({label})")
        rows.append((cell, label, found))
    return rows


def margin(device, voltages, vdssat):
    """Drain-source voltage and its margin over vdssat"""
    vds = voltages[device.drain] - voltages[device.source]
    if device.pmos:
        vds = -vds
    return vds, vds - vdssat


def headroom(rows, voltages, vdssat, current):
    """Worst conducting device of each row: cell, label, count, Vds, vdssat, margin"""
    table = []
    for cell, label, found in rows:
        worst = None
        active = [device for device in found if abs(current[device]) >= OFF_CURRENT]
        for device in active:
            vds, room = margin(device, voltages, vdssat[device])
            if worst is None or room < worst[2]:
                worst = (vds, vdssat[device], room)
        if worst is None:
            raise BenchError(f"{cell} {label}: no device conducts")
        table.append((cell, label, sum(device.copies for device in active)) + worst)
    return table


def noise_groups(devices):
    """Branches of the current path: name, devices, and the current their noise is taken against"""
    return [
        ("V-I output and mult input",
         [device for device in devices if (device.cell == "vi" and device.local[0] == "iout")
          or (device.cell == "mult" and device.local[0] == device.local[1] == "iin")], "vi"),
        ("mult output", [device for device in devices if device.cell == "mult" and device.local[0] == "iout"], "own"),
        ("vbn diode", [device for device in devices if device.cell == "replica" and device.local[0] == "iin"], "own"),
        ("ring tails", [device for device in devices if device.cell == "delay_cell" and device.local[0] == "tail"],
         "own"),
    ]


# the VCO level with its supplies split and its inner currents metered

def metered_level(text, subckts):
    """vco as vco_metered, with vi and mult on their own supply and meters on ivi and iring"""
    out = []
    meters = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "vco_metered"
            line = " ".join(fields) + " vdd_vimult vdd_ring METERS"
        elif fields and fields[0].lower().startswith("x"):
            cell = fields[-1].lower()
            if cell not in subckts:
                raise BenchError(f"vco instance {fields[0]} of unknown cell {cell}")
            ports = subckts[cell][0]
            if len(ports) != len(fields) - 2:
                raise BenchError(f"vco instance {fields[0]} has the wrong number of nets")
            fields[1 + ports.index("vdd")] = "vdd_vimult" if cell in ("vi", "mult") else "vdd_ring"
            if cell in ("vi", "mult"):
                position = 1 + ports.index("iout")
                meters.append((cell, fields[position]))
                fields[position] += "_meter"
            line = " ".join(fields)
        out.append(line)
    if [cell for cell, _ in meters] != ["vi", "mult"]:
        raise BenchError("vco level must hold one vi and then one mult")
    ports = " ".join(f"{net}_meter {net}" for _, net in meters)
    return "\n".join(out).replace("METERS", ports) + "\n", [net for _, net in meters]


def vco_instance(inner):
    ports = " ".join(f"{net}_meter {net}" for net in inner)
    meters = "\n".join(f"vmeter_{net} {net}_meter {net} 0" for net in inner)
    return (
        "vvimult vdd_vimult 0 {vdd}\n"
        "vring vdd_ring 0 {vdd}\n"
        f"{meters}\n"
        "xvco vctrl vmid vihalf settle band4 band3 band2 band1 band0 iped irep outp outn vdd 0"
        f" vdd_vimult vdd_ring {ports} vco_metered\n"
    )


def bias_lines():
    return [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vsettle settle 0 0",
        "xbias en settle icp iped irep vmid vdd 0 bias",
        "* pump current into a diode, as the pump takes it",
        "Nicp icp icp 0 0 nmos_slvt l=40n nfin=4",
    ]


class Core:
    """The corner's files, the VCO level and its devices"""

    def __init__(self, run_dir, corner, extra=(), build=None):
        self.run_dir = Path(run_dir).resolve()
        self.corner = corner
        self.extra = [Path(path).resolve() for path in extra]
        self.header, self.cells = spicerun.prepare(self.run_dir, corner, Path(build).resolve() if build else None)
        self.vdd, self.temperature = spicerun.corner_values(corner)
        text = read_netlist(self.cells)
        for path in self.extra:
            text += "\n" + read_netlist(path)
        level = (ROOT / "spice/vco.spice").read_text()
        self.subckts = parse_subckts(text + "\n" + level)
        metered, self.inner = metered_level(level, self.subckts)
        self.level = self.run_dir / "vco_metered.spice"
        self.level.write_text(metered)
        self.subckts.update(parse_subckts(metered))
        self.meter = {net: f"i(vmeter_{net})" for net in self.inner}
        top = ["vctrl", "vmid", "vihalf", "settle", "band4", "band3", "band2", "band1", "band0", "iped", "irep",
               "outp", "outn", "vdd", "0", "vdd_vimult", "vdd_ring"]
        top += [name for net in self.inner for name in (f"{net}_meter", net)]
        self.devices = flatten(self.subckts, "vco_metered", "xvco", top)

    def includes(self):
        lines = [f".include {self.header}", f".include {self.cells}", f".include {self.level}"]
        lines += [f".include {path}" for path in self.extra]
        return lines

    def run(self, name, text):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(text)
        # At ss and -40 C the core's operating point can fail unaided, so a failed deck runs again with shunts
        return spicerun.run_operating_point(deck, self.run_dir)


# operating points

def band_sources(vdd, band):
    return [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(5)]


def sweep_currents(core, bands, vihalf=0):
    """Ring current and multiplier gain (ring over V-I current) over vmid +- SWEEP, one DC sweep a band"""
    bands = list(bands)
    lines = [f"* VCO bench: ring current by band and control voltage, vihalf {vihalf}", ""]
    lines += core.includes() + [""] + bias_lines()
    lines += [
        "evctrl vctrl offset vmid 0 1",
        "voffset offset 0 0",
        *[f"vband{bit} band{bit} 0 0" for bit in range(5)],
        f"vvihalf vihalf 0 {{{'vdd' if vihalf else 0}}}",
        vco_instance(core.inner),
        OPERATING_POINT_OPTION,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    # one continuous sweep a band, since each new DC analysis starts its operating point afresh
    ring = core.meter[core.inner[1]]
    vi = core.meter[core.inner[0]]
    for band in bands:
        lines += band_sources(core.vdd, band)
        lines += [f"dc voffset {-SWEEP:.4f} {SWEEP:.4f} {DELTA:.4f}",
                  f"let ring = abs({ring})",
                  f"let vi = abs({vi})",
                  f"wrdata sweep_h{vihalf}_b{band}.txt ring vi"]
    lines += ["rusage time", ".endc", ".end", ""]
    core.run(f"sweep_h{vihalf}", "\n".join(lines))
    currents = {}
    gains = {}
    for band in bands:
        for offset, current, vi_current in read_sweep(core.run_dir / f"sweep_h{vihalf}_b{band}.txt", columns=3):
            if current <= 0 or vi_current <= 0:
                raise BenchError(f"band {band}, offset {offset:+.2f} V: no ring or V-I current")
            currents[(band, round(offset, 3))] = current
            gains[(band, round(offset, 3))] = current / vi_current
    expected = {(band, offset) for band in bands for offset in sweep_offsets()}
    missing = expected - set(currents)
    if missing:
        raise BenchError(f"ring current missing at {len(missing)} points, for example {sorted(missing)[0]}")
    return currents, gains


def sweep_offsets():
    """Offsets from vmid that one sweep visits"""
    steps = round(SWEEP / DELTA)
    return [round(index * DELTA, 3) for index in range(-steps, steps + 1)]


def read_sweep(path, columns=2):
    """Rows of a DC sweep written by wrdata with its header"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    text = path.read_text()
    if not text.endswith("\n"):
        raise BenchError(f"{path}: last line has no newline, so the file may be cut off")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    if len(lines[0]) != columns or any(field[0].isdigit() or field[0] in "+-." for field in lines[0]):
        raise BenchError(f"{path}: expected a header of {columns} names, found {' '.join(lines[0])}")
    rows = []
    for number, fields in enumerate(lines[1:], start=1):
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}: row {number} is not numeric") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: row {number} has {len(row)} fields or a value that is not finite")
        rows.append(row)
    return rows


def operating_points(core, points, probes):
    """Values of probes (name, expression) at each (band, offset, vihalf)"""
    lines = ["* VCO bench: operating points", ""] + core.includes() + [""] + bias_lines()
    lines += [
        "evctrl vctrl offset vmid 0 1",
        "voffset offset 0 0",
        *[f"vband{bit} band{bit} 0 0" for bit in range(5)],
        "vvihalf vihalf 0 0",
        vco_instance(core.inner),
        OPERATING_POINT_OPTION,
        ".control",
        "set num_threads=1",
    ]
    for index, (band, offset, vihalf) in enumerate(points):
        lines.append(f"alter voffset dc={offset:.6g}")
        lines += band_sources(core.vdd, band)
        lines += [f"alter vvihalf dc={core.vdd if vihalf else 0}", "op"]
        # write to a file of its own, since ngspice's notes can land inside a line of its log
        for name, expression in probes:
            lines += [f"let p{index}_{name} = {expression}",
                      f'echo "p{index}_{name} = $&p{index}_{name}" >> operating_values.txt']
    lines += ["rusage time", ".endc", ".end", ""]
    values_file = core.run_dir / "operating_values.txt"
    values_file.unlink(missing_ok=True)
    core.run("operating", "\n".join(lines))
    if not values_file.is_file():
        raise BenchError(f"{values_file}: not written")
    found = spicerun.figures(values_file.read_text())
    values = []
    for index in range(len(points)):
        row = {}
        for name, _ in probes:
            key = f"p{index}_{name}"
            if key not in found:
                raise BenchError(f"operating point {points[index]}: no value for {name}")
            row[name] = found[key]
        values.append(row)
    return values


def node_probe(net):
    return "0" if net == "0" else f"v({net})"



# transient frequency

@dataclass
class Window:
    band: int
    offset: float
    start: float = 0.0
    settle: float = 0.0
    end: float = 0.0


def plan(windows, band0_ghz, cycles=CYCLES, start_settle=START_SETTLE, estimate=None):
    """Lay the windows end to end, each long enough for its cycles

    Without an estimate a window is sized for 0.8 of a guess from band 0,
    with estimate(window) in Hz for KNOWN_MARGIN of that.
    """
    time_now = 300e-12
    previous = None
    for window in windows:
        changed = previous is None or window.band != previous.band
        window.start = time_now
        window.settle = time_now + (start_settle if previous is None else BAND_SETTLE if changed else VCTRL_SETTLE)
        if estimate is None:
            guess = 0.8 * band0_ghz * 1e9 * (8 + window.band) / 8 * (1 + 0.9 * window.offset)
        else:
            guess = KNOWN_MARGIN * estimate(window)
            if not guess > 0:
                raise BenchError(f"band {window.band}: no frequency estimate to size its window")
        window.end = window.settle + (cycles + 1.5) / guess
        # keep every breakpoint on a 1 ps grid, since ngspice can stall on a breakpoint a hair off its step
        window.start, window.settle, window.end = (round(value * 1e12) * 1e-12 for value in
                                                   (window.start, window.settle, window.end))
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


def transient_deck(core, windows, title):
    lines = [f"* VCO bench: {title}", ""] + core.includes() + [
        f".include {ROOT}/spice/divider.spice", ""] + bias_lines()
    lines += [
        "",
        "* control voltage about vmid through the filter's source resistance",
        "evctrl vctrl_src offset vmid 0 1",
        "rvctrl vctrl_src vctrl 100",
        f"boffset offset 0 {stepped(windows, lambda w: w.offset)}",
        "",
        "* band bits through a resistor",
    ]
    for bit in range(5):
        lines.append(f"bband{bit} band{bit}_src 0 {stepped(windows, lambda w, bit=bit: (w.band >> bit) & 1)}")
        lines.append(f"eband{bit} band{bit}_drv 0 band{bit}_src 0 {{vdd}}")
        lines.append(f"rband{bit} band{bit}_drv band{bit} 1k")
    lines += [
        "rvihalf vihalf 0 1k",
        vco_instance(core.inner),
        "* output buffer into the bump",
        "xob outp outn clk_out vdd 0 outbuf",
        "cbump clk_out 0 100f",
        "* the divider's buffer and first stage, which load the ring",
        "xbuf outp outn clk vdd 0 divbuf",
        "xdiv2 clk half halfb vdd 0 div2",
        "",
        "* kick the ring off its symmetric point",
        ".ic v(outp)={vdd} v(outn)={vdd-0.3}",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:.3e} {round(windows[-1].end * 1e12)}p 0 {MAX_STEP:.3e}",
    ]
    for index, window in enumerate(windows):
        span = f"from={round(window.settle * 1e12)}p to={round(window.end * 1e12)}p"
        lines.append(f"meas tran w{index}_first when v(outp)=v(outn) rise=1 {span}")
        lines.append(f"meas tran w{index}_second when v(outp)=v(outn) rise=2 {span}")
        lines.append(f"meas tran w{index}_last when v(outp)=v(outn) rise=last {span}")
        lines.append(f"meas tran w{index}_top max v(outp) {span}")
        lines.append(f"meas tran w{index}_bottom min v(outp) {span}")
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                     r"(?:\s+at=\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)?\s*$")


def measures(log):
    """Every 'name = number' line of a log, with or without the 'at=' of a max or min"""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


class Unsettled(BenchError):
    """A window too short for its cycles, or whose period still drifts"""


def window_result(found, index):
    """Frequency and single-ended swing of one window"""
    names = [f"w{index}_{part}" for part in ("first", "second", "last", "top", "bottom")]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"window {index}: no value for {', '.join(missing)}")
    first, second, last, top, bottom = (found[name] for name in names)
    period = second - first
    if period <= 0:
        raise BenchError(f"window {index}: no oscillation")
    cycles = round((last - first) / period)
    if cycles < 3:
        raise Unsettled(f"window {index}: only {cycles} cycles measured")
    mean = (last - first) / cycles
    # a first period far from the mean means the window had not settled
    if abs(period - mean) > 0.01 * mean:
        raise Unsettled(f"window {index}: period drifts {100 * (period / mean - 1):.2f} %")
    return 1.0 / mean, top - bottom


def window_results(found, count):
    """Frequency and single-ended swing of each window"""
    return [window_result(found, index) for index in range(count)]


def held_frequencies(core, points, hold=HOLD, name="held", max_hold=MAX_HOLD):
    """Frequency and swing of each (band, offset) point, each in a transient of its own

    A point starts from its own operating point with the ring kicked, holds
    its band and vctrl for hold seconds and is measured over the last
    HOLD_SPAN. A point that has still not settled runs again, hold longer
    each time, as long as the run stays within max_hold, and fails after
    that. The result is a list of (Hz, V) in the order of the points.
    """
    if not HOLD_SPAN < hold <= max_hold:
        raise BenchError(f"a hold of {hold * 1e9:.1f} ns does not fit a span of {HOLD_SPAN * 1e9:.1f} ns"
                         f" and a limit of {max_hold * 1e9:.1f} ns")
    results = []
    for index, (band, offset) in enumerate(points):
        length = hold
        while True:
            window = Window(band, offset, 0.0, length - HOLD_SPAN, length)
            label = f"{name}{index}_{round(length * 1e9)}ns"
            title = f"{label}, band {band} held at vmid{offset:+.3f} V"
            found = measures(core.run(label, transient_deck(core, [window], title)))
            try:
                frequency, swing = window_result(found, 0)
            except Unsettled as error:
                if length + hold > max_hold * (1 + 1e-9):
                    raise BenchError(f"band {band} held at vmid{offset:+.3f} V for {length * 1e9:.0f} ns:"
                                     f" {error}") from None
                print(f"  band {band} at vmid{offset:+.3f} V, {length * 1e9:.0f} ns: {error}, so it runs again"
                      f" for {(length + hold) * 1e9:.0f} ns", flush=True)
                length += hold
                continue
            print(f"  band {band} at vmid{offset:+.3f} V held {length * 1e9:.0f} ns: {frequency / 1e9:.4f} GHz,"
                  f" swing {swing:.4f} V", flush=True)
            results.append((frequency, swing))
            break
    return results


def ring_frequencies(core, points, band0_ghz, name, start_settle=START_SETTLE, estimate=None):
    """Frequency and swing at each point from one stepped transient

    A window that has not settled there is measured again by
    held_frequencies, and its held figure is used.
    """
    windows = [Window(band, offset) for band, offset in points]
    plan(windows, band0_ghz, start_settle=start_settle, estimate=estimate)
    found = measures(core.run(name, transient_deck(core, windows, name)))
    results = []
    unsettled = []
    for index, window in enumerate(windows):
        try:
            results.append(window_result(found, index))
        except Unsettled as error:
            print(f"{name}: {error} at band {window.band}, vmid{window.offset:+.3f} V", flush=True)
            results.append(None)
            unsettled.append(index)
    if unsettled:
        print(f"{name}: {len(unsettled)} of {len(windows)} points held on their own", flush=True)
        held = held_frequencies(core, [points[index] for index in unsettled], name=f"{name}_held")
        for index, value in zip(unsettled, held):
            results[index] = value
    return results


# the figures

def monotone_curve(xs, ys):
    """Monotone cubic (Fritsch and Carlson) through sorted points"""
    count = len(xs)
    if count < 2 or any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise BenchError("a curve needs two or more points in rising order")
    slopes = [(ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]) for i in range(count - 1)]
    tangents = [slopes[0]] + [(slopes[i - 1] + slopes[i]) / 2 if slopes[i - 1] * slopes[i] > 0 else 0.0
                              for i in range(1, count - 1)] + [slopes[-1]]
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
            raise BenchError(f"ring current {math.exp(x):.3e} A lies outside the measured span")
        i = max(0, min(count - 2, next((k for k in range(count - 1) if x <= xs[k + 1]), count - 2)))
        width = xs[i + 1] - xs[i]
        t = (x - xs[i]) / width
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * ys[i] + (t ** 3 - 2 * t ** 2 + t) * width * tangents[i]
                + (-2 * t ** 3 + 3 * t ** 2) * ys[i + 1] + (t ** 3 - t ** 2) * width * tangents[i + 1])

    return curve


def band_shape(currents, frequencies, centre):
    """Polynomial of ln(f/f0) in x = ln(I/I0) through every point of one band

    Point centre is (I0, f0). The points must rise in current, and the
    coefficients of x, x^2 and so on come back in order. A band whose
    frequency falls gives a falling polynomial, so its Kvco/f reads negative.
    """
    count = len(currents)
    if count < 2 or len(frequencies) != count or not 0 <= centre < count:
        raise BenchError("a band's shape needs two or more points and its centre among them")
    if min(currents) <= 0 or min(frequencies) <= 0:
        raise BenchError("a band's shape needs positive currents and frequencies")
    xs = [math.log(amps / currents[centre]) for amps in currents]
    ys = [math.log(hz / frequencies[centre]) for hz in frequencies]
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise BenchError("ring current does not rise over the band's points")
    rows = [[x ** power for power in range(1, count)] + [y]
            for index, (x, y) in enumerate(zip(xs, ys)) if index != centre]

    # solve by elimination with partial pivoting
    size = count - 1
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * top for value, top in zip(rows[row], rows[column])]
    return tuple(rows[index][size] / rows[index][index] for index in range(size))


def shape_at(shapes, band):
    """Shape (a, q) of any band, linear in the band code between measured bands, held beyond them"""
    if not shapes:
        raise BenchError("no band shape measured")
    measured = sorted(shapes)
    if band <= measured[0]:
        return shapes[measured[0]]
    if band >= measured[-1]:
        return shapes[measured[-1]]
    upper = next(index for index, value in enumerate(measured) if value >= band)
    first, second = measured[upper - 1], measured[upper]
    weight = (band - first) / (second - first)
    return tuple((1 - weight) * low + weight * high for low, high in zip(shapes[first], shapes[second]))


def band_relation(middle_current, middle_hz, shapes):
    """Frequency of a band at a ring current, from its vmid point and its in-band shape"""

    def frequency(band, amps):
        if amps <= 0:
            raise BenchError(f"band {band}: no ring current")
        coefficients = shape_at(shapes, band)
        x = math.log(amps / middle_current[band])
        return middle_hz[band] * math.exp(sum(value * x ** (power + 1) for power, value in enumerate(coefficients)))

    return frequency


def shape_bands(bands, worst):
    """Lowest and highest of the selectable bands, and the one expected to pull least over its step"""
    if not bands:
        raise BenchError("no selectable band")
    if worst not in bands:
        raise BenchError(f"band {worst} is not selectable")
    return sorted({bands[0], worst, bands[-1]})


def likely_worst(bands, current, mid, exponent=0.85):
    """Selectable band with the least pull over step, taking every band's frequency as I^exponent

    The steps between bands are uneven, since the binary groups of the
    multiplier and of the loads do not scale exactly, while the pull changes
    smoothly from band to band, so a common exponent usually finds the same
    band as the measured shapes.
    """
    ratios = {}
    for band in bands:
        if band == 31:
            continue
        pull = mid[band] * ((current[(band, WINDOW)] / current[(band, 0.0)]) ** exponent
                            - (current[(band, -WINDOW)] / current[(band, 0.0)]) ** exponent)
        step = mid[band + 1] - mid[band]
        if step <= 0:
            raise BenchError(f"band {band + 1} is not faster than band {band} at vmid")
        ratios[band] = pull / step
    if not ratios:
        raise BenchError("no selectable band below 31")
    return min(ratios, key=ratios.get)


def kept_band(vmid_ghz, ratio):
    """Band nearest to ratio times FREF at vmid, which the controller's closest-band step keeps"""
    target = ratio * FREF / 1e9
    return min(range(len(vmid_ghz)), key=lambda band: abs(vmid_ghz[band] - target))


def selectable(vmid_ghz):
    """Bands closest at vmid to each target, with both neighbours"""
    bands = set()
    for ratio in RATIOS:
        best = kept_band(vmid_ghz, ratio)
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


def coverage_bands(bands, low, high):
    """The bands that set the low and the high end of the coverage"""
    cover_low, cover_high = coverage(bands, low, high)
    band_low = bands[0]
    band_high = next(band for band in bands if high[band] == cover_high)
    return band_low, band_high


def pull_ratios(bands, low, mid, high):
    """Pull over step of each selectable band below 31"""
    ratios = {}
    for band in bands:
        if band == 31:
            continue
        step = mid[band + 1] - mid[band]
        if step <= 0:
            raise BenchError(f"band {band + 1} is not faster than band {band} at vmid")
        ratios[band] = (high[band] - low[band]) / step
    if not ratios:
        raise BenchError("no selectable band below 31")
    return ratios


def log_slope(lower, upper, step):
    """Slope of the natural log between two positive values 2 step apart"""
    if lower <= 0 or upper <= 0:
        raise BenchError("a log slope needs positive values")
    return math.log(upper / lower) / (2 * step)


def gains(current, frequency, band, offset, step=DELTA):
    """alpha, kappa and Kvco/f at one point, from currents and frequencies step either side"""
    below, above = (band, round(offset - step, 3)), (band, round(offset + step, 3))
    kappa = log_slope(current[below], current[above], step)
    kvco_over_f = log_slope(frequency(current[below]), frequency(current[above]), step)
    if kappa <= 0:
        raise BenchError(f"band {band}, offset {offset:+.2f} V: ring current does not rise with vctrl")
    return kvco_over_f / kappa, kappa, kvco_over_f


def falling_bands(bands, measured):
    """Bands of the list whose frequency does not rise from each measured point to the next

    measured maps (band, offset) to Hz. A band with fewer than two measured
    points is not judged.
    """
    found = []
    for band in bands:
        points = sorted((offset, hz) for (which, offset), hz in measured.items() if which == band)
        if any(later <= earlier for (_, earlier), (_, later) in zip(points, points[1:])):
            found.append(band)
    return found


def lock_point(points, target):
    """Offset where a band reaches target and Kvco/f there, or None if no point pair brackets it

    points are (offset V, Hz) in rising offset. Between two points the
    frequency is taken as exponential in the offset, and of several
    crossings the one nearest vmid is kept.
    """
    best = None
    for (first_offset, first_hz), (second_offset, second_hz) in zip(points, points[1:]):
        if second_offset <= first_offset or min(first_hz, second_hz) <= 0:
            raise BenchError("a lock point needs positive frequencies at rising offsets")
        if (first_hz - target) * (second_hz - target) > 0:
            continue
        slope = math.log(second_hz / first_hz) / (second_offset - first_offset)
        offset = first_offset if slope == 0 else first_offset + math.log(target / first_hz) / slope
        if best is None or abs(offset) < abs(best[0]):
            best = (offset, slope)
    return best


def lock_points(survey, ratios=RATIOS):
    """(N, kept band, lock point or None) for each ratio, on the swept offsets inside the window"""
    offsets = [offset for offset in sweep_offsets() if abs(offset) <= WINDOW + 1e-9]
    found = []
    for ratio in ratios:
        band = kept_band(survey.mid, ratio)
        found.append((ratio, band, lock_point([(offset, survey.hz(band, offset)) for offset in offsets],
                                              ratio * FREF)))
    return found


# Kvco/f counted for a target that its kept band does not reach inside the window, so that
# lock_gain_min_per_v fails its row rather than leave the ratio out
UNREACHED_GAIN = -100.0


def least_lock_gain(locks):
    """Least Kvco/f at the lock points and the ratio that sets it, UNREACHED_GAIN for a target not reached"""
    if not locks:
        raise BenchError("no lock point")
    gains_by_ratio = [(UNREACHED_GAIN if point is None else point[1], ratio) for ratio, _, point in locks]
    return min(gains_by_ratio, key=lambda pair: pair[0])


TABLE_OFFSETS = (-WINDOW, -0.06, 0.0, 0.06, WINDOW)
TABLE_BEGIN = "begin band table, GHz at vctrl - vmid in V"
TABLE_END = "end band table"


def band_table(survey, offsets=TABLE_OFFSETS):
    """Every band at each offset from the bench's relation

    Returns a dict band -> list of (offset V, Hz): bands 0 to 31, each with
    one pair for each offset from vmid in the order given, by default
    vmid - 0.13, - 0.06, 0, + 0.06 and + 0.13 V.
    """
    return {band: [(offset, survey.hz(band, offset)) for offset in offsets] for band in range(32)}


def band_table_lines(table):
    """The band table as a block of the log"""
    offsets = [offset for offset, _ in table[0]]
    lines = [TABLE_BEGIN, "band  " + "  ".join(f"{offset:+9.3f}" for offset in offsets)]
    for band in sorted(table):
        if [offset for offset, _ in table[band]] != offsets:
            raise BenchError(f"band {band}: offsets differ from band 0")
        lines.append(f"{band:4d}  " + "  ".join(f"{hz / 1e9:9.6f}" for _, hz in table[band]))
    return lines + [TABLE_END]


def read_band_table(text):
    """The band table of a vco bench log, in the form that band_table returns"""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(TABLE_BEGIN) != 1:
        raise BenchError(f"{lines.count(TABLE_BEGIN)} band tables in the log, not one")
    start = lines.index(TABLE_BEGIN) + 1
    if TABLE_END not in lines[start:]:
        raise BenchError("the band table has no end")
    end = lines.index(TABLE_END, start)
    if start >= end or not lines[start].startswith("band "):
        raise BenchError("the band table has no heading")
    try:
        offsets = [float(field) for field in lines[start].split()[1:]]
    except ValueError:
        raise BenchError(f"unreadable band table heading {lines[start]!r}") from None
    if not offsets:
        raise BenchError("the band table names no offset")
    table = {}
    for line in lines[start + 1:end]:
        fields = line.split()
        try:
            band, values = int(fields[0]), [float(field) * 1e9 for field in fields[1:]]
        except (ValueError, IndexError):
            raise BenchError(f"unreadable band table line {line!r}") from None
        if len(values) != len(offsets) or not all(math.isfinite(value) and value > 0 for value in values):
            raise BenchError(f"band table line {line!r}: {len(values)} values for {len(offsets)} offsets")
        if band in table:
            raise BenchError(f"band {band} twice in the band table")
        table[band] = list(zip(offsets, values))
    if sorted(table) != list(range(32)):
        raise BenchError(f"the band table holds {len(table)} bands, not 0 to 31")
    return table


def relative_error_pct(estimate, simulated):
    if simulated == 0:
        raise BenchError("a simulated value of zero")
    return 100 * (estimate - simulated) / simulated


def stacks(tops, devices):
    """Series stacks under the top devices: each a list of levels, top first, of parallel devices

    Parallel tops with one gate and one source net form one stack, and each
    level below is the devices of that gate whose drain is the source net of
    the level above. A single device is a stack of one level.
    """
    groups = {}
    for device in tops:
        groups.setdefault((device.path, device.gate, device.source), []).append(device)
    found = []
    for (path, gate, source), level in groups.items():
        levels = [level]
        while True:
            below = [device for device in devices if device.path == path and device.gate == gate
                     and device.drain == source and device not in level]
            if not below:
                break
            sources = {device.source for device in below}
            if len(sources) != 1:
                raise BenchError(f"{path}: stack on gate {gate} splits below {source}")
            levels.append(below)
            level = below
            source = sources.pop()
        found.append(levels)
    return found


def stack_gm(levels):
    """Transconductance of a stack from each level's summed gm and gds, folded up from the bottom"""
    gm = sum(value for value, _ in levels[-1])
    gds = sum(value for _, value in levels[-1])
    for level in reversed(levels[:-1]):
        upper_gm = sum(value for value, _ in level)
        upper_gds = sum(value for _, value in level)
        total = gds + upper_gm + upper_gds
        gm = (upper_gm * gds + (upper_gm + upper_gds) * gm) / total
        gds = upper_gds * gds / total
    return gm


def branch_noise(devices, kelvin):
    """4kT gamma gm / I^2 summed over (gm, I) pairs, gamma = 1, each against its own I"""
    total = 0.0
    for gm, current in devices:
        if current <= 0 or gm < 0:
            raise BenchError("a noise branch needs a positive current and gm")
        total += 4 * BOLTZMANN * kelvin * gm / current ** 2
    return total


def stack_pairs(found, nominal, position):
    """Each stack's gm and top current, the devices counted, and the next probe position

    The probes g, o and i of a device hold one copy's gm, gds and current,
    which is what the OSDI devices report for a device with m, so every copy
    is counted.
    """
    pairs = []
    count = 0
    for levels in found:
        values = []
        for level in levels:
            values.append([(nominal[f"g{position + index}"], nominal[f"o{position + index}"])
                           for index, device in enumerate(level) for _ in range(device.copies)])
            if level is levels[0]:
                amps = sum(abs(nominal[f"i{position + index}"]) * device.copies for index, device in enumerate(level))
            position += len(level)
            count += sum(device.copies for device in level)
        pairs.append((stack_gm(values), amps))
    return pairs, count, position


@dataclass
class Bands:
    """What the bench measures of the bands, and the relation it draws from them"""

    current: dict
    gain: dict
    curve_points: list
    curve: list
    middle_current: list
    middle_hz: list
    mid: list
    selectable: list
    band_4ghz: int
    shaped: list
    inside: dict
    shapes: dict
    relation: object

    def hz(self, band, offset):
        """Frequency of any band at a swept offset from vmid, from the relation"""
        point = (band, round(offset, 3))
        if point not in self.current:
            raise BenchError(f"band {band}: no ring current at vmid{offset:+.3f} V")
        return self.relation(band, self.current[point])


def band0_guess(corner_name, process):
    """Band-0 frequency at vmid in GHz for sizing the first windows"""
    if process not in BAND0_GHZ:
        raise BenchError(f"no band-0 guess for process {process}")
    band0_ghz = BAND0_GHZ[process]
    if corner_name not in BAND0_GHZ:
        band0_ghz *= OTHER_CORNER_MARGIN
    return band0_ghz


def measure_bands(core, band0_ghz):
    """Ring currents, the vmid curve and the in-band shapes, with their tables in the log

    Every band's frequency at any swept offset then follows from the
    relation (Bands.hz), which band_table tabulates.
    """
    # ring current of every band over the window
    print(f"ring current of 32 bands over vmid +-{SWEEP} V", flush=True)
    current, gain = sweep_currents(core, range(32))
    print("band  mult gain per unit at vmid-0.13, vmid, vmid+0.13")
    for band in range(32):
        row = [gain[(band, offset)] for offset in (-WINDOW, 0.0, WINDOW)]
        print(f"{band:4d}  " + "  ".join(f"{value / (8 + band):.5f}" for value in row))

    # frequency at vmid against ring current, measured with the real loads
    curve_points = [(band, 0.0) for band in CURVE_BANDS]
    print(f"transient of the loaded ring at vmid on {len(curve_points)} bands", flush=True)
    measured = ring_frequencies(core, curve_points, band0_ghz, "curve")
    pairs = sorted((math.log(current[point]), math.log(frequency))
                   for point, (frequency, _) in zip(curve_points, measured))
    fit = monotone_curve([x for x, _ in pairs], [y for _, y in pairs])
    middle_current = [current[(band, 0.0)] for band in range(32)]
    middle_hz = [math.exp(fit(math.log(amps))) for amps in middle_current]

    print("band  offset V  ring uA  GHz  swing V")
    for (band, offset), (found, swing) in zip(curve_points, measured):
        print(f"{band:4d}  {offset:+8.3f}  {current[(band, offset)] * 1e6:7.2f}  {found / 1e9:7.4f}  {swing:.4f}")

    # the bands the search can reach
    mid = [value / 1e9 for value in middle_hz]
    bands = selectable(mid)
    band_4ghz = kept_band(mid, NOMINAL_RATIO)
    print(f"selectable bands: {' '.join(str(band) for band in bands)}", flush=True)

    # Inside a band the loads stay fixed, so the frequency does not follow the
    # curve across the bands. The lowest and highest selectable bands and the
    # band likely to pull least over its step run at vmid and in pairs 2 DELTA
    # apart about each end of the window, whose slopes set Kvco/f there, and
    # their polynomials are interpolated between them. That band's upper
    # neighbour runs in the same transient, so the checks below seldom need a
    # run of their own.
    guess = likely_worst(bands, current, mid)
    measured_bands = shape_bands(bands, guess)
    shape_points = [(band, offset) for band in measured_bands for offset in SHAPE_OFFSETS]
    if guess < 31 and guess + 1 not in measured_bands:
        position = len(SHAPE_OFFSETS) * (measured_bands.index(guess) + 1)
        shape_points.insert(position, (guess + 1, 0.0))

    def first_estimate(window):
        return middle_hz[window.band] * (current[(window.band, round(window.offset, 3))]
                                         / middle_current[window.band]) ** 0.8

    print(f"transient inside bands {' '.join(map(str, measured_bands))} at vmid and about vmid +-{WINDOW} V",
          flush=True)
    inside = dict(zip(shape_points, ring_frequencies(core, shape_points, band0_ghz, "inband",
                                                     estimate=first_estimate)))
    shapes = {}
    print("band  offset V  ring uA  GHz  swing V  against the vmid curve %")
    for band in measured_bands:
        points = [(band, offset) for offset in SHAPE_OFFSETS]
        shapes[band] = band_shape([current[point] for point in points], [inside[point][0] for point in points],
                                  SHAPE_OFFSETS.index(0.0))
        for point in points:
            found, swing = inside[point]
            print(f"{band:4d}  {point[1]:+8.3f}  {current[point] * 1e6:7.2f}  {found / 1e9:7.4f}  {swing:.4f}"
                  + (f"  {relative_error_pct(middle_hz[band], found):+.3f}" if point[1] == 0.0 else ""))
    print("band  coefficients of ln(f/f0) in x = ln(I/I0), x first")
    for band, coefficients in shapes.items():
        print(f"{band:4d}  " + "  ".join(f"{value:+.4f}" for value in coefficients))
    relation = band_relation(middle_current, middle_hz, shapes)
    return Bands(current, gain, curve_points, measured, middle_current, middle_hz, mid, bands, band_4ghz,
                 measured_bands, inside, shapes, relation)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="corner for a run by hand")
    parser.add_argument("--run-dir", default="build/run/vco", help="run folder for a run by hand")
    parser.add_argument("--include", action="append", default=[], help="extra netlist to include")
    parser.add_argument("--cells", help="folder of cell netlists for a run by hand (default build/cells)")
    args = parser.parse_args()

    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = None if under_signoff else (args.corner or "tt")
    corner_name = os.environ.get("SIGNOFF_CORNER", corner or "tt")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if under_signoff else Path(args.run_dir)
    core = Core(run_dir, corner, args.include, None if under_signoff else args.cells)
    process = os.environ.get("SIGNOFF_PROCESS", corner or "tt").lower()
    kelvin = core.temperature + 273.15

    band0_ghz = band0_guess(corner_name, process)
    survey = measure_bands(core, band0_ghz)
    current, relation, mid, bands = survey.current, survey.relation, survey.mid, survey.selectable
    curve_points, measured, inside = survey.curve_points, survey.curve, dict(survey.inside)
    band_4ghz, middle_hz = survey.band_4ghz, survey.middle_hz
    unit_gains = [survey.gain[(band, offset)] / (8 + band) for band in range(32) for offset in (-WINDOW, 0.0, WINDOW)]

    # each end of the window as the geometric mean of its pair
    for band in survey.shaped:
        for sign in (-1, 1):
            pair = [inside[(band, round(sign * WINDOW + step, 3))] for step in (-DELTA, DELTA)]
            inside[(band, sign * WINDOW)] = (math.sqrt(pair[0][0] * pair[1][0]), (pair[0][1] + pair[1][1]) / 2)

    def ghz(band, offset):
        return relation(band, current[(band, round(offset, 3))]) / 1e9

    low = [ghz(band, -WINDOW) for band in range(32)]
    high = [ghz(band, WINDOW) for band in range(32)]
    print("band  f(vmid-0.13)  f(vmid)  f(vmid+0.13)  GHz, from the ring current, the vmid curve and the band shape")
    for band in range(32):
        print(f"{band:4d}  {low[band]:12.4f}  {mid[band]:7.4f}  {high[band]:12.4f}")

    # gains inside each selectable band
    print("band  offset V  alpha  kappa /V  Kvco/f /V")
    table = []
    for band in bands:
        for offset in (-WINDOW, 0.0, WINDOW):
            alpha, kappa, kvco_over_f = gains(current, lambda amps, band=band: relation(band, amps), band, offset)
            table.append((alpha, kappa, kvco_over_f))
            print(f"{band:4d}  {offset:+8.3f}  {alpha:5.3f}  {kappa:8.3f}  {kvco_over_f:9.3f}")
    alphas, kappas, kvcos = zip(*table)

    # range and pull, interpolated
    ratios = pull_ratios(bands, low, mid, high)
    worst = min(ratios, key=ratios.get)
    band_low, band_high = coverage_bands(bands, low, high)
    cover_low, cover_high = coverage(bands, low, high)

    # the same figures from transient runs at the points that set them, reusing the in-band runs
    checks = sorted({(band_low, -WINDOW), (band_high, WINDOW), (worst, -WINDOW), (worst, WINDOW),
                     (worst, 0.0), (worst + 1, 0.0)})
    missing = [point for point in checks if point not in inside]
    checked = {point: inside[point] for point in checks if point in inside}
    runs = {}
    if missing:
        print(f"transient check at {len(missing)} more points", flush=True)
        runs = dict(zip(missing, ring_frequencies(
            core, missing, band0_ghz, "check",
            estimate=lambda window: relation(window.band, current[(window.band, round(window.offset, 3))]))))
        checked.update(runs)
    simulated = {point: found / 1e9 for point, (found, _) in checked.items()}
    print("band  offset V  interpolated GHz  simulated GHz  error %")
    for point in checks:
        estimate = ghz(*point)
        print(f"{point[0]:4d}  {point[1]:+8.3f}  {estimate:16.4f}  {simulated[point]:13.4f}"
              f"  {relative_error_pct(estimate, simulated[point]):7.3f}")
    cover_low_sim = simulated[(band_low, -WINDOW)]
    cover_high_sim = simulated[(band_high, WINDOW)]
    step_sim = simulated[(worst + 1, 0.0)] - simulated[(worst, 0.0)]
    if step_sim <= 0:
        raise BenchError(f"band {worst + 1} is not faster than band {worst} at vmid in the transient check")
    pull_sim = (simulated[(worst, WINDOW)] - simulated[(worst, -WINDOW)]) / step_sim
    swings = [swing for (band, _), (_, swing) in list(zip(curve_points, measured)) + list(inside.items())
              + list(checked.items()) if band in bands]

    # pull with vihalf at the 4 GHz band
    print(f"vihalf at band {band_4ghz}", flush=True)
    halved, _ = sweep_currents(core, [band_4ghz], vihalf=1)
    half = [relation(band_4ghz, halved[(band_4ghz, offset)]) for offset in (-WINDOW, 0.0, WINDOW)]
    pull_vihalf = 100 * (half[2] - half[0]) / 2 / half[1]

    # headroom at the ends and the middle of the window, lowest and highest selectable band
    rows = match_sources(core.devices)
    nets = sorted({net for _, _, found in rows for device in found for net in (device.drain, device.source)})
    probes = [(f"v{index}", node_probe(net)) for index, net in enumerate(nets)]
    flat = [device for _, _, found in rows for device in found]
    probes += [(f"s{index}", f"@{device.probe}[vdssat]") for index, device in enumerate(flat)]
    probes += [(f"d{index}", f"@{device.probe}[ids]") for index, device in enumerate(flat)]
    # A stack's channel noise is that of one longer device, so it is taken at
    # the stack's own gm rather than summed over its 20 nm devices.
    groups = [(name, stacks(members, core.devices), reference)
              for name, members, reference in noise_groups(core.devices)]
    noisy = [device for _, found, _ in groups for levels in found for level in levels for device in level]
    probes += [(f"g{index}", f"@{device.probe}[gm]") for index, device in enumerate(noisy)]
    probes += [(f"o{index}", f"@{device.probe}[gds]") for index, device in enumerate(noisy)]
    probes += [(f"i{index}", f"@{device.probe}[ids]") for index, device in enumerate(noisy)]
    probes += [("ivi", f"abs({core.meter[core.inner[0]]})"), ("vimult", "i(vvimult)"), ("ring", "i(vring)"),
               ("iped", "v(iped)"), ("irep", "v(irep)")]
    points = [(band, offset, 0) for band in (bands[0], bands[-1]) for offset in (-WINDOW, 0.0, WINDOW)]
    points.append((band_4ghz, 0.0, 0))
    print(f"operating points at {len(points)} points", flush=True)
    values = operating_points(core, points, probes)

    print("band  offset V  cell  device  count  Vds V  vdssat V  margin V")
    least = None
    for (band, offset, _), row in zip(points[:-1], values[:-1]):
        voltages = {net: row[f"v{index}"] for index, net in enumerate(nets)}
        vdssat = {device: row[f"s{index}"] for index, device in enumerate(flat)}
        drain = {device: row[f"d{index}"] for index, device in enumerate(flat)}
        for cell, label, count, vds, saturation, room in headroom(rows, voltages, vdssat, drain):
            print(f"{band:4d}  {offset:+8.3f}  {cell}  {label}  {count}  {vds:.3f}  {saturation:.3f}  {room:+.3f}")
            if least is None or room < least[0]:
                least = (room, band, offset, cell, label)
    print(f"least margin: {least[3]} {least[4]} at band {least[1]}, offset {least[2]:+.2f} V")

    # noise of each branch and power at the 4 GHz band
    nominal = values[-1]
    shares = {}
    position = 0
    for name, found, reference in groups:
        pairs, count, position = stack_pairs(found, nominal, position)
        conducting = [(gm, amps) for gm, amps in pairs if amps >= OFF_CURRENT]
        against = nominal["ivi"] if reference == "vi" else sum(amps for _, amps in conducting)
        shares[name] = branch_noise([(gm, against) for gm, _ in conducting], kelvin)
        print(f"{name}: {count} devices in {len(pairs)} stacks, 4kT gm / I^2 = {shares[name]:.3e} /Hz")
    noise = shares["V-I output and mult input"]

    # bands that fall somewhere on their measured points
    measured_hz = {point: hz for point, (hz, _) in [*zip(curve_points, measured), *survey.inside.items(),
                                                    *runs.items()]}
    falling = falling_bands(bands, measured_hz)
    print(f"selectable bands falling on their measured points: {' '.join(map(str, falling)) or 'none'}")

    # the band the controller keeps for each ratio, and where it locks
    print("N  band  target GHz  vctrl - vmid V  Kvco/f /V")
    locks = lock_points(survey)
    for ratio, band, point in locks:
        where = ("            none       none" if point is None else f"  {point[0]:+14.4f}  {point[1]:9.3f}")
        print(f"{ratio:2d}  {band:4d}  {ratio * FREF / 1e9:10.4f}{where}")
    lock_gain, lock_ratio = least_lock_gain(locks)

    for line in band_table_lines(band_table(survey)):
        print(line)

    print(f"cover_low_ghz = {cover_low_sim:.4f}")
    print(f"cover_low_error_pct = {relative_error_pct(cover_low, cover_low_sim):.3f}")
    print(f"cover_high_ghz = {cover_high_sim:.4f}")
    print(f"cover_high_error_pct = {relative_error_pct(cover_high, cover_high_sim):.3f}")
    print(f"pull_over_step = {pull_sim:.4f}")
    print(f"pull_over_step_error_pct = {relative_error_pct(ratios[worst], pull_sim):.3f}")
    print(f"pull_over_step_band = {worst}")
    print(f"band0_vmid_ghz = {mid[0]:.4f}")
    print(f"band31_vmid_ghz = {mid[31]:.4f}")
    print(f"alpha_min = {min(alphas):.4f}")
    print(f"alpha_max = {max(alphas):.4f}")
    print(f"kappa_min = {min(kappas):.4f}")
    print(f"kappa_max = {max(kappas):.4f}")
    print(f"mult_unit_gain_min = {min(unit_gains):.5f}")
    print(f"mult_unit_gain_max = {max(unit_gains):.5f}")
    print(f"kvco_over_f_min = {min(kvcos):.4f}")
    print(f"kvco_over_f_max = {max(kvcos):.4f}")
    print(f"swing_min_v = {min(swings):.4f}")
    print(f"swing_max_v = {max(swings):.4f}")
    print(f"pull_vihalf_pct = {pull_vihalf:.4f}")
    print(f"headroom_min_v = {least[0]:.4f}")
    print(f"band_4ghz = {band_4ghz}")
    print(f"iped_pin_v = {nominal['iped']:.4f}")
    print(f"irep_pin_v = {nominal['irep']:.4f}")
    print(f"branch_noise_per_hz = {noise:.4e}")
    print(f"chain_noise_per_hz = {sum(shares.values()):.4e}")
    print(f"vimult_power_mw = {-nominal['vimult'] * core.vdd * 1e3:.4f}")
    print(f"ring_power_mw = {-nominal['ring'] * core.vdd * 1e3:.4f}")
    for ratio, band, point in locks:
        print(f"lock_band_n{ratio} = {band}")
        if point is not None:
            print(f"lock_offset_n{ratio}_v = {point[0]:.4f}")
            print(f"lock_gain_n{ratio}_per_v = {point[1]:.4f}")
    print(f"lock_unreached = {sum(point is None for _, _, point in locks)}")
    print(f"lock_gain_min_per_v = {lock_gain:.4f}")
    print(f"lock_gain_min_ratio = {lock_ratio}")
    print(f"falling_bands = {len(falling)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
