import math

import numpy as np
import pytest

from rxfe import chain
from rxfe.chain import (IF_FREQUENCY, IMAGE_FREQUENCY, LO_FREQUENCY, RF_FREQUENCY, conversion, filter_matrix,
                        filtered_figures, read_transfer)
from rxfe.waveform import MeasurementError

LO_PERIOD = 1.0 / LO_FREQUENCY


def ideal_mixer(amplitude, stop=600e-9, step=2e-12, rf=RF_FREQUENCY):
    """A 25% voltage-mode mixer into ideal hold capacitors.

    Each capacitor holds, for one LO cycle, the mean of the RF across its two
    windows (one side in its own phase, the other side in the opposite phase),
    which is what an ideal high-impedance baseband sees.
    """
    time = np.arange(0.0, stop, step)
    emf = amplitude * np.cos(2 * math.pi * rf * time + 0.3)
    cycles = int(stop / LO_PERIOD)
    outputs = []
    for first in (0, 1):
        held = np.zeros_like(time)
        for cycle in range(cycles):
            base = cycle * LO_PERIOD
            start = base + first * LO_PERIOD / 4
            straight = (time >= start) & (time < start + LO_PERIOD / 4)
            crossed = (time >= start + LO_PERIOD / 2) & (time < start + 3 * LO_PERIOD / 4)
            value = 0.5 * (emf[straight].mean() - emf[crossed].mean())
            held[(time >= base + LO_PERIOD) & (time < base + 2 * LO_PERIOD)] = value
        outputs.append(held)
    return time, emf, outputs[0], outputs[1]


# The ideal mixer's held steps reach its outputs unfiltered, where the baseband stage
# smooths the real ones, so the tests of its figures fit a whole IF period.
WHOLE = 1.0 / IF_FREQUENCY


@pytest.fixture(scope="module")
def ideal():
    return conversion(*ideal_mixer(1e-3), window=WHOLE)


def test_ideal_25_percent_mixer_gives_minus_0p91_db(ideal):
    expected = 20 * math.log10(math.sin(math.pi / 4) / (math.pi / 4))
    assert expected == pytest.approx(-0.912, abs=1e-3)
    assert ideal["gain_i_db"] == pytest.approx(expected, abs=0.02)
    assert ideal["gain_q_db"] == pytest.approx(expected, abs=0.02)
    assert ideal["gain_db"] == pytest.approx(expected, abs=0.02)


def test_ideal_mixer_is_in_quadrature(ideal):
    assert ideal["iq_gain_error_db"] < 0.01
    # Q samples a quarter LO period after I, about 0.2 degrees of the IF
    assert ideal["iq_phase_error_deg"] < 0.5


def test_gain_does_not_move_with_source_amplitude(ideal):
    large = conversion(*ideal_mixer(40e-3), window=WHOLE)
    assert large["gain_db"] == pytest.approx(ideal["gain_db"], abs=1e-6)


def test_inverted_q_is_a_180_degree_error():
    time, emf, out_i, out_q = ideal_mixer(1e-3)
    assert conversion(time, emf, out_i, -out_q)["iq_phase_error_deg"] > 179.0
    assert conversion(time, emf, out_q, out_i)["iq_phase_error_deg"] > 179.0


def test_worst_path_in_both_orders():
    time, emf, out_i, out_q = ideal_mixer(1e-3)
    low_i = conversion(time, emf, 0.5 * out_i, out_q, window=WHOLE)
    low_q = conversion(time, emf, out_i, 0.5 * out_q, window=WHOLE)
    for figures, low in ((low_i, "gain_i_db"), (low_q, "gain_q_db")):
        assert figures["gain_db"] == figures[low]
        assert figures["iq_gain_error_db"] == pytest.approx(6.02, abs=0.01)
    assert low_i["gain_db"] == pytest.approx(low_q["gain_db"], abs=1e-3)


