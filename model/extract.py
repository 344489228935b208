"""Parameters of the real-number model from block simulations at one corner."""

import cmath
import math
import sys
from pathlib import Path

from model import channel_filter
from rxfe.chain import IF_FREQUENCY
from rxfe.chain import WINDOW as CHAIN_WINDOW
from rxfe.decks import BENCHES, corner_parameters, fill_deck, run_ngspice, signoff_environment
from rxfe.noise import (HARMONICS, available_power_dbm, baseband_noise, filter_trim, noise_factor, parse_values,
                        switch_instances)
from rxfe.waveform import MeasurementError, db, fit_tones, fourier, read_wrdata, wrap_degrees

PARAMETERS = (
    "lna_gain", "lna_phase_deg", "lna_zout_re", "lna_zout_im", "lna_iip3_v",
    "mix_gain_i", "mix_phase_i_deg", "mix_gain_q", "mix_phase_q_deg", "mix_iip3_v",
    "bb_gain_i", "bb_pole_i_hz", "bb_gain_q", "bb_pole_q_hz", "bb_oip3_v",
    "nf_db",
    "tm_gain0", "tm_phase0_deg", "tm_gain90", "tm_phase90_deg",
    "tm_gain180", "tm_phase180_deg", "tm_gain270", "tm_phase270_deg",
    "atest_bias_v", "atest_cm_v", "idd_ma",
) + channel_filter.PARAMETERS

# the linear model reads neither intercepts nor the noise figure
LINEAR_PARAMETERS = tuple(name for name in PARAMETERS
                          if not name.endswith(("_iip3_v", "_oip3_v")) and name != "nf_db")

# two-tone plans: tones, the product next to each tone, window
LNA_TONES = (2.425e9, 2.450e9)
LNA_PRODUCTS = (2.400e9, 2.475e9)
LNA_WINDOW = 40e-9
LNA_LEVELS = ("10m", "20m")
MIXER_TONES = (6e6, 9e6)
MIXER_PRODUCTS = (3e6, 12e6)
MIXER_WINDOW = 1.0 / 3e6
BB_TONES = (8e6, 10e6)
BB_PRODUCT = 6e6
BB_WINDOW = 500e-9
BB_LEVELS = ("6u", "12u")

# an intercept is only taken where IM3 rises 3:1 within this
SLOPE_TOLERANCE = 0.3


# fits

def one_pole(response, frequency):
    """G and fp of G/(1 + j f/fp) through one complex gain."""
    lag = -cmath.phase(response)
    if not 0.0 < lag < math.pi / 2:
        raise MeasurementError(f"phase {-math.degrees(lag):.2f} deg at {frequency:.4g} Hz "
                               "does not fit a single pole")
    pole = frequency / math.tan(lag)
    return abs(response) * math.hypot(1.0, frequency / pole), pole


def pole_response(gain, pole, frequency):
    return gain / complex(1.0, frequency / pole)


def input_intercept(first, second, fundamental, product):
    """Input-referred intercept A of one IM3 product, with IM3 = a1^2 a2 / A^2 at the input.

    first and second are the input tone amplitudes, the first being the one
    next to the product, and the product is referred to the input through the
    gain at that tone (fundamental is its output).
    """
    if abs(product) == 0.0:
        raise MeasurementError("no IM3 product")
    return math.sqrt(abs(first) * abs(second) * abs(fundamental) / abs(product))


def output_intercept(first, second, product):
    """Output-referred intercept A with IM3 = U1^2 U2 / A^2, U1 the tone next to the product."""
    if abs(product) == 0.0:
        raise MeasurementError("no IM3 product")
    return math.sqrt(abs(first) ** 2 * abs(second) / abs(product))


def im3_slope(low, high):
    """Rise of IM3 against the tones between two levels, each (tone amplitude, product)."""
    (tone_low, product_low), (tone_high, product_high) = low, high
    if not 0.0 < abs(tone_low) < abs(tone_high) or abs(product_low) == 0.0:
        raise MeasurementError("two-tone levels out of order or no product")
    return math.log(abs(product_high) / abs(product_low)) / math.log(abs(tone_high) / abs(tone_low))


def intercept_where_cubic(intercepts, slope):
    """The lower level's intercept, once the two levels show a 3:1 rise."""
    if abs(slope - 3.0) > SLOPE_TOLERANCE:
        raise MeasurementError(f"IM3 rises {slope:.2f}:1 between the two levels, not 3:1")
    return intercepts[0]


