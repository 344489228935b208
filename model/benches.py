"""Benches of the real-number model: IIP3, agreement with the transistors, the filter's figures, image rejection."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.extract import extract, extract_linear, test_mode, write_params
from rxfe.chain import IF_FREQUENCY
from rxfe.decks import signoff_environment
from rxfe.noise import available_power_dbm, chain_gain
from rxfe.waveform import MeasurementError, db, fourier, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "rxfe_model.sv", ROOT / "benches" / "model_tb.sv"]
TEST_SOURCES = [ROOT / "model" / "rxfe_model.sv", ROOT / "benches" / "model_test_tb.sv"]
TEST_FIGURES = ("tm_gain_min_db", "tm_gain_max_db", "atest_bias_v", "atest_cm_v", "illegal_states")

# 500 ns holds whole cycles of 6, 8, 10 and 12 MHz
WINDOW = 500e-9
SMALL_SIGNAL = 2e-3
TWO_TONE = 5e-3
TONES = (8e6, 10e6)

# The filter's slowest pole decays in about 0.6 us, so IF runs settle 6 us before a
# 1 us window, which holds whole cycles of every offset below.
IF_SETTLE = 6e-6
IF_WINDOW = 1e-6
IF_OUTPUTS = ("if_i", "if_q")
IMAGE = -IF_FREQUENCY
BLOCKERS = {"if_adjacent_low_db": 1e6, "if_adjacent_high_db": 11e6,
            "if_alternate_low_db": -4e6, "if_alternate_high_db": 16e6}
OUT_OF_BAND_TONES = (11e6, 16e6)


def intercept_dbm(tone_emf, im3_emf):
    """Input intercept from one tone's EMF and its third-order product referred to the EMF.

    IM3 grows as the cube of the tones, so the tones meet it at a * sqrt(a / IM3).
    """
    if tone_emf <= 0.0 or im3_emf <= 0.0:
        raise MeasurementError("no tone or no third-order product")
    return available_power_dbm(tone_emf * math.sqrt(tone_emf / im3_emf))


def compile_sources(binary, sources, options=()):
    command = ["iverilog", "-g2012", *options, "-o", str(binary)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stdout}{result.stderr}")
    return binary


def compile_model(folder, linear=False):
    """The model and its bench; linear leaves out the third-order terms."""
    binary = Path(folder) / ("rxfe_model_linear.vvp" if linear else "rxfe_model.vvp")
    return compile_sources(binary, SOURCES, [f"-Pmodel_tb.LINEAR={int(linear)}"])


def run_model(binary, params, folder, name, amplitude, first, second=None, settle=None, window=WINDOW):
    """Outputs of one model run with one or two envelope tones of equal EMF."""
    output = Path(folder) / f"{name}.dat"
    command = ["vvp", "-n", str(binary), f"+rxfe_params={params}", f"+out={output}",
               f"+amplitude={amplitude:.9g}", f"+first={first:.9g}", f"+window={window * 1e9:.6g}"]
    if settle is not None:
        command.append(f"+settle={settle * 1e9:.6g}")
    if second is not None:
        command.append(f"+second={second:.9g}")
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {name} failed; see {name}.log")
    return read_wrdata(output)


def phasors(data, frequency, names=("out_i", "out_q"), window=WINDOW):
    time = data["time"]
    start = time[0]
    return tuple(fourier(time, data[name], frequency, start, start + window) for name in names)


def run_if(binary, params, folder, name, amplitude, first, second=None):
    """One model run read at the filter's outputs."""
    return run_model(binary, params, folder, name, amplitude, first, second, settle=IF_SETTLE, window=IF_WINDOW)


def if_phasors(data, frequency):
    """Phasors of the IF outputs at a signed envelope frequency, which lands at its magnitude."""
    return phasors(data, abs(frequency), IF_OUTPUTS, IF_WINDOW)


def if_gains(binary, params, folder, frequency, name):
    """Gain of both IF outputs from the EMF for an envelope tone at frequency."""
    data = run_if(binary, params, folder, name, SMALL_SIGNAL, frequency)
    return [abs(phasor) / SMALL_SIGNAL for phasor in if_phasors(data, frequency)]


def blocker_attenuations(binary, params, folder, wanted):
    """Each blocker's gain against the wanted channel's at the IF outputs, the lesser of I and Q, in dB."""
    if min(wanted) == 0.0:
        raise MeasurementError("no IF output for the wanted channel")
    figures = {}
    for name, offset in BLOCKERS.items():
        gains = if_gains(binary, params, folder, offset, f"blocker_{offset / 1e6:+.0f}mhz")
        if min(gains) == 0.0:
            raise MeasurementError(f"no IF output for a blocker at {offset / 1e6:+.0f} MHz")
        figures[name] = min(db(w / g) for w, g in zip(wanted, gains))
    return figures


def out_of_band_iip3(binary, params, folder, wanted):
    """Tones at +11 and +16 MHz, whose 2 f1 - f2 falls on the channel; the worse of the IF outputs."""
    if min(wanted) == 0.0:
        raise MeasurementError("no IF output for the wanted channel")
    data = run_if(binary, params, folder, "two_tone_out_of_band", TWO_TONE, *OUT_OF_BAND_TONES)
    products = if_phasors(data, 2 * OUT_OF_BAND_TONES[0] - OUT_OF_BAND_TONES[1])
    return min(intercept_dbm(TWO_TONE, abs(product) / gain) for product, gain in zip(products, wanted))


