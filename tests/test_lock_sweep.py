"""Band table, fitted oscillator and lock decision of the lock sweep"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock_sweep  # noqa: E402
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "lock_sweep"
TREF = 4e-9
VMID = 0.3675


def typed(name):
    return lock_sweep.read_table(CASES / name, bands=())


# band table

def test_falling_band_between_its_points():
    print("ff_rc_high band 5 falls from 4.774 to 2.792 GHz over the window")
    points = typed("ff_rc_high.txt")[5]
    assert lock_sweep.frequency_at(points, 0.0) == pytest.approx(3.852e9)
    assert lock_sweep.frequency_at(points, 0.03) == pytest.approx((3.852e9 + 3.008e9) / 2)
    assert lock_sweep.frequency_at(points, -0.095) == pytest.approx((4.774e9 + 4.518e9) / 2)
    assert lock_sweep.frequency_at(points, 0.1) < lock_sweep.frequency_at(points, -0.1)


def test_table_held_beyond_the_window():
    print("the pull is held at vmid +-0.13 V, whatever the table holds beyond")
    points = typed("ff_rc_high.txt")[5]
    assert lock_sweep.frequency_at(points, 0.25) == pytest.approx(2.792e9)
    assert lock_sweep.frequency_at(points, -0.25) == pytest.approx(4.774e9)
    band4 = typed("ff_hot_high.txt")[4]
    assert lock_sweep.frequency_at(band4, -0.25) == pytest.approx(3.509e9)
    assert lock_sweep.frequency_at(band4, -0.16) == pytest.approx(3.509e9)


def test_vihalf_halves_the_pull():
    print("vihalf reads the table at half the control offset")
    points = typed("ff_rc_high.txt")[5]
    assert lock_sweep.frequency_at(points, 0.12, vihalf=True) == pytest.approx(3.008e9)
    assert lock_sweep.frequency_at(points, -0.12, vihalf=True) == pytest.approx(4.518e9)
    assert lock_sweep.frequency_at(points, 0.4, vihalf=True) == pytest.approx(lock_sweep.frequency_at(points, 0.065))


def test_table_round_trip(tmp_path):
    print("a written table reads back as it was")
    table = typed("ff_hot_high.txt")
    lock_sweep.write_table(tmp_path / "table.txt", table, "a test")
    assert lock_sweep.read_table(tmp_path / "table.txt", bands=()) == table


def test_table_needs_every_band():
    print("the typed tables hold a few bands, so a run that needs all 32 refuses them")
    with pytest.raises(lock_sweep.TableError, match="no band 0"):
        lock_sweep.read_table(CASES / "ff_rc_high.txt")
    assert len(lock_sweep.read_table(CASES / "model_law.txt")) == 32


@pytest.mark.parametrize("body, message", [
    ("band offset_v frequency_hz\n", "empty"),
    ("5 -0.13 4.7e9\n5 0 3.8e9\n5 0.13 2.7e9\n", "column names"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9\n5 0 fast\n5 0.13 2.7e9\n", "cannot read"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9 1\n5 0 3.8e9\n5 0.13 2.7e9\n", "cannot read"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9\n5 0.13 2.7e9\n", "at least 3"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9\n5 0.06 3.8e9\n5 0 3.9e9\n5 0.13 2.7e9\n", "do not rise"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9\n5 0 -3.8e9\n5 0.13 2.7e9\n", "not positive"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9\n5 0 nan\n5 0.13 2.7e9\n", "not finite"),
    ("band offset_v frequency_hz\n5 -0.06 4.7e9\n5 0 3.8e9\n5 0.13 2.7e9\n", "span"),
    ("band offset_v frequency_hz\n5 -0.13 4.7e9\n5 0.01 3.8e9\n5 0.13 2.7e9\n", "no point at vmid"),
    ("band offset_v frequency_hz\n32 -0.13 4.7e9\n32 0 3.8e9\n32 0.13 2.7e9\n", "band number"),
])
def test_garbled_table_fails(tmp_path, body, message):
    print(f"a garbled table fails ({message})")
    path = tmp_path / "table.txt"
    path.write_text(body)
    with pytest.raises(lock_sweep.TableError, match=message):
        lock_sweep.read_table(path, bands=())


def test_missing_table_fails(tmp_path):
    print("no table file fails")
    with pytest.raises(lock_sweep.TableError, match="no band table"):
        lock_sweep.read_table(tmp_path / "absent.txt")


def test_table_from_a_mapping_fails_on_bad_entries():
    print("a table handed over as a mapping is checked the same way")
    with pytest.raises(lock_sweep.TableError):
        lock_sweep.check_table({}, bands=())
    with pytest.raises(lock_sweep.TableError):
        lock_sweep.check_table({5: [(-0.13, 4e9), (0.0,), (0.13, 3e9)]}, bands=())
    with pytest.raises(lock_sweep.TableError):
        lock_sweep.check_table({"5": [(-0.13, 4e9), (0.0, 3.5e9), (0.13, 3e9)]}, bands=())


# band choice

def test_band_choice_closer_above():
    print("3.5 GHz at ff_hot_high: band 4 at 3.586 GHz is nearer than band 3 at 3.312 GHz")
    assert lock_sweep.kept_band(typed("ff_hot_high.txt"), 3.5e9) == 4


def test_band_choice_closer_below():
    print("3.40 GHz: band 3 at 3.312 GHz is nearer than band 4 at 3.586 GHz")
    assert lock_sweep.kept_band(typed("ff_hot_high.txt"), 3.40e9) == 3


def test_band_choice_ties():
    print("a tie keeps the higher band below the target and the lower band above it")
    flat = [(-0.13, 1.0), (0.0, 1.0), (0.13, 1.0)]

    def band(hz):
        return [(offset, value * hz) for offset, value in flat]

    assert lock_sweep.kept_band({3: band(3.9e9), 4: band(3.95e9)}, 4.0e9) == 4
    assert lock_sweep.kept_band({3: band(4.1e9), 4: band(4.2e9)}, 4.0e9) == 3
    assert lock_sweep.kept_band({3: band(3.9e9), 4: band(4.1e9)}, 4.0e9) == 3


def test_band_choice_on_the_model_law():
    print("on the logic bench's law the choice matches the nearest band at vmid")
    table = lock_sweep.read_table(CASES / "model_law.txt")
    for ratio in lock_sweep.RATIOS:
        target = ratio * 250e6
        law = [2.5e9 * ((8 + band) / 8) ** 0.8 for band in range(32)]
        assert lock_sweep.kept_band(table, target) == int(np.argmin([abs(value - target) for value in law]))


# fitted oscillator

def test_fitted_oscillator_follows_the_table(tmp_path):
    print("the generated Verilog-A oscillator gives the table's frequencies in a DC sweep")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    table = typed("ff_rc_high.txt")
    source = lock_sweep.oscillator_source(table, "ff_rc_high.txt")
    assert source.startswith("// Generated by benches/lock_sweep.py")
    (tmp_path / "fitted.va").write_text(source)
    subprocess.run(["openvaf", "fitted.va", "-o", "fitted.osdi"], cwd=tmp_path, check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (tmp_path / ".spiceinit").write_text("osdi fitted.osdi\nset num_threads=1\n")
    deck = (
        "* fitted oscillator\n"
        "vvctrl vctrl 0 0\nvmid vmid 0 0.3675\nvhalf vihalf 0 {half}\nven en 0 0.7\n"
        "vb4 b4 0 0\nvb3 b3 0 0\nvb2 b2 0 0.7\nvb1 b1 0 0\nvb0 b0 0 0.7\n"
        "nosc vctrl vmid vihalf en b4 b3 b2 b1 b0 out freq fitted\n"
        ".model fitted fitted_oscillator\nrout out 0 1meg\nrfreq freq 0 1meg\n"
        ".control\nset num_threads=1\n"
        "dc vvctrl 0.1675 0.5675 0.01\n"
        "set wr_singlescale\nset wr_vecnames\nset numdgt=10\nwrdata sweep.txt v(freq)\n"
        ".endc\n.end\n"
    )
    for half in (0, 0.7):
        (tmp_path / "sweep.sp").write_text(deck.replace("{half}", str(half)))
        subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        rows = np.loadtxt(tmp_path / "sweep.txt", skiprows=1)
        for vctrl, ghz in rows:
            expected = lock_sweep.frequency_at(table[5], vctrl - 0.3675, vihalf=half > 0)
            assert ghz * 1e9 == pytest.approx(expected, rel=1e-5)
    assert rows[0, 1] > rows[-1, 1]


def test_fitted_oscillator_stops_on_an_unlisted_band():
    print("a band missing from the table gives no frequency")
    source = lock_sweep.oscillator_source(typed("ff_rc_high.txt"), "ff_rc_high.txt")
    assert source.count("begin\n") == 2
    assert "    else\n      frequency = 0;" in source


# logic deck and results

def test_logic_template_takes_the_corner():
    print("the logic deck gets the fitted oscillator and the corner's pump and filter")
    template = (logic.LOGIC / "loop.cir").read_text()
    deck = lock_sweep.logic_template(template, 47.1e-6, 4.14e3, 84e-12, 2.796e-12)
    assert ".param icp=4.71e-05\n" in deck
    assert ".param rfilter=4140\n" in deck
    assert ".param c1filter=8.4e-11\n" in deck
    assert ".param c2filter=2.796e-12\n" in deck
    assert ".model vco_model fitted_oscillator\n" in deck
    assert "cut by 4" not in deck and "banded_oscillator" not in deck


def test_logic_template_refuses_a_changed_deck():
    print("a deck without the lines to replace fails")
    template = (logic.LOGIC / "loop.cir").read_text().replace(".param c2filter", ".param c3filter")
    with pytest.raises(logic.BenchError, match="c2filter"):
        lock_sweep.logic_template(template, 47e-6, 4e3, 84e-12, 2.8e-12)


RESULTS = """lock_sweep n 16 band 5 locked 0 cal_fail 1 lock_cycles 1725 held 0
check n16.locked FAIL (band 5, status 06, held 0 cycles)
lock_sweep n 12 band 1 locked 1 cal_fail 0 lock_cycles 402 held 250
lock_sweep n 14 band 4 locked 0 cal_fail 1 lock_cycles 1730 held 0
lock_sweep n 18 band 9 locked 1 cal_fail 0 lock_cycles 398 held 250
lock_sweep n 20 band 13 locked 1 cal_fail 0 lock_cycles 410 held 250
"""


def test_results_of_the_sequence():
    print("every N has its band, lock and cal_fail")
    found = lock_sweep.parse_results(RESULTS)
    assert found == {16: (5, 0, 1), 12: (1, 1, 0), 14: (4, 0, 1), 18: (9, 1, 0), 20: (13, 1, 0)}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("lock_sweep n 18 band 9 locked 1 cal_fail 0 lock_cycles 398 held 250\n", ""),
    lambda text: text.replace("locked 1 cal_fail 0 lock_cycles 398", "locked x cal_fail 0 lock_cycles 398"),
    lambda text: text + "lock_sweep n 12 band 1 locked 1 cal_fail 0 lock_cycles 402 held 250\n",
    lambda text: text + "lock_sweep n 22 band 1 locked 1 cal_fail 0 lock_cycles 402 held 250\n",
])
def test_damaged_results_fail(change):
    print("a missing, garbled, repeated or foreign result fails")
    with pytest.raises(ValueError):
        lock_sweep.parse_results(change(RESULTS))


# lock decision

def record(vctrl_of_time, stop=150e-9, step=4e-12):
    time = np.arange(0.0, stop + step / 2, step)
    return time, vctrl_of_time(time)


def train(period, stop=150e-9, first=11e-9):
    return np.arange(first, stop, period)


def ripple(time):
    return 0.5e-3 * np.sin(2 * np.pi * time / TREF)


def test_lock_on_a_steady_loop():
    print("fb at 4.000 ns and a still vctrl 12 mV above vmid lock")
    time, vctrl = record(lambda t: VMID + 0.012 + ripple(t))
    found = lock_sweep.judge_lock(time, vctrl, train(TREF), VMID, 150e-9)
    assert found["locked"]
    assert found["period"] == pytest.approx(TREF, rel=1e-9)
    assert found["offset"] == pytest.approx(0.012, abs=1e-5)
    assert abs(found["drift"]) < 1e-5
    assert found["edges"] == 10
    assert found["period_before"] == pytest.approx(TREF, rel=1e-9)


def test_period_before_the_judged_span():
    print("a loop still pulling in shows its period moving towards 4.00 ns")
    edges = np.concatenate((np.arange(11e-9, 108e-9, 4.02e-9), 111.5e-9 + np.arange(0, 38e-9, 4.012e-9)))
    time, vctrl = record(lambda t: VMID - 0.02 + 0 * t)
    found = lock_sweep.judge_lock(time, vctrl, edges, VMID, 150e-9)
    assert found["period"] == pytest.approx(4.012e-9, rel=1e-9)
    assert found["period_before"] == pytest.approx(4.02e-9, rel=1e-6)
    assert not found["period_ok"]
    assert found["pulling_in"] and found["locked"]


@pytest.mark.parametrize("before, last, pulling", [(4.02e-9, 4.012e-9, True), (4.012e-9, 4.02e-9, False),
                                                   (3.98e-9, 3.988e-9, True), (3.988e-9, 3.98e-9, False),
                                                   (4.2e-9, 4.1e-9, False)])
def test_pulling_in_needs_a_shrinking_error(before, last, pulling):
    print(f"a loop at {before * 1e9:.3f} then {last * 1e9:.3f} ns {'pulls in' if pulling else 'does not'}")
    edges = np.concatenate((np.arange(11e-9, 108e-9, before), 111.5e-9 + np.arange(0, 38e-9, last)))
    time, vctrl = record(lambda t: VMID - 0.02 + 0 * t)
    found = lock_sweep.judge_lock(time, vctrl, edges, VMID, 150e-9)
    assert found["pulling_in"] is pulling
    assert found["locked"] is pulling


def test_pulling_in_outside_the_window_is_not_lock():
    print("a shrinking error with vctrl past the window's edge is not lock")
    edges = np.concatenate((np.arange(11e-9, 108e-9, 4.02e-9), 111.5e-9 + np.arange(0, 38e-9, 4.012e-9)))
    time, vctrl = record(lambda t: VMID + 0.14 + 0 * t)
    found = lock_sweep.judge_lock(time, vctrl, edges, VMID, 150e-9)
    assert not found["pulling_in"] and not found["locked"]


@pytest.mark.parametrize("error, locked", [(0.0014, True), (-0.0014, True), (0.0028, False), (-0.0028, False)])
def test_lock_on_the_period(error, locked):
    print(f"a mean fb period {error * 100:+.2f} % from 4.00 ns {'locks' if locked else 'does not lock'}")
    time, vctrl = record(lambda t: VMID + 0 * t)
    found = lock_sweep.judge_lock(time, vctrl, train(TREF * (1 + error)), VMID, 150e-9)
    assert found["period"] == pytest.approx(TREF * (1 + error), rel=1e-9)
    assert found["locked"] is locked


def test_runaway_of_the_fast_corner():
    print("fb at 5.63 ns with vctrl 0.10 V high and rising does not lock")
    time, vctrl = record(lambda t: VMID + 0.10 * t / 150e-9)
    found = lock_sweep.judge_lock(time, vctrl, train(5.63e-9), VMID, 150e-9)
    assert not found["locked"] and not found["period_ok"] and not found["drift_ok"]
    assert found["offset"] == pytest.approx(0.10 - 0.10 * 2e-9 / 150e-9, abs=1e-5)
    assert found["drift"] == pytest.approx(0.10 * 36e-9 / 150e-9, rel=1e-3)


@pytest.mark.parametrize("slope, locked", [(1.5e-3, True), (-1.5e-3, True), (3e-3, False), (-3e-3, False)])
def test_lock_on_the_drift(slope, locked):
    print(f"vctrl moving {slope * 1e3:+.1f} mV over the 40 ns with fb on time {'locks' if locked else 'does not lock'}")
    time, vctrl = record(lambda t: VMID + slope * (t - 110e-9) / 40e-9 + ripple(t))
    found = lock_sweep.judge_lock(time, vctrl, train(TREF), VMID, 150e-9)
    assert found["drift"] == pytest.approx(slope * 36 / 40, rel=0.02)
    assert found["locked"] is locked


@pytest.mark.parametrize("level, locked", [(0.125, True), (-0.125, True), (0.135, False), (-0.135, False)])
def test_lock_on_the_window(level, locked):
    print(f"vctrl at vmid {level:+.3f} V {'locks' if locked else 'does not lock'}")
    time, vctrl = record(lambda t: VMID + level + 0 * t)
    found = lock_sweep.judge_lock(time, vctrl, train(TREF), VMID, 150e-9)
    assert found["window_ok"] is locked
    assert found["locked"] is locked


def test_window_judged_on_every_sample():
    print("one excursion past the window inside the judged span fails")
    time, vctrl = record(lambda t: VMID + np.where(np.abs(t - 130e-9) < 0.1e-9, 0.14, 0.0))
    assert not lock_sweep.judge_lock(time, vctrl, train(TREF), VMID, 150e-9)["window_ok"]
    time, vctrl = record(lambda t: VMID + np.where(np.abs(t - 100e-9) < 0.1e-9, 0.14, 0.0))
    assert lock_sweep.judge_lock(time, vctrl, train(TREF), VMID, 150e-9)["window_ok"]


def test_stopped_fb_does_not_lock():
    print("fb without edges in the judged span does not lock")
    time, vctrl = record(lambda t: VMID + 0 * t)
    found = lock_sweep.judge_lock(time, vctrl, train(TREF, stop=100e-9), VMID, 150e-9)
    assert found["period"] is None and not found["locked"]


def test_damaged_records_fail():
    print("unequal, short or out-of-range records fail")
    time, vctrl = record(lambda t: VMID + 0 * t)
    with pytest.raises(ValueError):
        lock_sweep.judge_lock(time, vctrl[:-1], train(TREF), VMID, 150e-9)
    with pytest.raises(ValueError):
        lock_sweep.judge_lock(time, vctrl, train(TREF), VMID, 160e-9)
    with pytest.raises(ValueError):
        lock_sweep.judge_lock(time[::-1], vctrl, train(TREF), VMID, 150e-9)
    bad = vctrl.copy()
    bad[-5] = np.nan
    with pytest.raises(ValueError):
        lock_sweep.judge_lock(time, bad, train(TREF), VMID, 150e-9)


# transistor deck

@pytest.mark.parametrize("ratio, bits", [(12, "000"), (14, "001"), (16, "010"), (18, "011"), (20, "100")])
def test_deck_divides_by_n(tmp_path, ratio, bits):
    print(f"the PLL deck at N = {ratio} ties ndiv to {bits}")
    pll = lock_sweep.RatioLoop(tmp_path, "tt", 4e-12, ratio)
    text = pll.pins(5, "vrefs refs 0 0", 7e-9)
    for name, bit in zip(("ndiv2", "ndiv1", "ndiv0"), bits):
        assert f"r{name} {'vpin' if bit == '1' else '0'} {name} 1k\n" in text
    assert text.count("ndiv") == 9


def test_deck_refuses_an_odd_ratio(tmp_path):
    print("N outside the sweep fails")
    with pytest.raises(ValueError):
        lock_sweep.RatioLoop(tmp_path, "tt", 4e-12, 15)


# retries of a stopped transistor run

OPERATING_POINT_LOG = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "en"
"""
INSIDE_LOG = """Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 1.2345e-07, timestep = 1.25e-20: trouble with node "xpll.vctrl"
"""


