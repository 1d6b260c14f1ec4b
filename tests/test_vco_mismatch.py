"""VCO mismatch measures"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402
import vco_mismatch  # noqa: E402
import vco_mismatch_table  # noqa: E402


def band_table(width=0.2):
    """Bands 0.1 GHz apart from 2.0 GHz at vmid, each tuning width either side"""
    mid = [2.0 + 0.1 * band for band in range(32)]
    return [value - width for value in mid], mid, [value + width for value in mid]


def test_known_table():
    print("a table of even steps covers the range, rises, and pulls 4 steps")
    low, mid, high = band_table()
    found = vco_mismatch.seed_figures(low, mid, high, reference=20)
    assert found["bands"] == [9, 10, 11, 14, 15, 16, 19, 20, 21, 24, 25, 26, 29, 30, 31]
    assert found["covers"]
    assert found["cover_low"] == pytest.approx(2.7)
    assert found["cover_high"] == pytest.approx(5.3)
    assert found["falling"] == []
    assert found["pull"] == pytest.approx(4.0)
    assert found["reference_ghz"] == pytest.approx(4.0)


def test_gap_between_bands_does_not_cover():
    print("narrow bands leave gaps, so the range is not covered")
    low, mid, high = band_table(width=0.02)
    assert not vco_mismatch.covers(vco_mismatch.vco.selectable(mid), low, high)
    assert vco_mismatch.coverage([20], low, high) == (pytest.approx(3.98), pytest.approx(4.02))
    assert vco_mismatch.coverage([10], low, high) is None


def test_range_short_at_either_end():
    print("a range that stops at 4.9 GHz or starts at 3.1 GHz does not cover")
    assert not vco_mismatch.covers([0, 1], [3.0, 3.9], [4.0, 4.9])
    assert not vco_mismatch.covers([0, 1], [3.1, 3.9], [4.0, 5.2])
    assert vco_mismatch.covers([0, 1], [2.9, 3.9], [4.0, 5.2])


def test_falling_bands_in_both_places():
    print("a band slower than the one below is found low and high in the table")
    _, mid, _ = band_table()
    early = list(mid)
    early[3] = early[2] - 0.05
    late = list(mid)
    late[28] = late[27]
    assert vco_mismatch.falling_bands(early) == [3]
    assert vco_mismatch.falling_bands(late) == [28]


def test_least_pull_in_both_orders():
    print("the smaller of two unequal pulls is taken, in either order")
    mid = [1.0, 2.0, 2.5]
    first_worse = vco_mismatch.least_pull([0, 1], [0.0, 1.0, 0.0], mid, [2.0, 2.5, 0.0])
    second_worse = vco_mismatch.least_pull([0, 1], [0.0, 1.0, 0.0], mid, [3.0, 2.0, 0.0])
    assert first_worse == (pytest.approx(2.0), 0)
    assert second_worse == (pytest.approx(2.0), 1)


def test_pull_of_a_band_that_does_not_rise():
    print("a slower neighbour above gives a negative pull, an equal one minus infinity")
    assert vco_mismatch.least_pull([0], [1.0, 0.0], [2.0, 1.5], [3.0, 0.0]) == (pytest.approx(-4.0), 0)
    assert vco_mismatch.least_pull([0], [1.0, 0.0], [2.0, 2.0], [3.0, 0.0])[0] == -math.inf


def test_log_sigma_known():
    print("two frequencies at exp(+-0.05) spread by 7.07 % in log")
    assert vco_mismatch.log_sigma_pct([4e9 * math.exp(0.05), 4e9 * math.exp(-0.05)]) == pytest.approx(
        100 * 0.05 * math.sqrt(2))
    assert vco_mismatch.log_sigma_pct([3e9, 3e9, 3e9]) == 0.0


@pytest.mark.parametrize("values", [[4e9], [4e9, 0.0], [4e9, float("nan")], [4e9, -1e9]])
def test_log_sigma_refuses_bad_input(values):
    print(f"no spread from {values}")
    with pytest.raises(ValueError):
        vco_mismatch.log_sigma_pct(values)


def test_table_with_a_missing_band_fails():
    print("a table one band short fails")
    low, mid, high = band_table()
    with pytest.raises(ValueError):
        vco_mismatch.seed_figures(low, mid[:-1], high, reference=20)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, "4.0", None])
def test_table_with_a_garbled_value_fails(bad):
    print(f"a table holding {bad!r} fails")
    low, mid, high = band_table()
    mid[7] = bad
    with pytest.raises(ValueError):
        vco_mismatch.seed_figures(low, mid, high, reference=20)


def test_window_without_crossings_gives_no_frequency():
    print("a window with its swing but no crossings has no frequency, and one without a swing fails")
    frequency, swing, _ = vco_mismatch.window_result({"w0_top": 0.6, "w0_bottom": 0.58}, 0)
    assert frequency is None and swing == pytest.approx(0.02)
    found = {"w0_top": 0.7, "w0_bottom": 0.3, "w0_first": 1e-9, "w0_second": 1.25e-9, "w0_last": 1.75e-9}
    assert vco_mismatch.window_result(found, 0)[0] == pytest.approx(4e9)
    with pytest.raises(spicerun.SimulationError):
        vco_mismatch.window_result({"w0_first": 1e-9}, 0)


def test_counted_deck_turns_the_transient_operating_point_off():
    print("a DC deck keeps source stepping alone, a transient deck ngspice's own steps, both with counted iterations")
    sweep = f"* sweep\n{vco_mismatch.vco.OPERATING_POINT_OPTION}\n.control\ndc v1 0 1 0.1\n.endc\n.end\n"
    transient = "* ring\n.option method=trap\n.control\ntran 2p 1n\n.endc\n.end\n"
    counted = vco_mismatch.bounded(sweep)
    assert "optran 1 0 1 0 1e-9 0" in counted
    assert f"itl2={vco_mismatch.SWEEP_ITERATIONS}" in counted
    assert counted.index(".option itl1") < counted.index(".control") < counted.index("optran")
    assert "optran 0 1 1 0 1e-9 0" in vco_mismatch.bounded(transient)


@pytest.mark.parametrize("deck", ["* no control\n.end\n", "* twice\n.control\n.endc\n.control\n.endc\n",
                                  "* own limits\n.option itl2=20\n.control\n.endc\n"])
def test_counted_deck_refuses_a_deck_it_cannot_count(deck):
    print(f"no counted deck from {deck.splitlines()[0]!r}")
    with pytest.raises(spicerun.SimulationError):
        vco_mismatch.bounded(deck)


def test_gain_limits_from_the_specification():
    print("the Kvco/f window comes from the rows vco_gain_low and vco_gain_high")
    assert vco_mismatch.spec_limit("vco_gain_low", "min") == pytest.approx(0.67)
    assert vco_mismatch.spec_limit("vco_gain_high", "max") == pytest.approx(1.33)
    with pytest.raises(ValueError):
        vco_mismatch.spec_limit("vco_gain_low", "max")


def even_currents(power=1.0):
    """Ring current of each band rising by a tenth of band 0 a band, and by 1 % each 10 mV of vctrl"""
    return {(band, offset): 1e-4 * (1 + 0.1 * band) * (1 + offset) ** power
            for band in range(32) for offset in vco_mismatch.vco.sweep_offsets()}


def test_shape_guess_takes_a_falling_band_first():
    print("a selectable band whose upper neighbour is slower is the band to shape")
    current = even_currents()
    mid = [2.0 + 0.1 * band for band in range(32)]
    bands = vco_mismatch.vco.selectable(mid)
    assert vco_mismatch.shape_guess(bands, current, mid) in bands
    mid[16] = mid[15] - 0.01
    assert vco_mismatch.shape_guess(bands, current, mid) == 15


def test_shape_points_add_the_upper_neighbour():
    print("three bands at every shape offset, and the likely worst band's neighbour at vmid after it")
    bands = [9, 10, 11, 14, 15, 16, 20, 21, 22]
    measured, points = vco_mismatch.shape_points(bands, 15)
    offsets = vco_mismatch.vco.SHAPE_OFFSETS
    assert measured == [9, 15, 22]
    assert len(points) == 3 * len(offsets) + 1
    assert points[2 * len(offsets)] == (16, 0.0)
    assert vco_mismatch.shape_points(bands, 21)[1][2 * len(offsets)] == (22, offsets[0])


def test_table_and_gain_read_inside_each_band():
    print("with f = I^0.5 inside every band, Kvco/f is half the log slope of the current, least at the top of the window")
    current = even_currents()
    middle_current = [current[(band, 0.0)] for band in range(32)]
    middle_hz = [4e9 * (1 + 0.03 * band) for band in range(32)]
    relation = vco_mismatch.vco.band_relation(middle_current, middle_hz, {0: (0.5, 0.0)})
    low, mid, high = vco_mismatch.band_table(relation, current)
    assert mid[10] == pytest.approx(4.0 * 1.3)
    assert high[10] / mid[10] == pytest.approx(1.13 ** 0.5)
    assert low[10] / mid[10] == pytest.approx(0.87 ** 0.5)
    least, most = vco_mismatch.kvco_span(relation, current, [5, 10])
    assert least == pytest.approx(0.5 * math.log(1.14 / 1.12) / 0.02, rel=1e-9)
    assert most == pytest.approx(0.5 * math.log(0.88 / 0.86) / 0.02, rel=1e-9)


def test_vmid_curve_passes_through_the_measured_bands():
    print("the vmid curve gives each measured band its own frequency and lies between them elsewhere")
    middle_current = [1e-4 * (1 + 0.1 * band) for band in range(32)]
    points = [(band, 0.0) for band in (18, 0, 6, 12, 24, 31)]
    frequencies = [3e9 * (1 + 0.1 * band) ** 0.9 for band, _ in points]
    curve = vco_mismatch.vmid_curve(middle_current, points, frequencies)
    for (band, _), hz in zip(points, frequencies):
        assert curve[band] == pytest.approx(hz)
    assert frequencies[1] < curve[3] < frequencies[2]


def test_failure_reason_drops_the_log():
    print("a failure keeps its message and loses the log it points to")
    error = spicerun.SimulationError("sweep_h0.sp: 'doAnalyses: Too many iterations'; see /tmp/run/sweep_h0.log")
    assert vco_mismatch.failure_reason(error) == "sweep_h0.sp: 'doAnalyses: Too many iterations'"


def test_sweep_failure_names_the_first_band_that_stopped():
    print("a sweep log names the band and offset of its first failure, not the bands that ran after it")
    log = (ROOT / "tests/cases/vco_mismatch/sweep.log").read_text()
    assert vco_mismatch.sweep_failure(log) == " of band 2 at vmid+0.08 V"
    assert vco_mismatch.sweep_failure(log.replace("doAnalyses", "analyses")) == ""


CASE = ROOT / "tests/cases/vco_mismatch/tt.log"


def test_page_from_a_log():
    print("a finished log gives a page that names its run, lists each seed and gives the reason for each miss")
    text = vco_mismatch_table.page([vco_mismatch_table.read_log(CASE)], missing=["ff"])
    assert "abc1234" in text and "2000-01-01" in text and "| tt |" in text and "pre-layout" in text
    assert "| 1 | yes | 2.5 | 5.5 | yes | 3.1 |" in text
    assert "| 2 | **stopped** |" in text and "| 3 | **failed** |" in text
    assert "- Seed 3: failed: DC sweep of band 15" in text
    assert "- Seed 2: stopped at band 31" in text
    assert "at ff" in text


@pytest.mark.parametrize("cut", ["run_commit: abc1234\n", "wall_s = 5.0\n", "failed_seeds = 1\n",
                                 "seed_record seed=2 stopped=1 failed=0\n"])
def test_page_from_an_unfinished_log_fails(tmp_path, cut):
    print(f"a log without {cut.strip()!r} fails, or gives fewer seeds")
    path = tmp_path / "tt.log"
    path.write_text(CASE.read_text().replace(cut, ""))
    if cut.startswith("seed_record"):
        assert len(vco_mismatch_table.read_log(path)[2]) == 2
        return
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.read_log(path)


@pytest.mark.parametrize("old, new", [("seed_record seed=2 stopped=1 failed=0", "seed_record garbled"),
                                      ("seed_record seed=2 stopped=1 failed=0", "seed_record seed=2 stopped=1"),
                                      ("seed  3: failed, ", "seed  3: ")])
def test_page_from_a_garbled_log_fails(tmp_path, old, new):
    print(f"a log with {new!r} in place of {old!r} fails")
    path = tmp_path / "tt.log"
    path.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.read_log(path)
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.read_log(tmp_path / "none.log")


def test_page_keeps_notes_under_their_corner_and_drops_folders(tmp_path):
    print("a note lands under its own corner's seeds, and a failure names its deck without the run folder")
    path = tmp_path / "tt.log"
    path.write_text(CASE.read_text().replace("band 15: sweep_h0.sp:",
                                             "band 15: ngspice exited 1 on /tmp/run/seed03/sweep_h0.sp:"))
    text = vco_mismatch_table.page([vco_mismatch_table.read_log(path)], missing=["ss", "ff"],
                                   notes=["tt: Seed 3 stopped at band 15.", "ss: Not shown."])
    assert "ngspice exited 1 on sweep_h0.sp" in text and "/tmp/run" not in text
    assert text.rstrip().endswith("Seed 3 stopped at band 15.") and "Not shown" not in text
    assert "at ss and ff, so those corners are" in text
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.notes_of(["no corner here"])


def test_rising_shape_stops_a_falling_band():
    print("a band rising as I^0.8 gives its shape, one that falls between two points stops the seed")
    currents = [2.0e-3, 2.05e-3, 2.5e-3, 2.95e-3, 3.0e-3]
    shape = vco_mismatch.rising_shape(currents, [1e12 * amps ** 0.8 for amps in currents])
    assert shape == pytest.approx((0.8, 0.0, 0.0, 0.0), abs=1e-6)
    falling = [4.574e9, 4.297e9, 2.773e9, 2.828e9, 2.887e9]
    with pytest.raises(vco_mismatch.vco.BenchError):
        vco_mismatch.rising_shape(currents, falling)
