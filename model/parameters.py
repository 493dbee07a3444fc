import bisect
import copy
import json
import math
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    """A parameter set that the model can't use."""


# CHECKS

def number(value, where, low=None, strict=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    value = float(value)
    if low is not None and (value <= low if strict else value < low):
        raise ParameterError(f"{where}: {value} must be {'above' if strict else 'at least'} {low}")
    return value


def positive(value, where):
    return number(value, where, 0.0, strict=True)


def nonnegative(value, where):
    return number(value, where, 0.0)


def text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ParameterError(f"{where}: expected text, got {value!r}")
    return value


def numbers(value, where, check=number, length=None, minimum=1):
    if not isinstance(value, (list, tuple)):
        raise ParameterError(f"{where}: expected a list, got {value!r}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where}: {len(value)} values, expected {length}")
    if len(value) < minimum:
        raise ParameterError(f"{where}: {len(value)} values, expected at least {minimum}")
    return [check(item, f"{where}[{index}]") for index, item in enumerate(value)]


def rising(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{where}: values must rise strictly")
    return values


def section(value, where, keys, optional=()):
    """The dictionary at where, which must hold exactly keys, and may hold the optional ones."""
    if not isinstance(value, dict):
        raise ParameterError(f"{where}: expected a table, got {value!r}")
    unknown = sorted(set(value) - set(keys) - set(optional))
    missing = sorted(set(keys) - set(value))
    if unknown:
        raise ParameterError(f"{where}: unknown key {', '.join(unknown)}")
    if missing:
        raise ParameterError(f"{where}: missing key {', '.join(missing)}")
    return value


# TANK

class Tank:
    """Differential tank capacitance and coil at one temperature.

    The varactor is piecewise linear between its points and holds its end values outside them, so
    the oscillator's gain is zero beyond the measured range of vctrl.
    """

    def __init__(self, temperature, inductance_h, fixed_f, unit_f, varactor_v, varactor_f):
        self.temperature = float(temperature)
        self.inductance_h = float(inductance_h)
        self.fixed_f = float(fixed_f)
        self.unit_f = float(unit_f)
        self.varactor_v = np.asarray(varactor_v, dtype=float)
        self.varactor_f = np.asarray(varactor_f, dtype=float)
        self.points = self.varactor_v.tolist()
        self.values = self.varactor_f.tolist()
        self.slopes = (np.diff(self.varactor_f) / np.diff(self.varactor_v)).tolist()

    def varactor(self, vctrl):
        points = self.points
        if vctrl <= points[0]:
            return self.values[0]
        if vctrl >= points[-1]:
            return self.values[-1]
        index = bisect.bisect_right(points, vctrl) - 1
        return self.values[index] + self.slopes[index] * (vctrl - points[index])

    def varactor_slope(self, vctrl):
        """dC/dv of the varactor; at a knot, the mean of the two segments."""
        points = self.points
        if vctrl < points[0] or vctrl > points[-1]:
            return 0.0
        index = bisect.bisect_left(points, vctrl)
        if points[index] == vctrl:
            left = self.slopes[index - 1] if index > 0 else 0.0
            right = self.slopes[index] if index < len(self.slopes) else 0.0
            return (left + right) / 2
        return self.slopes[index - 1]

    def capacitance(self, bank, vctrl, offset_f=0.0):
        """Total differential capacitance with bank units switched in (a code, or a settling fraction)."""
        total = self.fixed_f + bank * self.unit_f + self.varactor(vctrl) + offset_f
        if not total > 0:
            raise ParameterError(f"tank capacitance {total} F at bank {bank}, {vctrl} V")
        return total

    def frequency_of(self, capacitance):
        return 1.0 / (2 * math.pi * math.sqrt(self.inductance_h * capacitance))

    def frequency(self, bank, vctrl, offset_f=0.0):
        return self.frequency_of(self.capacitance(bank, vctrl, offset_f))

    def kvco(self, bank, vctrl, offset_f=0.0):
        """df/dvctrl in Hz/V: f = 1 / (2 pi sqrt(L C)) gives df/dC = -f / (2 C)."""
        capacitance = self.capacitance(bank, vctrl, offset_f)
        return -self.frequency_of(capacitance) / (2 * capacitance) * self.varactor_slope(vctrl)

    def vctrl_for(self, bank, frequency, offset_f=0.0):
        """vctrl at which the band reaches frequency, or None when the varactor's range can't."""
        needed = 1.0 / ((2 * math.pi * frequency) ** 2 * self.inductance_h)
        varactor = needed - self.fixed_f - bank * self.unit_f - offset_f
        low, high = self.varactor_f.min(), self.varactor_f.max()
        if varactor < low or varactor > high:
            return None
        return float(np.interp(-varactor, -self.varactor_f, self.varactor_v))


def blend(low, high, temperature):
    """Tank at a temperature between two entries, every capacitance interpolated linearly."""
    share = (temperature - low.temperature) / (high.temperature - low.temperature)
    points = np.union1d(low.varactor_v, high.varactor_v)
    varactor = [(1 - share) * low.varactor(v) + share * high.varactor(v) for v in points]
    return Tank(temperature,
                (1 - share) * low.inductance_h + share * high.inductance_h,
                (1 - share) * low.fixed_f + share * high.fixed_f,
                (1 - share) * low.unit_f + share * high.unit_f,
                points, varactor)


# PARAMETER SET

TOP_KEYS = ("generated_by", "corner", "vdd", "temperature", "reference_hz", "divide", "presets_v", "tank",
            "varactor_bias", "vctrl_load_f", "pump", "pfd", "filter", "divider")
# A set for the loop's step response alone may leave these out; relock and jitter need them.
LATER_KEYS = ("oscillator_start_s", "standby", "noise")
TANK_KEYS = ("temperature", "inductance_h", "fixed_f", "unit_f", "varactor_v", "varactor_f")
FILTER_KEYS = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")


class Filter:
    def __init__(self, r1_ohm, c1_f, c2_f, r3_ohm, c3_f):
        self.r1_ohm, self.c1_f, self.c2_f, self.r3_ohm, self.c3_f = r1_ohm, c1_f, c2_f, r3_ohm, c3_f


class Parameters:
    """One corner's measured blocks, checked on the way in. Build with load or from_dict."""

    def __init__(self, data):
        self._data = copy.deepcopy(data)
        data = section(data, "parameters", TOP_KEYS, LATER_KEYS)
        self.generated_by = text(data["generated_by"], "generated_by")
        self.corner = text(data["corner"], "corner")
        self.vdd = positive(data["vdd"], "vdd")
        self.temperature = number(data["temperature"], "temperature")
        self.reference_hz = positive(data["reference_hz"], "reference_hz")
        divide = data["divide"]
        if isinstance(divide, bool) or not isinstance(divide, int) or divide < 2 or divide % 2:
            raise ParameterError(f"divide: {divide!r} must be an even integer (a divide-by-2 comes first)")
        self.divide = divide
        self.presets_v = rising(numbers(data["presets_v"], "presets_v", positive, length=5), "presets_v")

        # TANK
        entries = data["tank"]
        if not isinstance(entries, list) or not entries:
            raise ParameterError("tank: expected a list of one or more entries")
        self.tanks = []
        for index, entry in enumerate(entries):
            where = f"tank[{index}]"
            entry = section(entry, where, TANK_KEYS)
            points = rising(numbers(entry["varactor_v"], f"{where}.varactor_v", minimum=2), f"{where}.varactor_v")
            varactor = numbers(entry["varactor_f"], f"{where}.varactor_f", nonnegative, length=len(points))
            if any(b >= a for a, b in zip(varactor, varactor[1:])):
                raise ParameterError(f"{where}.varactor_f must fall strictly with vctrl")
            self.tanks.append(Tank(number(entry["temperature"], f"{where}.temperature"),
                                   positive(entry["inductance_h"], f"{where}.inductance_h"),
                                   nonnegative(entry["fixed_f"], f"{where}.fixed_f"),
                                   positive(entry["unit_f"], f"{where}.unit_f"), points, varactor))
        temperatures = [tank.temperature for tank in self.tanks]
        if len(set(temperatures)) != len(temperatures):
            raise ParameterError("tank: two entries at the same temperature")
        if temperatures[0] != self.temperature:
            raise ParameterError("tank: the first entry must be at the corner's own temperature")

        # LOOP
        bias = section(data["varactor_bias"], "varactor_bias", ("pole_hz", "zero_hz"))
        self.bias_pole_hz = positive(bias["pole_hz"], "varactor_bias.pole_hz")
        self.bias_zero_hz = positive(bias["zero_hz"], "varactor_bias.zero_hz")
        self.vctrl_load_f = nonnegative(data["vctrl_load_f"], "vctrl_load_f")
        pump = section(data["pump"], "pump", ("current_a", "mismatch", "leakage_a"))
        self.pump_current_a = numbers(pump["current_a"], "pump.current_a", positive, length=16)
        self.pump_mismatch = number(pump["mismatch"], "pump.mismatch")
        if abs(self.pump_mismatch) >= 2:
            raise ParameterError("pump.mismatch: (up - down) / mean must lie within -2 and 2")
        self.pump_leakage_a = number(pump["leakage_a"], "pump.leakage_a")
        pfd = section(data["pfd"], "pfd", ("reset_s",))
        self.pfd_reset_s = nonnegative(pfd["reset_s"], "pfd.reset_s")
        values = section(data["filter"], "filter", FILTER_KEYS)
        self.filter = Filter(positive(values["r1_ohm"], "filter.r1_ohm"), positive(values["c1_f"], "filter.c1_f"),
                             nonnegative(values["c2_f"], "filter.c2_f"), nonnegative(values["r3_ohm"], "filter.r3_ohm"),
                             nonnegative(values["c3_f"], "filter.c3_f"))
        divider = section(data["divider"], "divider", ("delay_s", "release_s"))
        self.divider_delay_s = nonnegative(divider["delay_s"], "divider.delay_s")
        self.divider_release_s = number(divider["release_s"], "divider.release_s")
        self.oscillator_start_s = self.standby = self.noise = None
        if "oscillator_start_s" in data:
            self.oscillator_start_s = nonnegative(data["oscillator_start_s"], "oscillator_start_s")

        # STANDBY AND NOISE
        if "standby" in data:
            standby = section(data["standby"], "standby",
                              ("vctrl_leak_v_per_s", "tail_leak_v_per_s", "frequency_per_tail_v"))
            self.vctrl_leak_v_per_s = number(standby["vctrl_leak_v_per_s"], "standby.vctrl_leak_v_per_s")
            self.tail_leak_v_per_s = number(standby["tail_leak_v_per_s"], "standby.tail_leak_v_per_s")
            self.frequency_per_tail_v = number(standby["frequency_per_tail_v"], "standby.frequency_per_tail_v")
            self.standby = True
        if "noise" in data:
            noise = section(data["noise"], "noise", ("oscillator_dbc_1mhz", "oscillator_flicker_corner_hz",
                                                     "pump_a2_per_hz", "reference_dbc"))
            # the oscillator's noise is measured at the slow corner alone, so elsewhere both are null
            measured = [noise[key] is not None for key in ("oscillator_dbc_1mhz", "oscillator_flicker_corner_hz")]
            if measured[0] != measured[1]:
                raise ParameterError("noise: the oscillator's 1 MHz figure and flicker corner must both be given or "
                                     "both be null")
            self.oscillator_dbc_1mhz = self.flicker_corner_hz = None
            if measured[0]:
                self.oscillator_dbc_1mhz = number(noise["oscillator_dbc_1mhz"], "noise.oscillator_dbc_1mhz")
                self.flicker_corner_hz = nonnegative(noise["oscillator_flicker_corner_hz"],
                                                     "noise.oscillator_flicker_corner_hz")
            table = noise["pump_a2_per_hz"]
            if not isinstance(table, list) or not table:
                raise ParameterError("noise.pump_a2_per_hz: expected a list of [Hz, A^2/Hz] pairs")
            pairs = [numbers(pair, f"noise.pump_a2_per_hz[{index}]", positive, length=2)
                     for index, pair in enumerate(table)]
            rising([pair[0] for pair in pairs], "noise.pump_a2_per_hz frequencies")
            self.pump_noise = pairs
            self.reference_dbc = number(noise["reference_dbc"], "noise.reference_dbc")
            self.noise = True

    def require(self, *sections):
        """Raise unless the set holds the sections that a figure needs."""
        missing = [name for name in sections if getattr(self, name) is None]
        if missing:
            raise ParameterError(f"the set has no {', '.join(missing)}, which this figure needs")

    @classmethod
    def from_dict(cls, data):
        return cls(data)

    def as_dict(self):
        """A deep copy of the data the set was made from, to change and build again."""
        return copy.deepcopy(self._data)

    def tank(self, temperature=None):
        """The tank at a temperature: an entry's own, or linear between the two entries around it."""
        if temperature is None:
            return self.tanks[0]
        temperature = number(temperature, "temperature")
        ordered = sorted(self.tanks, key=lambda tank: tank.temperature)
        for tank in ordered:
            if abs(tank.temperature - temperature) < 1e-9:
                return tank
        for low, high in zip(ordered, ordered[1:]):
            if low.temperature < temperature < high.temperature:
                return blend(low, high, temperature)
        raise ParameterError(f"no tank entry covers {temperature} °C "
                             f"({ordered[0].temperature} to {ordered[-1].temperature} °C)")


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return Parameters(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
