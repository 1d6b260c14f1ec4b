"""PLL level rewrites of the loop bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PLL = (Path(__file__).resolve().parent.parent / "spice" / "pll.spice").read_text()


def instances(text):
    return {fields[0]: fields[-1] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].lower().startswith("x")}


def test_open_loop_keeps_the_loads():
    print("open-loop level drops the loop and keeps every load of the ring")
    kept = instances(loop.open_loop_level(PLL))
    assert set(kept.values()) == {"bias", "vco", "outbuf", "divider"}


def test_swap_names_only_the_chosen_blocks():
    print("swap study renames only the chosen blocks")
    swapped = instances(loop.swap_blocks(PLL, {"vco", "pfd"}, "f0=4g"))
    assert swapped["xvco"] == "f0=4g"
    assert swapped["xpfd"] == "pfd_b"
    assert swapped["xcp"] == "cpump"
    assert swapped["xdiv"] == "divider"


def test_open_loop_after_swap():
    print("open-loop level also drops swapped loop blocks")
    text = loop.open_loop_level(loop.swap_blocks(PLL, {"pfd", "cpump"}))
    assert "pfd_b" not in text and "cpump_b" not in text


def test_device_count(tmp_path):
    print("transistor count through the hierarchy")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt inv a y vdd vss\nN1 y a vss vss nmos_slvt\nN2 y a vdd vdd pmos_slvt\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt pll a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\nN3 y a vss vss nmos_slvt\n.ends\n")
    assert loop.count_devices([leaf, top]) == 5


def test_device_count_takes_every_copy(tmp_path):
    print("a device with m counts as its copies")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt inv a y vdd vss\nN1 y a vss vss nmos_slvt l=20n nfin=2 m=3\n"
                    "N2 y a vdd vdd pmos_slvt l=20n nfin=2\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt pll a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n.ends\n")
    assert loop.count_devices([leaf, top]) == 8
