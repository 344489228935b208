import math
from pathlib import Path

import numpy as np
import pytest

from model import benches
from rxfe.chain import IF_FREQUENCY
from rxfe.waveform import MeasurementError, db

KNOWN = Path(__file__).parent / "cases" / "model_params_known.txt"


def params_with(folder, **changes):
    lines = []
    for line in KNOWN.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            line = f"{name} = {changes.pop(name)}"
        lines.append(line)
    assert not changes
    path = Path(folder) / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return benches.compile_model(tmp_path_factory.mktemp("model"))


def test_available_power():
    # 0.2 V peak EMF from 200 ohm offers 25 uW
    assert benches.available_power_dbm(0.2) == pytest.approx(-16.02, abs=0.01)


def test_intercept_from_tones():
    # IM3 a hundred times below the tones puts the intercept ten times above them
    assert benches.intercept_dbm(0.01, 1e-4) == pytest.approx(benches.available_power_dbm(0.1), abs=1e-9)
    with pytest.raises(MeasurementError):
        benches.intercept_dbm(0.01, 0.0)


def test_gain_is_product_of_blocks(binary, tmp_path):
    gains = benches.model_gains(binary, KNOWN, tmp_path)
    assert db(gains[0]) == pytest.approx(db(4 * 0.5 * 10), abs=0.01)
    assert db(gains[1]) == pytest.approx(db(4 * 0.5 * 10), abs=0.01)


def test_gain_follows_each_path(binary, tmp_path):
    params = params_with(tmp_path, mix_gain_q=0.25, bb_gain_i=5)
    gains = benches.model_gains(binary, params, tmp_path)
    assert db(gains[0]) == pytest.approx(db(4 * 0.5 * 5), abs=0.01)
    assert db(gains[1]) == pytest.approx(db(4 * 0.25 * 10), abs=0.01)


def test_baseband_pole(binary, tmp_path):
    params = params_with(tmp_path, bb_pole_i_hz=6e6)
    gains = benches.model_gains(binary, params, tmp_path)
    assert db(gains[0]) == pytest.approx(db(20) - db(math.sqrt(2)), abs=0.05)


def test_iip3_of_the_lna(binary, tmp_path):
    gains = benches.model_gains(binary, KNOWN, tmp_path)
    assert benches.model_iip3(binary, KNOWN, tmp_path, gains) == pytest.approx(-16.02, abs=0.1)


def test_iip3_of_the_switches(binary, tmp_path):
    # the switches' intercept is referred to the LNA's output, four times the EMF
    params = params_with(tmp_path, lna_iip3_v=1e6, mix_iip3_v=0.8)
    gains = benches.model_gains(binary, params, tmp_path)
    assert benches.model_iip3(binary, params, tmp_path, gains) == pytest.approx(-16.02, abs=0.1)


def test_linear_model_reads_no_intercepts(tmp_path):
    binary = benches.compile_model(tmp_path, linear=True)
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in KNOWN.read_text().splitlines()
                              if "iip3" not in line and "oip3" not in line))
    gains = benches.model_gains(binary, params, tmp_path)
    assert db(gains[0]) == pytest.approx(db(20), abs=0.01)


def test_iip3_of_the_baseband(binary, tmp_path):
    # 1 V at the output is 50 mV of EMF through the gain of 20
    params = params_with(tmp_path, lna_iip3_v=1e6, bb_oip3_v=1.0)
    gains = benches.model_gains(binary, params, tmp_path)
    assert benches.model_iip3(binary, params, tmp_path, gains) == pytest.approx(
        benches.available_power_dbm(0.05), abs=0.1)


def test_iip3_takes_the_worse_path(binary, tmp_path):
    params = params_with(tmp_path, lna_iip3_v=1e6, bb_oip3_v=1.0, mix_gain_q=0.25)
    gains = benches.model_gains(binary, params, tmp_path)
    # Q has half the gain ahead of the same output intercept, so I is the worse
    assert benches.model_iip3(binary, params, tmp_path, gains) == pytest.approx(
        benches.available_power_dbm(0.05), abs=0.1)


