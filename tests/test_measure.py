"""Tests of the waveform measurements"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def report(text):
    print(f"  {text}")


def trapezoid_wave(period, duty, edge, cycles, vdd=0.7, start=0.0, points=8):
    """Clock with linear edges centred on their mid-level crossings"""
    corners_t = []
    corners_v = []
    for index in range(cycles):
        rise = start + index * period
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    time = np.linspace(corners_t[0], corners_t[-1], points * cycles * 50)
    time = np.union1d(time, corners_t)
    return time, np.interp(time, corners_t, corners_v)


def ramp_wave(rise_full, fall_full, period, cycles, vdd=0.7):
    """Clock whose 0-100 % edges last rise_full and fall_full"""
    corners_t = [0.0]
    corners_v = [0.0]
    for index in range(cycles):
        begin = (index + 0.1) * period
        corners_t += [begin, begin + rise_full, begin + period / 2, begin + period / 2 + fall_full]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(cycles * period)
    corners_v.append(0.0)
    time = np.linspace(0.0, cycles * period, cycles * 400 + 1)
    return time, np.interp(time, corners_t, corners_v)


# wrdata reader

def test_read_hand_file():
    report("reading two_clocks.txt and its known edges")
    data = measure.read_wrdata(CASES / "two_clocks.txt")
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["time"].size == 19
    assert data["v(fb)"][4] == pytest.approx(0.7)

    reference = measure.edge_times(data["time"], data["v(ref)"], 0.35)
    feedback = measure.edge_times(data["time"], data["v(fb)"], 0.35)
    assert reference / PS == pytest.approx([110, 510, 910], abs=1e-6)
    assert feedback / PS == pytest.approx([140, 490, 950], abs=1e-6)
    falling = measure.edge_times(data["time"], data["v(fb)"], 0.35, "falling")
    assert falling / PS == pytest.approx([330, 730], abs=1e-6)

    report("phase, frequency and duty of the hand file")
    errors = measure.phase_errors(reference, feedback)
    assert errors / PS == pytest.approx([30, -20, 40], abs=1e-6)
    assert measure.frequency(reference) == pytest.approx(2.5e9, rel=1e-9)
    assert measure.duty_percent(data["time"], data["v(ref)"], 0.35) == pytest.approx(50.0, abs=1e-6)
    assert measure.duty_percent(data["time"], data["v(fb)"], 0.35) == pytest.approx(100 * 430 / 810, abs=1e-6)


def _truncate_mid_row(text):
    body = text.rstrip()
    return body[: body.rfind(" ")] + "\n"


def _truncate_mid_number(text):
    return text.rstrip("\n")[:-5]


def _extra_name(text):
    header, rest = text.split("\n", 1)
    return header + " v(extra)\n" + rest


def _non_numeric(text):
    return text.replace("7.00000000e-01", "7.0000O000e-01", 1)


def _nan(text):
    return text.replace("7.00000000e-01", "nan", 1)


def _time_backwards(text):
    return text.replace("1.30000000e-10", "1.10000000e-10", 1)


def _time_repeated(text):
    return text.replace("1.30000000e-10", "1.20000000e-10", 1)


def _no_header(text):
    return text.split("\n", 1)[1]


def _header_only(text):
    return text.split("\n", 1)[0] + "\n"


def _pairs(text):
    header, rest = text.split("\n", 1)
    return " time v(ref) time v(fb)\n" + rest


GARBLED = {
    "empty file": lambda text: "",
    "blank lines only": lambda text: "\n\n",
    "header only": _header_only,
    "row cut short": _truncate_mid_row,
    "number cut short": _truncate_mid_number,
    "extra header name": _extra_name,
    "non-numeric field": _non_numeric,
    "NaN field": _nan,
    "time going back": _time_backwards,
    "time repeated": _time_repeated,
    "no header": _no_header,
    "scale per vector": _pairs,
}


@pytest.mark.parametrize("case", GARBLED)
def test_reader_rejects(case, tmp_path):
    report(f"reader must reject: {case}")
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case]((CASES / "two_clocks.txt").read_text()))
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_reader_missing_file(tmp_path):
    report("reader must reject a missing file")
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


RAW = """Title: * noise test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_n.xa.n1	voltage-density
	2	onoise_n.xa.n1_id	voltage-density
	3	onoise_n.xa.n1_id	voltage-density
