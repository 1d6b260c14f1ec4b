"""Phase-step model of the loop"""

import math

import numpy as np
import pytest

from model import step

ICP = 35e-6
RESISTOR = 3.45e3
C1 = 70e-12
C2 = 2.33e-12
KVCO = 3.36e9
RATIO = 16
FREF = 250e6
TREF = 1 / FREF


def nominal(**changes):
    values = dict(icp_up=ICP, icp_down=ICP, resistor=RESISTOR, c1=C1, c2=C2, kvco=KVCO,
                  ratio=RATIO, fref=FREF)
    values.update(changes)
    return step.Loop(**values)


def continuous_response(loop, initial_error, cycles, dt=1e-12):
    """Averaged loop, the pump current Icp e / Tref, by fourth-order Runge-Kutta"""
    total = loop.c1 + loop.c2
    tau = loop.resistor * loop.c1 * loop.c2 / total

    def slope(state):
        error, charge, difference = state
        current = loop.icp_up * error * loop.fref
        vctrl = (charge + loop.c1 * difference) / total
        return np.array([-loop.kvco / (loop.ratio * loop.fref) * vctrl, current, current / loop.c2 - difference / tau])

    state = np.array([initial_error, 0.0, 0.0])
    samples = {}
    wanted = {int(round((cycle + 0.5) * TREF / dt)): cycle for cycle in range(cycles)}
    for index in range(max(wanted) + 1):
        if index in wanted:
            samples[wanted[index]] = state[0]
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array([samples[cycle] for cycle in range(cycles)])


def test_first_cycle_by_hand():
    print("first cycle after a 100 ps step against the charge worked out by hand")
    errors = step.step_response(nominal(), 100e-12, 2)

    # 3.5 fC lands on C2, then shares with C1 through R over the next period
    charge = ICP * 100e-12
    difference = charge / C2
    tau = RESISTOR * C1 * C2 / (C1 + C2)
    area = (charge * TREF + C1 * difference * tau * (1 - math.exp(-TREF / tau))) / (C1 + C2)
    advance = KVCO / RATIO * area / FREF
    print(f"  by hand {100 - advance * 1e12:.3f} ps, model {errors[1] * 1e12:.3f} ps")
    assert errors[0] == pytest.approx(100e-12, abs=1e-18)
    assert errors[1] == pytest.approx(100e-12 - advance, abs=0.05e-12)
    assert advance == pytest.approx(3.98e-12, abs=0.02e-12)


def test_small_step_follows_continuous_time():
    print("small step against the averaged continuous-time loop, half a period later")
    loop = nominal()
    model = step.step_response(loop, 1e-12, 40)
    reference = continuous_response(loop, 1e-12, 40)
    difference = np.max(np.abs(model[1:] - reference[1:])) / 1e-12
    print(f"  largest difference {difference * 100:.2f} % of the step")
    assert difference < 0.01


def test_tolerance_catches_a_factor_of_two():
    print("a doubled pump current or gain moves the response well past the test tolerance")
    reference = continuous_response(nominal(), 1e-12, 40)
    for changed in (nominal(icp_up=2 * ICP, icp_down=2 * ICP), nominal(kvco=KVCO / 2), nominal(c1=2 * C1)):
        model = step.step_response(changed, 1e-12, 40)
        assert np.max(np.abs(model - reference)) / 1e-12 > 0.05


def test_frequency_error_sign():
    print("a ring 0.01 % fast pulls fb 0.4 ps earlier in the first cycle")
    errors = step.step_response(nominal(frequency_error=1e-4), 0.0, 2)
    assert errors[1] == pytest.approx(-TREF * 1e-4 / (1 + 1e-4), rel=1e-3)


def test_mismatch_and_reset_delay():
    print("10 uA more up than down for a 50 ps reset gives 0.5 fC a cycle, so fb runs early")
    errors = step.step_response(nominal(icp_up=40e-6, icp_down=30e-6, reset_delay=50e-12), 0.0, 3)
    charge = 10e-6 * 50e-12
    tau = RESISTOR * C1 * C2 / (C1 + C2)
    area = (charge * TREF + C1 * charge / C2 * tau * (1 - math.exp(-TREF / tau))) / (C1 + C2)
    assert errors[1] == pytest.approx(-KVCO / RATIO * area / FREF, rel=0.02)
    assert errors[2] < errors[1] < 0


def test_negative_step_mirrors_positive():
    print("fb early by 100 ps mirrors fb late by 100 ps")
    late = step.step_response(nominal(), 100e-12, 40)
    early = step.step_response(nominal(), -100e-12, 40)
    # An early fb puts its dn pulse inside the first counted period, so the
    # two differ by the ring's phase gained during one pulse.
    assert np.max(np.abs(late + early)) < 0.1e-12


def test_step_settles_toward_zero():
    print("the error of a 100 ps step undershoots and returns toward zero")
    errors = step.step_response(nominal(), 100e-12, 400)
    assert errors[1] < errors[0]
    assert errors.min() < 0
    assert abs(errors[-1]) < 1e-12


def test_agreement_takes_the_largest_difference_either_way():
    print("agreement picks the largest difference in either order and either sign")
    first = [0.0, 3e-12, -5e-12]
    second = [0.0, -5e-12, 3e-12]
    zero = [0.0, 0.0, 0.0]
    assert step.agreement_pct(first, zero, 100e-12) == pytest.approx(5.0)
    assert step.agreement_pct(second, zero, 100e-12) == pytest.approx(5.0)
    assert step.agreement_pct(zero, first, 100e-12) == pytest.approx(5.0)


@pytest.mark.parametrize("changes", [
    {"c1": float("nan")},
    {"kvco": -3.36e9},
    {"icp_up": 0.0},
    {"resistor": "3.45k"},
    {"frequency_error": 1.2},
    {"reset_delay": -1e-12},
])
def test_garbled_parameters_fail(changes):
    print(f"garbled parameter {changes} is refused")
    with pytest.raises(ValueError):
        nominal(**changes)


def test_missing_parameter_fails():
    print("a loop without its C2 is refused")
    with pytest.raises(TypeError):
        step.Loop(icp_up=ICP, icp_down=ICP, resistor=RESISTOR, c1=C1, kvco=KVCO, ratio=RATIO, fref=FREF)


@pytest.mark.parametrize("initial, cycles", [(float("nan"), 40), (2.1e-9, 40), (100e-12, 0), (100e-12, 2.5)])
def test_bad_start_fails(initial, cycles):
    print(f"start {initial} over {cycles} cycles is refused")
    with pytest.raises(ValueError):
        step.step_response(nominal(), initial, cycles)


def test_agreement_refuses_bad_records():
    print("records of different length or with NaN are refused")
    with pytest.raises(ValueError):
        step.agreement_pct([0.0, 1e-12], [0.0], 100e-12)
    with pytest.raises(ValueError):
        step.agreement_pct([0.0, float("nan")], [0.0, 0.0], 100e-12)
    with pytest.raises(ValueError):
        step.agreement_pct([0.0], [0.0], 0.0)
