import math

import numpy as np
import pytest

from daufrac import measure


def sine(freq, amplitude=1.0, offset=0.0, span=20e-9, points=20001, phase=0.0):
    time = np.linspace(0, span, points)
    return time, offset + amplitude * np.sin(2 * math.pi * freq * time + phase)


# FREQUENCY

def test_frequency_of_a_sine():
    time, value = sine(3.0e9)
    assert measure.frequency(time, value) == pytest.approx(3.0e9, rel=1e-4)


def test_frequency_of_a_slower_sine_is_not_doubled():
    time, value = sine(1.5e9)
    assert measure.frequency(time, value) == pytest.approx(1.5e9, rel=1e-4)


def test_frequency_on_uneven_time_points():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 20e-9, 30000))
    value = np.sin(2 * math.pi * 2.925e9 * time)
    assert measure.frequency(time, value) == pytest.approx(2.925e9, rel=2e-4)


def test_rising_and_falling_crossings_differ():
    time, value = sine(1e9, phase=0.0, span=5e-9)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_crossing_level_follows_offset():
    time, value = sine(1e9, amplitude=0.2, offset=1.8, span=5e-9)
    assert len(measure.crossings(time, value, 1.8)) >= 4
    assert len(measure.crossings(time, value, 0.0)) == 0


def test_duty_of_a_square_wave():
    time = np.linspace(0, 10e-9, 100001)
    value = ((time * 1e9) % 1.0 < 0.3).astype(float)
    assert measure.duty(time, value, 0.5) == pytest.approx(0.3, abs=2e-3)


def test_unknown_edge_fails():
    time, value = sine(1e9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "both")


def test_flat_trace_has_no_frequency():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros(100))


def test_time_that_goes_back_fails():
    time, value = sine(1e9)
    time[100] = time[50]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value)


def test_nan_in_a_trace_fails():
    time, value = sine(1e9)
    value[10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, value)


# AMPLITUDE

def test_peak_to_peak_is_twice_the_amplitude():
    time, value = sine(3e9, amplitude=0.25, offset=1.8)
    assert measure.peak_to_peak(time, value) == pytest.approx(0.5, rel=1e-3)


def test_tone_amplitude_and_not_its_neighbour():
    time = np.linspace(0, 200e-9, 200001)
    value = 0.9 + 1e-3 * np.sin(2 * math.pi * 100e6 * time) + 5e-3 * np.sin(2 * math.pi * 300e6 * time)
    assert measure.tone(time, value, 100e6) == pytest.approx(1e-3, rel=1e-3)
    assert measure.tone(time, value, 300e6) == pytest.approx(5e-3, rel=1e-3)


def test_tone_window_shorter_than_a_period_fails():
    time, value = sine(1e6, span=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 1e6)


def test_spur_of_one_millivolt_at_thirty_megahertz_per_volt():
    # beta = 30e6 * 1e-3 / 100e6 = 3e-4, sideband beta / 2 = 1.5e-4, about -76.5 dBc
    assert measure.spur_dbc(1e-3, 30e6, 100e6) == pytest.approx(-76.478, abs=0.01)
    assert measure.spur_dbc(2e-3, 30e6, 100e6) - measure.spur_dbc(1e-3, 30e6, 100e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_with_negative_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(1e-3, -30e6, 100e6)


# TUNING

def test_overlap_worst_pair_first_or_last():
    low_first = measure.band_overlap_pct([3000e6, 2990e6, 2980e6], [3020e6, 3002e6, 3000e6])
    low_last = measure.band_overlap_pct([3000e6, 2990e6, 2980e6], [3020e6, 3010e6, 2992e6])
    # the pair with 2 MHz of overlap on a 14 MHz step is the worst, first or last
    assert low_first == pytest.approx(100 * 2e6 / 14e6)
    assert low_last == pytest.approx(100 * 2e6 / 14e6)


def test_gap_between_bands_is_negative_overlap():
    assert measure.band_overlap_pct([3000e6, 2980e6], [3010e6, 2990e6]) == pytest.approx(-50.0)


def test_bands_in_the_wrong_order_fail():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([2980e6, 3000e6], [2990e6, 3010e6])


def test_tuning_edges_in_either_order():
    assert measure.tuning_edges([2.9e9, 2.8e9], [3.1e9, 3.0e9]) == (2.8e9, 3.1e9)
    assert measure.tuning_edges([2.8e9, 2.9e9], [3.0e9, 3.1e9]) == (2.8e9, 3.1e9)


def test_no_bands_fail():
    with pytest.raises(measure.MeasureError):
        measure.tuning_edges([], [])


# FILES

def test_wrdata_round_trip(tmp_path):
    time, value = sine(1e9, span=4e-9, points=401)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, value, time, -value]))
    found = measure.read_wrdata(path, ["outp", "outn"])
    assert found["outn"][100] == pytest.approx(-found["outp"][100])
    assert measure.frequency(found["time"], found["outp"] - found["outn"]) == pytest.approx(1e9, rel=1e-3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["outp"])


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-12 1.1 1e-12\n2e-12 x 2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["outp", "outn"])


def test_wrdata_with_text_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-12 nope\n2e-12 3\n3e-12 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["outp"])


def test_wrdata_repeated_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-12 1\n1e-12 2\n2e-12 3\n3e-12 4\n")
    found = measure.read_wrdata(path, ["v"])
    assert list(found["time"]) == [0, 1e-12, 2e-12, 3e-12]
    assert list(found["v"]) == [0, 2, 3, 4]


def test_wrdata_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n2e-12 1\n1e-12 2\n3e-12 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v"])


# LOCK

def test_phase_error_sign_follows_the_late_clock():
    ref = np.arange(10) * 10e-9
    times, late = measure.phase_errors(ref, ref + 200e-12)
    _, early = measure.phase_errors(ref, ref - 200e-12)
    assert np.allclose(late, 200e-12) and np.allclose(early, -200e-12)
    assert len(times) == 10


def test_phase_error_skips_a_missing_edge():
    ref = np.arange(10) * 10e-9
    fb = np.delete(ref + 100e-12, 4)
    times, errors = measure.phase_errors(ref, fb)
    assert len(times) == 9 and np.allclose(errors, 100e-12)


def test_settling_of_a_decaying_error():
    times = np.arange(400) * 10e-9
    errors = 1e-9 * np.exp(-times / 0.5e-6) + 20e-12
    locked, settled_at, final = measure.settling(times, errors, 1e-6, 10e-12)
    assert locked
    assert final == pytest.approx(21.1e-12, abs=0.1e-12)
    # the last microsecond's mean is 21.1 ps, and 1 ns e^(-t/0.5 us) comes within 10 ps of it
    # at 0.5 us ln(1000 / 11.1) = 2.25 us, taken at the next 10 ns sample
    assert settled_at == pytest.approx(2.26e-6, abs=0.011e-6)


def test_settling_of_a_drifting_error_is_not_lock():
    times = np.arange(400) * 10e-9
    errors = 100e-12 * np.sin(2 * math.pi * times / 1e-6)
    locked, _, _ = measure.settling(times, errors, 1e-6, 10e-12)
    assert not locked


def test_settling_record_shorter_than_the_hold_fails():
    times = np.arange(20) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.settling(times, np.zeros(20), 1e-6, 10e-12)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0, 10e-9], [0.0, 10e-9])
