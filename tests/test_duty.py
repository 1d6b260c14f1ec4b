"""Duty bench measures with known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
import plot_duty  # noqa: E402
import spicerun  # noqa: E402

from model import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def report(text):
    print(f"  {text}")


def edge_train():
    data = measure.read_wrdata(CASES / "edge_train.txt")
    return data["time"], data["v(clk)"]


# duty over whole cycles

def test_window_duty_of_the_edge_train():
    report("edge_train.txt has 45 % duty, and its complement 55 %")
    time, voltage = edge_train()
    assert duty.window_duty(time, voltage, 0.35, 200) == pytest.approx(45.0, abs=0.01)
    assert duty.window_duty(time, 0.7 - voltage, 0.35, 200) == pytest.approx(55.0, abs=0.01)


def test_window_duty_takes_the_last_cycles():
    report("a duty step is seen only by the cycles after it")
    period = 200 * PS
    rises = np.arange(30) * period
    time, voltage = [], []
    for index, rise in enumerate(rises):
        high = (0.4 if index < 20 else 0.5) * period
        time += [rise, rise + 5 * PS, rise + high, rise + high + 5 * PS]
        voltage += [0.0, 0.7, 0.7, 0.0]
    time, voltage = np.array(time), np.array(voltage)
    assert duty.window_duty(time, voltage, 0.35, 5) == pytest.approx(50.0, abs=0.01)
    # the last 25 of 29 whole cycles: 16 at 40 % and 9 at 50 %
    assert duty.window_duty(time, voltage, 0.35, 25) == pytest.approx(43.6, abs=0.01)


def test_window_duty_rejects_short_or_damaged_input():
    time, voltage = edge_train()
    report("too few cycles")
    with pytest.raises(ValueError):
        duty.window_duty(time[:20], voltage[:20], 0.35, 5)
    report("time that runs backwards")
    shuffled = time.copy()
    shuffled[100], shuffled[101] = shuffled[101], shuffled[100]
    with pytest.raises(ValueError):
        duty.window_duty(shuffled, voltage, 0.35, 10)
    report("a NaN sample")
    with pytest.raises(ValueError):
        duty.window_duty(time, np.where(np.arange(time.size) == 50, np.nan, voltage), 0.35, 10)


# worst over the seeds

def rows_of(duties):
    return [(seed, value, (14 + seed) * PS, (13 + seed % 3) * PS, 5e9 + seed * 1e6)
            for seed, value in duties]


def test_summary_picks_the_worst_in_either_order():
    duties = [(1, 48.0), (2, 52.5), (3, 50.0)]
    for order in (duties, duties[::-1]):
        report(f"seeds in order {[seed for seed, _ in order]}")
        found = duty.summary(rows_of(order))
        assert found["duty_min_pct"] == 48.0 and found["duty_min_seed"] == 1
        assert found["duty_max_pct"] == 52.5 and found["duty_max_seed"] == 2
        assert found["duty_mean_pct"] == pytest.approx(50.1667, abs=1e-4)
        assert found["duty_sigma_pct"] == pytest.approx(np.std([48.0, 52.5, 50.0], ddof=1))
        assert found["rise_ps"] == pytest.approx(17.0)
        assert found["fall_ps"] == pytest.approx(15.0)
        assert found["freq_min_ghz"] == pytest.approx(5.001)
        assert found["freq_max_ghz"] == pytest.approx(5.003)


def test_summary_rejects_bad_rows():
    report("no seed, a NaN, a short row, a seed twice")
    with pytest.raises(ValueError):
        duty.summary([])
    with pytest.raises(ValueError):
        duty.summary(rows_of([(1, math.nan)]))
    with pytest.raises(ValueError):
        duty.summary([(1, 50.0, 15 * PS, 14 * PS)])
    with pytest.raises(ValueError):
        duty.summary(rows_of([(1, 50.0), (1, 49.0)]))


# gate levels and retuning

def test_next_gates_secant_lands_on_a_linear_level():
    report("residual = -2.5 (level - 0.335): the secant lands on 0.335, the first step uses its guess")
    def residual(level):
        return -2.5 * (level - 0.335)
    history = [{"g": (0.30, residual(0.30))}]
    assert duty.next_gates(history, first_slope=-2.5)["g"] == pytest.approx(0.335)
    assert duty.next_gates(history, first_slope=-5.0)["g"] == pytest.approx(0.3175)
    history.append({"g": (0.32, residual(0.32))})
    assert duty.next_gates(history, first_slope=-10.0)["g"] == pytest.approx(0.335)
    report("a rising slope gives way to the guess")
    history = [{"g": (0.30, 0.01)}, {"g": (0.31, 0.02)}]
    assert duty.next_gates(history, first_slope=-2.0)["g"] == pytest.approx(0.32)


def test_corrected_moves_each_gate_by_its_error():
    state = {"g": 0.30, "h": 0.40, "other": 0.5}
    moved = duty.corrected(state, {"g": (0.3, 0.03), "h": (0.4, -0.06)}, {"g": -3.0, "h": -2.0})
    assert moved == pytest.approx({"g": 0.31, "h": 0.37, "other": 0.5})
    assert state["g"] == 0.30


def test_retune_keeps_vctrl_near_vmid():
    report("10 % slow needs one band more at power 1.1 from band 19 (4.0 % a band)")
    band, offset = duty.retune(19, 0.0, duty.TARGET_HZ / 1.10, 1.1)
    assert band in (21, 22)
    assert abs(offset) < 0.03
    report("on target the band stays")
    assert duty.retune(19, 0.01, duty.TARGET_HZ, 1.1) == (19, pytest.approx(0.01))
    report("out of reach above band 31, vctrl stops at the window edge")
    band, offset = duty.retune(31, 0.0, duty.TARGET_HZ / 1.5, 1.1)
    assert band == 31 and offset == pytest.approx(duty.WINDOW)
    with pytest.raises(ValueError):
        duty.retune(19, 0.0, 0.0, 1.1)


def test_choose_band_from_two_bands():
    report("f = 1 GHz (8 + band)/8 through bands 16 and 31 puts 5 GHz on band 32 - 8, clipped to 31")
    frequencies = {16: 1e9 * 24 / 8, 31: 1e9 * 39 / 8}
    band, estimate, power = duty.choose_band(frequencies)
    assert power == pytest.approx(1.0)
    assert band == 31 and estimate == pytest.approx(39 / 8 * 1e9)
    frequencies = {16: 4.4e9, 31: 7.5e9}
    band, estimate, _ = duty.choose_band(frequencies)
    assert 18 <= band <= 20 and estimate == pytest.approx(5e9, rel=0.03)
    with pytest.raises(spicerun.SimulationError):
        duty.choose_band({16: 5e9, 31: 4e9})


# a ring that gives no whole cycle

def ring_vectors(difference):
    time = np.arange(difference.size) * 4 * PS
    vectors = {"time": time, "v(outp)": 0.5 + difference / 2, "v(outn)": 0.5 - difference / 2}
    for gate, stage in duty.GATES:
        vectors[f"v({gate})"] = vectors[f"v({stage})"] = np.full(time.size, 0.35)
    vectors[f"v({duty.OUTPUT})"] = np.zeros(time.size)
    return vectors


class RingOnly:
    vdd = 0.7


def test_stopped_ring_tells_a_slow_ring_from_a_still_one():
    report("a ring at 1 GHz over 0.8 ns swings both ways: its swing is 0.3 V")
    time = np.arange(200) * 4 * PS
    with pytest.raises(duty.RingStopped) as slow:
        duty.Bench.figures(RingOnly(), ring_vectors(0.3 * np.sin(2 * math.pi * 1e9 * time + 0.3)), 2)
    assert slow.value.swing == pytest.approx(0.3, abs=0.01)
    report("a ring held 50 mV off balance with 40 mV of ripple never crosses: its swing is below zero")
    with pytest.raises(duty.RingStopped) as still:
        duty.Bench.figures(RingOnly(), ring_vectors(0.05 + 0.04 * np.sin(2 * math.pi * 14e9 * time)), 2)
    assert still.value.swing < duty.STOP_SWING


# files the bench reads

def test_read_nodes_and_garbled_files(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("outp = 6.258896e-01\nxob.gate_p = 3.324231e-01\nvdd#branch = -2.9e-02\n")
    assert duty.read_nodes(path) == {"outp": 0.6258896, "xob.gate_p": 0.3324231}
    report("missing, empty and garbled files fail")
    with pytest.raises(spicerun.SimulationError):
        duty.read_nodes(tmp_path / "none.txt")
    path.write_text("")
    with pytest.raises(spicerun.SimulationError):
        duty.read_nodes(path)
    path.write_text("outp = 0.6\nxob.gate_p = nonsense\n")
    with pytest.raises(spicerun.SimulationError):
        duty.read_nodes(path)


def test_divider_front_keeps_the_ring_load():
    text = (spicerun.ROOT / "spice/divider.spice").read_text()
    front = duty.divider_front(text, duty.RING_LOAD)
    assert "divbuf" in front and "div2" in front and "divcount" not in front
    assert front.lower().count(".subckt divider") == 1 and ".ends" in front
    with pytest.raises(spicerun.SimulationError):
        duty.divider_front(text.replace("divbuf", "other"), ("divbuf",))


def test_shifted_state_leaves_logic_nodes():
    state = duty.shifted_state({"a": 0.3, "b": 0.6}, {"a": 0.33, "b": 0.33}, {"a": 0.34, "b": 0.7})
    assert state == pytest.approx({"a": 0.31, "b": 0.6})


def test_moved_point_carries_a_seed_to_another_band():
    report("seed 4 at tt carried from band 18 to 13 by the matched ring's shift, against its own band-13 point")
    matched_from = duty.read_nodes(CASES / "duty_matched_band18.txt")
    matched_to = duty.read_nodes(CASES / "duty_matched_band13.txt")
    seed_from = duty.read_nodes(CASES / "duty_seed04_band18.txt")
    seed_to = duty.read_nodes(CASES / "duty_seed04_band13.txt")
    moved = duty.moved_point(seed_from, matched_from, matched_to)
    assert set(moved) == set(seed_from)
    for node in ("band0", "band4", "xvco.vbn"):
        assert moved[node] == pytest.approx(seed_to[node], abs=1e-3)
    assert abs(seed_from["xvco.vbn"] - seed_to["xvco.vbn"]) > 10e-3
    report("a node that the matched points lack keeps the seed's value")
    assert duty.moved_point({"a": 0.2, "b": 0.5}, {"a": 0.3}, {"a": 0.35}) == pytest.approx({"a": 0.25, "b": 0.5})


# the plot's log reader

LOG = """duty: corner tt, vdd 0.7 V, 25 C, seeds 1 to 20, sigma 20 mV
seed 1: duty 49.890 %, rise 15.44 ps, fall 14.30 ps, 4.9758 GHz (first run 3.5007 GHz), band 29, x
seed 2: duty 52.266 %, rise 15.67 ps, fall 14.28 ps, 4.9995 GHz (first run 6.8100 GHz), band 12, x
seed 3: no oscillation, the ring gave no whole cycle in the last 0.93 ns
cpu_s = 12.0
"""


def test_plot_reads_seed_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    assert plot_duty.read_seeds(path) == {1: (49.89, 4.9758), 2: (52.266, 4.9995), 3: None}
    report("a garbled seed line, a seed twice, no seed and an unfinished log fail")
    for text in (LOG.replace("duty 52.266 %", "duty ?? %"), LOG + LOG.splitlines()[1] + "\n",
                 "cpu_s = 1\n", LOG.replace("cpu_s = 12.0\n", "")):
        path.write_text(text)
        with pytest.raises(ValueError):
            plot_duty.read_seeds(path)
    with pytest.raises(ValueError):
        plot_duty.read_seeds(tmp_path / "missing.log")


def test_seed_power_from_two_bands():
    print("a seed whose band step is twice the matched one gets its own power")
    gain = duty.loop.FIRST_GUESS_GAIN
    tried = [(18, 0.0, 5.0e9), (13, -0.0063, 4.3935e9), (16, 0.005, 5.6902e9)]
    found = duty.seed_power(tried, 1.0, gain)
    expected = (math.log(5.6902 / 4.3935) - gain * 0.0113) / math.log(24 / 21)
    assert found == pytest.approx(expected)
    band, _ = duty.retune(16, 0.005, 5.6902e9, found)
    assert band in (14, 15)


def test_seed_power_falls_back_to_the_matched_one():
    print("one band tried, or a band that is not faster, keeps the matched power")
    assert duty.seed_power([(13, 0.0, 4.4e9)], 1.1) == 1.1
    assert duty.seed_power([(13, 0.0, 4.4e9), (13, 0.01, 4.5e9)], 1.1) == 1.1
    assert duty.seed_power([(13, 0.0, 4.4e9), (16, 0.0, 4.3e9)], 1.1) == 1.1


# the band a seed keeps and its gain across the window

def test_band_walk_steps_until_the_target_is_bracketed():
    report("band 18 slow at 4.77 GHz steps up to 19, which brackets 5 GHz")
    assert duty.band_walk({18: 4.77e9}, 18) == 19
    assert duty.band_walk({18: 4.77e9, 19: 5.03e9}, 18) is None
    report("a fast first band steps down, past a second fast one")
    assert duty.band_walk({5: 5.56e9}, 5) == 4
    assert duty.band_walk({5: 5.56e9, 4: 5.16e9}, 5) == 3
    assert duty.band_walk({5: 5.56e9, 4: 5.16e9, 3: 4.8e9}, 5) is None
    report("the walk stops at the last band")
    assert duty.band_walk({31: 4.5e9}, 31) is None
    assert duty.band_walk({0: 5.5e9}, 0) is None
    with pytest.raises(ValueError):
        duty.band_walk({17: 4.8e9}, 18)


def test_nearest_band_is_the_one_closest_to_the_target():
    report("seed 13 at tt: band 17 4.767 GHz, band 18 5.030 GHz, so band 18")
    assert duty.nearest_band({17: 4.767e9, 18: 5.030e9}) == 18
    assert duty.nearest_band({4: 5.102e9, 5: 5.276e9}) == 4
    with pytest.raises(ValueError):
        duty.nearest_band({})


def test_level_gains_of_a_falling_band():
    report("band 18 of seed 13 at tt falls from 6.263 to 5.030 to 4.540 GHz over vmid -+0.13 V")
    levels = [(-0.13, 6.263e9), (0.0, 5.030e9), (0.13, 4.540e9)]
    gains = duty.level_gains(levels)
    assert gains == pytest.approx([math.log(5.030 / 6.263) / 0.13, math.log(4.540 / 5.030) / 0.13])
    assert all(gain < 0 for gain in gains)
    report("an exponential band gives its own Kvco/f")
    assert duty.level_gains([(-0.13, 5e9 * math.exp(-0.13)), (0.13, 5e9 * math.exp(0.13))]) == pytest.approx([1.0])
    report("one level, a missing frequency or falling offsets fail")
    for bad in ([(0.0, 5e9)], [(-0.13, 0.0), (0.0, 5e9)], [(-0.13, math.nan), (0.0, 5e9)],
                [(0.0, 5e9), (-0.13, 4e9)]):
        with pytest.raises(ValueError):
            duty.level_gains(bad)


def test_least_gain_names_its_seed_and_band():
    rows = [(1, 20, [0.95, 0.81]), (13, 18, [-1.693, -0.788]), (20, 19, [0.12, 0.30])]
    assert duty.least_gain(rows) == (pytest.approx(-1.693), 13, 18)
    assert duty.least_gain(rows[::-1]) == (pytest.approx(-1.693), 13, 18)
    with pytest.raises(ValueError):
        duty.least_gain([])


def test_spans_agree_within_the_tolerance():
    report(f"spans agree within {duty.HOLD_TOLERANCE * 100:g} %")
    assert duty.spans_agree(5.0e9, 5.0e9 * (1 + duty.HOLD_TOLERANCE / 2))
    assert not duty.spans_agree(5.0e9, 5.0e9 * (1 - 2 * duty.HOLD_TOLERANCE))
    with pytest.raises(ValueError):
        duty.spans_agree(0.0, 5e9)
