import itertools
import math

import numpy as np

from model import calibration
from model.network import margins, open_loop
from model.noise import floors, jitter
from model.parameters import Parameters
from model.plant import PUMP_START_S, Plant

LOCK_POINTS_HZ = (2.925e9, 3.000e9, 3.075e9)
BANDWIDTH_ROW_MHZ = (0.8, 1.6)
VCTRL_RANGE_V = (0.35, 1.45)                 # at 1.8 V; it scales with vdd
TEMPERATURE_ENDS = (-40.0, 105.0)
RELOCK_TOLERANCE_PPM = 20
STANDBY_S = 1e-3                             # refresh interval, so the longest standby drift

__all__ = ["open_loop", "margins", "jitter", "floors", "calibrate", "evaluate", "phase_step", "relock", "model_error",
           "worst_bandwidth"]


def checked_parameters(parameters):
    if not isinstance(parameters, Parameters):
        raise ValueError("expected a Parameters set")
    return parameters


# CALIBRATION FROM THE TANK

def roundings(exact):
    """Every count that a window holding exact periods can read: the integers within one of it."""
    low = math.floor(exact)
    return [n for n in (low - 1, low, low + 1, low + 2) if n >= 0 and abs(n - exact) <= 1]


def every_outcome(procedure, options):
    """The set of results of procedure(count) over every choice, count by count, among options(key)."""
    results = set()
    pending = [()]
    while pending:
        prefix = pending.pop()
        made = []

        def count(key):
            choices = options(key)
            position = len(made)
            if position < len(prefix):
                pick = prefix[position]
            else:
                pick = 0
                pending.extend(tuple(made) + (other,) for other in range(1, len(choices)))
            made.append(pick)
            return choices[pick]

        results.add(procedure(count))
    return results


def calibrate(parameters, target_hz, temperature=None, capacitance_offset_f=0.0):
    """Every (band, icp, ok) that the controller's arithmetic gives over the count rounding, with counts
    made from the tank at the given temperature. icp is None where calibration fails."""
    tank = checked_parameters(parameters).tank(temperature)
    presets = parameters.presets_v

    def search_counts(band):
        return roundings(calibration.SEARCH_CYCLES * tank.frequency(band, presets[2], capacitance_offset_f)
                         / target_hz)

    searches = every_outcome(lambda count: calibration.band_search(count)[:2], search_counts)
    outcomes = set()
    for band, found in searches:
        if not found:
            outcomes.add((band, None, False))
            continue
        exact = [calibration.GAIN_CYCLES * tank.frequency(band, level, capacitance_offset_f) / target_hz
                 for level in presets]
        for counts in itertools.product(*(roundings(value) for value in exact)):
            _, _, icp, ok = calibration.gain_calibration(list(counts))
            outcomes.add((band, icp, ok))
    return outcomes


# LOOP FIGURES

def chord(tank, band, level, presets, target):
    """Kvco that calibration takes: the slope of the preset segment that holds the lock point."""
    for low, high in zip(presets, presets[1:]):
        if low <= level <= high:
            return (tank.frequency(band, high) - tank.frequency(band, low)) / (high - low)
    raise ValueError(f"the lock point {level:.3f} V lies outside the presets")


def worst_bandwidth(values_mhz, low=BANDWIDTH_ROW_MHZ[0], high=BANDWIDTH_ROW_MHZ[1]):
    """The bandwidth nearest an edge of the row, or farthest beyond one."""
    values = list(values_mhz)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no bandwidths, or one that is not finite")
    return min(values, key=lambda value: min(value - low, high - value))


