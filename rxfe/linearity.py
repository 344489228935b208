"""Two-tone third-order intercept of a chain run, referred to the available power at the 200 ohm port."""

import argparse
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from rxfe.chain import LO_FREQUENCY, read_configuration
from rxfe.noise import available_power_dbm, parse_values
from rxfe.waveform import MeasurementError, db, fourier, read_wrdata

TONE_FREQUENCIES = (2.452e9, 2.454e9)
WINDOW = 500e-9
COLUMNS = ("time", "EMF", "I", "Q", "shared node", "I hold", "Q hold")

# record of make linearity
RECORD_FIGURES = ("tone1_emf_mv", "tone2_emf_mv", "tone_dbm", "fund8_i_dbv", "im3_6_i_dbv", "im3_i_dbc",
                  "fund8_q_dbv", "im3_6_q_dbv", "im3_q_dbc", "iip3_i_dbm", "iip3_q_dbm", "iip3_dbm",
                  "iip3_upper_i_dbm", "iip3_upper_q_dbm", "lna_im3_dbc", "lna_iip3_dbm", "hold_im3_i_dbc",
                  "hold_im3_q_dbc")
SPECIFICATION_DBM = -18.0
SLOW_MARGIN_DB = 3.0
AGREEMENT_DB = 2.0
SLOPE_TOLERANCE = 0.3
LEAST_STEP_DB = 5.9
SOURCE_STEP_DB = 6.0
WIDTH = 92


def gain_at(frequency, points):
    """Gain magnitude at frequency from two (frequency, gain) points.

    The inverse square of the gain is taken as linear in the square of the
    frequency, which is exact for one real pole and holds to first order for
    poles stacked well above the band.
    """
    (low, low_gain), (high, high_gain) = points
    slope = (high_gain ** -2 - low_gain ** -2) / (high ** 2 - low ** 2)
    inverse = low_gain ** -2 + slope * (frequency ** 2 - low ** 2)
    if inverse <= 0.0:
        raise MeasurementError(f"no gain to extrapolate to {frequency / 1e6:.3g} MHz")
    return inverse ** -0.5


def intercept(doubled, single, product, gain):
    """EMF amplitude of the third-order intercept.

    doubled is the EMF of the tone that enters the product twice (f1 in 2 f1 - f2),
    single that of the other one. The product is referred to the input through
    the gain at its own frequency. With equal tones of amplitude a this is
    a * sqrt(a / product at the input).
    """
    referred = product / gain
    if referred <= 0.0:
        raise MeasurementError("no third-order product")
    return math.sqrt(doubled ** 2 * single / referred)


def two_tone(time, emf, output, output_frequencies, window=WINDOW):
    """Fundamentals, products and intercepts of one output.

    output_frequencies are where the first and the second source tone land on
    this output; the products are 2 f1 - f2 (lower) and 2 f2 - f1 (upper).
    """
    stop = time[-1]
    start = stop - window
    sources = [abs(fourier(time, emf, frequency, start, stop)) for frequency in TONE_FREQUENCIES]
    if min(sources) == 0.0:
        raise MeasurementError("a source tone is missing")

    first, second = output_frequencies
    lower = 2 * first - second
    upper = 2 * second - first
    levels = [abs(fourier(time, output, frequency, start, stop)) for frequency in (first, second, lower, upper)]
    if min(levels[:2]) == 0.0:
        raise MeasurementError("a fundamental is missing at the output")
    gains = [(first, levels[0] / sources[0]), (second, levels[1] / sources[1])]
    lower_gain = gain_at(lower, gains)
    upper_gain = gain_at(upper, gains)

    return {
        "sources": sources,
        "fundamentals": levels[:2],
        "products": levels[2:],
        "lower_gain": lower_gain,
        "lower_intercept": intercept(sources[0], sources[1], levels[2], lower_gain),
        "upper_intercept": intercept(sources[1], sources[0], levels[3], upper_gain),
    }


