import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import loop, parameters
from model.parameters import Parameters

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
P = np.polynomial.polynomial


def nominal(**changes):
    data = json.loads(NOMINAL.read_text())
    for section, values in changes.items():
        if isinstance(values, dict):
            data[section].update(values)
        else:
            data[section] = values
    return Parameters.from_dict(data)


# OPEN LOOP

def test_second_order_loop_matches_the_textbook():
    """Z = R1 + 1/(s C1): |L| = K sqrt(1 + (w tau)^2) / w^2 with K = Icp Kvco / (N C1), tau = R1 C1."""
    found = nominal(filter={"c2_f": 0.0, "c3_f": 0.0, "r3_ohm": 0.0}, vctrl_load_f=0.0,
                    varactor_bias={"pole_hz": 6e6, "zero_hz": 6e6})
    kvco, icp = 30e6, 9
    gain = found.pump_current_a[icp] * kvco / (found.divide * found.filter.c1_f)
    tau = found.filter.r1_ohm * found.filter.c1_f
    unity = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    frequency, margin = loop.margins(found, kvco, icp, delay=False)
    assert frequency == pytest.approx(unity / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(unity * tau)), abs=1e-4)


def test_sampling_delay_costs_half_a_period_of_phase():
    found = parameters.load(NOMINAL)
    without = loop.margins(found, 30e6, 9, delay=False)
    with_delay = loop.margins(found, 30e6, 9)
    assert with_delay[0] == pytest.approx(without[0], rel=1e-9)
    lost = 360 * without[0] / (2 * found.reference_hz)
    assert without[1] - with_delay[1] == pytest.approx(lost, rel=1e-6)


def test_bias_doublet_and_vctrl_load_cost_margin():
    found = parameters.load(NOMINAL)
    plain = nominal(varactor_bias={"pole_hz": 6e6, "zero_hz": 6e6}, vctrl_load_f=0.0)
    assert loop.margins(found, 30e6, 9)[1] < loop.margins(plain, 30e6, 9)[1] - 3


def test_nominal_loop_near_the_filter_design():
    # 250 uA x 30 MHz/V gives about 1.13 MHz. The filter's 67 degrees left out the bias doublet.
    frequency, margin = loop.margins(parameters.load(NOMINAL), 30e6, 9)
    assert 1.0e6 < frequency < 1.3e6
    assert 55 < margin < 67


def test_loop_gain_scales_with_kvco():
    found = parameters.load(NOMINAL)
    ratio = loop.open_loop(found, 40e6, 9, 1e6) / loop.open_loop(found, 20e6, 9, 1e6)
    assert ratio == pytest.approx(2.0)


@pytest.mark.parametrize("kvco, icp, frequency", [(-30e6, 9, 1e6), (float("nan"), 9, 1e6), (30e6, 16, 1e6),
                                                  (30e6, 9.0, 1e6), (30e6, 9, -1e6), (30e6, 9, float("nan")),
                                                  (30e6, 9, [])])
def test_garbled_open_loop_fails(kvco, icp, frequency):
    with pytest.raises(ValueError):
        loop.open_loop(parameters.load(NOMINAL), kvco, icp, frequency)


def test_open_loop_needs_parameters():
    with pytest.raises(ValueError):
        loop.open_loop({"vdd": 1.8}, 30e6, 9, 1e6)


# EVALUATE

