import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from model import calibration, parameters
from model.loop import roundings

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
PRESETS = (0.35, 0.625, 0.9, 1.175, 1.45)
LOOP_GAIN = 9200.0            # Icp Kvco of the nominal loop, A Hz/V
STEP = 0.275                  # preset step at 1.8 V


def counts_for(kvco, lock_v, window=calibration.GAIN_CYCLES):
    """Exact counts at the presets of a straight tuning line through 3.000 GHz at lock_v."""
    return [window * (3e9 + kvco * (level - lock_v)) / 3e9 for level in PRESETS]


# CONSTANTS AND PUMP CODE

def test_constants():
    assert (calibration.SEARCH_CYCLES, calibration.GAIN_CYCLES) == (4096, 16384)
    assert (calibration.SEARCH_WINDOW, calibration.PUMP_GAIN_CONSTANT) == (16, 1105)
    derived = 2 * LOOP_GAIN * 16384 * STEP / (25e-6 * 30 * 100e6)
    assert round(derived) == calibration.PUMP_GAIN_CONSTANT


@pytest.mark.parametrize("slope, code", [(30, 15), (75, 6), (66, 7), (65, 8), (60, 8), (1, 15), (1000, 0)])
def test_pump_code_known_values(slope, code):
    # m = floor((1105 + dN) / (2 dN)) clamped to 1..16, less one
    assert calibration.pump_code(slope) == code


def test_pump_code_falls_as_the_slope_rises():
    codes = [calibration.pump_code(slope) for slope in range(1, 400)]
    assert all(b <= a for a, b in zip(codes, codes[1:]))
    assert codes[0] == 15 and codes[-1] == 0


@pytest.mark.parametrize("slope", [0, -3, 2.5, float("nan"), None, True])
def test_pump_code_refuses_garbled_slope(slope):
    with pytest.raises(ValueError):
        calibration.pump_code(slope)


# GAIN CALIBRATION

def test_segment_brackets_the_target():
    assert calibration.gain_calibration([16300, 16350, 16400, 16450, 16500])[:2] == (1, 50)
    assert calibration.gain_calibration([16200, 16300, 16350, 16384, 16500])[:2] == (2, 34)


def test_first_bracketing_segment_wins():
    # two segments bracket 16384 in each case, and the first is taken
    assert calibration.gain_calibration([16380, 16390, 16370, 16400, 16420])[0] == 0
    assert calibration.gain_calibration([16390, 16370, 16390, 16380, 16420])[0] == 1


def test_target_outside_the_counts():
    assert calibration.gain_calibration([16400, 16420, 16440, 16460, 16480])[:2] == (0, 20)
    assert calibration.gain_calibration([16300, 16320, 16330, 16350, 16360])[:2] == (3, 10)


def test_slope_that_does_not_rise_fails():
    segment, slope, icp, ok = calibration.gain_calibration([16300, 16320, 16330, 16350, 16350])
    assert (segment, slope, icp, ok) == (3, 0, None, False)
    segment, slope, icp, ok = calibration.gain_calibration([16500, 16480, 16460, 16440, 16420])
    assert (segment, slope, ok) == (0, -20, False)


@pytest.mark.parametrize("counts", [[16384] * 4, [16384] * 6, [16384, 16390, 16400, 16410, 16420.5],
                                    [16384, 16390, -1, 16410, 16420], [16384, 16390, None, 16410, 16420],
                                    "16384", [16384, 16390, float("nan"), 16410, 16420]])
def test_garbled_counts_fail(counts):
    with pytest.raises(ValueError):
        calibration.gain_calibration(counts)


def test_loop_gain_within_15_percent_over_kvco_and_count_phase():
    """Icp Kvco against 9200 A Hz/V, with Icp = 25 uA x (code + 1), for Kvco of 20 to 50 MHz/V, the
    lock point anywhere between the outer presets and every count read one either way of exact."""
    worst = []
    for kvco in np.arange(20e6, 50.001e6, 0.25e6):
        for lock_v in np.linspace(0.36, 1.44, 28):
            for counts in itertools.product(*(roundings(value) for value in counts_for(kvco, lock_v))):
                _, _, icp, ok = calibration.gain_calibration(list(counts))
                assert ok
                worst.append(25e-6 * (icp + 1) * kvco / LOOP_GAIN)
    assert 0.85 <= min(worst) and max(worst) <= 1.15
    assert min(worst) < 0.95 and max(worst) > 1.05


