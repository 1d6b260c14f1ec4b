"""Phase-step response of the charge-pump loop"""

import math
from dataclasses import dataclass, fields

import numpy as np


@dataclass(frozen=True)
class Loop:
    """Measured loop parameters at one corner, in SI units

    frequency_error is the oscillator's frequency error at the preset control
    voltage, as a fraction of N fref. reset_delay is the time that up and dn
    stay on together after the later edge.
    """

    icp_up: float
    icp_down: float
    resistor: float
    c1: float
    c2: float
    kvco: float
    ratio: int
    fref: float
    frequency_error: float = 0.0
    reset_delay: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{field.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} must be finite, got {value}")
        for name in ("icp_up", "icp_down", "resistor", "c1", "c2", "kvco", "ratio", "fref"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        if self.reset_delay < 0:
            raise ValueError(f"reset_delay must not be negative, got {self.reset_delay}")
        if abs(self.frequency_error) >= 0.1:
            raise ValueError(f"frequency_error is a fraction, got {self.frequency_error}")

    @property
    def tref(self):
        return 1 / self.fref

    @property
    def ctotal(self):
        return self.c1 + self.c2

    @property
    def tau(self):
        """Time constant of the charge shared between C2 and C1 through R"""
        return self.resistor * self.c1 * self.c2 / self.ctotal


class Filter:
    """Loop filter state relative to the preset, as total charge q and vctrl - vc1 = d

    C2 holds vctrl and R leads to C1. With a pump current I,
        dq/dt = I
        dd/dt = I / C2 - d / tau
        vctrl = (q + C1 d) / (C1 + C2)
    """

    def __init__(self, loop):
        self.loop = loop
        self.q = 0.0
        self.d = 0.0

    def vctrl(self):
        return (self.q + self.loop.c1 * self.d) / self.loop.ctotal

    def integral(self, current, duration):
        """Integral of vctrl over the next duration at a constant pump current"""
        loop = self.loop
        settled = current * loop.tau / loop.c2
        decayed = loop.tau * -math.expm1(-duration / loop.tau)
        charge = self.q * duration + current * duration ** 2 / 2
        difference = settled * duration + (self.d - settled) * decayed
        return (charge + loop.c1 * difference) / loop.ctotal

    def advance(self, current, duration):
        loop = self.loop
        settled = current * loop.tau / loop.c2
        self.d = settled + (self.d - settled) * math.exp(-duration / loop.tau)
        self.q += current * duration


class Oscillator:
    """Feedback phase in reference cycles

        d(phase)/dt = fref (1 + frequency_error) + Kvco / N * (vctrl - vpreset)
    """

    def __init__(self, loop, filter_state):
        self.loop = loop
        self.filter = filter_state
        self.phase = 0.0

    def gain(self, current, duration):
        loop = self.loop
        free = loop.fref * (1 + loop.frequency_error) * duration
        return free + loop.kvco / loop.ratio * self.filter.integral(current, duration)

    def time_to(self, target, current, limit):
        """Time within limit at which the phase reaches target, or None"""
        if self.phase + self.gain(current, limit) < target:
            return None
        low, high = 0.0, limit
        for _ in range(200):
            middle = (low + high) / 2
            if self.phase + self.gain(current, middle) < target:
                low = middle
            else:
                high = middle
            if high - low < 1e-18:
                break
        return high


class Detector:
    """Tri-state PFD: an edge sets its flag, both set start the reset"""

    def __init__(self, loop):
        self.loop = loop
        self.up = False
        self.down = False
        self.reset_at = None

    def current(self):
        return self.loop.icp_up * self.up - self.loop.icp_down * self.down

    def edge(self, which, time):
        if which == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = time + self.loop.reset_delay

    def clear(self):
        self.up = self.down = False
        self.reset_at = None


def step_response(loop, initial_error, cycles):
    """Phase error fb - ref at each of cycles reference edges, in s

    Reference edge k is at k Tref and feedback edge 0 at initial_error,
    positive when fb is late. The filter starts at the preset.
    """
    if not isinstance(loop, Loop):
        raise ValueError("loop must be a step.Loop")
    if not math.isfinite(initial_error) or abs(initial_error) >= loop.tref / 2:
        raise ValueError(f"initial error must lie within half a reference period, got {initial_error}")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)

    filter_state = Filter(loop)
    oscillator = Oscillator(loop, filter_state)
    detector = Detector(loop)
    reference = []
    feedback = []

    # start at the earlier of the first two edges
    time = min(0.0, initial_error)
    first_fb = initial_error

    # step from event to event until both edge lists are full
    while len(reference) < cycles or len(feedback) < cycles:
        current = detector.current()
        events = [len(reference) * loop.tref]
        if detector.reset_at is not None:
            events.append(detector.reset_at)
        if not feedback:
            events.append(first_fb)
        next_event = max(min(events), time)
        horizon = next_event - time

        # find a feedback edge before the next event, counting from fb edge 0
        fb_after = oscillator.time_to(len(feedback), current, horizon) if feedback else None
        if fb_after is not None and fb_after < horizon:
            horizon = fb_after
            next_event = time + fb_after
        else:
            fb_after = None

        if feedback:
            oscillator.phase += oscillator.gain(current, horizon)
        filter_state.advance(current, horizon)
        time = next_event

        # apply whatever falls at this time
        if detector.reset_at is not None and time >= detector.reset_at:
            detector.clear()
        if fb_after is not None or (not feedback and time >= first_fb):
            oscillator.phase = float(len(feedback))
            feedback.append(time)
            detector.edge("fb", time)
        if time >= len(reference) * loop.tref:
            reference.append(time)
            detector.edge("ref", time)

    return np.array(feedback[:cycles]) - np.array(reference[:cycles])


def agreement_pct(transistor, model, step_size):
    """Largest difference between two phase-error records, as a share of the step"""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size == 0:
        raise ValueError(f"records of {transistor.shape} and {model.shape} cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a phase-error record holds NaN or infinite values")
    if not step_size > 0:
        raise ValueError(f"step must be positive, got {step_size}")
    return float(np.max(np.abs(transistor - model)) / step_size * 100)