def test_phase_error_sign_in_both_orders():
    time = np.linspace(0, 500e-9, 50001)
    emf = np.cos(2 * math.pi * RF_FREQUENCY * time)
    omega = 2 * math.pi * IF_FREQUENCY
    for skew in (+2.0, -2.0):
        out_i = np.cos(omega * time)
        out_q = np.cos(omega * time + math.radians(90 + skew))
        assert conversion(time, emf, out_i, out_q)["iq_phase_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_no_output_fails():
    time = np.linspace(0, 500e-9, 5001)
    emf = np.cos(2 * math.pi * RF_FREQUENCY * time)
    with pytest.raises(MeasurementError):
        conversion(time, emf, np.zeros_like(time), np.zeros_like(time))


# A complex filter that passes Q leading I and stops Q lagging I: out = G (I - j Q) / 2 on
# both outputs, with Q's output a quarter cycle ahead.
POLYPHASE = 4.0 * np.array([[0.5, -0.5j], [0.5j, 0.5]])


def write_transfer(path, stage_i, stage_q, if_i, if_q, frequency=IF_FREQUENCY):
    values = " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in (stage_i, stage_q, if_i, if_q))
    path.write_text(" frequency a a b b c c d d\n" + f" {frequency:.8e} {values}\n")


def write_run(path, amplitude, rf):
    time, emf, out_i, out_q = ideal_mixer(amplitude, rf=rf)
    rows = "\n".join(f"{t:.6e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time[::2], emf[::2], out_i[::2], out_q[::2]))
    path.write_text(" time v(emf) v(i) v(q)\n" + rows + "\n")


FILTER_LOG = "if_offset_mv = 1.5\nif_cm_error_mv = 4.0\nrest_i_mv = 0.18\nrest_q_mv = -1.03\nrest_idd_ma = 10.5\ntrim_code = 29\n"


def chain_log(image_run, rest_i=0.18):
    return (f"rest_i_mv = {rest_i}\nrest_q_mv = -1.03\nrest_idd_ma = 9.5\nidd_core_ma = 13.0\n"
            f"image_run = {int(image_run)}\n")


def write_dc(path, offset=2e-3, vcm=0.63, stop=600e-9, step=1e-9):
    """The four outputs at vcm, with an offset on I and an IF tone on all of them."""
    time = np.arange(0.0, stop, step)
    tone = 0.01 * np.cos(2 * math.pi * IF_FREQUENCY * time)
    columns = [vcm + offset / 2 + tone, vcm - offset / 2 - tone, vcm + tone, vcm - tone, np.full_like(time, vcm)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns))
    path.write_text(" time a b c d e\n" + rows + "\n")


def write_folder(folder):
    """A chain run's folder: the wanted run, the outputs' DC and the filter's transfer."""
    write_run(folder / "chain.dat", 1e-3, RF_FREQUENCY)
    write_dc(folder / "chain_dc.dat")
    write_transfer(folder / "chain_filter_i.dat", 1, 0, *POLYPHASE[:, 0])
    write_transfer(folder / "chain_filter_q.dat", 0, 1, *POLYPHASE[:, 1])


def test_filter_matrix_is_recovered_from_two_test_currents():
    stage = np.array([[1.0 + 0.1j, 0.02], [0.03j, 0.9 - 0.2j]])
    filtered = POLYPHASE @ stage
    found = filter_matrix(np.concatenate([stage[:, 0], filtered[:, 0]]),
                          np.concatenate([stage[:, 1], filtered[:, 1]]))
    assert np.allclose(found, POLYPHASE)


def test_test_currents_that_drive_one_path_only_fail():
    one = np.array([1.0, 0.0, 2.0, 0.0])
    with pytest.raises(MeasurementError):
        filter_matrix(one, 2 * one)


def test_polyphase_passes_the_wanted_and_stops_the_image():
    wanted = np.array([1.0, 1.0j])
    image = np.array([1.0, -1.0j])
    image_leak = image + np.array([0.0, 0.01])
    perfect = filtered_figures(wanted, image_leak, POLYPHASE)
    assert "image_rejection_db" not in filtered_figures(wanted, None, POLYPHASE)
    assert perfect["if_gain_i_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)
    assert perfect["if_iq_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert perfect["image_rejection_db"] == pytest.approx(20 * math.log10(2.0 / 0.01), abs=1e-6)


def test_transfer_file_at_the_wrong_frequency_fails(tmp_path):
    write_transfer(tmp_path / "t.dat", 1, 1j, 2, 2j, frequency=1e6)
    with pytest.raises(MeasurementError):
        read_transfer(tmp_path / "t.dat")


def test_transfer_file_with_a_missing_value_fails(tmp_path):
    (tmp_path / "t.dat").write_text(" frequency a a\n 6e6 1 2 3\n")
    with pytest.raises(MeasurementError):
        read_transfer(tmp_path / "t.dat")


def test_figures_of_a_sample(tmp_path):
    write_folder(tmp_path)
    write_run(tmp_path / "chain_image.dat", 1e-3, IMAGE_FREQUENCY)
    figures = chain.chain_figures(tmp_path, FILTER_LOG, chain_log(image_run=True))
    assert figures["gain_db"] == pytest.approx(-0.91, abs=0.05)
    # the ideal mixer's Q samples a quarter LO period late, so the image leaks a little
    assert figures["image_rejection_db"] > 40.0
    assert figures["if_gain_i_db"] == pytest.approx(-0.91 + 20 * math.log10(4.0), abs=0.1)
    # the filter's current is the difference of the two runs at rest
    assert figures["idd_filter_ma"] == pytest.approx(1.0)
    assert figures["idd_ma"] == pytest.approx(14.0)
    assert figures["trim_code"] == 29


def test_offsets_and_common_mode_come_from_the_fitted_constants(tmp_path):
    write_folder(tmp_path)
    figures = chain.chain_figures(tmp_path, FILTER_LOG, chain_log(image_run=False))
    assert figures["bb_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["bb_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)


def test_a_corner_run_prints_no_image_figures(tmp_path):
    write_folder(tmp_path)
    figures = chain.chain_figures(tmp_path, FILTER_LOG, chain_log(image_run=False))
    assert "image_rejection_db" not in figures and "if_gain_db" in figures


def test_a_sample_without_its_image_data_fails(tmp_path):
    write_folder(tmp_path)
    with pytest.raises(MeasurementError):
        chain.chain_figures(tmp_path, FILTER_LOG, chain_log(image_run=True))


def test_runs_that_drew_different_mismatch_fail(tmp_path):
    write_folder(tmp_path)
    with pytest.raises(MeasurementError, match="same mismatch"):
        chain.chain_figures(tmp_path, FILTER_LOG, chain_log(image_run=False, rest_i=1.18))


def test_a_figure_missing_from_a_log_fails(tmp_path):
    write_folder(tmp_path)
    with pytest.raises(MeasurementError):
        chain.chain_figures(tmp_path, FILTER_LOG.replace("trim_code = 29\n", ""), chain_log(image_run=False))


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main() == 1