@pytest.mark.parametrize("phase_q", [80.0, -100.0])
def test_image_rejection_of_a_gain_error(binary, tmp_path, phase_q):
    params = params_with(tmp_path, mix_gain_q=0.5 * 10 ** (1 / 20), mix_phase_q_deg=phase_q)
    data = benches.run_model(binary, params, tmp_path, "tone", 2e-3, IF_FREQUENCY)
    ratio = 10 ** (1 / 20)
    expected = db((1 + ratio) / (ratio - 1))
    assert benches.image_rejection(*benches.phasors(data, IF_FREQUENCY)) == pytest.approx(expected, abs=0.05)


def test_image_rejection_of_a_phase_error():
    error = math.radians(2.0)
    out_i = 1.0
    out_q = 1j * complex(math.cos(error), math.sin(error))
    expected = db(abs(1 + complex(math.cos(error), math.sin(error))) / abs(1 - complex(math.cos(error), math.sin(error))))
    assert benches.image_rejection(out_i, out_q) == pytest.approx(expected, abs=1e-6)
    assert benches.image_rejection(out_i, out_q.conjugate()) == pytest.approx(expected, abs=1e-6)


def test_missing_parameter_fails(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in KNOWN.read_text().splitlines()
                              if not line.startswith("bb_oip3_v")))
    with pytest.raises(MeasurementError):
        benches.model_gains(binary, params, tmp_path)


def test_missing_file_fails(binary, tmp_path):
    with pytest.raises(MeasurementError):
        benches.model_gains(binary, tmp_path / "none.txt", tmp_path)


# production test steps on the model

def test_steps_give_each_held_gain(tmp_path):
    params = params_with(tmp_path, tm_gain90=50.0, tm_phase180_deg=180.0)
    readings = benches.run_test_steps(params, tmp_path)
    assert readings["tm_gain_max_db"] == pytest.approx(db(50.0), abs=1e-4)
    assert readings["tm_gain_min_db"] < readings["tm_gain_max_db"]


def test_steps_read_the_mux(tmp_path):
    params = params_with(tmp_path, atest_bias_v=0.9, atest_cm_v=0.6)
    readings = benches.run_test_steps(params, tmp_path)
    assert readings["atest_bias_v"] == pytest.approx(0.9)
    assert readings["atest_cm_v"] == pytest.approx(0.6)
    swapped = benches.run_test_steps(params_with(tmp_path, atest_bias_v=0.6, atest_cm_v=0.9), tmp_path)
    assert swapped["atest_bias_v"] == pytest.approx(0.6)
    assert swapped["atest_cm_v"] == pytest.approx(0.9)


def test_steps_need_the_test_parameters(tmp_path):
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith("atest_cm_v")]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        benches.run_test_steps(params, tmp_path)


def test_step_readings_fail_on_garbled_log():
    good = "tm_gain_min_db = 30\ntm_gain_max_db = 31\natest_bias_v = 0.9\natest_cm_v = 0.6\nillegal_states = 0\n"
    assert benches.step_readings(good)["atest_cm_v"] == 0.6
    for bad in (good.replace("atest_cm_v = 0.6", "atest_cm_v = x"),
                good.replace("atest_bias_v = 0.9\n", ""),
                good + "atest_cm_v = 0.7\n",
                good.replace("illegal_states = 0", "illegal_states = 2")):
        with pytest.raises(MeasurementError):
            benches.step_readings(bad)


# channel filter at the IF outputs

def filter_gain(frequency):
    from model.channel_filter import from_params, response
    from model.extract import read_params
    fit = from_params(read_params(KNOWN, ()))
    return abs(response(fit, [frequency])[0])


@pytest.mark.parametrize("frequency", [IF_FREQUENCY, benches.IMAGE, 1e6, -4e6, 16e6])
def test_if_gain_is_the_stage_through_the_filter(binary, tmp_path, frequency):
    gains = benches.if_gains(binary, KNOWN, tmp_path, frequency, "if_tone")
    for gain in gains:
        assert db(gain) == pytest.approx(db(20 * filter_gain(frequency)), abs=0.02)