def evaluate(parameters):
    """Bandwidth, phase margin and Kvco drift over the lock points, the count rounding and, where the
    set holds tank entries at -40 and 105 °C, calibration at one end with the codes held at the other.

    Returns the figures with ok False and the reasons in failures when calibration fails, a lock point
    can't be reached, or the lock vctrl leaves its range.
    """
    checked_parameters(parameters)
    scale = parameters.vdd / 1.8
    low, high = VCTRL_RANGE_V[0] * scale, VCTRL_RANGE_V[1] * scale
    own = parameters.temperature
    held = {tank.temperature for tank in parameters.tanks}
    pairs = [(own, own)]
    if all(end in held for end in TEMPERATURE_ENDS):
        pairs += [TEMPERATURE_ENDS, TEMPERATURE_ENDS[::-1]]

    presets = parameters.presets_v
    cases, failures = [], []
    for target in LOCK_POINTS_HZ:
        for calibrated_at, run_at in pairs:
            where = f"{target / 1e9:.3f} GHz, calibrated at {calibrated_at:g} °C, run at {run_at:g} °C"
            calibrated_tank, run_tank = parameters.tank(calibrated_at), parameters.tank(run_at)
            for band, icp, ok in sorted(calibrate(parameters, target, calibrated_at), key=str):
                if not ok:
                    failures.append(f"{where}: calibration fails (band {band})")
                    continue
                calibrated_v = calibrated_tank.vctrl_for(band, target)
                run_v = run_tank.vctrl_for(band, target)
                if calibrated_v is None or run_v is None:
                    failures.append(f"{where}: band {band} can't reach the lock point")
                    continue
                calibrated_kvco = chord(calibrated_tank, band, calibrated_v, presets, target)
                run_kvco = run_tank.kvco(band, run_v)
                if not (low <= run_v <= high):
                    failures.append(f"{where}: band {band} locks at {run_v:.3f} V, outside {low:.3f} to {high:.3f} V")
                if run_kvco <= 0 or calibrated_kvco <= 0:
                    failures.append(f"{where}: band {band} has no gain at the lock point")
                    continue
                unity, margin = margins(parameters, run_kvco, icp)
                cases.append({"lock_hz": target, "calibrated_at": calibrated_at, "run_at": run_at, "band": band,
                              "icp": icp, "vctrl_v": run_v, "kvco_hz_per_v": run_kvco,
                              "kvco_ratio": run_kvco / calibrated_kvco, "bandwidth_mhz": unity / 1e6,
                              "phase_margin_deg": margin})
    if not cases:
        raise ValueError("no lock point could be evaluated: " + "; ".join(failures))

    bandwidths = [case["bandwidth_mhz"] for case in cases]
    drifted = [case["kvco_ratio"] for case in cases]
    return {
        "bandwidth_mhz": worst_bandwidth(bandwidths),
        "bandwidth_min_mhz": min(bandwidths),
        "bandwidth_max_mhz": max(bandwidths),
        "phase_margin_deg": min(case["phase_margin_deg"] for case in cases),
        "kvco_ratio_min": min(drifted) if drifted else None,
        "kvco_ratio_max": max(drifted) if drifted else None,
        "vctrl_min_v": min(case["vctrl_v"] for case in cases),
        "vctrl_max_v": max(case["vctrl_v"] for case in cases),
        "ok": not failures,
        "failures": failures,
        "cases": cases,
    }


# TRANSIENTS

def phase_step(parameters, band, icp, error_s, cycles, temperature=None):
    """Phase error at each reference edge (s, fb late positive) after a step of error_s from lock.

    The detector is released half a period before the first compared edge, as the controller does,
    and each reference edge is paired with the fb edge nearest it.
    """
    checked_parameters(parameters)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    plant = Plant(parameters, temperature)
    controls = plant.lock(band, icp, error_s)
    period = plant.period
    edges = [time for time in plant.cycle({**controls, "en_pfd": False}, fall=controls)]
    for k in range(1, cycles + 2):
        edges += [k * period + time for time in plant.cycle(controls)]
    return paired_errors(np.array(edges), period, cycles)