def if_image_rejection(binary, params, folder):
    """The wanted channel against its image at each IF output, separate tones, the lesser of I and Q."""
    wanted = if_gains(binary, params, folder, IF_FREQUENCY, "if_wanted")
    image = if_gains(binary, params, folder, IMAGE, "if_image")
    if min(wanted) == 0.0:
        raise MeasurementError("no IF output for the wanted channel")
    if min(image) == 0.0:
        return math.inf
    return min(db(w / i) for w, i in zip(wanted, image))


def model_gains(binary, params, folder):
    """Gain of I and Q at the IF from the EMF, in dB."""
    data = run_model(binary, params, folder, "single_tone", SMALL_SIGNAL, IF_FREQUENCY)
    return [abs(phasor) / SMALL_SIGNAL for phasor in phasors(data, IF_FREQUENCY)]


def model_iip3(binary, params, folder, gains):
    """Two tones at 8 and 10 MHz, IM3 on the 6 MHz channel; the worse of I and Q."""
    data = run_model(binary, params, folder, "two_tone", TWO_TONE, *TONES)
    third_order = 2 * TONES[0] - TONES[1]
    products = phasors(data, third_order)
    return min(intercept_dbm(TWO_TONE, abs(product) / gain) for product, gain in zip(products, gains))


def image_rejection(out_i, out_q):
    """Image rejection of an ideal I/Q combination, from the phasors of one wanted tone.

    I + jQ (or I - jQ, whichever holds the wanted tone) puts the wanted signal at the
    positive IF and the image's leak at the negative one.
    """
    plus = abs(out_i + 1j * out_q)
    minus = abs(out_i - 1j * out_q)
    wanted, image = max(plus, minus), min(plus, minus)
    if wanted == 0.0:
        raise MeasurementError("no IF output")
    if image == 0.0:
        return math.inf
    return db(wanted / image)


def bench_model():
    folder, header, netlist = signoff_environment()
    params = folder / "model_params.txt"
    write_params(params, extract(folder, header, netlist))
    binary = compile_model(folder)
    gains = model_gains(binary, params, folder)
    iip3 = model_iip3(binary, params, folder, gains)
    wanted = if_gains(binary, params, folder, IF_FREQUENCY, "if_single_tone")
    blockers = blocker_attenuations(binary, params, folder, wanted)
    out_of_band = out_of_band_iip3(binary, params, folder, wanted)
    chain = chain_gain(folder, header, netlist)
    model_db = [db(gain) for gain in gains]
    chain_db = [chain["gain_i_db"], chain["gain_q_db"]]
    error = max(abs(m - c) for m, c in zip(model_db, chain_db))
    return {
        "iip3_dbm": iip3,
        "gain_error_db": error,
        "model_gain_i_db": model_db[0],
        "model_gain_q_db": model_db[1],
        "chain_gain_i_db": chain_db[0],
        "chain_gain_q_db": chain_db[1],
        "if_gain_db": db(wanted[0]),
        "if_gain_q_db": db(wanted[1]),
        **blockers,
        "oob_iip3_dbm": out_of_band,
    }


def bench_model_irr():
    """The linear model of one mismatch sample; only the small-signal parameters matter here."""
    folder, header, netlist = signoff_environment()
    params = folder / "model_params.txt"
    write_params(params, extract_linear(folder, header, netlist))
    binary = compile_model(folder, linear=True)
    data = run_model(binary, params, folder, "single_tone", SMALL_SIGNAL, IF_FREQUENCY)
    out_i, out_q = phasors(data, IF_FREQUENCY)
    return {
        "irr_db": image_rejection(out_i, out_q),
        "iq_gain_error_db": abs(db(abs(out_q) / abs(out_i))),
        "iq_phase_error_deg": abs(abs(math.degrees(np.angle(out_q / out_i))) - 90.0),
        "if_image_rejection_db": if_image_rejection(binary, params, folder),
    }


def run_test_steps(params, folder):
    """The production test's analog steps on the model, with the test path's parameters alone."""
    binary = compile_sources(Path(folder) / "rxfe_model_test.vvp", TEST_SOURCES)
    result = subprocess.run(["vvp", "-n", str(binary), f"+rxfe_params={params}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "model_test.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise MeasurementError("model test steps failed; see model_test.log")
    return step_readings(log)


def step_readings(log):
    """Figures of the test-step bench's log; each must be there once, and no state illegal."""
    readings = {}
    for line in log.splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in TEST_FIGURES:
            continue
        if name in readings:
            raise MeasurementError(f"model test steps: {name} printed twice")
        try:
            readings[name] = float(value)
        except ValueError:
            raise MeasurementError(f"model test steps: unreadable {line!r}") from None
        if not math.isfinite(readings[name]):
            raise MeasurementError(f"model test steps: {name} is not finite")
    missing = [name for name in TEST_FIGURES if name not in readings]
    if missing:
        raise MeasurementError(f"model test steps: no {', '.join(missing)}")
    if readings.pop("illegal_states") != 0:
        raise MeasurementError("model test steps: illegal states in the model")
    return readings


def bench_model_test():
    """The model's readings of the production test at the corner, from the test path's block run."""
    folder, header, netlist = signoff_environment()
    params = folder / "model_params.txt"
    write_params(params, test_mode(folder, header, netlist))
    return run_test_steps(params, folder)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": bench_model, "model_irr": bench_model_irr, "model_test": bench_model_test}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m model.benches {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]]()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