class ScriptedLoop:
    """Stands in for the PLL deck: each run takes the next outcome of a script"""

    def __init__(self, script, tried):
        self.script = script
        self.tried = tried

    def __call__(self, run_dir, corner, max_step, ratio):
        self.run_dir, self.max_step = Path(run_dir), max_step
        self.vmid, self.vdd, self.timepoints, self.analysis_seconds = VMID, 0.735, 0, 0.0
        return self

    def closed_deck(self, band, vctrl, reference, release):
        return "* deck\n"

    def simulate(self, name, body, control, kind, forced=()):
        shunt = next((line.split("=")[1] for line in body.splitlines() if line.startswith(".option rshunt")), None)
        self.tried.append((self.max_step, shunt))
        outcome = self.script.pop(0)
        if outcome is not None:
            (self.run_dir / "lock.log").write_text(outcome)
            raise lock_sweep.loop.StepTooLarge(f"{name} stopped on 'timestep too small'")
        self.timepoints, self.analysis_seconds = 1000, 10.0


@pytest.fixture
def scripted(monkeypatch):
    def make(script):
        tried = []
        monkeypatch.setattr(lock_sweep, "RatioLoop", ScriptedLoop(list(script), tried))
        monkeypatch.setattr(lock_sweep.spicerun, "read_waves", lambda path, names: {
            "time": np.array([0.0, 300e-9]), "v(fb)": np.zeros(2), "v(vctrl)": np.full(2, VMID)})
        monkeypatch.setattr(lock_sweep.measure, "edge_times", lambda *args: np.array([]))
        monkeypatch.setattr(lock_sweep, "judge_lock", lambda *args: {"locked": False})
        return tried
    return make


