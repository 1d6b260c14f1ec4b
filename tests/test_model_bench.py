"""Figures computed inside the model bench"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def pulses(starts, width, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = 0.7
    return time, level


def test_both_on_time_of_overlapping_pulses():
    print("up 100 ps wide, down 57 ps wide starting 43 ps later: both on for 57 ps")
    time, up = pulses([1e-9, 5e-9], 100e-12)
    _, down = pulses([1.043e-9, 5.043e-9], 57e-12)
    overlap = bench.both_on_times(time, up, down, 0.35)
    assert overlap == pytest.approx([57e-12, 57e-12], abs=2e-12)


def test_both_on_time_with_down_first():
    print("down first and up last gives the same overlap")
    time, down = pulses([1e-9], 100e-12)
    _, up = pulses([1.043e-9], 57e-12)
    assert bench.both_on_times(time, up, down, 0.35) == pytest.approx([57e-12], abs=2e-12)


def test_no_overlap_fails():
    print("pulses that never overlap mean the reset was not seen")
    time, up = pulses([1e-9], 50e-12)
    _, down = pulses([3e-9], 50e-12)
    with pytest.raises(ValueError):
        bench.both_on_times(time, up, down, 0.35)


def test_curve_through_a_power_law():
    print("frequency against current as I^0.8 reads back between the measured points")
    currents = np.array([0.6e-3, 1.2e-3, 1.8e-3, 2.4e-3])
    curve = bench.monotone_log_curve(currents, 4e9 * (currents / 1.2e-3) ** 0.8)
    assert curve(1.5e-3) == pytest.approx(4e9 * 1.25 ** 0.8, rel=1e-9)
    assert curve([0.6e-3, 2.4e-3]) == pytest.approx([4e9 * 0.5 ** 0.8, 4e9 * 2 ** 0.8], rel=1e-9)
    with pytest.raises(ValueError):
        curve(5e-3)


def test_curve_that_falls_fails():
    print("a frequency that falls as the current rises is refused")
    with pytest.raises(ValueError):
        bench.monotone_log_curve([1e-3, 2e-3, 3e-3], [3e9, 2e9, 4e9])


def test_nearest_band_both_sides():
    print("the nearest band at vmid wins whether it lies above or below the target")
    assert bench.nearest_band([3.8e9, 3.95e9, 4.2e9], 4e9) == (1, pytest.approx(0.15e9))
    assert bench.nearest_band([3.8e9, 4.05e9, 4.2e9], 4e9) == (1, pytest.approx(0.15e9))
    assert bench.nearest_band([3.9e9, 4.3e9], 4e9)[0] == 0
    assert bench.nearest_band([3.7e9, 4.05e9], 4e9)[0] == 1


def test_lock_offset_by_log_interpolation():
    print("lock point between two control voltages, on log frequency")
    offsets = [-0.02, 0.0, 0.02]
    frequencies = [3.8e9, 4.0e9, 4.2e9]
    assert bench.lock_offset(offsets, frequencies, 4.0e9) == pytest.approx(0.0, abs=1e-12)
    expected = 0.02 * np.log(4.1e9 / 4.0e9) / np.log(4.2e9 / 4.0e9)
    assert bench.lock_offset(offsets, frequencies, 4.1e9) == pytest.approx(expected, rel=1e-9)
    assert bench.lock_offset(offsets, frequencies, 4.5e9) is None
    with pytest.raises(ValueError):
        bench.lock_offset(offsets, [4.2e9, 4.0e9, 3.8e9], 4.0e9)


def test_spectra_file_is_read_and_checked(tmp_path):
    print("the plot reads the bench's spectra and refuses a garbled one")
    spec_plot = importlib.util.spec_from_file_location("plot_noise", BENCH.parent / "plot_noise.py")
    plot = importlib.util.module_from_spec(spec_plot)
    spec_plot.loader.exec_module(plot)
    good = tmp_path / "good.txt"
    good.write_text("# frequency ring total\n1e4 1e-30 2e-30\n1e5 1e-31 2e-31\n")
    assert plot.read_spectra(good)["total"] == pytest.approx([2e-30, 2e-31])
    bad = tmp_path / "bad.txt"
    bad.write_text("# frequency ring total\n1e4 1e-30\n1e5 1e-31 2e-31\n")
    with pytest.raises(ValueError):
        plot.read_spectra(bad)


SHOWMOD = """
 bsimcmg_va models (A simulator independent device loaded with OSDI)
      model             nmos_slvt

       noia              6.25e+39
         ef                     1
 bsimcmg_va models (A simulator independent device loaded with OSDI)
      model             pmos_rvt

       noia              1.25e+39
         ef                   1.1
