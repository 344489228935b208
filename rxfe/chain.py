"""Conversion gain and I/Q balance of a chain run, against the source EMF."""

import cmath
import math
import os
import sys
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read_wrdata(folder / "chain.dat")
        columns = list(data)
        if len(columns) != 4:
            raise MeasurementError(f"chain.dat: expected time, EMF, I and Q, found {columns}")
        figures = conversion(*(data[name] for name in columns))
    except MeasurementError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
