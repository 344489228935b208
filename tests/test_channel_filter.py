import math
from pathlib import Path

import numpy as np
import pytest

from model import channel_filter
from model.channel_filter import (PARAMETERS, SPOTS, as_params, attenuations, check_fit, fit_filter, from_params,
                                  quadrature_response, read_sweep, response)
from rxfe.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

# a filter close to the trimmed one at tt, in round numbers
KNOWN = {"poles": [complex(-0.5e6, 4.4e6), complex(-0.8e6, 5.8e6), complex(-0.3e6, 7.4e6)],
         "gain": complex(1.1e19, -2e18), "direct": complex(4e-4, 0.0)}
GRID = np.linspace(0.5e6, 20e6, 157)


def sweeps(fit, grid=GRID):
    """The two sweeps that the filter deck writes for a symmetric filter."""
    plus = response(fit, grid)
    minus = np.conj(response(fit, -grid))
    return (grid, plus, 1j * plus), (grid, minus, -1j * minus)


def signed(fit):
    return quadrature_response(*sweeps(fit))


def write_sweep(path, frequency, out_i, out_q):
    rows = [" frequency v(ifip)-v(ifin) v(ifip)-v(ifin) v(ifqp)-v(ifqn) v(ifqp)-v(ifqn)"]
    rows += [f"{f:.8e} {i.real:.12e} {i.imag:.12e} {q.real:.12e} {q.imag:.12e}"
             for f, i, q in zip(frequency, out_i, out_q)]
    path.write_text("\n".join(rows) + "\n")


# response

def test_response_peaks_at_plus_six_megahertz():
    centre, image = np.abs(response(KNOWN, [6e6, -6e6]))
    assert centre / image > 10 ** (50 / 20)


def test_quadrature_response_recovers_both_signs():
    frequency, values = signed(KNOWN)
    assert frequency[0] == pytest.approx(-20e6) and frequency[-1] == pytest.approx(20e6)
    for spot in (6e6, -6e6, 1e6, -4e6):
        index = int(np.argmin(np.abs(frequency - spot)))
        assert values[index] == pytest.approx(response(KNOWN, [spot])[0], rel=1e-12)


def test_swapped_sweeps_fail():
    # each sweep read with the other's phase order cancels its two paths
    positive, negative = sweeps(KNOWN)
    with pytest.raises(MeasurementError, match="no output"):
        quadrature_response(negative, positive)


def test_uneven_paths_are_averaged():
    positive, negative = sweeps(KNOWN)
    positive = (positive[0], positive[1] * 1.02, positive[2] * 0.98)
    frequency, values = quadrature_response(positive, negative)
    index = int(np.argmin(np.abs(frequency - 6e6)))
    assert values[index] == pytest.approx(response(KNOWN, [6e6])[0], rel=1e-12)


# fit

def test_fit_recovers_a_known_filter():
    frequency, values = signed(KNOWN)
    fit = fit_filter(frequency, values)
    band, spots = check_fit(fit, frequency, values)
    assert band < 0.01
    assert max(abs(error) for error in spots.values()) < 0.01
    for found, pole in zip(sorted(fit["poles"], key=lambda p: p.imag), KNOWN["poles"]):
        assert abs(found - pole) < 1e3
    assert abs(fit["gain"] - KNOWN["gain"]) / abs(KNOWN["gain"]) < 1e-3


def test_fit_follows_a_small_fourth_pole():
    # a far real pole, as the op-amps add, is absorbed well inside the tolerances
    frequency, values = signed(KNOWN)
    values = values / (1 + 1j * frequency / 200e6)
    fit = fit_filter(frequency, values)
    band, spots = check_fit(fit, frequency, values)
    assert band < 0.2


