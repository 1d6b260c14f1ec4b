"""Wire load added at netlisting"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from wireload import add_wire_load  # noqa: E402

CASES = Path(__file__).parent / "cases"


def wire_caps(text):
    return [line.split() for line in text.splitlines() if line.startswith("Cwire")]


def test_one_cap_per_signal_net():
    print("wire load on every net but the supplies")
    caps = wire_caps(add_wire_load((CASES / "wireload_leaf.spice").read_text(), 0.15))
    assert sorted(cap[1] for cap in caps) == ["a", "mid", "y"]
    assert all(cap[2] == "vss" for cap in caps)
    assert all(cap[3] == "'0.15f*cap_scale'" for cap in caps)


def test_doubled_load():
    print("doubled wire load")
    caps = wire_caps(add_wire_load((CASES / "wireload_leaf.spice").read_text(), 0.30))
    assert {cap[3] for cap in caps} == {"'0.3f*cap_scale'"}


def test_caps_inside_the_subckt():
    print("caps placed before .ends")
    lines = add_wire_load((CASES / "wireload_leaf.spice").read_text(), 0.15).splitlines()
    ends = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    assert all(index < ends for index, line in enumerate(lines) if line.startswith("Cwire"))


@pytest.mark.parametrize("text", [
    "",
    "N1 a b c d nmos_slvt\n",
    ".subckt leaf a vdd vss\nN1 a a vss vss nmos_slvt l=20n nfin=1\n",
    ".subckt leaf a vdd vss\nV1 a vss 1\n.ends\n",
    ".ends\n",
])
def test_garbled_netlist_fails(text):
    print(f"garbled netlist must fail: {text[:30]!r}")
    with pytest.raises(ValueError):
        add_wire_load(text, 0.15)
