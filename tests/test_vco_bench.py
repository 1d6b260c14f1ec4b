"""Functions of the vco bench"""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402

LEAF = """\
.subckt leaf a b vdd vss
N1 a b vss vss nmos_slvt l=40n nfin=4
N2 b b vdd vdd pmos_slvt l=40n
+ nfin=2
.ends
"""

TOP = """\
.subckt top in out vdd vss
x1 in mid vdd vss leaf
x2 mid out vdd vss leaf
.ends
"""


def test_read_netlist_follows_includes(tmp_path):
    print("includes are expanded in place, relative to the including file")
    (tmp_path / "leaf.spice").write_text(LEAF)
    (tmp_path / "all.spice").write_text('* cells\n.include "leaf.spice"\n' + TOP)
    text = vco.read_netlist(tmp_path / "all.spice")
    assert ".subckt leaf" in text and ".subckt top" in text
    assert text.index(".subckt leaf") < text.index(".subckt top")


def test_read_netlist_missing_include_fails(tmp_path):
    print("a missing included file fails")
    (tmp_path / "all.spice").write_text(".include nothere.spice\n")
    with pytest.raises(vco.BenchError):
        vco.read_netlist(tmp_path / "all.spice")


def test_parse_subckts_joins_continuations():
    print("ports, cards and continuation lines of two subckts")
    subckts = vco.parse_subckts(LEAF + TOP)
    assert subckts["leaf"][0] == ["a", "b", "vdd", "vss"]
    assert subckts["leaf"][1][1][-1] == "nfin=2"
    assert len(subckts["top"][1]) == 2


@pytest.mark.parametrize("text", [
    ".subckt leaf a b\nN1 a b 0 0 nmos_slvt\n",
    ".ends\n",
    ".subckt one a\n.subckt two b\n.ends\n.ends\n",
    "+ nfin=2\n",
])
def test_parse_subckts_garbled_fails(text):
    print("an unclosed, unopened or nested subckt, or a stray continuation, fails")
    with pytest.raises(vco.BenchError):
        vco.parse_subckts(text)


def test_flatten_names_nets_from_the_top():
    print("device nets are mapped through two levels")
    subckts = vco.parse_subckts(LEAF + TOP)
    devices = vco.flatten(subckts, "top", "xt", ["vin", "vout", "vdd", "0"])
    assert len(devices) == 4
    first = devices[0]
    assert (first.drain, first.gate, first.source) == ("vin", "xt.mid", "0")
    assert first.local == ("a", "b", "vss")
    assert first.probe == "n.xt.x1.n1"
    second_pmos = devices[3]
    assert second_pmos.pmos and (second_pmos.drain, second_pmos.source) == ("vout", "vdd")


def test_flatten_unknown_cell_or_wrong_nets_fails():
    print("an unknown cell or a wrong net count fails")
    subckts = vco.parse_subckts(LEAF + TOP)
    with pytest.raises(vco.BenchError):
        vco.flatten(subckts, "other", "x", ["a"])
    with pytest.raises(vco.BenchError):
        vco.flatten(subckts, "leaf", "x", ["a", "b", "vdd"])


def test_match_sources_by_nets():
    print("rows find their devices by drain, gate and source; a row with none fails")
    devices = vco.flatten(vco.parse_subckts(LEAF + TOP), "top", "xt", ["vin", "vout", "vdd", "0"])
    rows = vco.match_sources(devices, (("leaf", "sink", None, "b", "vss"),))
    assert len(rows[0][2]) == 2
    with pytest.raises(vco.BenchError):
        vco.match_sources(devices, (("leaf", "missing", "a", "a", "vss"),))


def test_margin_sign_of_nmos_and_pmos():
    print("Vds and margin for an NMOS and a PMOS, 0.30 V and 0.20 V")
    nmos = vco.Device("x", "n1", "c", "d", "g", "s", "nmos_slvt", ("d", "g", "s"))
    pmos = vco.Device("x", "n2", "c", "d", "g", "s", "pmos_slvt", ("d", "g", "s"))
    voltages = {"d": 0.35, "s": 0.05}
    assert vco.margin(nmos, voltages, 0.2) == pytest.approx((0.30, 0.10))
    voltages = {"d": 0.45, "s": 0.65}
    assert vco.margin(pmos, voltages, 0.15) == pytest.approx((0.20, 0.05))


def test_headroom_keeps_the_worst_device_in_either_order():
    print("the worst of two devices in a row, listed both ways round")
    first = vco.Device("x", "n1", "c", "d1", "g", "0", "nmos_slvt", ("d1", "g", "vss"))
    second = vco.Device("x", "n2", "c", "d2", "g", "0", "nmos_slvt", ("d2", "g", "vss"))
    voltages = {"d1": 0.30, "d2": 0.25, "0": 0.0}
    vdssat = {first: 0.15, second: 0.15}
    current = {first: 1e-4, second: 1e-4}
    for order in ([first, second], [second, first]):
        table = vco.headroom([("c", "sink", order)], voltages, vdssat, current)
        assert table == [("c", "sink", 2, pytest.approx(0.25), 0.15, pytest.approx(0.10))]


