import math

import numpy as np
import pytest

from rxfe.waveform import MeasurementError, fit_tones, fourier, read_wrdata, wrap_degrees


def uneven_grid(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_fourier_amplitude_and_phase_on_uneven_steps():
    time = uneven_grid(1e-6, 1e-9)
    frequency = 5e6
    signal = 0.3 * np.cos(2 * math.pi * frequency * time + 0.4) + 0.05 * np.sin(2 * math.pi * 3 * frequency * time) + 0.7
    phasor = fourier(time, signal, frequency, 0.2e-6, 0.8e-6)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(math.degrees(0.4), abs=0.2)


def test_fit_over_part_of_a_period_on_uneven_steps():
    time = uneven_grid(200e-9, 10e-12)
    frequency = 6e6
    signal = 0.3 * np.cos(2 * math.pi * frequency * time + 0.4) + 0.7
    constant, (phasor,) = fit_tones(time, signal, [frequency], 100e-9, 150e-9)
    assert constant == pytest.approx(0.7, abs=1e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-9)


def test_fit_agrees_with_fourier_over_whole_periods():
    time = uneven_grid(1e-6, 1e-9)
    signal = 0.3 * np.sin(2 * math.pi * 5e6 * time) - 0.1
    _, (phasor,) = fit_tones(time, signal, [5e6], 0.2e-6, 0.8e-6)
    assert phasor == pytest.approx(fourier(time, signal, 5e6, 0.2e-6, 0.8e-6), abs=2e-4)


def test_fit_of_tones_too_close_for_the_window_fails():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(MeasurementError, match="cannot tell"):
        fit_tones(time, np.cos(2 * math.pi * 6e6 * time), [6e6, 6.5e6], 0.1e-6, 0.2e-6)
    with pytest.raises(MeasurementError):
        fit_tones(time, np.zeros_like(time), [6e6], 0.5e-6, 1.5e-6)


def test_sine_lags_cosine():
    time = np.linspace(0, 1e-6, 20001)
    phasor = fourier(time, np.sin(2 * math.pi * 3e6 * time), 3e6, 0, 1e-6)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90.0, abs=0.01)


def test_window_outside_data_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        fourier(time, np.zeros_like(time), 1e6, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        fourier(time, np.zeros_like(time), 1e6, 0.5e-6, 0.5e-6)


def test_wrap_degrees():
    assert wrap_degrees(270.0) == pytest.approx(-90.0)
    assert wrap_degrees(-190.0) == pytest.approx(170.0)


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 1.25 2.25\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == 2.25


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1e-9 1.5 7\n2e-9 1\n",
    "time v(a)\n0 1\n1e-9 abc\n2e-9 1\n",
    "time v(a)\n0 1\n1e-9 nan\n2e-9 1\n",
    "time v(a)\n0 1\n2e-9 1\n1e-9 1\n",
    "time v(a)\n",
])
def test_garbled_data_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, text))


def test_repeated_time_keeps_the_later_row(tmp_path):
    data = read_wrdata(write(tmp_path, "time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"))
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [1, 3, 4]


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat")
