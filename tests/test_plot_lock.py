"""Lock plot titled by the corner of its record"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import plot_lock  # noqa: E402

HEADERS = {
    "tt": "* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n",
    "ss": "* ss\n.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.option seed=1\n.temp 125\n.param vdd=0.665\n",
    "ff": "* ff\n.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n.temp -40\n.param vdd=0.735\n",
}


def lock_record(folder, corner, vdd=0.7, period=4e-9, delay=20e-12):
    """A lock.txt of square ref and fb, and a lock.sp that includes the corner header"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADERS[corner])
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "lock.sp").write_text(f"* lock\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n")
    time = np.arange(0.0, 42 * period, 20e-12)
    ref = np.where((time % period) < period / 2, vdd, 0.0)
    fb = np.where(((time - delay) % period) < period / 2, vdd, 0.0)
    fb[time < delay] = 0.0
    lines = [" time v(ref) v(fb) v(vctrl) v(vc1)"]
    lines += [f" {t:.8e} {r:.6e} {f:.6e} 0.35 0.35" for t, r, f in zip(time, ref, fb)]
    record = folder / "lock.txt"
    record.write_text("\n".join(lines) + "\n")
    return record


@pytest.mark.parametrize("corner, title", [
    ("tt", "tt (0.7 V, 25 C)"),
    ("ss", "ss (0.665 V, 125 C)"),
    ("ff", "ff (0.735 V, -40 C)"),
])
def test_title_names_the_record_corner(tmp_path, corner, title):
    print(f"a {corner} record is titled {title}")
    found = plot_lock.record_corner(lock_record(tmp_path / corner, corner))
    assert plot_lock.plot_title(found) == f"Closed loop on transistors, {title}, N = 16 (schematic)"


def test_record_without_a_corner_header_fails(tmp_path):
    print("a record whose deck names no corner header is refused")
    record = lock_record(tmp_path, "ss")
    (tmp_path / "header.spice").write_text("* ss\n.temp 125\n")
    with pytest.raises(ValueError):
        plot_lock.record_corner(record)
    (tmp_path / "lock.sp").unlink()
    with pytest.raises(ValueError):
        plot_lock.record_corner(record)


def test_plot_of_an_ss_record(tmp_path):
    print("the script plots an ss record under its own corner")
    record = lock_record(tmp_path / "run", "ss", vdd=0.665)
    target = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_lock.py"), str(record), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "(ss)" in result.stdout
    assert target.stat().st_size > 0