def test_if_outputs_keep_q_leading(binary, tmp_path):
    data = benches.run_if(binary, KNOWN, tmp_path, "if_tone", 2e-3, IF_FREQUENCY)
    out_i, out_q = benches.phasors(data, IF_FREQUENCY)
    if_i, if_q = benches.if_phasors(data, IF_FREQUENCY)
    assert math.degrees(np.angle(if_q / if_i)) == pytest.approx(90.0, abs=0.1)
    assert abs(out_i) == pytest.approx(20 * 2e-3, rel=1e-3)


def test_blocker_attenuations(binary, tmp_path):
    wanted = benches.if_gains(binary, KNOWN, tmp_path, IF_FREQUENCY, "if_tone")
    figures = benches.blocker_attenuations(binary, KNOWN, tmp_path, wanted)
    for name, offset in benches.BLOCKERS.items():
        assert figures[name] == pytest.approx(db(filter_gain(IF_FREQUENCY) / filter_gain(offset)), abs=0.05)


def test_unbalanced_stage_leaks_blockers_past_the_filter(binary, tmp_path):
    params = params_with(tmp_path, mix_gain_q=0.25)
    wanted = benches.if_gains(binary, params, tmp_path, IF_FREQUENCY, "if_tone")
    figures = benches.blocker_attenuations(binary, params, tmp_path, wanted)
    # an unbalanced stage leaks the image of each blocker, which lowers the attenuation
    assert figures["if_alternate_low_db"] < db(filter_gain(IF_FREQUENCY) / filter_gain(-4e6)) - 1.0


def test_out_of_band_iip3_of_the_lna(binary, tmp_path):
    # the filter is linear, so the LNA's intercept holds out of band too
    wanted = benches.if_gains(binary, KNOWN, tmp_path, IF_FREQUENCY, "if_tone")
    assert benches.out_of_band_iip3(binary, KNOWN, tmp_path, wanted) == pytest.approx(-16.02, abs=0.1)


def test_out_of_band_iip3_of_the_baseband(binary, tmp_path):
    # 1 V at the stage's output is 50 mV of EMF, as in band
    params = params_with(tmp_path, lna_iip3_v=1e6, bb_oip3_v=1.0)
    wanted = benches.if_gains(binary, params, tmp_path, IF_FREQUENCY, "if_tone")
    assert benches.out_of_band_iip3(binary, params, tmp_path, wanted) == pytest.approx(
        benches.available_power_dbm(0.05), abs=0.1)


def test_if_image_rejection_is_the_filter_for_a_balanced_stage(tmp_path):
    binary = benches.compile_model(tmp_path, linear=True)
    expected = db(filter_gain(IF_FREQUENCY) / filter_gain(benches.IMAGE))
    assert benches.if_image_rejection(binary, KNOWN, tmp_path) == pytest.approx(expected, abs=0.05)


def test_if_image_rejection_falls_with_a_gain_error(tmp_path):
    binary = benches.compile_model(tmp_path, linear=True)
    params = params_with(tmp_path, mix_gain_q=0.5 * 10 ** (1 / 20))
    balanced = db(filter_gain(IF_FREQUENCY) / filter_gain(benches.IMAGE))
    # 1 dB of gain error leaks the image at -24.8 dB into the pass band
    assert benches.if_image_rejection(binary, params, tmp_path) < 26.0 < balanced


def test_missing_filter_parameter_fails(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in KNOWN.read_text().splitlines()
                              if not line.startswith("cf_pole2_im_hz")))
    with pytest.raises(MeasurementError):
        benches.model_gains(binary, params, tmp_path)


def test_no_wanted_output_fails(binary, tmp_path):
    with pytest.raises(MeasurementError, match="wanted channel"):
        benches.blocker_attenuations(binary, KNOWN, tmp_path, [0.0, 1.0])
    with pytest.raises(MeasurementError, match="wanted channel"):
        benches.out_of_band_iip3(binary, KNOWN, tmp_path, [1.0, 0.0])
