#!/usr/bin/env python3
"""Ring start margin bench"""

import concurrent.futures
import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import duty  # noqa: E402
import loop  # noqa: E402
import ring_mismatch  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

ROOT = spicerun.ROOT
LEVEL = ROOT / "spice/vco.spice"
CELL = "delay_cell"
RING = "vco"
CELL_PORTS = ("inp", "inn", "outp", "outn")

# new nets and instances of the opened ring all start with this
OPEN = "open_"
LOAD_SUFFIX = "_load"

# The inductor is open and the capacitor shorted from well below the lowest frequency,
# while at DC the inductor closes the ring and the capacitor blocks the test source.
OPEN_HENRY = 1e6
OPEN_FARAD = 1.0
LOW_HZ = 1e6
HIGH_HZ = 1e12
POINTS_PER_DECADE = 50

# the low-frequency loop phase must lie this close to 180 degrees
INVERSION_TOLERANCE_DEG = 20.0

# greatest shift of a ring output between the closed and the opened ring's operating points
SAME_POINT_V = 1e-3


class MeasureError(spicerun.SimulationError):
    pass


@dataclass
class Stage:
    name: str
    fields: list
    inputs: tuple
    outputs: tuple


# the ring's instances

def join_continuations(text):
    """Netlist lines with every + continuation joined to its card"""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def cell_ports(cells):
    """Port names of the delay cell in the cell netlist"""
    subckts = vco.parse_subckts(spicerun.inline_includes(cells))
    if CELL not in subckts:
        raise spicerun.SimulationError(f"{cells}: no subckt {CELL}")
    ports = subckts[CELL][0]
    missing = [port for port in CELL_PORTS if port not in ports]
    if missing:
        raise spicerun.SimulationError(f"subckt {CELL} has no port {', '.join(missing)}")
    return ports