def test_fit_out_of_tolerance_fails():
    # a 1 dB bump in the band that three poles cannot follow
    frequency, values = signed(KNOWN)
    bump = 1 + 0.12 * np.exp(-((frequency - 6e6) / 0.3e6) ** 2)
    with pytest.raises(MeasurementError, match="pass band"):
        fit = fit_filter(frequency, values * bump)
        check_fit(fit, frequency, values * bump)


def test_spot_error_beyond_one_db_fails():
    frequency, values = signed(KNOWN)
    fit = fit_filter(frequency, values)
    raised = values.copy()
    raised[int(np.argmin(np.abs(frequency - 16e6)))] *= 10 ** (1.5 / 20)
    with pytest.raises(MeasurementError, match=r"\+16 MHz"):
        check_fit(fit, frequency, raised)


def test_fit_needs_every_spot_in_the_sweep():
    grid = np.linspace(0.5e6, 10e6, 77)
    frequency, values = quadrature_response(*sweeps(KNOWN, grid))
    fit = fit_filter(frequency, values)
    with pytest.raises(MeasurementError, match=r"\+11 MHz"):
        check_fit(fit, frequency, values)


def test_too_few_points_fail():
    frequency, values = signed(KNOWN)
    with pytest.raises(MeasurementError):
        fit_filter(frequency[::40], values[::40])


# parameters and figures

def test_parameters_round_trip():
    params = as_params(KNOWN)
    assert set(params) == set(PARAMETERS)
    assert params["cf_pole2_im_hz"] == pytest.approx(5.8e6)
    back = from_params(params)
    assert np.allclose(response(back, GRID), response(KNOWN, GRID), rtol=1e-12)


def test_missing_parameter_fails():
    params = as_params(KNOWN)
    del params["cf_direct_im"]
    with pytest.raises(MeasurementError, match="cf_direct_im"):
        from_params(params)


def test_attenuations_against_plus_six():
    figures = attenuations(KNOWN)
    assert set(figures) == set(SPOTS)
    centre = abs(response(KNOWN, [6e6])[0])
    for spot, value in figures.items():
        assert value == pytest.approx(20 * math.log10(centre / abs(response(KNOWN, [spot])[0])), abs=1e-9)
    assert figures[-6e6] > figures[1e6]


# sweep files

def test_read_sweep_round_trip(tmp_path):
    frequency, out_i, out_q = sweeps(KNOWN)[0]
    path = tmp_path / "sweep.dat"
    write_sweep(path, frequency, out_i, out_q)
    read = read_sweep(path)
    assert np.allclose(read[0], frequency)
    assert np.allclose(read[2], out_q, rtol=1e-10)


@pytest.mark.parametrize("name", ["cfilter_sweep_garbled.dat", "cfilter_sweep_one_output.dat", "none.dat"])
def test_read_sweep_refuses_bad_files(name):
    with pytest.raises(MeasurementError):
        read_sweep(CASES / name)


def test_read_sweep_refuses_falling_frequency(tmp_path):
    frequency, out_i, out_q = sweeps(KNOWN)[0]
    path = tmp_path / "sweep.dat"
    write_sweep(path, frequency[::-1], out_i, out_q)
    with pytest.raises(MeasurementError, match="does not rise"):
        read_sweep(path)


def test_extraction_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    from model import extract
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.temp 27\n")
    monkeypatch.setattr(extract, "filter_trim", lambda folder, header, netlist, parameters: (29, 5.5))
    monkeypatch.setattr(extract, "run_ngspice", lambda deck, folder, name: "")
    with pytest.raises(MeasurementError, match="no such data file"):
        extract.cfilter(tmp_path, str(header), "netlist.spice")


def test_prototype_band_edge():
    # the -3 dB edge of the 1 dB Chebyshev prototype
    s = 1j * channel_filter.PROTOTYPE_EDGE
    gain = abs(np.prod([-pole for pole in channel_filter.PROTOTYPE]) / np.prod([s - pole for pole in channel_filter.PROTOTYPE]))
    assert 20 * math.log10(gain) == pytest.approx(-3.01, abs=0.05)
