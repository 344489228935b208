"""Noise figure estimate of the chain at the 200 ohm port.

ngspice has no periodic noise analysis, so the figure is an estimate from the
.noise runs of benches/noise.sp on the transistor chain in test mode:

* the LNA at k times the LO (k = 1, 3, 5, 7) with every switch off, giving its
  gain from the source EMF and its own noise referred to the EMF;
* the baseband with one switch pair held on, giving the noise that the
  switches and the baseband stage add at the IF.

They are combined through the conversion gain that the transistor chain shows
at the same corner (a short transient, benches/noise_gain.sp), with the LNA's
noise at the odd harmonics folding in through sin(k pi/4)/(k pi/4) relative to
the fundamental, and both sidebands of each harmonic landing on the IF. The
source is silent in the runs and its noise is taken at 290 K whatever the
circuit temperature. The figure is the per-path double-sideband one.

The command also runs the testmode bench at the same corner and prints each held
phase's 100 kHz gain less the RF gain of its own path, for the test-mode tracking.
"""

import math
import re
import sys
from pathlib import Path

from rxfe.chain import conversion_of
from rxfe.decks import BENCHES, corner_parameters, fill_deck, printed_once, run_ngspice, signoff_environment
from rxfe.waveform import MeasurementError, db

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 200.0
HARMONICS = (1, 3, 5, 7)

# blocks whose noise reaches the IF through the RF path, counted in the LNA run
RF_SIDE = ("xbias", "xiref", "xsource")
CORE = ["x1", "xcore"]
SWITCH_GATES = ("g0", "g90", "g180", "g270")


def source_psd(resistance=SOURCE_RESISTANCE, temperature=REFERENCE_TEMPERATURE):
    return 4.0 * BOLTZMANN * temperature * resistance


def available_power_dbm(emf_amplitude, resistance=SOURCE_RESISTANCE):
    """A differential peak EMF a behind the source resistance R offers a^2 / 8R."""
    return 10.0 * math.log10(emf_amplitude ** 2 / (8.0 * resistance) / 1e-3)


def mixer_conversion(harmonic):
    angle = harmonic * math.pi / 4.0
    return abs(math.sin(angle) / angle)


def noise_factor(harmonics, baseband_psd, conversion_gain):
    """harmonics: (k, LNA gain from the EMF, LNA noise referred to the EMF in V^2/Hz).

    baseband_psd is the noise added after the LNA, at the output, in V^2/Hz;
    conversion_gain is the chain's gain from the EMF at the RF to the output at
    the IF. Harmonic k reaches the output through that gain, scaled by the
    LNA's gain and the mixer's conversion at k against the fundamental.
    """
    by_harmonic = {k: (gain, psd) for k, gain, psd in harmonics}
    if 1 not in by_harmonic:
        raise MeasurementError("no data at the LO fundamental")
    fundamental, _ = by_harmonic[1]
    if fundamental <= 0.0 or conversion_gain <= 0.0:
        raise MeasurementError("no gain at the LO fundamental")
    total = baseband_psd
    for k, (gain, psd) in by_harmonic.items():
        path = conversion_gain * (mixer_conversion(k) / mixer_conversion(1)) * (gain / fundamental)
        total += 2.0 * path ** 2 * (source_psd() + psd)
    return total / (2.0 * conversion_gain ** 2 * source_psd())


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


def switch_instances(netlist):
    """Instance names of the mixer switches in an extracted rxcore.

    An extraction is flat and numbers its devices, so the switches are found as the
    nfets whose gate is a switch-gate net. A schematic rxcore keeps them in xmix.
    """
    switches = set()
    inside = False
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "rxcore"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 5 and "nfet" in fields[5] \
                and fields[2] in SWITCH_GATES:
            switches.add(fields[0])
    return switches


def baseband_noise(values, switches=()):
    """Noise added after the LNA: every device but the RF side's.

    In the core, only the mixer switches count; the LNA's own noise at the IF is
    moved away from the IF by the switching, and is left out.
    """
    totals = device_totals(values)
    if not totals:
        raise MeasurementError("the baseband run gave no device noise")
    added = 0.0
    for name, value in totals.items():
        parts = name.split(".")
        if any(part in RF_SIDE for part in parts):
            continue
        if parts[1:3] == CORE:
            instance = parts[3] if len(parts) > 3 else ""
            if instance != "xmix" and instance not in switches:
                continue
        added += value ** 2
    return added