def test_operating_point_failure_is_shunted_at_the_same_step(tmp_path, scripted):
    print("a deck without an operating point runs again at its step with the largest shunt first")
    tried = scripted([OPERATING_POINT_LOG, OPERATING_POINT_LOG, None])
    result = lock_sweep.transistor_run(tmp_path, "tt", 20, 18)
    assert tried == [(4e-12, None), (4e-12, "1e+14"), (4e-12, "1e+12")]
    assert result["max_step"] == 4e-12 and result["shunt"] == 1e12 and result["band"] == 18


def test_run_stopped_inside_takes_a_smaller_step(tmp_path, scripted):
    print("a deck that stops inside its run runs again at the next smaller step, unshunted")
    tried = scripted([INSIDE_LOG, None])
    result = lock_sweep.transistor_run(tmp_path, "tt", 20, 18)
    assert tried == [(4e-12, None), (2.5e-12, None)]
    assert result["max_step"] == 2.5e-12 and result["shunt"] is None


def test_every_shunt_failing_takes_a_smaller_step(tmp_path, scripted):
    print("when every shunt leaves the operating point failed, the next step is tried")
    tried = scripted([OPERATING_POINT_LOG] * 4 + [None])
    result = lock_sweep.transistor_run(tmp_path, "tt", 20, 18)
    assert tried == [(4e-12, None), (4e-12, "1e+14"), (4e-12, "1e+12"), (4e-12, "1e+10"), (2.5e-12, None)]
    assert result["max_step"] == 2.5e-12


def test_run_that_stops_at_every_step_fails(tmp_path, scripted):
    print("a deck that stops at the smallest step too fails the bench")
    steps = len(lock_sweep.MAX_STEPS)
    tried = scripted([INSIDE_LOG] * steps)
    with pytest.raises(lock_sweep.loop.StepTooLarge):
        lock_sweep.transistor_run(tmp_path, "tt", 20, 18)
    assert [step for step, _ in tried] == list(lock_sweep.MAX_STEPS)
