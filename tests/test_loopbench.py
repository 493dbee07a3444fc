import math

import numpy as np
import pytest

from daufrac import measure, oscillator, settling, transistor_loop, tuning

VDD = 1.8


def square(time, edges, period):
    """A clock that rises at each edge and falls half a period later, with 20 ps tanh edges."""
    level = np.zeros_like(time)
    for edge in edges:
        level += (np.tanh((time - edge) / 20e-12) - np.tanh((time - edge - period / 2) / 20e-12)) / 2
    return VDD * level


def evaluated(source, time):
    """The value of a reference source's expression at time."""
    expression = source.splitlines()[0].split("v={", 1)[1].rsplit("}", 1)[0]
    return eval(expression, {"tanh": math.tanh, "sin": math.sin, "pi": math.pi, "time": time})


# STEP WARPING

def test_warped_inverts_unwarped():
    step = oscillator.LOOP_STEP
    shown = oscillator.warped(3e9, step)
    assert shown == pytest.approx(3e9 * (1 - 0.0053), rel=2e-4)
    assert oscillator.unwarped(shown, step) == pytest.approx(3e9, rel=1e-12)


def test_warped_beyond_resolution_fails():
    with pytest.raises(measure.MeasureError):
        oscillator.warped(3e9, 2e-10)


# RUN TIMING AND REFERENCE

def test_run_timing_places_fb_behind_the_delayed_ref():
    timing = transistor_loop.run_timing(60e-9, 20e-12, 0.9e-9)
    assert timing["frequency"] * tuning.DIVIDE == pytest.approx(oscillator.warped(3e9, oscillator.LOOP_STEP))
    assert timing["first_ref"] > 70e-9
    assert timing["first_fb"] - timing["first_ref"] == pytest.approx(0.92e-9)
    assert timing["clamp"] < timing["release"] < timing["first_ref"] < timing["first_fb"]


def test_reference_steps_its_phase_while_low():
    frequency = 99.5e6
    period = 1 / frequency
    step_time = 3e-9 + 4.75 * period
    source = settling.reference(VDD, 3e-9, frequency, 100e-12, step_time)
    assert evaluated(source, step_time) < 1e-3
    assert evaluated(source, 3e-9 + 2 * period + 10e-12) == pytest.approx(VDD / 2, abs=0.5)
    # an edge after the step comes 100 ps late
    late = 3e-9 + 6 * period
    assert evaluated(source, late) < 1e-3
    assert evaluated(source, late + 100e-12) == pytest.approx(VDD / 2, abs=1e-6)


def test_reference_without_step_keeps_its_form():
    assert settling.reference(VDD, 3e-9) == settling.reference(VDD, 3e-9, tuning.F_REF)
    assert "tanh((time" not in settling.reference(VDD, 3e-9)


# STEP RECORDS

def test_step_record_takes_the_held_error_off():
    times = np.arange(8) * 10e-9
    errors = np.array([20, 22, 21, 23, -77, -70, -64, -59]) * 1e-12
    response = settling.step_record(times, errors, 37.5e-9, 3, before=2)
    assert response * 1e12 == pytest.approx([-99, -92, -86])


def test_step_record_too_short_fails():
    times = np.arange(5) * 10e-9
    with pytest.raises(measure.MeasureError, match="before the phase step"):
        settling.step_record(times, np.zeros(5), 7.5e-9, 3, before=2)


def test_step_correction_reads_a_run():
    period, first_ref, cycles, before = 10e-9, 20e-9, 6, 2
    time = np.arange(0, first_ref + (cycles + 0.5) * period, 2e-12)
    step_time = first_ref + (before - 0.25) * period
    ref_edges = first_ref + np.arange(-1, cycles + 1) * period
    ref_edges[ref_edges > step_time] += 100e-12
    fb_edges = first_ref + 30e-12 + np.arange(cycles + 1) * period
    after = time > step_time
    wave = {"time": time, "ref": square(time, ref_edges, period), "fb": square(time, fb_edges, period),
            "vctrl": 0.8 - 1e3 * np.clip(time - step_time, 0, None), "up": np.zeros_like(time),
            "dn": np.where(after, VDD, 0.0) * (np.mod(time, period) < 100e-12),
            "outp": VDD + 0.3 * np.sin(2 * math.pi * 3e9 * (time - 1e-12)), "outn": np.full_like(time, VDD)}
    run = {"period": period, "first_ref": first_ref, "clamp": 5e-9, "step_time": step_time, "cycles": cycles,
           "before": before}
    record = transistor_loop.step_correction(wave, VDD, run)
    assert record["counts"] == [30] * cycles
    assert record["response"] * 1e12 == pytest.approx([-100] * (cycles + 1 - before), abs=0.5)
    assert record["pumped"] < 0 and record["moved"] < 0


def test_step_correction_without_fb_fails():
    time = np.arange(0, 100e-9, 5e-12)
    flat = np.zeros_like(time)
    wave = {"time": time, "ref": square(time, [20e-9, 30e-9, 40e-9], 10e-9), "fb": flat, "vctrl": flat,
            "up": flat, "dn": flat, "outp": flat, "outn": flat}
    run = {"period": 10e-9, "first_ref": 20e-9, "clamp": 5e-9, "step_time": 37.5e-9, "cycles": 6, "before": 2}
    with pytest.raises(measure.MeasureError):
        transistor_loop.step_correction(wave, VDD, run)