def analyse(time, emf, out_i, out_q, shared, hold_i, hold_q, window=WINDOW):
    """Figures of one run: in band on I and Q, and where the product arises.

    shared is the LNA output that feeds the switches, hold_i and hold_q the
    mixer's outputs at the baseband stages' inputs.
    """
    baseband = [frequency - LO_FREQUENCY for frequency in TONE_FREQUENCIES]
    paths = {name: two_tone(time, emf, output, baseband, window) for name, output in (("i", out_i), ("q", out_q))}
    holds = {name: two_tone(time, emf, output, baseband, window) for name, output in (("i", hold_i), ("q", hold_q))}
    lna = two_tone(time, emf, shared, TONE_FREQUENCIES, window)

    sources = paths["i"]["sources"]
    figures = {
        "tone1_emf_mv": sources[0] * 1e3,
        "tone2_emf_mv": sources[1] * 1e3,
        "tone_dbm": available_power_dbm(math.sqrt(sources[0] * sources[1])),
    }
    for name, path in paths.items():
        low, high = path["fundamentals"]
        lower, upper = path["products"]
        figures |= {
            f"fund8_{name}_dbv": db(low),
            f"fund10_{name}_dbv": db(high),
            f"im3_6_{name}_dbv": db(lower),
            f"im3_12_{name}_dbv": db(upper),
            f"im3_{name}_dbc": db(lower / low),
            f"gain6_{name}_db": db(path["lower_gain"]),
            f"iip3_{name}_dbm": available_power_dbm(path["lower_intercept"]),
            f"iip3_upper_{name}_dbm": available_power_dbm(path["upper_intercept"]),
        }
    figures["iip3_dbm"] = min(figures["iip3_i_dbm"], figures["iip3_q_dbm"])
    figures["lna_im3_dbc"] = db(lna["products"][0] / lna["fundamentals"][0])
    figures["lna_iip3_dbm"] = available_power_dbm(lna["lower_intercept"])
    for name, hold in holds.items():
        figures[f"hold_im3_{name}_dbc"] = db(hold["products"][0] / hold["fundamentals"][0])
    return figures


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read_wrdata(folder / "linearity.dat")
        columns = list(data)
        if len(columns) != len(COLUMNS):
            raise MeasurementError(f"linearity.dat: expected {', '.join(COLUMNS)}, found {columns}")
        figures = analyse(*(data[name] for name in columns))
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def has_bench(config, name):
    settings = read_configuration(config)
    return any(bench.get("name") == name for bench in settings.get("bench", []))


def read_run(log, folder):
    """Command, run time and figures of one transistor run.

    log is what make linearity kept of the command's output; the figures are
    those that the bench's post step printed in its run folder.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such run log")
    lines = log.read_text().splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise MeasurementError(f"{log}: no command line")
    run = {"command": lines[0][2:], "time": None, "failure": None, "figures": {}}
    for line in lines[1:]:
        if line.startswith("run time "):
            run["time"] = line[len("run time "):]
        elif line.startswith("exit status") or line.startswith("Command exited"):
            run["failure"] = line
    if run["failure"]:
        return run
    posts = sorted(Path(folder).glob("spec/linearity/*/post.log"))
    if len(posts) != 1:
        run["failure"] = f"expected one post.log under {folder}, found {len(posts)}"
        return run
    try:
        figures = parse_values(posts[0].read_text(), "")
    except MeasurementError as error:
        run["failure"] = f"{posts[0]}: {error}"
        return run
    missing = [name for name in RECORD_FIGURES if name not in figures]
    if missing:
        run["failure"] = f"{posts[0]}: no {', '.join(missing)}"
    run["figures"] = figures
    return run


def read_model(log):
    """The model bench's iip3_dbm from what signoff sim printed, or the reason there is none."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such run log")
    text = log.read_text()
    lines = text.splitlines()
    if lines and lines[0].startswith("model bench not present"):
        return {"command": None, "present": False, "iip3_dbm": None, "note": lines[0]}
    if not lines or not lines[0].startswith("$ "):
        raise MeasurementError(f"{log}: no command line")
    model = {"command": lines[0][2:], "present": True, "iip3_dbm": None, "note": None}
    failure = next((line for line in lines if line.startswith(("exit status", "Command exited"))), None)
    found = re.findall(r"(?m)^model\b[^:\n]*:.*\biip3_dbm=(\S+?)(?:,|$)", text)
    if failure:
        model["note"] = f"model run failed ({failure})"
    elif len(found) != 1:
        model["note"] = f"model run printed {len(found)} iip3_dbm figures, expected one"
    else:
        try:
            model["iip3_dbm"] = float(found[0])
        except ValueError:
            model["note"] = f"model iip3_dbm unreadable: {found[0]!r}"
    return model


def slope(small, large, figure):
    return (large[figure] - small[figure]) / (large["tone_dbm"] - small["tone_dbm"])


