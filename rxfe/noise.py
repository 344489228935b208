"""Noise figure estimate of the chain at the 200 ohm port.

ngspice has no periodic noise analysis, so the figure is an estimate from two
.noise runs on the transistor chain in test mode:

* the LNA at k times the LO (k = 1, 3, 5, 7) with every switch off, giving its
  gain from the source EMF and its own noise referred to the EMF;
* the baseband with one switch pair held on, giving the noise that the
  switches and the baseband stage add at the IF and the baseband gain.

They are combined through the 25% mixer's conversion, sin(k pi/4)/(k pi/4) for
odd harmonics, with both sidebands of each harmonic folding onto the IF. The
source is silent in both runs and its noise is taken at 290 K whatever the
circuit temperature. The figure is the per-path double-sideband one.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from rxfe.waveform import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 200.0
LO_FREQUENCY = 2.444e9
IF_FREQUENCY = 6e6
HARMONICS = (1, 3, 5, 7)

# devices whose noise reaches the IF through the RF path, counted in the LNA run
RF_SIDE = ("xlna", "xbias", "xiref", "xsource")


def source_psd(resistance=SOURCE_RESISTANCE, temperature=REFERENCE_TEMPERATURE):
    return 4.0 * BOLTZMANN * temperature * resistance


def mixer_conversion(harmonic):
    angle = harmonic * math.pi / 4.0
    return abs(math.sin(angle) / angle)


def noise_factor(harmonics, baseband_psd, baseband_gain):
    """harmonics: (k, LNA gain from the EMF, LNA noise referred to the EMF in V^2/Hz).

    baseband_psd is the noise added after the LNA, at the output, in V^2/Hz;
    baseband_gain is the gain from the LNA output to the baseband output.
    """
    by_harmonic = {k: (gain, psd) for k, gain, psd in harmonics}
    if 1 not in by_harmonic:
        raise MeasurementError("no data at the LO fundamental")
    total = baseband_psd
    for k, (gain, psd) in by_harmonic.items():
        total += 2.0 * (mixer_conversion(k) * gain * baseband_gain) ** 2 * (source_psd() + psd)
    gain, _ = by_harmonic[1]
    reference = 2.0 * (mixer_conversion(1) * gain * baseband_gain) ** 2 * source_psd()
    if reference <= 0.0:
        raise MeasurementError("no gain at the LO fundamental")
    return total / reference


def parse_values(text, prefix):
    """Lines 'PREFIX name = number'; any other line with the prefix is an error."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or not line.startswith(prefix):
            continue
        match = re.fullmatch(re.escape(prefix) + r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"unreadable line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable value: {line!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"value not finite: {line!r}")
        values[match.group(1)] = value
    return values


def device_totals(values):
    """Per-device output noise densities from a noise plot's listing.

    ngspice names a device's total 'onoise_r.x1.r1' or 'onoise.m.x1.m1', and its
    parts (thermal, 1/f, drain) by extending that name with '_' or '.'.
    """
    devices = {}
    for name, value in values.items():
        if name == "onoise_spectrum" or not name.startswith(("onoise_", "onoise.")):
            continue
        devices[name[len("onoise_"):]] = value
    totals = {}
    for name, value in devices.items():
        cuts = [index for index, character in enumerate(name) if character in "._"]
        if not any(name[:index] in devices for index in cuts):
            totals[name] = value
    return totals


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed on {name}.sp; see {name}.log")
    return log


CIRCUIT = """\
* {title}
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.include {root}/cells/rxfe.spice
.param source_noisy=0

vdd vdd 0 {{vdd}}
vss vss 0 0
vtm tm 0 {{vdd}}
vhold0 hold0 0 {hold}
vemf emfp emfn dc 0 ac 1
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source
x1 vdd vss rfp rfn vss vss vss vss iref tm hold0 vss vss vss vss vss atest
+ outip outin outqp outqn rxfe
xloads outip outin outqp outqn vss next_stage_loads
"""


def lna_deck(header, netlist, root):
    lines = [CIRCUIT.format(title="LNA noise at the LO harmonics, switches off", header=header,
                            netlist=netlist, root=root, hold=0), ".control", "set num_threads=1"]
    for k in HARMONICS:
        frequency = k * LO_FREQUENCY
        lines += [
            f"noise v(x1.xcore.outp, x1.xcore.outn) vemf lin 1 {frequency:.6e} {frequency:.6e}",
            f"let input_k{k} = inoise_spectrum",
            f'echo "@@ input_k{k} = $&input_k{k}"',
            f"ac lin 1 {frequency:.6e} {frequency:.6e}",
            f"let gain_k{k} = mag(v(x1.xcore.outp) - v(x1.xcore.outn))",
            f'echo "@@ gain_k{k} = $&gain_k{k}"',
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def baseband_deck(header, netlist, root):
    lines = [CIRCUIT.format(title="baseband noise at the IF, phase 0 held on", header=header,
                            netlist=netlist, root=root, hold="{vdd}"), ".control", "set num_threads=1",
             f"ac lin 1 {IF_FREQUENCY:.6e} {IF_FREQUENCY:.6e}",
             "let baseband_gain = mag((v(outip) - v(outin)) / (v(x1.xcore.outp) - v(x1.xcore.outn)))",
             'echo "@@ baseband_gain = $&baseband_gain"',
             f"noise v(outip, outin) vemf lin 1 {IF_FREQUENCY:.6e} {IF_FREQUENCY:.6e} 1",
             "print all > baseband_noise.txt",
             ".endc", ".end", ""]
    return "\n".join(lines)


def baseband_noise(values):
    totals = device_totals(values)
    if not totals:
        raise MeasurementError("the baseband run gave no device noise")
    return sum(value ** 2 for name, value in totals.items()
               if not any(part in name.split(".") for part in RF_SIDE))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        lna = parse_values(run_ngspice(lna_deck(header, netlist, root), folder, "noise_lna"), "@@ ")
        harmonics = [(k, lna[f"gain_k{k}"], lna[f"input_k{k}"] ** 2) for k in HARMONICS]
        baseband_log = run_ngspice(baseband_deck(header, netlist, root), folder, "noise_baseband")
        gain = parse_values(baseband_log, "@@ ")["baseband_gain"]
        listing = (folder / "baseband_noise.txt").read_text()
        added = baseband_noise(parse_values(listing, ""))
        factor = noise_factor(harmonics, added, gain)
    except (MeasurementError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    lna_gain = harmonics[0][1]
    print(f"nf_db = {10 * math.log10(factor):.3f}")
    print(f"lna_gain_db = {20 * math.log10(lna_gain):.3f}")
    print(f"baseband_gain_db = {20 * math.log10(gain):.3f}")
    print(f"gain_estimate_db = {20 * math.log10(mixer_conversion(1) * lna_gain * gain):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
