"""Writes hold_ripple.png from the waveforms bench: gates, shared node and hold nodes over two LO cycles.

Run after `make figures`, from the project root:
PYTHONPATH=. python3 doc/figures/plot_waveforms.py build/signoff/figures.sim.waveforms/spec/waveforms/tt/waveforms.dat
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rxfe.waveform import read_wrdata


def main(path):
    data = read_wrdata(path)
    time = data["time"]
    nanoseconds = (time - time[0]) * 1e9
    figure, (gates, shared, hold) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    for phase in ("g0", "g90", "g180", "g270"):
        gates.plot(nanoseconds, data[f"v(x1.xcore.{phase})"], label=phase)
    gates.set_ylabel("switch gate (V)")
    gates.legend(loc="upper right", fontsize=7, ncol=4)
    for node in ("outp", "outn"):
        shared.plot(nanoseconds, data[f"v(x1.xcore.{node})"], label=node)
    shared.set_ylabel("shared node (V)")
    shared.legend(loc="upper right", fontsize=7, ncol=2)
    for node in ("bip", "bin", "bqp", "bqn"):
        hold.plot(nanoseconds, data[f"v(x1.{node})"], label=node)
    hold.set_ylabel("hold node (V)")
    hold.set_xlabel("time (ns)")
    hold.legend(loc="upper right", fontsize=7, ncol=4)
    figure.suptitle("20 mV EMF at 2.450 GHz, LO at 2.444 GHz, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("hold_ripple.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv[1])