Values:
 0	1.0e+04
	3.0e-09
	0.0
	2.0e-09
 1	1.0e+05
	1.5e-09
	0.0
	2.0e-09
"""


def test_raw_file_read(tmp_path):
    report("ASCII raw file: two points of four vectors, a repeated name keeps its first vector")
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = measure.read_raw(path)
    assert list(vectors) == ["frequency", "onoise_n.xa.n1", "onoise_n.xa.n1_id"]
    assert vectors["frequency"] == pytest.approx([1e4, 1e5])
    assert vectors["onoise_n.xa.n1"] == pytest.approx([3e-9, 1.5e-9])
    assert vectors["onoise_n.xa.n1_id"] == pytest.approx([0.0, 0.0])


RAW_GARBLED = {
    "cut short": lambda text: text[:-12],
    "no newline at the end": lambda text: text.rstrip("\n"),
    "complex data": lambda text: text.replace("Flags: real", "Flags: complex"),
    "wrong point count": lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    "variable missing": lambda text: text.replace("\t3\tonoise_n.xa.n1_id\tvoltage-density\n", ""),
    "text for a number": lambda text: text.replace("1.5e-09", "1.5e-O9"),
    "points out of order": lambda text: text.replace(" 1\t1.0e+05", " 2\t1.0e+05"),
}


@pytest.mark.parametrize("case", RAW_GARBLED)
def test_raw_reader_rejects(case, tmp_path):
    report(f"raw reader must reject: {case}")
    path = tmp_path / "noise.raw"
    path.write_text(RAW_GARBLED[case](RAW))
    with pytest.raises(ValueError):
        measure.read_raw(path)


# edges and frequency

def test_sine_edges_and_frequency():
    report("4 GHz sine on an uneven time grid")
    frequency = 4e9
    period = 1 / frequency
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 20 * period, 20000))
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time)

    # cross at half the amplitude, so rising and falling differ
    rising = measure.edge_times(time, voltage, 0.525, "rising")
    falling = measure.edge_times(time, voltage, 0.525, "falling")
    assert rising[0] == pytest.approx(period / 12, abs=0.05 * PS)
    assert falling[0] == pytest.approx(5 * period / 12, abs=0.05 * PS)
    assert measure.frequency(rising) == pytest.approx(frequency, rel=1e-5)
    assert measure.frequency(falling) == pytest.approx(frequency, rel=1e-5)
    assert measure.periods(rising) == pytest.approx(np.full(rising.size - 1, period), rel=1e-3)


def test_square_frequency():
    report("250 MHz square wave with 20 ps edges")
    time, voltage = trapezoid_wave(4e-9, 0.5, 20 * PS, 12, start=1e-9)
    rising = measure.edge_times(time, voltage, 0.35)
    assert rising.size == 12
    assert rising[0] == pytest.approx(1e-9, abs=1e-6 * PS)
    assert measure.frequency(rising) == pytest.approx(250e6, rel=1e-9)


def test_edge_times_rejects():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.linspace(0, 0.7, 11)
    cases = {
        "mismatched arrays": (time, voltage[:-1], 0.35, "rising"),
        "one sample": (time[:1], voltage[:1], 0.35, "rising"),
        "empty arrays": (np.array([]), np.array([]), 0.35, "rising"),
        "NaN in voltage": (time, np.where(np.arange(11) == 5, np.nan, voltage), 0.35, "rising"),
        "NaN level": (time, voltage, math.nan, "rising"),
        "time going back": (time[::-1], voltage, 0.35, "rising"),
        "unknown edge": (time, voltage, 0.35, "both"),
    }
    for name, arguments in cases.items():
        report(f"edge_times must reject: {name}")
        with pytest.raises(ValueError):
            measure.edge_times(*arguments)


def test_frequency_rejects():
    for edges in ([], [1e-9], [1e-9, np.nan], [2e-9, 1e-9]):
        report(f"frequency and periods must reject edges {edges}")
        with pytest.raises(ValueError):
            measure.frequency(edges)
        with pytest.raises(ValueError):
            measure.periods(edges)


# phase error

def test_phase_errors_signs():
    reference = 4e-9 * np.arange(20) + 1e-9
    for offset in (35 * PS, -35 * PS, 1.9e-9, -1.9e-9):
        report(f"feedback offset by {offset / PS:+.0f} ps")
        errors = measure.phase_errors(reference, reference + offset)
        assert errors == pytest.approx(np.full(20, offset), abs=1e-6 * PS)

    report("offset changing sign from edge to edge")
    offsets = 40 * PS * np.cos(np.arange(20))
    errors = measure.phase_errors(reference, np.sort(reference + offsets))
    assert errors == pytest.approx(offsets, abs=1e-6 * PS)

    report("extra feedback edges outside the windows are ignored")
    feedback = np.concatenate(([reference[0] - 3e-9], reference + 10 * PS, [reference[-1] + 3e-9]))
    assert measure.phase_errors(reference, feedback) == pytest.approx(np.full(20, 10 * PS), abs=1e-6 * PS)


def test_phase_errors_rejects():
    reference = 4e-9 * np.arange(20) + 1e-9
    feedback = reference + 20 * PS

    report("phase_errors must reject a missing feedback edge")
    with pytest.raises(ValueError, match="reference edge 7"):
        measure.phase_errors(reference, np.delete(feedback, 7))

    report("phase_errors must reject a partner beyond half a period")
    with pytest.raises(ValueError):
        measure.phase_errors(reference, reference + 2.1e-9)

    report("phase_errors must not use one feedback edge twice")
    with pytest.raises(ValueError, match="reference edge 1"):
        measure.phase_errors([0.0, 100 * PS, 8e-9], [50 * PS, 8e-9])

    for name, ref_edges, fb_edges in (
        ("empty reference", [], feedback),
        ("empty feedback", reference, []),
        ("one reference edge", reference[:1], feedback),
        ("NaN edge", np.where(np.arange(20) == 3, np.nan, reference), feedback),
    ):
        report(f"phase_errors must reject: {name}")
        with pytest.raises(ValueError):
            measure.phase_errors(ref_edges, fb_edges)


# duty and edge rates

def test_duty_48_percent():
    report("48 % clock at 5 GHz, record starting inside a high phase")
    time, voltage = trapezoid_wave(200 * PS, 0.48, 15 * PS, 30)
    keep = time > 50 * PS
    duty = measure.duty_percent(time[keep], voltage[keep], 0.35)
    assert duty == pytest.approx(48.0, abs=0.01)


def test_duty_rejects():
    time = np.linspace(0, 1e-9, 101)
    report("duty must reject a flat signal")
    with pytest.raises(ValueError):
        measure.duty_percent(time, np.full(101, 0.7), 0.35)

    report("duty must reject a record with one rising edge")
    time, voltage = trapezoid_wave(200 * PS, 0.48, 15 * PS, 1)
    with pytest.raises(ValueError):
        measure.duty_percent(time, voltage, 0.35)

    report("duty must reject NaN")
    time, voltage = trapezoid_wave(200 * PS, 0.48, 15 * PS, 5)
    voltage[10] = np.nan
    with pytest.raises(ValueError):
        measure.duty_percent(time, voltage, 0.35)


def test_rise_fall_times():
    report("rise 30 ps and fall 50 ps, 20-80 %")
    time, voltage = ramp_wave(50 * PS, 250 * PS / 3, 400 * PS, 6)
    rise, fall = measure.rise_fall_times(time, voltage, 0.0, 0.7)
    assert rise / PS == pytest.approx(30.0, abs=0.01)
    assert fall / PS == pytest.approx(50.0, abs=0.01)

    report("same edges, 10-90 %")
    rise, fall = measure.rise_fall_times(time, voltage, 0.0, 0.7, lower=0.1, upper=0.9)
    assert rise / PS == pytest.approx(40.0, abs=0.01)
    assert fall / PS == pytest.approx(200 / 3, abs=0.01)

    report("record cut in the middle of an edge")
    keep = (time > 0.1 * 400 * PS + 20 * PS) & (time < 5.6 * 400 * PS)
    rise, fall = measure.rise_fall_times(time[keep], voltage[keep], 0.0, 0.7)
    assert rise / PS == pytest.approx(30.0, abs=0.01)
    assert fall / PS == pytest.approx(50.0, abs=0.01)


def test_rise_fall_rejects():
    time, voltage = ramp_wave(50 * PS, 80 * PS, 400 * PS, 3)
    cases = {
        "low above high": (time, voltage, 0.7, 0.0),
        "fractions swapped": (time, voltage, 0.0, 0.7, 0.8, 0.2),
        "flat signal": (time, np.zeros_like(time), 0.0, 0.7),
        "NaN": (time, np.where(np.arange(time.size) == 7, np.nan, voltage), 0.0, 0.7),
        "empty": (np.array([]), np.array([]), 0.0, 0.7),
    }
    for name, arguments in cases.items():
        report(f"rise_fall_times must reject: {name}")
        with pytest.raises(ValueError):
            measure.rise_fall_times(*arguments)


# reference spur

def test_reference_spur():
    reference = 250e6
    kvco = 2e9
    amplitude = 1e-3

    # 20 log10(kvco A / (2 fref)) for 2 GHz/V and 1 mV at 250 MHz
    expected = -47.9588

    rng = np.random.default_rng(2)
    time = np.sort(rng.uniform(0, 10.3 / reference, 40000))
    phase = 2 * np.pi * reference * time

    report("1 mV sine ripple, 2 GHz/V, 250 MHz")
    vctrl = 0.35 + amplitude * np.sin(phase + 0.4)
    assert measure.reference_spur_dbc(time, vctrl, reference, kvco) == pytest.approx(expected, abs=0.02)

    report("same ripple with a drift and harmonics")
    drift = 5e-3 * time / time[-1]
    harmonics = 3e-3 * np.cos(2 * phase) + 1e-3 * np.sin(3 * phase + 1)
    spur = measure.reference_spur_dbc(time, vctrl + drift + harmonics, reference, kvco)
    assert spur == pytest.approx(expected, abs=0.05)

    report("twice the ripple is 6 dB higher")
    spur = measure.reference_spur_dbc(time, 0.35 + 2 * amplitude * np.sin(phase), reference, kvco)
    assert spur == pytest.approx(expected + 20 * math.log10(2), abs=0.02)


def test_reference_spur_rejects():
    time = np.linspace(0, 40e-9, 2001)
    vctrl = 0.35 + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    cases = {
        "under two periods": (time[:376], vctrl[:376], 250e6, 2e9),
        "zero gain": (time, vctrl, 250e6, 0.0),
        "negative frequency": (time, vctrl, -250e6, 2e9),
        "NaN": (time, np.where(np.arange(2001) == 9, np.nan, vctrl), 250e6, 2e9),
        "mismatched arrays": (time, vctrl[:-1], 250e6, 2e9),
    }
    for name, arguments in cases.items():
        report(f"reference_spur_dbc must reject: {name}")
        with pytest.raises(ValueError):
            measure.reference_spur_dbc(*arguments)


# jitter

def test_edge_train_file():
    report("edge_train.txt: 4 GHz, 45 % duty, 1 ps rms TIE")
    data = measure.read_wrdata(CASES / "edge_train.txt")
    edges = measure.edge_times(data["time"], data["v(clk)"], 0.35)
    assert edges.size == 301
    assert measure.frequency(edges) == pytest.approx(4e9, rel=1e-4)
    assert measure.tie_rms(edges) / PS == pytest.approx(1.0, rel=0.005)

    # white TIE gives period jitter near sqrt(2) times the TIE
    assert 1.3 < measure.period_jitter_rms(edges) / PS < 1.55
    assert measure.duty_percent(data["time"], data["v(clk)"], 0.35) == pytest.approx(45.0, abs=0.01)


def test_edge_train_reproducible(tmp_path):
    report("make_edge_train.py rewrites edge_train.txt exactly")
    path = tmp_path / "edge_train.txt"
    subprocess.run([sys.executable, str(CASES / "make_edge_train.py"), str(path)], check=True)
    assert path.read_text() == (CASES / "edge_train.txt").read_text()


def test_jitter_known_patterns():
    period = 250 * PS
    count = np.arange(41)

    report("ideal train and a train off frequency have no jitter")
    assert measure.period_jitter_rms(count * period) == pytest.approx(0.0, abs=1e-6 * PS)
    assert measure.tie_rms(count * period * 1.001) == pytest.approx(0.0, abs=1e-6 * PS)

    report("edges alternating by 1 ps give 2 ps period jitter")
    edges = count * period + PS * (-1.0) ** count
    assert measure.period_jitter_rms(edges) / PS == pytest.approx(2.0, rel=1e-6)
    assert measure.tie_rms(edges) / PS == pytest.approx(1.0, rel=0.01)

    for edges in ([], [0.0, 1e-9], [0.0, np.nan, 2e-9]):
        report(f"jitter must reject edges {edges}")
        with pytest.raises(ValueError):
            measure.period_jitter_rms(edges)
        with pytest.raises(ValueError):
            measure.tie_rms(edges)


# worst of corners

def test_worst():
    report("worst picks in both orders")
    assert measure.worst([1.0, 5.0, 3.0], "max") == (5.0, 1)
    assert measure.worst([5.0, 1.0, 3.0], "max") == (5.0, 0)
    assert measure.worst([1.0, 5.0, 3.0], "min") == (1.0, 0)
    assert measure.worst([5.0, 3.0, 1.0], "min") == (1.0, 2)
    assert measure.worst([-40.0, -33.0]) == (-33.0, 1)

    report("worst of a dict returns its key")
    corners = {"tt": -41.0, "ss": -33.5, "ff": -38.0}
    assert measure.worst(corners, "max") == (-33.5, "ss")
    assert measure.worst(corners, "min") == (-41.0, "tt")
    assert measure.worst({"ff": 2.0, "tt": 1.0}, "min") == (1.0, "tt")

    for name, values, kind in (
        ("empty list", [], "max"),
        ("empty dict", {}, "min"),
        ("NaN", [1.0, math.nan], "max"),
        ("unknown kind", [1.0, 2.0], "mean"),
    ):
        report(f"worst must reject: {name}")
        with pytest.raises(ValueError):
            measure.worst(values, kind)


def test_cycle_duty_and_settling():
    print("cycle duty of a train that moves from 40 % to 48 %")
    period = 200e-12
    highs = [80e-12] * 5 + [96e-12] * 15
    time, voltage = [], []
    for index, high in enumerate(highs):
        start = index * period
        time += [start, start + 1e-12, start + high, start + high + 1e-12]
        voltage += [0.0, 1.0, 1.0, 0.0]
    time.append(len(highs) * period)
    voltage.append(0.0)
    time.append(len(highs) * period + 1e-12)
    voltage.append(1.0)
    starts, duties = measure.cycle_duty_percent(np.array(time), np.array(voltage), 0.5)
    assert duties[0] == pytest.approx(40.0, abs=0.01)
    assert duties[-1] == pytest.approx(48.0, abs=0.01)
    settled = measure.settle_time(starts, duties, 48.0, 0.5)
    assert settled == pytest.approx(5 * period, abs=2e-12)


def test_settle_time_rejects_unsettled():
    print("settle_time must reject a record that ends outside the band")
    with pytest.raises(ValueError):
        measure.settle_time([0, 1, 2], [1.0, 1.0, 3.0], 1.0, 0.5)
    with pytest.raises(ValueError):
        measure.settle_time([0, 1], [1.0], 1.0, 0.5)


def test_window_average():
    print("average of a ramp over its second half")
    time = np.linspace(0, 1e-9, 101)
    assert measure.window_average(time, time * 1e9, 0.5e-9) == pytest.approx(0.75, abs=1e-9)
    with pytest.raises(ValueError):
        measure.window_average(time, time, 2e-9)


def test_interval_average_of_a_ramp():
    print("mean of a ramp from 1 to 3 ns is its value at 2 ns")
    time = np.linspace(0, 4e-9, 41)
    ramp = 0.1 * time / 1e-9
    assert measure.interval_average(time, ramp, 1e-9, 3e-9) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measure.interval_average(time, ramp, 3e-9, 5e-9)


def test_crossing_slopes_of_a_sine():
    print("slope of 0.1 sin(2 pi 4 GHz t) at its rising and falling zeros")
    time = np.linspace(0, 2e-9, 20001)
    wave = 0.1 * np.sin(2 * np.pi * 4e9 * time)
    rising = measure.crossing_slopes(time, wave, 0.0, "rising")
    falling = measure.crossing_slopes(time, wave, 0.0, "falling")
    assert rising == pytest.approx(0.1 * 2 * np.pi * 4e9, rel=1e-3)
    assert falling == pytest.approx(-0.1 * 2 * np.pi * 4e9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.crossing_slopes(time, wave, 0.5, "rising")
