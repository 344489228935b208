from pathlib import Path

import pytest

from rxfe import review_records
from rxfe.review_records import (crossing, figures_of, fixture_defaults, lo_record, lo_setting, pad_record, read_run,
                                 side_limit, spice_number)
from rxfe.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
LO_DEFAULTS = {"lo_duty": 0.25, "lo_edge": 30e-12, "lo_skew90": 0.0}


def test_spice_numbers():
    assert spice_number("30p") == pytest.approx(30e-12)
    assert spice_number("-3p") == pytest.approx(-3e-12)
    assert spice_number("300f") == pytest.approx(300e-15)
    assert spice_number("0.24") == pytest.approx(0.24)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    for garbled in ("", "p30", "3 p", "3x"):
        with pytest.raises(MeasurementError):
            spice_number(garbled)


def test_fixture_defaults_are_todays_waveform_and_pad():
    defaults = fixture_defaults(["lo_duty", "lo_edge", "lo_skew90", "rf_pad_capacitance"])
    assert defaults == pytest.approx({**LO_DEFAULTS, "rf_pad_capacitance": 200e-15})
    with pytest.raises(MeasurementError):
        fixture_defaults(["lo_absent"])


# run logs

def test_run_that_met_every_row():
    run = read_run(CASES / "review_lo_met.txt", "lo", "tt")
    assert run["settings"] == pytest.approx({"lo_skew90": 3e-12})
    assert run["failure"] is None and run["missed"] == []
    assert figures_of(run, ["gap_ps", "pulse_min_ps"], "log") == pytest.approx({"gap_ps": 6.759,
                                                                              "pulse_min_ps": 92.395})
    assert run["cpu"] == pytest.approx(14.61)


def test_missed_row_explains_the_exit_status():
    run = read_run(CASES / "review_lo_missed.txt", "lo", "slow")
    assert run["failure"] is None
    assert run["missed"] == ["lo_gap_corners"]
    assert run["figures"]["gap_ps"] == pytest.approx(3.914)


def test_failed_run_is_kept_with_its_reason():
    run = read_run(CASES / "review_chain_failed.txt", "chain", "sf_cold")
    assert run["failure"].startswith("ngspice stopped")
    assert figures_of(run, ["gain_db"], "log") is None


def test_stretch_row_missed_is_not_a_miss():
    log = CASES / "review_noise_stretch.txt"
    assert read_run(log, "noise", "ff_hot_low", {"nf_typ"})["missed"] == []
    assert read_run(log, "noise", "ff_hot_low")["missed"] == ["nf_typ"]


def test_exit_status_with_no_row_missed_is_a_failure(tmp_path):
    log = tmp_path / "run.txt"
    log.write_text((CASES / "review_lo_met.txt").read_text() + "exit status 2\n")
    assert read_run(log, "lo", "tt")["failure"] == "exit status 2 with no row missed"


@pytest.mark.parametrize("change", [
    ("gap_ps=6.759", "gap_ps=6.7x"),
    ("gap_ps=6.759", "gap_ps=nan"),
    ("row lo_gate_peak, met", "row lo_gate_peak met"),
    ("Not a sign-off. Schematic of bias,", "Not a sign-off. Schematic of rxcore, bias,"),
    ("run time 15.02 s elapsed, 14.61 s CPU\n", ""),
    ("$ signoff sim", "signoff sim"),
])
def test_garbled_log_fails(tmp_path, change):
    log = tmp_path / "run.txt"
    text = (CASES / "review_lo_met.txt").read_text()
    assert change[0] in text
    log.write_text(text.replace(*change))
    with pytest.raises(MeasurementError):
        read_run(log, "lo", "tt")


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_run(tmp_path / "absent.txt", "lo", "tt")
    with pytest.raises(MeasurementError):
        read_run(CASES / "review_lo_met.txt", "lo", "slow")
    run = read_run(CASES / "review_lo_met.txt", "lo", "tt")
    with pytest.raises(MeasurementError):
        figures_of(run, ["gap_ps", "gain_db"], "log")


