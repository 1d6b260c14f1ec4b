"""Measurements of the loop bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

RATIO = 16
FREF = 250e6
KVCO = 3.4e9
VPRESET = 0.357


def synthetic_lock(frequency_error, dt=0.5e-12, cycles=12):
    """vctrl with a decaying offset and pump kicks, and the fb edges it makes"""
    time = np.arange(0.0, cycles / FREF, dt)
    vctrl = VPRESET + 5e-3 * np.exp(-time / 20e-9)
    for cycle in range(cycles):
        kick = (time >= cycle / FREF) & (time < cycle / FREF + 60e-12)
        vctrl[kick] += 0.05
    frequency = RATIO * FREF * (1 + frequency_error) + KVCO * (vctrl - VPRESET)
    phase = np.concatenate(([0.0], np.cumsum(dt * (frequency[1:] + frequency[:-1]) / 2))) / RATIO
    crossings = np.arange(1, int(phase[-1]) + 1)
    edges = np.interp(crossings, phase, time)
    return time, vctrl, edges


@pytest.mark.parametrize("frequency_error", [2e-4, -3e-4])
def test_frequency_error_from_periods(frequency_error):
    print(f"frequency error {frequency_error * 100:+.3f} % read back from the fb periods")
    time, vctrl, edges = synthetic_lock(frequency_error)
    errors = loop.frequency_errors(time, vctrl, edges, VPRESET, KVCO, RATIO, FREF)
    assert len(errors) == len(edges) - 1
    assert np.max(np.abs(errors - frequency_error)) < 2e-6


def test_frequency_error_needs_the_right_gain():
    print("half the oscillator gain leaves the offset of vctrl in the error")
    time, vctrl, edges = synthetic_lock(0.0)
    errors = loop.frequency_errors(time, vctrl, edges, VPRESET, KVCO / 2, RATIO, FREF)
    assert np.max(np.abs(errors)) > 1e-3


def test_frequency_error_refuses_bad_records():
    print("edges outside the record, out of order, or a bad gain are refused")
    time, vctrl, edges = synthetic_lock(0.0)
    with pytest.raises(ValueError):
        loop.frequency_errors(time, vctrl, np.append(edges, time[-1] + 1e-9), VPRESET, KVCO, RATIO, FREF)
    with pytest.raises(ValueError):
        loop.frequency_errors(time, vctrl, edges[::-1], VPRESET, KVCO, RATIO, FREF)
    with pytest.raises(ValueError):
        loop.frequency_errors(time, vctrl[:-1], edges, VPRESET, KVCO, RATIO, FREF)
    with pytest.raises(ValueError):
        loop.frequency_errors(time, vctrl, edges, VPRESET, 0.0, RATIO, FREF)


def test_pulse_overlap():
    print("up and dn both high for 50 ps of every cycle, 80 ps once")
    time = np.arange(0.0, 40e-9, 1e-12)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for cycle in range(10):
        start = cycle * 4e-9 + 1e-9
        width = 80e-12 if cycle == 3 else 50e-12
        up[(time >= start - 30e-12) & (time < start + width)] = 0.7
        dn[(time >= start) & (time < start + width)] = 0.7
    assert loop.pulse_overlap(time, up, dn, 0.35, 0.0) == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(ValueError):
        loop.pulse_overlap(time, up, np.zeros_like(time), 0.35, 0.0)


def test_loop_filter_values(tmp_path):
    print("R, C1 and C2 read from the netlist and scaled for the corner")
    cell = tmp_path / "loopfilt.spice"
    cell.write_text(
        ".subckt loopfilt vctrl vc1 vdd vss\n"
        "R1 vctrl vc1 '3.45k*res_scale' m=1\n"
        "C1 vc1 vss '70p*cap_scale' m=1\n"
        "C2 vctrl vss '2.33p*cap_scale' m=1\n"
        "Cwire0 vctrl vss '0.15f*cap_scale'\n"
        ".ends\n"
    )
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{cell}"\n')
    resistor, c1, c2 = loop.loop_filter(netlist, 1.2, 0.8)
    assert resistor == pytest.approx(4.14e3)
    assert c1 == pytest.approx(56e-12)
    assert c2 == pytest.approx(1.864e-12)


def test_loop_filter_refuses_a_garbled_cell(tmp_path):
    print("a loop filter with a value it cannot read, or without C2, is refused")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loopfilt vctrl vc1 vdd vss\nR1 vctrl vc1 3.45k\nC1 vc1 vss '70p*cap_scale'\n.ends\n")
    with pytest.raises(loop.spicerun.SimulationError):
        loop.loop_filter(netlist, 1.0, 1.0)
    netlist.write_text(".subckt loopfilt vctrl vc1 vdd vss\nR1 vctrl vc1 '3.45k*res_scale'\n"
                       "C1 vc1 vss '70p*cap_scale'\n.ends\n")
    with pytest.raises(loop.spicerun.SimulationError):
        loop.loop_filter(netlist, 1.0, 1.0)


def band_table(lowest, step):
    return [lowest * (1 + step) ** band for band in range(32)]


@pytest.mark.parametrize("target, expected", [(4.0, 10), (4.1, 11), (2.0, 0), (20.0, 31)])
def test_closest_band(target, expected):
    print(f"closest band to {target} GHz on a table rising 4 % a band")
    table = band_table(2.5, 0.048)
    asked = []

    def frequency(band):
        asked.append(band)
        return table[band]

    chosen, errors = loop.closest_band(frequency, target)
    best = min(range(32), key=lambda band: abs(table[band] - target))
    assert chosen == best == expected
    assert chosen in errors
    assert len(set(asked)) <= 6


@pytest.mark.parametrize("power, target", [(1.2, 4.0), (0.5, 4.0), (1.2, 4.3)])
def test_closest_band_learns_the_power(power, target):
    print(f"a ring rising as the {power} power of its current needs at most four band runs")
    table = [6.15 * ((8 + band) / 24) ** power for band in range(32)]
    asked = []

    def frequency(band):
        asked.append(band)
        return table[band]

    chosen, _ = loop.closest_band(frequency, target)
    best = min(range(32), key=lambda band: abs(table[band] - target))
    print(f"  bands run: {sorted(set(asked))}, chosen {chosen}")
    assert chosen == best
    assert len(set(asked)) <= 4


def test_closest_band_from_a_far_guess():
    print("a guess eight bands off still walks to the closest band")
    table = band_table(1.5, 0.03)
    chosen, _ = loop.closest_band(lambda band: table[band], table[5] * 1.005)
    assert chosen == 5


def test_nodeset_from_a_log():
    print("nodeset keeps plain nodes and leaves out forced and device-internal ones")
    log = ("Initial Transient Solution\n--------------------------\n\nNode Voltage\n---- -------\n"
           "vdda 0.7\nxpll.xpfd.qu 0.0001\nn.xpll.xpfd.nuo2n#t 0.1\nvctrl 0.35\nvsupply#branch -0.007\n"
           "\n Reference value : 0.0\n")
    text = loop.nodeset_lines(log, forced=("vctrl",))
    assert "v(vdda)=0.7" in text and "v(xpll.xpfd.qu)=0.0001" in text
    assert "#" not in text and "vctrl" not in text
    assert loop.nodeset_lines("no solution here") == ""


def ring_law(vctrl, f0, kappa, alpha=0.8, vmid=0.35):
    return f0 * (1 + kappa * (vctrl - vmid)) ** alpha


@pytest.mark.parametrize("f0, kappa", [(3.98e9, 1.1), (3.95e9, 0.6), (4.03e9, 1.3)])
def test_preset_reaches_the_tolerance_in_three_runs(f0, kappa):
    print(f"secant preset on f0 {f0 / 1e9} GHz, kappa {kappa} /V reaches 0.01 % in three runs")
    target = 4e9
    guess = 0.35 + (target - f0) / f0
    points = []
    for _ in range(3):
        vctrl = loop.next_vctrl(points, target, guess)
        points.append((vctrl, ring_law(vctrl, f0, kappa)))
    assert abs(points[-1][1] / target - 1) < 1e-4
    assert abs(points[1][0] - points[0][0]) >= loop.PRESET_SPAN


def test_preset_steps_towards_the_target():
    print("the second run steps up from a slow ring and down from a fast one")
    assert loop.next_vctrl([(0.35, 3.9e9)], 4e9, 0.0) > 0.35
    assert loop.next_vctrl([(0.35, 4.1e9)], 4e9, 0.0) < 0.35
    with pytest.raises(ValueError):
        loop.next_vctrl([(0.35, 4.1e9), (0.36, 4.1e9)], 4e9, 0.0)
