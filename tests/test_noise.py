import math

import pytest

from rxfe import noise
from rxfe.decks import corner_parameters, fill_deck, run_ngspice
from rxfe.noise import MeasurementError, device_totals, mixer_conversion, noise_factor, parse_values, source_psd


def test_mixer_conversion_of_the_odd_harmonics():
    assert mixer_conversion(1) == pytest.approx(0.9003, abs=1e-4)
    for k in (3, 5, 7):
        assert mixer_conversion(k) == pytest.approx(mixer_conversion(1) / k)


def test_noiseless_chain_keeps_only_harmonic_folding():
    flat = [(k, 10.0, 0.0) for k in (1, 3, 5, 7)]
    expected = 1 + 1 / 9 + 1 / 25 + 1 / 49
    assert noise_factor(flat, 0.0, 5.0) == pytest.approx(expected)
    assert noise_factor([(1, 10.0, 0.0), (3, 0.0, 0.0)], 0.0, 5.0) == pytest.approx(1.0)


def test_lna_noise_equal_to_the_source_doubles_the_factor():
    assert noise_factor([(1, 4.0, source_psd())], 0.0, 3.0) == pytest.approx(2.0)


def test_baseband_noise_is_referred_through_the_conversion_gain():
    conversion_gain = 12.0
    reference = 2 * conversion_gain ** 2 * source_psd()
    assert noise_factor([(1, 4.0, 0.0)], reference, conversion_gain) == pytest.approx(2.0)
    assert noise_factor([(1, 4.0, 0.0)], reference, 2 * conversion_gain) == pytest.approx(1.25)
    # the LNA's gain alone does not scale the fundamental's path
    assert noise_factor([(1, 8.0, 0.0)], reference, conversion_gain) == pytest.approx(2.0)


def test_harmonic_follows_the_lna_gain_at_its_frequency():
    lower = noise_factor([(1, 10.0, 0.0), (3, 5.0, 0.0)], 0.0, 3.0)
    assert lower == pytest.approx(1 + 1 / 36)
    assert noise_factor([(1, 5.0, 0.0), (3, 10.0, 0.0)], 0.0, 3.0) == pytest.approx(1 + 4 / 9)


