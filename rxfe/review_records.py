"""Records of make lo-inputs and make pad-capacitance, from the signoff sim runs that make kept."""

import argparse
import math
import re
import shlex
import sys
import textwrap
from pathlib import Path

from rxfe.chain import read_configuration
from rxfe.production_limits import table
from rxfe.waveform import MeasurementError

FIXTURE = Path(__file__).resolve().parent.parent / "benches" / "fixture.spice"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rxfe.limits.toml"
WIDTH = 92

LO_FIGURES = ("gap_ps", "pulse_min_ps", "gate_peak_pct")
CHAIN_FIGURES = ("gain_db", "iq_gain_error_db", "iq_phase_error_deg", "idd_ma")
NOISE_FIGURES = ("nf_db", "nf_if_db", "gain_i_db", "gain_q_db")
LO_PARAMETERS = ("lo_duty", "lo_edge", "lo_skew90")
LO_BARS = ("lo_gap_corners", "lo_pulse_slow", "lo_gate_peak", "conv_gain", "iq_gain_error_nominal",
           "iq_phase_error_nominal", "supply_current")
PAD_PARAMETER = "rf_pad_capacitance"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix, such as 30p or -3p; anything else fails."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def fixture_defaults(names, path=FIXTURE):
    """Top-level .param defaults of the fixture, for the nominal setting."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such fixture")
    found = {}
    for line in path.read_text().splitlines():
        if re.match(r"\.param\s", line, re.IGNORECASE):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no default for {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def read_entries(config, key):
    """Entries under one key of a configuration and of the files that it includes."""
    settings = read_configuration(config)
    entries = []
    included = settings.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        entries += read_entries(other, key)
    return entries + settings.get(key, [])


def read_corners(config):
    return {corner["name"]: corner for corner in read_entries(config, "corner")}


def stretch_rows(config):
    return {row["name"] for row in read_entries(config, "spec") if row.get("stretch")}


def limit_of(row, path=LIMITS):
    """The bar of one row of the specification's limits."""
    settings = read_configuration(path)
    found = [entry for entry in settings.get("spec", []) if entry.get("name") == row]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} rows named {row}")
    bars = [found[0][key] for key in ("min", "max") if key in found[0]]
    if len(bars) != 1:
        raise MeasurementError(f"{path}: row {row} has no single bar")
    return float(bars[0])


