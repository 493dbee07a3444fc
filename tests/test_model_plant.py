import json
import math
from pathlib import Path

import pytest

from model import calibration, loop, parameters
from model.parameters import ParameterError, Parameters
from model.plant import BIAS_START_S, OFF, Plant

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
PERIOD = 10e-9


def nominal(**changes):
    data = json.loads(NOMINAL.read_text())
    for section, values in changes.items():
        data[section].update(values)
    return Parameters.from_dict(data)


def charge(plant):
    """Charge on the filter's capacitors, the vctrl load included."""
    pump, c1, vctrl, _ = plant.nodes
    values = plant.parameters.filter
    return values.c2_f * pump + values.c1_f * c1 + (values.c3_f + plant.parameters.vctrl_load_f) * vctrl


def counting(band=30, preset=2):
    return {**OFF, "band": band, "preset": preset, "en_bias": True, "en_vco": True, "en_div": True, "rst_b": True}


def run(plant, controls, cycles):
    edges = []
    for _ in range(cycles):
        start = plant.time
        edges += [start + time for time in plant.cycle(controls)]
    return edges


# OSCILLATOR AND DIVIDERS

def test_count_at_the_middle_preset():
    found = parameters.load(NOMINAL)
    plant = Plant(found)
    run(plant, counting(), 1200)
    assert plant.vctrl == pytest.approx(0.9, abs=1e-4)
    edges = run(plant, counting(), 4096)
    expected = 4096 * found.tank().frequency(30, 0.9) / 3e9
    assert abs(len(edges) - expected) <= 1
    assert plant.mean_frequency == pytest.approx(found.tank().frequency(30, 0.9), rel=1e-7)


def test_no_edges_before_bias_and_oscillator_start():
    found = parameters.load(NOMINAL)
    plant = Plant(found)
    edges = run(plant, counting(), 700)
    start = BIAS_START_S + found.oscillator_start_s
    assert edges and min(edges) > start
    assert min(edges) < start + 2 * PERIOD


def test_no_edges_without_divider_enable():
    plant = Plant(parameters.load(NOMINAL))
    assert run(plant, {**counting(), "en_div": False}, 700) == []
    assert plant.frequency > 2.9e9


def test_first_edge_after_release_on_the_divide_by_2():
    """The first fb edge comes 15 divide-by-2 periods and release_s after the first divide-by-2 edge that
    follows rst_b, and that edge falls anywhere within one divide-by-2 period."""
    found = parameters.load(NOMINAL)
    firsts = []
    for phase in [k / 8 for k in range(16)]:
        plant = Plant(found, oscillator_phase=phase)
        run(plant, {**counting(), "rst_b": False}, 1200)
        edges = plant.cycle(counting())
        edges += [PERIOD + time for time in plant.cycle(counting())]
        half = 2 / plant.frequency
        firsts.append(edges[0] - 15 * half - found.divider_release_s)
        assert len(edges) == 1
    assert min(firsts) > 0 and max(firsts) <= 2 / 3e9 * 1.001
    assert max(firsts) - min(firsts) > 0.85 * 2 / 3e9


def test_band_settling_after_the_top_bit():
    found = parameters.load(NOMINAL)
    plant = Plant(found)
    run(plant, counting(band=31), 1200)
    run(plant, counting(band=32), 2)
    early = plant.mean_frequency
    run(plant, counting(band=32), 29)
    final = found.tank().frequency(32, 0.9)
    assert abs(early / final - 1) > 1e-3
    assert plant.mean_frequency == pytest.approx(final, rel=1e-5)


def test_preset_settles_in_four_microseconds():
    plant = Plant(parameters.load(NOMINAL))
    run(plant, counting(preset=2), 1200)
    run(plant, counting(preset=4), 100)
    assert plant.vctrl < 1.45 - 0.05
    run(plant, counting(preset=4), 300)
    assert plant.vctrl == pytest.approx(1.45, abs=1e-3)


# DETECTOR AND PUMP

