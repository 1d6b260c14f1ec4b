#!/usr/bin/env python3
"""Phase noise plot by source"""

import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "ring": "ring devices (ISF)",
    "vbn": "vbn path (V-I, multiplier, vbn diode, bias)",
    "vbp": "vbp path (replica amplifier, swing reference)",
    "bias_other": "other devices through vbp and vbn",
    "resistor": "filter resistor",
    "pump": "charge pump",
    "divider_pfd": "divider buffer and PFD inputs",
    "buffer": "output buffer",
    "total": "total",
}


def read_spectra(path):
    """Timing densities by source as written by benches/model.py --spectra"""
    text = Path(path).read_text().splitlines()
    if not text or not text[0].startswith("#"):
        raise ValueError(f"{path}: no header of source names")
    names = text[0].lstrip("# ").split()
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) or names[0] != "frequency" or "total" not in names:
        raise ValueError(f"{path}: header {names} does not match {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise ValueError(f"{path}: NaN, infinite or negative density")
    return {name: data[:, column] for column, name in enumerate(names)}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py SPECTRA OUTPUT_PNG F_OUT_HZ")
    source, target, f_out = sys.argv[1], sys.argv[2], float(sys.argv[3])
    spectra = read_spectra(source)
    frequency = spectra.pop("frequency")

    # convert timing density to single-sideband phase noise
    print(f"plotting {source} to {target}")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name, density in spectra.items():
        level = 10 * np.log10(np.maximum((2 * math.pi * f_out) ** 2 * density / 2, 1e-30))
        if name == "total":
            axes.semilogx(frequency, level, label=LABELS[name], linewidth=1.6, color="black", linestyle="--")
        else:
            axes.semilogx(frequency, level, label=LABELS.get(name, name), linewidth=1.0)
    axes.axvspan(frequency[0], 100e3, color="grey", alpha=0.12)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Phase noise at {f_out / 1e9:.1f} GHz by source, tt, an estimate from the model", fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