def filter_trim(folder, header, netlist, parameters=()):
    """The code that the filter bench applies at the corner, and its gain at +6 MHz under quadrature drive."""
    log = run_ngspice(fill_deck(BENCHES / "cfilter.sp", header, netlist, parameters), folder, "cfilter")
    figures = {name: printed_once(log, name, "cfilter") for name in ("corner_code", "gain_db")}
    code = figures["corner_code"]
    if code != int(code) or not 0 <= code <= 63:
        raise MeasurementError(f"cfilter: trim code {code} out of range")
    return int(code), 10.0 ** (figures["gain_db"] / 20.0)


def filter_noise(values):
    """The channel filter's own noise at its output, V^2/Hz."""
    totals = device_totals(values)
    own = [value ** 2 for name, value in totals.items() if "xfilt" in name.split(".")]
    if not own:
        raise MeasurementError("the filter output run gave no filter device noise")
    return sum(own)


def filter_noise_factor(factor, filter_psd, filter_gain, conversion_gain):
    """The noise factor at the filter's output.

    The filter passes one sideband of the stage's I and Q noise, so at its output the
    stage's noise stands at half its power against the wanted signal, which I and Q
    carry together. Referred back to the stage, the filter's own noise therefore
    counts twice against the per-path figure's 2 G^2 of source noise.
    """
    if filter_gain <= 0.0 or conversion_gain <= 0.0:
        raise MeasurementError("no gain through the filter")
    return factor + filter_psd / (filter_gain ** 2 * conversion_gain ** 2 * source_psd())


def chain_gain(folder, header, netlist, parameters=()):
    """Conversion gain of I and Q from the short transient, fitted over its last window as the chain's."""
    run_ngspice(fill_deck(BENCHES / "noise_gain.sp", header, netlist, parameters), folder, "noise_gain")
    return conversion_of(Path(folder) / "noise_gain.dat")


PHASE_PATHS = {0: "i", 90: "q", 180: "i", 270: "q"}


def held_gains(log):
    """The four held 100 kHz gains of a testmode run, each printed once."""
    return {phase: printed_once(log, f"gain{phase}_db", "testmode") for phase in PHASE_PATHS}


def tracking_offsets(held, gains):
    """Each held gain at 100 kHz less the RF conversion gain of its own path, in dB."""
    return {phase: held[phase] - gains[f"gain_{path}_db"] for phase, path in PHASE_PATHS.items()}


def main():
    try:
        folder, header, netlist = signoff_environment()
        parameters = corner_parameters(header)
        code, filter_gain = filter_trim(folder, header, netlist, parameters)
        log = run_ngspice(fill_deck(BENCHES / "noise.sp", header, netlist, parameters + [f".param ftune={code}"]),
                          folder, "noise")
        values = parse_values(log, "@@ ")
        harmonics = [(k, values[f"gain_k{k}"], values[f"input_k{k}"] ** 2) for k in HARMONICS]
        switches = switch_instances(Path(netlist).read_text())
        added = baseband_noise(parse_values((folder / "baseband_noise.txt").read_text(), ""), switches)
        gains = chain_gain(folder, header, netlist, parameters)
        conversion_gain = 10.0 ** (gains["gain_i_db"] / 20.0)
        factor = noise_factor(harmonics, added, conversion_gain)
        filter_psd = filter_noise(parse_values((folder / "filter_noise.txt").read_text(), ""))
        filter_factor = filter_noise_factor(factor, filter_psd, filter_gain, conversion_gain)
        held = held_gains(run_ngspice(fill_deck(BENCHES / "testmode.sp", header, netlist, parameters),
                                      folder, "testmode"))
        offsets = tracking_offsets(held, gains)
    except (MeasurementError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    lna_gain = db(harmonics[0][1])
    baseband_gain = db(values["baseband_gain"])
    print(f"nf_db = {10 * math.log10(factor):.3f}")
    print(f"nf_if_db = {10 * math.log10(filter_factor):.3f}")
    print(f"filter_added_db = {10 * math.log10(filter_factor / factor):.3f}")
    print(f"filter_noise_nv = {math.sqrt(filter_psd) / filter_gain * 1e9:.2f}")
    print(f"filter_gain_db = {db(filter_gain):.3f}")
    print(f"corner_code = {code}")
    print(f"lna_gain_db = {lna_gain:.3f}")
    print(f"baseband_gain_db = {baseband_gain:.3f}")
    print(f"gain_i_db = {gains['gain_i_db']:.3f}")
    print(f"gain_q_db = {gains['gain_q_db']:.3f}")
    print(f"mixer_conversion_db = {gains['gain_i_db'] - lna_gain - baseband_gain:.3f}")
    for phase, offset in offsets.items():
        print(f"tm_offset{phase}_db = {offset:.4f}")
    print(f"tm_offset_max_db = {max(offsets.values()):.4f}")
    print(f"tm_offset_min_db = {min(offsets.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
