import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise, parameters
from model.parameters import Parameters

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
CARRIER = 3e9


def nominal(**changes):
    data = json.loads(NOMINAL.read_text())
    for section, values in changes.items():
        data[section].update(values)
    return Parameters.from_dict(data)


# INTEGRATION

def test_flat_density_integrates_to_its_closed_form():
    frequency = np.geomspace(1e4, 50e6, 50)
    found = noise.integrated_jitter(frequency, np.full(50, -100.0), CARRIER)
    expected = math.sqrt(2 * 1e-10 * (50e6 - 1e4)) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(5.30e-12, rel=1e-3)


def test_one_over_f_squared_integrates_to_its_closed_form():
    frequency = np.geomspace(1e4, 50e6, 7)
    ssb = -110 + 20 * np.log10(1e6 / frequency)
    expected = math.sqrt(2 * 1e-11 * 1e12 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, ssb, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_doubling_the_density_raises_jitter_by_root_two():
    frequency = np.geomspace(1e4, 50e6, 40)
    ssb = -120 + 30 * np.log10(1e5 / frequency)
    once = noise.integrated_jitter(frequency, ssb, CARRIER)
    twice = noise.integrated_jitter(frequency, ssb + 10 * math.log10(2), CARRIER)
    assert twice / once == pytest.approx(math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [([1e4, 1e5], [1e-10]), ([1e4, 1e5], [1e-10, -1e-12]),
                                                ([1e5, 1e4], [1e-10, 1e-10]), ([0.0, 1e4], [1e-10, 1e-10]),
                                                ([1e4, 1e5], [1e-10, float("nan")]), ([1e4], [1e-10])])
def test_garbled_density_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


# LOOP NOISE

def test_nominal_jitter_by_source():
    total, parts = noise.jitter(parameters.load(NOMINAL), 30, 11)
    assert set(parts) == {"oscillator", "pump", "filter", "reference"}
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
    assert 0.2e-12 < total < 1.5e-12
    assert all(value > 0 for value in parts.values())


def test_loop_high_passes_the_oscillator():
    found = parameters.load(NOMINAL)
    _, parts = noise.jitter(found, 30, 11)
    frequency = np.geomspace(1e4, 50e6, 400)
    free = noise.integrated_jitter(frequency, -115 + 20 * np.log10(1e6 / frequency)
                                   + 10 * np.log10(1 + 2e5 / frequency), CARRIER)
    above = noise.integrated_jitter(frequency[frequency > 3e6], -115 + 20 * np.log10(1e6 / frequency[frequency > 3e6]),
                                    CARRIER)
    assert above < parts["oscillator"] < 0.5 * free


@pytest.mark.parametrize("change, source", [({"oscillator_dbc_1mhz": -115.0 + 10 * math.log10(2)}, "oscillator"),
                                            ({"reference_dbc": -150.0 + 10 * math.log10(2)}, "reference"),
                                            ({"pump_a2_per_hz": [[1e3, 2 * 1.071e-20], [1e9, 2 * 1.071e-20]]},
                                             "pump")])
def test_doubling_a_source(change, source):
    total, parts = noise.jitter(parameters.load(NOMINAL), 30, 11)
    doubled_total, doubled = noise.jitter(nominal(noise=change), 30, 11)
    assert doubled[source] == pytest.approx(math.sqrt(2) * parts[source], rel=1e-9)
    for other in parts:
        if other != source:
            assert doubled[other] == pytest.approx(parts[other], rel=1e-12)
    assert doubled_total ** 2 == pytest.approx(total ** 2 + parts[source] ** 2, rel=1e-9)


def test_floor_of_a_flat_pump_is_its_inband_level():
    # with the reference far below it, the floor is L = (2 pi N / Icp)^2 S (reset + offset) / T / 2
    found = nominal(noise={"pump_a2_per_hz": [[1e3, 1e-20], [1e9, 1e-20]], "reference_dbc": -250.0})
    at_offset, floor = noise.floors(found, 30, 11)
    tank = found.tank()
    kvco = tank.kvco(30, tank.vctrl_for(30, CARRIER))
    current = found.pump_current_a[11]
    offset = abs(found.pump_mismatch * current * found.pfd_reset_s + found.pump_leakage_a / found.reference_hz) / current
    density = 1e-20 * (found.pfd_reset_s + offset) * found.reference_hz
    expected = 10 * math.log10((2 * math.pi * found.divide / current) ** 2 * density / 2)
    assert kvco > 0
    assert floor == pytest.approx(expected, abs=0.01)
    assert at_offset["pump"] == pytest.approx(expected, abs=0.5)   # the closed loop peaks a little in band
    assert set(at_offset) == {"oscillator", "pump", "filter", "reference"}


def test_without_the_oscillator_the_loop_sources_remain():
    whole, parts = noise.jitter(parameters.load(NOMINAL), 30, 11)
    found = nominal(noise={"oscillator_dbc_1mhz": None, "oscillator_flicker_corner_hz": None})
    total, loop_parts = noise.jitter(found, 30, 11)
    assert set(loop_parts) == {"pump", "filter", "reference"}
    for name, value in loop_parts.items():
        assert value == pytest.approx(parts[name], rel=1e-12)
    assert total ** 2 == pytest.approx(whole ** 2 - parts["oscillator"] ** 2, rel=1e-9)
    assert noise.floors(found, 30, 11)[1] == pytest.approx(noise.floors(parameters.load(NOMINAL), 30, 11)[1])


def test_half_an_oscillator_entry_is_refused():
    with pytest.raises(parameters.ParameterError):
        nominal(noise={"oscillator_dbc_1mhz": None})


def test_floor_follows_the_pump():
    _, floor = noise.floors(parameters.load(NOMINAL), 30, 11)
    _, doubled = noise.floors(nominal(noise={"pump_a2_per_hz": [[1e3, 2 * 1.071e-20], [1e9, 2 * 1.071e-20]]}), 30, 11)
    assert floor < doubled < floor + 10 * math.log10(2) + 1e-9


def test_resistor_noise_follows_temperature():
    data = json.loads(NOMINAL.read_text())
    found = Parameters.from_dict(data)
    _, cold = noise.jitter(found, 30, 11)
    data["temperature"] = data["tank"][0]["temperature"] = 4 * 300.15 - 273.15
    _, hot = noise.jitter(Parameters.from_dict(data), 30, 11)
    assert hot["filter"] / cold["filter"] == pytest.approx(math.sqrt(4 * 300.15 / 300.15), rel=1e-9)


def test_pump_table_must_cover_the_band():
    with pytest.raises(ValueError):
        noise.jitter(nominal(noise={"pump_a2_per_hz": [[1e5, 1e-22], [1e9, 1e-22]]}), 30, 11)


def test_garbled_jitter_input_fails():
    found = parameters.load(NOMINAL)
    with pytest.raises(ValueError):
        noise.jitter(found, 0, 11)
    with pytest.raises(ValueError):
        noise.jitter(found, 30, 16)
    with pytest.raises(ValueError):
        noise.jitter(json.loads(NOMINAL.read_text()), 30, 11)
