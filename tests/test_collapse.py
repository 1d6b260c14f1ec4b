"""Merging of identical parallel devices"""

import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
from collapse import collapse  # noqa: E402
from wireload import add_wire_load  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).parent / "cases"
LEAF = (CASES / "collapse_leaf.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}


def multiplier(line):
    found = [field for field in line.split() if field.startswith("m=")]
    return int(found[0][2:]) if found else 1


def test_identical_group_merged_on_its_first_line():
    print("identical devices merged under the first name, where the first one stood")
    merged = collapse(LEAF)
    found = devices(merged)
    assert list(found) == ["Nin1", "Nload1", "Nin3", "Nload3", "Nload4", "Ntail1", "Ntail2"]
    assert multiplier(found["Nin1"]) == 2 and multiplier(found["Nload1"]) == 2
    assert multiplier(found["Ntail1"]) == 2
    assert found["Nin1"] == devices(LEAF)["Nin1"] + " m=2"


def test_junction_areas_kept_per_device():
    print("junction areas and perimeters stay those of one device")
    original = devices(LEAF)["Nin1"].split()
    merged = devices(collapse(LEAF))["Nin1"].split()
    assert merged[:-1] == original and merged[-1] == "m=2"


def test_one_field_apart_not_merged():
    print("a different model or a different net order keeps devices apart")
    found = devices(collapse(LEAF))
    assert multiplier(found["Nload3"]) == 1 and multiplier(found["Nload4"]) == 1
    assert multiplier(found["Ntail2"]) == 1
    text = (".subckt leaf a y vss\n"
            "N1 y a vss vss nmos_slvt l=20n nfin=2\n"
            "N2 y a vss vss nmos_slvt l=20n nfin=3\n"
            "N3 y a vss vss nmos_slvt nfin=2 l=20n\n"
            ".ends\n")
    assert collapse(text) == text


def test_m_already_present_added_up():
    print("a device with m joins its group with all of its copies")
    found = devices(collapse(LEAF))
    assert multiplier(found["Nin3"]) == 3
    assert found["Nin3"].count("m=") == 1


def test_lone_device_with_m_left_as_it_is():
    print("a device with no twin keeps its line")
    text = ".subckt leaf a y vss\nN1 y a vss vss nmos_slvt l=20n nfin=2 m=3\n.ends\n"
    assert collapse(text) == text


def test_other_lines_keep_their_order():
    print("every other line keeps its place")
    others = [line for line in LEAF.splitlines() if not line.startswith("N")]
    assert [line for line in collapse(LEAF).splitlines() if not line.startswith("N")] == others


def test_subcircuits_merged_apart():
    print("devices of two subcircuits are never merged")
    text = (".subckt first a y vss\nN1 y a vss vss nmos_slvt l=20n nfin=2\n.ends\n"
            ".subckt second a y vss\nN1 y a vss vss nmos_slvt l=20n nfin=2\n.ends\n")
    assert collapse(text) == text


def test_expansion_gives_the_original_devices():
    print("the mismatch writer's expansion gives back every device")
    expanded = Counter()
    for line in devices(collapse(LEAF)).values():
        for device in spicerun.single_devices(line, set()):
            expanded[" ".join(device.split()[1:])] += 1
    original = Counter()
    for line in devices(LEAF).values():
        for device in spicerun.single_devices(line, set()):
            original[" ".join(device.split()[1:])] += 1
    assert expanded == original


def test_wire_load_unchanged():
    print("the wire load sees the same nets in the same order")
    wires = [line for line in add_wire_load(LEAF, 0.15).splitlines() if line.startswith("Cwire")]
    merged = [line for line in add_wire_load(collapse(LEAF), 0.15).splitlines() if line.startswith("Cwire")]
    assert merged == wires


@pytest.mark.parametrize("text", [
    ".subckt leaf a y vss\nN1 y a vss vss nmos_slvt l=20n nfin=2 m={k}\n.ends\n",
    ".subckt leaf a y vss\nN1 y a vss vss nmos_slvt l=20n nfin=2 m=2 m=3\n.ends\n",
    ".subckt leaf a y vss\nN1 y a vss vss nmos_slvt\nN1 y a vss vss nmos_slvt\n.ends\n",
    ".subckt leaf a y vss\nN1 y a vss\n.ends\n",
    ".subckt leaf a y vss\nN1 y a vss vss nmos_slvt l=20n nfin=2\n",
])
def test_unreadable_netlist_fails(text):
    print(f"unreadable netlist must fail: {text[22:60]!r}")
    with pytest.raises(ValueError):
        collapse(text)


# the same operating point in ngspice

OP_PROBES = ("outp", "outn", "x1.tail")


def operating_point(run_dir, name, cell, devices_read):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"osdi {spicerun.OSDI}\nset num_threads=1\n")
    (run_dir / "header.spice").write_text(spicerun.corner_header("tt"))
    (run_dir / "cell.spice").write_text(cell)
    body = ["vdd vdd 0 {vdd}", "vinp inp 0 0.45 ac 1", "vinn inn 0 0.40", "vbn vbn 0 0.40",
            "x1 inp inn outp outn vbn vdd 0 pair"]
    control = ["op"] + [f"print v({net})" for net in OP_PROBES] + ["print i(vdd)"]
    control += [f"print @n.x1.{device}[{quantity}]" for device in devices_read for quantity in ("gm", "ids")]
    control += ["ac lin 1 50g 50g", "let gain = vm(outn)", "print gain"]
    deck = run_dir / f"{name}.sp"
    deck.write_text(spicerun.deck_text(f"collapse check, {name}", [run_dir / "header.spice", run_dir / "cell.spice"],
                                       body, control))
    values = {}
    for line in spicerun.run(deck, run_dir).splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().startswith(("v(", "i(", "@", "gain")):
            values[fields[0].strip().lower()] = float(fields[1])
    return values


def test_same_operating_point_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("expanded and merged pair at the same operating point")
    separate = operating_point(tmp_path / "separate", "separate", LEAF, ("nin1", "nin2", "nin3", "nin4"))
    merged = operating_point(tmp_path / "merged", "merged", collapse(LEAF), ("nin1", "nin3"))
    for net in OP_PROBES:
        assert merged[f"v({net})"] == pytest.approx(separate[f"v({net})"], abs=1e-6)
    assert merged["i(vdd)"] == pytest.approx(separate["i(vdd)"], rel=1e-6)

    print("the same gain at 50 GHz, where the junctions of every copy load outn")
    assert merged["gain"] == pytest.approx(separate["gain"], rel=1e-6)

    print("gm and ids of a device with m are those of one copy")
    for quantity in ("gm", "ids"):
        one = separate[f"@n.x1.nin1[{quantity}]"]
        assert merged[f"@n.x1.nin1[{quantity}]"] == pytest.approx(one, rel=1e-6)
        assert separate[f"@n.x1.nin2[{quantity}]"] == pytest.approx(one, rel=1e-6)
        assert merged[f"@n.x1.nin3[{quantity}]"] == pytest.approx(separate[f"@n.x1.nin3[{quantity}]"], rel=1e-6)