def test_no_fundamental_fails():
    with pytest.raises(MeasurementError):
        noise_factor([(3, 1.0, 0.0)], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        noise_factor([(1, 0.0, 0.0)], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        noise_factor([(1, 1.0, 0.0)], 0.0, 0.0)


def test_parse_values():
    text = "noise run\n@@ gain_k1 = 3.5\n@@ input_k1 = 1e-9\nother = 2\n"
    assert parse_values(text, "@@ ") == {"gain_k1": 3.5, "input_k1": 1e-9}


@pytest.mark.parametrize("text", ["@@ gain_k1 = \n", "@@ gain_k1 = abc\n", "@@ gain_k1 = nan\n", "@@ gain_k1\n"])
def test_garbled_values_fail(text):
    with pytest.raises(MeasurementError):
        parse_values(text, "@@ ")


def test_device_totals_drop_the_parts():
    values = {"onoise_spectrum": 9.0, "onoise_r.x1.rx": 2.0, "onoise_r.x1.rx_thermal": 2.0,
              "onoise.m.x1.xm1.msky": 3.0, "onoise.m.x1.xm1.msky.1overf": 1.0,
              "onoise.m.x1.xm10.msky": 4.0, "frequency": 1e6}
    assert device_totals(values) == {"r.x1.rx": 2.0, "m.x1.xm1.msky": 3.0, "m.x1.xm10.msky": 4.0}


def test_switches_of_an_extracted_core():
    netlist = "\n".join([
        ".subckt lna inp inn outp outn",
        "X9 outp g0 bip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15",
        ".ends",
        ".subckt rxcore rfp rfn g0 bip",
        "X1 vss rfn outn vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18",
        "X7 outp g0 bip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15",
        "X8 g90 d90 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15",
        "X12 bqn g270 outp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15",
        "X3 outp vdd vss sky130_fd_pr__res_high_po_5p73 l=11.55",
        "xmix outp outn g0 g90 g180 g270 bip bin bqp bqn vss mixer",
        ".ends rxcore",
    ])
    assert noise.switch_instances(netlist) == {"x7", "x12"}


def test_extracted_core_keeps_only_its_switches():
    values = {"onoise.m.x1.xcore.x1.msky130_fd_pr__nfet_01v8": 3.0,
              "onoise.m.x1.xcore.x7.msky130_fd_pr__nfet_01v8": 1.0,
              "onoise_r.x1.xcore.x3.r1": 4.0,
              "onoise.m.x1.xbbi.xamp.xcore.xm3a.msky130_fd_pr__nfet_01v8": 2.0}
    assert noise.baseband_noise(values, {"x7"}) == pytest.approx(5.0)
    assert noise.baseband_noise(values, set()) == pytest.approx(4.0)


def test_baseband_noise_leaves_out_the_rf_side():
    values = {"onoise_m.x1.xcore.xlna.xm1.msky": 3.0, "onoise_m.x1.xbbi.xm2.msky": 2.0,
              "onoise_r.xiref.xr.rbody": 5.0, "onoise_m.x1.xcore.xmix.xs0p.msky": 1.0}
    assert noise.baseband_noise(values) == pytest.approx(5.0)



def test_resistor_at_85_c_is_judged_against_a_290_k_source(tmp_path):
    # ngspice must be present: a missing simulator fails this test rather than skipping it
    deck = "\n".join([
        "* series resistor after a silent 200 ohm source, at 85 C",
        "vemf in 0 dc 0 ac 1",
        "rs in a 200 noisy=0",
        "rx a b 200",
        "cl b 0 1f",
        ".temp 85",
        ".control",
        "noise v(b) vemf lin 1 1e6 1e6",
        'echo "@@ input = $&inoise_spectrum"',
        ".endc",
        ".end",
    ])
    log = run_ngspice(deck, tmp_path, "resistor")
    psd = parse_values(log, "@@ ")["input"] ** 2
    figure = 10 * math.log10(noise_factor([(1, 1.0, psd)], 0.0, 1.0))
    assert figure == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=0.01)
    assert figure > 3.3


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_ngspice("* broken\nr1 a\n.end\n", tmp_path, "broken")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1


def test_fill_deck_puts_the_corner_after_the_title(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include fixture.spice\n.include /abs/cells.spice\nr1 a 0 1k\n.end\n")
    lines = fill_deck(deck, "/run/header.spice", "/run/netlist.spice").splitlines()
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/netlist.spice"]
    assert lines[3] == f".include {deck.parent.resolve() / 'fixture.spice'}"
    assert lines[4] == ".include /abs/cells.spice"
    assert lines[5:] == ["r1 a 0 1k", ".end"]


def test_fill_deck_fails_without_a_deck(tmp_path):
    with pytest.raises(MeasurementError):
        fill_deck(tmp_path / "absent.sp", "h", "n")
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(MeasurementError):
        fill_deck(tmp_path / "empty.sp", "h", "n")


HEADER = """* tt
.param MC_MM_SWITCH=0
.include /pdk/models.spice
.option seed=1
.temp 85
.param vdd=1.62
.param rf_pad_capacitance=300f
"""


def test_corner_parameters_leave_out_vdd_and_the_models(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    assert corner_parameters(tmp_path / "header.spice") == [".param rf_pad_capacitance=300f"]
    (tmp_path / "plain.spice").write_text(HEADER.replace(".param rf_pad_capacitance=300f\n", ""))
    assert corner_parameters(tmp_path / "plain.spice") == []
    with pytest.raises(MeasurementError):
        corner_parameters(tmp_path / "absent.spice")
    (tmp_path / "bare.spice").write_text(HEADER.replace(".temp 85\n", ""))
    with pytest.raises(MeasurementError):
        corner_parameters(tmp_path / "bare.spice")


def test_fill_deck_sets_the_corner_parameters_again_before_end(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    lines = fill_deck(deck, "h", "n", [".param x=2"]).splitlines()
    assert lines[3:] == ["r1 a 0 1k", ".param x=2", ".end"]
    assert fill_deck(deck, "h", "n", []) == fill_deck(deck, "h", "n")
    deck.write_text("* title\nr1 a 0 1k\n")
    with pytest.raises(MeasurementError):
        fill_deck(deck, "h", "n", [".param x=2"])


def test_header_parameter_wins_over_the_fixture_default(tmp_path):
    # ngspice must be present: a missing simulator fails this test rather than skipping it
    (tmp_path / "fixture.spice").write_text(".param rf_pad_capacitance=200f\n")
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n.param rf_pad_capacitance=300f\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* pad capacitor charged by 1 A for 1 ns\n.include fixture.spice\n"
                    "i1 0 a pulse(0 1 0 1p 1p 1n 10n)\nc1 a 0 {rf_pad_capacitance}\n"
                    ".control\ntran 1p 1n\nlet slope = v(a)[length(v(a)) - 1] / 1e-9\n"
                    'echo "@@ capacitance = $&slope"\n.endc\n.end\n')
    text = fill_deck(deck, tmp_path / "header.spice", tmp_path / "empty.spice",
                     corner_parameters(tmp_path / "header.spice"))
    (tmp_path / "empty.spice").write_text("")
    slope = parse_values(run_ngspice(text, tmp_path, "pad"), "@@ ")["capacitance"]
    assert 1.0 / slope == pytest.approx(300e-15, rel=0.02)


# test-mode offsets

TESTMODE_LOG = """Circuit: testmode
gain0_db = 31.3
gain90_db = 31.2
gain180_db = 31.4
gain270_db = 31.0
lo_gain0_db = 31.3
"""


def test_offsets_pair_each_phase_with_its_own_path():
    held = noise.held_gains(TESTMODE_LOG)
    offsets = noise.tracking_offsets(held, {"gain_i_db": 26.0, "gain_q_db": 25.0})
    assert offsets == pytest.approx({0: 5.3, 90: 6.2, 180: 5.4, 270: 6.0})
    swapped = noise.tracking_offsets(held, {"gain_i_db": 25.0, "gain_q_db": 26.0})
    assert swapped == pytest.approx({0: 6.3, 90: 5.2, 180: 6.4, 270: 5.0})


@pytest.mark.parametrize("log", [
    TESTMODE_LOG.replace("gain90_db = 31.2\n", ""),
    TESTMODE_LOG.replace("gain180_db = 31.4", "gain180_db = x"),
    TESTMODE_LOG + "gain0_db = 30.0\n",
    TESTMODE_LOG.replace("gain270_db = 31.0", "gain270_db = nan"),
])
def test_held_gains_refuse_a_garbled_log(log):
    with pytest.raises(MeasurementError):
        noise.held_gains(log)
