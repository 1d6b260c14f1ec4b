"""Charge-pump loop with C2"""

import math
from dataclasses import dataclass

import numpy as np

# grid for the searches of bandwidth and peaking
SEARCH_LOW_HZ = 1e3
SEARCH_HIGH_HZ = 1e11
SEARCH_POINTS = 4001


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")


@dataclass(frozen=True)
class Loop:
    """Measured loop parameters in SI units (kvco in Hz/V)"""

    icp: float
    kvco: float
    n: float
    r: float
    c1: float
    c2: float
    fref: float = 250e6

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1", "c2", "fref"):
            _positive(name, getattr(self, name))

    @property
    def c_series(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)


def filter_impedance(s, loop):
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * loop.c_series))


def open_loop(s, loop):
    """Loop gain Icp/(2 pi) Z(s) 2 pi Kvco / (N s)"""
    return loop.icp * loop.kvco / loop.n * filter_impedance(s, loop) / s


def closed_loop(s, loop):
    """Jitter transfer from reference to output, divided by N"""
    gain = open_loop(s, loop)
    return gain / (1 + gain)


def error_transfer(s, loop):
    """Transfer of oscillator phase noise to the output"""
    return 1 / (1 + open_loop(s, loop))


def resistor_transfer(s, loop):
    """Control voltage per volt of noise in series with R, loop open"""
    return loop.c1 / (loop.c1 + loop.c2) / (1 + s * loop.r * loop.c_series)


def _magnitude_db(frequency, loop):
    return 20 * np.log10(np.abs(closed_loop(2j * np.pi * np.asarray(frequency, dtype=float), loop)))


def _refine_peak(loop, low, high):
    # golden-section search on the log of frequency
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    for _ in range(80):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if _magnitude_db(math.exp(c), loop) > _magnitude_db(math.exp(d), loop):
            b = d
        else:
            a = c
    return math.exp((a + b) / 2)


def peaking_db(loop):
    """Largest closed-loop gain over DC, in dB"""
    frequency = np.logspace(math.log10(SEARCH_LOW_HZ), math.log10(SEARCH_HIGH_HZ), SEARCH_POINTS)
    level = _magnitude_db(frequency, loop)
    index = int(np.argmax(level))
    if index in (0, frequency.size - 1):
        return float(max(level[index], 0.0))
    peak = _refine_peak(loop, frequency[index - 1], frequency[index + 1])
    return float(max(_magnitude_db(peak, loop), 0.0))


def bandwidth_hz(loop):
    """Frequency at which the closed loop falls 3 dB below its DC gain"""
    frequency = np.logspace(math.log10(SEARCH_LOW_HZ), math.log10(SEARCH_HIGH_HZ), SEARCH_POINTS)
    level = _magnitude_db(frequency, loop) + 10 * math.log10(2)

    # take the last crossing, so a peak above 0 dB is passed first
    below = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB inside the search range")
    index = int(below[-1])

    # bisect on the log of frequency
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    for _ in range(80):
        middle = (low + high) / 2
        if _magnitude_db(math.exp(middle), loop) + 10 * math.log10(2) >= 0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def natural_frequency(loop):
    """omega_n and zeta of the loop without C2"""
    omega = math.sqrt(loop.icp * loop.kvco / (loop.n * (loop.c1 + loop.c2)))
    zeta = loop.r * loop.c1 * omega / 2
    return omega, zeta
