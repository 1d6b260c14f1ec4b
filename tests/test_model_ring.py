"""Ring sensitivity from synthetic charge kicks"""

import math

import numpy as np
import pytest

from model import ring

PERIOD = 250e-12


def synthetic(shifts, spacing=2.05, high=0.52, first=1.0e-9, drift=0.0, even=0.0, lead_in=3.3):
    """Crossings of a ring kicked with the shifts given, and of the same ring kicked the other way

    drift is the relative change of the period over the record, which both
    runs share. The first kick comes lead_in periods after the first crossing. even is a part of every shift that keeps its sign when the
    kick changes its own, as a square of the charge does.
    """
    kicks = first + lead_in * PERIOD + np.arange(len(shifts)) * spacing * PERIOD
    stop = kicks[-1] + 4 * PERIOD
    cycles = int((stop - first) / PERIOD) + 1
    rising = first + np.cumsum(np.concatenate(([0.0], PERIOD * (1 + drift * np.arange(cycles - 1) / cycles))))
    falling = rising + high * PERIOD

    def moved(edges, sign):
        return np.array([sum(sign * shift + even for shift, kick in zip(shifts, kicks) if kick < edge - 0.01 * PERIOD)
                         for edge in edges])

    return (rising + moved(rising, 1), falling + moved(falling, 1), rising + moved(rising, -1),
            falling + moved(falling, -1), kicks)


def test_shifts_recovered():
    print("20 kicks with known shifts from -0.8 to +1.1 ps")
    shifts = np.linspace(-0.8e-12, 1.1e-12, 20)
    *crossings, kicks = synthetic(shifts)
    period, found, phases, residual = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_drift_of_the_period_is_not_a_shift():
    print("a period that drifts by 0.1 % over the record leaves the shifts as they are")
    shifts = np.linspace(0.5e-12, -0.3e-12, 20)
    *crossings, kicks = synthetic(shifts, drift=1e-3)
    _, found, _, residual = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_even_part_of_a_shift_cancels():
    print("a 50 fs part of every shift that keeps its sign with the kick's is left out")
    shifts = np.linspace(0.5e-12, -0.3e-12, 20)
    *crossings, kicks = synthetic(shifts, even=50e-15)
    _, found, _, _ = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_kick_phases_walk_round_the_cycle():
    print("kicks spaced 2.05 periods apart step 0.05 of a cycle each, from 0.3")
    *crossings, kicks = synthetic(np.zeros(20))
    _, _, phases, _ = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    assert phases == pytest.approx(np.mod(0.3 + 0.05 * np.arange(20), 1.0), abs=1e-9)


def test_shift_sign_is_kept():
    print("a late shift reads positive and an early one negative")
    *crossings, kicks = synthetic([1e-12, -1e-12, 0.0])
    _, found, _, _ = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    assert found[0] > 0 > found[1]


def test_runs_in_the_wrong_order_flip_the_sign():
    print("the mirror run given first reads every shift negated")
    shifts = np.linspace(-0.2e-12, 0.4e-12, 5)
    rising, falling, mirror_rising, mirror_falling, kicks = synthetic(shifts)
    _, found, _, _ = ring.kick_shifts(mirror_rising, mirror_falling, rising, falling, kicks, settle=PERIOD)
    assert found == pytest.approx(-shifts, abs=1e-16)


def partly_moved(shifts, ahead, part):
    """Zero crossings with one crossing ahead of a kick by that time, moved by part of that kick's shift"""
    rising, falling, mirror_rising, mirror_falling, kicks = synthetic(shifts)

    # move kick 14, which synthetic places on a rising crossing, ahead after it
    index = 14
    middle = (rising + mirror_rising) / 2
    crossing = int(np.argmin(np.abs(middle - kicks[index])))
    assert abs(middle[crossing] - kicks[index]) < 1e-18
    kicks = kicks.copy()
    kicks[index] = middle[crossing] + ahead

    # let the kick's leading half move that crossing
    rising, mirror_rising = rising.copy(), mirror_rising.copy()
    rising[crossing] += part * shifts[index]
    mirror_rising[crossing] -= part * shifts[index]
    return rising, falling, mirror_rising, mirror_falling, kicks


def test_zero_crossing_just_ahead_of_a_kick_is_dropped():
    print("a zero crossing 0.7 ps ahead of a kick, moved by 30 % of its shift, is dropped when 2 ps ahead are dropped")
    shifts = np.linspace(-0.15e-12, 0.15e-12, 20)
    *crossings, kicks = partly_moved(shifts, 0.7e-12, 0.3)
    _, spoiled, _, residual = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    assert residual > 1e-15
    _, found, _, residual = ring.kick_shifts(*crossings, kicks, settle=PERIOD, ahead=2e-12)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_dropping_ahead_of_kicks_without_zero_crossings_changes_nothing():
    print("with no zero crossing in the 2 ps ahead of any kick, dropping that time gives the same fit")
    shifts = np.linspace(-0.8e-12, 1.1e-12, 20)
    *crossings, kicks = synthetic(shifts, lead_in=3.33, drift=1e-3)
    without = ring.kick_shifts(*crossings, kicks, settle=PERIOD)
    with_ahead = ring.kick_shifts(*crossings, kicks, settle=PERIOD, ahead=2e-12)
    assert without[0] == with_ahead[0] and without[3] == with_ahead[3]
    assert np.array_equal(without[1], with_ahead[1]) and np.array_equal(without[2], with_ahead[2])


def test_negative_time_ahead_fails():
    print("a negative time ahead of the kicks is refused")
    *crossings, kicks = synthetic(np.zeros(5))
    with pytest.raises(ValueError):
        ring.kick_shifts(*crossings, kicks, settle=PERIOD, ahead=-1e-12)


def test_kicks_too_close_fail():
    print("kicks closer than the settling time cannot be separated")
    *crossings, kicks = synthetic(np.zeros(5), spacing=0.5)
    with pytest.raises(ValueError):
        ring.kick_shifts(*crossings, kicks, settle=PERIOD)


def test_missing_crossing_fails():
    print("a lost falling crossing is refused")
    rising, falling, mirror_rising, mirror_falling, kicks = synthetic(np.zeros(5))
    with pytest.raises(ValueError):
        ring.kick_shifts(rising, np.delete(falling, 10), mirror_rising, mirror_falling, kicks, settle=PERIOD)


def test_runs_a_cycle_apart_fail():
    print("a mirror run that starts a cycle later is refused")
    rising, falling, mirror_rising, mirror_falling, kicks = synthetic(np.zeros(5))
    with pytest.raises(ValueError):
        ring.kick_shifts(rising, falling, mirror_rising[1:], mirror_falling[1:], kicks, settle=PERIOD)


def test_node_delay_of_a_shifted_wave():
    print("a wave a quarter period late reads 0.25")
    time = np.linspace(0, 20 * PERIOD, 4001)
    reference = np.sin(2 * math.pi * time / PERIOD)
    late = np.sin(2 * math.pi * (time - PERIOD / 4) / PERIOD)
    assert ring.node_delay(time, late, reference) == pytest.approx(0.25, abs=1e-3)
    assert ring.node_delay(time, reference, late) == pytest.approx(0.75, abs=1e-3)