# settings and crossings

def test_one_factor_per_setting():
    assert lo_setting({}, LO_DEFAULTS) == "nominal"
    assert lo_setting({"lo_duty": 0.24}, LO_DEFAULTS) == "duty 24%"
    assert lo_setting({"lo_edge": 100e-12}, LO_DEFAULTS) == "edge 100 ps"
    assert lo_setting({"lo_skew90": 3e-12}, LO_DEFAULTS) == "phase 90 +3 ps"
    assert lo_setting({"lo_skew90": -3e-12}, LO_DEFAULTS) == "phase 90 -3 ps"
    with pytest.raises(MeasurementError):
        lo_setting({"lo_duty": 0.26, "lo_edge": 60e-12}, LO_DEFAULTS)
    with pytest.raises(MeasurementError):
        lo_setting({"rf_pad_capacitance": 3e-13}, LO_DEFAULTS)


def test_crossing_rising_and_falling_in_either_order():
    rising = [(200e-15, 9.0), (300e-15, 9.6), (400e-15, 10.4)]
    assert crossing(rising, 10.0) == pytest.approx(350e-15)
    assert crossing(rising[::-1], 10.0) == pytest.approx(350e-15)
    falling = [(400e-15, 21.5), (200e-15, 23.0), (300e-15, 22.5)]
    assert crossing(falling, 22.0) == pytest.approx(350e-15)
    assert crossing(rising, 11.0) is None
    assert crossing(rising, 9.6) == pytest.approx(300e-15)
    with pytest.raises(MeasurementError):
        crossing(rising[:1], 10.0)


# whole records

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "nf_typ"
figure = "noise.nf_db"
max = 7
stretch = true

[[spec]]
name = "nf_if"
figure = "noise.nf_if_db"
max = 10

[[spec]]
name = "lo_gap_corners"
figure = "lo.gap_ps"
min = 5

[[spec]]
name = "lo_pulse_slow"
figure = "lo.pulse_min_ps"
min = 80
corners = ["slow"]

[[spec]]
name = "lo_gate_peak"
figure = "lo.gate_peak_pct"
min = 95

[[spec]]
name = "conv_gain"
figure = "chain.gain_db"
min = 22

[[spec]]
name = "iq_gain_error_nominal"
figure = "chain.iq_gain_error_db"
max = 0.5

[[spec]]
name = "iq_phase_error_nominal"
figure = "chain.iq_phase_error_deg"
max = 3

