import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rxfe import linearity
from rxfe.chain import LO_FREQUENCY
from rxfe.linearity import TONE_FREQUENCIES, analyse
from rxfe.noise import available_power_dbm as available_dbm
from rxfe.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
STEP = 10e-12
PERIOD = 500e-9
POLE = 10e6
HOLD_INTERCEPTS = (0.0, 3.0)


def cubic_output(time, amplitudes, frequencies, intercept_dbm, gain=20.0, pole=POLE):
    """A memoryless cubic with its intercept at intercept_dbm, then one real pole.

    The signal repeats every 500 ns, so the pole is applied exactly on one
    period by FFT and the result tiled over the whole time axis.
    """
    intercept = math.sqrt(8 * 200 * 1e-3 * 10 ** (intercept_dbm / 10))
    cubic = -4.0 / (3.0 * intercept ** 2)
    samples = int(round(PERIOD / STEP))
    grid = np.arange(samples) * STEP
    tones = sum(a * np.cos(2 * math.pi * f * grid + 0.4 * n) for n, (a, f) in enumerate(zip(amplitudes, frequencies)))
    shaped = np.fft.rfft(gain * (tones + cubic * tones ** 3))
    shaped /= 1 + 1j * np.fft.rfftfreq(samples, STEP) / pole
    period = np.fft.irfft(shaped, samples)
    return period[np.round(time / STEP).astype(int) % samples]


def two_tone_run(amplitudes=(5e-3, 5e-3), intercept_i=-10.0, intercept_q=-13.0, intercept_lna=-7.0, stop=600e-9):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    emf = sum(a * np.cos(2 * math.pi * f * time) for a, f in zip(amplitudes, TONE_FREQUENCIES))
    baseband = [f - LO_FREQUENCY for f in TONE_FREQUENCIES]
    out_i = cubic_output(time, amplitudes, baseband, intercept_i)
    out_q = cubic_output(time, amplitudes, baseband, intercept_q, gain=18.0)
    shared = emf * 3.0 - 4.0 / (3.0 * 8 * 200 * 1e-3 * 10 ** (intercept_lna / 10)) * 3.0 * emf ** 3
    hold_i = cubic_output(time, amplitudes, baseband, HOLD_INTERCEPTS[0], gain=2.0, pole=1e12)
    hold_q = cubic_output(time, amplitudes, baseband, HOLD_INTERCEPTS[1], gain=2.0, pole=1e12)
    return time, emf, out_i, out_q, shared, hold_i, hold_q


@pytest.fixture(scope="module")
def run():
    return two_tone_run()


def test_available_power_of_one_volt_peak():
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(1 / 1.6), abs=1e-9)
    assert available_dbm(2.0) - available_dbm(1.0) == pytest.approx(6.02, abs=0.01)


