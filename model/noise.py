"""Phase-noise budget of the loop"""

import math

import numpy as np

from model import loop as loop_model

BOLTZMANN = 1.380649e-23
JITTER_LOW_HZ = 100e3
JITTER_HIGH_HZ = 100e6


def _spectrum(frequency, psd, name="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape:
        raise ValueError(f"{name}: {frequency.size} frequencies but {psd.size} values")
    if frequency.size < 2:
        raise ValueError(f"{name}: needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name}: NaN or infinite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise ValueError(f"{name}: negative spectral density")
    return frequency, psd


def integrate(frequency, psd, low, high):
    """Integral of a one-sided density from low to high, exact for power laws between points"""
    frequency, psd = _spectrum(frequency, psd)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"the spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")

    # cut the grid to the band, interpolating the ends on log scales
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    floor = 1e-200
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))
    level[level <= floor * 1.0001] = 0.0

    # sum power-law segments, or trapezoids where a density is zero
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        if s1 == 0 or s2 == 0:
            total += (f2 - f1) * (s1 + s2) / 2
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, timing_psd, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """RMS jitter in seconds from a one-sided timing density in s^2/Hz"""
    return math.sqrt(integrate(frequency, timing_psd, low, high))


def figure_of_merit_db(jitter_s, power_w):
    """10 log10(jitter^2 / 1 s^2 x power / 1 mW)"""
    if not (jitter_s > 0 and power_w > 0 and math.isfinite(jitter_s) and math.isfinite(power_w)):
        raise ValueError(f"jitter {jitter_s!r} and power {power_w!r} must be positive")
    return 10 * math.log10(jitter_s ** 2 * power_w / 1e-3)


def white_and_flicker(frequency, psd):
    """Least-squares fit of psd = white + flicker / f, each at least zero"""
    frequency, psd = _spectrum(frequency, psd, "noise fit")
    if frequency.size < 3:
        raise ValueError("noise fit needs at least three frequencies")
    if not np.any(psd > 0):
        raise ValueError("noise fit: the spectrum is zero everywhere")

    # weight each point by its own level, so every decade counts
    weight = 1 / np.maximum(psd, psd.max() * 1e-12)
    design = np.column_stack((np.ones_like(frequency), 1 / frequency)) * weight[:, None]
    white, flicker = np.linalg.lstsq(design, psd * weight, rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(np.sum(psd * weight * weight / frequency) / np.sum((weight / frequency) ** 2))
    if flicker < 0:
        white, flicker = float(np.sum(psd * weight * weight) / np.sum(weight ** 2)), 0.0
    return float(white), float(flicker)


def periodic_interpolate(phases, values, at):
    """Linear interpolation of samples over one cycle, phases in [0, 1)"""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape:
        raise ValueError(f"need at least three phase samples, got {phases.size} and {values.size} values")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two samples share one phase")
    wrapped = np.concatenate((phases - 1, phases, phases + 1))
    repeated = np.concatenate((values, values, values))
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), wrapped, repeated)


def ring_timing_coefficients(white_rate, node_isf, node_flicker, nodes):
    """White and flicker coefficients of the free-running ring's timing rate

    white_rate holds the white density of the ISF-weighted sum of every node's
    noise current at each phase, (s/s)^2/Hz. node_isf and node_flicker hold
    one node's sensitivity (s/C) and its 1/f coefficient (A^2) at the same
    phases. Each of the nodes is taken as one independent flicker source whose
    level follows the bias through the cycle.
    """
    white_rate = np.asarray(white_rate, dtype=float)
    node_isf = np.asarray(node_isf, dtype=float)
    node_flicker = np.asarray(node_flicker, dtype=float)
    if not (white_rate.size == node_isf.size == node_flicker.size) or white_rate.size < 4:
        raise ValueError("white, ISF and flicker samples must be equal in number, four or more")
    if np.any(white_rate < 0) or np.any(node_flicker < 0):
        raise ValueError("negative noise density")
    if not int(nodes) == nodes or nodes < 1:
        raise ValueError(f"nodes must be a positive whole number, got {nodes!r}")
    white = float(np.mean(white_rate))
    flicker = nodes * float(np.mean(node_isf * np.sqrt(node_flicker))) ** 2
    return white, flicker