[[spec]]
name = "supply_current"
figure = "chain.idd_ma"
max = 20
corners = ["tt"]
"""

LIMITS = """
[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 10

[[spec]]
name = "conv_gain"
figure = "chain.gain_db"
min = 22
"""

FIXTURE = ".param lo_duty=0.25 lo_edge=30p lo_skew90=0\n.param rf_pad_capacitance=200f\n"


def write_run(folder, bench, corner, point, at, figures, missed=(), status=None):
    folder.mkdir(parents=True, exist_ok=True)
    option = f" --at {at}" if at else ""
    label = f"{bench} {corner}" + (f" {at}" if at else "")
    lines = [f"$ signoff sim benches/review_cases.toml {bench} --corner {corner} --samples 0 -j 1{option} "
             f"--out build/signoff/review-{bench}-{corner}-{point}"]
    if isinstance(figures, str):
        lines.append(f"{label}: {figures}")
    else:
        lines.append(f"{label}: " + ", ".join(f"{name}={value}" for name, value in figures.items()))
        lines += [f"row {name}, missed on the schematic: 1 (at least 2) at {corner}" for name in missed]
        lines.append("Not a sign-off. Schematic of bias, lo_predriver, bb_stage, amux; runs in x")
    lines.append("run time 10.00 s elapsed, 9.00 s CPU")
    if status:
        lines.append(f"exit status {status}")
    (folder / f"{bench}-{corner}-{point}.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "review.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "fixture.spice").write_text(FIXTURE)
    return tmp_path


def test_lo_record_keeps_misses_and_failures(project):
    runs = project / "build" / "review_cases"
    lo = {"gap_ps": 9.27, "pulse_min_ps": 92.4, "gate_peak_pct": 105.3}
    chain = {"gain_db": 24.1, "iq_gain_error_db": 0.01, "iq_phase_error_deg": 0.2, "idd_ma": 15.1}
    write_run(runs, "lo", "tt", "nominal", "", lo)
    write_run(runs, "chain", "tt", "nominal", "", chain)
    write_run(runs, "lo", "tt", "duty26", "lo_duty=0.26", lo | {"gap_ps": 4.2}, ["lo_gap_corners"], 1)
    write_run(runs, "chain", "tt", "duty26", "lo_duty=0.26", "the deck ran no analysis; see run.log", status=1)
    text = lo_record(project / "review.toml", ["tt"], ["nominal", "duty26"], project / "build",
                     project / "fixture.spice")
    assert text.startswith("Generated by make lo-inputs")
    lines = text.splitlines()
    nominal = next(line for line in lines if line.startswith("nominal "))
    assert nominal.split() == ["nominal", "9.27", "92.4", "105.3", "24.10", "0.010", "0.20", "15.10", "met"]
    moved = next(line for line in lines if line.startswith("duty 26% ") and "4.20" in line)
    assert moved.split()[-1] == "failed" and moved.count("failed") == 5
    assert "failed: the deck ran no analysis; see run.log" in text
    assert "rows missed: lo_gap_corners" in text
    assert "4 runs, 1 failed" in text
    limits = lines[lines.index("LO input limits"):]
    assert "duty (%) greatest 25.00 the next run failed at tt" in " ".join(" ".join(limits).split())


def test_side_limit_interpolates_to_the_bar():
    # gap from 9 ps falling 4 ps a step: 5 ps is reached exactly one step out
    assert side_limit([(0.25, 9.0), (0.26, 5.0), (0.27, 1.0)], 5.0, None) == (pytest.approx(0.26), "bar")
    assert side_limit([(0.25, 9.0), (0.24, 7.0), (0.23, 1.0)], 5.0, None) == (pytest.approx(0.2367, abs=1e-4),
                                                                            "bar")
    # a bar from above, and the same curve read the other way round
    assert side_limit([(30.0, 0.1), (60.0, 0.3), (100.0, 0.9)], None, 0.5) == (pytest.approx(73.33, abs=0.01),
                                                                             "bar")
    assert side_limit([(30.0, 0.1), (60.0, 0.2)], None, 0.5) == (60.0, "sweep")
    assert side_limit([(30.0, 0.1), (60.0, None), (100.0, 0.2)], None, 0.5) == (30.0, "failed")
    assert side_limit([(30.0, 0.6), (60.0, 0.2)], None, 0.5) == (30.0, "bar")


def test_limits_take_the_tightest_corner_and_row(project):
    runs = project / "build" / "review_cases"
    lo = {"gap_ps": 9.0, "pulse_min_ps": 92.0, "gate_peak_pct": 105.0}
    chain = {"gain_db": 24.0, "iq_gain_error_db": 0.01, "iq_phase_error_deg": 0.2, "idd_ma": 15.0}
    skews = {"nominal": "", "late3": "lo_skew90=3p", "early3": "lo_skew90=-3p"}
    # late: the gap reaches 5 ps at +2 ps, the phase error 3 deg at +1.5 ps; early: nothing within 3 ps
    gaps = {"nominal": 9.0, "late3": 3.0, "early3": 7.0}
    phases = {"nominal": 0.0, "late3": 6.0, "early3": 2.0}
    for point, at in skews.items():
        write_run(runs, "lo", "tt", point, at, lo | {"gap_ps": gaps[point]})
        write_run(runs, "chain", "tt", point, at, chain | {"iq_phase_error_deg": phases[point]})
    text = lo_record(project / "review.toml", ["tt"], list(skews), project / "build", project / "fixture.spice")
    words = " ".join(text.split())
    assert "phase 90 skew (ps) least -3.00 end of sweep, every bar kept" in words
    assert "phase 90 skew (ps) greatest 1.50 iq_phase_error_nominal at tt" in words


def test_side_with_no_setting_is_left_out(project):
    runs = project / "build" / "review_cases"
    lo = {"gap_ps": 9.0, "pulse_min_ps": 92.0, "gate_peak_pct": 105.0}
    chain = {"gain_db": 24.0, "iq_gain_error_db": 0.01, "iq_phase_error_deg": 0.2, "idd_ma": 15.0}
    for point, at, gap in (("nominal", "", 9.0), ("edge60", "lo_edge=60p", 7.0)):
        write_run(runs, "lo", "tt", point, at, lo | {"gap_ps": gap})
        write_run(runs, "chain", "tt", point, at, chain)
    text = lo_record(project / "review.toml", ["tt"], ["nominal", "edge60"], project / "build",
                     project / "fixture.spice")
    words = " ".join(text.split())
    assert "edge (ps) greatest 60.00 end of sweep, every bar kept" in words
    assert "edge (ps) least" not in words


def test_pad_record_gives_the_allowed_pad(project):
    runs = project / "build" / "review_cases"
    for point, at, nf, gain in (("nominal", "", 9.0, 23.0), ("pad300", "rf_pad_capacitance=300f", 9.6, 22.5),
                                ("pad400", "rf_pad_capacitance=400f", 10.4, 21.5)):
        write_run(runs, "noise", "ff_hot_low", point, at, {"nf_db": nf, "nf_if_db": nf + 0.8, "gain_i_db": gain,
                                                           "gain_q_db": gain})
        write_run(runs, "chain", "ff_hot_low", point, at, {"gain_db": gain, "iq_gain_error_db": 0.01,
                                                           "iq_phase_error_deg": 0.2, "idd_ma": 15.0})
    text = pad_record(project / "review.toml", "ff_hot_low", ["nominal", "pad300", "pad400"], project / "build",
                      project / "fixture.spice", project / "limits.toml")
    words = " ".join(text.split())
    assert text.startswith("Generated by make pad-capacitance")
    assert "200 9.00 9.80 23.00 23.00 met" in words
    assert "The noise figure reaches 10 dB at 350 fF per pin" in words
    assert "The noise figure at the IF outputs reaches 10 dB at 233 fF per pin" in words
    assert "The conversion gain reaches 22 dB at 350 fF per pin" in words


def test_record_fails_on_a_missing_run(project, capsys):
    write_run(project / "build" / "review_cases", "lo", "tt", "nominal", "", {"gap_ps": 9.0})
    assert review_records.main(["lo-inputs", "--corners", "tt", "--points", "nominal", "--output",
                                str(project / "out.txt"), "--config", str(project / "review.toml"),
                                "--build", str(project / "build")]) == 1
    assert "chain-tt-nominal.txt: no such run log" in capsys.readouterr().err
    assert not (project / "out.txt").exists()


def test_record_fails_on_a_missing_figure(project):
    runs = project / "build" / "review_cases"
    write_run(runs, "lo", "tt", "nominal", "", {"gap_ps": 9.0, "gate_peak_pct": 105.0})
    write_run(runs, "chain", "tt", "nominal", "", {"gain_db": 24.1, "iq_gain_error_db": 0.01,
                                                   "iq_phase_error_deg": 0.2, "idd_ma": 15.1})
    with pytest.raises(MeasurementError, match="no pulse_min_ps"):
        lo_record(project / "review.toml", ["tt"], ["nominal"], project / "build", project / "fixture.spice")
