import math

import numpy as np

from daufrac import measure

TARGET = 3.0e9
OFFSET = 1e6                               # offset of every phase-noise figure
SOURCES = ("tail", "pair", "aac", "varactor_bias", "coil", "bank")
BIAS_POINTS = 24                           # phases of a cycle at which the devices' noise is taken


# PHASE NOISE ARITHMETIC
# A noise current i(t) = sqrt(S(phase)) n(t) into a node of sensitivity h (rad/C) moves the phase at
# h sqrt(S) n. White noise is folded down from every harmonic of h sqrt(S), so its share is the mean of
# h^2 S; flicker noise acts only through the mean of h sqrt(S). L(f) is half the phase spectrum.

def phase_dbc(rate_psd, offset=OFFSET):
    """L(offset) in dBc/Hz from the one-sided spectrum (rad^2/s^2/Hz) of the phase's rate of change."""
    if not rate_psd > 0 or offset <= 0:
        raise measure.MeasureError("a phase-noise figure needs a positive spectrum and offset")
    return 10 * math.log10(rate_psd / (2 * (2 * math.pi * offset) ** 2))


def cyclostationary_rate(isf, white, flicker=None):
    """Spectrum of the phase's rate of change from a noise current of white and flicker spectra (A^2/Hz at
    the offset), each given with the ISF on one uniform grid of phases over a cycle."""
    isf, white = np.asarray(isf, dtype=float), np.asarray(white, dtype=float)
    flicker = np.zeros_like(white) if flicker is None else np.asarray(flicker, dtype=float)
    if not (isf.shape == white.shape == flicker.shape) or isf.ndim != 1 or len(isf) < 8:
        raise measure.MeasureError("ISF and noise spectra need one common grid of eight phases or more")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(isf)):
        raise measure.MeasureError("noise spectra must be finite and not negative")
    return float(np.mean(isf ** 2 * white) + np.mean(isf * np.sqrt(flicker)) ** 2)


def modulation_rate(sensitivity, psd):
    """Spectrum of the phase's rate of change (rad^2/s^2/Hz) from a slow noise of spectrum psd (unit^2/Hz)
    that moves the frequency by `sensitivity` Hz a unit."""
    if psd < 0 or not math.isfinite(sensitivity):
        raise measure.MeasureError("a frequency sensitivity needs a finite gain and a spectrum of at least 0")
    return (2 * math.pi * sensitivity) ** 2 * psd


# ESTIMATE

def baseband(part):
    """(white, flicker) spectrum of a device's drain noise at the offset as a slow noise, the mean of the
    cycle's amplitude densities squared."""
    return float(np.mean(np.sqrt(part["white"])) ** 2), float(np.mean(np.sqrt(part["flicker"])) ** 2)


def tail_device(devices):
    tail = [device for device, nets in devices.items() if not {"outp", "outn"} & {nets[0], nets[2]}]
    if len(tail) != 1:
        raise measure.MeasureError("the tank needs exactly one tail transistor")
    return tail[0]


def estimate(isf, devices, noise, coil, bank, tail_sensitivity, kvco, varactor, aac=None):
    """{source: (rate, flicker part of the rate)} in rad^2/s^2/Hz at OFFSET.

    Fast noise acts through the ISF of the nets that a device's drain and source touch, with the noise of
    each pair and tail transistor from its bias points. Slow noise moves the frequency: the tail's noise at the offset
    through the frequency's sensitivity to the tail current (Hz/A, with the AAC closed already scaled by
    the loop's suppression), the AAC's output current noise through the held node's measured closed-loop
    transfer (Hz/A), and the varactor gates' noise through Kvco."""
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sensitivity = {net: node(phases) for net, node in isf.items()}
    sensitivity.update(vss=np.zeros(BIAS_POINTS), vdd=np.zeros(BIAS_POINTS))
    rates = {source: [0.0, 0.0] for source in ("tail", "pair")}
    for device, (drain, _, source, _, _) in devices.items():
        if drain not in sensitivity or source not in sensitivity:
            raise measure.MeasureError(f"no ISF for the nets of {device}")
        weight = sensitivity[drain] - sensitivity[source]
        part = noise[device]
        if {"outp", "outn"} & {drain, source}:
            rates["pair"][0] += cyclostationary_rate(weight, part["white"], part["flicker"])
            rates["pair"][1] += float(np.mean(weight * np.sqrt(part["flicker"])) ** 2)
        else:
            harmonics = cyclostationary_rate(weight, part["white"]) - float(np.mean(weight * np.sqrt(part["white"])) ** 2)
            white, flicker = baseband(part)
            rates["tail"][0] += harmonics + modulation_rate(tail_sensitivity, white + flicker)
            rates["tail"][1] += modulation_rate(tail_sensitivity, flicker)
    rates["coil"] = [float(np.mean(sensitivity["outp"] ** 2) + np.mean(sensitivity["outn"] ** 2)) * coil, 0.0]
    rates["bank"] = [float(np.mean((sensitivity["outp"] - sensitivity["outn"]) ** 2)) * bank, 0.0]
    rates["varactor_bias"] = [modulation_rate(kvco, varactor[0]), modulation_rate(kvco, varactor[1])]
    if aac is not None:
        transfer, (total, flicker) = aac
        rates["aac"] = [modulation_rate(transfer, total), modulation_rate(transfer, flicker)]
    return {source: tuple(values) for source, values in rates.items()}


def aac_margin(sources):
    """dB by which the AAC's share lies under the pair, tail and coil together, from summary's sources."""
    own = sum(10 ** (sources[source] / 10) for source in ("pair", "tail", "coil"))
    return 10 * math.log10(own) - sources["aac"]


def summary(rates):
    """(phase noise in dBc/Hz, flicker corner in Hz, {source: dBc/Hz}) at OFFSET."""
    total = sum(rate for rate, _ in rates.values())
    flicker = sum(part for _, part in rates.values())
    corner = OFFSET * flicker / (total - flicker) if total > flicker else math.inf
    return phase_dbc(total), corner, {source: phase_dbc(rate) for source, (rate, _) in rates.items() if rate > 0}

def pair_threshold(devices, noise):
    """Mean threshold of the devices that touch the tank, over their bias points."""
    values = [noise[device]["vth"] for device, nets in devices.items() if {"outp", "outn"} & {nets[0], nets[2]}]
    return float(np.mean(values))

