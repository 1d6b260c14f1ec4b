#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicerun  # noqa: E402
from model import lock, measure, netlist, noise, ring  # noqa: E402
from model import loop as loop_model  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
RATIOS = (12, 14, 16, 18, 20)
NOMINAL_RATIO = 16
WINDOW = 0.13
LOCK_GRID = 0.0325
CURVE_BANDS = (0, 10, 20, 31)
KVCO_STEP = 0.04
# step of each bias net, either side of its mean, on the free-running ring
BIAS_STEP = 0.005
# centre and tanh width of the ramp from a forced net's own DC level to its first window's
FORCE_RAMP_CENTRE = 150e-12
FORCE_RAMP_WIDTH = 20e-12
CYCLES = 3
# window lengths in periods of the guess: a slow-corner guess for the curve,
# and the curve itself, good to a few percent, for the Kvco windows
CURVE_PERIODS = (CYCLES + 1.5) / 0.9
KVCO_PERIODS = (CYCLES + 1.2) / 0.95
# maximum steps of the oscillator's transient decks. A deck that stops on
# 'timestep too small' runs again at the next, and later decks start there
# (at ff the bias cell's enb net stops the Kvco and kick runs at 3 ps).
MAX_STEPS = (3e-12, 2e-12, 1.25e-12)
# After a band step the ring's period rings for about 1.1 ns at ss now that the devices carry
# junctions, so each band window settles for 1.5 ns.
BAND_SETTLE = 1.5e-9
VCTRL_SETTLE = 0.5e-9
LOCK_TOLERANCE = 0.01

# charge kicks into the ring, in proportion to the delay cell's load capacitor
KICKS = 20
KICK_CHARGE = 0.2e-15
KICK_LOAD = 47e-15
KICK_WIDTH = 4e-12
KICK_SETTLE_PERIODS = 1.0
WARM_UP = 1.0e-9
SETTLED_PERIODS = 4
LEAD_PERIODS = 2

# noise groups by cell and local nets: cell, group, element kinds, terminal, net patterns
NOISE_GROUPS = (
    ("vi", "pedestal bypass", "n", "g", ("settle", "settleb")),
    ("vi", "pedestal filter resistor", "r", None, ("pg",)),
    ("vi", "pedestal diode", "n", "g", ("iped",)),
    ("vi", "pedestal sinks", "n", "g", ("pg",)),
    ("vi", "V-I R0", "r", None, ("x",)),
    ("vi", "V-I driver and copy", "n", "g", ("yx",)),
    ("vi", "V-I amplifier", "", None, ("tx", "mx", "yx", "ax?", "bx?")),
    ("vi", "V-I output sinks", "", None, ("nx", "gb")),
    ("vi", "V-I vmid loop", "", None, None),
    ("mult", "mult input diode", "n", "d", ("iin", "di")),
    ("mult", "mult output units", "n", "d", ("iout", "du*")),
    ("mult", "mult band switches", "", None, None),
    ("replica", "vbn diode", "", None, ("iin",)),
    ("replica", "swing bypass", "n", "g", ("settle", "settleb")),
    ("replica", "swing divider", "r", None, ("ref", "div")),
    ("replica", "swing reference", "", None, ("dq", "sq*", "ro", "ct", "cm", "cg")),
    ("replica", "replica amplifier", "", None, ("am", "at", "ref")),
    ("replica", "replica half-cell", "", None, ("rep", "rtail", "rs*")),
    ("replica", "irep load", "", None, ("irep", "ri*")),
    ("replica", "band inverters", "n", "d", ("bandb*",)),
    ("bias", "bias iped sources", "", None, ("iped", "sip*")),
    ("bias", "bias pedestal filter", "", None, ("vgf",)),
    ("bias", "bias generator", "", None, None),
    ("delay_cell", "ring pairs", "n", "g", ("inp", "inn")),
    ("delay_cell", "ring load diodes", "n", "g", ("outp", "outn")),
    ("delay_cell", "ring vbp loads", "n", "g", ("vbp",)),
    ("delay_cell", "ring tails", "n", "g", ("vbn",)),
    ("delay_cell", "ring devices", "", None, None),
    ("outbuf", "output buffer", "", None, None),
    ("divbuf", "divider buffer", "", None, None),
    ("div2", "divide-by-2", "", None, None),
    ("cpump", "pump", "", None, None),
    ("loopfilt", "filter resistor", "", None, None),
)

# path by which each group reaches the ring; the rest are summed as bias_other
NOISE_PATHS = {
    "vbn": ("pedestal filter resistor", "pedestal bypass", "pedestal diode", "pedestal sinks", "V-I R0",
            "V-I driver and copy", "V-I amplifier", "V-I output sinks", "V-I vmid loop", "mult input diode",
            "mult output units", "mult band switches", "vbn diode", "bias iped sources", "bias pedestal filter",
            "bias generator"),
    "vbp": ("swing divider", "swing reference", "swing bypass", "replica amplifier", "replica half-cell", "irep load"),
}

# BSIM-CMG noise parameters, printed as the simulator holds them
NOISE_PARAMETERS = ("tnoimod", "ntnoi", "noia", "noib", "noic", "ef", "em")

# cells of the top-level instances of the noise decks
TOP_INSTANCES = {"xvco": "vco_model", "xbias": "bias", "xob": "outbuf", "xdb": "divbuf", "xd2": "div2",
                 "xcp": "cpump", "xlf": "loopfilt"}

# limits of the bench's own checks on the ISF fit and the bias-net sensitivities
ISF_RESIDUAL = 0.05
KVCO_AGREEMENT = 0.3

# noise analyses
NOISE_PHASES = 20
RING_GROUP_STRIDE = 4
RING_NOISE = "dec 4 1e4 1e9"
BIAS_NOISE = "dec 4 1e4 1e9"
EDGE_NOISE = "dec 5 1e6 1e11"
BUDGET_GRID = np.logspace(4, 9, 501)

# Go straight to source stepping for every operating point: dynamic gmin
# stepping takes about 2000 iterations on these decks, source stepping under 200,
# and the first plain Newton attempt fails on every deck but the model card one.
OP_OPTIONS = ".options gminsteps=0 noopiter\n"

# The same two attempts with ngspice's transient operating point turned off
# (a zero optran step). By default a failed source stepping goes on to 10 us
# of transient, which on the held ring ran into the bench's time-out.
OPTRAN_OFF = ("optran 0 0 1 0 1n 0", "optran 1 1 1 0 1n 0")

# A conductance from every node to ground, tried on the held ring before gmin
# stepping. At ff and -40 C source stepping failed at 8 of its 20 phases, and
# gmin stepping ran past the bench's time-out. 1e-10 S moves the ring nodes'
# currents by under 1e-7 of their own and adds current noise near 1 fA/rtHz.
SHUNT_OPTION = ".options rshunt=1e10\n"

# ngspice's words when a transient has started from no operating point
OPERATING_POINT_FAILED = r"operating point could not be simulated"

# bench loads and sources
REFERENCE_EDGE = 20e-12
COUNTER_CLOCK_EDGE = 15e-12
PUMP_DECK_CYCLES = 2


class TimestepTooSmall(spicerun.SimulationError):
    pass


@dataclass
class Window:
    band: int
    offset: float
    start: float = 0.0
    settle: float = 0.0
    end: float = 0.0
    levels: tuple = ()


