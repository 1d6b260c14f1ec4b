"""Junction geometry and gate length of built devices"""

import re
from pathlib import Path

import pytest

from model import netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
JUNCTION = ("asej", "adej", "psej", "pdej")


def built_netlists():
    # make cells runs ahead of make test, so an empty folder is a broken build
    if not CELLS.is_dir():
        pytest.fail(f"{CELLS} is missing: run make cells first")
    paths = sorted(CELLS.glob("*.spice"))
    if not paths:
        pytest.fail(f"{CELLS} holds no netlist: run make cells first")
    return paths


def device_lines(text):
    # join continuation lines to the instance they belong to
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line[:1] in ("N", "n")]


def parameters(line):
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line))


def junction_errors(line):
    fields = parameters(line)
    name = line.split()[0]
    if "nfin" not in fields:
        return [f"{name}: no nfin"]
    nfin = netlist.value(fields["nfin"], {})
    if nfin <= 0 or nfin != int(nfin):
        return [f"{name}: nfin {fields['nfin']} is not a positive whole number"]

    # one fin pitch by one gate pitch a fin on each side
    expected = {
        "asej": nfin * FIN_PITCH * GATE_PITCH,
        "adej": nfin * FIN_PITCH * GATE_PITCH,
        "psej": nfin * 2 * (FIN_PITCH + GATE_PITCH),
        "pdej": nfin * 2 * (FIN_PITCH + GATE_PITCH),
    }
    errors = []
    for key in JUNCTION:
        if key not in fields:
            errors.append(f"{name}: no {key}")
            continue
        found = netlist.value(fields[key], {})
        if found <= 0:
            errors.append(f"{name}: {key} = {found:.4g} is not positive")
        elif found != pytest.approx(expected[key], rel=1e-9):
            errors.append(f"{name}: {key} = {found:.4g}, {expected[key]:.4g} for nfin {nfin:g}")
    return errors


def test_every_device_has_its_junctions():
    paths = built_netlists()
    print(f"junction areas and perimeters in {len(paths)} netlists of {CELLS}")
    devices = 0
    errors = []
    for path in paths:
        lines = device_lines(path.read_text())
        print(f"{path.name}: {len(lines)} device lines")
        devices += len(lines)
        errors += [f"{path.name}: {error}" for line in lines for error in junction_errors(line)]
    assert devices > 0, "no device line in any netlist"
    assert not errors, "\n".join(errors[:20])


def test_every_cell_draws_every_gate_at_20nm():
    paths = built_netlists()
    print(f"gate lengths in {len(paths)} netlists of {CELLS}")
    devices = 0
    errors = []
    for path in paths:
        lines = device_lines(path.read_text())
        lengths = [(line.split()[0], parameters(line).get("l")) for line in lines]
        errors += [f"{path.stem}: {name} has l={length}" for name, length in lengths if length != "20n"]
        print(f"{path.stem}: {len(lines)} devices, {sum(length == '20n' for _, length in lengths)} at l=20n")
        devices += len(lines)
    assert devices > 0, "no device line in any netlist"
    assert not errors, "\n".join(errors[:20])


def test_every_listed_cell_is_built():
    paths = built_netlists()
    listed = re.search(r"^CELLS\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert listed, "no CELLS list in the Makefile"
    missing = sorted(set(listed.group(1).split()) - {path.stem for path in paths})
    print(f"cells listed in the Makefile and not built: {missing or 'none'}")
    assert not missing


def test_parallel_devices_merged():
    paths = built_netlists()
    print("no two device lines of a built cell differ in their name alone")
    repeated = []
    for path in paths:
        seen = {}
        for line in device_lines(path.read_text()):
            key = tuple(field for field in line.split()[1:] if not field.lower().startswith("m="))
            if key in seen:
                repeated.append(f"{path.name}: {seen[key]} and {line.split()[0]}")
            seen.setdefault(key, line.split()[0])
    assert not repeated, "\n".join(repeated[:20])


@pytest.mark.parametrize("line, problem", [
    ("N1 d g s b nmos_slvt l=20n nfin=2", "no asej"),
    ("N1 d g s b nmos_slvt l=20n nfin=2 asej='2*27n*54n' adej='2*27n*54n' psej='2*2*(27n+54n)' "
     "pdej='4*2*(27n+54n)'", "pdej"),
    ("N1 d g s b nmos_slvt l=20n nfin=2 asej=0 adej='2*27n*54n' psej='2*2*(27n+54n)' "
     "pdej='2*2*(27n+54n)'", "not positive"),
    ("N1 d g s b pmos_slvt l=20n asej='2*27n*54n'", "no nfin"),
])
def test_wrong_junctions_are_caught(line, problem):
    print(f"refused: {line}")
    errors = junction_errors(line)
    assert any(problem in error for error in errors), errors


def test_symbol_form_is_accepted():
    line = ("Nx1 outn inp tail vss nmos_slvt l=20n nfin=128 asej='128*27n*54n' adej='128*27n*54n' "
            "psej='128*2*(27n+54n)' pdej='128*2*(27n+54n)'")
    print(f"accepted: {line[:40]}")
    assert junction_errors(line) == []