def test_headroom_leaves_out_devices_switched_off():
    print("a device with no current is left out, and a row with none conducting fails")
    on = vco.Device("x", "n1", "c", "d1", "g", "0", "nmos_slvt", ("d1", "g", "vss"))
    off = vco.Device("x", "n2", "c", "d2", "g", "0", "nmos_slvt", ("d2", "g", "vss"))
    voltages = {"d1": 0.30, "d2": 0.05, "0": 0.0}
    vdssat = {on: 0.15, off: 0.15}
    table = vco.headroom([("c", "sink", [on, off])], voltages, vdssat, {on: 1e-4, off: 1e-12})
    assert table == [("c", "sink", 1, pytest.approx(0.30), 0.15, pytest.approx(0.15))]
    with pytest.raises(vco.BenchError):
        vco.headroom([("c", "sink", [off])], voltages, vdssat, {off: 0.0})


def test_device_copies_read_from_m():
    print("m of a device card, 1 without one, and a bad m fails")
    card = "n1 d g s vss nmos_slvt l=20n nfin=4".split()
    assert vco.device_copies(card) == 1
    assert vco.device_copies(card + ["m=4"]) == 4
    for bad in (["m=0"], ["m={k}"], ["m=2", "m=3"]):
        with pytest.raises(vco.BenchError):
            vco.device_copies(card + bad)


def test_headroom_counts_every_copy():
    print("a device with m=4 counts as four conducting devices")
    merged = vco.Device("x", "n1", "c", "d1", "g", "0", "nmos_slvt", ("d1", "g", "vss"), 4)
    table = vco.headroom([("c", "sink", [merged])], {"d1": 0.30, "0": 0.0}, {merged: 0.15}, {merged: 1e-4})
    assert table == [("c", "sink", 4, pytest.approx(0.30), 0.15, pytest.approx(0.15))]


def test_stack_pairs_same_for_m_and_separate_devices():
    print("one device with m=4 gives the stack figures of four separate devices")
    separate = [vco.Device("x", f"n{index}", "c", "d", "g", "0", "nmos_slvt", ("d", "g", "vss")) for index in range(4)]
    merged = vco.Device("x", "n0", "c", "d", "g", "0", "nmos_slvt", ("d", "g", "vss"), 4)
    apart = {key: value for index in range(4) for key, value in
             ((f"g{index}", 2e-3), (f"o{index}", 1e-4), (f"i{index}", 1e-4))}
    together = {"g0": 2e-3, "o0": 1e-4, "i0": 1e-4}
    pairs, count, position = vco.stack_pairs([[separate]], apart, 0)
    merged_pairs, merged_count, merged_position = vco.stack_pairs([[[merged]]], together, 0)
    assert (count, position) == (4, 4)
    assert (merged_count, merged_position) == (4, 1)
    assert merged_pairs[0] == pytest.approx(pairs[0])
    assert pairs[0] == pytest.approx((8e-3, 4e-4))


LEVEL = """\
* VCO core

.subckt vco vctrl vdd vss
xvi vctrl ivi vdd vss vi
xmult ivi iring vdd vss mult
xrep iring vdd vss replica
.ends vco
"""

CELLS = """\
.subckt vi vctrl iout vdd vss
.ends
.subckt mult iin iout vdd vss
.ends
.subckt replica iin vdd vss
.ends
"""


def test_metered_level_splits_supplies_and_meters():
    print("vi and mult move to their own supply and their outputs gain a meter")
    text, inner = vco.metered_level(LEVEL, vco.parse_subckts(CELLS))
    assert inner == ["ivi", "iring"]
    assert ".subckt vco_metered vctrl vdd vss vdd_vimult vdd_ring ivi_meter ivi iring_meter iring" in text
    assert "xvi vctrl ivi_meter vdd_vimult vss vi" in text
    assert "xmult ivi iring_meter vdd_vimult vss mult" in text
    assert "xrep iring vdd_ring vss replica" in text


def test_metered_level_without_mult_fails():
    print("a level without the mult fails")
    level = LEVEL.replace("xmult ivi iring vdd vss mult\n", "")
    with pytest.raises(vco.BenchError):
        vco.metered_level(level, vco.parse_subckts(CELLS))


def test_measures_read_max_and_min_lines():
    print("measures with and without 'at=', and a garbled line left out")
    log = ("w0_top              =  6.873925e-01 at=  1.656560e-09\n"
           "w0_first = 1.5e-09\n"
           "w0_bad = 3 at= 2 more\n")
    assert vco.measures(log) == {"w0_top": 0.6873925, "w0_first": 1.5e-09}


def window_log(first, period, cycles, top=0.70, bottom=0.40, index=0):
    return {f"w{index}_first": first, f"w{index}_second": first + period,
            f"w{index}_last": first + cycles * period, f"w{index}_top": top, f"w{index}_bottom": bottom}


