"""The channel filter as a complex transfer function, fitted to its AC response."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rxfe.waveform import MeasurementError, db

POLES = 3
CENTRE = 6e6

# third-order 1 dB Chebyshev low-pass, ripple edge at 1 rad/s, and its -3 dB edge
PROTOTYPE = (complex(-0.24709, 0.96600), complex(-0.49417, 0.0), complex(-0.24709, -0.96600))
PROTOTYPE_EDGE = 1.0949

# fit tolerances and the blocker offsets that they apply at
PASS_BAND_DB = 0.2
PASS_BAND_WEIGHT = 10.0
SPOT_DB = 1.0
SPOTS = (1e6, 11e6, -4e6, 16e6, -6e6)

# Frequencies are scaled to MHz inside the fit, which keeps the pole and gain
# terms of similar size for the solver.
SCALE = 1e6


def parameter_names(poles=POLES):
    names = []
    for k in range(1, poles + 1):
        names += [f"cf_pole{k}_re_hz", f"cf_pole{k}_im_hz"]
    return tuple(names + ["cf_gain_re", "cf_gain_im", "cf_direct_re", "cf_direct_im"])


PARAMETERS = parameter_names()


def response(fit, frequency):
    """H at signed frequencies: gain over the product of (j f - p_k), plus the direct term.

    Poles are in Hz as complex frequencies p/(2 pi), so the gain is in Hz^3 and H
    at +6 MHz is the response to a tone whose Q leads I.
    """
    s = 1j * np.asarray(frequency, dtype=float)
    denominator = np.ones_like(s)
    for pole in fit["poles"]:
        denominator = denominator * (s - pole)
    return fit["gain"] / denominator + fit["direct"]


def quadrature_response(positive, negative):
    """H over signed frequency from the two sweeps of the filter deck.

    Each sweep holds the frequency and the I and Q output phasors for 1 V on each
    input path. With Q leading I a symmetric filter gives I = H(f) and Q = j H(f);
    with Q lagging, I = conj(H(-f)) and Q = -j conj(H(-f)). The two paths are
    averaged, which also evens out a small mismatch between them.
    """
    frequencies, plus = positive[0], (positive[1] - 1j * positive[2]) / 2.0
    reverse, minus = negative[0], np.conj((negative[1] + 1j * negative[2]) / 2.0)
    frequency = np.concatenate((-reverse[::-1], frequencies))
    values = np.concatenate((minus[::-1], plus))
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("filter sweeps overlap or are out of order")
    if not np.all(np.abs(values) > 0.0):
        raise MeasurementError("filter sweep with no output")
    return frequency, values


def read_sweep(path):
    """Frequency and the I and Q output phasors of one wrdata sweep.

    wrdata names both columns of a complex vector alike, so the file is read by
    position rather than through read_wrdata.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 5:
            raise MeasurementError(f"{path.name}:{number}: {len(fields)} fields, expected the frequency "
                                   "and two complex outputs")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path.name}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path.name}: too few points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise MeasurementError(f"{path.name}: frequency does not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def band_edges(frequency, values):
    """The -3 dB edges about +6 MHz, relative to the gain there, by interpolation in dB."""
    magnitude = np.abs(values)
    centre = np.interp(CENTRE, frequency, magnitude)
    level = 20.0 * np.log10(magnitude / centre) + 20.0 * math.log10(math.sqrt(2.0))
    inside = np.flatnonzero((frequency > 0.0) & (level >= 0.0))
    if inside.size == 0 or not inside[0] > 0 or not inside[-1] < frequency.size - 1:
        raise MeasurementError("no -3 dB band about +6 MHz inside the sweep")
    if np.any(np.diff(inside) != 1):
        raise MeasurementError("the band about +6 MHz is split by a dip below -3 dB")

    def crossing(outer, inner):
        return frequency[outer] + (frequency[inner] - frequency[outer]) * (
            (0.0 - level[outer]) / (level[inner] - level[outer]))

    low = crossing(inside[0] - 1, inside[0])
    high = crossing(inside[-1] + 1, inside[-1])
    if not low < CENTRE < high:
        raise MeasurementError(f"+6 MHz lies outside the band {low / 1e6:.3g} to {high / 1e6:.3g} MHz")
    return low, high


def initial_fit(frequency, values):
    """Chebyshev prototype poles scaled to the measured band and shifted to its centre."""
    low, high = band_edges(frequency, values)
    width = (high - low) / 2.0 / PROTOTYPE_EDGE
    centre = (high + low) / 2.0
    poles = [width * pole + 1j * centre for pole in PROTOTYPE]
    shape = response({"poles": poles, "gain": 1.0, "direct": 0.0}, frequency)
    gain = np.vdot(shape, values) / np.vdot(shape, shape)
    return {"poles": poles, "gain": complex(gain), "direct": 0j}


def pack(fit):
    poles = np.array(fit["poles"]) / SCALE
    gain = fit["gain"] / SCALE ** len(fit["poles"])
    return np.concatenate((poles.real, poles.imag, [gain.real, gain.imag, fit["direct"].real,
                                                    fit["direct"].imag]))


def unpack(vector, poles=POLES):
    scaled = vector[:poles] + 1j * vector[poles:2 * poles]
    return {"poles": list(scaled * SCALE),
            "gain": complex(vector[2 * poles], vector[2 * poles + 1]) * SCALE ** poles,
            "direct": complex(vector[2 * poles + 2], vector[2 * poles + 3])}


def fit_filter(frequency, values):
    """Three complex poles, a complex gain and a direct term, fitted on log H.

    The residual is the complex log of fit over data, so magnitude is matched in dB
    alike in the pass band and 60 dB down, and phase in radians. The transistor
    filter peaks by more than its 1 dB design ripple near the upper edge, which
    three poles follow only in part, so we weight the -3 dB band ten times to hold
    it to 0.2 dB and let the stop band take the rest. The direct term is the small
    feedthrough that sets the floor far from the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.shape != values.shape or frequency.size < 4 * POLES:
        raise MeasurementError("too few filter points to fit")
    start = initial_fit(frequency, values)
    low, high = band_edges(frequency, values)
    weight = np.where((frequency >= low) & (frequency <= high), PASS_BAND_WEIGHT, 1.0)

    def residual(vector):
        logarithm = np.log(response(unpack(vector), frequency) / values)
        return np.concatenate((weight * logarithm.real, weight * logarithm.imag))

    result = least_squares(residual, pack(start), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not result.success:
        raise MeasurementError(f"filter fit did not converge: {result.message}")
    fit = unpack(result.x)
    if any(pole.real >= 0.0 for pole in fit["poles"]):
        raise MeasurementError("filter fit has a pole in the right half-plane")
    return fit


def fit_errors(fit, frequency, values):
    """Largest dB error in the measured pass band, and the dB error at each spot offset."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    low, high = band_edges(frequency, values)
    error = 20.0 * np.log10(np.abs(response(fit, frequency)) / np.abs(values))
    band = (frequency >= low) & (frequency <= high)
    spots = {}
    for spot in SPOTS:
        nearest = int(np.argmin(np.abs(frequency - spot)))
        if abs(frequency[nearest] - spot) > 1.0:
            raise MeasurementError(f"the filter sweep has no point at {spot / 1e6:+.0f} MHz")
        spots[spot] = float(error[nearest])
    return float(np.max(np.abs(error[band]))), spots


def check_fit(fit, frequency, values):
    band, spots = fit_errors(fit, frequency, values)
    if band > PASS_BAND_DB:
        raise MeasurementError(f"filter fit is {band:.3f} dB off in the pass band, "
                               f"beyond {PASS_BAND_DB} dB")
    for spot, error in spots.items():
        if abs(error) > SPOT_DB:
            raise MeasurementError(f"filter fit is {error:+.3f} dB off at {spot / 1e6:+.0f} MHz, "
                                   f"beyond {SPOT_DB} dB")
    return band, spots


def as_params(fit):
    params = {}
    for k, pole in enumerate(sorted(fit["poles"], key=lambda pole: pole.imag), start=1):
        params[f"cf_pole{k}_re_hz"] = float(pole.real)
        params[f"cf_pole{k}_im_hz"] = float(pole.imag)
    params.update(cf_gain_re=float(fit["gain"].real), cf_gain_im=float(fit["gain"].imag),
                  cf_direct_re=float(fit["direct"].real), cf_direct_im=float(fit["direct"].imag))
    return params


def from_params(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)}")
    poles = [complex(params[f"cf_pole{k}_re_hz"], params[f"cf_pole{k}_im_hz"]) for k in range(1, POLES + 1)]
    return {"poles": poles, "gain": complex(params["cf_gain_re"], params["cf_gain_im"]),
            "direct": complex(params["cf_direct_re"], params["cf_direct_im"])}


def attenuations(fit):
    """Attenuation of each blocker offset against +6 MHz, in dB."""
    centre = abs(response(fit, [CENTRE])[0])
    return {spot: db(centre / abs(response(fit, [spot])[0])) for spot in SPOTS}
