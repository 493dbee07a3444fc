import json
import math
from pathlib import Path

import pytest

from model import parameters
from model.parameters import ParameterError, Parameters

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
BAND_30_GHZ = (2.9764, 2.9852, 2.9983, 3.0054, 3.0086)     # typical corner, 27 °C, at the presets


def nominal_data():
    return json.loads(NOMINAL.read_text())


def with_temperatures(data, shifts):
    """The nominal tank plus entries whose fixed capacitance moves by shifts {°C: F}."""
    entry = data["tank"][0]
    for temperature, shift in shifts.items():
        data["tank"].append({**entry, "temperature": temperature, "fixed_f": entry["fixed_f"] + shift})
    return Parameters.from_dict(data)


# LOADING

def test_nominal_set_loads():
    found = parameters.load(NOMINAL)
    assert found.corner == "tt" and found.divide == 30
    assert found.pump_current_a[11] == pytest.approx(310e-6)
    assert "not a measurement" in found.generated_by


def test_missing_file_and_bad_json_fail(tmp_path):
    with pytest.raises(ParameterError):
        parameters.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"vdd\": 1.8,")
    with pytest.raises(ParameterError):
        parameters.load(garbled)


def change(data, path, value):
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return data


@pytest.mark.parametrize("path, value", [
    (("vdd",), KeyError),
    (("noise", "reference_dbc"), KeyError),
    (("tank", 0, "unit_f"), KeyError),
    (("vdd",), "1.8"),
    (("vdd",), float("nan")),
    (("vdd",), True),
    (("reference_hz",), float("inf")),
    (("filter", "c1_f"), -3.6e-11),
    (("filter", "c2_f"), -1e-15),
    (("vctrl_load_f",), -1e-15),
    (("tank", 0, "fixed_f"), -1e-12),
    (("pump", "current_a"), [25e-6] * 15),
    (("pump", "current_a"), [25e-6] * 15 + [None]),
    (("presets_v",), [0.35, 0.625, 0.9, 1.175]),
    (("presets_v",), [0.35, 0.9, 0.625, 1.175, 1.45]),
    (("tank", 0, "varactor_f"), [1e-14, 2e-14, 3e-14, 4e-14, 5e-14]),
    (("tank", 0, "varactor_f"), [5e-14, 4e-14, 3e-14, 2e-14]),
    (("tank", 0, "temperature"), 30.0),
    (("divide",), 15),
    (("divide",), 30.0),
    (("noise", "pump_a2_per_hz"), [[1e6, 1e-22], [1e4, 1e-22]]),
    (("noise", "pump_a2_per_hz"), [[1e6]]),
    (("pump", "mismatch"), 2.5),
    (("generated_by",), ""),
])
def test_garbled_set_fails(path, value):
    with pytest.raises(ParameterError):
        Parameters.from_dict(change(nominal_data(), path, value))


@pytest.mark.parametrize("where", [(), ("pump",), ("tank", 0), ("standby",)])
def test_unknown_key_fails(where):
    data = nominal_data()
    target = data
    for key in where:
        target = target[key]
    target["spare"] = 1.0
    with pytest.raises(ParameterError, match="unknown key"):
        Parameters.from_dict(data)


def test_two_entries_at_one_temperature_fail():
    data = nominal_data()
    data["tank"].append(dict(data["tank"][0]))
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


# TANK

def test_band_30_reproduces_the_typical_corner():
    tank = parameters.load(NOMINAL).tank()
    for level, expected in zip(tank.varactor_v, BAND_30_GHZ):
        assert tank.frequency(30, level) == pytest.approx(expected * 1e9, abs=10e3)


def test_band_step_and_direction():
    tank = parameters.load(NOMINAL).tank()
    step = tank.frequency(30, 0.9) - tank.frequency(31, 0.9)
    assert 7.5e6 <= step <= 9e6
    assert tank.frequency(0, 0.9) > tank.frequency(63, 0.9)


def test_kvco_is_the_derivative():
    tank = parameters.load(NOMINAL).tank()
    for level in (0.5, 0.7, 1.0, 1.3):
        slope = (tank.frequency(30, level + 1e-6) - tank.frequency(30, level - 1e-6)) / 2e-6
        assert tank.kvco(30, level) == pytest.approx(slope, rel=1e-5)
        assert tank.kvco(30, level) > 0


def test_kvco_at_a_knot_and_beyond_the_curve():
    tank = parameters.load(NOMINAL).tank()
    below, above = tank.kvco(30, 0.9 - 1e-9), tank.kvco(30, 0.9 + 1e-9)
    assert tank.kvco(30, 0.9) == pytest.approx((below + above) / 2, rel=1e-6)
    assert tank.kvco(30, 1.6) == 0.0 and tank.kvco(30, 0.2) == 0.0
    assert tank.frequency(30, 1.6) == tank.frequency(30, 1.45)


def test_vctrl_for_inverts_the_frequency():
    tank = parameters.load(NOMINAL).tank()
    level = tank.vctrl_for(30, 3.0e9)
    assert tank.frequency(30, level) == pytest.approx(3.0e9, abs=1.0)
    assert 0.9 < level < 1.175
    assert tank.vctrl_for(30, 3.2e9) is None
    assert tank.vctrl_for(30, 3.0e9, 5e-15) > level      # more capacitance needs less varactor


def test_temperature_entries():
    data = nominal_data()
    found = with_temperatures(data, {-40.0: -10e-15, 105.0: 12e-15})
    fixed = data["tank"][0]["fixed_f"]
    assert found.tank(-40).fixed_f == pytest.approx(fixed - 10e-15)
    assert found.tank(105.0).fixed_f == pytest.approx(fixed + 12e-15)
    assert found.tank(66.0).fixed_f == pytest.approx(fixed + 6e-15)
    assert found.tank(-6.5).fixed_f == pytest.approx(fixed - 5e-15)
    assert found.tank().temperature == 27.0
    middle = found.tank(66.0)
    assert middle.varactor(0.8) == pytest.approx(found.tank().varactor(0.8))
    for outside in (-41.0, 106.0):
        with pytest.raises(ParameterError):
            found.tank(outside)


def test_varactor_blend_on_different_points():
    data = nominal_data()
    entry = data["tank"][0]
    data["tank"].append({**entry, "temperature": 105.0, "varactor_v": [0.3, 1.5], "varactor_f": [8e-14, 3e-14]})
    found = Parameters.from_dict(data)
    blended = found.tank(66.0)
    for level in (0.3, 0.5, 0.9, 1.3, 1.5):
        expected = (found.tank(27.0).varactor(level) + found.tank(105.0).varactor(level)) / 2
        assert blended.varactor(level) == pytest.approx(expected)


def test_as_dict_round_trip():
    found = parameters.load(NOMINAL)
    copy = found.as_dict()
    copy["vdd"] = 1.71
    assert Parameters.from_dict(copy).vdd == 1.71
    assert found.vdd == 1.8
    assert math.isclose(Parameters.from_dict(found.as_dict()).tank().fixed_f, found.tank().fixed_f)