def read_run(log, bench, corner, stretch=()):
    """One signoff sim run that make kept: its command, settings, figures and row verdicts.

    A run whose summary line carries no figures is kept as failed, with signoff's
    reason. A missing log, command line, summary or run time fails here instead.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such run log")
    lines = log.read_text().splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise MeasurementError(f"{log}: no command line")
    command = lines[0][2:]
    words = shlex.split(command)
    settings = {}
    for index, word in enumerate(words):
        if word == "--at":
            if index + 1 == len(words) or "=" not in words[index + 1]:
                raise MeasurementError(f"{log}: unreadable --at in {command!r}")
            name, value = words[index + 1].split("=", 1)
            settings[name.lower()] = spice_number(value)
    if words[3:6] != [bench, "--corner", corner]:
        raise MeasurementError(f"{log}: command is not {bench} at {corner}: {command!r}")

    label = f"{bench} {corner}"
    summaries = [line for line in lines if re.match(rf"{re.escape(label)}( \S+=\S+)*: ", line)]
    exits = [re.fullmatch(r"exit status (\d+)", line) for line in lines]
    exits = [int(match.group(1)) for match in exits if match]
    run = {"command": command, "settings": settings, "figures": {}, "missed": [], "failure": None}
    times = [re.fullmatch(r"run time (\S+) s elapsed, (\S+) s CPU", line) for line in lines]
    times = [match for match in times if match]
    if len(times) == 1:
        run["elapsed"], run["cpu"] = float(times[0].group(1)), float(times[0].group(2))
    elif not exits:
        raise MeasurementError(f"{log}: no run time")
    else:
        run["elapsed"] = run["cpu"] = None

    if len(summaries) > 1:
        raise MeasurementError(f"{log}: {len(summaries)} summary lines of {label}, expected one")
    if not summaries:
        tail = next((line for line in reversed(lines) if line.strip() and not line.startswith("run time")), "")
        run["failure"] = f"no summary line of {label}; last line: {tail}"
        return run

    text = re.sub(rf"{re.escape(label)}( \S+=\S+)*: ", "", summaries[0], count=1)
    items = [item.partition("=") for item in text.split(", ")]
    if not all(name and sign and re.fullmatch(r"\w+", name) for name, sign, _ in items):
        run["failure"] = text
        return run
    for name, _, value in items:
        try:
            run["figures"][name] = float(value)
        except ValueError:
            raise MeasurementError(f"{log}: {name} unreadable: {value!r}") from None
        if not math.isfinite(run["figures"][name]):
            raise MeasurementError(f"{log}: {name} is not finite")

    for line in lines:
        match = re.match(r"row (\S+), (met|missed|not measured|measured)\b[^:]*:", line)
        if line.startswith("row ") and not match:
            raise MeasurementError(f"{log}: unreadable row line: {line!r}")
        if match and match.group(2) in ("missed", "not measured") and match.group(1) not in stretch:
            run["missed"].append(match.group(1))

    notes = [line for line in lines if line.startswith("Not a sign-off.")]
    if len(notes) != 1:
        raise MeasurementError(f"{log}: no note of the netlists that were simulated")
    schematics = re.search(r"Schematic of ([^;]*);", notes[0])
    if schematics and "rxcore" in re.split(r",\s*", schematics.group(1)):
        raise MeasurementError(f"{log}: rxcore was simulated as its schematic")

    # signoff exits 1 on a missed row, which the verdicts already show
    unexplained = [status for status in exits if not (status == 1 and run["missed"])]
    if unexplained:
        run["failure"] = f"exit status {unexplained[0]} with no row missed"
    return run


def figures_of(run, names, log):
    """The named figures of a run that gave figures; a missing one fails."""
    if run["failure"]:
        return None
    missing = [name for name in names if name not in run["figures"]]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)}")
    return {name: run["figures"][name] for name in names}


def read_runs(build, names, benches, corners, points, stretch=()):
    runs = {}
    problems = []
    for bench in benches:
        for corner in corners:
            for point in points:
                log = Path(build) / "review_cases" / f"{bench}-{corner}-{point}.txt"
                try:
                    run = read_run(log, bench, corner, stretch)
                    run["values"] = figures_of(run, names[bench], log)
                    runs[bench, corner, point] = run
                except MeasurementError as error:
                    problems.append(str(error))
    if problems:
        raise MeasurementError("\n".join(problems))
    return runs


def corner_label(corner):
    passives = corner.get("res", "nominal")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives} passives"


def cell(values, name, digits):
    return "failed" if values is None else f"{values[name]:.{digits}f}"


def run_listing(runs):
    out = []
    for run in runs.values():
        out.append(f"$ {run['command']}")
        if run["cpu"] is not None:
            out.append(f"  run time {run['elapsed']:.2f} s elapsed, {run['cpu']:.2f} s CPU")
        if run["failure"]:
            out.append(f"  failed: {run['failure']}")
        elif run["missed"]:
            out.append(f"  rows missed: {', '.join(run['missed'])}")
    total = sum(run["cpu"] or 0.0 for run in runs.values())
    failed = sum(bool(run["failure"]) for run in runs.values())
    out += ["", f"{len(runs)} runs, {failed} failed, {total:.0f} s CPU in all ({total / 3600:.2f} h).", ""]
    return out


def verdict(*runs):
    if any(run["failure"] for run in runs):
        return "failed"
    missed = [name for run in runs for name in run["missed"]]
    return "met" if not missed else "missed " + " ".join(dict.fromkeys(missed))


def moved_factor(settings, defaults):
    """The one LO input that a run moves, as (name, value), or None for the nominal run."""
    unknown = [name for name in settings if name not in LO_PARAMETERS]
    if unknown:
        raise MeasurementError(f"not an LO input: {', '.join(unknown)}")
    moved = [name for name in LO_PARAMETERS if name in settings and settings[name] != defaults[name]]
    if len(moved) > 1:
        raise MeasurementError(f"more than one factor moved: {', '.join(moved)}")
    return (moved[0], settings[moved[0]]) if moved else None


def in_units(name, value):
    """An LO input in datasheet units: duty in percent, edge and skew in ps."""
    return 100 * value if name == "lo_duty" else value * 1e12


def lo_setting(settings, defaults):
    """The one factor that a run moves, in datasheet units."""
    moved = moved_factor(settings, defaults)
    if moved is None:
        return "nominal"
    name, value = moved
    if name == "lo_duty":
        return f"duty {in_units(name, value):g}%"
    if name == "lo_edge":
        return f"edge {in_units(name, value):g} ps"
    return f"phase 90 {in_units(name, value):+g} ps"


def read_bars(config, names):
    """(row, figure, low, high, corners) of the named rows; corners is None where a row holds everywhere."""
    rows = {row["name"]: row for row in read_entries(config, "spec")}
    bars = []
    for name in names:
        if name not in rows:
            raise MeasurementError(f"{config}: no row {name}")
        row = rows[name]
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"{config}: row {name} has no bar")
        bars.append((name, row["figure"].rpartition(".")[2], row.get("min"), row.get("max"), row.get("corners")))
    return bars


def margin(value, low, high):
    room = []
    if low is not None:
        room.append(value - low)
    if high is not None:
        room.append(high - value)
    return min(room)


def side_limit(steps, low, high):
    """How far a factor goes from the nominal, one side, before a figure meets its bar.

    steps holds (setting, figure) from the nominal outward, with None for a failed
    run. Between runs the figure is taken as linear. Returns the limit and how it
    was set: "bar", "failed" (the run beyond failed) or "sweep" (never reached).
    """
    (x0, y0), rest = steps[0], steps[1:]
    if y0 is None:
        return x0, "failed"
    if margin(y0, low, high) < 0:
        return x0, "bar"
    for x1, y1 in rest:
        if y1 is None:
            return x0, "failed"
        m0, m1 = margin(y0, low, high), margin(y1, low, high)
        if m1 < 0:
            return x0 + (x1 - x0) * m0 / (m0 - m1), "bar"
        x0, y0 = x1, y1
    return x0, "sweep"


def factor_limits(runs, corners, points, defaults, bars):
    """Least and greatest setting of each swept LO input that keeps every bar, with what set each side."""
    axes = {}
    for point in points:
        moved = moved_factor(runs["lo", corners[0], point]["settings"], defaults)
        if moved:
            axes.setdefault(moved[0], []).append((moved[1], point))
    nominal = [point for point in points if moved_factor(runs["lo", corners[0], point]["settings"], defaults) is None]
    if len(nominal) != 1:
        raise MeasurementError(f"{len(nominal)} nominal settings, expected one")

    found = {}
    for name, settings in axes.items():
        sides = {}
        for sign in (-1, 1):
            outward = sorted([(value, point) for value, point in settings if sign * (value - defaults[name]) > 0],
                             key=lambda pair: sign * pair[0])
            best = None
            if not outward:
                sides[sign] = None
                continue
            for row, figure, low, high, where in bars:
                bench = "lo" if figure in LO_FIGURES else "chain"
                for corner in corners:
                    if where is not None and corner not in where:
                        continue
                    steps = []
                    for value, point in [(defaults[name], nominal[0])] + outward:
                        values = runs[bench, corner, point]["values"]
                        steps.append((value, None if values is None else values[figure]))
                    limit, cause = side_limit(steps, low, high)
                    if best is None or sign * (limit - best[0]) < 0 or (limit == best[0] and best[1] == "sweep"):
                        best = (limit, cause, row, corner)
            sides[sign] = best
        found[name] = sides
    return found


def lo_record(config, corners, points, build="build", fixture=FIXTURE):
    known = read_corners(config)
    absent = [name for name in corners if name not in known]
    if absent:
        raise MeasurementError(f"{config}: no corner {', '.join(absent)}")
    defaults = fixture_defaults(LO_PARAMETERS, fixture)
    runs = read_runs(build, {"lo": LO_FIGURES, "chain": CHAIN_FIGURES}, ("lo", "chain"), corners, points,
                     stretch_rows(config))
    labels = {}
    for point in points:
        found = {lo_setting(runs[bench, corner, point]["settings"], defaults)
                 for bench in ("lo", "chain") for corner in corners}
        if len(found) != 1:
            raise MeasurementError(f"point {point} has different settings in its runs: {sorted(found)}")
        labels[point] = found.pop()

    out = ["Generated by make lo-inputs from bench runs outside CI, with python3 -m rxfe.review_records lo-inputs.", ""]

    def paragraph(text):
        out.extend(textwrap.wrap(text, WIDTH) + [""])

    paragraph(
        "The LO phases reach the chip through 50 ohm as linear-edged trapezoids, a pulse source in the lo bench "
        "and the same waveform as a behavioural source in the chain. "
        f"Its nominal waveform has {100 * defaults['lo_duty']:g}% duty at half swing, "
        f"{defaults['lo_edge'] * 1e12:g} ps edges (the whole ramp, so {0.8 * defaults['lo_edge'] * 1e12:g} ps "
        "from 10 to 90%) and no skew. Each setting below moves one factor from there: the duty of every "
        "phase, the edge time of every phase, or the delay of phase 90 alone against phases 0, 180 and 270 "
        "(a positive skew makes phase 90 late).")
    paragraph(
        "The lo bench measures the gap and pulse at the switch gates, and the chain bench the conversion gain "
        "and I/Q balance from the source EMF. rxcore is extracted with its wiring capacitance and the other "
        "blocks are schematics. signoff judges every row of the benches at the swept corner, including rows "
        "that CI holds at one corner only (lo_pulse_slow, function_typ, supply_current). There are no "
        "mismatch samples, so the specification's I/Q rows, which are judged on a mismatch run, do not "
        "appear, and iq_gain_error_nominal and iq_phase_error_nominal hold the same bars on the nominal run.")

    out += ["Runs", ""] + run_listing(runs)

    for corner in corners:
        out += [f"Corner {corner} ({corner_label(known[corner])})", ""]
        rows = []
        for point in points:
            lo, chain = runs["lo", corner, point], runs["chain", corner, point]
            rows.append([labels[point], cell(lo["values"], "gap_ps", 2), cell(lo["values"], "pulse_min_ps", 1),
                         cell(lo["values"], "gate_peak_pct", 1), cell(chain["values"], "gain_db", 2),
                         cell(chain["values"], "iq_gain_error_db", 3), cell(chain["values"], "iq_phase_error_deg", 2),
                         cell(chain["values"], "idd_ma", 2), verdict(lo, chain)])
        out += table(["setting", "gap ps", "pulse ps", "peak %", "gain dB", "I/Q dB", "I/Q deg", "idd mA",
                      "rows"], rows) + [""]

    out += ["Settings against every corner", ""]
    rows = []
    for point in points:
        per_corner = [verdict(runs["lo", corner, point], runs["chain", corner, point]) for corner in corners]
        misses = [f"{corner}: {word}" for corner, word in zip(corners, per_corner) if word != "met"]
        rows.append([labels[point], "yes" if not misses else "no", "; ".join(misses)])
    out += table(["setting", f"every row met at {', '.join(corners)}", "where not"], rows) + [""]

    out += ["LO input limits", ""]
    paragraph(
        "Each side of a factor goes from the nominal towards the settings beyond it until the first figure "
        "reaches its bar, linear between runs. The bars are those of the rows below at their own corners, "
        "so lo_pulse_slow counts at slow alone and supply_current at tt alone. A side that reaches no bar "
        "within the sweep is given as the last setting run, which is then a tested limit and not the edge "
        "of what works.")
    bars = read_bars(config, LO_BARS)
    out += table(["row", "figure", "bar", "corners"],
                 [[row, figure, f">= {low:g}" if low is not None else f"<= {high:g}", ", ".join(where or corners)]
                  for row, figure, low, high, where in bars]) + [""]
    units = {"lo_duty": ("duty", "%"), "lo_edge": ("edge", "ps"), "lo_skew90": ("phase 90 skew", "ps")}
    rows = []
    for name, sides in factor_limits(runs, corners, points, defaults, bars).items():
        label, unit = units[name]
        for sign, word in ((-1, "least"), (1, "greatest")):
            if sides[sign] is None:
                continue
            limit, cause, row, corner = sides[sign]
            reason = {"bar": f"{row} at {corner}", "failed": f"the next run failed at {corner}",
                      "sweep": "end of sweep, every bar kept"}[cause]
            rows.append([f"{label} ({unit})", word, f"{in_units(name, limit):.2f}", reason])
    out += table(["factor", "side", "limit", "set by"], rows)
    return "\n".join(out).rstrip() + "\n"


def crossing(points, limit):
    """The abscissa where a piecewise-linear curve through (x, y) points first reaches limit, or None."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise MeasurementError("a crossing needs two points")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y0 == limit:
            return x0
        if (y0 - limit) * (y1 - limit) < 0:
            return x0 + (limit - y0) * (x1 - x0) / (y1 - y0)
    return ordered[-1][0] if ordered[-1][1] == limit else None