def test_window_results_frequency_and_swing():
    print("a 250 ps period over 5 cycles is 4 GHz with a 0.3 V swing")
    found = window_log(1e-9, 250e-12, 5)
    [(frequency, swing)] = vco.window_results(found, 1)
    assert frequency == pytest.approx(4e9)
    assert swing == pytest.approx(0.30)


def test_window_results_failures():
    print("a missing measure, no oscillation, too few cycles or a drifting period fails")
    found = window_log(1e-9, 250e-12, 5)
    del found["w0_bottom"]
    with pytest.raises(vco.BenchError):
        vco.window_results(found, 1)
    with pytest.raises(vco.BenchError):
        vco.window_results(window_log(1e-9, 0.0, 5), 1)
    with pytest.raises(vco.BenchError):
        vco.window_results(window_log(1e-9, 250e-12, 2), 1)
    drifting = window_log(1e-9, 250e-12, 5)
    drifting["w0_last"] = 1e-9 + 5 * 260e-12
    with pytest.raises(vco.BenchError):
        vco.window_results(drifting, 1)


def test_plan_lays_windows_on_a_picosecond_grid():
    print("windows follow each other, the first and a band change settle longer than a vctrl step")
    windows = [vco.Window(0, 0.0), vco.Window(0, 0.13), vco.Window(8, 0.0)]
    end = vco.plan(windows, 1.5)
    assert windows[0].settle - windows[0].start == pytest.approx(vco.START_SETTLE)
    assert windows[1].settle - windows[1].start == pytest.approx(vco.VCTRL_SETTLE)
    assert windows[2].settle - windows[2].start == pytest.approx(vco.BAND_SETTLE)
    assert windows[1].start == windows[0].end and windows[2].start == windows[1].end
    assert end == windows[2].end
    for window in windows:
        assert abs(window.end * 1e12 - round(window.end * 1e12)) < 1e-6
    # the slower band 0 gets the longer measurement span
    assert (windows[0].end - windows[0].settle) > (windows[2].end - windows[2].settle)


def test_stepped_source_changes_only_on_a_change():
    print("one tanh step for each change of value")
    windows = [vco.Window(0, 0.0, start=0.3e-9), vco.Window(0, 0.13, start=2e-9), vco.Window(3, 0.13, start=4e-9)]
    text = vco.stepped(windows, lambda w: w.offset)
    assert text.startswith("v = 0 + ") and text.count("tanh") == 1 and "0.065" in text
    assert vco.stepped(windows, lambda w: w.band).count("tanh") == 1


def test_log_slope_known_and_bad():
    print("a tenfold rise over 0.2 V is ln 10 / 0.2 per volt")
    assert vco.log_slope(1.0, 10.0, 0.1) == pytest.approx(math.log(10) / 0.2)
    with pytest.raises(vco.BenchError):
        vco.log_slope(-1.0, 10.0, 0.1)


def test_gains_of_a_power_law():
    print("I = I0 exp(0.9 v) and f = c I^0.95 give alpha 0.95, kappa 0.9, Kvco/f 0.855")
    current = {(5, round(offset / 100, 3)): 1e-4 * math.exp(0.9 * offset / 100) for offset in range(-15, 16)}

    def frequency(amps):
        return 3e13 * amps ** 0.95

    for offset in (-0.13, 0.0, 0.13):
        alpha, kappa, kvco_over_f = vco.gains(current, frequency, 5, offset)
        assert alpha == pytest.approx(0.95, rel=1e-6)
        assert kappa == pytest.approx(0.9, rel=1e-6)
        assert kvco_over_f == pytest.approx(0.855, rel=1e-6)


def test_gains_of_a_falling_current_fail():
    print("a ring current that falls with vctrl fails")
    current = {(0, round(offset / 100, 3)): 1e-4 * (1 - offset / 100) for offset in range(-15, 16)}
    with pytest.raises(vco.BenchError):
        vco.gains(current, lambda amps: 1e13 * amps, 0, 0.0)


def test_pull_ratios_and_worst_in_either_order():
    print("pull over step of each band, and the worst found whichever band holds it")
    mid = [3.0, 3.3, 3.7, 4.0]
    low = [2.6, 2.9, 3.3, 3.5]
    high = [3.4, 3.7, 4.1, 4.5]
    ratios = vco.pull_ratios([0, 1, 2], low, mid, high)
    assert ratios == {0: pytest.approx(0.8 / 0.3), 1: pytest.approx(0.8 / 0.4), 2: pytest.approx(0.8 / 0.3)}
    assert min(ratios, key=ratios.get) == 1
    narrow_first = vco.pull_ratios([0, 1, 2], [2.9, 2.9, 3.3, 3.5], mid, high)
    assert min(narrow_first, key=narrow_first.get) == 0
    assert narrow_first[0] == pytest.approx(0.5 / 0.3)
    assert vco.pull_ratios([30, 31], [0.0] * 32, [float(band) for band in range(32)],
                           [2.0] * 32) == {30: pytest.approx(2.0)}


