"""Cold start against the controller's step table"""

import pytest

from model import lock
from model import loop as loop_model

LOOP = loop_model.Loop(icp=35e-6, kvco=3.5e9, n=16, r=3.45e3, c1=70e-12, c2=70e-12 / 30)


def test_calibration_count_by_hand():
    print("start-up 25, search 5 x (4 + 32 + 4) = 200, closest band 3 x (4 + 40 + 4) = 144, close 1: 370 cycles")
    assert lock.calibration_cycles() == 370


def test_cold_start_of_a_loop_already_in_lock():
    print("no residual: 370 calibration cycles and the 32-cycle lock count, 402 cycles or 1.608 us")
    seconds, acquisition = lock.cold_start(LOOP, 0.0, 56e-12)
    assert acquisition.lock_cycle == 32
    assert seconds == pytest.approx(402 / 250e6, rel=1e-12)


def test_lock_count_restarts_on_a_miss():
    print("a compare outside the window restarts the count of 32")
    sequence = [False, True, True, False] + [True] * 32 + [False]
    assert lock.lock_cycle(sequence) == 36
    assert lock.lock_cycle([True] * 31) is None
    assert lock.lock_cycle([True] * 31 + [False] + [True] * 32) == 64


def test_first_phase_error_follows_the_residual():
    print("before the pump acts, the first feedback edge is off by -residual T / (1 + residual)")
    for residual in (0.05, -0.03):
        acquisition = lock.acquire(LOOP, residual, 56e-12, cycles=3, stop_at_lock=False)
        expected = -residual * 4e-9 / (1 + residual)
        assert acquisition.phase_errors[0] == pytest.approx(expected, rel=1e-6)


def test_acquisition_pulls_in_from_both_sides():
    print("a 5 % residual either side locks within the timeout, and more slowly than 1 %")
    small = lock.acquire(LOOP, 0.01, 56e-12)
    for residual in (0.05, -0.05):
        large = lock.acquire(LOOP, residual, 56e-12)
        assert large.lock_cycle is not None
        assert large.lock_cycle > small.lock_cycle
        assert abs(large.phase_errors[large.lock_cycle - 1]) < lock.LOCK_WINDOW_S


def test_search_residual():
    print("a 10 % step leaves 5 % plus one count in 40")
    assert lock.search_residual(0.10) == pytest.approx(0.075)
    with pytest.raises(ValueError):
        lock.search_residual(-0.1)


@pytest.mark.parametrize("residual, delay", [(float("nan"), 56e-12), (0.6, 56e-12), (0.01, 2e-9), (0.01, -1e-12)])
def test_bad_acquisition_input_fails(residual, delay):
    print(f"residual {residual!r} with reset delay {delay!r} is refused")
    with pytest.raises(ValueError):
        lock.acquire(LOOP, residual, delay)
