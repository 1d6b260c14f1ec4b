"""Ring sensitivity from synthetic charge kicks"""

import math

import numpy as np
import pytest

from model import ring

PERIOD = 250e-12


def synthetic(shifts, spacing=2.05, high=0.52, first=1.0e-9):
    """Crossings of a ring whose kicks move it by the shifts given"""
    kicks = first + 3 * PERIOD + np.arange(len(shifts)) * spacing * PERIOD
    rising, falling = [], []
    time_now = first
    moved = 0.0
    stop = kicks[-1] + 4 * PERIOD
    while time_now < stop:
        moved = sum(shift for shift, kick in zip(shifts, kicks) if kick < time_now - 0.01 * PERIOD)
        rising.append(time_now + moved)
        falling.append(time_now + high * PERIOD + moved)
        time_now += PERIOD
    return np.array(rising), np.array(falling), kicks


def test_shifts_recovered():
    print("20 kicks with known shifts from -0.8 to +1.1 ps")
    shifts = np.linspace(-0.8e-12, 1.1e-12, 20)
    rising, falling, kicks = synthetic(shifts)
    period, found, phases, residual = ring.kick_shifts(rising, falling, kicks, settle=PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_kick_phases_walk_round_the_cycle():
    print("kicks spaced 2.05 periods apart step 0.05 of a cycle each")
    rising, falling, kicks = synthetic(np.zeros(20))
    _, _, phases, _ = ring.kick_shifts(rising, falling, kicks, settle=PERIOD)
    wrapped = np.mod(phases - np.arange(20) * 0.05 + 0.5, 1.0) - 0.5
    assert wrapped == pytest.approx(np.zeros(20), abs=1e-9)


def test_shift_sign_is_kept():
    print("a late shift reads positive and an early one negative")
    rising, falling, kicks = synthetic([1e-12, -1e-12, 0.0])
    _, found, _, _ = ring.kick_shifts(rising, falling, kicks, settle=PERIOD)
    assert found[0] > 0 > found[1]


def test_kicks_too_close_fail():
    print("kicks closer than the settling time cannot be separated")
    rising, falling, kicks = synthetic(np.zeros(5), spacing=0.5)
    with pytest.raises(ValueError):
        ring.kick_shifts(rising, falling, kicks, settle=PERIOD)


def test_missing_crossing_fails():
    print("a lost falling crossing is refused")
    rising, falling, kicks = synthetic(np.zeros(5))
    with pytest.raises(ValueError):
        ring.kick_shifts(rising, np.delete(falling, 10), kicks, settle=PERIOD)


def test_node_delay_of_a_shifted_wave():
    print("a wave a quarter period late reads 0.25")
    time = np.linspace(0, 20 * PERIOD, 4001)
    reference = np.sin(2 * math.pi * time / PERIOD)
    late = np.sin(2 * math.pi * (time - PERIOD / 4) / PERIOD)
    assert ring.node_delay(time, late, reference) == pytest.approx(0.25, abs=1e-3)
    assert ring.node_delay(time, reference, late) == pytest.approx(0.75, abs=1e-3)