def test_pull_ratios_failures():
    print("a band slower than the one below, or only band 31, fails")
    with pytest.raises(vco.BenchError):
        vco.pull_ratios([0], [2.0, 2.0], [3.0, 2.9], [4.0, 4.0])
    with pytest.raises(vco.BenchError):
        vco.pull_ratios([31], [0.0] * 32, [1.0] * 32, [2.0] * 32)


def test_coverage_bands_at_a_gap():
    print("the band that ends the coverage is the last before a gap")
    low = [2.0, 2.5, 3.0, 4.5]
    high = [2.8, 3.3, 3.8, 5.5]
    assert vco.coverage_bands([0, 1, 2, 3], low, high) == (0, 2)
    assert vco.coverage_bands([1, 2], low, high) == (1, 2)


def test_relative_error_sign():
    print("an estimate 1 % high gives +1 %, 1 % low gives -1 %")
    assert vco.relative_error_pct(3.03, 3.0) == pytest.approx(1.0)
    assert vco.relative_error_pct(2.97, 3.0) == pytest.approx(-1.0)
    with pytest.raises(vco.BenchError):
        vco.relative_error_pct(1.0, 0.0)


def test_branch_noise_known_value():
    print("two branches of 10 mS at 2 mA and 125 C")
    kelvin = 398.15
    single = 4 * vco.BOLTZMANN * kelvin * 10e-3 / 2e-3 ** 2
    assert single == pytest.approx(5.5e-16, rel=0.01)
    assert vco.branch_noise([(10e-3, 2e-3), (10e-3, 2e-3)], kelvin) == pytest.approx(2 * single)
    with pytest.raises(vco.BenchError):
        vco.branch_noise([(10e-3, 0.0)], kelvin)


