"""Ring start margin measures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_start  # noqa: E402
import spicerun  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "vbp", "vbn", "bandb4", "bandb3", "bandb2", "bandb1", "bandb0", "vdd", "vss"]


def one_pole_ring(gain, pole_hz, stages=4):
    frequency = np.logspace(6, 12, 301)
    stage = gain / (1 + 1j * frequency / pole_hz)
    return frequency, -stage ** stages


def write_sweep(path, frequency, responses):
    names = ["frequency"] + [f"{part}{index}" for index in range(len(responses)) for part in ("re", "im")]
    rows = [" ".join(names)]
    for point, value in enumerate(frequency):
        fields = [f"{value:.15e}"]
        for response in responses:
            fields += [f"{response[point].real:.15e}", f"{response[point].imag:.15e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


# phase crossing and margin

def test_one_pole_stages_cross_at_the_pole():
    frequency, transfer = one_pole_ring(2.4, 5e9)
    crossing, margin = ring_start.phase_crossing(frequency, transfer, 4)
    assert crossing == pytest.approx(5e9, rel=2e-3)
    assert margin == pytest.approx(2.4 / math.sqrt(2), rel=2e-3)


def test_three_stages_cross_at_60_degrees_each():
    frequency, transfer = one_pole_ring(3.0, 2e9, stages=3)
    crossing, margin = ring_start.phase_crossing(frequency, transfer, 3)
    assert crossing == pytest.approx(2e9 * math.sqrt(3), rel=2e-3)
    assert margin == pytest.approx(3.0 / 2, rel=2e-3)


def test_a_ring_without_inversion_fails():
    frequency, transfer = one_pole_ring(2.4, 5e9)
    with pytest.raises(ring_start.MeasureError, match="no net inversion"):
        ring_start.phase_crossing(frequency, -transfer, 4)


def test_a_sweep_that_stops_short_of_180_degrees_fails():
    frequency, transfer = one_pole_ring(2.4, 5e9)
    keep = frequency < 2e9
    with pytest.raises(ring_start.MeasureError, match="reaches only"):
        ring_start.phase_crossing(frequency[keep], transfer[keep], 4)


def test_a_nan_in_the_transfer_fails():
    frequency, transfer = one_pole_ring(2.4, 5e9)
    transfer[100] = np.nan
    with pytest.raises(ring_start.MeasureError):
        ring_start.phase_crossing(frequency, transfer, 4)


# .ac output

def test_sweep_read_back(tmp_path):
    frequency, transfer = one_pole_ring(2.4, 5e9)
    path = tmp_path / "ac.txt"
    write_sweep(path, frequency, [transfer, np.ones_like(transfer)])
    read, (first, second) = ring_start.read_response(path, 2)
    assert np.allclose(read, frequency)
    assert np.allclose(first, transfer, rtol=1e-12)
    assert np.allclose(second, 1.0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="no waveform"):
        ring_start.read_response(tmp_path / "ac.txt", 2)


def test_garbled_sweep_fails(tmp_path):
    frequency, transfer = one_pole_ring(2.4, 5e9)
    path = tmp_path / "ac.txt"
    write_sweep(path, frequency, [transfer, transfer])
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spicerun.SimulationError, match="non-numeric"):
        ring_start.read_response(path, 2)


def test_sweep_missing_a_vector_fails(tmp_path):
    frequency, transfer = one_pole_ring(2.4, 5e9)
    path = tmp_path / "ac.txt"
    write_sweep(path, frequency, [transfer])
    with pytest.raises(spicerun.SimulationError, match="no vector re1, im1"):
        ring_start.read_response(path, 2)


def test_cut_off_sweep_fails(tmp_path):
    frequency, transfer = one_pole_ring(2.4, 5e9)
    path = tmp_path / "ac.txt"
    write_sweep(path, frequency, [transfer])
    path.write_text(path.read_text()[:-40])
    with pytest.raises(spicerun.SimulationError):
        ring_start.read_response(path, 1)


# balance

def test_balance_in_either_order():
    op = {"p1": 0.62, "n1": 0.66, "p2": 0.60, "n2": 0.70}
    forward = ring_start.balance(op, 0.7, [("p1", "n1"), ("p2", "n2")])
    backward = ring_start.balance(op, 0.7, [("n2", "p2"), ("n1", "p1")])
    assert forward == pytest.approx([0.06, 0.05])
    assert backward == pytest.approx([0.05, 0.06])
    assert min(forward) == min(backward)


def test_balance_without_a_node_fails():
    with pytest.raises(ring_start.MeasureError, match="n1"):
        ring_start.balance({"p1": 0.6}, 0.7, [("p1", "n1")])


# ring instances

def test_stages_of_the_core_follow_the_ring():
    stages = ring_start.ring_stages(ring_start.LEVEL.read_text(), PORTS)
    assert [stage.name for stage in stages] == ["xd1", "xd2", "xd3", "xd4"]
    assert stages[0].inputs == ("outp", "outn")
    assert stages[-1].outputs == ("outn", "outp")


def test_added_ports_carry_over():
    ports = ["sel0", "sel1", "inp", "inn", "outp", "outn", "vbp", "vbn", "vdd", "vss"]
    level = "\n".join([
        ".subckt vco a b vdd vss",
        "xa s0 s1 a b x1 y1 vbp vbn vdd vss delay_cell",
        "xc s0 s1 x2 y2 b a vbp vbn vdd vss delay_cell",
        "xb s0 s1 x1 y1 x2",
        "+ y2 vbp vbn vdd vss delay_cell",
        ".ends vco",
    ])
    stages = ring_start.ring_stages(level, ports)
    assert [stage.name for stage in stages] == ["xa", "xb", "xc"]
    assert stages[1].outputs == ("x2", "y2")
    with pytest.raises(spicerun.SimulationError, match="does not drive"):
        ring_start.ring_stages(level.replace("x2 y2 b a", "x2 y2 b c"), ports)


def test_opened_level_rewrites_only_the_first_inputs():
    text = ring_start.LEVEL.read_text()
    stages = ring_start.ring_stages(text, PORTS)
    opened = ring_start.opened_level(text, stages, PORTS)
    lines = {line.split()[0]: line.split() for line in opened.splitlines() if line.strip() and line[0] in "xlcv"}
    assert lines["xd1"][1:3] == ["open_inp", "open_inn"]
    assert lines["xd1"][3:] == stages[0].fields[3:]
    assert lines["xd4"] == stages[3].fields
    assert lines["xopen_load"][1:3] == ["outp", "outn"]
    assert lines["xopen_load"][3:5] == ["open_loadp", "open_loadn"]
    assert lines["lopen_p"][1:3] == ["outp", "open_inp"]
    assert opened.count(".ends") == 1
