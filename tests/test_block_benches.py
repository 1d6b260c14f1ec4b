"""Functions of the block benches with known answers"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calsw_clamp  # noqa: E402
import divider  # noqa: E402
import outbuf_duty  # noqa: E402
import pfd_window  # noqa: E402
import pump_dc  # noqa: E402
import spicerun  # noqa: E402

from model import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def report(text):
    print(f"  {text}")


# figures and ngspice logs

def test_figures_keep_the_last_value():
    report("a name printed twice keeps its last value, other lines are skipped")
    log = "x = 1.0\nrun 2\nx = 2.5e-3\ny = -4\nz = 3 mV\nt_avg = 5e-01 from= 1e-09 to= 5e-09\n"
    found = spicerun.figures(log)
    assert found == {"x": 2.5e-3, "y": -4.0}


def test_need_fails_on_a_missing_figure():
    report("a missing figure is an error, not a zero")
    assert spicerun.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(spicerun.SimulationError, match="no value for c"):
        spicerun.need({"a": 1.0}, ["a", "c"], "deck")


NGSPICE_FAILED_MEASURE = """\
  Measurements for Transient Analysis

Error: measure  t_dot  when(WHEN) : out of interval
 .meas tran t_dot when v(a)=2 rise=1 failed!
Error: measure  t_ctl  when(WHEN) : out of interval
 meas tran t_ctl when v(a)=2 rise=1 failed!
