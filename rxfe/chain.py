"""The chain bench: conversion gain, I/Q balance, image rejection, offsets and supply current.

A command bench of two ngspice runs at the corner and mismatch draw that signoff gives:

* benches/chain_filter.sp, the whole rxfe at rest: the filter's outputs at rest, its
  trim, and its 2 by 2 transfer at 6 MHz from the first stage's outputs to its own;
* benches/chain.sp, the receiver without its filter, whose input resistors stand in
  for it: the wanted transient, and in mismatch samples the image transient.

The filter's outputs are the first stage's phasors through the filter's transfer. The
two runs share the header and seed, and the filter comes last in rxfe, so the devices
that they share draw the same mismatch: the command checks that by the first stage's
outputs at rest, which both runs print, and fails if they differ.
"""

import cmath
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from rxfe.decks import BENCHES, corner_parameters, fill_deck, printed_once, run_ngspice, signoff_environment
from rxfe.waveform import MeasurementError, db, fit_tones, read_wrdata, wrap_degrees

RF_FREQUENCY = 2.450e9
LO_FREQUENCY = 2.444e9
IF_FREQUENCY = RF_FREQUENCY - LO_FREQUENCY
IMAGE_FREQUENCY = 2.0 * LO_FREQUENCY - RF_FREQUENCY
# The transients settle for 50 ns and fit the last 25 ns (design notes, Sign-off cost).
WINDOW = 25e-9
# The first stage's outputs at rest, in the two runs: the filter's load moves them by
# microvolts, a different mismatch draw by millivolts.
REST_TOLERANCE_MV = 0.05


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
    """The I and Q outputs at the IF as phasors over the source EMF's own.

    Each is fitted over the data's last window as a constant and a tone: the EMF at
    the RF, each output at the IF.
    """
    stop = time[-1]
    start = stop - window
    _, (source,) = fit_tones(time, emf, [rf_frequency], start, stop)
    if source == 0.0:
        raise MeasurementError("no source EMF at the RF")
    return np.array([fit_tones(time, out, [IF_FREQUENCY], start, stop)[1][0] for out in (out_i, out_q)]) / source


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


def rest_check(filter_log, chain_log):
    """The first stage's outputs at rest in both runs, which must agree (one draw)."""
    for name in ("rest_i_mv", "rest_q_mv"):
        whole = printed_once(filter_log, name, "chain_filter")
        core = printed_once(chain_log, name, "chain")
        if abs(whole - core) > REST_TOLERANCE_MV:
            raise MeasurementError(f"{name}: {whole:.4f} mV with the filter, {core:.4f} mV without it; "
                                   "the two runs did not draw the same mismatch")


def stage_dc(path, window=WINDOW):
    """Offsets and common mode of the first stage's outputs over the last window.

    The data hold outip, outin, outqp, outqn and vcm against time. Each offset is the
    constant fitted with the IF tone to its path's difference; each common mode, which
    carries no IF, is the plain mean of its two outputs, as is vcm's.
    """
    data = read_wrdata(path)
    columns = list(data)
    if len(columns) != 6:
        raise MeasurementError(f"{Path(path).name}: expected time, four outputs and vcm, found {columns}")
    time = data[columns[0]]
    ip, in_, qp, qn, vcm = (data[name] for name in columns[1:])
    start, stop = time[-1] - window, time[-1]

    def mean(values):
        return fit_tones(time, values, [], start, stop)[0]

    offset_i = fit_tones(time, ip - in_, [IF_FREQUENCY], start, stop)[0] * 1e3
    offset_q = fit_tones(time, qp - qn, [IF_FREQUENCY], start, stop)[0] * 1e3
    cm_i, cm_q, level = mean((ip + in_) / 2.0), mean((qp + qn) / 2.0), mean(vcm)
    return {
        "bb_offset_i_mv": offset_i,
        "bb_offset_q_mv": offset_q,
        "bb_cm_i_v": cm_i,
        "bb_cm_q_v": cm_q,
        "vcm_v": level,
        "bb_offset_mv": max(abs(offset_i), abs(offset_q)),
        "bb_cm_error_mv": max(abs(cm_i - level), abs(cm_q - level)) * 1e3,
    }


def chain_figures(folder, filter_log, chain_log):
    """Every figure of the two runs in folder: the stage's outputs and the filter's.

    The image figures come only from runs that made the image transient, the
    mismatch samples.
    """
    rest_check(filter_log, chain_log)
    wanted = phasors_of(folder / "chain.dat", RF_FREQUENCY)
    figures = phasor_figures(wanted)
    core = printed_once(chain_log, "idd_core_ma", "chain")
    added = printed_once(filter_log, "rest_idd_ma", "chain_filter") - printed_once(chain_log, "rest_idd_ma", "chain")
    figures.update(idd_core_ma=core, idd_filter_ma=added, idd_ma=core + added)
    figures.update(stage_dc(folder / "chain_dc.dat"))
    for name in ("if_offset_mv", "if_cm_error_mv", "trim_code"):
        figures[name] = printed_once(filter_log, name, "chain_filter")
    transfer = filter_matrix(read_transfer(folder / "chain_filter_i.dat"),
                             read_transfer(folder / "chain_filter_q.dat"))
    image = None
    if image_run(chain_log):
        image = phasors_of(folder / "chain_image.dat", IMAGE_FREQUENCY)
        figures["stage_image_rejection_db"] = min(
            db(abs(wanted[k]) / abs(image[k])) for k in range(2))
    figures.update(filtered_figures(wanted, image, transfer))
    return figures


def main():
    try:
        folder, header, netlist = signoff_environment()
        parameters = corner_parameters(header)
        filter_log = run_ngspice(fill_deck(BENCHES / "chain_filter.sp", header, netlist, parameters),
                                 folder, "chain_filter")
        chain_log = run_ngspice(fill_deck(BENCHES / "chain.sp", header, netlist, parameters), folder, "chain")
        figures = chain_figures(Path(folder), filter_log, chain_log)
    except MeasurementError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