# run files

def columns(path, count):
    data = read_wrdata(path)
    names = list(data)
    if len(names) != count:
        raise MeasurementError(f"{Path(path).name}: expected {count} columns, found {names}")
    return [data[name] for name in names]


def last_window(time, length):
    stop = time[-1]
    return stop - length, stop


def required(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return [values[name] for name in names]


def run_deck(folder, header, netlist, name):
    log = run_ngspice(fill_deck(BENCHES / f"{name}.sp", header, netlist), folder, name)
    return parse_values(log, "@@ ")


def complex_value(values, name, source):
    real, imaginary = required(values, [f"{name}_re", f"{name}_im"], source)
    return complex(real, imaginary)


def polar(value):
    return abs(value), math.degrees(cmath.phase(value))


# blocks

def lna_ac(folder, header, netlist):
    values = run_deck(folder, header, netlist, "model_lna")
    gain, phase = polar(complex_value(values, "lna", "model_lna"))
    zout = complex_value(values, "zout", "model_lna")
    return {"lna_gain": gain, "lna_phase_deg": phase, "lna_zout_re": zout.real, "lna_zout_im": zout.imag}


def lna_two_tone(path):
    """Figures of one LNA two-tone run: tone amplitudes at the EMF and the lesser intercept."""
    time, emf, out = columns(path, 3)
    start, stop = last_window(time, LNA_WINDOW)
    sources = [abs(fourier(time, emf, tone, start, stop)) for tone in LNA_TONES]
    outputs = [fourier(time, out, tone, start, stop) for tone in LNA_TONES]
    products = [fourier(time, out, product, start, stop) for product in LNA_PRODUCTS]
    if min(sources) == 0.0:
        raise MeasurementError(f"{Path(path).name}: no tones at the EMF")
    low = input_intercept(sources[0], sources[1], outputs[0], products[0])
    high = input_intercept(sources[1], sources[0], outputs[1], products[1])
    worst = 0 if low <= high else 1
    return {"tone": sources[worst], "product": abs(products[worst]) / abs(outputs[worst]) * sources[worst],
            "intercept": min(low, high)}


def lna_linearity(folder, header, netlist):
    run_ngspice(fill_deck(BENCHES / "model_lna_ip3.sp", header, netlist), folder, "model_lna_ip3")
    runs = [lna_two_tone(Path(folder) / f"model_lna_ip3_{level}.dat") for level in LNA_LEVELS]
    slope = im3_slope(*[(run["tone"], run["product"]) for run in runs])
    intercepts = [run["intercept"] for run in runs]
    figures = {"lna_iip3_low_v": intercepts[0], "lna_iip3_high_v": intercepts[1], "lna_im3_slope": slope}
    return intercept_where_cubic(intercepts, slope), figures


def norton_drive(folder, header, netlist, name, zout):
    """Open-circuit voltage of each Norton tone of a mixer deck, and its supply current.

    The Norton currents are sines of zero phase, so each phasor is -j times its
    amplitude, and the open-circuit voltage it stands for is that times Zout.
    """
    values = run_deck(folder, header, netlist, name)
    current, idd = required(values, ["norton_current", "idd_ma"], name)
    open_circuit = zout * -1j * current
    if open_circuit == 0:
        raise MeasurementError(f"{name}: no Norton drive")
    return open_circuit, idd


def conversion(time, paths, open_circuit, start, stop, fitted=False):
    """Each path's IF phasor over the open-circuit voltage: a Fourier sum over whole
    periods, or with fitted, a constant and the IF fitted over the window."""
    params = {}
    for name, path in zip(("i", "q"), paths):
        if fitted:
            phasor = fit_tones(time, path, [IF_FREQUENCY], start, stop)[1][0]
        else:
            phasor = fourier(time, path, IF_FREQUENCY, start, stop)
        gain, phase = polar(phasor / open_circuit)
        params[f"mix_gain_{name}"] = gain
        params[f"mix_phase_{name}_deg"] = phase
    return params


def mixer(folder, header, netlist, zout):
    """Conversion from the LNA's open-circuit voltage to the hold-capacitor nodes, one tone."""
    open_circuit, idd = norton_drive(folder, header, netlist, "model_mixer", zout)
    time, *paths = columns(Path(folder) / "model_mixer.dat", 3)
    params = conversion(time, paths, open_circuit, *last_window(time, CHAIN_WINDOW), fitted=True)
    params["idd_ma"] = idd
    return params


def mixer_two_tone(time, paths, open_circuit, start, stop):
    """Conversion at 6 MHz and the switches' least intercept, referred to the open-circuit voltage.

    The tones at 6 and 9 MHz put their products at 3 and 12 MHz, clear of every
    second-order product, and the 6 MHz tone gives the conversion itself.
    """
    params = conversion(time, paths, open_circuit, start, stop)
    level = abs(open_circuit)
    intercepts = []
    for path in paths:
        tones = [fourier(time, path, tone, start, stop) for tone in MIXER_TONES]
        products = [fourier(time, path, product, start, stop) for product in MIXER_PRODUCTS]
        intercepts.append(input_intercept(level, level, tones[0], products[0]))
        intercepts.append(input_intercept(level, level, tones[1], products[1]))
    params["mix_iip3_v"] = min(intercepts)
    return params


def mixer_linearity(folder, header, netlist, zout):
    open_circuit, idd = norton_drive(folder, header, netlist, "model_mixer_ip3", zout)
    time, *paths = columns(Path(folder) / "model_mixer_ip3.dat", 3)
    params = mixer_two_tone(time, paths, open_circuit, *last_window(time, MIXER_WINDOW))
    params["idd_ma"] = idd
    return params


def baseband(folder, header, netlist):
    values = run_deck(folder, header, netlist, "model_baseband")
    params = {}
    for path in ("i", "q"):
        gain, pole = one_pole(complex_value(values, f"bb_{path}", "model_baseband"), IF_FREQUENCY)
        params[f"bb_gain_{path}"] = gain
        params[f"bb_pole_{path}_hz"] = pole
    return params


def baseband_two_tone(path):
    time, out = columns(path, 2)
    start, stop = last_window(time, BB_WINDOW)
    tones = [abs(fourier(time, out, tone, start, stop)) for tone in BB_TONES]
    product = abs(fourier(time, out, BB_PRODUCT, start, stop))
    return {"tone": tones[0], "product": product, "intercept": output_intercept(tones[0], tones[1], product)}


def baseband_linearity(folder, header, netlist):
    run_ngspice(fill_deck(BENCHES / "model_bb_ip3.sp", header, netlist), folder, "model_bb_ip3")
    runs = [baseband_two_tone(Path(folder) / f"model_bb_ip3_{level}.dat") for level in BB_LEVELS]
    slope = im3_slope(*[(run["tone"], run["product"]) for run in runs])
    intercepts = [run["intercept"] for run in runs]
    figures = {"bb_oip3_low_v": intercepts[0], "bb_oip3_high_v": intercepts[1], "bb_im3_slope": slope,
               "bb_two_tone_low_v": runs[0]["tone"], "bb_two_tone_high_v": runs[1]["tone"]}
    return intercept_where_cubic(intercepts, slope), figures


def test_mode(folder, header, netlist):
    values = run_deck(folder, header, netlist, "model_testmode")
    params = {}
    for phase in (0, 90, 180, 270):
        gain, angle = polar(complex_value(values, f"tm{phase}", "model_testmode"))
        params[f"tm_gain{phase}"] = gain
        params[f"tm_phase{phase}_deg"] = angle
    bias, common_mode = required(values, ["atest_bias_v", "atest_cm_v"], "model_testmode")
    params.update(atest_bias_v=bias, atest_cm_v=common_mode)
    return params


def cfilter(folder, header, netlist, figures=None):
    """The trimmed channel filter's fit, from its own trim search and a sweep at that code."""
    parameters = corner_parameters(header)
    code, _ = filter_trim(folder, header, netlist, parameters)
    run_ngspice(fill_deck(BENCHES / "model_cfilter.sp", header, netlist, parameters + [f".param ftune={code}"]),
                folder, "model_cfilter")
    frequency, values = channel_filter.quadrature_response(
        channel_filter.read_sweep(Path(folder) / "model_cfilter_positive.dat"),
        channel_filter.read_sweep(Path(folder) / "model_cfilter_negative.dat"))
    fit = channel_filter.fit_filter(frequency, values)
    band, spots = channel_filter.check_fit(fit, frequency, values)
    if figures is not None:
        figures["cf_corner_code"] = code
        figures["cf_fit_band_db"] = band
        figures["cf_fit_spot_db"] = max(abs(error) for error in spots.values())
    return channel_filter.as_params(fit)


def noise_figure(folder, header, netlist, conversion_gain):
    """The noise estimate of rxfe.noise, through the gain composed from the blocks."""
    values = run_deck(folder, header, netlist, "noise")
    gains = required(values, [f"gain_k{k}" for k in HARMONICS], "noise")
    inputs = required(values, [f"input_k{k}" for k in HARMONICS], "noise")
    harmonics = [(k, gain, level ** 2) for k, gain, level in zip(HARMONICS, gains, inputs)]
    switches = switch_instances(Path(netlist).read_text())
    listing = Path(folder) / "baseband_noise.txt"
    if not listing.is_file():
        raise MeasurementError("noise: no baseband_noise.txt")
    added = baseband_noise(parse_values(listing.read_text(), ""), switches)
    return 10.0 * math.log10(noise_factor(harmonics, added, conversion_gain))


# composition

def model_gain(params, path):
    """Conversion gain from the EMF to one path's output at the IF, as a ratio."""
    response = pole_response(params[f"bb_gain_{path}"], params[f"bb_pole_{path}_hz"], IF_FREQUENCY)
    return params["lna_gain"] * params[f"mix_gain_{path}"] * abs(response)


def iq_imbalance(params):
    """Gain error in dB and phase error from 90 degrees, Q against I, both as magnitudes."""
    paths = {}
    for path in ("i", "q"):
        mixer_gain = cmath.rect(params[f"mix_gain_{path}"], math.radians(params[f"mix_phase_{path}_deg"]))
        response = pole_response(params[f"bb_gain_{path}"], params[f"bb_pole_{path}_hz"], IF_FREQUENCY)
        paths[path] = mixer_gain * response
    ratio = paths["q"] / paths["i"]
    return abs(db(abs(ratio))), abs(wrap_degrees(math.degrees(cmath.phase(ratio)) - 90.0))


def zout_of(params):
    return complex(params["lna_zout_re"], params["lna_zout_im"])


def extract_iq(folder, header, netlist):
    params = lna_ac(folder, header, netlist)
    params.update(mixer(folder, header, netlist, zout_of(params)))
    params.update(baseband(folder, header, netlist))
    return params


def extract_linear(folder, header, netlist):
    """The small-signal parameters that the linear model reads, as for a mismatch sample."""
    params = extract_iq(folder, header, netlist)
    params.update(test_mode(folder, header, netlist))
    params.update(cfilter(folder, header, netlist))
    missing = [name for name in LINEAR_PARAMETERS if name not in params]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)}")
    return {name: params[name] for name in LINEAR_PARAMETERS}


