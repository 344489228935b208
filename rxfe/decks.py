"""Running the project's ngspice decks from a command bench, at the corner that signoff gives."""

import math
import os
import re
import subprocess
from pathlib import Path

from rxfe.waveform import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def corner_parameters(header):
    """The .param lines that a signoff header sets after its .temp line, vdd aside.

    These are the corner's own parameters and any set by --at.
    """
    path = Path(header)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such header")
    lines = path.read_text().splitlines()
    temperatures = [index for index, line in enumerate(lines) if re.match(r"\.temp\s", line, re.IGNORECASE)]
    if len(temperatures) != 1:
        raise MeasurementError(f"{path}: {len(temperatures)} .temp lines, expected one")
    return [line.strip() for line in lines[temperatures[0] + 1:]
            if re.match(r"\.param\s", line, re.IGNORECASE) and not re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE)]


def fill_deck(path, header, netlist, parameters=()):
    """A bench deck with the corner's header and netlist after its title line.

    Relative includes are made absolute against the deck's own folder, since the
    deck runs in the run folder. parameters are .param lines set again at the end.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty deck")
    body = []
    for line in lines[1:]:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(path.parent / match.group(1)).resolve()}"
        body.append(line)

    # The fixture's own .param defaults come after the header, and the last .param
    # wins, so the corner's parameters are set again just before .end.
    if any(not isinstance(line, str) or not line.lower().startswith(".param ") for line in parameters):
        raise MeasurementError(f"{path}: parameters must be .param lines, got {list(parameters)!r}")
    if parameters:
        ends = [index for index, line in enumerate(body) if re.fullmatch(r"\.end\s*", line, re.IGNORECASE)]
        if not ends:
            raise MeasurementError(f"{path}: no .end line")
        body[ends[-1]:ends[-1]] = list(parameters)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed on {name}.sp; see {name}.log")
    return log


def signoff_environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None


def printed_once(log, name, bench):
    """A finite figure that a bench's log prints exactly once as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{bench}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{bench}: unreadable {name} {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{bench}: {name} is not finite")
    return value