def load_capacitance(cell, port):
    """Capacitance of a cell's own capacitors on a port at cap_scale 1, wire loads left out

    A larger load needs a larger kick for the same phase shift, so the kick
    is scaled with it and the fit keeps its margin over the bench's check.
    """
    total = 0.0
    for fields in cell.elements:
        if fields[0][0].lower() != "c" or fields[0].lower().startswith("cwire") or port not in fields[1:3]:
            continue
        value = fields[3].strip("'\"").split("*")[0]
        total += spice_number(value)
    if not total > 0:
        raise spicerun.SimulationError(f"{cell.name} has no load capacitor on {port}")
    return total


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise spicerun.SimulationError(f"unreadable value {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def guess_hz(band):
    """Slow-corner guess of a band's frequency, only to size windows"""
    # On band-switched loads band 0 runs at 1.27 GHz and band 31 at 5.66 GHz at ss
    # (vco bench), and the frequency rises about as the 0.65 power of the band's
    # units, so the guess stays under both ends.
    return 0.6 * 2.5e9 * ((8 + band) / 8) ** 0.65


class Bench:
    """One corner's block decks, all run on one core"""

    def __init__(self, run_dir, corner):
        self.run_dir = Path(run_dir).resolve()
        self.header, self.cells = spicerun.prepare(self.run_dir, corner)
        self.vdd, self.temp = spicerun.corner_values(corner)
        if corner is None:
            self.res_scale = float(os.environ["SIGNOFF_RES_SCALE"])
            self.cap_scale = float(os.environ["SIGNOFF_CAP_SCALE"])
        else:
            self.res_scale, self.cap_scale = spicerun.CORNERS[corner][3:5]
        self.params = {"res_scale": self.res_scale, "cap_scale": self.cap_scale, "vdd": self.vdd}
        self.runs = 0
        self.analysis_seconds = 0.0
        self.vco_level = "vco_model"
        self.max_steps = MAX_STEPS

        # read the cells and the oscillator level
        self.subckts = netlist.read_subckts(self.cells)
        for cell in ("pfd", "cpump", "calsw", "loopfilt", "bias", "vi", "mult", "delay_cell", "replica",
                     "outbuf", "divbuf", "div2", "divcount"):
            if cell not in self.subckts:
                raise spicerun.SimulationError(f"the cell netlist holds no subcircuit {cell}")
        self.vco = netlist.read_subckts(ROOT / "spice/vco.spice")["vco"]
        self.deck_cells = dict(self.subckts, vco_model=self.vco, vco_dc=self.vco)
        self.ring_nodes, self.bias_nets = netlist.ring_nets(self.vco, self.subckts["delay_cell"])
        self.kick_charge = KICK_CHARGE * load_capacitance(self.subckts["delay_cell"], "outp") / KICK_LOAD
        self.level = self.run_dir / "vco_levels.spice"
        self.level.write_text(self.split_level("vco_model") + self.split_level("vco_dc", ring=False))

    def split_level(self, name, ring=True):
        """The VCO level with the delay cells on their own supply

        With ring false each delay cell takes its own outputs, crossed, as its
        inputs. Each cell then sits at the balanced point of the ring with its
        own tail current and loads, and the operating point has no metastable
        loop to find.
        """
        cell = self.subckts["delay_cell"]
        lines = [f".subckt {name} {' '.join(self.vco.ports)} vdd_ring"]
        for fields in self.vco.elements:
            fields = list(fields)
            if fields[0][0].lower() == "x" and fields[-1] == cell.name:
                pins = dict(zip(cell.ports, fields[1:-1]))
                pins["vdd"] = "vdd_ring"
                if not ring:
                    pins["inp"], pins["inn"] = pins["outn"], pins["outp"]
                fields = [fields[0]] + [pins[port] for port in cell.ports] + [fields[-1]]
            lines.append(" ".join(fields))
        return "\n".join(lines + [f".ends {name}", ""])

    def hierarchical(self, net):
        return net if net in self.vco.ports else f"xvco.{net}"

    def instance(self, name, cell, nets):
        ports = self.vco.ports if cell == "vco" else self.subckts[cell].ports
        missing = [port for port in ports if port not in nets]
        if missing:
            raise spicerun.SimulationError(f"{name}: no net for port {', '.join(missing)} of {cell}")
        if cell == "vco":
            return f"{name} {' '.join(nets[port] for port in ports)} vdd_ring {self.vco_level}"
        return f"{name} {' '.join(nets[port] for port in ports)} {cell}"

    def includes(self):
        return (f".include {self.header}\n.include {self.cells}\n.include {self.level}\n")

    def simulate(self, name, body, control, options="", transient_op=True, shunt=False):
        """Run one deck, and once more with gmin stepping if its first operating point fails

        With KLU and source stepping alone, the first operating point of the
        oscillator's transient decks can meet a singular matrix and fail (at ff
        it did, at the divider's clock net). Gmin stepping, ngspice's default,
        finds it there, so the deck is run again with it. With transient_op
        false neither attempt falls back to a transient operating point, so a
        point that gmin stepping cannot find either fails in seconds. With
        shunt, source stepping is tried once more with SHUNT_OPTION first.
        """
        deck = self.run_dir / f"{name}.sp"
        attempts = [(OP_OPTIONS, OPTRAN_OFF[0], "source stepping")]
        if shunt:
            attempts.append((OP_OPTIONS + SHUNT_OPTION, OPTRAN_OFF[0], "source stepping and a shunt on every node"))
        attempts.append(("", OPTRAN_OFF[1], "gmin stepping"))
        for index, (op_options, optran, method) in enumerate(attempts):
            optran = "" if transient_op else optran + "\n"
            deck.write_text(
                f"* model bench: {name}\n" + self.includes() + op_options + options + body
                + ".control\nset num_threads=1\n" + optran + control + "rusage time\n.endc\n.end\n"
            )
            started = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                log = spicerun.run(deck, self.run_dir)
                failed = None
            except spicerun.SimulationError as error:
                failed = error
            ended = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.runs += 1
            self.analysis_seconds += (ended.ru_utime - started.ru_utime) + (ended.ru_stime - started.ru_stime)
            if failed is None:
                return log
            log_text = (self.run_dir / f"{name}.log").read_text()
            if not op_options or not re.search(r"source stepping failed", log_text):
                raise failed
            print(f"{name}: the operating point failed with {method}, running again with {attempts[index + 1][2]}",
                  flush=True)

    def at_steps(self, name, steps, run):
        """Result of run(step) and the step, at the first of steps at which the transient does not stop"""
        for index, step in enumerate(steps):
            try:
                return run(step), step
            except spicerun.SimulationError as error:
                log = self.run_dir / f"{name}.log"
                stopped = log.exists() and re.search(r"timestep too small", log.read_text(), re.I)
                if not stopped:
                    raise
                if index + 1 == len(steps):
                    raise TimestepTooSmall(f"{name} stops on 'timestep too small' at every step") from error
                print(f"{name}: timestep too small at a {step * 1e12:g} ps step, running again at "
                      f"{steps[index + 1] * 1e12:g} ps", flush=True)

    # common circuit pieces

    def oscillator(self, band_source, vctrl_source, pump=False, loads=True):
        """Bias, VCO and its loads, the band and control driven as asked"""
        ports = {port: port for port in self.vco.ports}
        ports["vss"] = "0"
        lines = [
            "* supplies of each group",
            "vvdd vdd 0 {vdd}",
            "vring vdd_ring 0 {vdd}",
            "vbias vdd_bias 0 {vdd}",
            "vout vdd_out 0 {vdd}",
            "vdiv vdd_div 0 {vdd}",
            "",
            "* bias",
            "ven en 0 {vdd}",
            "vsettle settle 0 0",
            self.instance("xbias", "bias", {"en": "en", "settle": "settle", "icp": "icp", "iped": "iped",
                                            "irep": "irep", "vmid": "vmid", "vdd": "vdd_bias", "vss": "0"}),
        ]
        if not pump:
            lines += ["* pump input as a diode load", "nicp icp icp 0 0 nmos_slvt l=40n nfin=4"]
        lines += [
            "",
            "* control and band",
            "vvihalf vihalf 0 0",
            band_source,
            vctrl_source,
            "",
            "* oscillator",
            self.instance("xvco", "vco", ports),
        ]
        if not loads:
            return "\n".join(lines) + "\n"
        lines += [
            "",
            "* its loads, each with its next stage",
            self.instance("xob", "outbuf", {"inp": "outp", "inn": "outn", "out": "clk_out", "vdd": "vdd_out",
                                            "vss": "0"}),
            "cbump clk_out 0 100f",
            self.instance("xdb", "divbuf", {"inp": "outp", "inn": "outn", "out": "clk", "vdd": "vdd_div",
                                            "vss": "0"}),
            self.instance("xd2", "div2", {"clk": "clk", "q": "half", "qb": "halfb", "vdd": "vdd_div", "vss": "0"}),
            "",
        ]
        return "\n".join(lines) + "\n"

    @staticmethod
    def fixed_band(band):
        lines = ["* band bits through 1k"]
        for bit in range(5):
            level = "{vdd}" if (band >> bit) & 1 else "0"
            lines += [f"vband{bit} band{bit}_src 0 {level}", f"rband{bit} band{bit}_src band{bit} 1k"]
        return "\n".join(lines)

    @staticmethod
    def stepped(windows, value, edge=100e-12):
        """Behavioural source that takes value(window) in each window, with tanh steps between"""
        terms = [f"{value(windows[0]):.6g}"]
        for before, after in zip(windows, windows[1:]):
            change = value(after) - value(before)
            if change:
                centre = after.start + edge / 2
                terms.append(f"{change / 2:.6g}*(1+tanh((time-{centre * 1e12:.0f}p)/{edge * 1e12 / 5:.0f}p))")
        return "v = " + " + ".join(terms)

    # ring current at DC

    def ring_sweeps(self, name, points):
        """Supply current of the delay cells at each (band, offset from vmid), from operating points"""
        band_source = "\n".join(f"vband{bit} band{bit} 0 0" for bit in range(5))
        vctrl_source = "evctrl vctrl offset vmid 0 1\nvoffset offset 0 0"
        self.vco_level = "vco_dc"
        body = self.oscillator(band_source, vctrl_source, loads=False)
        self.vco_level = "vco_model"
        control = []
        for index, (band, offset) in enumerate(points):
            control.append(f"alter voffset dc={offset:.6g}")
            control += [f"alter vband{bit} dc={self.vdd if (band >> bit) & 1 else 0}" for bit in range(5)]
            control += ["op", "let ring_current = -i(vring)", f"echo \"ring_{index} = $&ring_current\""]
        control.append("echo \"vmid_dc = $&v(vmid)\"")
        found = spicerun.figures(self.simulate(name, body, "\n".join(control) + "\n"))
        currents = []
        for index, point in enumerate(points):
            value = found.get(f"ring_{index}")
            if value is None or not value > 0:
                raise spicerun.SimulationError(f"{name}: no ring current at band {point[0]}, offset {point[1]:+.3f} V")
            currents.append(value)
        if "vmid_dc" not in found:
            raise spicerun.SimulationError(f"{name}: vmid not read")
        self.vmid = found["vmid_dc"]
        return np.array(currents)

    # loaded ring frequency over windows

    def frequencies(self, windows, name, guess, periods, forced=None, ramped=False):
        """Frequency in each window of one transient, the band and vctrl stepped between windows

        With forced, a list of nets, each window's levels are driven onto
        those nets in turn, so that the ring runs on them instead of its bias.
        With ramped, each forced net starts at the level that the bias gives it
        at DC, read from an operating point of the same deck left unforced,
        and is ramped to its first window's level before that window starts.
        """
        time_now = 300e-12
        previous = None
        for window in windows:
            window.start = time_now
            window.settle = time_now + (BAND_SETTLE if previous is None or window.band != previous.band
                                        else VCTRL_SETTLE)
            window.end = window.settle + periods / guess(window)
            window.end = round(window.end * 1e12) * 1e-12
            time_now = window.end
            previous = window
        lines = ["* band bits through 1k"]
        for bit in range(5):
            lines += [f"bband{bit} band{bit}_src 0 {self.stepped(windows, lambda w, bit=bit: (w.band >> bit) & 1)}",
                      f"eband{bit} band{bit}_drv 0 band{bit}_src 0 {{vdd}}",
                      f"rband{bit} band{bit}_drv band{bit} 1k"]
        vctrl_source = "\n".join([
            "* control voltage about vmid through 100 Ohm",
            "evctrl vctrl_src offset vmid 0 1",
            "rvctrl vctrl_src vctrl 100",
            f"boffset offset 0 {self.stepped(windows, lambda w: w.offset)}",
        ])
        start = self.ring_nodes[0]
        body = (self.oscillator("\n".join(lines), vctrl_source)
                + f".ic v({self.hierarchical(start)})={{vdd}} v({self.hierarchical(self.ring_nodes[1])})=0\n")
        ramps = [""] * len(forced or ())
        if forced and ramped:
            own = self.dc_levels(f"{name}_dc", body, forced)
            ramps = [self.ramp_from(level, windows[0].levels[index]) for index, level in enumerate(own)]
        if forced:
            body += "* nets driven in each window\n" + "".join(
                f"bforce{index} {self.hierarchical(net)} 0 {self.stepped(windows, lambda w, index=index: w.levels[index])}"
                f"{ramps[index]}\n" for index, net in enumerate(forced))
        control = (
            "tran {step:.3e} " + f"{round(windows[-1].end * 1e12)}p 0 " + "{step:.3e}\n"
            "let diff = v(outp) - v(outn)\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            f"wrdata {name}.txt diff\n"
        )
        # At ss the core with the diode-tracking reference can need the shunt for its first operating point
        _, step = self.at_steps(name, self.max_steps, lambda step: self.simulate(
            name, body, control.format(step=step), ".options method=trap klu\n", shunt=True))
        self.max_steps = self.max_steps[self.max_steps.index(step):]
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        edges = measure.edge_times(data["time"], data["diff"], 0.0, "rising")
        found = []
        for index, window in enumerate(windows):
            inside = edges[(edges > window.settle) & (edges < window.end)]
            if inside.size < CYCLES + 1:
                raise spicerun.SimulationError(f"{name} window {index}: {inside.size} edges, need {CYCLES + 1}")
            mean = (inside[-1] - inside[0]) / (inside.size - 1)

            # A first period far from the mean means the window had not settled. The
            # divide-by-2 load makes the ring's periods alternate by up to 1 % at ss, so
            # the first two periods are taken together.
            first = (inside[2] - inside[0]) / 2
            if abs(first - mean) > 0.01 * mean:
                raise spicerun.SimulationError(f"{name} window {index}: period drifts {100 * (first / mean - 1):.2f} %")
            found.append(1 / mean)
        return found

    @staticmethod
    def ramp_from(level, first):
        """Term of a forced net's source that takes it from level at time 0 to first by 2 * FORCE_RAMP_CENTRE"""
        return (f" + {level - first:.6g}*(1-tanh((time-{FORCE_RAMP_CENTRE * 1e12:.0f}p)/"
                f"{FORCE_RAMP_WIDTH * 1e12:.0f}p))/2")

    def dc_levels(self, name, body, nets):
        """Level of each net at the operating point of a deck"""
        control = [line for index, net in enumerate(nets) for line in
                   (f"let level_{index} = v({self.hierarchical(net)})", f"echo \"level_{index} = $&level_{index}\"")]
        found = spicerun.figures(self.simulate(name, body, "op\n" + "\n".join(control) + "\n", transient_op=False,
                                               shunt=True))
        return spicerun.need(found, [f"level_{index}" for index in range(len(nets))], name)

    def bias_sensitivity(self, band, offset, frequency, bias_voltages):
        """Frequency change per volt on each bias net of the free-running ring

        Each net is driven BIAS_STEP either side of its mean while the others
        are driven at theirs. The held ring is not used for this, because at
        each held phase the floating source nodes of the switched-off load
        groups sit at DC levels that the running ring never reaches, and its
        sensitivity to vbp came out a third to a half too large.
        """
        nets = list(self.bias_nets.values())
        if len(bias_voltages) != len(nets):
            raise spicerun.SimulationError(f"{len(bias_voltages)} bias levels for {len(nets)} bias nets")
        windows = []
        for index in range(len(nets)):
            for sign in (1, -1):
                levels = tuple(level + (sign * BIAS_STEP if other == index else 0.0)
                               for other, level in enumerate(bias_voltages))
                windows.append(Window(band, offset, levels=levels))
        try:
            found = self.frequencies(windows, "bias_steps", lambda w: frequency, KVCO_PERIODS, forced=nets)
        except TimestepTooSmall:
            # At ss and -40 C, with vbn held 0.4 mV off its own DC level and the ring's start condition, no
            # method found the operating point. The deck then runs again with each net started at its own level.
            if not re.search(OPERATING_POINT_FAILED, (self.run_dir / "bias_steps.log").read_text()):
                raise
            print("bias_steps: no operating point with the bias nets at their cycle means, running again with each "
                  f"started at its own DC level and ramped to its mean by {2 * FORCE_RAMP_CENTRE * 1e12:.0f} ps",
                  flush=True)
            found = self.frequencies(windows, "bias_steps", lambda w: frequency, KVCO_PERIODS, forced=nets,
                                     ramped=True)
        return [(found[2 * index] - found[2 * index + 1]) / (2 * BIAS_STEP) for index in range(len(nets))]

    # pump current at the lock points

    def pump_currents(self, offsets):
        """Up and down currents into each control voltage, from the real bias"""
        body = "\n".join([
            "vbias vdd_bias 0 {vdd}",
            "vcp vdd_cp 0 {vdd}",
            "ven en 0 {vdd}",
            "vsettle settle 0 0",
            self.instance("xbias", "bias", {"en": "en", "settle": "settle", "icp": "icp", "iped": "iped",
                                            "irep": "irep", "vmid": "vmid", "vdd": "vdd_bias", "vss": "0"}),
            "* bias outputs loaded as by the V-I and replica inputs",
            "nped iped iped 0 0 nmos_lvt l=40n nfin=32",
            "nrep irep irep 0 0 nmos_lvt l=40n nfin=2",
            "eout out 0 vmid 0 1",
            "vout out_src out 0",
            "vup up 0 {vdd*upon}",
            "vupb upb 0 {vdd*(1-upon)}",
            "vdn dn 0 {vdd*dnon}",
            "vdnb dnb 0 {vdd*(1-dnon)}",
            "vicp2x icp2x 0 0",
            self.instance("xcp", "cpump", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "icp",
                                           "icp2x": "icp2x", "out": "out_src", "vdd": "vdd_cp", "vss": "0"}),
            ".param upon=1 dnon=0",
            "",
        ])
        control = []
        for index, offset in enumerate(offsets):
            control += [
                f"alter vout dc={offset:.6g}",
                "alterparam upon=1", "alterparam dnon=0", "reset",
                "op", "let up_current = i(vout)", f"echo \"up_{index} = $&up_current\"",
                "alterparam upon=0", "alterparam dnon=1", "reset",
                "op", "let down_current = -i(vout)", f"echo \"down_{index} = $&down_current\"",
            ]
        found = spicerun.figures(self.simulate("pump", body, "\n".join(control) + "\n"))
        result = []
        for index in range(len(offsets)):
            if f"up_{index}" not in found or f"down_{index}" not in found:
                raise spicerun.SimulationError(f"pump: current at offset {offsets[index]:+.3f} V not measured")
            result.append((found[f"up_{index}"], found[f"down_{index}"]))
        return result


    # charge kicks into the free-running ring

    def kick_run(self, band, offset, frequency, step, sign=1):
        """One transient with KICKS charge kicks into outp, each of the sign given

        Only the run with negative kicks keeps the ring nodes, bias nets and
        supply currents, for the settled cycles at its end. The run with
        positive kicks stops once the last kick has settled.
        """
        if "outp" not in self.ring_nodes:
            raise spicerun.SimulationError("the VCO port outp is not a ring node, so it cannot be kicked")
        period = 1 / frequency
        first = WARM_UP + LEAD_PERIODS * period + 0.37 * period
        kicks = first + np.arange(KICKS) * (2 + 1 / KICKS) * period
        stop = kicks[-1] + ((SETTLED_PERIODS + 2) if sign < 0 else (KICK_SETTLE_PERIODS + 1.5)) * period
        peak = 2 * sign * self.kick_charge / KICK_WIDTH
        points = ["0 0"]
        for kick in kicks:
            points += [f"{(kick - KICK_WIDTH / 2) * 1e12:.3f}p 0", f"{kick * 1e12:.3f}p {peak:.6g}",
                       f"{(kick + KICK_WIDTH / 2) * 1e12:.3f}p 0"]
        pulse = "ikick 0 outp pwl(" + "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6)) + ")"
        vctrl_source = f"evctrl vctrl_src offset vmid 0 1\nvoffset offset 0 {offset:.6f}\nrvctrl vctrl_src vctrl 100"
        body = (self.oscillator(self.fixed_band(band), vctrl_source)
                + "* charge kicks, triangles of KICK_CHARGE each\n" + pulse + "\n"
                + f".ic v({self.hierarchical(self.ring_nodes[0])})={{vdd}} "
                + f"v({self.hierarchical(self.ring_nodes[1])})=0\n")
        vectors = {"diff": "v(outp)-v(outn)"}
        if sign < 0:
            for index, node in enumerate(self.ring_nodes):
                vectors[f"node{index}"] = f"v({self.hierarchical(node)})"
            for index, net in enumerate(self.bias_nets.values()):
                vectors[f"bias{index}"] = f"v({self.hierarchical(net)})"
            for source in ("vvdd", "vring", "vbias", "vout", "vdiv"):
                vectors[f"supply_{source}"] = f"i({source})"
        name = "kick" if sign > 0 else "kick_negative"
        control = [f"tran {step:.3e} {stop * 1e12:.0f}p 0 {step:.3e}"]
        control += [f"let {vector} = {expression}" for vector, expression in vectors.items()]
        control += ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"wrdata {name}.txt {' '.join(vectors)}"]
        self.at_steps(name, (step,), lambda step: self.simulate(
            name, body, "\n".join(control) + "\n", ".options method=trap klu\n"))
        return measure.read_wrdata(self.run_dir / f"{name}.txt"), kicks

    # noise at bias points

    def ring_noise(self, band, vctrl, phases, node_voltages, bias_voltages, weights, kicked):
        """ISF-weighted and single-node noise currents of the held ring at each phase

        Returns the white timing-rate density of the weighted sum at each
        phase, the 1/f coefficient and white level of the kicked node's
        current, the cycle-averaged timing rate per volt on each bias net, and
        the part of the white rate and of the node's 1/f noise that each group
        of devices gives, summed over every few phases.
        """
        lines = [f"vctrl_src vctrl 0 dc {vctrl:.6f} ac 1"]
        holds = []
        for index, node in enumerate(self.ring_nodes):
            holds.append(f"vhold{index} {self.hierarchical(node)} 0 dc {node_voltages[0][index]:.6f}")
        for index, net in enumerate(self.bias_nets.values()):
            holds.append(f"vbhold{index} {self.hierarchical(net)} 0 dc {bias_voltages[index]:.6f} ac 0")
        chain = [f"hw{index} w{index + 1} w{index} vhold{index} {weights[0][index]:.6e}"
                 for index in range(len(self.ring_nodes))]
        chain[0] = chain[0].replace(" w0 ", " 0 ")
        body = (self.oscillator(self.fixed_band(band), "\n".join(lines))
                + "* ring nodes and bias nets held at the phase\n" + "\n".join(holds) + "\n"
                + "* timing rate: every node current times its ISF\n" + "\n".join(chain) + "\n"
                + f"hprobe probe 0 vhold{kicked} 1\n")
        control = ["option sparse", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "set filetype=ascii"]
        plot = 0
        top = f"w{len(self.ring_nodes)}"
        for phase_index in range(len(phases)):
            for index in range(len(self.ring_nodes)):
                control.append(f"alter vhold{index} dc={node_voltages[phase_index][index]:.6f}")
                control.append(f"alter hw{index} gain={weights[phase_index][index]:.6e}")
            by_device = phase_index % RING_GROUP_STRIDE == 0
            for output, name in ((top, "weighted"), ("probe", "probe")):
                control.append(f"noise v({output}) vctrl_src {RING_NOISE}" + (" 1" if by_device else ""))
                plot += 2
                control += [f"setplot noise{plot - 1}", f"wrdata ring_{name}_{phase_index}.txt onoise_spectrum"]
                if by_device:
                    control.append(f"write ring_{name}_{phase_index}.raw")
                control.append("setplot const")

            # node currents per volt on each bias net, near DC
            for bias in range(len(self.bias_nets)):
                control += [f"alter vbhold{other} acmag={1 if other == bias else 0}"
                            for other in range(len(self.bias_nets))]
                control.append("ac lin 1 1e3 1e3")
                for index in range(len(self.ring_nodes)):
                    control += [f"let conductance = real(i(vhold{index}))",
                                f"echo \"transfer_{phase_index}_{bias}_{index} = $&conductance\""]
                control.append("setplot const")
        found = spicerun.figures(self.simulate("ring_noise", body, "\n".join(control) + "\n", transient_op=False,
                                               shunt=True))

        # timing rate per volt on each bias net, the ISF-weighted node currents averaged over the cycle
        sensitivity = []
        for bias in range(len(self.bias_nets)):
            total = 0.0
            for phase_index in range(len(phases)):
                for index in range(len(self.ring_nodes)):
                    key = f"transfer_{phase_index}_{bias}_{index}"
                    if key not in found:
                        raise spicerun.SimulationError(f"ring noise: {key} not measured")
                    total += weights[phase_index][index] * found[key]
            sensitivity.append(total / len(phases))
        white, flicker, probe_white = [], [], []
        for phase_index in range(len(phases)):
            weighted = measure.read_wrdata(self.run_dir / f"ring_weighted_{phase_index}.txt")
            probe = measure.read_wrdata(self.run_dir / f"ring_probe_{phase_index}.txt")
            white.append(noise.white_and_flicker(weighted["frequency"], weighted["onoise_spectrum"] ** 2)[0])
            node_white, node_flicker = noise.white_and_flicker(probe["frequency"], probe["onoise_spectrum"] ** 2)
            flicker.append(node_flicker)
            probe_white.append(node_white)

        # white timing rate and node 1/f of each device group, at every few phases
        shares = {"white": {}, "flicker": {}}
        for phase_index in range(0, len(phases), RING_GROUP_STRIDE):
            for name, kind, part in (("weighted", "white", 0), ("probe", "flicker", 1)):
                data = measure.read_raw(self.run_dir / f"ring_{name}_{phase_index}.raw")
                for group, psd in noise.device_groups(data, self.noise_group).items():
                    level = noise.white_and_flicker(data["frequency"], psd + 1e-300)[part]
                    shares[kind][group] = shares[kind].get(group, 0.0) + level
        for kind, levels in shares.items():
            total = sum(levels.values())
            shares[kind] = {group: level / total for group, level in levels.items()} if total > 0 else {}
        return np.array(white), np.array(flicker), sensitivity, np.array(probe_white), shares

    def noise_group(self, element):
        """Group of a flattened element of the block noise deck, by its cell and local nets"""
        found = netlist.locate(self.deck_cells, TOP_INSTANCES, element)
        if found is None:
            return "bench"
        return netlist.classify(NOISE_GROUPS, *found)

    def stage_behind(self, cell, port):
        """The first stage a port drives, through its coupling capacitor if it has one"""
        return netlist.first_stage(self.subckts[cell], port)[0]

    def noise_parameters(self):
        """Noise parameters of every transistor model in the cells, as the simulator holds them"""
        models = sorted({fields[5] for cell in self.subckts.values() for fields in cell.elements
                         if fields[0][0].lower() in "nm" and len(fields) > 5})
        if not models:
            raise spicerun.SimulationError("no transistor models in the cells")
        lines = ["vd d 0 {vdd}", "vg g 0 {vdd/2}"]
        lines += [f"N{index} d g 0 0 {model} l=20n nfin=1" for index, model in enumerate(models)]
        control = ["op"] + [f"showmod N{index} : {' '.join(NOISE_PARAMETERS)}" for index in range(len(models))]
        log = self.simulate("noise_model", "\n".join(lines) + "\n", "\n".join(control) + "\n")

        found = showmod_table(log, NOISE_PARAMETERS)
        missing = [model for model in models if model not in found]
        if missing:
            raise spicerun.SimulationError(f"noise parameters of {', '.join(missing)} not read")
        return {model: found[model] for model in models}

    def pfd_stage_holds(self):
        """The PFD's input stages and the nets they drive, which are held low in the DC decks

        With those nets held, the flip-flops and the reset loop behind an input
        stage see a steady clock, so the stage can sit at its switching point.
        Left free, the reset loop has no DC solution there.
        """
        cell = self.subckts["pfd"]
        stages, holds = {}, []
        for port in ("ref", "fb"):
            stages[port] = netlist.first_stage(cell, port)[0]
            holds += [net for net in netlist.first_stage(cell, stages[port]) if net not in cell.ports]
        lines = [f"vpin{index} xpfd.{net} 0 0" for index, net in enumerate(holds)]
        return stages, "\n".join(lines)

    def trip_points(self, stages, holds):
        """Input levels at which the PFD's ref and fb input stages sit at mid-rail"""
        body = "\n".join([
            "vpfd vdd_pfd 0 {vdd}",
            "vref ref 0 0",
            "vfb fb 0 0",
            self.instance("xpfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                          "dnb": "dnb", "lead": "lead", "lag": "lag", "vdd": "vdd_pfd",
                                          "vss": "0"}),
            holds,
            "",
        ])
        control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        for port, stage in stages.items():
            control += [f"dc v{port} {0.2 * self.vdd:.4f} {0.8 * self.vdd:.4f} 0.001", f"let stage = v(xpfd.{stage})",
                        f"wrdata trip_{port}.txt stage"]
        self.simulate("trip", body + "\n", "\n".join(control) + "\n")
        trips = {}
        for port in stages:
            data = measure.read_wrdata(self.run_dir / f"trip_{port}.txt")
            sweep, level = list(data.values())[:2]
            crossing = measure.edge_times(sweep, level, self.vdd / 2, "falling")
            if crossing.size != 1:
                raise spicerun.SimulationError(f"PFD {port} stage crosses mid-rail {crossing.size} times")
            trips[port] = float(crossing[0])
        return trips

    def pfd_noise(self, stages, holds, trips):
        """Input-referred noise of the PFD's ref and fb stages at their trip points

        Each stage gets its own deck, because a second operating point in a
        session that holds the PFD fails source stepping at ff.
        """
        spectra = {}
        for port, stage in stages.items():
            levels = {name: (f"dc {trips[name]:.6f} ac 1" if name == port else "0") for name in stages}
            body = "\n".join([
                "vpfd vdd_pfd 0 {vdd}",
                f"vref ref 0 {levels['ref']}",
                f"vfb fb 0 {levels['fb']}",
                self.instance("xpfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                              "dnb": "dnb", "lead": "lead", "lag": "lag", "vdd": "vdd_pfd",
                                              "vss": "0"}),
                holds,
                "",
            ])
            control = ["option sparse", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
                       f"noise v(xpfd.{stage}) v{port} {EDGE_NOISE}", "setplot noise1",
                       f"wrdata noise_pfd_{port}.txt inoise_spectrum"]
            self.simulate(f"pfd_noise_{port}", body + "\n", "\n".join(control) + "\n")
            data = measure.read_wrdata(self.run_dir / f"noise_pfd_{port}.txt")
            spectra[f"pfd_{port}"] = (data["frequency"], data["inoise_spectrum"] ** 2)
        return spectra

    def block_noise(self, band, vctrl, node_voltages, pump_out, sensitivity):
        """Noise of the oscillator's bias chain, pump, filter resistor and edge input stages

        Besides the spectra, returns the share of each group of devices in
        the bias nets' timing rate and in each bias net's voltage.
        """
        kicked = self.ring_nodes.index("outp")
        holds = [f"vhold{index} {self.hierarchical(node)} 0 dc {node_voltages[index]:.6f}"
                 + (" ac 1" if index == kicked else "") for index, node in enumerate(self.ring_nodes)]
        body = (self.oscillator(self.fixed_band(band), f"vctrl_src vctrl 0 dc {vctrl:.6f} ac 1", pump=True)
                + "* ring held at one phase\n" + "\n".join(holds) + "\n" + "\n".join([
                    "",
                    "* timing rate from the bias nets, each by its cycle-averaged sensitivity",
                    *[f"ebias{index} rate{index + 1} {'rate' + str(index) if index else '0'} "
                      f"{self.hierarchical(net)} 0 {sensitivity[index]:.6e}"
                      for index, net in enumerate(self.bias_nets.values())],
                    "",
                    "* pump with up and down both on, its output held",
                    "vcp vdd_cp 0 {vdd}",
                    "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0", "vicp2x icp2x 0 0",
                    self.instance("xcp", "cpump", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                                   "ibias": "icp", "icp2x": "icp2x", "out": "cpout",
                                                   "vdd": "vdd_cp", "vss": "0"}),
                    f"vholdcp cpout 0 dc {pump_out:.6f}",
                    "hcp pump_probe 0 vholdcp 1",
                    "",
                    "* filter with its far end held, for the resistor's noise",
                    self.instance("xlf", "loopfilt", {"vctrl": "rctl", "vc1": "rzero", "vdd": "vdd", "vss": "0"}),
                    "vholdr rzero 0 dc {vdd/2}",
                    "",
                ]))
        # the bias nets' timing rate and each bias net alone, with every device's share
        runs = [(f"v(rate{len(self.bias_nets)})", "vctrl_src", BIAS_NOISE + " 1", "bias", "raw")]
        runs += [(f"v({self.hierarchical(net)})", "vctrl_src", BIAS_NOISE + " 1", port, "raw")
                 for port, net in self.bias_nets.items()]
        runs += [
            ("v(pump_probe)", "vctrl_src", BIAS_NOISE, "pump", "onoise_spectrum"),
            ("v(rctl)", "vctrl_src", "dec 1 1e3 1e4", "resistor", "onoise_spectrum"),
        ]
        edges = {"outbuf": "xob." + self.stage_behind("outbuf", "inp"),
                 "divbuf": "xdb." + self.stage_behind("divbuf", "inp")}
        runs += [(f"v({net})", "vctrl_src", EDGE_NOISE, name, "onoise_spectrum") for name, net in edges.items()]
        control = ["option sparse", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "set filetype=ascii"]
        for index, (output, source, sweep, name, vector) in enumerate(runs):
            control += [f"noise {output} {source} {sweep}", f"setplot noise{2 * index + 1}",
                        f"write noise_{name}.raw" if vector == "raw" else f"wrdata noise_{name}.txt {vector}",
                        "setplot const"]

        # DC gain from vctrl to each bias net
        control.append("ac lin 1 1e3 1e3")
        for port, net in self.bias_nets.items():
            control += [f"let gain_{port} = real(v({self.hierarchical(net)}))", f"echo \"gain_{port} = $&gain_{port}\""]

        # Refer each edge stage's output noise to its input by its gain at the edge
        # rate. The gain at the offset frequency would be wrong for the AC-coupled
        # buffers, whose coupling corner lies near 16 MHz.
        control += ["setplot const", "alter vctrl_src acmag=0",
                    f"ac lin 1 {NOMINAL_RATIO * FREF:.6g} {NOMINAL_RATIO * FREF:.6g}"]
        for name, net in edges.items():
            control += [f"let edge_gain = vm({net})", f"echo \"edge_gain_{name} = $&edge_gain\""]
        found = spicerun.figures(self.simulate("block_noise", body, "\n".join(control) + "\n"))
        spectra, groups = {}, {}
        for _, _, _, name, vector in runs:
            if vector == "raw":
                data = measure.read_raw(self.run_dir / f"noise_{name}.raw")
                groups[name] = noise.device_groups(data, self.noise_group)
                vector = "onoise_spectrum"
            else:
                data = measure.read_wrdata(self.run_dir / f"noise_{name}.txt")
            spectra[name] = (data["frequency"], data[vector] ** 2)
        for name in edges:
            if f"edge_gain_{name}" not in found or not found[f"edge_gain_{name}"] > 0:
                raise spicerun.SimulationError(f"block noise: no gain to the {name} stage")
            frequency, psd = spectra[name]
            spectra[name] = (frequency, psd / found[f"edge_gain_{name}"] ** 2)
        gains = {}
        for port in self.bias_nets:
            if f"gain_{port}" not in found:
                raise spicerun.SimulationError(f"block noise: no AC gain to {port}")
            gains[port] = found[f"gain_{port}"]
        return spectra, gains, groups

    # PFD, pump and counter in a short transient

    def pump_transient(self, offset):
        """Both-on time of up and down, fb and ref edges, and the power of the pump side"""
        period = 1 / FREF
        clock = 2 / (NOMINAL_RATIO * FREF)
        ref_start = 0.5e-9
        stop = ref_start + PUMP_DECK_CYCLES * period + 0.5e-9
        ndiv = NOMINAL_RATIO // 2 - 6
        vctrl = self.vmid + offset
        body = "\n".join([
            "vbias vdd_bias 0 {vdd}", "vcp vdd_cp 0 {vdd}", "vpfd vdd_pfd 0 {vdd}", "vcnt vdd_cnt 0 {vdd}",
            "ven en 0 {vdd}", "vsettle settle 0 0",
            self.instance("xbias", "bias", {"en": "en", "settle": "settle", "icp": "icp", "iped": "iped",
                                            "irep": "irep", "vmid": "vmid", "vdd": "vdd_bias", "vss": "0"}),
            "* bias outputs loaded as by the V-I and replica inputs",
            "nped iped iped 0 0 nmos_lvt l=40n nfin=32",
            "nrep irep irep 0 0 nmos_lvt l=40n nfin=2",
            "",
            f"* reference with {REFERENCE_EDGE * 1e12:.0f} ps edges through 300 Ohm",
            f"vrefs refs 0 pulse(0 {{vdd}} {ref_start:.4g} {REFERENCE_EDGE:.4g} {REFERENCE_EDGE:.4g} "
            f"{period / 2 - REFERENCE_EDGE:.6g} {period:.6g})",
            "rref refs ref 300",
            f"* counter clock at the divide-by-2 rate, {COUNTER_CLOCK_EDGE * 1e12:.0f} ps edges through 300 Ohm",
            f"vclks clks 0 pulse(0 {{vdd}} 0 {COUNTER_CLOCK_EDGE:.4g} {COUNTER_CLOCK_EDGE:.4g} "
            f"{clock / 2 - COUNTER_CLOCK_EDGE:.6g} {clock:.6g})",
            "rclk clks clk 300",
            "vrstbs rstbs 0 pwl(0 0 300p 0 320p {vdd})",
            "rrstb rstbs rstb 1k",
            *[f"vndiv{bit} ndiv{bit}_src 0 {'{vdd}' if (ndiv >> bit) & 1 else '0'}\nrndiv{bit} ndiv{bit}_src ndiv{bit} 1k"
              for bit in range(3)],
            "vcal cal 0 0", "vcalb calb 0 {vdd}", "vicp2x icp2x 0 0",
            "",
            self.instance("xcnt", "divcount", {"clk": "clk", "rstb": "rstb", "ndiv2": "ndiv2", "ndiv1": "ndiv1",
                                               "ndiv0": "ndiv0", "out": "fb", "vdd": "vdd_cnt", "vss": "0"}),
            self.instance("xpfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                          "dnb": "dnb", "lead": "lead", "lag": "lag", "vdd": "vdd_pfd",
                                          "vss": "0"}),
            self.instance("xcp", "cpump", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "icp",
                                           "icp2x": "icp2x", "out": "cpout", "vdd": "vdd_cp", "vss": "0"}),
            self.instance("xsw", "calsw", {"cpout": "cpout", "vctrl": "vctrl", "vc1": "vc1", "vmid": "vmid",
                                           "cal": "cal", "calb": "calb", "vdd": "vdd_cp", "vss": "0"}),
            self.instance("xlf", "loopfilt", {"vctrl": "vctrl", "vc1": "vc1", "vdd": "vdd_cp", "vss": "0"}),
            f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}",
            "",
        ])
        vectors = {"ref": "v(ref)", "fb": "v(fb)", "up": "v(up)", "dn": "v(dn)"}
        for source in ("vcp", "vpfd", "vcnt"):
            vectors[f"supply_{source}"] = f"i({source})"
        # cap the step at 2 ps, since at 5 ps this deck stops with a time step too small at xbias.enb
        control = [f"tran 2p {stop * 1e12:.0f}p 0 2p"]
        control += [f"let {name} = {expression}" for name, expression in vectors.items()]
        control += ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"wrdata pump.txt {' '.join(vectors)}"]
        try:
            self.simulate("pump_transient", body, "\n".join(control) + "\n", ".options method=trap klu\n")
        except spicerun.SimulationError:
            # At ss and -40 C neither source nor gmin stepping found this deck's operating point, which the
            # shunt on every node gives. The deck tries the shunt only then, to leave the other corners as they are.
            if not re.search(OPERATING_POINT_FAILED, (self.run_dir / "pump_transient.log").read_text()):
                raise
            print("pump_transient: no operating point by source or gmin stepping, running again with the shunt",
                  flush=True)
            self.simulate("pump_transient", body, "\n".join(control) + "\n", ".options method=trap klu\n",
                          shunt=True)
        return measure.read_wrdata(self.run_dir / "pump.txt"), ref_start


