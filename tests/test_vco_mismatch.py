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


def test_anchors_span_the_needed_currents():
    print("the anchors start at the least current and end at the greatest inside vmid +-0.14 V")
    current = {(band, round(offset, 3)): (1 + band) * (1 + offset) * 1e-5
               for band in range(32) for offset in (-0.15, -0.14, 0.0, 0.14, 0.15)}
    points = vco_mismatch.anchors(current)
    assert points[0] == (0, -0.14)
    assert points[-1] == (31, 0.14)
    assert len(points) == vco_mismatch.ANCHORS


LOG = """\
run_commit: abc1234
run_date: 2000-01-01 00:00 UTC
run_corner: tt
run_schematic: xschem and spice/vco.spice last changed in abc1234, sha1 000000000000
seed_record seed=1 stopped=0 covers=1 cover_low=2.5 cover_high=5.5 rises=1 pull=3.1 pull_band=9 kvco_min=0.8 \
kvco_max=1.2 reference_ghz=4.0 kicked_ghz=4.0 full_ghz=4.0 same_start=1
seed_record seed=2 stopped=1
stopped_seeds = 1
uncovered_seeds = 0
falling_seeds = 0
two_mode_seeds = 0
reference_band = 18
matched_reference_ghz = 3.9
pull_over_step_min = 3.1
cpu_s = 10.0
wall_s = 5.0
"""


def test_page_from_a_log(tmp_path):
    print("a finished log gives a page that names its run and lists each seed")
    path = tmp_path / "tt.log"
    path.write_text(LOG)
    text = vco_mismatch_table.page([vco_mismatch_table.read_log(path)])
    assert "abc1234" in text and "2000-01-01" in text and "| tt |" in text
    assert "| 1 | yes | 2.5 | 5.5 | yes | 3.1 |" in text
    assert "| 2 | stopped |" in text


@pytest.mark.parametrize("cut", ["run_commit: abc1234\n", "wall_s = 5.0\n", "seed_record seed=2 stopped=1\n"])
def test_page_from_an_unfinished_log_fails(tmp_path, cut):
    print(f"a log without {cut.strip()!r} fails, or gives fewer seeds")
    path = tmp_path / "tt.log"
    path.write_text(LOG.replace(cut, ""))
    if cut.startswith("seed_record"):
        assert len(vco_mismatch_table.read_log(path)[2]) == 1
        return
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.read_log(path)


def test_page_from_a_garbled_record_fails(tmp_path):
    print("a seed record without its fields fails")
    path = tmp_path / "tt.log"
    path.write_text(LOG.replace("seed_record seed=2 stopped=1", "seed_record garbled"))
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.read_log(path)
    with pytest.raises(vco_mismatch_table.LogError):
        vco_mismatch_table.read_log(tmp_path / "none.log")
