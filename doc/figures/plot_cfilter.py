"""Writes cfilter_response.png from the cfilter_curve bench: the trimmed filter over positive and negative IF.

Run after `make figures`, from the project root:
PYTHONPATH=. python3 doc/figures/plot_cfilter.py build/signoff/figures.sim.cfilter_curve/spec/cfilter_curve/tt
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def response(path):
    rows = np.loadtxt(path, skiprows=1)
    return rows[:, 0], np.hypot(rows[:, 1], rows[:, 2])


def main(folder):
    folder = Path(folder)
    frequency, positive = response(folder / "positive.dat")
    _, negative = response(folder / "negative.dat")
    reference = np.interp(6e6, frequency, positive)
    megahertz = np.concatenate([-frequency[::-1], frequency]) / 1e6
    gain = 20 * np.log10(np.concatenate([negative[::-1], positive]) / reference)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(megahertz, gain)
    for edge, label in ((1, "+1"), (11, "+11"), (-4, "-4"), (16, "+16"), (-6, "image")):
        axes.axvline(edge, color="grey", linewidth=0.5)
        axes.text(edge, 3, label, fontsize=7, ha="center")
    axes.set_xlabel("IF (MHz), positive where Q leads I")
    axes.set_ylabel("gain against +6 MHz (dB)")
    axes.set_ylim(-80, 6)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / "cfilter_response.png", dpi=110)


if __name__ == "__main__":
    main(sys.argv[1])