@pytest.mark.xfail(strict=True, reason="when the lock point lies within one count of a preset, the count can "
                                       "round across it and the neighbouring segment is used; where the C-V "
                                       "curve bends at that preset its slope is not the local one")
def test_loop_gain_next_to_a_knot_of_a_peaked_curve():
    # band 30 at the typical corner bends from 47.6 to 25.8 MHz/V at 0.9 V; lock 2 mV above that preset
    middle = 3e9 - 25.8e6 * 0.002
    frequencies = [middle - (32e6 + 47.6e6) * STEP, middle - 47.6e6 * STEP, middle,
                   middle + 25.8e6 * STEP, middle + (25.8e6 + 11.6e6) * STEP]
    exact = [calibration.GAIN_CYCLES * frequency / 3e9 for frequency in frequencies]
    for counts in itertools.product(*(roundings(value) for value in exact)):
        _, _, icp, _ = calibration.gain_calibration(list(counts))
        assert 0.85 <= 25e-6 * (icp + 1) * 25.8e6 / LOOP_GAIN <= 1.15


# BAND SEARCH

def line_counts(step_counts, target_band_share):
    """Counts at the middle preset of a bank whose code c sits (c - 30 - share) steps from the target."""
    def count(code):
        return round(calibration.SEARCH_CYCLES - step_counts * (code - 30 - target_band_share))
    return count


def test_search_trace_order():
    # counts fall by 11 a code, band 30 is 0.3 of a step above the target
    code, ok, trace = calibration.band_search(line_counts(11, 0.3))
    assert (code, ok) == (30, True)
    assert [entry[0] for entry in trace] == [32, 16, 24, 28, 30, 31, 31, 30]


def test_neighbour_compare_keeps_the_nearer_band_both_ways():
    assert calibration.band_search(line_counts(11, 0.3))[0] == 30
    assert calibration.band_search(line_counts(11, 0.7))[0] == 31


def test_neighbour_tie_keeps_the_searched_code():
    counts = {code: 4096 + 10 * (30 - code) + 5 for code in range(64)}
    code, ok, _ = calibration.band_search(counts.__getitem__)
    assert counts[30] - 4096 == 4096 - counts[31]
    assert (code, ok) == (30, True)


def test_top_code_is_counted_again():
    code, ok, trace = calibration.band_search(lambda code: 4200)
    assert (code, ok) == (63, False)
    assert trace[-1] == (63, 4200) and len(trace) == 7


def test_target_that_no_band_reaches():
    tank = parameters.load(NOMINAL).tank()
    for frequency in (tank.frequency(0, PRESETS[2]) * 1.01, tank.frequency(63, PRESETS[2]) * 0.99):
        code, ok, _ = calibration.band_search(
            lambda band: round(calibration.SEARCH_CYCLES * tank.frequency(band, PRESETS[2]) / frequency))
        assert not ok
        assert code in (0, 63)


def test_search_window_edge():
    for miss, expected in ((16, True), (17, False)):
        code, ok, _ = calibration.band_search(lambda band: 4096 + miss if band <= 20 else 3000)
        assert (code, ok) == (20, expected)


@pytest.mark.parametrize("value", [-1, 4096.0, None, "4096"])
def test_garbled_search_count_fails(value):
    with pytest.raises(ValueError):
        calibration.band_search(lambda band: value)


def test_nearer_band_for_targets_across_two_steps():
    """Targets from band 31 to band 29 at the middle preset in twentieths of a step, every count read
    one either way of exact. The nearer band must win unless the two are within the rounding of the
    compare (one count each way on both counts)."""
    tank = parameters.load(NOMINAL).tank()
    middle = PRESETS[2]
    start, stop = tank.frequency(31, middle), tank.frequency(29, middle)
    for target in np.linspace(start, stop, 41):
        exact = {band: calibration.SEARCH_CYCLES * tank.frequency(band, middle) / target for band in range(64)}
        seen = set()
        for choice in itertools.product((0, 1), repeat=8):
            picks = iter(choice)
            code, ok, _ = calibration.band_search(
                lambda band: roundings(exact[band])[min(next(picks), len(roundings(exact[band])) - 1)])
            assert ok
            seen.add(code)
        distance = {band: abs(exact[band] - calibration.SEARCH_CYCLES) for band in exact}
        nearest = min(distance, key=distance.get)
        for code in seen:
            assert distance[code] - distance[nearest] <= 2 + 1e-9
        if all(distance[band] - distance[nearest] > 2 for band in distance if band != nearest):
            assert seen == {nearest}
    assert stop - start == pytest.approx(2 * (tank.frequency(30, middle) - start), rel=0.01)
