"""Writes corners.png: conversion gain and noise figure estimate at every corner of a signoff run.

Run from the project root after `signoff run` on signoff/rxfe.toml and signoff/rxfe_range.toml:
python3 doc/figures/plot_corners.py build/signoff/rxfe/spec/values.csv build/signoff/rxfe_range/spec/values.csv
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# rows of the two configurations, each with its corners
GAIN_ROWS = ("conv_gain", "conv_gain_range_i", "conv_gain_range_q")
NOISE_ROWS = ("nf", "nf_range")


def by_corner(paths, rows, pick):
    """pick (min or max) of the rows' values at each corner, nominal runs only."""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] not in rows or "sample" in record["where"]:
                    continue
                corner = record["where"]
                value = float(record["value"])
                values[corner] = pick(value, values.get(corner, value))
    if not values:
        raise SystemExit(f"no {', '.join(rows)} in {', '.join(paths)}")
    return values


def main(paths):
    gain = by_corner(paths, GAIN_ROWS, min)
    noise = by_corner(paths, NOISE_ROWS, max)
    corners = [corner for corner in gain if corner in noise]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    top.bar(corners, [gain[corner] for corner in corners], color="C0")
    top.axhline(22, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("gain, lesser path (dB)")
    top.set_ylim(20, 28)
    bottom.bar(corners, [noise[corner] for corner in corners], color="C1")
    bottom.axhline(10, color="k", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("NF estimate (dB)")
    bottom.set_ylim(0, 11)
    bottom.tick_params(axis="x", labelrotation=45, labelsize=7)
    figure.suptitle("Extracted core, limits dashed", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("corners.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
