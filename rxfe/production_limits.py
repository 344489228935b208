"""Production-test gain limits from the test-mode and RF gains of each process part."""

import argparse
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from rxfe.chain import conversion_of, read_configuration
from rxfe.noise import PHASE_PATHS
from rxfe.waveform import MeasurementError

TESTER_VDD = 1.8
TESTER_TEMP = 27.0
TEST_CONDITION = "test"
SPECIFICATION_DB = 22.0
UPPER_GUARD_DB = 1.0
PHASES = tuple((str(phase), path) for phase, path in PHASE_PATHS.items())
RF_FIGURES = ("gain_i_db", "gain_q_db")
TEST_FIGURES = tuple(f"gain{phase}_db" for phase, _ in PHASES)
WIDTH = 92


def rf_gain(path):
    """Conversion gain of I and Q of a noise_gain.dat, fitted over its last window as the chain's."""
    figures = conversion_of(path)
    return {name: figures[name] for name in RF_FIGURES}


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = rf_gain(folder / "noise_gain.dat")
    except MeasurementError as error:
        print(f"production_limits: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def read_corners(config):
    settings = read_configuration(config)
    return {corner["name"]: corner for corner in settings.get("corner", [])}


def read_run(log, bench, corner, names):
    """Command, run time and the named figures of one signoff sim run that make kept.

    The figures are read from signoff's summary line, and the run must have
    simulated rxcore extracted.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such run log")
    lines = log.read_text().splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise MeasurementError(f"{log}: no command line")
    failure = next((line for line in lines if line.startswith(("exit status", "Command exited"))), None)
    if failure:
        raise MeasurementError(f"{log}: {failure}")

    summaries = [line for line in lines if line.startswith(f"{bench} {corner}: ")]
    if len(summaries) != 1:
        raise MeasurementError(f"{log}: {len(summaries)} summary lines of {bench} at {corner}, expected one")
    printed = {}
    for item in summaries[0].split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        printed[name] = value
    figures = {}
    for name in names:
        if name not in printed:
            raise MeasurementError(f"{log}: no {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise MeasurementError(f"{log}: {name} unreadable: {printed[name]!r}") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{log}: {name} is not finite")

    notes = [line for line in lines if line.startswith("Not a sign-off.")]
    if len(notes) != 1:
        raise MeasurementError(f"{log}: no note of the netlists that were simulated")
    schematics = re.search(r"Schematic of ([^;]*);", notes[0])
    if schematics and "rxcore" in re.split(r",\s*", schematics.group(1)):
        raise MeasurementError(f"{log}: rxcore was simulated as its schematic")

    times = [re.fullmatch(r"run time (\S+) s elapsed, (\S+) s CPU", line) for line in lines]
    times = [match for match in times if match]
    if len(times) != 1:
        raise MeasurementError(f"{log}: no run time")
    return {"command": lines[0][2:], "elapsed": float(times[0].group(1)), "cpu": float(times[0].group(2)),
            "figures": figures}


def conditions_of(corners, parts, conditions):
    """Supply and temperature of each condition, the same for every part."""
    labels = {}
    for condition in conditions:
        found = set()
        for part in parts:
            name = f"{part}_{condition}"
            if name not in corners:
                raise MeasurementError(f"no corner {name} in the configuration")
            found.add((float(corners[name]["vdd"]), float(corners[name]["temp"])))
        if len(found) != 1:
            raise MeasurementError(f"condition {condition} differs between the parts: {sorted(found)}")
        labels[condition] = found.pop()
    if TEST_CONDITION not in labels:
        raise MeasurementError(f"no condition {TEST_CONDITION}")
    if labels[TEST_CONDITION] != (TESTER_VDD, TESTER_TEMP):
        raise MeasurementError(f"condition {TEST_CONDITION} is at {labels[TEST_CONDITION]}, "
                               f"not the tester's {TESTER_VDD} V and {TESTER_TEMP:g} C")
    return labels


def limits(test, rf):
    """Differences and limits from test[part][phase] and rf[part][condition][path]."""
    least = {part: {path: min(((gains[f"gain_{path}_db"], condition) for condition, gains in rf[part].items()),
                              key=lambda pair: pair[0])
                    for path in "iq"} for part in test}
    difference = {part: {phase: test[part][phase] - least[part][path][0] for phase, path in PHASES}
                  for part in test}
    worst = max(value for part in test for value in difference[part].values())
    highest = max(value for part in test for value in test[part].values())
    lower = SPECIFICATION_DB + worst
    upper = highest + UPPER_GUARD_DB
    return {
        "least": least,
        "difference": difference,
        "worst": worst,
        "worst_at": places(difference, worst, least),
        "highest": highest,
        "highest_at": places(test, highest),
        "lower": lower,
        "upper": upper,
        "lower_limit": math.ceil(round(lower * 10, 6)) / 10,
        "upper_limit": round(upper, 1),
    }


def places(values, target, least=None):
    """Parts and phases whose value rounds to the same hundredth of a dB as target.

    With least given, phases are grouped by path and each group names where its
    path's RF gain is least.
    """
    groups = {}
    for part, phases in values.items():
        for phase, path in PHASES:
            if round(phases[phase], 2) == round(target, 2):
                groups.setdefault((part, path if least else None), []).append(phase)
    words = []
    for (part, path), phases in groups.items():
        text = f"{part} with phase{'s' if len(phases) > 1 else ''} {listing(phases)} held"
        if least:
            text += f", against the {path.upper()} path at {part}_{least[part][path][1]}"
        words.append(text)
    return "; ".join(words)


def listing(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def condition_label(vdd, temp):
    return f"{vdd:g} V {temp:g} C"


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) if index == 0 else str(cell).rjust(width)
                       for index, (cell, width) in enumerate(zip(row, widths))) for row in [header] + rows]
    return [line.rstrip() for line in lines]


def record(config, parts, conditions, build="build"):
    build = Path(build)
    corners = read_corners(config)
    labels = conditions_of(corners, parts, conditions)

    runs = {}
    problems = []
    for part in parts:
        wanted = [("testmode", TEST_CONDITION, TEST_FIGURES)] + [("noise_gain", condition, RF_FIGURES)
                                                                  for condition in conditions]
        for bench, condition, names in wanted:
            corner = f"{part}_{condition}"
            try:
                runs[bench, part, condition] = read_run(build / "test_limits" / f"{bench}-{corner}.txt",
                                                        bench, corner, names)
            except MeasurementError as error:
                problems.append(str(error))
    if problems:
        raise MeasurementError("\n".join(problems))

    test = {part: {phase: runs["testmode", part, TEST_CONDITION]["figures"][f"gain{phase}_db"]
                   for phase, _ in PHASES} for part in parts}
    rf = {part: {condition: runs["noise_gain", part, condition]["figures"] for condition in conditions}
          for part in parts}
    result = limits(test, rf)
    lowest_rf = min(((result["least"][part][path], part, path) for part in parts for path in "iq"),
                    key=lambda entry: entry[0][0])

    out = ["Generated by make test-limits from bench runs outside CI, with python3 -m rxfe.production_limits "
           "record.", ""]

    def paragraph(text):
        out.extend(textwrap.wrap(text, WIDTH) + [""])

    paragraph(
        f"The tester measures the 100 kHz test-mode gain of a part at {TESTER_VDD:g} V and {TESTER_TEMP:g} C "
        f"only, while the part must give {SPECIFICATION_DB:g} dB of RF conversion gain at its own worst supply "
        "and temperature. For each process part we take the four test-mode gains at the tester's condition "
        "(testmode bench, one LO phase held on, AC at 100 kHz) and the RF conversion gain of I and Q at that "
        "condition and at the four crossings of supply and temperature (noise_gain bench, the noise command's "
        "own short chain transient, a constant and the IF fitted over its last 25 ns). rxcore is extracted with "
        "its wiring capacitance, the other blocks are schematics, and gains are referred to the source EMF.")
    paragraph(
        "A phase's difference is its test gain less the least RF gain of its own path (I for 0 and 180, Q for "
        f"90 and 270). A part whose test gains all reach {SPECIFICATION_DB:g} dB plus the largest difference "
        f"then has at least {SPECIFICATION_DB:g} dB of RF gain over the range, as far as these parts reach. "
        "Mismatch is not included, because neither bench has a mismatch run here.")

    out += ["Corners", ""]
    paragraph("Every corner is named PART_CONDITION, and each figure below comes from the run of its bench at "
              "that corner, listed under Runs.")
    rows = []
    for part in parts:
        corner = corners[f"{part}_{TEST_CONDITION}"]
        rows.append([part, corner["process"], corner.get("res", "nominal")])
    out += table(["part", "process", "res and cap"], rows) + [""]
    out += table(["condition", "vdd (V)", "temp (C)"],
                 [[condition, f"{vdd:g}", f"{temp:g}"] for condition, (vdd, temp) in labels.items()]) + [""]

    out += ["Runs", ""]
    for run in runs.values():
        out.append(f"$ {run['command']}")
        out.append(f"  run time {run['elapsed']:.2f} s elapsed, {run['cpu']:.2f} s CPU")
    total = sum(run["cpu"] for run in runs.values())
    out += ["", f"{len(runs)} runs, {total:.0f} s CPU in all ({total / 3600:.2f} h).", ""]

    out += [f"Test-mode gain at {condition_label(*labels[TEST_CONDITION])} (dB)", ""]
    out += table(["part"] + [phase for phase, _ in PHASES],
                 [[part] + [f"{test[part][phase]:.2f}" for phase, _ in PHASES] for part in parts]) + [""]

    for path in "iq":
        out += [f"RF conversion gain of {path.upper()} (dB)", ""]
        header = ["part"] + [condition_label(*labels[condition]) for condition in conditions] + ["least", "at"]
        rows = []
        for part in parts:
            least, where = result["least"][part][path]
            rows.append([part] + [f"{rf[part][condition][f'gain_{path}_db']:.2f}" for condition in conditions]
                        + [f"{least:.2f}", where])
        out += table(header, rows) + [""]
    (lowest, where), part, path = lowest_rf
    paragraph(f"The least RF gain of all is {lowest:.2f} dB ({path.upper()} at {part}_{where}), "
              f"{lowest - SPECIFICATION_DB:.2f} dB above {SPECIFICATION_DB:g} dB.")

    out += ["Test gain less the least RF gain of its own path (dB)", ""]
    out += table(["part"] + [phase for phase, _ in PHASES] + ["margin"],
                 [[part] + [f"{result['difference'][part][phase]:.2f}" for phase, _ in PHASES]
                  + [f"{min(test[part].values()) - result['lower_limit']:.2f}"] for part in parts]) + [""]
    margins = {part: min(test[part].values()) - result["lower_limit"] for part in parts}
    thinnest = min(margins, key=margins.get)
    paragraph(f"The margin is a part's least test gain over the lower test limit below. The thinnest, "
              f"{margins[thinnest]:.2f} dB at {thinnest}, is all that such a part keeps for mismatch and "
              "tester error, which these runs leave out.")

    out += ["Limits", ""]
    paragraph(f"The largest difference is {result['worst']:.2f} dB, at {result['worst_at']}. The lower test "
              f"limit is {SPECIFICATION_DB:g} + {result['worst']:.2f} = {result['lower']:.2f} dB, rounded up to "
              f"{result['lower_limit']:.1f} dB.")
    paragraph("No requirement bounds the gain from above, so the upper limit screens only for gross faults. "
              f"It is the highest test gain of these parts, {result['highest']:.2f} dB at "
              f"{result['highest_at']}, plus the {UPPER_GUARD_DB:g} dB guard that the present limits use, which "
              f"keeps mismatch and tester error from failing good parts. That gives {result['upper_limit']:.1f} dB "
              f"({result['upper']:.2f} dB before rounding).")
    out += table(["test limit", "dB"], [["lower", f"{result['lower_limit']:.1f}"],
                                         ["upper", f"{result['upper_limit']:.1f}"]])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.production_limits")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("gain", help="print the RF gains of the run in $SIGNOFF_DIR")
    made = commands.add_parser("record", help="write the record of make test-limits")
    made.add_argument("--config", required=True)
    made.add_argument("--parts", nargs="+", required=True)
    made.add_argument("--conditions", nargs="+", required=True)
    made.add_argument("--output", required=True)
    made.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    if arguments.command == "gain":
        return measure()
    try:
        text = record(arguments.config, arguments.parts, arguments.conditions, arguments.build)
    except MeasurementError as error:
        print(f"production_limits: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