t_ok                =  1.005000e-09
"""


def test_failed_measures_from_ngspice_45_lines():
    report("both failure lines of ngspice 45 name the measure")
    assert spicerun.failed_measures(NGSPICE_FAILED_MEASURE) == {"t_dot", "t_ctl"}
    assert spicerun.failed_measures("t_ok = 1e-9\nmeasure done\n") == set()


def test_check_deck_refuses_a_double_analysis():
    report("a dot-analysis with run in .control is refused, either alone is accepted")
    twice = "* t\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(spicerun.SimulationError, match="twice"):
        spicerun.check_deck(twice)
    spicerun.check_deck("* t\n.tran 1p 1n\n.end\n")
    spicerun.check_deck("* t\n.control\ntran 1p 1n\nrun\n.endc\n.end\n")


def test_average_window_inside_the_run():
    report("an averaging window must lie inside the run")
    line = spicerun.average_line("p", "i(v1)", 1e-9, 2e-9, 2e-9)
    assert line == "meas tran p avg i(v1) from=1.000000e-09 to=2.000000e-09"
    with pytest.raises(spicerun.SimulationError):
        spicerun.average_line("p", "i(v1)", 1e-9, 2.5e-9, 2e-9)
    with pytest.raises(spicerun.SimulationError):
        spicerun.average_line("p", "i(v1)", 2e-9, 1e-9, 3e-9)


@pytest.fixture
def ngspice_dir(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return tmp_path


def test_run_fails_on_a_failed_measure(ngspice_dir):
    report("a real failed measure voids the run unless it may fail")
    deck = ngspice_dir / "measure.sp"
    deck.write_text(
        "* measure failure\n"
        "v1 a 0 pulse(0 1 1n 10p 10p 1n 2n)\n"
        "r1 a 0 1k\n"
        ".control\n"
        "tran 10p 5n\n"
        "meas tran t_miss when v(a)=2 rise=1\n"
        "meas tran t_hit when v(a)=0.5 rise=1\n"
        "echo \"t_hit = $&t_hit\"\n"
        ".endc\n"
        ".end\n"
    )
    with pytest.raises(spicerun.SimulationError, match="t_miss"):
        spicerun.run(deck, ngspice_dir)
    found = spicerun.figures(spicerun.run(deck, ngspice_dir, may_fail=["t_miss"]))
    assert "t_miss" not in found
    assert found["t_hit"] == pytest.approx(1.005e-9, abs=2e-12)


def test_run_fails_on_a_netlist_error(ngspice_dir):
    report("an unknown subcircuit fails the run")
    deck = ngspice_dir / "broken.sp"
    deck.write_text("* broken\nx1 a 0 nosuch\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(deck, ngspice_dir)


def test_read_waves_missing_or_damaged(tmp_path):
    report("a missing file, a missing vector and a cut file all fail")
    with pytest.raises(spicerun.SimulationError, match="no waveform"):
        spicerun.read_waves(tmp_path / "none.txt")
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0.1\n 1e-9 0.2\n")
    assert spicerun.read_waves(good, ["v(a)"])["v(a)"][1] == pytest.approx(0.2)
    with pytest.raises(spicerun.SimulationError, match="no vector v\\(b\\)"):
        spicerun.read_waves(good, ["v(b)"])
    cut = tmp_path / "cut.txt"
    cut.write_text(" time v(a)\n 0 0.1\n 1e-9 0.")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_waves(cut)


# seeded mismatch

def netlist(tmp_path, devices=400):
    leaf = tmp_path / "leaf.spice"
    lines = [".subckt leaf a vdd vss"]
    lines += [f"N{index} a a vss vss nmos_lvt l=40n nfin=2" for index in range(devices)]
    lines += [".ends", ".subckt other a vss", "N0 a a vss vss nmos_lvt l=40n nfin=2", ".ends"]
    leaf.write_text("\n".join(lines) + "\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'.include "{leaf}"\n')
    return top


def with_level(tmp_path, level, devices=4):
    """A netlist of the leaf cells and a level that places them"""
    top = netlist(tmp_path, devices)
    path = tmp_path / "level.spice"
    path.write_text(level)
    top.write_text(top.read_text() + f'.include "{path}"\n')
    return top


PAIR = """.subckt pair a vdd vss
x1 a vdd vss leaf
x2 a vdd vss leaf
.ends pair
"""


def offsets(text, subckt):
    values = []
    inside = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == subckt
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and "delvtrand=" in line:
            values.append(float(line.split("delvtrand=")[1]))
    return np.array(values)


def test_mismatch_is_seeded_and_has_its_sigma(tmp_path):
    report("a seed gives the same offsets, 20 mV sigma within 10 %, only in the subcircuit named")
    top = netlist(tmp_path, devices=1000)
    first = spicerun.with_mismatch(top, ["leaf"], seed=1, sigma=0.02)
    again = spicerun.with_mismatch(top, ["leaf"], seed=1, sigma=0.02)
    other = spicerun.with_mismatch(top, ["leaf"], seed=2, sigma=0.02)
    assert first == again
    values = offsets(first, "leaf")
    assert values.size == 1000
    assert np.std(values) == pytest.approx(0.02, rel=0.1)
    assert abs(np.mean(values)) < 0.003
    assert not np.any(values == offsets(other, "leaf"))
    assert offsets(first, "other").size == 0


def test_mismatch_keeps_the_draws_of_a_cell_placed_once(tmp_path):
    report("a cell that the deck places once takes the seed's draws in its device order, as before")
    top = netlist(tmp_path, devices=50)
    values = offsets(spicerun.with_mismatch(top, ["leaf"], seed=1, sigma=0.02), "leaf")
    expected = np.round(np.random.default_rng(1).normal(0.0, 0.02, 50), 6)
    assert values == pytest.approx(expected, abs=1e-9)


def test_mismatch_gives_each_instance_its_own_draw(tmp_path):
    report("two instances of one cell get their own copy and their own offsets, repeatably")
    top = with_level(tmp_path, PAIR)
    text = spicerun.with_mismatch(top, ["leaf"], seed=3, sigma=0.02)
    first, second = offsets(text, "leaf__x1"), offsets(text, "leaf__x2")
    assert first.size == second.size == 4
    assert not np.any(first == second)
    assert "x1 a vdd vss leaf__x1" in text and "x2 a vdd vss leaf__x2" in text
    assert offsets(text, "leaf").size == 0
    assert spicerun.with_mismatch(top, ["leaf"], seed=3, sigma=0.02) == text
    other = spicerun.with_mismatch(top, ["leaf"], seed=4, sigma=0.02)
    assert not np.any(offsets(other, "leaf__x1") == first)


def test_mismatch_follows_every_instance_path(tmp_path):
    report("a level placed twice at the top gives four paths to the leaf, each with its own offsets")
    top = with_level(tmp_path, PAIR + "xa a vdd 0 pair\nxb a vdd 0 pair\n")
    text = spicerun.with_mismatch(top, ["leaf"], seed=5)
    paths = ["xa_x1", "xa_x2", "xb_x1", "xb_x2"]
    found = [offsets(text, f"leaf__{path}") for path in paths]
    assert all(values.size == 4 for values in found)
    assert len({value for values in found for value in values}) == 16
    assert "xa a vdd 0 pair__xa" in text and "x2 a vdd vss leaf__xb_x2" in text
    assert ".ends pair__xb" in text


def test_mismatch_on_the_vco_level(tmp_path):
    report("the four delay_cell instances of spice/vco.spice get four copies with their own offsets")
    cells = tmp_path / "stand_in.spice"
    lines = []
    for name, pins in (("vi", 8), ("mult", 9), ("replica", 7), ("delay_cell", 8)):
        lines += [f".subckt {name} " + " ".join(f"p{pin}" for pin in range(pins)),
                  "N1 p0 p1 p2 p2 nmos_slvt l=20n nfin=2",
                  "N2 p0 p1 p2 p2 nmos_slvt l=20n nfin=2", ".ends"]
    cells.write_text("\n".join(lines) + "\n")
    top = tmp_path / "core.spice"
    top.write_text(f'.include "{cells}"\n.include "{spicerun.ROOT / "spice/vco.spice"}"\n')
    text = spicerun.with_mismatch(top, ["vi", "delay_cell"], seed=1)
    found = [offsets(text, f"delay_cell__xd{stage}") for stage in range(1, 5)]
    assert all(values.size == 2 for values in found)
    assert len({value for values in found for value in values}) == 8
    assert offsets(text, "vi").size == 2
    assert offsets(text, "mult").size == 0
    assert "xd4 p3 n3 outn outp vbp vbn bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss delay_cell__xd4" in text


def test_mismatch_expands_m_into_single_devices(tmp_path):
    report("a device with m=3 becomes three devices with three draws; m=1 is dropped")
    leaf = tmp_path / "cells.spice"
    leaf.write_text(".subckt leaf a vss\n"
                    "Nmain a a vss vss nmos_lvt l=20n nfin=4 m=3 asej='4*27n*54n'\n"
                    "Nsole a a vss vss nmos_lvt l=20n nfin=2 M = 1\n"
                    "R1 a vss 1k m=2\n"
                    ".ends\n")
    text = spicerun.with_mismatch(leaf, ["leaf"], seed=1)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert [line.split()[0] for line in devices] == ["Nmain_1", "Nmain_2", "Nmain_3", "Nsole"]
    assert all("m=" not in line.lower().replace("delvtrand=", "") for line in devices)
    assert all("asej='4*27n*54n'" in line for line in devices[:3])
    assert len(set(offsets(text, "leaf"))) == 4
    assert "R1 a vss 1k m=2" in text


def test_mismatch_reaches_the_simulator(ngspice_dir):
    report("ngspice reads each instance's own offset, and each copy of an m device")
    cells = ngspice_dir / "cells.spice"
    cells.write_text(".subckt delay_cell d g\n"
                     "N1 d g 0 0 nmos_slvt l=20n nfin=2\n"
                     "N2 d g 0 0 nmos_slvt l=20n nfin=2 m=2\n"
                     ".ends\n"
                     ".subckt ring d g\nxd1 d g delay_cell\nxd2 d g delay_cell\n.ends\n")
    mismatch = ngspice_dir / "mismatch.spice"
    text = spicerun.with_mismatch(cells, ["delay_cell"], seed=1)
    mismatch.write_text(text)
    (ngspice_dir / ".spiceinit").write_text(f"osdi {spicerun.OSDI}\nset num_threads=1\n")
    probes = ["xr.xd1.n1", "xr.xd2.n1", "xr.xd1.n2_1", "xr.xd1.n2_2"]
    deck = ngspice_dir / "offsets.sp"
    deck.write_text(spicerun.deck_text(
        "offsets", [spicerun.corner_header("tt").splitlines()[1].split()[1], mismatch],
        ["vd d 0 0.7", "vg g 0 0.5", "xr d g ring"],
        ["op", *[f'echo "{probe.replace(".", "_")} = $&@n.{probe}[delvtrand]"' for probe in probes]],
        options=()))
    found = spicerun.figures(spicerun.run(deck, ngspice_dir))
    read = [found[probe.replace(".", "_")] for probe in probes]
    written = np.concatenate([offsets(text, "delay_cell__xd1")[:1], offsets(text, "delay_cell__xd2")[:1],
                              offsets(text, "delay_cell__xd1")[1:]])
    assert read == pytest.approx(list(written), abs=1e-9)
    assert len(set(read)) == 4


def test_mismatch_rejects_bad_input(tmp_path):
    report("an unknown subcircuit, a missing include, a second delvtrand and garbled netlists all fail")
    top = netlist(tmp_path, devices=2)
    with pytest.raises(spicerun.SimulationError, match="no subcircuit nosuch"):
        spicerun.with_mismatch(top, ["nosuch"], seed=1)
    missing = tmp_path / "missing.spice"
    missing.write_text('.include "nowhere.spice"\n')
    with pytest.raises(spicerun.SimulationError, match="not found"):
        spicerun.with_mismatch(missing, ["leaf"], seed=1)
    twice = tmp_path / "twice.spice"
    twice.write_text(spicerun.with_mismatch(top, ["leaf"], seed=1))
    with pytest.raises(spicerun.SimulationError, match="already"):
        spicerun.with_mismatch(twice, ["leaf"], seed=1)

    device = "N1 a a vss vss nmos_lvt l=20n nfin=2"
    garbled = {
        "no .ends": f".subckt leaf a vss\n{device}\n",
        "closes no subcircuit": f"{device}\n.ends\n",
        "not closed": f".subckt leaf a vss\n.subckt inner a\n.ends\n.ends\n",
        "defined twice": f".subckt leaf a vss\n.ends\n.subckt leaf a vss\n.ends\n",
        "does not define": f".subckt leaf a vss\n{device}\nx1 a vss nosuch\n.ends\n",
        "in a loop": f".subckt leaf a vss\n{device}\nx1 a vss leaf\n.ends\n",
        "places itself": f".subckt leaf a vss\n.ends\n.subckt top a\nx1 a 0 inner\n.ends\n"
                         f".subckt inner a\nx1 a 0 inner\n.ends\n",
        "two instances named": f".subckt leaf a vss\n{device}\n.ends\n.subckt pair a vss\n"
                               f"x1 a vss leaf\nx1 a vss leaf\n.ends\n",
        "unreadable device": ".subckt leaf a vss\nN1 a a vss nfin=2\n.ends\n",
        "whole number": f".subckt leaf a vss\n{device} m=2.5\n.ends\n",
        "positive": f".subckt leaf a vss\n{device} m=0\n.ends\n",
        "continuation": f"+ nfin=2\n.subckt leaf a vss\n.ends\n",
    }
    for message, text in garbled.items():
        path = tmp_path / "garbled.spice"
        path.write_text(text)
        with pytest.raises(spicerun.SimulationError, match=message):
            spicerun.with_mismatch(path, ["leaf"], seed=1)
    with pytest.raises(spicerun.SimulationError, match="no subcircuit named"):
        spicerun.with_mismatch(top, [], seed=1)


def test_bench_setup_under_signoff_and_by_hand(tmp_path, monkeypatch):
    report("under the sign-off tool the bench takes its folder, header, netlist and supply")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "netlist.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    setup = spicerun.bench_setup("x", "bench", argv=[])
    assert setup.run_dir == (tmp_path / "run").resolve()
    assert (setup.corner, setup.label, setup.vdd, setup.temp) == (None, "ss", 0.665, 125.0)
    assert (setup.header, setup.cells) == (header, cells)

    report("by hand, --corner ff writes its own header and includes the built cells")
    setup = spicerun.bench_setup("x", "bench", argv=["--corner", "ff", "--run-dir", str(tmp_path / "hand"),
                                                     "--build", str(CASES)], build_option=True)
    assert (setup.corner, setup.vdd, setup.temp) == ("ff", 0.735, -40)
    assert "7nm_FF.pm" in setup.header.read_text()
    assert "res_scale=0.8" in setup.header.read_text()
    assert "wireload_leaf.spice" in setup.cells.read_text()

    report("by hand with no built cells the bench fails")
    with pytest.raises(spicerun.SimulationError, match="make cells"):
        spicerun.bench_setup("x", "bench", argv=["--corner", "tt", "--run-dir", str(tmp_path / "empty"),
                                                 "--build", str(tmp_path / "nothing")], build_option=True)


# calibration clamp

def test_clamp_settling_from_the_cal_edge():
    report("an error of 130 mV decaying with 2 ns is inside 1 mV 9.73 ns after it starts")
    times = np.arange(0, 40e-9, 0.01e-9)
    start = 5e-9
    error = np.where(times < start, 0.13, 0.13 * np.exp(-(times - start) / 2e-9))
    settled = calsw_clamp.settle_after(times, error, start)
    assert settled == pytest.approx(2e-9 * math.log(130), abs=0.02e-9)
    assert calsw_clamp.settle_after(times, -error, start) == pytest.approx(settled, abs=1e-15)
    wider = calsw_clamp.settle_after(times, error, start, band=2e-3)
    assert settled - wider == pytest.approx(2e-9 * math.log(2), abs=0.02e-9)


def test_clamp_that_never_settles():
    report("an offset left at the end of the record never settles")
    times = np.arange(0, 40e-9, 0.1e-9)
    error = 0.013 + 0.1 * np.exp(-times / 2e-9)
    assert calsw_clamp.settle_after(times, error, 0.0) is None
    with pytest.raises(ValueError):
        calsw_clamp.settle_after(times, error, 50e-9)
    with pytest.raises(ValueError):
        calsw_clamp.settle_after(times, error[:-1], 0.0)


def test_clamp_worst_of_both_sides():
    report("the worst settling is kept in either order, and a miss is listed")
    quick = {"vctrl": 9e-9, "vc1": 8e-9}
    slow = {"vctrl": 12e-9, "vc1": 16e-9}
    for runs in (((quick, 40e-9), (slow, 40e-9)), ((slow, 40e-9), (quick, 40e-9))):
        worst, missed = calsw_clamp.worst_clamp(runs)
        assert worst == {"vctrl": 12e-9, "vc1": 16e-9}
        assert missed == []
    worst, missed = calsw_clamp.worst_clamp([(quick, 40e-9), ({"vctrl": 25e-9, "vc1": None}, 40e-9)])
    assert worst == {"vctrl": 25e-9, "vc1": 40e-9}
    assert missed == ["vc1", "vctrl"]


def test_fast_clamp_high_time():
    report("a level high from 2 to 23 ns reads as 21 ns")
    times = np.arange(0, 40e-9, 0.01e-9)
    level = np.where((times >= 2e-9) & (times < 23e-9), 0.7, 0.0)
    assert calsw_clamp.high_time(times, level, 0.35) == pytest.approx(21e-9, abs=0.02e-9)


# pump

def test_pump_drive_follows_the_pfd():
    report("a late fb lengthens up by the error, an early fb lengthens dn, both end on the reset")
    up_starts, up_widths, dn_starts, dn_widths = pump_dc.drive_widths([0, 10, -94])
    reset = pump_dc.RESET
    assert up_widths[0] == pytest.approx(reset, abs=0.01 * PS) and dn_widths[0] == pytest.approx(reset, abs=0.01 * PS)
    assert up_widths[1] == pytest.approx(reset + 10 * PS, abs=0.01 * PS)
    assert dn_widths[1] == pytest.approx(reset, abs=0.01 * PS)
    assert dn_starts[1] - up_starts[1] == pytest.approx(10 * PS, abs=0.01 * PS)
    assert dn_widths[2] == pytest.approx(reset + 94 * PS, abs=0.01 * PS)
    assert up_widths[2] == pytest.approx(reset, abs=0.01 * PS)
    assert up_starts[2] + up_widths[2] == pytest.approx(dn_starts[2] + dn_widths[2], abs=0.01 * PS)


def square_current(amplitudes, widths, first, period, step=0.5e-12):
    time = np.arange(0, first + len(amplitudes) * period, step)
    current = np.zeros_like(time)
    for index, (amplitude, width) in enumerate(zip(amplitudes, widths)):
        start = first + index * period
        current[(time >= start) & (time < start + width)] = amplitude
    return time, current


def test_cycle_charges_and_slopes():
    report("35 uA pulses of 56 + e ps give 35 uA per ps of error in both directions")
    errors = [0, 0, 10, -10, 94, -94]
    amplitudes = [0, 0, 35e-6, -35e-6, 35e-6, -35e-6]
    widths = [1e-12, 1e-12, 10e-12, 10e-12, 94e-12, 94e-12]
    time, current = square_current(amplitudes, widths, first=1e-9, period=4e-9)
    charges = pump_dc.cycle_charges(time, current, len(errors), first=1e-9, period=4e-9)
    femto = np.array(charges) * 1e15
    assert femto[2] == pytest.approx(0.35, rel=0.01)
    assert femto[5] == pytest.approx(-3.29, rel=0.01)
    slopes = pump_dc.charge_slopes(charges[1:], errors[1:])
    assert slopes[10] * 1e18 == pytest.approx(35, rel=0.01)
    assert slopes[94] * 1e18 == pytest.approx(35, rel=0.01)

    report("a short up side lowers the slope, and a cycle outside the record fails")
    amplitudes[4] = 0.8 * 35e-6
    time, current = square_current(amplitudes, widths, first=1e-9, period=4e-9)
    slopes = pump_dc.charge_slopes(pump_dc.cycle_charges(time, current, 6, first=1e-9, period=4e-9)[1:], errors[1:])
    assert slopes[94] * 1e18 == pytest.approx(0.9 * 35, rel=0.01)
    with pytest.raises(ValueError):
        pump_dc.cycle_charges(time, current, 7, first=1e-9, period=4e-9)
    with pytest.raises(ValueError, match="pair"):
        pump_dc.charge_slopes([1.0, 2.0], [10, 94])


def test_pump_worst_mismatch_in_the_window():
    report("the worst mismatch inside vmid +-0.13 V, in either order, ignoring points outside")
    points = [(0.15, 40e-6, 30e-6), (0.25, 35e-6, 34e-6), (0.35, 35e-6, 35e-6), (0.45, 34.5e-6, 35e-6)]
    expected = 100 * 1e-6 / 34.5e-6
    assert pump_dc.worst_mismatch(points, 0.35) == pytest.approx(expected)
    assert pump_dc.worst_mismatch(points[::-1], 0.35) == pytest.approx(expected)
    with pytest.raises(ValueError):
        pump_dc.worst_mismatch(points, 0.9)


# PFD

def test_reset_overlap_and_swapped_edges():
    report("overlap of up and dn is the later rise to the earlier fall")
    found = {"up_rise1": 1.000e-9, "up_fall1": 1.060e-9, "dn_rise1": 1.010e-9, "dn_fall1": 1.062e-9}
    assert pfd_window.reset_overlap(found, 1) == pytest.approx(50 * PS, abs=0.01 * PS)
    swapped = {"up_rise1": 1.010e-9, "up_fall1": 1.062e-9, "dn_rise1": 1.000e-9, "dn_fall1": 1.060e-9}
    assert pfd_window.reset_overlap(swapped, 1) == pytest.approx(50 * PS, abs=0.01 * PS)


def test_lead_lag_errors_found_per_cycle():
    report("a lead set at zero error and a lag missing at -90 ps are both caught")
    cases = ((0, 0, 0), (90, 1, 0), (-90, 0, 1))
    right = {"lead0": 0.0, "lag0": 0.0, "lead1": 0.7, "lag1": 0.0, "lead2": 0.0, "lag2": 0.7}
    assert pfd_window.lead_lag_errors(right, 0.7, cases)[0] == []
    wrong = dict(right, lead0=0.7, lag2=0.1)
    errors, levels = pfd_window.lead_lag_errors(wrong, 0.7, cases)
    assert errors == [0, 2]
    assert levels[0] == (1, 0) and levels[2] == (0, 0)


def test_pfd_clock_edges():
    report("the reference clock rises at each start and stays high half a period")
    text = pfd_window.edge_pwl([1e-9, 5e-9])
    values = text[4:-1].split()
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times)
    assert times[2] == pytest.approx(1e-9 + pfd_window.EDGE, abs=0.01 * PS)
    assert times[3] == pytest.approx(1e-9 + pfd_window.PERIOD / 2, abs=0.01 * PS)


# divider

def test_divider_segments_and_phase():
    report("segments follow each other and the ring phase rises at 2 pi f in each")
    segments = [divider.Segment("a", 0, 4e9, 1), divider.Segment("b", 4, 2.3e9, 2)]
    stop = divider.plan(segments)
    assert segments[1].start == pytest.approx(segments[0].end, abs=0.01 * PS)
    assert stop == pytest.approx(segments[1].end, abs=0.01 * PS)
    assert segments[1].release - segments[1].start == pytest.approx(divider.HOLD, abs=1 * PS)
    assert segments[0].end - segments[0].release > 12 / 4e9
    values = [float(value) for value in divider.phase_pwl(segments)[4:-1].split()]
    times, phases = values[0::2], values[1::2]
    slopes = np.diff(phases) / np.diff(times)
    assert slopes == pytest.approx([2 * math.pi * 4e9, 2 * math.pi * 2.3e9], rel=1e-6)


def test_divider_second_release_at_the_same_phase():
    report("a release at the phase of an earlier one lies an even number of ring cycles after it")
    segments = [divider.Segment("a", 2, 4e9, 2), divider.Segment("b", 0, 4e9, 1),
                divider.Segment("c", 2, 4e9, 1, same_phase_as="a")]
    divider.plan(segments)
    cycles = (segments[2].release - segments[0].release) * 4e9
    assert cycles == pytest.approx(round(cycles), abs=0.01)
    assert round(cycles) % 2 == 0
    assert segments[2].release >= segments[2].start + divider.HOLD - 1 * PS

    report("a segment at another frequency in between is refused")
    segments = [divider.Segment("a", 2, 4e9, 2), divider.Segment("b", 0, 6.5e9, 1),
                divider.Segment("c", 2, 4e9, 1, same_phase_as="a")]
    with pytest.raises(ValueError):
        divider.plan(segments)


def test_divider_reset_is_low_at_the_start():
    report("rstb starts low, rises at each release and falls at each next segment")
    segments = [divider.Segment("a", 0, 4e9, 1), divider.Segment("b", 1, 4e9, 1)]
    divider.plan(segments)
    values = divider.rstb_pwl(segments)[4:-1].split()
    levels = values[1::2]
    assert levels[:3] == ["0", "0", "{vdd}"]
    assert levels.count("{vdd}") == 3


def test_divider_ratio_from_fb_edges():
    report("fb edges 16 input cycles apart give 16, too few edges give none")
    edges = 1e-9 + np.arange(3) * 16 / 4e9
    assert divider.ratios_after(edges, 4e9, 2) == pytest.approx([16, 16])
    assert divider.ratios_after(edges, 4e9, 3) is None
    assert divider.ratios_after(edges, 2e9, 1) == pytest.approx([8])


# output buffer

def test_outbuf_drive_is_a_half_duty_trapezoid():
    report("the ring drive starts at its mean and has 50 % duty at 5 GHz")
    values = outbuf_duty.shape_pwl(5.0, 4)[4:-1].split()
    times = np.array([float(value[:-1]) for value in values[0::2]]) * PS
    levels = np.array([float(value) for value in values[1::2]])
    assert levels[0] == 0.5
    grid = np.arange(times[0], times[-1], 0.1 * PS)
    wave = np.interp(grid, times, levels)
    starts, duties = measure.cycle_duty_percent(grid, wave, 0.5)
    assert duties == pytest.approx(50.0, abs=0.05)
    assert np.diff(starts) == pytest.approx(200 * PS, abs=0.2 * PS)


def test_outbuf_final_duty_needs_enough_cycles():
    report("the final duty is the mean of the last cycles and needs twice as many")
    duties = [60.0] * 20 + [50.0] * 20
    assert outbuf_duty.final_duty(duties, count=20) == pytest.approx(50.0)
    with pytest.raises(spicerun.SimulationError):
        outbuf_duty.final_duty(duties[:39], count=20)


def test_operating_point_shunt_ladder(tmp_path, monkeypatch):
    report("a failed operating point runs again with ever smaller shunts, and fails when all do")
    deck = tmp_path / "op.sp"
    deck.write_text("* op\nr1 a 0 1k\n\n.control\nop\n.endc\n.end\n")
    tried = []

    def fake_run(path, run_dir, may_fail=()):
        text = Path(path).read_text()
        tried.append(text)
        if "rshunt=1e+12" not in text:
            raise spicerun.SimulationError(f"no operating point in {Path(path).name}")
        return "ok = 1\n"

    monkeypatch.setattr(spicerun, "run", fake_run)
    assert spicerun.run_operating_point(deck, tmp_path) == "ok = 1\n"
    assert len(tried) == 3
    assert "rshunt" not in tried[0]
    assert ".option rshunt=1e+14\n.control" in tried[1]
    assert ".option rshunt=1e+12\n.control" in tried[2]

    tried.clear()
    with pytest.raises(spicerun.SimulationError, match="op.sp"):
        spicerun.run_operating_point(deck, tmp_path, shunts=(1e14,))
    assert len(tried) == 2