def test_read_sweep_missing_or_garbled(tmp_path):
    print("a sweep file that is missing, cut off, garbled or of the wrong width fails")
    with pytest.raises(vco.BenchError):
        vco.read_sweep(tmp_path / "none.txt")
    cases = {
        "garbled": " v-sweep ring\n-0.15 7.2e-05\n-0.14 x\n",
        "cut": " v-sweep ring\n-0.15 7.2e-05\n-0.14 7.3e",
        "headless": "-0.15 7.2e-05\n-0.14 7.3e-05\n",
        "wide": " v-sweep ring other\n-0.15 7.2e-05 1\n",
        "short": " v-sweep ring\n-0.15\n",
        "nan": " v-sweep ring\n-0.15 nan\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(vco.BenchError):
            vco.read_sweep(path)
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep ring\n-0.15 7.2e-05\n-0.14 7.3e-05\n")
    assert vco.read_sweep(good) == [(-0.15, 7.2e-05), (-0.14, 7.3e-05)]


def test_noise_groups_by_cell_and_nets():
    print("each branch of the current path is found by its cell and nets")
    def device(cell, drain, gate, source="vss"):
        return vco.Device("x", f"n{cell}{drain}{gate}", cell, drain, gate, source, "nmos_slvt", (drain, gate, source))
    devices = [device("vi", "iout", "pg"), device("vi", "nx", "nx"), device("mult", "iin", "iin", "vdd"),
               device("mult", "iout", "iin", "vdd"), device("replica", "iin", "vbn"),
               device("delay_cell", "tail", "vbn"), device("delay_cell", "outp", "inn", "tail")]
    groups = {name: (members, reference) for name, members, reference in vco.noise_groups(devices)}
    assert [member.local for member in groups["V-I output and mult input"][0]] == [
        ("iout", "pg", "vss"), ("iin", "iin", "vdd")]
    assert groups["V-I output and mult input"][1] == "vi"
    assert len(groups["mult output"][0]) == 1 and len(groups["vbn diode"][0]) == 1
    assert [member.local[0] for member in groups["ring tails"][0]] == ["tail"]


def test_sweep_offsets_cover_every_point_the_gains_use():
    print("the swept offsets hold each end and the middle of the window, a step either side")
    swept = set(vco.sweep_offsets())
    for offset in (-vco.WINDOW, 0.0, vco.WINDOW):
        for side in (-vco.DELTA, 0.0, vco.DELTA):
            assert round(offset + side, 3) in swept
    assert -vco.SWEEP in swept and vco.SWEEP in swept and len(swept) == 31


def test_stacks_follow_the_gate_down_to_the_rail():
    print("parallel stacks on one gate fold into one stack of levels, top first")
    def device(name, drain, gate, source):
        return vco.Device("x", name, "mult", drain, gate, source, "pmos_slvt", (drain, gate, source))
    devices = [device("nu1a", "iout", "g0", "du0"), device("nu1b", "du0", "g0", "vdd"),
               device("nu2a", "iout", "g0", "du0"), device("nu2b", "du0", "g0", "vdd"),
               device("nu3", "iout", "g1", "vdd")]
    found = vco.stacks([devices[0], devices[2], devices[4]], devices)
    assert sorted([[sorted(d.name for d in level) for level in levels] for levels in found]) == [
        [["nu1a", "nu2a"], ["nu1b", "nu2b"]], [["nu3"]]]


def test_stack_gm_of_one_level_and_of_a_stack():
    print("a single level keeps its summed gm, and a triode device below degenerates the top")
    assert vco.stack_gm([[(1e-3, 1e-4), (2e-3, 2e-4)]]) == pytest.approx(3e-3)
    # square law: top at 0.707 k Veff, bottom in triode at 0.293 k Veff with gds 0.707 k Veff
    k, veff = 1e-2, 0.1
    top = (0.7071 * k * veff, 0.0)
    bottom = (0.2929 * k * veff, 0.7071 * k * veff)
    assert vco.stack_gm([[top], [bottom]]) == pytest.approx(0.5 * k * veff, rel=1e-3)


def test_band_shape_of_a_power_law_and_a_quartic():
    print("f = c I^0.8 gives slope 0.8 alone, a quartic in ln I through five points is found exactly")
    currents = [2.0e-3, 2.5e-3, 3.2e-3]
    coefficients = vco.band_shape(currents, [1e12 * amps ** 0.8 for amps in currents], 1)
    assert coefficients == pytest.approx((0.8, 0.0), abs=1e-9)
    currents = [2.0e-3, 2.1e-3, 2.5e-3, 2.9e-3, 3.0e-3]
    truth = (0.7, 0.5, -2.0, 6.0)
    frequencies = [4e9 * math.exp(sum(value * x ** (power + 1) for power, value in enumerate(truth)))
                   for x in (math.log(amps / 2.5e-3) for amps in currents)]
    assert vco.band_shape(currents, frequencies, 2) == pytest.approx(truth, rel=1e-6)
    relation = vco.band_relation([2.5e-3] * 32, [4e9] * 32, {7: vco.band_shape(currents, frequencies, 2)})
    for amps, hz in zip(currents, frequencies):
        assert relation(7, amps) == pytest.approx(hz, rel=1e-9)


def test_band_shape_of_a_falling_band():
    print("f = c I^-0.5 gives slope -0.5, so a falling band reads a negative Kvco/f")
    currents = [2.0e-3, 2.5e-3, 3.2e-3]
    coefficients = vco.band_shape(currents, [1e8 * amps ** -0.5 for amps in currents], 1)
    assert coefficients == pytest.approx((-0.5, 0.0), abs=1e-9)
    current = {(9, round(offset / 100, 3)): 1e-4 * math.exp(offset / 100) for offset in range(-15, 16)}
    relation = vco.band_relation([1e-4] * 32, [4e9] * 32, {9: coefficients})
    _, _, kvco_over_f = vco.gains(current, lambda amps: relation(9, amps), 9, 0.0)
    assert kvco_over_f == pytest.approx(-0.5, rel=1e-6)


def test_band_shape_failures():
    print("points out of order, a bad centre or a zero fail")
    with pytest.raises(vco.BenchError):
        vco.band_shape([2.5e-3, 2.0e-3, 3.2e-3], [3e9, 3.5e9, 4e9], 1)
    with pytest.raises(vco.BenchError):
        vco.band_shape([2.0e-3, 2.5e-3], [3e9, 3.5e9], 2)
    with pytest.raises(vco.BenchError):
        vco.band_shape([2.0e-3], [3e9], 0)
    with pytest.raises(vco.BenchError):
        vco.band_shape([0.0, 2.5e-3, 3.2e-3], [3e9, 3.5e9, 4e9], 1)


def test_shape_offsets_pair_each_end_of_the_window():
    print("the pairs straddle vmid +-0.13 V by DELTA, the points the gains read there")
    assert vco.SHAPE_OFFSETS == (-0.14, -0.12, 0.0, 0.12, 0.14)


def test_shape_at_interpolates_and_holds():
    print("linear in the band code between measured bands, held beyond them, in either order")
    shapes = {20: (0.9, 0.2), 10: (0.7, -0.2)}
    assert vco.shape_at(shapes, 15) == pytest.approx((0.8, 0.0))
    assert vco.shape_at(shapes, 12) == pytest.approx((0.74, -0.12))
    assert vco.shape_at(shapes, 3) == (0.7, -0.2)
    assert vco.shape_at(shapes, 31) == (0.9, 0.2)
    assert vco.shape_at({8: (0.8, 0.1)}, 30) == (0.8, 0.1)
    with pytest.raises(vco.BenchError):
        vco.shape_at({}, 5)


def test_band_relation_gives_the_in_band_gain_not_the_curve():
    print("a band following I^0.8 inside itself gives Kvco/f 0.8 kappa, whatever the curve across bands")
    kappa = 1.0
    current = {(band, round(offset / 100, 3)): 1e-4 * (8 + band) * math.exp(kappa * offset / 100)
               for band in range(32) for offset in range(-15, 16)}
    middle_current = [current[(band, 0.0)] for band in range(32)]
    middle_hz = [1e13 * amps for amps in middle_current]
    relation = vco.band_relation(middle_current, middle_hz, {5: (0.8, 0.0), 25: (0.8, 0.0)})
    assert relation(12, middle_current[12]) == pytest.approx(middle_hz[12])
    for offset in (-0.13, 0.0, 0.13):
        alpha, found_kappa, kvco_over_f = vco.gains(current, lambda amps: relation(12, amps), 12, offset)
        assert alpha == pytest.approx(0.8, rel=1e-6)
        assert found_kappa == pytest.approx(kappa, rel=1e-6)
        assert kvco_over_f == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(vco.BenchError):
        relation(12, 0.0)


def test_shape_bands_at_the_ends_and_the_worst():
    print("lowest and highest selectable band and the expected worst, once each")
    assert vco.shape_bands([4, 5, 6, 9, 10, 11, 14], 9) == [4, 9, 14]
    assert vco.shape_bands([4, 5, 6, 9, 10, 11, 14], 4) == [4, 14]
    assert vco.shape_bands([7], 7) == [7]
    with pytest.raises(vco.BenchError):
        vco.shape_bands([], 3)
    with pytest.raises(vco.BenchError):
        vco.shape_bands([4, 5, 6], 8)


def test_likely_worst_follows_the_uneven_step():
    print("equal pulls: the band with the largest step to the next is the worst, wherever it lies")
    current = {(band, offset): 1e-4 * (8 + band) * (1 + offset) for band in range(32)
               for offset in (-vco.WINDOW, 0.0, vco.WINDOW)}
    for wide in (3, 6):
        mid = [2.0 + 0.1 * band + (0.05 if band > wide else 0.0) for band in range(32)]
        assert vco.likely_worst([2, 3, 4, 5, 6, 7], current, mid) == wide
    with pytest.raises(vco.BenchError):
        vco.likely_worst([31], current, [float(band) for band in range(32)])
    falling = [2.0 + 0.1 * band for band in range(32)]
    falling[5] = 2.3
    with pytest.raises(vco.BenchError):
        vco.likely_worst([4, 5], current, falling)


def test_plan_sizes_windows_from_an_estimate():
    print("with an estimate a window holds its cycles at KNOWN_MARGIN of it, and a zero estimate fails")
    windows = [vco.Window(10, 0.0), vco.Window(10, 0.13)]
    vco.plan(windows, 1.0, estimate=lambda window: 4e9 if window.offset else 2e9)
    assert windows[0].end - windows[0].settle == pytest.approx((vco.CYCLES + 1.5) / (vco.KNOWN_MARGIN * 2e9),
                                                               abs=1e-12)
    assert windows[1].end - windows[1].settle == pytest.approx((vco.CYCLES + 1.5) / (vco.KNOWN_MARGIN * 4e9),
                                                               abs=1e-12)
    with pytest.raises(vco.BenchError):
        vco.plan([vco.Window(3, 0.0)], 1.0, estimate=lambda window: 0.0)


def test_window_result_marks_an_unsettled_window():
    print("a drifting period or too few cycles is Unsettled, no oscillation is not")
    drifting = window_log(1e-9, 250e-12, 5)
    drifting["w0_last"] = 1e-9 + 5 * 260e-12
    with pytest.raises(vco.Unsettled):
        vco.window_result(drifting, 0)
    with pytest.raises(vco.Unsettled):
        vco.window_result(window_log(1e-9, 250e-12, 2), 0)
    with pytest.raises(vco.BenchError) as stopped:
        vco.window_result(window_log(1e-9, 0.0, 5), 0)
    assert not isinstance(stopped.value, vco.Unsettled)
    assert vco.window_result(window_log(1e-9, 200e-12, 10, index=3), 3) == (pytest.approx(5e9), pytest.approx(0.3))


class FakeCore:
    """Stands in for Core: each run's log gives the period that its hold length maps to"""

    def __init__(self, periods):
        self.periods = periods
        self.runs = []
        self.vdd = 0.7
        self.inner = ["ivi", "iring"]

    def includes(self):
        return []

    def run(self, name, text):
        self.runs.append(name)
        stop = float(re.search(r"^tran \S+ (\d+)p", text, re.M).group(1)) * 1e-12
        first, drifted = self.periods[round(stop * 1e9)]
        start = float(re.search(r"w0_first .* from=(\d+)p", text).group(1)) * 1e-12
        log = window_log(start + 10e-12, first, 20)
        log["w0_last"] = start + 10e-12 + 20 * drifted
        return "\n".join(f"{name} = {value:.6e}" for name, value in log.items())


def test_held_frequencies_rerun_until_settled():
    print("a point drifting at 16 ns runs again at 32 ns and gives its settled 4 GHz figure")
    core = FakeCore({16: (250e-12, 255e-12), 32: (250e-12, 250e-12)})
    [(frequency, swing)] = vco.held_frequencies(core, [(5, 0.13)])
    assert frequency == pytest.approx(4e9) and swing == pytest.approx(0.3)
    assert core.runs == ["held0_16ns", "held0_32ns"]


def test_held_frequencies_fail_past_the_longest_hold():
    print("a point still drifting at the longest hold fails after a bounded number of runs")
    core = FakeCore({length: (250e-12, 255e-12) for length in (16, 32, 48)})
    with pytest.raises(vco.BenchError):
        vco.held_frequencies(core, [(5, 0.0)])
    assert len(core.runs) == round(vco.MAX_HOLD / vco.HOLD)
    with pytest.raises(vco.BenchError):
        vco.held_frequencies(core, [(5, 0.0)], hold=vco.HOLD_SPAN)


def test_held_frequencies_start_from_the_operating_point():
    print("a held deck holds its band and vctrl from time zero, with the ring kicked and measured at the end")
    deck = vco.transient_deck(FakeCore({}), [vco.Window(5, 0.13, 0.0, vco.HOLD - vco.HOLD_SPAN, vco.HOLD)], "held")
    assert "tanh" not in deck and "boffset offset 0 v = 0.13\n" in deck
    assert ".ic v(outp)={vdd} v(outn)={vdd-0.3}" in deck
    assert "from=11000p to=16000p" in deck and "tran 2.000e-12 16000p" in deck


def test_ring_frequencies_hold_only_the_unsettled_windows(monkeypatch):
    print("a stepped run with one drifting window holds that point alone; a settled run holds none")
    held = []
    monkeypatch.setattr(vco, "held_frequencies", lambda core, points, name: held.append(points) or [(3e9, 0.2)])

    class Stepped(FakeCore):
        def __init__(self, drifting):
            super().__init__({})
            self.drifting = drifting

        def run(self, name, text):
            self.runs.append(name)
            found = {}
            for index in range(3):
                log = window_log(1e-9 * (index + 1), 250e-12, 5, index=index)
                if index in self.drifting:
                    log[f"w{index}_last"] = log[f"w{index}_first"] + 5 * 260e-12
                found.update(log)
            return "\n".join(f"{name} = {value:.6e}" for name, value in found.items())

    points = [(4, 0.0), (4, 0.13), (5, 0.0)]
    results = vco.ring_frequencies(Stepped({1}), points, 1.0, "inband")
    assert held == [[(4, 0.13)]]
    assert results[1] == (3e9, 0.2) and results[0][0] == pytest.approx(4e9) and results[2][0] == pytest.approx(4e9)
    held.clear()
    core = Stepped(set())
    vco.ring_frequencies(core, points, 1.0, "inband")
    assert held == [] and core.runs == ["inband"]


def test_monotone_curve_flat_at_a_turn():
    print("at a point where the data turn, the curve has zero slope and does not overshoot it")
    curve = vco.monotone_curve([0.0, 1.0, 2.0], [0.0, 1.0, 0.5])
    assert max(curve(x / 100) for x in range(201)) == pytest.approx(1.0, abs=1e-12)


def test_falling_bands_on_measured_points():
    print("a band that falls between two of its points counts, one that rises or has one point does not")
    measured = {(4, -0.14): 3.0e9, (4, 0.0): 3.3e9, (4, 0.14): 3.6e9,
                (5, -0.14): 3.7e9, (5, -0.12): 3.6e9, (5, 0.0): 3.8e9, (5, 0.14): 4.2e9,
                (9, 0.14): 4.0e9, (9, -0.14): 4.4e9, (9, 0.0): 4.2e9,
                (6, 0.0): 3.9e9}
    assert vco.falling_bands([4, 5, 6, 9], measured) == [5, 9]
    assert vco.falling_bands([4, 6], measured) == []


def test_lock_point_known_and_none():
    print("3.5 GHz on a band rising 3.4 to 3.6 GHz is found between its points, with its log slope")
    points = [(-0.1, 3.4e9), (0.0, 3.5e9 * math.exp(-0.01)), (0.1, 3.6e9)]
    offset, slope = vco.lock_point(points, 3.5e9)
    assert offset == pytest.approx(0.0 + 0.01 / (math.log(3.6e9 / (3.5e9 * math.exp(-0.01))) / 0.1), rel=1e-9)
    assert slope == pytest.approx(math.log(3.6e9 / (3.5e9 * math.exp(-0.01))) / 0.1, rel=1e-9)
    assert vco.lock_point(points, 3.7e9) is None
    assert vco.lock_point(points, 3.3e9) is None


def test_lock_point_of_a_falling_band_and_nearest_crossing():
    print("a falling band locks with a negative gain; a band that dips locks at the crossing nearest vmid")
    falling = [(-0.13, 4.774e9), (-0.06, 4.518e9), (0.0, 3.852e9), (0.06, 3.008e9), (0.13, 2.792e9)]
    offset, slope = vco.lock_point(falling, 4.0e9)
    assert -0.06 < offset < 0.0 and slope == pytest.approx(math.log(3.852 / 4.518) / 0.06)
    dipping = [(-0.13, 3.9e9), (-0.06, 3.5e9), (0.0, 3.6e9), (0.06, 3.8e9), (0.13, 4.0e9)]
    for points in (dipping, [(-offset, hz) for offset, hz in reversed(dipping)]):
        offset, slope = vco.lock_point(points, 3.85e9)
        assert abs(offset) == pytest.approx(0.06 + 0.07 * math.log(3.85 / 3.8) / math.log(4.0 / 3.8))
    with pytest.raises(vco.BenchError):
        vco.lock_point([(0.0, 3e9), (0.0, 3.1e9)], 3.05e9)


def test_least_lock_gain_in_either_order_and_unreached():
    print("the least gain over N wherever it lies, and a target not reached counts as UNREACHED_GAIN")
    locks = [(12, 2, (0.01, 0.9)), (14, 4, (-0.02, 0.7)), (16, 6, (0.0, 1.1))]
    assert vco.least_lock_gain(locks) == (0.7, 14)
    assert vco.least_lock_gain(list(reversed(locks))) == (0.7, 14)
    assert vco.least_lock_gain(locks + [(18, 9, (0.0, -0.3))]) == (-0.3, 18)
    assert vco.least_lock_gain([(20, 12, None)] + locks) == (vco.UNREACHED_GAIN, 20)
    assert vco.UNREACHED_GAIN < -10
    with pytest.raises(vco.BenchError):
        vco.least_lock_gain([])


class Survey:
    """Stands in for Bands: band b runs at (2 + 0.2 b) GHz times exp(0.8 offset)"""

    def __init__(self):
        self.mid = [2.0 + 0.2 * band for band in range(32)]

    def hz(self, band, offset):
        return (2.0 + 0.2 * band) * 1e9 * math.exp(0.8 * offset)


def test_lock_points_keep_the_nearest_band():
    print("3.0 GHz keeps band 5 at vmid; 5.0 GHz keeps band 15; each locks at vmid with Kvco/f 0.8")
    locks = vco.lock_points(Survey())
    assert [(ratio, band) for ratio, band, _ in locks] == [(12, 5), (14, 7), (16, 10), (18, 12), (20, 15)]
    for ratio, band, (offset, slope) in locks:
        target = ratio * vco.FREF
        assert Survey().hz(band, offset) == pytest.approx(target, rel=1e-9)
        assert slope == pytest.approx(0.8, rel=1e-9)
    assert locks[0][2][0] == pytest.approx(0.0, abs=1e-9)


def test_band_table_round_trip():
    print("the band table is written as a block and read back, 32 bands at five offsets")
    table = vco.band_table(Survey())
    assert sorted(table) == list(range(32))
    assert [offset for offset, _ in table[3]] == [-0.13, -0.06, 0.0, 0.06, 0.13]
    assert table[5][2][1] == pytest.approx(3.0e9)
    log = "\n".join(["band0_vmid_ghz = 2.0000", *vco.band_table_lines(table), "cpu_s = 1.0"])
    read = vco.read_band_table(log)
    for band in range(32):
        for (offset, hz), (read_offset, read_hz) in zip(table[band], read[band]):
            assert read_offset == pytest.approx(offset) and read_hz == pytest.approx(hz, abs=1e3)


def test_read_band_table_missing_or_garbled():
    print("no block, no end, a garbled line, a missing or repeated band must fail")
    lines = vco.band_table_lines(vco.band_table(Survey()))
    cases = {
        "none": lines[2:-1],
        "open": lines[:-1],
        "garbled": lines[:5] + ["   3  3.1  x  3.2  3.3  3.4"] + lines[6:],
        "short": lines[:5] + ["   3  3.1  3.2"] + lines[6:],
        "missing": lines[:5] + lines[6:],
        "twice": lines[:5] + [lines[4]] + lines[6:],
        "two": lines + lines,
        "headless": lines[:1] + lines[2:],
    }
    for name, case in cases.items():
        with pytest.raises(vco.BenchError):
            vco.read_band_table("\n".join(case))


def test_bands_hz_reads_the_relation_at_the_swept_current():
    print("Bands.hz takes the band's ring current at the rounded offset through the relation")
    current = {(band, offset): 1e-4 * (8 + band) * (1 + offset) for band in range(32) for offset in vco.sweep_offsets()}
    middle = [current[(band, 0.0)] for band in range(32)]
    relation = vco.band_relation(middle, [1e13 * amps for amps in middle], {4: (0.5,)})
    survey = vco.Bands(current, {}, [], [], middle, [], [], [], 0, [4], {}, {}, relation)
    assert survey.hz(4, 0.06000000001) == pytest.approx(1e13 * middle[4] * 1.06 ** 0.5)
    with pytest.raises(vco.BenchError):
        survey.hz(4, 0.2)