def static_error(parameters, band, icp, cycles=3000, temperature=None):
    """Phase error that the loop holds in lock (s, fb late positive), where the pump's offset charge,
    its mismatch and its leakage balance: the mean of the last cycles of a long run from lock."""
    errors = phase_step(parameters, band, icp, 0.0, cycles, temperature)
    settled = errors[-cycles // 10:]
    if np.ptp(settled) > 1e-13:
        raise ValueError("the loop had not settled to its static error")
    return float(np.mean(settled))


def paired_errors(edges, period, cycles):
    """The fb edge nearest each of the first cycles reference edges, less that edge."""
    errors = []
    for k in range(1, cycles + 1):
        if len(edges) == 0:
            raise ValueError("the plant gave no fb edges")
        nearest = edges[np.argmin(np.abs(edges - k * period))] - k * period
        if abs(nearest) > period / 2:
            raise ValueError(f"no fb edge within half a period of reference edge {k - 1}")
        errors.append(nearest)
    return np.array(errors)


def relock_run(parameters, band, icp, phase, pfd_in_reset=True, standby_s=STANDBY_S, limit_cycles=3000,
               hold_cycles=300):
    """Standby exit at one oscillator start phase: (seconds from the exit until the cycle frequency
    stays within the tolerance, first fb error in s, cycle frequencies from the exit). The run ends
    once the frequency has stayed within for hold_cycles; one that never does gives math.inf."""
    plant = Plant(parameters, oscillator_phase=phase)
    period = plant.period
    target = parameters.divide * parameters.reference_hz
    controls = plant.lock(band, icp)
    plant.cycle({**controls, "en_pfd": False}, fall=controls)
    for _ in range(300):
        plant.cycle(controls)

    # STANDBY
    standby = {**controls, "hold": True, "en_vco": False, "en_div": False, "rst_b": False, "en_cp": False,
               "en_buf": False, "en_pfd": not pfd_in_reset}
    plant.cycle(standby)
    plant.idle(round(standby_s / period) - 1)

    # EXIT: oscillator, dividers and pump on at once, the divide-by-15 released just after the first
    # reference edge with the oscillator settled, and the detector half a period after that edge
    leaving = {**controls, "rst_b": False, "en_pfd": not pfd_in_reset}
    release = math.ceil(max(parameters.oscillator_start_s, PUMP_START_S) / period) + 1
    frequencies, first, settled = [], None, 0
    for k in range(limit_cycles):
        if k < release:
            edges = plant.cycle(leaving)
        elif k == release:
            edges = plant.cycle({**leaving, "rst_b": True}, fall={"en_pfd": True})
        else:
            edges = plant.cycle(controls)
        if first is None and edges and k > release:
            first = edges[0] if edges[0] < period / 2 else edges[0] - period
        frequencies.append(plant.mean_frequency)
        if abs(plant.mean_frequency / target - 1) > RELOCK_TOLERANCE_PPM * 1e-6:
            settled = k + 1
        elif k + 1 - settled >= hold_cycles:
            return settled * period, first, frequencies
    return math.inf, first, frequencies


def relock(parameters, pfd_in_reset=True, phases=16, standby_s=STANDBY_S):
    """Worst relock time from standby exit to within 20 ppm of the target, over the codes that
    calibration gives and the oscillator's start phase over one divide-by-2 period.

    The exit state holds standby_s of vctrl and tail droop. With pfd_in_reset False the detector runs
    through standby and keeps the stale UP of the reference. The first fb error, and with it the
    relock time, jumps where a divide-by-2 edge passes the release of rst_b, so the sweep is refined by
    bisection on each side of the largest jump.
    """
    checked_parameters(parameters).require("oscillator_start_s", "standby")
    target = parameters.divide * parameters.reference_hz
    codes = sorted((band, icp) for band, icp, ok in calibrate(parameters, target) if ok)
    if not codes:
        raise ValueError("calibration fails at the target, so there is no relock")
    cases = []

    def run(band, icp, phase):
        seconds, first, _ = relock_run(parameters, band, icp, phase, pfd_in_reset, standby_s)
        if first is None:
            raise ValueError(f"no fb edge after standby exit (band {band}, start phase {phase})")
        case = {"band": band, "icp": icp, "release_phase": phase / 2, "relock_s": seconds, "first_error_s": first}
        cases.append(case)
        return case

    for band, icp in codes:
        sweep = [run(band, icp, 2.0 * k / phases) for k in range(phases)]
        errors = [case["first_error_s"] for case in sweep]
        jump = max(range(phases), key=lambda k: errors[k] - errors[k - 1])
        low, high = 2.0 * (jump - 1) / phases, 2.0 * jump / phases
        if jump == 0:
            low -= 2.0
        for _ in range(6):
            middle = (low + high) / 2
            case = run(band, icp, middle % 2.0)
            if case["first_error_s"] > (errors[jump] + errors[jump - 1]) / 2:
                high = middle
            else:
                low = middle
    worst = max(cases, key=lambda case: case["relock_s"])
    return {**worst, "cases": cases}


# AGREEMENT

def model_error(model_errors, transistor_errors):
    """Largest cycle-by-cycle difference of two phase-step responses, in % of the transistors' first error."""
    model = np.asarray(model_errors, dtype=float)
    transistors = np.asarray(transistor_errors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1 or len(model) != len(transistors) or len(model) < 2:
        raise ValueError("the two responses must be lists of the same length, two or more cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("a response holds nan or inf")
    if transistors[0] == 0:
        raise ValueError("the transistors' first error is zero, so there is no step to compare")
    return float(100 * np.max(np.abs(model - transistors)) / abs(transistors[0]))
