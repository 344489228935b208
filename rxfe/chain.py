"""Conversion gain, I/Q balance and image rejection of a chain run, against the source EMF."""

import cmath
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from rxfe.waveform import MeasurementError, db, fourier, read_wrdata, wrap_degrees

RF_FREQUENCY = 2.450e9
LO_FREQUENCY = 2.444e9
IF_FREQUENCY = RF_FREQUENCY - LO_FREQUENCY
IMAGE_FREQUENCY = 2.0 * LO_FREQUENCY - RF_FREQUENCY
WINDOW = 1.0 / IF_FREQUENCY


def conversion(time, emf, out_i, out_q, window=WINDOW):
    """Figures of one run.

    With the LO below the RF and phase 90 a quarter period after phase 0, the Q
    output leads I by 90 degrees at the IF. The errors are magnitudes, since the
    rows bound them from above.
    """
    return phasor_figures(stage_phasors(time, emf, out_i, out_q, RF_FREQUENCY, window))


def phasor_figures(phasors):
    """Gains and I/Q errors from the I and Q phasors over the EMF."""
    phasor_i, phasor_q = phasors
    if phasor_i == 0 or phasor_q == 0:
        raise MeasurementError("no IF output")
    gain_i = db(abs(phasor_i))
    gain_q = db(abs(phasor_q))
    phase = math.degrees(cmath.phase(phasor_q / phasor_i))
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "iq_gain_error_db": abs(gain_i - gain_q),
        "iq_phase_error_deg": abs(wrap_degrees(phase - 90.0)),
    }


def stage_phasors(time, emf, out_i, out_q, rf_frequency, window=WINDOW):
    """The I and Q outputs at the IF as phasors over the source EMF's own."""
    stop = time[-1]
    start = stop - window
    source = fourier(time, emf, rf_frequency, start, stop)
    if source == 0.0:
        raise MeasurementError("no source EMF at the RF")
    return np.array([fourier(time, out_i, IF_FREQUENCY, start, stop),
                     fourier(time, out_q, IF_FREQUENCY, start, stop)]) / source


def read_transfer(path):
    """One AC point written by wrdata: the stage's two output differences and the filter's."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise MeasurementError(f"{path}: expected a header and one row, found {len(lines)} lines")
    try:
        values = [float(field) for field in lines[1].split()]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(values) != 9 or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: expected the frequency and four complex values")
    if abs(values[0] - IF_FREQUENCY) > 1.0:
        raise MeasurementError(f"{path}: written at {values[0]:.6g} Hz, not at the IF")
    return np.array([complex(values[index], values[index + 1]) for index in range(1, 9, 2)])


def filter_matrix(injected_i, injected_q):
    """The filter's 2 by 2 transfer from the stage's output differences to its own.

    Each argument holds the stage's I and Q differences and the filter's I and Q
    outputs for one test current; the two make the inputs independent.
    """
    stage = np.column_stack([injected_i[:2], injected_q[:2]])
    filtered = np.column_stack([injected_i[2:], injected_q[2:]])
    if abs(np.linalg.det(stage)) < 1e-12 * np.max(np.abs(stage)) ** 2:
        raise MeasurementError("the test currents did not drive I and Q apart")
    return filtered @ np.linalg.inv(stage)


def filtered_figures(wanted, image, transfer):
    """Gain, balance and image rejection at the filter's outputs.

    wanted and image are the stage's I and Q phasors over the EMF for a tone at the
    wanted channel and at its image (None where no image run was made); the filter's
    outputs follow through transfer.
    """
    out_wanted = transfer @ wanted
    if np.any(out_wanted == 0):
        raise MeasurementError("no output at the filter")
    phase = math.degrees(cmath.phase(out_wanted[1] / out_wanted[0]))
    figures = {
        "if_gain_i_db": db(abs(out_wanted[0])),
        "if_gain_q_db": db(abs(out_wanted[1])),
        "if_gain_db": db(min(abs(out_wanted[0]), abs(out_wanted[1]))),
        "if_iq_gain_error_db": abs(db(abs(out_wanted[0]) / abs(out_wanted[1]))),
        "if_iq_phase_error_deg": abs(wrap_degrees(phase - 90.0)),
    }
    if image is not None:
        out_image = transfer @ image
        if np.any(out_image == 0):
            raise MeasurementError("no image output at the filter")
        figures["image_rejection_db"] = min(db(abs(out_wanted[k]) / abs(out_image[k])) for k in range(2))
    return figures


def conversion_of(path, window=WINDOW):
    """Figures of a data file holding time, the EMF and the I and Q outputs."""
    return phasor_figures(phasors_of(path, RF_FREQUENCY, window))


def read_configuration(path):
    """A signoff configuration as a dictionary; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def phasors_of(path, rf_frequency, window=WINDOW):
    """The I and Q phasors over the EMF of a data file holding time, the EMF, I and Q."""
    data = read_wrdata(path)
    columns = list(data)
    if len(columns) != 4:
        raise MeasurementError(f"{Path(path).name}: expected time, EMF, I and Q, found {columns}")
    return stage_phasors(*(data[name] for name in columns), rf_frequency, window=window)


def image_run(log):
    """Whether the deck ran the image transient, from its own line in the run's log."""
    found = re.findall(r"^image_run = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise MeasurementError(f"the run's log says image_run {len(found)} times, or not as 0 or 1")
    return found[0] == "1"


def chain_figures(folder):
    """Every figure of a chain run folder: the stage's outputs and the filter's.

    The image figures come only from runs that made the image transient, the
    mismatch samples.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    wanted = phasors_of(folder / "chain.dat", RF_FREQUENCY)
    figures = phasor_figures(wanted)
    transfer = filter_matrix(read_transfer(folder / "chain_filter_i.dat"),
                             read_transfer(folder / "chain_filter_q.dat"))
    image = None
    if image_run(log.read_text()):
        image = phasors_of(folder / "chain_image.dat", IMAGE_FREQUENCY)
        figures["stage_image_rejection_db"] = min(
            db(abs(wanted[k]) / abs(image[k])) for k in range(2))
    figures.update(filtered_figures(wanted, image, transfer))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = chain_figures(folder)
    except MeasurementError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