def test_known_intercepts(run):
    figures = analyse(*run)
    assert figures["iip3_i_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["iip3_q_dbm"] == pytest.approx(-13.0, abs=0.1)
    assert figures["iip3_upper_i_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["iip3_upper_q_dbm"] == pytest.approx(-13.0, abs=0.1)
    assert figures["lna_iip3_dbm"] == pytest.approx(-7.0, abs=0.1)
    assert figures["tone1_emf_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["tone_dbm"] == pytest.approx(available_dbm(5e-3), abs=1e-3)


def test_hold_nodes_give_their_own_products(run):
    figures = analyse(*run)
    for name, intercept_dbm in zip("iq", HOLD_INTERCEPTS):
        # the product sits 2 (IIP3 - tone) under the fundamental
        assert figures[f"hold_im3_{name}_dbc"] == pytest.approx(-2 * (intercept_dbm - available_dbm(5e-3)), abs=0.1)


def test_product_is_referred_through_the_gain_at_6_mhz(run):
    figures = analyse(*run)
    expected = 20 * math.log10(20.0) - 10 * math.log10(1 + (6e6 / POLE) ** 2)
    assert figures["gain6_i_db"] == pytest.approx(expected, abs=0.02)
    # the pole puts 8 MHz 0.8 dB under 6 MHz, which would move the intercept 0.4 dB
    assert figures["fund8_i_dbv"] - figures["fund10_i_dbv"] == pytest.approx(0.86, abs=0.05)


def test_im3_rises_3_db_per_db():
    small = analyse(*two_tone_run((2.5e-3, 2.5e-3)))
    large = analyse(*two_tone_run((5e-3, 5e-3)))
    step = large["tone_dbm"] - small["tone_dbm"]
    assert (large["im3_6_i_dbv"] - small["im3_6_i_dbv"]) / step == pytest.approx(3.0, abs=0.02)
    assert (large["fund8_i_dbv"] - small["fund8_i_dbv"]) / step == pytest.approx(1.0, abs=0.02)
    assert large["iip3_i_dbm"] == pytest.approx(small["iip3_i_dbm"], abs=0.05)


@pytest.mark.parametrize("amplitudes", [(4e-3, 7e-3), (7e-3, 4e-3)])
def test_unequal_tones_in_both_roles(amplitudes):
    figures = analyse(*two_tone_run(amplitudes))
    assert figures["iip3_i_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["iip3_upper_i_dbm"] == pytest.approx(-10.0, abs=0.1)
    # the lower product carries the first tone twice
    low, high = amplitudes
    assert figures["im3_6_i_dbv"] - figures["im3_12_i_dbv"] == pytest.approx(
        20 * math.log10(low / high) + 10 * math.log10((1 + (12e6 / POLE) ** 2) / (1 + (6e6 / POLE) ** 2)), abs=0.05)


def test_worst_path_in_both_orders(run):
    time, emf, out_i, out_q, shared, hold_i, hold_q = run
    figures = analyse(time, emf, out_i, out_q, shared, hold_i, hold_q)
    swapped = analyse(time, emf, out_q, out_i, shared, hold_i, hold_q)
    assert figures["iip3_dbm"] == pytest.approx(-13.0, abs=0.1)
    assert swapped["iip3_dbm"] == pytest.approx(-13.0, abs=0.1)
    assert swapped["iip3_i_dbm"] == pytest.approx(figures["iip3_q_dbm"], abs=1e-9)
    assert swapped["iip3_q_dbm"] == pytest.approx(figures["iip3_i_dbm"], abs=1e-9)


def write_run(folder, run, every=1):
    columns = np.column_stack(run)[::every]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in columns)
    (folder / "linearity.dat").write_text(" time v(emf) v(i) v(q) v(shared) v(hold_i) v(hold_q)\n" + rows + "\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys, run):
    write_run(tmp_path, run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.measure() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(-13.0, abs=0.1)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.measure() == 1


@pytest.mark.parametrize("case", ["linearity_garbled.dat", "linearity_four_columns.dat"])
def test_main_fails_on_a_bad_file(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "linearity.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.measure() == 1


def run_figures(amplitude, intercept_dbm, im3_slope=3.0, places=None):
    """Post-step figures of a chain with 26 dB of gain and its intercept at intercept_dbm."""
    tone = available_dbm(amplitude)
    fundamental = 20 * math.log10(amplitude) + 26.0
    product = fundamental - 2 * (intercept_dbm - tone) + (im3_slope - 3.0) * (tone - available_dbm(10e-3))
    figures = {"tone1_emf_mv": amplitude * 1e3, "tone2_emf_mv": amplitude * 1e3, "tone_dbm": tone,
               "lna_im3_dbc": -80.0, "lna_iip3_dbm": 0.0, "hold_im3_i_dbc": -75.0, "hold_im3_q_dbc": -70.0}
    for path, shift in (("i", 0.0), ("q", 0.5)):
        figures |= {f"fund8_{path}_dbv": fundamental, f"im3_6_{path}_dbv": product + shift,
                    f"im3_{path}_dbc": product + shift - fundamental,
                    f"iip3_{path}_dbm": intercept_dbm - shift / 2, f"iip3_upper_{path}_dbm": intercept_dbm - shift / 2}
    figures["iip3_dbm"] = intercept_dbm - 0.25
    return figures | (places or {})


LEVELS = {"5m": 5e-3, "10m": 10e-3, "20m": 20e-3}


def build_tree(root, intercepts, im3_slope=3.0, model=None, skip=(), levels=("10m", "20m"), places=None):
    for corner, intercept_dbm in intercepts.items():
        for level in levels:
            amplitude = LEVELS[level]
            if (corner, level) in skip:
                continue
            log = root / "linearity" / f"{corner}-{level}.txt"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(f"$ signoff sim benches/linearity.toml linearity --corner {corner}\nrun time 500 s elapsed, 499 s CPU\n")
            folder = root / "signoff" / f"linearity-{corner}-{level}" / "spec" / "linearity" / "run"
            folder.mkdir(parents=True)
            figures = run_figures(amplitude, intercept_dbm, im3_slope, places)
            (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
        text = "model bench not present in signoff/rxfe.toml\n"
        if model is not None:
            text = f"$ signoff sim signoff/rxfe.toml model --corner {corner}\nmodel {corner}: iip3_dbm={model[corner]}, gain_error_db=0.2\n"
        (root / "linearity" / f"model-{corner}.txt").write_text(text)


def test_record_slopes_and_margin(tmp_path):
    build_tree(tmp_path, {"tt": -8.0, "slow": -16.0})
    text, failures = linearity.record(["tt", "slow"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert failures == []
    assert text.startswith("Generated by make linearity")
    assert "10 to 20 mV: the 6 MHz product rises 3.00 dB (I) and 3.00 dB (Q)" in text
    assert "IIP3 -8.25 dBm" in text and "IIP3 -16.25 dBm" in text
    assert "At slow the transistors fall short of the 3 dB margin that rxfe architecture (Budgets) asks for (1.75 dB)." in text
    assert "-80.0 dBc at the shared node, -70.0 dBc at the hold nodes" in text
    assert "in the baseband stages" in text
    assert "slow: model bench not present" in text
    assert "cannot be said yet" in text


def test_record_flags_a_wrong_slope(tmp_path):
    build_tree(tmp_path, {"tt": -8.0}, im3_slope=2.0)
    text, failures = linearity.record(["tt"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert "rises 2.00 dB (I)" in text
    assert failures == ["tt slope"]


@pytest.mark.parametrize("model, verdict", [({"tt": -9.0, "slow": -15.5}, "agree within 2 dB (largest difference 0.75 dB)"),
                                            ({"tt": -9.0, "slow": -19.0}, "do not agree within 2 dB (largest difference 2.75 dB)")])
def test_record_compares_with_the_model(tmp_path, model, verdict):
    build_tree(tmp_path, {"tt": -8.0, "slow": -16.0}, model=model)
    text, failures = linearity.record(["tt", "slow"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert f"Transistors and model {verdict}" in text


def test_record_fails_on_a_missing_run(tmp_path):
    build_tree(tmp_path, {"tt": -8.0}, skip=[("tt", "20m")])
    with pytest.raises(MeasurementError, match="no such run log"):
        linearity.record(["tt"], ["10m", "20m"], tmp_path)


def test_record_fails_on_a_failed_run(tmp_path):
    build_tree(tmp_path, {"tt": -8.0})
    log = tmp_path / "linearity" / "tt-20m.txt"
    log.write_text(log.read_text() + "exit status 1\n")
    text, failures = linearity.record(["tt"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert "failed: exit status 1" in text
    assert failures == ["tt 20m"]
    assert "fewer than two levels ran" in text


def test_has_bench(tmp_path):
    config = tmp_path / "rxfe.toml"
    config.write_text('[[bench]]\nname = "chain"\n')
    assert linearity.has_bench(config, "chain")
    assert not linearity.has_bench(config, "model")
    with pytest.raises(MeasurementError):
        linearity.has_bench(tmp_path / "none.toml", "model")


@pytest.mark.parametrize("level", ["10m", "20m"])
def test_record_takes_the_worse_level(tmp_path, level):
    build_tree(tmp_path, {"tt": -8.0})
    post = tmp_path / "signoff" / f"linearity-tt-{level}" / "spec" / "linearity" / "run" / "post.log"
    post.write_text(post.read_text().replace("iip3_dbm = -8.2500", "iip3_dbm = -9.0000"))
    text, failures = linearity.record(["tt"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert "IIP3 -9.00 dBm" in text


def test_record_leaves_out_a_pair_that_is_not_third_order(tmp_path):
    build_tree(tmp_path, {"tt": -8.0}, levels=("5m", "10m", "20m"))
    post = tmp_path / "signoff" / "linearity-tt-20m" / "spec" / "linearity" / "run" / "post.log"
    text = post.read_text()
    for name in ("im3_6_i_dbv", "im3_6_q_dbv"):
        value = next(line for line in text.splitlines() if line.startswith(name + " "))
        text = text.replace(value, f"{name} = {float(value.split(' = ')[1]) + 6.0:.4f}")
    post.write_text(text.replace("iip3_dbm = -8.2500", "iip3_dbm = -11.2500"))
    text, failures = linearity.record(["tt"], ["5m", "10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert failures == []
    assert "5 to 10 mV: the 6 MHz product rises 3.00 dB (I)" in text
    assert "10 to 20 mV: the 6 MHz product rises 4.00 dB (I) and 4.00 dB (Q) per dB of tone, the 8 MHz fundamental 1.00 dB per dB, which is not third order" in text
    assert "IIP3 -8.25 dBm" in text


@pytest.mark.parametrize("places, where", [
    ({"lna_im3_dbc": -80.0, "hold_im3_i_dbc": -57.0, "hold_im3_q_dbc": -75.0}, "points at the switches"),
    ({"lna_im3_dbc": -58.0, "hold_im3_i_dbc": -75.0, "hold_im3_q_dbc": -57.0}, "carries a product within 6 dB"),
    ({"lna_im3_dbc": -80.0, "hold_im3_i_dbc": -75.0, "hold_im3_q_dbc": -62.0}, "in the baseband stages")])
def test_record_says_where_the_product_arises(tmp_path, places, where):
    # the outputs sit at -55.5 dBc at 20 mV
    build_tree(tmp_path, {"tt": -8.0}, places=places)
    text, failures = linearity.record(["tt"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert "-55.5 dBc at the outputs" in text
    assert where in text


def test_record_margin_at_slow_met(tmp_path):
    build_tree(tmp_path, {"tt": -8.0, "slow": -14.0})
    text, failures = linearity.record(["tt", "slow"], ["10m", "20m"], tmp_path)
    text = " ".join(text.split())
    assert "At slow the transistors meet the 3 dB margin" in text
    assert "(3.75 dB)" in text


def model_tree(root, lines):
    for corner, line in lines.items():
        log = root / "linearity" / f"model-{corner}.txt"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"$ signoff sim signoff/rxfe.toml model --corner {corner}\n{line}\n"
                       "run time 1400 s elapsed, 1390 s CPU\n")


def test_out_of_band_section_beside_the_in_band_figure(tmp_path):
    record = tmp_path / "linearity.txt"
    record.write_text(linearity.FIRST_LINE + "\n\nRuns\n\nModel at the same corners\n")
    model_tree(tmp_path, {"tt": "model tt: iip3_dbm=-8.2, if_gain_db=41.1, oob_iip3_dbm=-7.9",
                          "slow": "model slow: iip3_dbm=-12.0, oob_iip3_dbm=-11.5, if_gain_db=42.2"})
    text, failures = linearity.update_out_of_band(record, ["tt", "slow"], tmp_path)
    assert failures == []
    assert text.startswith(linearity.OUT_OF_BAND_FIRST_LINE)
    assert "      tt         -8.20             -7.90" in text
    assert "    slow        -12.00            -11.50" in text
    assert "Model at the same corners" in text
    # a second update replaces the section instead of adding another
    record.write_text(text)
    again, _ = linearity.update_out_of_band(record, ["tt", "slow"], tmp_path)
    assert again.count(linearity.OUT_OF_BAND_HEADING) == 1


def test_out_of_band_section_lists_a_missing_figure(tmp_path):
    record = tmp_path / "linearity.txt"
    record.write_text(linearity.FIRST_LINE + "\n")
    model_tree(tmp_path, {"tt": "model tt: iip3_dbm=-8.2, gain_error_db=0.01"})
    text, failures = linearity.update_out_of_band(record, ["tt"], tmp_path)
    assert failures == ["tt"]
    assert "tt: model run printed 0 oob_iip3_dbm figures, expected one" in text


def test_out_of_band_update_needs_a_record(tmp_path):
    with pytest.raises(MeasurementError, match="no record"):
        linearity.update_out_of_band(tmp_path / "none.txt", ["tt"], tmp_path)
    other = tmp_path / "other.txt"
    other.write_text("Generated by make crossings\n")
    with pytest.raises(MeasurementError, match="not a record"):
        linearity.update_out_of_band(other, ["tt"], tmp_path)
