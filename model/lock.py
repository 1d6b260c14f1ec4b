"""Cold start: calibration count and loop acquisition"""

import math
from dataclasses import dataclass

import numpy as np

# controller steps, in reference cycles and counts
STARTUP_CYCLES = 25
SEARCH_BITS = 5
SETTLE_CYCLES = 4
SEARCH_RACE = 32
NEIGHBOUR_RACES = 3
NEIGHBOUR_RACE = 40
RACE_STOP_CYCLES = 4
CLOSE_CYCLES = 1
LOCK_COUNT = 32
LOCK_TIMEOUT = 500

# lead and lag sample the other clock 60 ps after its own edge
LOCK_WINDOW_S = 60e-12


def calibration_cycles():
    """Reference cycles from reset to the loop closing

    Each race also waits for the feedback counter to report its stop, which
    takes the controller up to four more cycles, so the worst case is counted.
    """
    search = SEARCH_BITS * (SETTLE_CYCLES + SEARCH_RACE + RACE_STOP_CYCLES)
    closest = NEIGHBOUR_RACES * (SETTLE_CYCLES + NEIGHBOUR_RACE + RACE_STOP_CYCLES)
    return STARTUP_CYCLES + search + closest + CLOSE_CYCLES


def search_residual(step_fraction):
    """Worst frequency error that the search leaves, as a fraction

    The closest band is within half its step of the target, and the last
    race is fair to one count in NEIGHBOUR_RACE.
    """
    if not (math.isfinite(step_fraction) and step_fraction > 0):
        raise ValueError(f"band step must be a positive fraction, got {step_fraction!r}")
    return step_fraction / 2 + 1 / NEIGHBOUR_RACE


def lock_cycle(in_window, count=LOCK_COUNT):
    """1-based compare at which count consecutive compares in the window end, or None"""
    run = 0
    for index, inside in enumerate(in_window, start=1):
        run = run + 1 if inside else 0
        if run == count:
            return index
    return None


def _expm(matrix):
    # scaling and squaring with a Taylor series; the loop matrices are small and well scaled
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Acquisition:
    reference_edges: np.ndarray
    feedback_edges: np.ndarray
    phase_errors: np.ndarray
    in_window: np.ndarray
    lock_cycle: int | None


class _Plant:
    """Filter and linear oscillator as an affine system in [vctrl, vc1, phase, 1]"""

    def __init__(self, loop, residual):
        self.loop = loop
        self.f_start = loop.n * loop.fref * (1 + residual)
        self.cache = {}

    def matrix(self, current):
        loop = self.loop
        a = np.zeros((4, 4))
        a[0, 0] = -1 / (loop.r * loop.c2)
        a[0, 1] = 1 / (loop.r * loop.c2)
        a[0, 3] = current / loop.c2
        a[1, 0] = 1 / (loop.r * loop.c1)
        a[1, 1] = -1 / (loop.r * loop.c1)
        a[2, 0] = loop.kvco
        a[2, 3] = self.f_start
        return a

    def step(self, state, current, duration):
        key = (current, duration)
        if key not in self.cache:
            self.cache[key] = _expm(self.matrix(current) * duration)
            if len(self.cache) > 64:
                self.cache.pop(next(iter(self.cache)))
        return self.cache[key] @ state

    def frequency(self, state):
        return self.f_start + self.loop.kvco * state[0]


def acquire(loop, residual, reset_delay, cycles=LOCK_TIMEOUT, window=LOCK_WINDOW_S,
            steps_per_cycle=32, stop_at_lock=True):
    """Phase acquisition after the loop closes, from vctrl and vc1 at vmid

    The oscillator starts residual (a fraction) away from N fref and has the
    loop's Kvco around it. The divider restarts on the reference edge at time
    zero, and the PFD is a tri-state detector whose up and down both stay on
    for reset_delay.
    """
    if not (math.isfinite(residual) and abs(residual) < 0.5):
        raise ValueError(f"residual must be a fraction below 0.5, got {residual!r}")
    if not (math.isfinite(reset_delay) and 0 <= reset_delay < 1 / loop.fref / 4):
        raise ValueError(f"reset delay {reset_delay!r} s is not a small part of the reference period")
    plant = _Plant(loop, residual)
    period = 1 / loop.fref
    step = period / steps_per_cycle

    state = np.array([0.0, 0.0, 0.0, 1.0])
    time_now = 0.0
    up = down = False
    reset_at = None
    next_reference = period
    references, feedbacks = [], []

    while len(references) < cycles:
        current = loop.icp * up - loop.icp * down
        events = [next_reference] + ([reset_at] if reset_at is not None else [])
        stop = min(min(events), time_now + step)
        start_state = state
        state = plant.step(start_state, current, stop - time_now)

        # find a feedback edge inside the step
        if state[2] >= loop.n:
            fraction = (loop.n - start_state[2]) / (state[2] - start_state[2])
            duration = fraction * (stop - time_now)
            for _ in range(3):
                trial = plant.step(start_state, current, duration)
                duration += (loop.n - trial[2]) / plant.frequency(trial)
            state = plant.step(start_state, current, duration)
            time_now += duration
            state[2] -= loop.n
            feedbacks.append(time_now)
            down = True
            if up and reset_at is None:
                reset_at = time_now + reset_delay
            continue
        time_now = stop

        # apply the reference edge and the PFD reset
        if time_now == next_reference:
            references.append(time_now)
            up = True
            if down and reset_at is None:
                reset_at = time_now + reset_delay
            next_reference += period

            # judge the previous compare, whose feedback edge has come by now
            if stop_at_lock and len(references) > LOCK_COUNT:
                judged = _compare(references[-LOCK_COUNT - 1:-1], feedbacks[-LOCK_COUNT - 3:], period, window)[1]
                if np.all(judged):
                    break
        if reset_at is not None and time_now == reset_at:
            up = down = False
            reset_at = None

    errors, inside = _compare(references, feedbacks, period, window)
    return Acquisition(np.array(references), np.array(feedbacks), errors, inside, lock_cycle(inside))


def _compare(references, feedbacks, period, window):
    """Feedback minus reference edge for each reference edge, nearest feedback edge"""
    feedback = np.array(feedbacks) if feedbacks else np.array([np.inf])
    errors = np.empty(len(references))
    for index, edge in enumerate(references):
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        errors[index] = nearest - edge if abs(nearest - edge) < period / 2 else period / 2
    return errors, np.abs(errors) < window


def cold_start(loop, residual, reset_delay):
    """Seconds from reset to the lock indication, or None when the loop does not lock in time"""
    acquisition = acquire(loop, residual, reset_delay)
    if acquisition.lock_cycle is None:
        return None, acquisition
    return (calibration_cycles() + acquisition.lock_cycle) / loop.fref, acquisition
