"""Reading ngspice data files and taking Fourier sums over a window."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    # ngspice writes a breakpoint twice; the later row is kept
    data = data[np.append(step > 0, True)]
    return {name: data[:, index] for index, name in enumerate(names)}


def window_samples(time, signal, start, stop):
    """The simulator's time points inside [start, stop], with the ends interpolated, and
    the signal at them."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasurementError("empty window")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the data "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, signal)


def fourier(time, signal, frequency, start, stop):
    """Complex amplitude of signal at frequency over [start, stop].

    The window must hold a whole number of periods of every tone that matters.
    Trapezoidal sums on the simulator's own time points, with the window's ends
    interpolated, so a variable time step needs no resampling.
    """
    grid, values = window_samples(time, signal, start, stop)
    phasor = values * np.exp(-2j * math.pi * frequency * grid)
    integral = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid))
    return 2.0 * integral / (stop - start)


def fit_tones(time, signal, frequencies, start, stop):
    """The constant and the complex amplitudes at each of frequencies of signal over [start, stop].

    A least-squares fit of a constant and a cosine and a sine at each frequency,
    weighted by the simulator's own time steps (trapezoid). Unlike fourier, the
    window need not hold whole periods, as long as every tone that matters is
    among the frequencies and they are far enough apart for the window: the
    conditioning is checked, and a window too short for them fails. A phasor P
    stands for the real signal |P| cos(2 pi f t + arg P), as fourier's does.
    """
    grid, values = window_samples(time, signal, start, stop)
    steps = np.diff(grid)
    weight = np.sqrt(np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2.0)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        angle = 2.0 * math.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns) * weight[:, None]
    if np.linalg.cond(basis) > FIT_CONDITION_LIMIT:
        raise MeasurementError(f"a {1e9 * (stop - start):.3g} ns window cannot tell "
                               f"{', '.join(f'{f / 1e6:.4g}' for f in frequencies)} MHz apart")
    solution, *_ = np.linalg.lstsq(basis, values * weight, rcond=None)
    return solution[0], np.array([solution[1 + 2 * k] - 1j * solution[2 + 2 * k] for k in range(len(frequencies))])


# Above this condition number of the fit's basis, what the fit leaves out (the LO's
# remainder, the last of the settling) may come through amplified that many times.
# A constant and one tone over whole periods stand near 1.4; the chain's fit of a
# constant and the IF over 25 ns, a seventh of its period, near 60.
FIT_CONDITION_LIMIT = 100.0


def db(ratio):
    return 20.0 * math.log10(ratio)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0
