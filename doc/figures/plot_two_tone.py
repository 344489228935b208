"""Writes two_tone.png: the model's in-band two-tone sweep at tt and slow, with the transistor chain's points.

Run from the project root after the model bench and make linearity, with the
model bench's run folder of each corner:
PYTHONPATH=. python3 doc/figures/plot_two_tone.py tt=RUN/spec/model/tt slow=RUN/spec/model/slow
"""

import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model import benches
from rxfe.waveform import MeasurementError

RECORD = Path(__file__).resolve().parent.parent / "linearity.txt"
LEVELS = np.geomspace(1e-3, 40e-3, 12)


def transistor_points(corner):
    """Tone power, 8 MHz fundamental and 6 MHz product (dBV) of each run in the linearity record."""
    points = []
    for line in RECORD.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0] == corner:
            try:
                points.append((float(fields[2]), float(fields[3]), float(fields[4])))
            except ValueError:
                continue
    if not points:
        raise MeasurementError(f"{RECORD}: no two-tone runs at {corner}")
    return np.array(points)


def model_sweep(params, folder):
    binary = benches.compile_model(folder)
    rows = []
    for index, level in enumerate(LEVELS):
        data = benches.run_model(binary, params, folder, f"sweep{index}", level, *benches.TONES)
        fundamental = abs(benches.phasors(data, benches.TONES[0])[0])
        product = abs(benches.phasors(data, 2 * benches.TONES[0] - benches.TONES[1])[0])
        rows.append((benches.available_power_dbm(level), 20 * np.log10(fundamental), 20 * np.log10(product)))
    return np.array(rows)


def main(arguments):
    runs = dict(argument.split("=", 1) for argument in arguments)
    figure, axes = plt.subplots(1, len(runs), figsize=(3.3 * len(runs), 3.4), sharey=True, squeeze=False)
    for axis, (corner, folder) in zip(axes[0], runs.items()):
        with tempfile.TemporaryDirectory() as scratch:
            sweep = model_sweep(Path(folder) / "model_params.txt", scratch)
        points = transistor_points(corner)
        axis.plot(sweep[:, 0], sweep[:, 1], color="C0", label="model, 8 MHz")
        axis.plot(sweep[:, 0], sweep[:, 2], color="C1", label="model, IM3 at 6 MHz")
        axis.plot(points[:, 0], points[:, 1], "o", color="C0", label="transistors, 8 MHz")
        axis.plot(points[:, 0], points[:, 2], "s", color="C1", label="transistors, IM3")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("power per tone (dBm)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("I output, differential peak (dBV)")
    axes[0][0].legend(fontsize=6, loc="lower right")
    figure.suptitle("Tones at 2.452 and 2.454 GHz, IM3 on the 6 MHz channel", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("two_tone.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