def extract(folder, header, netlist, figures=None):
    """Every parameter at one corner. figures, if given, collects the two-tone checks."""
    params = lna_ac(folder, header, netlist)
    params.update(mixer_linearity(folder, header, netlist, zout_of(params)))
    params.update(baseband(folder, header, netlist))
    params.update(test_mode(folder, header, netlist))
    params.update(cfilter(folder, header, netlist, figures))

    params["lna_iip3_v"], lna_figures = lna_linearity(folder, header, netlist)
    params["bb_oip3_v"], bb_figures = baseband_linearity(folder, header, netlist)
    params["nf_db"] = noise_figure(folder, header, netlist, model_gain(params, "i"))

    if figures is not None:
        figures.update(lna_figures)
        figures.update(bb_figures)
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)}")
    return {name: params[name] for name in PARAMETERS}


# parameter file

def write_params(path, params):
    lines = ["# rxfe real-number model parameters, SI units, phases in degrees"]
    lines += [f"{name} = {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, names=PARAMETERS):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name.isidentifier() or not value:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable value {value!r}") from None
        if not math.isfinite(number_value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        if name in params:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        params[name] = number_value
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return params


def main():
    figures = {}
    try:
        folder, header, netlist = signoff_environment()
        params = extract(folder, header, netlist, figures)
        write_params(folder / "model_params.txt", params)
        read_params(folder / "model_params.txt")
    except (MeasurementError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    gain_error, phase_error = iq_imbalance(params)
    figures.update(
        model_gain_db=db(model_gain(params, "i")),
        model_gain_q_db=db(model_gain(params, "q")),
        iq_gain_error_db=gain_error,
        iq_phase_error_deg=phase_error,
        lna_iip3_dbm=available_power_dbm(params["lna_iip3_v"]),
    )
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
