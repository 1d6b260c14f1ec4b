"""Measurements of the pump bench with known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402

PS = 1e-12


def report(text):
    print(f"  {text}")


def lock_record(amplitude, drift_per_cycle=0.0, step=1 * PS):
    """vctrl over the lock cycles: a sine at fref, a ramp and a second harmonic"""
    stop = pump.FIRST + pump.SETTLE_PERIOD + pump.MEASURE_CYCLES * pump.TREF
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * pump.FREF * time
    vctrl = (0.35 + amplitude * np.sin(phase + 0.4) + 0.3 * amplitude * np.cos(2 * phase)
             + drift_per_cycle * time / pump.TREF)
    return time, vctrl


# ripple and spur

def test_spur_from_a_known_ripple():
    kvco = 4e9
    amplitude = 20e-6
    expected = 20 * math.log10(kvco * amplitude / (2 * pump.FREF))
    report(f"20 uV at fref, 4 GHz/V: {expected:.2f} dBc")
    ripple, _, spur = pump.control_ripple(*lock_record(amplitude), kvco)
    assert ripple == pytest.approx(amplitude, rel=0.01)
    assert spur == pytest.approx(expected, abs=0.1)

    report("a drift of 5 uV a cycle does not read as ripple")
    ripple, _, spur = pump.control_ripple(*lock_record(amplitude, 5e-6), kvco)
    assert spur == pytest.approx(expected, abs=0.1)

    report("half the ripple is 6 dB lower, twice the gain 6 dB higher")
    assert pump.control_ripple(*lock_record(amplitude / 2), kvco)[2] == pytest.approx(expected - 6.02, abs=0.1)
    assert pump.control_ripple(*lock_record(amplitude), 2 * kvco)[2] == pytest.approx(expected + 6.02, abs=0.1)


def test_spur_refuses_a_short_record_or_no_gain():
    time, vctrl = lock_record(20e-6)
    report("a record that stops inside the measured cycles")
    with pytest.raises(ValueError, match="does not cover"):
        pump.control_ripple(time[: len(time) // 2], vctrl[: len(time) // 2], 4e9)
    report("a gain of zero")
    with pytest.raises(ValueError):
        pump.control_ripple(time, vctrl, 0.0)


# charge per cycle and the delay search

def pulse_current(cycles, charges, width=50 * PS, step=1 * PS):
    """A rectangular current pulse of each charge just after each ref edge"""
    start, period = cycles[-1]
    time = np.arange(0.0, start + period, step)
    current = np.zeros_like(time)
    for (edge, _), charge in zip(cycles, charges):
        current[(time >= edge) & (time < edge + width)] += charge / width
    return time, current


def test_filter_charges_per_cycle_with_both_periods():
    cycles = pump.cycle_starts(3, 2)
    report("a 2 ns settling cycle, three 4 ns cycles, then two of 2 ns")
    assert [period for _, period in cycles] == [pump.SETTLE_PERIOD] + [pump.TREF] * 3 + [pump.STEP_PERIOD] * 2
    assert cycles[4][0] == pytest.approx(pump.FIRST + pump.SETTLE_PERIOD + 3 * pump.TREF)
    charges = [0.2e-15, 1e-15, -2e-15, 0.5e-15, 3e-15, -3e-15]
    time, current = pulse_current(cycles, charges)
    data = {"time": time, "i(vmv)": 0.75 * current, "i(vmc)": 0.25 * current}
    assert pump.filter_charges(data, cycles) == pytest.approx(charges, rel=0.02)

    report("a record that ends before the last cycle")
    short = {name: values[: len(time) - 1000] for name, values in data.items()}
    with pytest.raises(ValueError, match="outside the record"):
        pump.filter_charges(short, cycles)


def test_delay_search_finds_zero_charge():
    icp = 35e-6
    offset = -3.3 * PS

    def charge(skew):
        return 1.02 * icp * (skew - offset)

    report("a pump charging +0.12 fC a cycle at no delay is met 3.3 ps early")
    points = []
    for _ in range(pump.SKEW_RUNS):
        skew = pump.next_skew(points, icp)
        points.append((skew, charge(skew)))
    assert points[0] == (0.0, pytest.approx(charge(0.0)))
    assert points[1][0] == pytest.approx(1.02 * offset)
    assert points[-1][0] == pytest.approx(offset, abs=0.001 * PS)

    report("a positive drift moves fb earlier, a negative one later")
    assert pump.next_skew([(0.0, 1e-16)], icp) < 0
    assert pump.next_skew([(0.0, -1e-16)], icp) > 0
    assert pump.next_skew([(0.0, 1e-16), (-10 * PS, -1e-16)], icp) == pytest.approx(-5 * PS)

    report("with no DC pump current the second run probes 10 ps against the drift")
    assert pump.next_skew([(0.0, 1e-16)], 0.0) == pytest.approx(-pump.PROBE)
    assert pump.next_skew([(0.0, -1e-16)], -1e-9) == pytest.approx(pump.PROBE)


def test_delay_search_refuses_a_flat_slope():
    with pytest.raises(ValueError, match="same charge"):
        pump.next_skew([(0.0, 1e-16), (-2 * PS, 1e-16)], 35e-6)


def test_delay_search_stays_within_its_limit():
    report("a pump that sources all cycle long is held at -1 ns, not run off a cycle")
    assert pump.next_skew([(0.0, 136e-15)], 35e-6) == pytest.approx(-pump.SKEW_LIMIT)
    points = [(0.0, 136e-15), (-pump.PROBE, 135.6e-15)]
    skew = pump.next_skew(points, 0.0)
    assert skew == pytest.approx(-pump.SKEW_LIMIT)
    points.append((skew, 100e-15))
    assert pump.next_skew(points, 0.0) == pytest.approx(-pump.SKEW_LIMIT)


# pulses

def pulse_record(rise, fall, level=0.7, step=1 * PS):
    time = np.arange(0.0, 2e-9, step)
    voltage = np.where((time >= rise) & (time < fall), level, 0.0)
    return time, voltage


def test_pulse_width_of_one_pulse():
    time, voltage = pulse_record(1.0e-9, 1.085e-9)
    report("an 85 ps pulse")
    assert pump.pulse_width(time, voltage, 0.35, 0.5e-9, 1.5e-9) == pytest.approx(85 * PS, abs=1 * PS)

    report("a window with no pulse, one cut by its end, or two pulses")
    with pytest.raises(ValueError, match="0 rises"):
        pump.pulse_width(time, voltage, 0.35, 0.1e-9, 0.9e-9)
    with pytest.raises(ValueError, match="high at an end"):
        pump.pulse_width(time, voltage, 0.35, 0.5e-9, 1.05e-9)
    twice = voltage + pulse_record(1.3e-9, 1.35e-9)[1]
    with pytest.raises(ValueError, match="2 rises"):
        pump.pulse_width(time, twice, 0.35, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="no samples"):
        pump.pulse_width(time, voltage, 0.35, 3e-9, 4e-9)


def test_pulse_errors_catch_sign_and_width():
    good = [(-3.0, 57.0, 60.0), (27.0, 85.0, 58.0), (-33.0, 56.0, 89.0), (87.0, 145.0, 58.0),
            (-93.0, 56.0, 149.0)]
    report("pulses that follow the fb delay")
    assert pump.pulse_errors(good) == []

    report("up and dn swapped at +-30 and +-90 ps")
    swapped = [(skew, down, up) for skew, up, down in good]
    assert pump.pulse_errors(swapped) == [1, 2, 3, 4]

    report("up twice as wide at +90 ps, and a missing dn pulse")
    assert pump.pulse_errors([(87.0, 290.0, 58.0), (27.0, 85.0, 0.0)]) == [0, 1]


def test_pulse_errors_count_a_missing_pulse():
    report("a cycle whose dn pulse could not be found")
    assert pump.pulse_errors([(27.0, 85.0, None), (27.0, 85.0, 58.0)]) == [0]


# settings after a stall

CASES = Path(__file__).resolve().parent / "cases"


def test_stall_place_from_the_log():
    report("a run without an operating point stops at its initial timepoint")
    assert pump.stall_place((CASES / "pump_stall_operating_point.log").read_text()) == "operating point"
    report("a run that stalls on an edge stops at a time")
    assert pump.stall_place((CASES / "pump_stall_transient.log").read_text()) == "transient"
    report("any other failure is no stall")
    assert pump.stall_place("Error: no such vector v(vctrl)\n") is None


def test_settings_after_stalls_run_out_by_count():
    report("a stall at the operating point keeps the step and takes the largest shunt")
    assert pump.next_setting(2 * PS, None, "operating point") == (2 * PS, pump.SHUNTS[0])
    report("a stall in the transient keeps the shunt and takes the next step")
    assert pump.next_setting(2 * PS, pump.SHUNTS[0], "transient") == (1 * PS, pump.SHUNTS[0])

    report("every setting is tried once, then none is left")
    setting = (pump.MAX_STEPS[0], None)
    tried = [setting]
    for place in ["operating point"] * len(pump.SHUNTS) + ["transient"] * len(pump.MAX_STEPS):
        setting = pump.next_setting(*setting, place)
        if setting is None:
            break
        tried.append(setting)
    assert setting is None
    assert len(tried) == len(set(tried)) == len(pump.SHUNTS) + len(pump.MAX_STEPS)
    assert tried[-1] == (pump.MAX_STEPS[-1], pump.SHUNTS[-1])
    with pytest.raises(ValueError):
        pump.next_setting(2 * PS, None, "elsewhere")