def showmod_table(log, names):
    """Parameters of each model from ngspice's showmod tables, every name required"""
    found, model = {}, None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "model":
            model = fields[1]
            found[model] = {}
        elif model is not None and len(fields) == 2 and fields[0] in names:
            found[model][fields[0]] = fields[1]
    for model, values in found.items():
        missing = [name for name in names if name not in values or values[name].strip("?") == ""]
        if missing:
            raise ValueError(f"showmod gave no {', '.join(missing)} for {model}")
    return found


def both_on_times(time, up, down, level):
    """Overlap of each up pulse with a down pulse, the time that both pump sources are on"""
    rises_up, falls_up = measure.edge_times(time, up, level, "rising"), measure.edge_times(time, up, level, "falling")
    rises_down = measure.edge_times(time, down, level, "rising")
    falls_down = measure.edge_times(time, down, level, "falling")
    overlaps = []
    for rise in rises_up:
        fall = falls_up[falls_up > rise]
        if fall.size == 0:
            continue
        for rise_down in rises_down:
            fall_down = falls_down[falls_down > rise_down]
            if fall_down.size == 0:
                continue
            overlap = min(fall[0], fall_down[0]) - max(rise, rise_down)
            if overlap > 0:
                overlaps.append(overlap)
    if not overlaps:
        raise ValueError("up and down never overlap, so the PFD reset was not seen")
    return np.array(overlaps)