def test_worst_bandwidth_in_both_orders():
    assert loop.worst_bandwidth([1.0, 1.5]) == loop.worst_bandwidth([1.5, 1.0]) == 1.5
    assert loop.worst_bandwidth([0.85, 1.5]) == loop.worst_bandwidth([1.5, 0.85]) == 0.85
    assert loop.worst_bandwidth([0.7, 1.55]) == loop.worst_bandwidth([1.55, 0.7]) == 0.7
    assert loop.worst_bandwidth([1.7, 0.9]) == loop.worst_bandwidth([0.9, 1.7]) == 1.7
    for garbled in ([], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            loop.worst_bandwidth(garbled)


def test_evaluate_nominal():
    found = loop.evaluate(parameters.load(NOMINAL))
    assert found["ok"] and not found["failures"]
    assert {case["lock_hz"] for case in found["cases"]} == set(loop.LOCK_POINTS_HZ)
    assert found["bandwidth_mhz"] in (found["bandwidth_min_mhz"], found["bandwidth_max_mhz"])
    assert 0.8 < found["bandwidth_min_mhz"] <= found["bandwidth_max_mhz"] < 1.6
    assert found["phase_margin_deg"] == min(case["phase_margin_deg"] for case in found["cases"])
    assert found["kvco_ratio_min"] == min(case["kvco_ratio"] for case in found["cases"])
    for case in found["cases"]:
        tank = parameters.load(NOMINAL).tank()
        assert tank.frequency(case["band"], case["vctrl_v"]) == pytest.approx(case["lock_hz"], abs=10)


def test_count_rounding_gives_both_pump_codes():
    codes = loop.calibrate(parameters.load(NOMINAL), 3.0e9)
    assert {icp for _, icp, _ in codes} == {13, 14}
    assert {band for band, _, _ in codes} == {30}


def with_drift(shift_f):
    data = json.loads(NOMINAL.read_text())
    entry = data["tank"][0]
    data["tank"] += [{**entry, "temperature": -40.0, "fixed_f": entry["fixed_f"] - shift_f},
                     {**entry, "temperature": 105.0, "fixed_f": entry["fixed_f"] + shift_f}]
    return Parameters.from_dict(data)


def test_calibration_at_one_end_run_at_the_other():
    found = with_drift(1.5e-15)
    result = loop.evaluate(found)
    crossed = [case for case in result["cases"] if case["calibrated_at"] != case["run_at"]]
    assert len({(case["lock_hz"], case["calibrated_at"]) for case in crossed}) == 6
    for case in crossed:
        calibrated, run = found.tank(case["calibrated_at"]), found.tank(case["run_at"])
        level = calibrated.vctrl_for(case["band"], case["lock_hz"])
        low = max(v for v in found.presets_v if v <= level)
        high = min(v for v in found.presets_v if v >= level)
        chord = (calibrated.frequency(case["band"], high) - calibrated.frequency(case["band"], low)) / (high - low)
        expected = run.kvco(case["band"], run.vctrl_for(case["band"], case["lock_hz"])) / chord
        assert case["kvco_ratio"] == pytest.approx(expected)
    ratios = [case["kvco_ratio"] for case in crossed]
    assert min(ratios) < 1 < max(ratios)
    assert result["kvco_ratio_min"] <= min(ratios) and result["kvco_ratio_max"] >= max(ratios)
    assert result["ok"]


def test_drift_beyond_the_varactor_fails():
    result = loop.evaluate(with_drift(20e-15))
    assert not result["ok"]
    assert any("run at" in failure for failure in result["failures"])


def test_unreachable_target_fails():
    result = loop.evaluate(nominal(tank=[{**json.loads(NOMINAL.read_text())["tank"][0], "fixed_f": 1.8e-12}]))
    assert not result["ok"]
    assert any("3.075 GHz" in failure and "calibration fails" in failure for failure in result["failures"])


# PHASE STEP

def error_response(found, kvco, icp, times):
    """Phase error after a unit step, 1 / (s (1 + L(s))), with the delay as a second-order Pade."""
    values = found.filter
    c3, g3 = values.c3_f + found.vctrl_load_f, 1 / values.r3_ohm
    pump = [0, values.c2_f + values.c1_f, values.c2_f * values.r1_ohm * values.c1_f]   # times 1 + s R1 C1
    series = [1, values.r1_ohm * values.c1_f]
    denominator = P.polysub(P.polymul(P.polyadd(pump, P.polymul([g3], series)), [g3, c3]),
                            P.polymul([g3 * g3], series))
    numerator = P.polymul([g3], series)
    numerator = P.polymul(numerator, [1, 1 / (2 * math.pi * found.bias_zero_hz)])
    denominator = P.polymul(denominator, [1, 1 / (2 * math.pi * found.bias_pole_hz)])
    numerator = P.polymul(numerator, [found.pump_current_a[icp] * kvco / found.divide])
    denominator = P.polymul(denominator, [0, 1])
    delay = 0.5 / found.reference_hz
    numerator = P.polymul(numerator, [1, -delay / 2, delay * delay / 12])
    denominator = P.polymul(denominator, [1, delay / 2, delay * delay / 12])

    # In s the coefficients span about 60 decades, which the solver can't take. With s = w0 p and time
    # w0 t, where w0 is the reference's angular frequency, they span a few.
    scale = 2 * math.pi * found.reference_hz
    powers = scale ** np.arange(len(denominator))
    numerator = np.pad(numerator, (0, len(denominator) - len(numerator))) * powers
    denominator = denominator * powers
    closed = P.polymul(P.polyadd(denominator, numerator), [0, 1])
    system = signal.lti(denominator[::-1] / closed[-1], closed[::-1] / closed[-1])
    return signal.impulse(system, T=scale * np.asarray(times))[1]


def test_small_step_follows_the_linear_loop():
    found = nominal(pump={"mismatch": 0.0, "leakage_a": 0.0})
    tank = found.tank()
    kvco = tank.kvco(30, tank.vctrl_for(30, 3e9))
    response = loop.phase_step(found, 30, 11, 5e-12, 150)
    expected = error_response(found, kvco, 11, (np.arange(150) + 0.5) / found.reference_hz)
    assert response[0] == pytest.approx(5e-12, abs=1e-16)
    assert np.max(np.abs(response / 5e-12 - expected)) < 0.05
    assert min(response) < -0.05 * 5e-12


def test_step_of_either_sign_decays_to_the_static_offset():
    found = parameters.load(NOMINAL)
    current, mismatch = found.pump_current_a[11], found.pump_mismatch
    static = -(mismatch * current * found.pfd_reset_s + found.pump_leakage_a / found.reference_hz) \
        / (current * (1 - mismatch / 2))
    for error in (0.2e-9, -0.2e-9):
        response = loop.phase_step(found, 30, 11, error, 400)
        assert response[0] == pytest.approx(error, abs=1e-15)
        assert abs(response[-1] - static) < 0.01 * abs(error)


@pytest.mark.parametrize("cycles, error", [(0, 1e-10), (10.0, 1e-10), (10, 6e-9), (10, float("nan"))])
def test_garbled_step_fails(cycles, error):
    with pytest.raises(ValueError):
        loop.phase_step(parameters.load(NOMINAL), 30, 11, error, cycles)


# RELOCK

def test_relock_run_and_the_stale_up():
    found = parameters.load(NOMINAL)
    reset, first, frequencies = loop.relock_run(found, 30, 11, 0.5)
    stale, _, _ = loop.relock_run(found, 30, 11, 0.5, pfd_in_reset=False)
    assert 0.3e-6 < reset < stale < 10e-6
    assert found.divider_release_s < first < found.divider_release_s + 2 / 3e9
    assert frequencies[0] == 0.0


def test_relock_finds_the_largest_first_error():
    found = parameters.load(NOMINAL)
    result = loop.relock(found, phases=4)
    errors = [case["first_error_s"] for case in result["cases"]]
    assert max(errors) > found.divider_release_s + 0.97 * 2 / 3e9
    assert result["relock_s"] == max(case["relock_s"] for case in result["cases"])
    assert result["relock_s"] < 3.5e-6


# AGREEMENT

def test_model_error_known_answer_in_both_orders():
    assert loop.model_error([1e-10, 0.5e-10, 0.2e-10], [1e-10, 0.6e-10, 0.1e-10]) == pytest.approx(10.0)
    assert loop.model_error([1e-10, 0.6e-10, 0.1e-10], [1e-10, 0.5e-10, 0.2e-10]) == pytest.approx(10.0)
    assert loop.model_error([-2e-10, -1e-10], [-2e-10, -1.5e-10]) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [([1.0, 0.5], [1.0, 0.5, 0.2]), ([1.0], [1.0]),
                                                ([1.0, float("nan")], [1.0, 0.5]), ([1.0, 0.5], [0.0, 0.5]),
                                                ([[1.0, 0.5]], [[1.0, 0.5]])])
def test_garbled_responses_fail(model, transistors):
    with pytest.raises(ValueError):
        loop.model_error(model, transistors)


def test_analyses_need_a_parameter_set():
    raw = json.loads(NOMINAL.read_text())
    for call in (lambda: loop.evaluate(raw), lambda: loop.relock(raw), lambda: loop.phase_step(raw, 30, 11, 1e-10, 5),
                 lambda: loop.margins(raw, 30e6, 9)):
        with pytest.raises(ValueError):
            call()