@pytest.mark.parametrize("error", [1e-9, -1e-9, 0.2e-9])
def test_charge_of_one_compare(error):
    """UP from the reference edge, DN from the fb edge, both for reset_s after the later one."""
    found = nominal(pump={"leakage_a": 0.0})
    plant = Plant(found)
    controls = plant.lock(30, 11, error)
    before = charge(plant)
    edges = plant.cycle({**controls, "en_pfd": False}, fall=controls)
    edges += [PERIOD + time for time in plant.cycle(controls)]
    compared = [edge - PERIOD for edge in edges if abs(edge - PERIOD) < PERIOD / 2]
    following = [edge for edge in edges if edge >= 1.5 * PERIOD]
    assert len(compared) == 1 and len(edges) == 1 + len(following)
    measured = compared[0]
    assert measured == pytest.approx(error, abs=1e-12)
    current, mismatch, reset = found.pump_current_a[11], found.pump_mismatch, found.pfd_reset_s
    up = current * (1 + mismatch / 2) * (max(measured, 0) + reset)
    down = current * (1 - mismatch / 2) * (max(-measured, 0) + reset + sum(2 * PERIOD - edge for edge in following))
    assert charge(plant) - before == pytest.approx(up - down, rel=1e-6)


def test_late_feedback_speeds_the_oscillator_up():
    plant = Plant(parameters.load(NOMINAL))
    controls = plant.lock(30, 11, 0.1e-9)
    start = plant.frequency
    plant.cycle({**controls, "en_pfd": False}, fall=controls)
    plant.cycle(controls)
    assert plant.vctrl > plant.tank.vctrl_for(30, 3e9)
    assert plant.frequency > start


def test_static_offset_cancels_mismatch_and_leakage():
    """In lock the early DN pulse must return the reset pulse's mismatch charge and the leakage."""
    found = parameters.load(NOMINAL)
    plant = Plant(found)
    controls = plant.lock(30, 11, 0.0)
    plant.cycle({**controls, "en_pfd": False}, fall=controls)
    run(plant, controls, 2500)
    current, mismatch = found.pump_current_a[11], found.pump_mismatch
    expected = -(mismatch * current * found.pfd_reset_s + found.pump_leakage_a * PERIOD) \
        / (current * (1 - mismatch / 2))
    assert plant.phase_error == pytest.approx(expected, rel=0.02)
    assert expected < -3e-12


def test_phase_error_reads_the_next_edge():
    plant = Plant(parameters.load(NOMINAL))
    controls = plant.lock(30, 11, 0.3e-9)
    plant.cycle({**controls, "en_pfd": False}, fall=controls)
    assert plant.phase_error == pytest.approx(0.3e-9, abs=1e-13)
    edges = plant.cycle(controls)
    assert edges[0] == pytest.approx(0.3e-9, abs=1e-12)


# STANDBY

def standby(controls, detector):
    return {**controls, "hold": True, "en_vco": False, "en_div": False, "rst_b": False, "en_cp": False,
            "en_buf": False, "en_pfd": detector}


def test_standby_droop_and_held_tail():
    found = parameters.load(NOMINAL)
    plant = Plant(found)
    controls = plant.lock(30, 11)
    plant.cycle({**controls, "en_pfd": False}, fall=controls)
    run(plant, controls, 20)
    plant.cycle(standby(controls, False))
    plant.idle(999)
    level = plant.vctrl
    plant.idle(99000)
    assert plant.vctrl - level == pytest.approx(found.vctrl_leak_v_per_s * 0.99e-3, rel=1e-3)
    assert plant.tail_droop_v == pytest.approx(found.tail_leak_v_per_s * 1e-3, rel=1e-3)
    assert plant.frequency == 0.0

    run(plant, {**controls, "rst_b": False, "en_pfd": False}, 31)
    pulled = found.frequency_per_tail_v * found.tail_leak_v_per_s * 1e-3
    expected = found.tank().frequency(30, plant.vctrl) + pulled * math.exp(-(plant.now - plant.tail_since)
                                                                          / found.oscillator_start_s)
    assert plant.frequency == pytest.approx(expected, abs=50.0)
    assert pulled < 0


