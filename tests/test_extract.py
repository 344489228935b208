import math
from pathlib import Path

import numpy as np
import pytest

from model import extract
from model.extract import (PARAMETERS, MeasurementError, im3_slope, input_intercept, intercept_where_cubic,
                           iq_imbalance, lna_two_tone, model_gain, one_pole, output_intercept, pole_response,
                           read_params, write_params)
from rxfe.waveform import fourier

CASES = Path(__file__).resolve().parent / "cases"


def write_columns(path, names, *columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def lna_record(path, tone, products, gain=4.0):
    """EMF and output of a two-tone run with chosen products next to each tone."""
    time = np.arange(0.0, 120e-9, 1e-12)
    emf = tone * sum(np.sin(2 * math.pi * frequency * time) for frequency in extract.LNA_TONES)
    out = gain * emf
    for frequency, amplitude in zip(extract.LNA_PRODUCTS, products):
        out = out + amplitude * np.cos(2 * math.pi * frequency * time)
    write_columns(path, ["time", "emf", "out"], time, emf, out)


# one-pole fit

def test_one_pole_recovers_gain_and_pole():
    response = pole_response(6.8, 28e6, 6e6)
    gain, pole = one_pole(response, 6e6)
    assert gain == pytest.approx(6.8, rel=1e-9)
    assert pole == pytest.approx(28e6, rel=1e-9)
    assert abs(response) < 6.8
    assert math.degrees(np.angle(response)) == pytest.approx(-math.degrees(math.atan(6 / 28)))


@pytest.mark.parametrize("response", [complex(6.0, 0.5), complex(-6.0, -0.5), complex(6.0, 0.0), -1j])
def test_one_pole_refuses_a_response_without_a_single_lag(response):
    with pytest.raises(MeasurementError):
        one_pole(response, 6e6)


# two-tone arithmetic

def test_a_zero_phase_sine_has_the_phasor_minus_j():
    time = np.linspace(0.0, 1e-6, 20001)
    phasor = fourier(time, 0.3 * np.sin(2 * math.pi * 6e6 * time), 6e6, 0.0, 1e-6)
    assert phasor == pytest.approx(-0.3j, abs=1e-6)


def test_cubic_gives_its_intercept_through_the_fourier_sums(tmp_path):
    # y = g (x - 4 x^3 / (3 A^2)) has the input intercept A
    intercept, gain, tone = 0.8, 4.0, 0.01
    time = np.arange(0.0, 120e-9, 1e-12)
    emf = tone * sum(np.sin(2 * math.pi * frequency * time) for frequency in extract.LNA_TONES)
    out = gain * (emf - 4.0 * emf ** 3 / (3.0 * intercept ** 2))
    write_columns(tmp_path / "cubic.dat", ["time", "emf", "out"], time, emf, out)
    run = lna_two_tone(tmp_path / "cubic.dat")
    assert run["tone"] == pytest.approx(tone, rel=1e-4)
    assert run["intercept"] == pytest.approx(intercept, rel=2e-3)
    # the product referred to the EMF is a^3 / A^2
    assert run["product"] == pytest.approx(tone ** 3 / intercept ** 2, rel=2e-3)


@pytest.mark.parametrize("products", [(2e-5, 5e-5), (5e-5, 2e-5)])
def test_the_larger_product_sets_the_intercept(tmp_path, products):
    lna_record(tmp_path / "run.dat", 0.01, products)
    run = lna_two_tone(tmp_path / "run.dat")
    # output tone 0.04, so A^2 = a^2 U / IM3 = 1e-4 * 0.04 / 5e-5
    assert run["intercept"] == pytest.approx(math.sqrt(1e-4 * 0.04 / 5e-5), rel=1e-3)


def test_input_intercept_from_one_product():
    assert input_intercept(0.01, 0.01, 0.04, 0.04 * 0.01 ** 2 / 0.5 ** 2) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        input_intercept(0.01, 0.01, 0.04, 0.0)


def test_output_intercept_squares_the_tone_next_to_the_product():
    assert output_intercept(0.1, 0.1, 1e-5) == pytest.approx(10.0)
    assert output_intercept(0.2, 0.1, 1e-5) == pytest.approx(20.0)
    assert output_intercept(0.1, 0.2, 1e-5) == pytest.approx(math.sqrt(200.0))


def test_slope_of_a_cubic_is_three():
    assert im3_slope((0.01, 1e-6), (0.02, 8e-6)) == pytest.approx(3.0)
    assert im3_slope((0.01, 1e-6), (0.02, 32e-6)) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        im3_slope((0.02, 8e-6), (0.01, 1e-6))
    with pytest.raises(MeasurementError):
        im3_slope((0.01, 0.0), (0.02, 8e-6))


def test_intercept_is_taken_at_the_lower_level_only_when_the_slope_holds():
    assert intercept_where_cubic((1.0, 0.9), 3.1) == 1.0
    assert intercept_where_cubic((0.9, 1.0), 2.9) == 0.9
    for slope in (2.5, 3.5, 5.0):
        with pytest.raises(MeasurementError):
            intercept_where_cubic((1.0, 0.9), slope)


def test_missing_two_tone_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        lna_two_tone(tmp_path / "none.dat")
    write_columns(tmp_path / "short.dat", ["time", "out"], [0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0])
    with pytest.raises(MeasurementError):
        lna_two_tone(tmp_path / "short.dat")


# composition

def chain_params(**changes):
    params = dict(lna_gain=3.7, mix_gain_i=0.8, mix_phase_i_deg=164.4, mix_gain_q=0.8, mix_phase_q_deg=-105.6,
                  bb_gain_i=6.9, bb_pole_i_hz=28e6, bb_gain_q=6.9, bb_pole_q_hz=28e6)
    params.update(changes)
    return params


def test_model_gain_multiplies_the_blocks():
    expected = 3.7 * 0.8 * 6.9 / math.hypot(1.0, 6 / 28)
    assert model_gain(chain_params(), "i") == pytest.approx(expected)
    assert model_gain(chain_params(mix_gain_q=0.4), "q") == pytest.approx(expected / 2)


def test_balanced_paths_have_no_imbalance():
    gain_error, phase_error = iq_imbalance(chain_params())
    assert gain_error == pytest.approx(0.0, abs=1e-9)
    assert phase_error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("path", ["i", "q"])
def test_imbalance_in_either_path(path):
    params = chain_params(**{f"mix_gain_{path}": 0.88})
    assert iq_imbalance(params)[0] == pytest.approx(20 * math.log10(1.1), rel=1e-6)
    params = chain_params(**{f"mix_phase_{path}_deg": chain_params()[f"mix_phase_{path}_deg"] + 2.0})
    assert iq_imbalance(params)[1] == pytest.approx(2.0, rel=1e-6)
    # a lower pole lags its own path
    params = chain_params(**{f"bb_pole_{path}_hz": 20e6})
    lag = math.degrees(math.atan(6 / 20) - math.atan(6 / 28))
    assert iq_imbalance(params)[1] == pytest.approx(lag, rel=1e-6)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    params = read_params(CASES / "model_params_tt.txt")
    assert list(params) == list(PARAMETERS)
    write_params(tmp_path / "params.txt", params)
    again = read_params(tmp_path / "params.txt")
    for name in PARAMETERS:
        assert again[name] == pytest.approx(params[name], rel=1e-6)


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_nan.txt", "model_params_missing.txt",
                                  "model_params_twice.txt", "model_params_unit.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(MeasurementError):
        read_params(CASES / case)


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert extract.main() == 1


# switches' two-tone

def mixer_record(level, intercept, gain=0.8, length=1.0 / 3e6, step=0.5e-9):
    """Hold-node outputs of an envelope cubic with a known intercept, I and Q in quadrature."""
    time = np.arange(0.0, length + step / 2, step)
    envelope = level * (np.exp(2j * math.pi * 6e6 * time) + np.exp(2j * math.pi * 9e6 * time))
    distorted = envelope * (1.0 - np.abs(envelope) ** 2 / intercept ** 2)
    return time, [np.real(gain * distorted), np.real(-1j * gain * distorted)]


def test_mixer_two_tone_recovers_the_intercept():
    time, paths = mixer_record(0.02, 0.6)
    params = extract.mixer_two_tone(time, paths, 0.02, 0.0, 1.0 / 3e6)
    assert params["mix_iip3_v"] == pytest.approx(0.6, rel=0.01)
    assert params["mix_gain_i"] == pytest.approx(0.8, rel=0.01)
    assert params["mix_phase_q_deg"] - params["mix_phase_i_deg"] == pytest.approx(-90.0, abs=0.5)


def test_mixer_two_tone_takes_the_worse_path():
    time, strong = mixer_record(0.02, 0.6)
    _, weak = mixer_record(0.02, 0.3)
    for paths in ([strong[0], weak[1]], [weak[0], strong[1]]):
        params = extract.mixer_two_tone(time, paths, 0.02, 0.0, 1.0 / 3e6)
        assert params["mix_iip3_v"] == pytest.approx(0.3, rel=0.01)


def test_mixer_two_tone_without_products_fails():
    time = np.arange(0.0, 1.0 / 3e6, 0.5e-9)
    paths = [np.zeros_like(time), np.zeros_like(time)]
    with pytest.raises(MeasurementError):
        extract.mixer_two_tone(time, paths, 0.02, 0.0, 1.0 / 3e6)


def test_linear_parameters_leave_out_intercepts_and_noise():
    assert "mix_gain_i" in extract.LINEAR_PARAMETERS
    assert not {"lna_iip3_v", "mix_iip3_v", "bb_oip3_v", "nf_db"} & set(extract.LINEAR_PARAMETERS)
