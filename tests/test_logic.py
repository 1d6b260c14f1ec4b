"""Parsers and figures of the logic bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

GOOD_LOG = """case main at N = 16
check power_up.cal_done pass (after 353 cycles)
check power_up.cal_fail pass (cal_fail 0, band 6)
check fb_high.lol_sticky FAIL (5 cycles after the first missing edge)
main checks = 3
main failed = 1
main done
"""


def read_states(text):
    """Outputs and transitions of a d_state file, as {state: (output, {inputs: next})}"""
    machine = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not line.startswith(" "):
            current = int(fields[0])
            machine[current] = (fields[1], {})
            fields = fields[2:]
        assert fields[-2] == "->"
        machine[current][1][tuple(fields[:-2])] = int(fields[-1])
    return machine


def walk(machine, code, edges):
    """Output after each clock edge, from the reset state"""
    inputs = tuple(str((code >> bit) & 1) for bit in (2, 1, 0))
    state = 99
    levels = []
    for _ in range(edges):
        state = machine[state][1][inputs]
        levels.append(machine[state][0] == "1s")
    return levels


def rising_edges(levels):
    return [index + 1 for index in range(len(levels)) if levels[index] and (index == 0 or not levels[index - 1])]


def test_divider_ratios_and_restart():
    machine = read_states(logic.divider_states())
    for code, ratio in [(0, 6), (1, 7), (2, 8), (3, 9), (4, 10), (5, 10), (7, 10)]:
        print(f"ndiv {code}: divide by {ratio}, first edge a whole period after reset")
        levels = walk(machine, code, 5 * ratio)
        edges = rising_edges(levels)
        assert edges[0] == ratio
        assert all(later - earlier == ratio for earlier, later in zip(edges, edges[1:]))
        assert sum(levels[ratio - 1 : 2 * ratio - 1]) == ratio // 2


def test_divider_follows_a_new_ratio():
    print("the divider moves to the new ratio when ndiv changes")
    machine = read_states(logic.divider_states())
    state = 99
    for _ in range(13):
        state = machine[state][1][("0", "1", "0")]
    levels = []
    for _ in range(30):
        state = machine[state][1][("0", "0", "0")]
        levels.append(machine[state][0] == "1s")
    edges = rising_edges(levels)
    assert [later - earlier for earlier, later in zip(edges, edges[1:])] == [6] * (len(edges) - 1)


def test_checks_of_a_sequence():
    print("three checks with one failed")
    checks, failed, lines = logic.parse_checks(GOOD_LOG, "main")
    assert (checks, failed) == (3, 1)
    assert lines == ["check fb_high.lol_sticky FAIL (5 cycles after the first missing edge)"]


def test_checks_of_an_unfinished_sequence_fail():
    print("a sequence with no done line must fail")
    with pytest.raises(ValueError, match="did not finish"):
        logic.parse_checks(GOOD_LOG.replace("main done\n", ""), "main")


def test_checks_with_a_garbled_line_fail():
    print("a check line cut short no longer agrees with the totals")
    garbled = GOOD_LOG.replace("FAIL (5 cycles after the first missing edge)", "FAI")
    with pytest.raises(ValueError, match="reports 3 checks"):
        logic.parse_checks(garbled, "main")


def test_checks_without_totals_or_checks_fail():
    print("missing totals and a sequence with no check must fail")
    with pytest.raises(ValueError, match="no totals"):
        logic.parse_checks("main done\n", "main")
    with pytest.raises(ValueError, match="made no check"):
        logic.parse_checks("main checks = 0\nmain failed = 0\nmain done\n", "main")
    with pytest.raises(ValueError):
        logic.parse_checks("", "main")


def test_unknown_outputs():
    print("unknown_outputs read from the reset test")
    assert logic.parse_unknown("reset samples = 820\nunknown_outputs = 3\nreset done\n") == 3
    with pytest.raises(ValueError):
        logic.parse_unknown("unknown_outputs = 3\n")
    with pytest.raises(ValueError):
        logic.parse_unknown("unknown_outputs = 3\nunknown_outputs = 0\nreset done\n")
    with pytest.raises(ValueError):
        logic.parse_unknown("unknown_outputs = x\nreset done\n")


def test_residual_both_sides():
    print("residual of a kept band 5 % above and 5 % below 4 GHz")
    assert logic.residual_pct(4.2, 16) == pytest.approx(5.0)
    assert logic.residual_pct(3.8, 16) == pytest.approx(5.0)
    assert logic.residual_pct(3.0, 12) == pytest.approx(0.0)
    assert logic.residual_pct(4.1, 20) == pytest.approx(18.0)
    with pytest.raises(ValueError):
        logic.residual_pct(0.0, 16)
    with pytest.raises(ValueError):
        logic.residual_pct(float("nan"), 16)


def test_target_between_bands():
    print("f0 puts 4 GHz a quarter of the way from band 3 to band 4")
    f0 = logic.f0_between(16, 3, 0.25)
    low = f0 * logic.band_ratio(3, 0.8)
    high = f0 * logic.band_ratio(4, 0.8)
    assert low < 4.0 < high
    assert (4.0 - low) / (high - low) == pytest.approx(0.25)


def test_spice_log_needs_the_stop():
    print("a log is good only with the stop of a finished sequence and no error")
    good = "Note: Starting\ndoAnalyses: pause requested\nfkept = 3.9\n"
    assert logic.spice_errors(good) == good
    with pytest.raises(logic.BenchError, match="without the stop"):
        logic.spice_errors("fkept = 3.9\n")
    with pytest.raises(logic.BenchError, match="without the stop"):
        logic.spice_errors(good + "doAnalyses: pause requested\n")
    with pytest.raises(logic.BenchError, match="Error"):
        logic.spice_errors(good + "Error: measure  fkept  :\n.meas tran fkept failed!\n")
    with pytest.raises(logic.BenchError, match="(?i)timestep too small"):
        logic.spice_errors(good + "doAnalyses: TRAN:  Timestep too small\n")