def test_stale_up_from_a_detector_left_running():
    found = parameters.load(NOMINAL)
    levels = {}
    for detector in (False, True):
        plant = Plant(found)
        controls = plant.lock(30, 11)
        plant.cycle({**controls, "en_pfd": False}, fall=controls)
        run(plant, controls, 20)
        plant.cycle(standby(controls, detector))
        plant.idle(1000)
        start = plant.vctrl
        run(plant, {**controls, "rst_b": False, "en_pfd": detector}, 31)
        levels[detector] = plant.vctrl - start
    assert abs(levels[False]) < 1e-4
    assert levels[True] > 0.3


def test_idle_refuses_a_running_oscillator():
    plant = Plant(parameters.load(NOMINAL))
    plant.lock(30, 11)
    with pytest.raises(ValueError):
        plant.idle(10)


# INPUTS

@pytest.mark.parametrize("change", [{"band": 64}, {"band": -1}, {"icp": 16}, {"preset": 5}, {"preset": 1.0},
                                    {"en_vco": 2}, {"hold": 1.0}, {"rst_b": None}, {"spare": True}])
def test_garbled_controls_fail(change):
    plant = Plant(parameters.load(NOMINAL))
    with pytest.raises(ValueError):
        plant.cycle({**counting(), **change})


def test_missing_control_and_garbled_fall_fail():
    plant = Plant(parameters.load(NOMINAL))
    controls = counting()
    del controls["en_buf"]
    with pytest.raises(ValueError):
        plant.cycle(controls)
    with pytest.raises(ValueError):
        plant.cycle(counting(), fall={"en_pfd": True, "spare": 1})
    with pytest.raises(ValueError):
        plant.cycle(counting(), fall=[("en_pfd", True)])


def test_plant_refuses_a_temperature_without_a_tank_entry():
    with pytest.raises(ParameterError):
        Plant(parameters.load(NOMINAL), temperature=105.0)


def test_lock_refuses_an_unreachable_band_and_a_large_step():
    plant = Plant(parameters.load(NOMINAL))
    with pytest.raises(ValueError):
        plant.lock(0, 11)
    with pytest.raises(ValueError):
        plant.lock(30, 11, 6e-9)


# THE CONTROLLER'S SEQUENCE

def start_up(plant):
    """Bias, oscillator, band search and gain calibration on the plant's own counts, then close as the
    controller does. Returns (band, icp) or None when band search fails."""
    controls = {**OFF, "en_bias": True}
    run(plant, controls, 1000)
    controls = counting(band=32)
    run(plant, controls, 2000)

    def count(band, preset, window, settle):
        nonlocal controls
        controls = counting(band=band, preset=preset)
        run(plant, controls, settle)
        return len(run(plant, controls, window))

    band, ok, _ = calibration.band_search(lambda code: count(code, 2, calibration.SEARCH_CYCLES, 200))
    if not ok:
        return None
    counts = [count(band, preset, calibration.GAIN_CYCLES, 500) for preset in range(5)]
    _, _, icp, ok = calibration.gain_calibration(counts)
    assert ok
    controls = {**controls, "icp": icp, "en_cp": True, "rst_b": False}
    run(plant, controls, 30)
    controls = {**controls, "preset": None, "rst_b": True}
    plant.cycle(controls, fall={"en_pfd": True})
    run(plant, {**controls, "en_pfd": True}, 800)
    return band, icp


def test_start_up_locks_on_the_codes_of_the_arithmetic():
    found = parameters.load(NOMINAL)
    plant = Plant(found)
    band, icp = start_up(plant)
    assert (band, icp, True) in loop.calibrate(found, 3e9)
    assert plant.vctrl == pytest.approx(found.tank().vctrl_for(band, 3e9), abs=1e-3)
    assert abs(plant.phase_error) < 10e-12


def test_start_up_on_a_target_that_no_band_reaches():
    plant = Plant(parameters.load(NOMINAL), capacitance_offset_f=-0.6e-12)
    assert start_up(plant) is None


def test_plant_needs_a_parameter_set():
    with pytest.raises(ValueError):
        Plant(json.loads(NOMINAL.read_text()))
    with pytest.raises(ValueError):
        Plant(parameters.load(NOMINAL), capacitance_offset_f=float("nan"))