def record(corners, levels, build="build"):
    """The text of doc/linearity.txt, and whether every transistor run gave its figures."""
    build = Path(build)
    runs = {(corner, level): read_run(build / "linearity" / f"{corner}-{level}.txt",
                                      build / "signoff" / f"linearity-{corner}-{level}")
            for corner in corners for level in levels}
    models = {corner: read_model(build / "linearity" / f"model-{corner}.txt") for corner in corners}

    out = ["Generated by make linearity, a two-tone test of the transistor chain outside CI.", ""]
    out += [
        "Two tones of equal EMF at 2.452 and 2.454 GHz (8 and 10 MHz at the IF) drive the whole",
        "rxfe through the 200 ohm source of the chain bench, with rxcore extracted with its wiring",
        "capacitance and the other blocks as schematics. The product 2 f1 - f2 lands on the 6 MHz",
        "channel (2.450 GHz). Fourier sums run over the last 500 ns of a 700 ns transient. Output",
        "levels are dBV of the differential peak. Tone power is the available power of one tone at",
        "the 200 ohm port, a^2 / (8 x 200 ohm) for a differential peak EMF a. The product is",
        "referred to the input through the gain at 6 MHz, which is extrapolated from the gains of",
        "the two fundamentals (inverse square of the gain linear in the square of the frequency,",
        "as for one pole). IIP3 is then a * sqrt(a / IM3 at the input) and is the lesser of I and Q.",
        "The shared node is the LNA output that feeds the switches, taken at the RF.",
        "",
        "Runs",
        "",
    ]
    failures = []
    for (corner, level), run in runs.items():
        out.append(f"$ {run['command']}")
        if run["time"]:
            out.append(f"  run time {run['time']}")
        if run["failure"]:
            out.append(f"  failed: {run['failure']}")
            failures.append(f"{corner} {level}")
    out.append("")

    header = ("corner", "tone mV", "tone dBm", "I 8M dBV", "I 6M dBV", "Q 8M dBV", "Q 6M dBV",
              "I dBc", "Q dBc", "shared dBc", "hold dBc", "IIP3 I", "IIP3 Q", "IIP3 12M")
    widths = [max(len(name), 7) for name in header]
    out.append("  ".join(name.rjust(width) for name, width in zip(header, widths)))
    for (corner, level), run in runs.items():
        figures = run["figures"]
        if run["failure"]:
            out.append(f"{corner.rjust(widths[0])}  {level}: no figures")
            continue
        row = [corner, f"{figures['tone1_emf_mv']:.2f}"] + [f"{figures[name]:.2f}" for name in (
            "tone_dbm", "fund8_i_dbv", "im3_6_i_dbv", "fund8_q_dbv", "im3_6_q_dbv", "im3_i_dbc", "im3_q_dbc",
            "lna_im3_dbc")]
        row.append(f"{max(figures['hold_im3_i_dbc'], figures['hold_im3_q_dbc']):.2f}")
        row += [f"{figures[name]:.2f}" for name in ("iip3_i_dbm", "iip3_q_dbm")]
        row.append(f"{min(figures['iip3_upper_i_dbm'], figures['iip3_upper_q_dbm']):.2f}")
        out.append("  ".join(value.rjust(width) for value, width in zip(row, widths)))
    out += ["", "IIP3 columns are in dBm. dBc is the 6 MHz product against the 8 MHz fundamental, at the",
            "outputs and at the hold nodes (the mixer's outputs, worse of I and Q), and at the shared node",
            "2.450 GHz against 2.452 GHz. The 12 MHz IIP3 comes from 2 f2 - f1, the worse of I and Q.", ""]

    out += ["Slopes and IIP3 at each corner", ""]
    transistor = {}

    def paragraph(text):
        out.extend(textwrap.wrap(text, WIDTH, initial_indent="  ", subsequent_indent="    "))

    for corner in corners:
        done = sorted((runs[corner, level]["figures"] for level in levels if not runs[corner, level]["failure"]),
                      key=lambda figures: figures["tone_dbm"])
        if len(done) < 2:
            out.append(f"{corner}: fewer than two levels ran, so there is no slope and no IIP3.")
            continue
        if done[-1]["tone_dbm"] - done[0]["tone_dbm"] < LEAST_STEP_DB:
            out.append(f"{corner}: the levels lie less than {LEAST_STEP_DB:g} dB apart, so there is no slope.")
            failures.append(f"{corner} levels")
            continue

        out.append(f"{corner}:")
        third_order = []
        for small, large in zip(done, done[1:]):
            steps = [slope(small, large, f"im3_6_{path}_dbv") for path in "iq"]
            weak = all(abs(value - 3.0) <= SLOPE_TOLERANCE for value in steps)
            if weak:
                third_order += [small, large]
            paragraph(f"{small['tone1_emf_mv']:.0f} to {large['tone1_emf_mv']:.0f} mV: the 6 MHz product rises "
                      f"{steps[0]:.2f} dB (I) and {steps[1]:.2f} dB (Q) per dB of tone, the 8 MHz fundamental "
                      f"{slope(small, large, 'fund8_i_dbv'):.2f} dB per dB"
                      + ("." if weak else f", which is not third order within {SLOPE_TOLERANCE} dB/dB."))
        if not third_order:
            paragraph(f"No pair of levels is third order within {SLOPE_TOLERANCE} dB/dB, so there is no intercept.")
            failures.append(f"{corner} slope")
            continue
        transistor[corner] = min(figures["iip3_dbm"] for figures in third_order)
        margin = transistor[corner] - SPECIFICATION_DBM
        paragraph(f"IIP3 {transistor[corner]:.2f} dBm, the lesser of I and Q at the levels of the third-order "
                  f"pairs, {margin:.2f} dB above the specification's {SPECIFICATION_DBM:g} dBm.")
        worst = {place: max(figures[name] for figures in done for name in names) for place, names in (
            ("shared", ["lna_im3_dbc"]), ("hold", ["hold_im3_i_dbc", "hold_im3_q_dbc"]),
            ("output", ["im3_i_dbc", "im3_q_dbc"]))}
        if worst["output"] - max(worst["shared"], worst["hold"]) >= SOURCE_STEP_DB:
            where = "so the product arises mostly after the hold nodes, in the baseband stages."
        elif worst["hold"] - worst["shared"] >= SOURCE_STEP_DB:
            where = (f"so the hold nodes already carry a product within {SOURCE_STEP_DB:g} dB of the outputs' "
                     "and the shared node far less, which points at the switches.")
        else:
            where = (f"so the shared node, and with it the LNA, carries a product within {SOURCE_STEP_DB:g} dB of "
                     "the outputs'.")
        paragraph(f"The product reaches {worst['shared']:.1f} dBc at the shared node, {worst['hold']:.1f} dBc at "
                  f"the hold nodes and {worst['output']:.1f} dBc at the outputs (largest over the levels), {where}")
    if "slow" in transistor:
        margin = transistor["slow"] - SPECIFICATION_DBM
        verdict = "meet" if margin >= SLOW_MARGIN_DB else "fall short of"
        out += textwrap.wrap(f"At slow the transistors {verdict} the {SLOW_MARGIN_DB:g} dB margin that rxfe "
                             f"architecture (Budgets) asks for ({margin:.2f} dB).", WIDTH)
    out.append("")

    out += ["Model at the same corners", ""]
    for corner in corners:
        model = models[corner]
        if model["command"]:
            out.append(f"$ {model['command']}")
        if model["iip3_dbm"] is not None:
            out.append(f"{corner}: model IIP3 {model['iip3_dbm']:.2f} dBm")
        else:
            out.append(f"{corner}: {model['note']}")
    compared = [corner for corner in corners if models[corner]["iip3_dbm"] is not None and corner in transistor]
    if len(compared) == len(corners):
        worst = max(abs(models[corner]["iip3_dbm"] - transistor[corner]) for corner in corners)
        verdict = "agree" if worst <= AGREEMENT_DB else "do not agree"
        out.append(f"Transistors and model {verdict} within {AGREEMENT_DB:g} dB (largest difference {worst:.2f} dB).")
    else:
        out.append(f"Whether transistors and model agree within {AGREEMENT_DB:g} dB cannot be said yet.")
    return "\n".join(out) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.linearity")
    commands = parser.add_subparsers(dest="command")
    bench = commands.add_parser("has-bench", help="print yes or no")
    bench.add_argument("config")
    bench.add_argument("name")
    made = commands.add_parser("record", help="write the record of make linearity")
    made.add_argument("--corners", nargs="+", required=True)
    made.add_argument("--levels", nargs="+", required=True)
    made.add_argument("--output", required=True)
    made.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command is None:
            return measure()
        if arguments.command == "has-bench":
            print("yes" if has_bench(arguments.config, arguments.name) else "no")
            return 0
        text, failures = record(arguments.corners, arguments.levels, arguments.build)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    if failures:
        print(f"linearity: recorded, but these failed: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