def pad_record(config, corner, points, build="build", fixture=FIXTURE, limits=LIMITS):
    known = read_corners(config)
    if corner not in known:
        raise MeasurementError(f"{config}: no corner {corner}")
    default = fixture_defaults([PAD_PARAMETER], fixture)[PAD_PARAMETER]
    nf_limit = limit_of("nf", limits)
    gain_limit = limit_of("conv_gain", limits)
    (_, _, _, nf_if_limit, _), = read_bars(config, ["nf_if"])
    if nf_if_limit is None:
        raise MeasurementError(f"{config}: row nf_if has no upper bar")
    runs = read_runs(build, {"noise": NOISE_FIGURES, "chain": CHAIN_FIGURES}, ("noise", "chain"), [corner], points,
                     stretch_rows(config))
    pads = {}
    for point in points:
        found = set()
        for bench in ("noise", "chain"):
            settings = runs[bench, corner, point]["settings"]
            unknown = [name for name in settings if name != PAD_PARAMETER]
            if unknown:
                raise MeasurementError(f"{bench} {point}: not a pad setting: {', '.join(unknown)}")
            found.add(settings.get(PAD_PARAMETER, default))
        if len(found) != 1:
            raise MeasurementError(f"point {point} has different pads in its runs")
        pads[point] = found.pop()

    out = ["Generated by make pad-capacitance from bench runs outside CI, with python3 -m rxfe.review_records "
           "pad-capacitance.", ""]

    def paragraph(text):
        out.extend(textwrap.wrap(text, WIDTH) + [""])

    paragraph(
        f"Each RF pin sees the fixture's pad capacitor to ground (rf_source, {default * 1e15:g} fF nominal) in "
        "parallel with the wiring and devices of the drawn core, which the extraction brings. The pad "
        "capacitor stands for the bond pad alone, and the sweep shows how much the ESD devices and the "
        "package may add to it. It is swept here at "
        f"{corner} ({corner_label(known[corner])}), a corner of low LNA gain and high noise figure. The range "
        "configuration's other corners, ss_hot_high among them, are not swept.")
    paragraph(
        "The noise figure is the noise command's estimate from .noise with 25% harmonic folding (not a periodic "
        "noise analysis), at the first stage's outputs (NF) and at the filter's outputs, its own noise "
        "added (NF IF). The conversion gain is the chain bench's, the lesser of I and Q. rxcore is "
        "extracted with its wiring capacitance and the other blocks are schematics.")

    out += ["Runs", ""] + run_listing(runs)

    out += [f"Pad capacitance at {corner}", ""]
    rows = []
    curve_nf, curve_nf_if, curve_gain = [], [], []
    for point in points:
        noise, chain = runs["noise", corner, point], runs["chain", corner, point]
        rows.append([f"{pads[point] * 1e15:g}", cell(noise["values"], "nf_db", 2),
                     cell(noise["values"], "nf_if_db", 2), cell(noise["values"], "gain_i_db", 2),
                     cell(chain["values"], "gain_db", 2), verdict(noise, chain)])
        if noise["values"]:
            curve_nf.append((pads[point], noise["values"]["nf_db"]))
            curve_nf_if.append((pads[point], noise["values"]["nf_if_db"]))
        if chain["values"]:
            curve_gain.append((pads[point], chain["values"]["gain_db"]))
    out += table(["pad fF", "NF dB", "NF IF dB", "noise gain I dB", "chain gain dB", "rows"], rows) + [""]

    out += ["Allowed pad capacitance", ""]
    for name, curve, limit, unit in (("noise figure", curve_nf, nf_limit, "dB"),
                                     ("noise figure at the IF outputs", curve_nf_if, nf_if_limit, "dB"),
                                     ("conversion gain", curve_gain, gain_limit, "dB")):
        if len(curve) < 2:
            paragraph(f"The {name} has fewer than two runs with figures, so no crossing of {limit:g} {unit} "
                      "is given.")
            continue
        reached = crossing(curve, limit)
        span = f"{min(x for x, _ in curve) * 1e15:g} and {max(x for x, _ in curve) * 1e15:g} fF"
        if reached is None:
            paragraph(f"The {name} does not reach {limit:g} {unit} between {span}.")
        else:
            paragraph(f"The {name} reaches {limit:g} {unit} at {reached * 1e15:.0f} fF per pin, linear between "
                      f"the runs on either side.")
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.review_records")
    commands = parser.add_subparsers(dest="command", required=True)
    lo = commands.add_parser("lo-inputs", help="write the record of make lo-inputs")
    lo.add_argument("--corners", nargs="+", required=True)
    pad = commands.add_parser("pad-capacitance", help="write the record of make pad-capacitance")
    pad.add_argument("--corner", required=True)
    for command in (lo, pad):
        command.add_argument("--points", nargs="+", required=True)
        command.add_argument("--output", required=True)
        command.add_argument("--config", default="benches/review_cases.toml")
        command.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "lo-inputs":
            text = lo_record(arguments.config, arguments.corners, arguments.points, arguments.build)
        else:
            text = pad_record(arguments.config, arguments.corner, arguments.points, arguments.build)
    except MeasurementError as error:
        print(f"review_records: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
