import math

import numpy as np
from scipy.optimize import brentq

from model.parameters import Parameters


def checked_frequency(frequency):
    values = np.asarray(frequency, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be finite and above zero")
    return values


def checked_gain(parameters, kvco, icp):
    if not isinstance(parameters, Parameters):
        raise ValueError("expected a Parameters set")
    if isinstance(kvco, bool) or not isinstance(kvco, (int, float, np.floating)) or not math.isfinite(kvco) \
            or kvco <= 0:
        raise ValueError(f"Kvco of {kvco!r} Hz/V can't close a loop")
    if isinstance(icp, bool) or not isinstance(icp, (int, np.integer)) or not 0 <= icp <= 15:
        raise ValueError(f"pump code {icp!r} is not in 0..15")
    return float(kvco), parameters.pump_current_a[int(icp)]


# FILTER

def branches(parameters, s):
    """Admittances of the filter's branches at s: pump node to ground (C2 and R1 with C1), R3, and vctrl
    to ground (C3 with the vctrl load)."""
    values = parameters.filter
    series = s * values.c1_f / (1 + s * values.r1_ohm * values.c1_f)
    pump = s * values.c2_f + series
    vctrl = s * (values.c3_f + parameters.vctrl_load_f)
    return series, pump, vctrl


def impedance(parameters, s):
    """vctrl over the pump current (V/A). With R3 = 0 the pump node and vctrl are one node."""
    series, pump, vctrl = branches(parameters, s)
    r3 = parameters.filter.r3_ohm
    if r3 == 0:
        return 1 / (pump + vctrl)
    g3 = 1 / r3
    return g3 / ((pump + g3) * (vctrl + g3) - g3 * g3)


def resistor_transfers(parameters, s):
    """vctrl over the noise voltage in series with R1, and with R3."""
    series, pump, vctrl = branches(parameters, s)
    r3 = parameters.filter.r3_ohm
    if r3 == 0:
        return series / (pump + vctrl), np.zeros_like(s)
    g3 = 1 / r3
    determinant = (pump + g3) * (vctrl + g3) - g3 * g3
    return series * g3 / determinant, g3 * pump / determinant


def bias_response(parameters, s):
    """The varactor's share of vctrl through its bias network, (1 + s/wz) / (1 + s/wp)."""
    return (1 + s / (2 * math.pi * parameters.bias_zero_hz)) / (1 + s / (2 * math.pi * parameters.bias_pole_hz))


# LOOP GAIN

def open_loop(parameters, kvco, icp, frequency, delay=True):
    """Open-loop gain at frequency (Hz): Icp Kvco Z(s) H(s) / (N s), times exp(-s T/2) for the detector's
    sampling unless delay is False. kvco is the local slope at the lock point (Hz/V), icp the pump code."""
    kvco, current = checked_gain(parameters, kvco, icp)
    s = 2j * math.pi * checked_frequency(frequency)
    gain = current * kvco * impedance(parameters, s) * bias_response(parameters, s) / (parameters.divide * s)
    if delay:
        gain = gain * np.exp(-s / (2 * parameters.reference_hz))
    return gain


def margins(parameters, kvco, icp, delay=True):
    """(unity-gain frequency in Hz, phase margin in degrees) of the open loop.

    The gain is searched from 1 kHz to the reference frequency, and the loop must cross unity
    exactly once there.
    """
    checked_gain(parameters, kvco, icp)
    grid = np.geomspace(1e3, parameters.reference_hz, 600)
    magnitude = np.log(np.abs(open_loop(parameters, kvco, icp, grid, delay)))
    crossings = np.nonzero(np.diff(np.sign(magnitude)))[0]
    if len(crossings) != 1 or magnitude[0] <= 0:
        raise ValueError(f"the loop gain crosses unity {len(crossings)} times between 1 kHz and the reference")
    index = crossings[0]

    def excess(logarithm):
        return math.log(abs(open_loop(parameters, kvco, icp, math.exp(logarithm), delay)))

    unity = math.exp(brentq(excess, math.log(grid[index]), math.log(grid[index + 1]), xtol=1e-12))
    phase = np.unwrap(np.angle(open_loop(parameters, kvco, icp, np.append(grid[:index + 1], unity), delay)))
    # Two integrators make the low-frequency phase -180 degrees, whatever branch angle() starts on.
    phase = phase - 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return unity, 180 + math.degrees(phase[-1])