def edge_timing(frequency, input_psd, slew, edge_time, edge_rate, grid):
    """Timing density of a switching stage from its input-referred noise, s^2/Hz on grid

    Noise at an offset below the edge rate moves the crossing directly, so its
    1/f part gives F / (f slew^2). The white part is sampled once an edge over
    the stage's band 0.5 / edge_time and folds into a flat 2 W B / (slew^2 rate).
    """
    for label, quantity in (("slew", slew), ("edge time", edge_time), ("edge rate", edge_rate)):
        if not (math.isfinite(quantity) and quantity > 0):
            raise ValueError(f"{label} must be positive, got {quantity!r}")
    white, flicker = white_and_flicker(frequency, input_psd)
    grid = np.asarray(grid, dtype=float)
    band = 0.5 / edge_time
    return flicker / (grid * slew ** 2) + 2 * white * band / (slew ** 2 * edge_rate)


class Budget:
    """Output timing density of each noise source through the loop"""

    def __init__(self, loop, f_out, frequency):
        self.loop = loop
        self.f_out = f_out
        self.frequency, _ = _spectrum(frequency, np.ones(len(frequency)), "budget grid")
        s = 2j * np.pi * self.frequency
        self.error = np.abs(loop_model.error_transfer(s, loop)) ** 2
        self.closed = np.abs(loop_model.closed_loop(s, loop)) ** 2
        self.resistor = np.abs(loop_model.resistor_transfer(s, loop)) ** 2
        self.sources = {}

    def _phase_to_timing(self, phase_psd):
        return phase_psd / (2 * np.pi * self.f_out) ** 2

    def oscillator_timing(self, name, white_rate, flicker_rate):
        """Ring noise as coefficients of its free-running timing rate"""
        free = (white_rate + flicker_rate / self.frequency) / (2 * np.pi * self.frequency) ** 2
        self.sources[name] = free * self.error

    def oscillator_rate(self, name, rate_psd):
        """Noise of the oscillator's timing rate, (s/s)^2/Hz on the budget grid"""
        self.sources[name] = self._on_grid(name, rate_psd) / (2 * np.pi * self.frequency) ** 2 * self.error

    def filter_resistor(self, name, voltage_psd):
        """Noise voltage in series with the filter resistor, V^2/Hz"""
        phase = (self.loop.kvco / self.frequency) ** 2 * self.resistor * np.asarray(voltage_psd, dtype=float)
        self.sources[name] = self._phase_to_timing(phase) * self.error

    def pump_current(self, name, current_psd):
        """Noise current at the pump output averaged over the reference cycle, A^2/Hz"""
        phase = (2 * np.pi * self.loop.n / self.loop.icp) ** 2 * np.asarray(current_psd, dtype=float)
        self.sources[name] = self._phase_to_timing(phase) * self.closed

    def reference_timing(self, name, timing_psd):
        """Timing noise added to every compare at the PFD, s^2/Hz on the budget grid"""
        self.sources[name] = self._on_grid(name, timing_psd) * self.closed

    def output_timing(self, name, timing_psd):
        """Timing noise added to every output edge after the loop, s^2/Hz on the budget grid"""
        self.sources[name] = self._on_grid(name, timing_psd)

    def _on_grid(self, name, psd):
        psd = np.asarray(psd, dtype=float)
        if psd.shape != self.frequency.shape or np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise ValueError(f"{name}: the density must be finite, at least zero and on the budget grid")
        return psd

    def total(self):
        if not self.sources:
            raise ValueError("the budget holds no source")
        return sum(self.sources.values())

    def jitter(self, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
        """RMS jitter of each source and of their sum, in seconds"""
        shares = {name: rms_jitter(self.frequency, psd, low, high) for name, psd in self.sources.items()}
        return rms_jitter(self.frequency, self.total(), low, high), shares


def device_groups(vectors, group_of, tolerance=0.01):
    """Output noise of each group of devices, V^2/Hz, from a .noise plot with per-device spectra

    vectors holds onoise_spectrum and one onoise_<element> density for every
    noisy element (pts_per_summary set), as read from the raw file, beside
    the element's named sources (onoise_<element>_1overf and so on), which
    are skipped. group_of takes an element name and returns its group. The
    groups must add up to the total within tolerance, so an element left out
    or counted twice fails.
    """
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ValueError("the noise plot has no onoise_spectrum or frequency")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    elements = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    groups = {}
    for element in sorted(elements):
        if "_" in element and element.rsplit("_", 1)[0] in elements:
            continue
        group = group_of(element)
        groups[group] = groups.get(group, 0.0) + np.asarray(vectors["onoise_" + element], dtype=float) ** 2
    if not groups:
        raise ValueError("the noise plot holds no per-device spectra (pts_per_summary not set)")
    summed = sum(groups.values())
    worst = float(np.max(np.abs(summed - total) / np.maximum(total, 1e-300)))
    if worst > tolerance:
        raise ValueError(f"the device spectra add up to {100 * worst:.1f} % off the total noise")
    return groups
