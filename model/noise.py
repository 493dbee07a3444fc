import math

import numpy as np

from model.network import bias_response, checked_gain, impedance, open_loop, resistor_transfers
from model.parameters import Parameters

BAND_HZ = (1e4, 50e6)
INBAND_OFFSET_HZ = 100e3                # a tenth of the loop bandwidth
BOLTZMANN = 1.380649e-23


# INTEGRATION

def integrate(frequency, density):
    """Integral of a density over frequency, each interval taken as a power law between its ends, which
    is exact for flat, 1/f^2 and 1/f^3 densities."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be lists of the same length, two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("a frequency or density is nan or inf")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must rise from above zero and densities must not be negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** exponent - 1) / exponent
    return total


def integrated_jitter(frequency, ssb_dbc_per_hz, carrier_hz):
    """Seconds rms from single-sideband phase noise L(f) in dBc/Hz: sqrt(2 integral L df) / (2 pi f0)."""
    if not carrier_hz > 0:
        raise ValueError(f"carrier of {carrier_hz} Hz")
    ssb = 10 ** (np.asarray(ssb_dbc_per_hz, dtype=float) / 10)
    return math.sqrt(2 * integrate(frequency, ssb)) / (2 * math.pi * carrier_hz)


def table_density(pairs, frequency):
    """A measured density at frequency, linear in log-log between its points."""
    points = np.array([pair[0] for pair in pairs])
    values = np.array([pair[1] for pair in pairs])
    if frequency.min() < points[0] * (1 - 1e-9) or frequency.max() > points[-1] * (1 + 1e-9):
        raise ValueError(f"the pump noise table covers {points[0]:g} to {points[-1]:g} Hz, "
                         f"not {frequency.min():g} to {frequency.max():g} Hz")
    if len(points) == 1:
        return np.full_like(frequency, values[0])
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))


# LOOP NOISE

def densities(parameters, band, icp, frequency, temperature=None):
    """({source: output phase density in rad^2/Hz}, closed-loop tracking |G/(1+G)|^2) at frequency, at the
    lock point of band. A set without the oscillator's noise leaves the oscillator out.

    Every source is taken as an output phase density S(f) = 2 L(f) and shaped by the loop: the
    oscillator high-passed, the reference (times N^2) low-passed, and the pump and filter resistors
    through vctrl. The pump's density is counted for its share of the cycle, the reset pulse and the
    static offset that cancels the mismatch and leakage charge.
    """
    if not isinstance(parameters, Parameters):
        raise ValueError("expected a Parameters set")
    parameters.require("noise")
    tank = parameters.tank(temperature)
    target = parameters.divide * parameters.reference_hz
    level = tank.vctrl_for(band, target)
    if level is None:
        raise ValueError(f"band {band} can't reach {target / 1e9:.4f} GHz")
    kvco = tank.kvco(band, level)
    _, current = checked_gain(parameters, kvco, icp)
    s = 2j * math.pi * frequency
    loop = open_loop(parameters, kvco, icp, frequency)
    rejection = np.abs(1 / (1 + loop)) ** 2
    tracking = np.abs(loop / (1 + loop)) ** 2
    oscillator_gain = np.abs(2 * math.pi * kvco * bias_response(parameters, s) / s) ** 2 * rejection

    # oscillator: 1/f^2 from its 1 MHz figure, 1/f^3 below the flicker corner
    found = {}
    if parameters.oscillator_dbc_1mhz is not None:
        ssb = 10 ** (parameters.oscillator_dbc_1mhz / 10) * (1e6 / frequency) ** 2 \
            * (1 + parameters.flicker_corner_hz / frequency)
        found["oscillator"] = 2 * ssb * rejection

    # pump, while a pulse is on
    period = 1 / parameters.reference_hz
    reset = parameters.pfd_reset_s
    offset = abs(parameters.pump_mismatch * current * reset + parameters.pump_leakage_a * period) / current
    pump_density = table_density(parameters.pump_noise, frequency) * (reset + offset) / period
    pump = np.abs(impedance(parameters, s)) ** 2 * oscillator_gain * pump_density

    # filter resistors
    kelvin = (tank.temperature if temperature is None else temperature) + 273.15
    r1_transfer, r3_transfer = resistor_transfers(parameters, s)
    thermal = 4 * BOLTZMANN * kelvin * (parameters.filter.r1_ohm * np.abs(r1_transfer) ** 2
                                        + parameters.filter.r3_ohm * np.abs(r3_transfer) ** 2)
    resistors = oscillator_gain * thermal

    # reference floor, multiplied up by N
    reference = 2 * 10 ** (parameters.reference_dbc / 10) * parameters.divide ** 2 * tracking

    found.update(pump=pump, filter=resistors, reference=reference)
    return found, tracking


def jitter(parameters, band, icp, temperature=None, points=2000):
    """(seconds rms from 10 kHz to 50 MHz, {source: seconds rms}) at the lock point of band. The total
    covers the sources of the set, so it is the loop's jitter only where the oscillator's noise is in it."""
    frequency = np.geomspace(BAND_HZ[0], BAND_HZ[1], points)
    found, _ = densities(parameters, band, icp, frequency, temperature)
    target = parameters.divide * parameters.reference_hz
    contributions = {name: math.sqrt(integrate(frequency, density)) / (2 * math.pi * target)
                     for name, density in found.items()}
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    return total, contributions


def floors(parameters, band, icp, temperature=None, offset_hz=INBAND_OFFSET_HZ, points=2000):
    """({source: L in dBc/Hz at offset_hz}, in-band floor in dBc/Hz) at the lock point of band.

    The in-band floor is the flat L(f) that, shaped by the closed loop as the reference is, integrates to
    the same phase variance from 10 kHz to 50 MHz as the reference, the PFD and the pump together.
    """
    frequency = np.geomspace(BAND_HZ[0], BAND_HZ[1], points)
    found, tracking = densities(parameters, band, icp, frequency, temperature)
    at_offset = {name: 10 * math.log10(float(np.exp(np.interp(math.log(offset_hz), np.log(frequency),
                                                              np.log(density)))) / 2)
                 for name, density in found.items()}
    variance = integrate(frequency, found["pump"]) + integrate(frequency, found["reference"])
    floor = 10 * math.log10(variance / (2 * integrate(frequency, tracking)))
    return at_offset, floor