def log_interpolate(grid, frequency, psd):
    """A density on a new frequency grid, interpolated on log scales"""
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))


def log_slope(frequency, psd, low, high):
    """Log-log slope of a density between two frequencies, 0 for white and -1 for 1/f"""
    levels = log_interpolate(np.array([low, high]), frequency, psd)
    if not np.all(levels > 1e-290):
        return 0.0
    return float(np.log(levels[1] / levels[0]) / math.log(high / low))


def density_at(frequency, psd, at):
    """Square root of a density at one frequency, in engineering form, or a dash when absent"""
    if psd is None:
        return "-"
    value = math.sqrt(float(log_interpolate(np.array([at]), frequency, psd)[0]))
    if value < 1e-100:
        return "0"
    for scale, prefix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")):
        if value >= scale:
            return f"{value / scale:.3g}{prefix}"
    return f"{value:.2e}"


def monotone_log_curve(currents, frequencies):
    """Frequency against ring current, interpolated on log scales through sorted points"""
    pairs = sorted(zip(np.log(currents), np.log(frequencies)))
    xs = np.array([x for x, _ in pairs])
    ys = np.array([y for _, y in pairs])
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise ValueError("frequency does not rise with ring current over the measured bands")

    def curve(current):
        x = np.log(np.asarray(current, dtype=float))
        if np.any(x < xs[0] - 0.1) or np.any(x > xs[-1] + 0.1):
            raise ValueError("a ring current lies outside the measured span")
        # extend the end slopes a little past the measured points
        slope_low = (ys[1] - ys[0]) / (xs[1] - xs[0])
        slope_high = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        inside = np.interp(x, xs, ys)
        inside = np.where(x < xs[0], ys[0] + slope_low * (x - xs[0]), inside)
        inside = np.where(x > xs[-1], ys[-1] + slope_high * (x - xs[-1]), inside)
        return np.exp(inside)

    return curve


