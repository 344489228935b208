"""Writes chain_outputs.png from the chain bench's data at one corner.

Run after `signoff run signoff/rxfe.toml` (or `make chain`), from the project root:
PYTHONPATH=. python3 doc/figures/plot_chain.py build/signoff/rxfe/spec/chain/tt/chain.dat

The committed plot is from the clean-clone CI run of 633e696, whose chain bench wrote
one IF period after 50 ns of settling. The bench now writes 32 ns from 43 ns, so a
plot redrawn from it shows a fifth of an IF period.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rxfe.waveform import read_wrdata


def main(path):
    data = read_wrdata(path)
    time, emf, out_i, out_q = (data[name] for name in data)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(time * 1e9, emf * 1e3, linewidth=0.3)
    top.set_ylabel("source EMF (mV)")
    bottom.plot(time * 1e9, out_i * 1e3, label="I (outip - outin)")
    bottom.plot(time * 1e9, out_q * 1e3, label="Q (outqp - outqn)")
    bottom.set_ylabel("output (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.suptitle("2.450 GHz RF to 6 MHz IF, LO at 2.444 GHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("chain_outputs.png"), dpi=110)


if __name__ == "__main__":
    main(sys.argv[1])
