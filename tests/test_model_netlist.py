"""Values and nets read from netlists"""

from pathlib import Path

import pytest

from model import netlist

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = {"res_scale": 1.2, "cap_scale": 0.8}


def test_values_with_suffixes_and_parameters():
    print("SPICE values: suffixes, meg against m, quoted and braced expressions")
    assert netlist.value("3.45k", {}) == pytest.approx(3450)
    assert netlist.value("2meg", {}) == pytest.approx(2e6)
    assert netlist.value("2m", {}) == pytest.approx(2e-3)
    assert netlist.value("'70p*cap_scale'", PARAMS) == pytest.approx(56e-12)
    assert netlist.value("{1e-12*(1+res_scale)}", PARAMS) == pytest.approx(2.2e-12)


@pytest.mark.parametrize("text", ["3.45x*", "'70p*other'", "''", "__import__('os')"])
def test_garbled_value_fails(text):
    print(f"value {text!r} is refused")
    with pytest.raises(ValueError):
        netlist.value(text, PARAMS)


def test_loop_filter_by_ports():
    print("R from vctrl to vc1, C1 and C2 to vss with the wire loads, at res 1.2 and cap 0.8")
    subckts = netlist.read_subckts(CASES / "model_filter.spice")
    r, c1, c2 = netlist.loop_filter(subckts["loopfilt"], PARAMS)
    assert r == pytest.approx(4140)
    assert c1 == pytest.approx(56e-12 + 0.15e-15)
    assert c2 == pytest.approx(0.8 * (2.33e-12 + 0.15e-15))


def test_included_netlist_is_followed(tmp_path):
    print("an .include is followed, so a cell list reads like its cells")
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{CASES / "model_filter.spice"}"\n')
    assert set(netlist.read_subckts(top)) == {"loopfilt", "stage", "buffer", "ring"}


def test_ring_and_bias_nets():
    print("ring nodes are the stage outputs, bias nets the ports every stage shares")
    subckts = netlist.read_subckts(CASES / "model_filter.spice")
    nodes, bias = netlist.ring_nets(subckts["ring"], subckts["stage"])
    assert nodes == ["p1", "n1", "outn", "outp"]
    assert bias == {"vbp": "vbp", "vbn": "vbn"}


def test_band_selects_are_not_bias(tmp_path):
    print("band select ports of the stages are left out of the bias nets")
    path = tmp_path / "ring.spice"
    path.write_text(
        ".subckt stage inp inn outp outn vbp vbn bandb0 vdd vss\n"
        "N1 outn inp t vss nmos_slvt l=20n nfin=2\nN2 outp inn t vss nmos_slvt l=20n nfin=2\n.ends\n"
        ".subckt ring vdd vss\n"
        "x1 outp outn p1 n1 vbp vbn b0 vdd vss stage\nx2 p1 n1 outn outp vbp vbn b0 vdd vss stage\n.ends\n")
    subckts = netlist.read_subckts(path)
    nodes, bias = netlist.ring_nets(subckts["ring"], subckts["stage"])
    assert nodes == ["p1", "n1", "outn", "outp"]
    assert bias == {"vbp": "vbp", "vbn": "vbn"}


def test_first_stage_through_a_capacitor():
    print("the first stage of an AC-coupled input is found behind its capacitor")
    subckts = netlist.read_subckts(CASES / "model_filter.spice")
    assert netlist.first_stage(subckts["buffer"], "in") == ["out"]
    assert netlist.first_stage(subckts["stage"], "inp") == ["outn"]


def test_missing_resistor_fails(tmp_path):
    print("a filter without its resistor is refused")
    path = tmp_path / "filter.spice"
    path.write_text(".subckt loopfilt vctrl vc1 vdd vss\nC1 vc1 vss 70p\nC2 vctrl vss 2p\n.ends\n")
    with pytest.raises(ValueError):
        netlist.loop_filter(netlist.read_subckts(path)["loopfilt"], PARAMS)


def test_unterminated_subckt_fails(tmp_path):
    print("a .subckt with no .ends is refused")
    path = tmp_path / "cut.spice"
    path.write_text(".subckt loopfilt vctrl vc1 vdd vss\nR1 vctrl vc1 3k\n")
    with pytest.raises(ValueError):
        netlist.read_subckts(path)


def test_missing_netlist_fails(tmp_path):
    print("a netlist that is not there is refused")
    with pytest.raises(ValueError):
        netlist.read_subckts(tmp_path / "none.spice")


CORE = """
.subckt amp in out vdd vss
Nin1 mid in vss vss nmos_slvt l=20n nfin=4
Nload mid mid vdd vdd pmos_slvt l=20n nfin=4
Nout out mid vdd vdd pmos_slvt l=20n nfin=8
Rs out vss 1k
Cc mid vdd 1f
.ends
.subckt top a b vdd vss
xfirst a m vdd vss amp
xsecond m b vdd vss amp
.ends
"""

RULES = (
    ("amp", "degeneration", "", None, ("deg*",)),
    ("amp", "resistor", "r", None, None),
    ("amp", "output device", "n", "d", ("out",)),
    ("amp", "input", "", None, ("in",)),
    ("amp", "rest", "", None, None),
)


def test_element_located_through_the_hierarchy(tmp_path):
    print("n.xtop.xsecond.nout is Nout of amp, two levels down")
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    subckts = netlist.read_subckts(path)
    cell, fields = netlist.locate(subckts, {"xtop": "top"}, "n.xtop.xsecond.nout")
    assert cell == "amp"
    assert fields[:4] == ["Nout", "out", "mid", "vdd"]
    assert netlist.locate(subckts, {"xtop": "top"}, "rbench") is None


@pytest.mark.parametrize("name", ["n.xtop.xthird.nout", "n.xother.xfirst.nout", "n.xtop.xfirst.nabsent",
                                  "r.xtop.xfirst.nout", "n.xtop"])
def test_element_not_in_the_netlist_fails(tmp_path, name):
    print(f"{name} is refused")
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    with pytest.raises(ValueError):
        netlist.locate(netlist.read_subckts(path), {"xtop": "top"}, name)


def test_elements_classified_by_their_nets():
    print("first matching rule by kind, pin and net, in both orders of the table")
    output = ["Nout", "out", "mid", "vdd", "vdd", "pmos_slvt"]
    first = ["Nin1", "mid", "in", "vss", "vss", "nmos_slvt"]
    load = ["Nload", "mid", "mid", "vdd", "vdd", "pmos_slvt"]
    assert netlist.classify(RULES, "amp", ["Rs", "out", "vss", "1k"]) == "resistor"
    assert netlist.classify(RULES, "amp", output) == "output device"
    assert netlist.classify(RULES, "amp", first) == "input"
    assert netlist.classify(RULES, "amp", load) == "rest"
    assert netlist.classify(RULES[::-1], "amp", output) == "rest"
    assert netlist.classify(RULES, "amp", ["Rd4", "vdd", "deg4", "80k"]) == "degeneration"


def test_element_with_no_rule_fails():
    print("an element of a cell that no rule covers is refused")
    with pytest.raises(ValueError):
        netlist.classify(RULES[:3], "amp", ["Nin1", "mid", "in", "vss", "vss", "nmos_slvt"])
    with pytest.raises(ValueError):
        netlist.classify(RULES, "other", ["Rs", "out", "vss", "1k"])