def nearest_band(vmid_hz, target):
    """Band whose frequency at vmid is nearest the target, and the margin to the next nearest"""
    errors = np.abs(np.asarray(vmid_hz, dtype=float) - target)
    order = np.argsort(errors, kind="stable")
    return int(order[0]), float(errors[order[1]] - errors[order[0]])


def lock_offset(offsets, frequencies, target):
    """Control offset at which the frequency meets the target by log interpolation, None outside"""
    offsets = np.asarray(offsets, dtype=float)
    logs = np.log(np.asarray(frequencies, dtype=float))
    if np.any(np.diff(logs) <= 0):
        raise ValueError("frequency does not rise with vctrl on the selected band")
    goal = math.log(target)
    if goal < logs[0] or goal > logs[-1]:
        return None
    return float(np.interp(goal, logs, offsets))


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="corner for a run by hand")
    parser.add_argument("--run-dir", default=None, help="run folder for a run by hand")
    parser.add_argument("--spectra", default=None, help="write the output phase noise by source to this file")
    return parser.parse_args()


def main():
    args = parse_args()
    wall = time.time()
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER")) and not args.corner
    corner = None if under_signoff else (args.corner or "tt")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if under_signoff else Path(args.run_dir or ROOT / "build/model" / corner)
    bench = Bench(run_dir, corner)
    print(f"model bench at {corner or os.environ.get('SIGNOFF_CORNER')}: vdd {bench.vdd} V, {bench.temp} C, "
          f"R x{bench.res_scale}, C x{bench.cap_scale}")
    print(f"run folder {run_dir}", flush=True)

    # read the filter from the netlist
    r, c1, c2 = netlist.loop_filter(bench.subckts["loopfilt"], bench.params)
    print(f"loop filter from the netlist: R {r / 1e3:.4f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")

    # ring current of every band at vmid
    print("ring current of every band at vmid, held in turn", flush=True)
    currents = bench.ring_sweeps("currents", [(band, 0.0) for band in range(32)])
    print(f"vmid {bench.vmid:.4f} V")

    # frequency against ring current on the loaded ring
    print(f"loaded ring at vmid on bands {' '.join(map(str, CURVE_BANDS))}", flush=True)
    windows = [Window(band, 0.0) for band in CURVE_BANDS]
    measured = bench.frequencies(windows, "curve", lambda w: guess_hz(w.band), CURVE_PERIODS)
    for band, frequency in zip(CURVE_BANDS, measured):
        print(f"  band {band:2d}: {frequency / 1e9:.4f} GHz at {currents[band] * 1e6:.1f} uA in the ring")
    curve = monotone_log_curve([currents[band] for band in CURVE_BANDS], measured)
    vmid_hz = curve(currents)

    # select the band for each N as the search does
    selected = {}
    for ratio in RATIOS:
        band, margin = nearest_band(vmid_hz, ratio * FREF)
        selected[ratio] = band
        print(f"N {ratio}: band {band} at {vmid_hz[band] / 1e9:.4f} GHz at vmid, "
              f"{100 * (vmid_hz[band] / (ratio * FREF) - 1):+.2f} % (the next nearest is {margin / 1e6:.0f} MHz further)")

    # find each lock point from the current over the control window
    bands = sorted(set(selected.values()))
    print(f"ring current over vmid +-{WINDOW} V on bands {' '.join(map(str, bands))}", flush=True)
    grid = np.round(np.arange(-WINDOW, WINDOW + LOCK_GRID / 2, LOCK_GRID), 6)
    window_currents = bench.ring_sweeps("window", [(band, offset) for band in bands for offset in grid])
    sweeps = {band: (grid, window_currents[index * grid.size:(index + 1) * grid.size])
              for index, band in enumerate(bands)}
    offsets = {}
    for ratio in RATIOS:
        estimate = curve(sweeps[selected[ratio]][1])
        offset = lock_offset(grid, estimate, ratio * FREF)
        if offset is None:
            offset = -WINDOW if estimate[0] > ratio * FREF else WINDOW
            print(f"N {ratio}: band {selected[ratio]} does not reach {ratio * FREF / 1e9:.2f} GHz inside the "
                  f"window, so its Kvco is taken at vmid {offset:+.2f} V")
        offsets[ratio] = offset

    # measure Kvco at each lock point, correcting a point once if it misses
    kvco, lock_hz = {}, {}
    pending = list(RATIOS)
    for attempt in range(2):
        windows = [Window(selected[ratio], offsets[ratio] + sign * KVCO_STEP / 2) for ratio in pending for sign in (-1, 1)]
        print(f"Kvco at the lock points of N {' '.join(map(str, pending))}", flush=True)
        found = bench.frequencies(windows, f"kvco{attempt}", lambda w: float(np.interp(
            w.offset, sweeps[w.band][0], curve(sweeps[w.band][1]))), KVCO_PERIODS)
        retry = []
        for index, ratio in enumerate(pending):
            low, high = found[2 * index], found[2 * index + 1]
            kvco[ratio] = (high - low) / KVCO_STEP
            lock_hz[ratio] = (high + low) / 2
            error = lock_hz[ratio] / (ratio * FREF) - 1
            if attempt == 0 and abs(error) > LOCK_TOLERANCE and kvco[ratio] > 0:
                offsets[ratio] = min(max(offsets[ratio] - error * ratio * FREF / kvco[ratio], -WINDOW), WINDOW)
                retry.append(ratio)
        pending = retry
        if not pending:
            break
    for ratio in RATIOS:
        if not kvco[ratio] > 0:
            raise spicerun.SimulationError(f"N {ratio}: Kvco {kvco[ratio]:.3e} Hz/V is not positive")
        print(f"N {ratio}: band {selected[ratio]}, lock point vmid {offsets[ratio]:+.4f} V, "
              f"{lock_hz[ratio] / 1e9:.4f} GHz ({100 * (lock_hz[ratio] / (ratio * FREF) - 1):+.2f} %), "
              f"Kvco {kvco[ratio] / 1e9:.4f} GHz/V")

    # pump currents at each lock point
    print("pump currents at the lock points", flush=True)
    pumps = dict(zip(RATIOS, bench.pump_currents([offsets[ratio] for ratio in RATIOS])))

    # bandwidth and peaking over every N and its band
    loops, bandwidth, peaking = {}, {}, {}
    for ratio in RATIOS:
        up, down = pumps[ratio]
        loops[ratio] = loop_model.Loop(icp=(up + down) / 2, kvco=kvco[ratio], n=ratio, r=r, c1=c1, c2=c2)
        bandwidth[ratio] = loop_model.bandwidth_hz(loops[ratio])
        peaking[ratio] = loop_model.peaking_db(loops[ratio])
        print(f"N {ratio}: Icp up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, "
              f"bandwidth {bandwidth[ratio] / 1e6:.3f} MHz, peaking {peaking[ratio]:.3f} dB")
    bw_min, bw_min_ratio = measure.worst(bandwidth, "min")
    bw_max, bw_max_ratio = measure.worst(bandwidth, "max")
    peak, peak_ratio = measure.worst(peaking, "max")
    print(f"bw_min_mhz = {bw_min / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.4f}")
    print(f"peaking_db = {peak:.4f}")
    print(f"least bandwidth at N {bw_min_ratio}, greatest at N {bw_max_ratio}, most peaking at N {peak_ratio}",
          flush=True)

    # kick the ring at the 4 GHz lock point
    band, offset, loop = selected[NOMINAL_RATIO], offsets[NOMINAL_RATIO], loops[NOMINAL_RATIO]
    print(f"{KICKS} charge kicks of {bench.kick_charge * 1e15:.2f} fC into outp on band {band}", flush=True)

    # run both signs at one step, so that the step's error cancels in their difference
    while True:
        step = bench.max_steps[0]
        try:
            data, kicks = bench.kick_run(band, offset, lock_hz[NOMINAL_RATIO], step)
            print(f"the same kicks with the opposite sign, {step * 1e12:g} ps step", flush=True)
            negative_data, _ = bench.kick_run(band, offset, lock_hz[NOMINAL_RATIO], step, sign=-1)
            break
        except TimestepTooSmall:
            if len(bench.max_steps) == 1:
                raise
            bench.max_steps = bench.max_steps[1:]
            print(f"the kick runs stop on 'timestep too small' at {step * 1e12:g} ps, running both again at "
                  f"{bench.max_steps[0] * 1e12:g} ps", flush=True)
    crossings = []
    for run in (data, negative_data):
        for direction in ("rising", "falling"):
            edges = measure.edge_times(run["time"], run["diff"], 0.0, direction)
            crossings.append(edges[edges > WARM_UP])

    # fit over the span of the shorter positive run
    end = data["time"][-1]
    paired = crossings[:2] + [edges[edges <= end] for edges in crossings[2:]]
    period_guess = 1 / lock_hz[NOMINAL_RATIO]
    period, shifts, kick_phases, residual = ring.kick_shifts(*paired, kicks, KICK_SETTLE_PERIODS * period_guess)

    # A crossing in the leading half of a kick's triangle is moved by the charge already in, though the fit
    # counts it before the kick. At ss and 125 C one fell 0.7 ps ahead of a kick's centre and alone took the
    # residual past the check, so where the check fails the fit runs again with those crossings dropped.
    if residual > ISF_RESIDUAL * float(np.sqrt(np.mean(shifts ** 2))):
        print(f"the kick fit leaves {residual * 1e15:.1f} fs, fitting again without the crossings in the leading "
              f"{KICK_WIDTH / 2 * 1e12:g} ps of each kick", flush=True)
        period, shifts, kick_phases, residual = ring.kick_shifts(*paired, kicks, KICK_SETTLE_PERIODS * period_guess,
                                                                 ahead=KICK_WIDTH / 2)
    isf = shifts / bench.kick_charge
    if residual > ISF_RESIDUAL * float(np.sqrt(np.mean(shifts ** 2))):
        raise spicerun.SimulationError(f"the kick fit leaves {residual * 1e15:.1f} fs, over "
                                       f"{ISF_RESIDUAL * 100:.0f} % of the rms shift, so the ISF is not usable")
    print(f"mean period {period * 1e12:.3f} ps, fit residual {residual * 1e15:.2f} fs, "
          f"shifts {shifts.min() * 1e12:+.3f} to {shifts.max() * 1e12:+.3f} ps, mean {shifts.mean() * 1e12:+.3f} ps")

    # take the cycles after the last kick has settled, where the loads have settled furthest
    settled = crossings[2][-(SETTLED_PERIODS + 1):]
    if settled.size < SETTLED_PERIODS + 1 or settled[0] < kicks[-1] + KICK_SETTLE_PERIODS * period_guess:
        raise spicerun.SimulationError(f"fewer than {SETTLED_PERIODS} settled cycles after the last kick")
    start, stop = settled[0], settled[-1]
    local_period = (stop - start) / SETTLED_PERIODS
    time_axis = negative_data["time"]
    inside = (time_axis >= start) & (time_axis <= stop)
    reference = negative_data[f"node{bench.ring_nodes.index('outp')}"]
    delays = [ring.node_delay(time_axis[inside], negative_data[f"node{index}"][inside], reference[inside])
              for index in range(len(bench.ring_nodes))]
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    node_voltages = [[float(np.interp(start + phase * local_period, time_axis, negative_data[f"node{index}"]))
                      for index in range(len(bench.ring_nodes))] for phase in phases]
    bias_voltages = [measure.interval_average(time_axis, negative_data[f"bias{index}"], start, stop)
                     for index in range(len(bench.bias_nets))]
    weights = [[float(noise.periodic_interpolate(kick_phases, isf, phase - delay)) for delay in delays]
               for phase in phases]
    swing = float(np.ptp(reference[inside]))
    slew = float(np.mean(measure.crossing_slopes(time_axis[inside], reference[inside], float(np.mean(reference[inside])))))
    power_ring_side = -bench.vdd * sum(measure.interval_average(time_axis, negative_data[f"supply_{source}"], start, stop)
                                       for source in ("vvdd", "vring", "vbias", "vout", "vdiv"))
    print(f"node delays {' '.join(f'{delay:.3f}' for delay in delays)} of a period, outp swing {swing:.3f} V, "
          f"slew {slew * 1e-9:.2f} V/ns")

    # noise model of the devices
    parameters = bench.noise_parameters()
    kinds = {}
    for model, values in parameters.items():
        kinds.setdefault(" ".join(f"{name.upper()} {value}" for name, value in values.items()), []).append(model)
    for values, models in kinds.items():
        print(f"BSIM-CMG noise parameters of {', '.join(models)} (the model cards set none): {values}")

    # noise of the held ring at each phase
    print(f"ring noise at {NOISE_PHASES} bias points of the cycle", flush=True)
    white_rate, node_flicker, held_sensitivity, node_white, ring_groups = bench.ring_noise(
        band, bench.vmid + offset, phases, node_voltages, bias_voltages, weights, bench.ring_nodes.index("outp"))
    node_isf = noise.periodic_interpolate(kick_phases, isf, phases)
    ring_white, ring_flicker = noise.ring_timing_coefficients(white_rate, node_isf, node_flicker,
                                                              len(bench.ring_nodes))
    print(f"ISF of outp from the kicks: rms {np.sqrt(np.mean(isf ** 2)) * 1e-3:.3f} ps/fC, mean "
          f"{np.mean(isf) * 1e-3:+.3f} ps/fC; outp noise current over the cycle: white "
          f"{math.sqrt(np.mean(node_white)) * 1e12:.2f} pA/rtHz, 1/f {math.sqrt(np.mean(node_flicker)) * 1e12:.1f} pA "
          f"at 1 Hz, corner {np.mean(node_flicker) / np.mean(node_white) / 1e6:.2f} MHz")
    corner = ring_flicker / ring_white if ring_white > 0 else math.inf
    print(f"ring timing-rate noise: white {math.sqrt(ring_white) * 1e9:.2f} n/rtHz, 1/f corner {corner / 1e6:.2f} MHz")
    for kind, label in (("white", "white timing rate"), ("flicker", "1/f current of outp")):
        parts = sorted(ring_groups[kind].items(), key=lambda item: item[1], reverse=True)
        print(f"ring {label} by group: " + ", ".join(f"{group} {100 * part:.1f} %" for group, part in parts
                                                     if part >= 0.001))

    # sensitivity of the running ring to its bias nets
    print(f"free-running ring with each bias net stepped {BIAS_STEP * 1e3:.0f} mV about its mean", flush=True)
    bias_slopes = bench.bias_sensitivity(band, offset, lock_hz[NOMINAL_RATIO], bias_voltages)
    print("ring sensitivity to the bias nets, free-running and held: " + ", ".join(
        f"{port} {slope / 1e9:+.3f} and {-lock_hz[NOMINAL_RATIO] * rate / 1e9:+.3f} GHz/V"
        for port, slope, rate in zip(bench.bias_nets, bias_slopes, held_sensitivity)))
    sensitivity = [-slope / lock_hz[NOMINAL_RATIO] for slope in bias_slopes]

    # noise of the other blocks at their bias points
    print("noise of the bias chain, pump, filter resistor and edge stages", flush=True)
    stages, pfd_holds = bench.pfd_stage_holds()
    trips = bench.trip_points(stages, pfd_holds)
    spectra, gains, groups = bench.block_noise(band, bench.vmid + offset, node_voltages[0], bench.vmid + offset,
                                               sensitivity)
    spectra.update(bench.pfd_noise(stages, pfd_holds, trips))
    print("DC gain from vctrl to the bias nets: " + ", ".join(f"{port} {gain:+.4f}" for port, gain in gains.items()))
    predicted = -lock_hz[NOMINAL_RATIO] * sum(rate * gain for rate, gain in zip(sensitivity, gains.values()))
    print(f"Kvco from the bias nets' sensitivities and DC gains {predicted / 1e9:.3f} GHz/V, "
          f"measured {kvco[NOMINAL_RATIO] / 1e9:.3f} GHz/V")
    if abs(predicted / kvco[NOMINAL_RATIO] - 1) > KVCO_AGREEMENT:
        raise spicerun.SimulationError("the bias nets' sensitivities and gains do not reproduce the measured Kvco within "
                                       f"{KVCO_AGREEMENT * 100:.0f} %, so the noise weighting is not trusted")

    # PFD reset, counter edges and power of the pump side
    print("PFD, pump and counter transient", flush=True)
    pump_data, _ = bench.pump_transient(offset)
    half = bench.vdd / 2
    both_on = both_on_times(pump_data["time"], pump_data["up"], pump_data["dn"], half)
    reset_delay = float(np.mean(both_on))
    ref_slew = float(np.mean(measure.crossing_slopes(pump_data["time"], pump_data["ref"], half)))
    fb_slew = float(np.mean(measure.crossing_slopes(pump_data["time"], pump_data["fb"], half)))
    fb_rises = measure.edge_times(pump_data["time"], pump_data["fb"], half, "rising")
    ref_rises = measure.edge_times(pump_data["time"], pump_data["ref"], half, "rising")
    if ref_rises.size < 2:
        raise spicerun.SimulationError("the pump transient holds fewer than two reference edges")
    power_pump_side = -bench.vdd * sum(
        measure.interval_average(pump_data["time"], pump_data[f"supply_{source}"], ref_rises[-2], ref_rises[-1])
        for source in ("vcp", "vpfd", "vcnt"))
    power = power_ring_side + power_pump_side
    print(f"both-on time of up and down {reset_delay * 1e12:.1f} ps over {both_on.size} compares, "
          f"{fb_rises.size} fb edges")
    print(f"power at 4 GHz: oscillator, bias, buffer and divide-by-2 {power_ring_side * 1e3:.3f} mW, "
          f"counter, PFD and pump {power_pump_side * 1e3:.3f} mW")

    # budget at the 4 GHz lock point
    budget = noise.Budget(loop, NOMINAL_RATIO * FREF, BUDGET_GRID)
    budget.oscillator_timing("ring", ring_white, ring_flicker)
    frequency = spectra["bias"][0]
    by_path = {path: np.zeros(BUDGET_GRID.size) for path in NOISE_PATHS}
    by_path["bias_other"] = np.zeros(BUDGET_GRID.size)
    for group, psd in groups["bias"].items():
        path = next((name for name, members in NOISE_PATHS.items() if group in members), "bias_other")
        by_path[path] += log_interpolate(BUDGET_GRID, frequency, psd)
    missing = [group for members in NOISE_PATHS.values() for group in members if group not in groups["bias"]]
    if missing:
        raise spicerun.SimulationError(f"no device of the noise groups {', '.join(missing)} was found by its nets")
    for path, psd in by_path.items():
        budget.oscillator_rate(path, psd)
    frequency, psd = spectra["resistor"]
    budget.filter_resistor("resistor", np.full(BUDGET_GRID.size, psd[0]))
    frequency, psd = spectra["pump"]
    budget.pump_current("pump", reset_delay * FREF * np.interp(BUDGET_GRID, frequency, psd))
    ring_edge = 0.6 * swing / slew
    outbuf = noise.edge_timing(*spectra["outbuf"], slew, ring_edge, NOMINAL_RATIO * FREF, BUDGET_GRID)
    divbuf = noise.edge_timing(*spectra["divbuf"], slew, ring_edge, FREF, BUDGET_GRID)
    pfd_ref = noise.edge_timing(*spectra["pfd_ref"], ref_slew, 0.6 * bench.vdd / ref_slew, FREF, BUDGET_GRID)
    pfd_fb = noise.edge_timing(*spectra["pfd_fb"], fb_slew, 0.6 * bench.vdd / fb_slew, FREF, BUDGET_GRID)
    budget.reference_timing("divider_pfd", divbuf + pfd_ref + pfd_fb)
    budget.output_timing("buffer", outbuf)
    jitter, shares = budget.jitter()
    print(f"filter resistor noise {math.sqrt(spectra['resistor'][1][0]) * 1e9:.3f} nV/rtHz, "
          f"4kTR {math.sqrt(4 * noise.BOLTZMANN * (bench.temp + 273.15) * r) * 1e9:.3f} nV/rtHz")
    edge_shares = {name: noise.rms_jitter(BUDGET_GRID, density) for name, density in
                   (("output buffer", outbuf), ("divider buffer", divbuf), ("PFD ref input", pfd_ref),
                    ("PFD fb input", pfd_fb))}
    print("edge stages, each before the loop's shaping: "
          + ", ".join(f"{name} {value * 1e15:.1f} fs" for name, value in edge_shares.items()))

    # shares of each group of the bias chain, and the noise it puts on each bias net
    detail = noise.Budget(loop, NOMINAL_RATIO * FREF, BUDGET_GRID)
    for group, psd in groups["bias"].items():
        detail.oscillator_rate(group, log_interpolate(BUDGET_GRID, frequency, psd))
    _, group_shares = detail.jitter()
    print("bias-chain noise by group, densities per root Hz: y is the fractional frequency noise, "
          "slope the log-log slope of its power density")
    print(f"  {'group':25s} {'jitter':>9s} {'y 100k':>8s} {'y 1M':>8s} {'y 10M':>8s} {'slope':>11s} "
          + " ".join(f"{port + ' 100k':>9s} {port + ' 10M':>9s}" for port in bench.bias_nets))
    for group in sorted(group_shares, key=group_shares.get, reverse=True):
        psd = groups["bias"][group]
        rates = " ".join(f"{density_at(frequency, psd, at):>8s}" for at in (1e5, 1e6, 1e7))
        slopes = f"{log_slope(frequency, psd, 1e5, 1e6):+5.1f} {log_slope(frequency, psd, 1e7, 1e8):+5.1f}"
        nets = " ".join(f"{density_at(frequency, groups[port].get(group), 1e5):>9s} "
                        f"{density_at(frequency, groups[port].get(group), 1e7):>9s}" for port in bench.bias_nets)
        print(f"  {group:25s} {group_shares[group] * 1e15:6.0f} fs {rates} {slopes} {nets}")

    # cold start from the worst residual of the search
    steps = [abs(vmid_hz[b + 1] - vmid_hz[b]) for b in (band - 1, band) if 0 <= b < 31]
    residual_worst = lock.search_residual(max(steps) / (NOMINAL_RATIO * FREF))
    times = []
    for sign in (1, -1):
        seconds, acquisition = lock.cold_start(loop, sign * residual_worst, reset_delay)
        cycles = acquisition.lock_cycle
        print(f"cold start from {sign * residual_worst * 100:+.2f} %: "
              + (f"locked {cycles} cycles after the loop closed" if cycles else "no lock within the timeout"))
        times.append(seconds if seconds is not None else
                     (lock.calibration_cycles() + lock.LOCK_TIMEOUT) / FREF)
    lock_time = max(times)

    # print the figures
    print("jitter estimate at 4 GHz, 100 kHz to 100 MHz (model from simulated ISF and .noise, BSIM-CMG default "
          "noise model, noiseless reference, supply noise not estimated):")
    for name, value in shares.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"fom_db = {noise.figure_of_merit_db(jitter, power):.3f}")
    print(f"bw_min_mhz = {bw_min / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.4f}")
    print(f"peaking_db = {peak:.4f}")
    print(f"residual_pct = {residual_worst * 100:.3f}")
    print(f"reset_ps = {reset_delay * 1e12:.2f}")
    print(f"lock_us = {lock_time * 1e6:.4f}")

    if args.spectra:
        columns = ["frequency"] + list(budget.sources) + ["total"]
        rows = np.column_stack([BUDGET_GRID] + [budget.sources[name] for name in budget.sources] + [budget.total()])
        np.savetxt(args.spectra, rows, header=" ".join(columns), comments="# ")
        print(f"output timing density by source written to {args.spectra}")

    # cost of the run
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = bench.analysis_seconds + own.ru_utime + own.ru_stime
    print(f"cost: {bench.runs} ngspice runs, {bench.analysis_seconds:.0f} s in ngspice, "
          f"{time.time() - wall:.0f} s of wall time")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
