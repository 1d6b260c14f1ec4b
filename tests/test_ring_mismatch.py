"""Ring start probe"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_mismatch  # noqa: E402


def ring(frequency, amplitude, stop=4e-9, points=8000):
    time = np.linspace(0.0, stop, points)
    swing = amplitude * np.sin(2 * np.pi * frequency * time)
    return time, 0.5 + swing / 2, 0.5 - swing / 2


def test_frequency_of_a_running_ring():
    time, outp, outn = ring(5e9, 0.4)
    frequency, swing = ring_mismatch.oscillation(time, outp, outn, 2e-9)
    assert frequency == pytest.approx(5e9, rel=1e-3)
    assert swing == pytest.approx(0.8, rel=0.01)


def test_slow_and_fast_rings_apart():
    slow = ring_mismatch.oscillation(*ring(2.5e9, 0.4), 2e-9)[0]
    fast = ring_mismatch.oscillation(*ring(10e9, 0.4), 2e-9)[0]
    assert slow == pytest.approx(2.5e9, rel=1e-2)
    assert fast == pytest.approx(10e9, rel=1e-3)


def test_a_ring_that_dies_out_is_stopped():
    time, outp, outn = ring(5e9, 0.4)
    decay = np.exp(-time / 0.2e-9)
    frequency, swing = ring_mismatch.oscillation(time, 0.5 + (outp - 0.5) * decay, 0.5 + (outn - 0.5) * decay, 2e-9)
    assert frequency == 0.0
    assert swing < ring_mismatch.LEAST_SWING


def test_an_offset_without_a_crossing_is_stopped():
    time = np.linspace(0.0, 4e-9, 4000)
    outp = 0.6 + 0.1 * (time > 3e-9)
    assert ring_mismatch.oscillation(time, outp, np.full_like(time, 0.55), 2e-9)[0] == 0.0


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ring_mismatch.cell_netlist(tmp_path)