"""


def test_showmod_tables_read():
    print("two models, each with its own NOIA and EF")
    table = bench.showmod_table(SHOWMOD, ("noia", "ef"))
    assert table == {"nmos_slvt": {"noia": "6.25e+39", "ef": "1"}, "pmos_rvt": {"noia": "1.25e+39", "ef": "1.1"}}


@pytest.mark.parametrize("text", [SHOWMOD.replace("1.25e+39", "?????????"), SHOWMOD.replace("  ef                   1.1", "")])
def test_showmod_table_with_a_gap_fails(text):
    print("a parameter shown as unknown, or not shown, is refused")
    with pytest.raises(ValueError):
        bench.showmod_table(text, ("noia", "ef"))


def test_log_slope_and_density():
    print("a white floor reads slope 0, 1/f reads -1 and 1/f^2 reads -2; 4e-18 V^2/Hz reads 2n")
    frequency = np.logspace(4, 9, 21)
    assert bench.log_slope(frequency, np.full(21, 4e-18), 1e5, 1e6) == pytest.approx(0.0, abs=1e-9)
    assert bench.log_slope(frequency, 1e-12 / frequency, 1e5, 1e6) == pytest.approx(-1.0, abs=1e-9)
    assert bench.log_slope(frequency, 1e-6 / frequency ** 2, 1e7, 1e8) == pytest.approx(-2.0, abs=1e-9)
    assert bench.density_at(frequency, np.full(21, 4e-18), 3e5) == "2n"
    assert bench.density_at(frequency, 1e-12 / frequency, 1.5e5) == "2.58n"
    assert bench.density_at(frequency, None, 1e5) == "-"


class SteppedRing:
    """Stands in for the transient: a ring whose frequency is linear in its forced bias levels"""

    def __init__(self, slopes, centre):
        self.bias_nets = {"vbp": "vbp", "vbn": "vbn"}
        self.slopes = slopes
        self.centre = centre
        self.calls = []

    def frequencies(self, windows, name, guess, periods, forced=None):
        self.calls.append((name, forced, [window.levels for window in windows]))
        return [4e9 + sum(slope * (level - mid) for slope, level, mid in zip(self.slopes, window.levels, self.centre))
                for window in windows]


def test_bias_sensitivity_reads_each_net_apart():
    print("vbp at -8.8 GHz/V and vbn at +9.7 GHz/V come back in the bias nets' order, whichever is larger")
    for slopes in ((-8.8e9, 9.7e9), (9.7e9, -8.8e9)):
        ring = SteppedRing(slopes, (0.375, 0.293))
        found = bench.Bench.bias_sensitivity(ring, 19, -0.014, 4e9, [0.375, 0.293])
        assert found == pytest.approx(list(slopes), rel=1e-9)
        name, forced, levels = ring.calls[0]
        assert forced == ["vbp", "vbn"] and len(levels) == 4
        step = bench.BIAS_STEP
        assert levels[0] == pytest.approx((0.375 + step, 0.293)) and levels[1] == pytest.approx((0.375 - step, 0.293))
        assert levels[2] == pytest.approx((0.375, 0.293 + step)) and levels[3] == pytest.approx((0.375, 0.293 - step))


def test_bias_sensitivity_needs_a_level_for_every_net():
    print("a missing bias level fails")
    ring = SteppedRing((1e9, 1e9), (0.3, 0.3))
    with pytest.raises(bench.spicerun.SimulationError):
        bench.Bench.bias_sensitivity(ring, 19, 0.0, 4e9, [0.3])


class UnstartedRing(SteppedRing):
    """A stepped ring whose deck with the nets forced at their means finds no operating point"""

    def __init__(self, run_dir, log):
        super().__init__((-8.8e9, 9.7e9), (0.375, 0.293))
        self.run_dir = run_dir
        self.log = log

    def frequencies(self, windows, name, guess, periods, forced=None, ramped=False):
        if not ramped:
            (self.run_dir / f"{name}.log").write_text(self.log)
            raise bench.TimestepTooSmall(f"{name} stops on 'timestep too small' at every step")
        return super().frequencies(windows, name, guess, periods, forced)


def test_bias_sensitivity_ramps_the_nets_without_an_operating_point(tmp_path):
    print("no operating point with the nets at their means: the deck runs again with the nets ramped")
    ring = UnstartedRing(tmp_path, "Error: The operating point could not be simulated successfully.\n")
    found = bench.Bench.bias_sensitivity(ring, 19, -0.014, 4e9, [0.375, 0.293])
    assert found == pytest.approx([-8.8e9, 9.7e9], rel=1e-9)
    assert len(ring.calls) == 1


def test_bias_sensitivity_stops_on_a_step_failure(tmp_path):
    print("a transient that stops after its operating point is not run again with the nets ramped")
    ring = UnstartedRing(tmp_path, "doAnalyses: TRAN:  Timestep too small; trouble with node \"xbias.enb\"\n")
    with pytest.raises(bench.TimestepTooSmall):
        bench.Bench.bias_sensitivity(ring, 19, -0.014, 4e9, [0.375, 0.293])
    assert ring.calls == []


def evaluate_ramp(term, time):
    expression = term.replace("time", repr(time)).replace("p)", "e-12)").lstrip(" +")
    return eval(expression, {"tanh": math.tanh})


def test_ramp_takes_a_net_from_its_own_level_to_its_first():
    print("a net at 0.326 V at DC reaches its first window's 0.329 V before the first window starts")
    term = bench.Bench.ramp_from(0.3263145, 0.329396)
    assert 0.329396 + evaluate_ramp(term, 0.0) == pytest.approx(0.3263145, abs=1e-9)
    assert 0.329396 + evaluate_ramp(term, 2 * bench.FORCE_RAMP_CENTRE) == pytest.approx(0.329396, abs=1e-9)
    assert 2 * bench.FORCE_RAMP_CENTRE <= 300e-12


class DeckRecorder:
    """Stands in for a bench whose decks fail source stepping a given number of times"""

    def __init__(self, run_dir, failures):
        self.run_dir = run_dir
        self.failures = failures
        self.runs = 0
        self.analysis_seconds = 0.0
        self.decks = []

    def includes(self):
        return ""

    def run(self, deck, run_dir):
        self.decks.append(deck.read_text())
        if len(self.decks) <= self.failures:
            (run_dir / "held.log").write_text("Warning: source stepping failed\n")
            raise bench.spicerun.SimulationError("no operating point")
        return "done"


@pytest.mark.parametrize("failures, shunt, shunted, source_stepping", [
    (1, True, [False, True], True), (2, True, [False, True, False], False), (1, False, [False, False], False)])
def test_simulate_tries_the_shunt_before_gmin_stepping(tmp_path, monkeypatch, failures, shunt, shunted,
                                                       source_stepping):
    print(f"{failures} failed source stepping, shunt {shunt}: the decks carry the shunt as {shunted}")
    recorder = DeckRecorder(tmp_path, failures)
    monkeypatch.setattr(bench.spicerun, "run", recorder.run)
    assert bench.Bench.simulate(recorder, "held", "", "", transient_op=False, shunt=shunt) == "done"
    assert ["rshunt" in deck for deck in recorder.decks] == shunted
    assert ("gminsteps=0" in recorder.decks[-1]) == source_stepping


def test_simulate_gives_up_after_gmin_stepping(tmp_path, monkeypatch):
    print("a deck that fails every attempt fails")
    recorder = DeckRecorder(tmp_path, 5)
    monkeypatch.setattr(bench.spicerun, "run", recorder.run)
    with pytest.raises(bench.spicerun.SimulationError):
        bench.Bench.simulate(recorder, "held", "", "", transient_op=False, shunt=True)
    assert len(recorder.decks) == 3