def ring_stages(level_text, ports):
    """The delay cell instances of the ring, first instance first and then along the ring

    Every stage must drive exactly the next one, and the last one the first.
    """
    index = {port: ports.index(port) + 1 for port in CELL_PORTS}
    found = []
    inside = False
    for line in join_continuations(level_text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = fields[1].lower() == RING
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and fields[-1].lower() == CELL:
            if len(fields) != len(ports) + 2:
                raise spicerun.SimulationError(f"{fields[0]}: {len(fields) - 2} nets on {len(ports)} ports of {CELL}")
            nets = [field.lower() for field in fields]
            found.append(Stage(fields[0].lower(), fields,
                               (nets[index["inp"]], nets[index["inn"]]),
                               (nets[index["outp"]], nets[index["outn"]])))
    if len(found) < 2:
        raise spicerun.SimulationError(f"subckt {RING}: {len(found)} {CELL} instances, a ring needs two or more")

    # follow the ring from the first instance
    ordered = [found[0]]
    while len(ordered) < len(found):
        outputs = set(ordered[-1].outputs)
        following = [stage for stage in found if set(stage.inputs) == outputs and stage not in ordered]
        if len(following) != 1:
            raise spicerun.SimulationError(f"{ordered[-1].name} drives {len(following)} unvisited stages, not one")
        ordered.append(following[0])
    if set(ordered[-1].outputs) != set(ordered[0].inputs):
        raise spicerun.SimulationError(f"{ordered[-1].name} does not drive {ordered[0].name}, so the ring is open")
    return ordered


def opened_level(level_text, stages, ports):
    """The VCO level with the ring opened for AC at the first stage's inputs

    The inductors close the ring at DC. A load instance of the first stage's
    cell, its outputs on nets of their own, puts back the input load that the
    last stage loses.
    """
    first = stages[0]
    index = [ports.index("inp") + 1, ports.index("inn") + 1]
    outputs = [ports.index("outp") + 1, ports.index("outn") + 1]
    opened = list(first.fields)
    for position, side in zip(index, "pn"):
        opened[position] = f"{OPEN}in{side}"
    load = list(first.fields)
    load[0] = f"x{OPEN}load"
    load[-1] = f"{CELL}{LOAD_SUFFIX}"
    for position, side in zip(outputs, "pn"):
        load[position] = f"{OPEN}load{side}"
    added = [
        "* ring opened for AC at the first stage's inputs",
        f"l{OPEN}p {first.inputs[0]} {OPEN}inp {OPEN_HENRY:g}",
        f"l{OPEN}n {first.inputs[1]} {OPEN}inn {OPEN_HENRY:g}",
        f"c{OPEN}p {OPEN}inp {OPEN}srcp {OPEN_FARAD:g}",
        f"c{OPEN}n {OPEN}inn {OPEN}srcn {OPEN_FARAD:g}",
        f"v{OPEN}p {OPEN}srcp 0 dc 0 ac 0.5",
        f"v{OPEN}n {OPEN}srcn 0 dc 0 ac 0.5 180",
        "* the first stage's input load on the last stage",
        " ".join(load),
    ]

    # Hold the stages' bias nets for AC, because under mismatch the ring's
    # differential signal reaches the shared vbp and vbn and returns through
    # every stage, which would close the ring around the opening.
    ground = first.fields[ports.index("vss") + 1]
    biases = [port for port in ports if port not in (*CELL_PORTS, "vdd", "vss") and not port.startswith("band")]
    if biases:
        added.append("* bias nets held for AC")
    for port in biases:
        added.append(f"c{OPEN}hold_{port} {first.fields[ports.index(port) + 1]} {ground} {OPEN_FARAD:g}")

    lines = []
    inside = False
    for line in join_continuations(level_text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = fields[1].lower() == RING
        elif inside and keyword == ".ends":
            lines += added
            inside = False
        elif inside and keyword == first.name:
            line = " ".join(opened)
        lines.append(line)
    return "\n".join(lines) + "\n"


def load_cell(cells):
    """The cell's definition renamed for the load instance"""
    text = spicerun.inline_includes(cells)
    match = re.search(rf"(?ims)^\s*\.subckt\s+{CELL}\s.*?^\s*\.ends\b[^\n]*", text)
    if not match:
        raise spicerun.SimulationError(f"{cells}: no subckt {CELL}")
    definition = match.group(0)
    definition = re.sub(rf"(?i)^(\s*\.subckt\s+){CELL}\b", rf"\g<1>{CELL}{LOAD_SUFFIX}", definition)
    definition = re.sub(rf"(?im)^(\s*\.ends\s+){CELL}\b", rf"\g<1>{CELL}{LOAD_SUFFIX}", definition)
    return "\n* the load instance's cell, drawn without mismatch\n" + definition + "\n"


def top_nets(level_text):
    """Map from a net of the VCO level to its name in the bench's operating point"""
    ports = vco.parse_subckts(level_text)[RING][0]
    instance = next(line.split() for line in duty.circuit("") if line.lower().startswith(f"x{RING} "))
    connections = dict(zip(ports, (net.lower() for net in instance[1:-1])))

    def name(net):
        return connections.get(net, f"x{RING}.{net}")

    return name


# measures

def balance(op, vdd, stages):
    """vdd less the mean of each stage's two outputs, stages given as pairs of output nodes"""
    found = []
    for pair in stages:
        missing = [node for node in pair if node not in op]
        if missing:
            raise MeasureError(f"no operating point for {', '.join(missing)}")
        found.append(vdd - (op[pair[0]] + op[pair[1]]) / 2)
    return found


def read_response(path, count):
    """Frequency and the complex responses 0 to count - 1 of an .ac wrdata file"""
    names = ["frequency"] + [f"{part}{index}" for index in range(count) for part in ("re", "im")]
    waves = spicerun.read_waves(path, names)
    frequency = waves["frequency"]
    if frequency.size < 3 or not np.all(frequency > 0):
        raise MeasureError(f"{path}: {frequency.size} frequencies, not a sweep")
    return frequency, [waves[f"re{index}"] + 1j * waves[f"im{index}"] for index in range(count)]


def phase_crossing(frequency, transfer, stages):
    """Frequency where the loop phase has turned through 180 degrees, and the gain per stage there

    transfer is the returned signal over the injected one. The ring inverts,
    so its low-frequency phase must be near 180 degrees, and the crossing lies
    where the lag has reached a further 180 degrees. The gain per stage is
    the stages-th root of the loop gain there.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size != transfer.size or frequency.size < 2:
        raise MeasureError("transfer and frequencies differ in length or hold one point")
    if not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise MeasureError("transfer has a zero, NaN or infinite value")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies do not rise")
    low = math.degrees(abs(np.angle(transfer[0])))
    if abs(low - 180) > INVERSION_TOLERANCE_DEG:
        raise MeasureError(f"loop phase {low:.1f} degrees at {frequency[0]:.3g} Hz, so the ring has no net inversion")

    lag = np.degrees(np.angle(transfer[0]) - np.unwrap(np.angle(transfer)))
    beyond = np.nonzero(lag >= 180)[0]
    if beyond.size == 0:
        raise MeasureError(f"loop phase lag reaches only {lag.max():.1f} degrees by {frequency[-1]:.3g} Hz")
    after = beyond[0]
    if after == 0:
        raise MeasureError("loop phase lag is past 180 degrees at the first frequency")
    before = after - 1
    share = (180 - lag[before]) / (lag[after] - lag[before])
    log_f = np.log(frequency[[before, after]])
    log_gain = np.log(np.abs(transfer[[before, after]]))
    crossing = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    gain = float(np.exp(log_gain[0] + share * (log_gain[1] - log_gain[0])))
    return crossing, gain ** (1 / stages)


def stage_gains(inputs, outputs):
    """Magnitude of each stage's output over its input at the first frequency"""
    return [float(abs(out[0] / into[0])) for into, out in zip(inputs, outputs)]


# one seed

@dataclass
class Result:
    seed: int
    balance: list
    stage_gain: list
    loop_gain: float
    crossing: float
    margin: float
    frequency: float
    swing: float


class Bench:
    def __init__(self, setup, band, offset, kick=True, prefix=""):
        self.setup = setup
        self.kick = kick
        self.prefix = prefix
        self.band = band
        self.offset = offset
        self.duty = duty.Bench(setup, duty.MAX_STEPS[0])
        level_text = LEVEL.read_text()
        ports = cell_ports(setup.cells)
        self.stages = ring_stages(level_text, ports)
        top = top_nets(level_text)
        self.inputs = [tuple(top(net) for net in stage.inputs) for stage in self.stages]
        self.outputs = [tuple(top(net) for net in stage.outputs) for stage in self.stages]
        self.level = setup.run_dir / "vco_opened.spice"
        self.level.write_text(opened_level(level_text, self.stages, ports) + load_cell(setup.cells))
        self.cut = self.duty.cut
        self.opened = list(self.cut)

        # the opened level takes the place of the VCO level among the cells
        self.opened_cells = setup.run_dir / "cells_opened.spice"
        lines = setup.cells.read_text().splitlines()
        swapped = [f'.include "{self.level}"' if line.strip() == f'.include "{LEVEL}"' else line for line in lines]
        if swapped == lines:
            raise spicerun.SimulationError(f"{setup.cells} does not include {LEVEL}")
        self.opened_cells.write_text("\n".join(swapped) + "\n")

        # list the returned signal as the first stage would see it, then every stage input and output
        self.pairs = [self.inputs[0], (top(f"{OPEN}inp"), top(f"{OPEN}inn")), *self.inputs[1:], *self.outputs]

    def seed_setup(self, seed):
        return self.duty.seed_setup(seed) if seed else self.setup

    def opened_setup(self, seed):
        """The seed's cells with the opened level, drawn as the closed ring's

        The load instance places a renamed copy of the cell that takes no
        draw, so every other device keeps the offset it has in the closed ring.
        """
        if not seed:
            return dataclasses.replace(self.setup, cells=self.opened_cells)
        path = self.setup.run_dir / f"cells_opened_seed{seed:02d}.spice"
        path.write_text(spicerun.with_mismatch(self.opened_cells, duty.CELLS, seed, duty.SIGMA_V))
        return dataclasses.replace(self.setup, cells=path)

    def small_signal(self, setup, seed, closed):
        """.ac sweep of the opened ring, and the operating point that it ran at

        The opened deck often fails to find its operating point from scratch,
        and ngspice then falls back to a transient ramp that the large inductors
        stall, so the closed ring's own operating point is given as a nodeset.
        """
        name = f"{self.prefix}ac_seed{seed:02d}"
        values = setup.run_dir / f"{name}_op.txt"
        waves = setup.run_dir / f"{name}.txt"
        for path in (values, waves):
            path.unlink(missing_ok=True)
        start = dict(closed)
        for opened, returned in zip(self.pairs[1], self.pairs[0]):
            start[opened] = closed[returned]
        body = duty.circuit(f"voffset offset 0 {self.offset:.6f}") + duty.pin_lines(self.band)
        body += ["", "* the closed ring's operating point as a start"]
        body += [line.replace(".ic ", ".nodeset ", 1) for line in duty.ic_lines(start)]
        control = [f"ac dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}"]
        vectors = []
        for index, (plus, minus) in enumerate(self.pairs):
            control += [f"let re{index} = real(v({plus}) - v({minus}))",
                        f"let im{index} = imag(v({plus}) - v({minus}))"]
            vectors += [f"re{index}", f"im{index}"]
        control += spicerun.wrdata_lines(waves.name, vectors)

        # keepopinfo leaves the sweep's operating point in plot op1
        control += ["setplot op1", f"print all > {values.name}"]
        spicerun.simulate(self.opened_setup(seed), name, f"ring start: seed {seed}, band {self.band}, opened for AC",
                          body, control, includes=self.opened, options=("method=trap", "keepopinfo"))
        return duty.read_nodes(values), read_response(waves, len(self.pairs))

    def measure(self, seed, start=None):
        setup = self.seed_setup(seed)
        closed = duty.operating_point(setup, self.cut, self.band, self.offset, f"{self.prefix}op_seed{seed:02d}",
                                      start)
        balances = balance(closed, setup.vdd, self.outputs)

        # check that the opened ring sits at the closed ring's operating point
        op, (frequency, responses) = self.small_signal(setup, seed, closed)
        moved = max(abs(op.get(node, math.inf) - closed[node]) for pair in self.outputs for node in pair)
        if moved > SAME_POINT_V:
            raise MeasureError(f"seed {seed}: the opened ring's operating point lies {moved * 1e3:.2f} mV "
                               "from the closed ring's")

        count = len(self.stages)
        returned, inputs, outputs = responses[0], responses[1:count + 1], responses[count + 1:]
        crossing, margin = phase_crossing(frequency, returned / inputs[0], count)
        loop_gain = float(abs(returned[0] / inputs[0][0])) ** (1 / count)
        ring_frequency, swing = None, None
        if self.kick:
            ring_frequency, swing = ring_mismatch.kicked_run(setup, self.cut, self.band, closed,
                                                             f"{self.prefix}ring_seed{seed:02d}", f"ring start: seed {seed}, kicked",
                                                             self.offset)
        return Result(seed, balances, stage_gains(inputs, outputs), loop_gain, crossing, margin, ring_frequency,
                      swing)


def seed_line(result):
    line = (f"seed {result.seed:2d}: balance {min(result.balance) * 1e3:6.1f} mV, "
            f"stage gain {min(result.stage_gain):.3f}, loop gain {result.loop_gain:.3f} a stage "
            f"(one pole {result.loop_gain / math.sqrt(2):.3f}), "
            f"180 degrees at {result.crossing / 1e9:.3f} GHz, margin {result.margin:.3f}")
    if result.swing is None:
        return line + ", not kicked"
    state = f"{result.frequency / 1e9:.3f} GHz" if result.frequency else "stopped"
    return line + f", ring {state}, swing {result.swing:.3f} V"


def duty_point(setup):
    """Band and vctrl offset of the duty bench's matched 5 GHz point"""
    bench = duty.Bench(setup, duty.MAX_STEPS[0])
    start = duty.operating_point(setup, bench.cut, duty.SEARCH_BANDS[0], 0.0, "op_search")
    search = bench.band_windows(duty.kicked(start))
    band, estimate, _ = duty.choose_band(search)
    offset = math.log(duty.TARGET_HZ / estimate) / loop.FIRST_GUESS_GAIN
    start = duty.operating_point(setup, bench.cut, band, offset, "op_band")
    offset, _, _ = bench.settle_nominal(band, offset, start)
    return band, offset


def main():
    setup = spicerun.bench_setup(__doc__, "ring_start", extra=(
        ("--band", {"type": int, "choices": range(32), "metavar": "BAND",
                    "help": "run at this band and vctrl at vmid instead of the duty bench's 5 GHz point"}),
        ("--jobs", {"type": int, "default": 2, "help": "seeds run at a time"}),
        ("--no-kick", {"action": "store_true", "help": "leave out the kicked transient of each seed"}),
    ))
    setup = duty.core_setup(setup)
    if setup.options.band is None:
        print(f"ring start: corner {setup.label}, finding the duty bench's 5 GHz point", flush=True)
        band, offset = duty_point(setup)
    else:
        band, offset = setup.options.band, 0.0
    bench = Bench(setup, band, offset, kick=not setup.options.no_kick)
    print(f"ring start: corner {setup.label}, band {band}, vctrl vmid{offset * 1e3:+.1f} mV, "
          f"{len(bench.stages)} stages ({', '.join(stage.name for stage in bench.stages)}), "
          f"seeds {duty.SEEDS[0]} to {duty.SEEDS[-1]} of {duty.SIGMA_V * 1e3:.0f} mV", flush=True)

    # measure the matched ring and every seed
    results = {}
    failed = []
    with concurrent.futures.ThreadPoolExecutor(setup.options.jobs) as pool:
        jobs = {pool.submit(bench.measure, seed): seed for seed in (0, *duty.SEEDS)}
        for job in concurrent.futures.as_completed(jobs):
            seed = jobs[job]
            try:
                results[seed] = job.result()
                print(f"seed {seed}: measured", flush=True)
            except spicerun.SimulationError as error:
                print(f"seed {seed}: failed, {error}", flush=True)
                failed.append(seed)
    for seed in sorted(results):
        print(seed_line(results[seed]))
    if failed:
        print(f"ring start failed on seeds {', '.join(map(str, sorted(failed)))}", file=sys.stderr)
        return 1

    # report the matched ring, then the least over the seeds
    matched = results.pop(0)
    seeds = list(results.values())
    stopped = []
    if bench.kick:
        stopped = sorted(result.seed for result in seeds if not result.frequency)
        disagree = sorted(result.seed for result in seeds if (result.margin > 1) != bool(result.frequency))
        if stopped:
            print(f"stopped: seeds {', '.join(map(str, stopped))}")
        if disagree:
            print(f"margin and kicked run disagree on seeds {', '.join(map(str, disagree))}")
    print(f"band = {band}")
    print(f"vctrl_offset_mv = {offset * 1e3:.2f}")
    print(f"balance_matched_v = {min(matched.balance):.4f}")
    print(f"start_margin_matched = {matched.margin:.4f}")
    print(f"stage_gain_balance_matched = {min(matched.stage_gain):.4f}")
    print(f"f180_matched_ghz = {matched.crossing / 1e9:.4f}")
    print(f"balance_min_v = {min(min(result.balance) for result in seeds):.4f}")
    print(f"start_margin_min = {min(result.margin for result in seeds):.4f}")
    print(f"stage_gain_balance_min = {min(min(result.stage_gain) for result in seeds):.4f}")
    print(f"f180_min_ghz = {min(result.crossing for result in seeds) / 1e9:.4f}")
    print(f"f180_max_ghz = {max(result.crossing for result in seeds) / 1e9:.4f}")
    if bench.kick:
        print(f"stopped_seeds = {len(stopped)}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, vco.BenchError, ValueError) as error:
        print(f"ring start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
