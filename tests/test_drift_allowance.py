"""Drift allowance by band"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift_allowance  # noqa: E402


def vco_log(low=0.9, high=1.1, bands=32, pull_vihalf=5.0):
    lines = ["band  f(vmid-0.13)  f(vmid)  f(vmid+0.13)  GHz, from the ring current and the measured curve"]
    for band in range(bands):
        mid = 1.05 ** band
        lines.append(f"{band:4d}  {low * mid:12.6f}  {mid:8.6f}  {high * mid:12.6f}")
    lines += ["selectable bands: 9 10 11", "vihalf at band 10", f"pull_vihalf_pct = {pull_vihalf}"]
    return "\n".join(lines) + "\n"


def test_allowance_of_a_known_band_table():
    print("pull 10 % each way, steps of 5 % up and 4.76 % down")
    rows = drift_allowance.allowance(*drift_allowance.read_vco_log(vco_log()))
    assert [row["band"] for row in rows] == [9, 10, 11]
    row = rows[1]
    assert row["nominal_pull_pct"] == pytest.approx(10.0, abs=1e-3)
    assert row["nominal_residual_pct"] == pytest.approx(2.5 + 2.5, abs=1e-3)
    assert row["nominal_drift_pct"] == pytest.approx(10.0 - 2.5 - 2.5, abs=1e-3)
    assert row["vihalf_pull_pct"] == pytest.approx(5.0, abs=1e-3)
    assert row["vihalf_drift_pct"] == pytest.approx(5.0 - 2.5 - 0.625, abs=1e-3)


def test_allowance_takes_the_tighter_side_in_both_orders():
    print("the smaller pull sets the allowance, whichever side it is on")
    up_short = drift_allowance.allowance(*drift_allowance.read_vco_log(vco_log(low=0.88, high=1.10)))[1]
    down_short = drift_allowance.allowance(*drift_allowance.read_vco_log(vco_log(low=0.90, high=1.12)))[1]
    assert up_short["nominal_drift_pct"] == pytest.approx(10.0 - 2.5 - 2.5, abs=1e-3)
    down_step = 100 * (1 - 1 / 1.05) / 2
    assert down_short["nominal_drift_pct"] == pytest.approx(10.0 - down_step - 2.5, abs=1e-3)


def test_missing_band_fails():
    print("a band table with a band missing fails")
    with pytest.raises(drift_allowance.LogError):
        drift_allowance.read_vco_log(vco_log(bands=31))


def test_missing_vihalf_pull_fails():
    print("a log without the pull with vihalf fails")
    text = "\n".join(line for line in vco_log().splitlines() if not line.startswith("pull_vihalf"))
    with pytest.raises(drift_allowance.LogError):
        drift_allowance.read_vco_log(text)


def test_log_without_table_fails():
    print("a log without the band table fails")
    with pytest.raises(drift_allowance.LogError):
        drift_allowance.read_vco_log("cover_low_ghz = 2.35\n")
