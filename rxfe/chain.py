"""Conversion gain and I/Q balance of a chain run, against the source EMF."""

import cmath
import math
import os
import sys
import tomllib
from pathlib import Path

from rxfe.waveform import MeasurementError, db, fourier, read_wrdata, wrap_degrees

RF_FREQUENCY = 2.450e9
LO_FREQUENCY = 2.444e9
IF_FREQUENCY = RF_FREQUENCY - LO_FREQUENCY
WINDOW = 1.0 / IF_FREQUENCY


def conversion(time, emf, out_i, out_q, window=WINDOW):
    """Figures of one run.

    With the LO below the RF and phase 90 a quarter period after phase 0, the Q
    output leads I by 90 degrees at the IF. The errors are magnitudes, since the
    rows bound them from above.
    """
    stop = time[-1]
    start = stop - window
    source = abs(fourier(time, emf, RF_FREQUENCY, start, stop))
    if source == 0.0:
        raise MeasurementError("no source EMF at the RF")
    phasor_i = fourier(time, out_i, IF_FREQUENCY, start, stop)
    phasor_q = fourier(time, out_q, IF_FREQUENCY, start, stop)
    if phasor_i == 0 or phasor_q == 0:
        raise MeasurementError("no IF output")
    gain_i = db(abs(phasor_i) / source)
    gain_q = db(abs(phasor_q) / source)
    phase = math.degrees(cmath.phase(phasor_q / phasor_i))
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "iq_gain_error_db": abs(gain_i - gain_q),
        "iq_phase_error_deg": abs(wrap_degrees(phase - 90.0)),
    }


def conversion_of(path, window=WINDOW):
    """Figures of a data file holding time, the EMF and the I and Q outputs."""
    data = read_wrdata(path)
    columns = list(data)
    if len(columns) != 4:
        raise MeasurementError(f"{Path(path).name}: expected time, EMF, I and Q, found {columns}")
    return conversion(*(data[name] for name in columns), window=window)


def read_configuration(path):
    """A signoff configuration as a dictionary; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = conversion_of(folder / "chain.dat")
    except MeasurementError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
