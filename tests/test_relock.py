import json
import math

import numpy as np
import pytest

from benches import relock
from daufrac import measure

VDD = 1.8
TRACE = {"period_ps": 10000,
         "initial": {"band": 30, "icp": 13, "preset": 0, "en_bias": 1, "en_vco": 0, "hold": 1, "aac_fast": 0,
                     "en_div": 0, "rst_b": 0, "en_pfd": 0, "en_cp": 0, "en_buf": 0},
         "changes": [[20000, "en_cp", 1], [20000, "en_div", 1], [20000, "en_vco", 1], [20000, "hold", 0],
                     [340000, "rst_b", 1], [345000, "en_pfd", 1]]}


def written(tmp_path, trace):
    path = tmp_path / "exit.json"
    path.write_text(json.dumps(trace))
    return path


# CONTROLLER TRACE

def test_trace_gives_the_release_times(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    assert trace["awake"] == pytest.approx(20e-9)
    assert trace["release"] == pytest.approx(340e-9)
    assert trace["detector"] == pytest.approx(345e-9)
    assert trace["controls"]["hold"] == ([1, 0], [0.0, pytest.approx(20e-9)])
    assert trace["controls"]["en_buf"] == ([0], [0.0])
    assert trace["controls"]["p2"] == ([0], [0.0])


def test_trace_splits_the_preset_into_bits(tmp_path):
    changed = {**TRACE, "changes": TRACE["changes"] + [[350000, "preset", 4]]}
    controls = relock.exit_trace(written(tmp_path, changed))["controls"]
    assert controls["p2"] == ([0, 1], [0.0, pytest.approx(350e-9)])
    assert controls["p0"] == ([0, 0], [0.0, pytest.approx(350e-9)])


def test_trace_outside_hold_fails(tmp_path):
    awake = {**TRACE, "initial": {**TRACE["initial"], "hold": 0, "en_vco": 1}}
    with pytest.raises(measure.MeasureError, match="HOLD"):
        relock.exit_trace(written(tmp_path, awake))


def test_trace_in_the_fast_gear_fails(tmp_path):
    fast = {**TRACE, "initial": {**TRACE["initial"], "aac_fast": 1}}
    with pytest.raises(measure.MeasureError, match="HOLD"):
        relock.exit_trace(written(tmp_path, fast))


def test_trace_without_release_fails(tmp_path):
    stuck = {**TRACE, "changes": [change for change in TRACE["changes"] if change[1] != "rst_b"]}
    with pytest.raises(measure.MeasureError, match="rst_b"):
        relock.exit_trace(written(tmp_path, stuck))


def test_trace_that_moves_a_code_fails(tmp_path):
    moved = {**TRACE, "changes": TRACE["changes"] + [[100000, "band", 31]]}
    with pytest.raises(measure.MeasureError, match="codes"):
        relock.exit_trace(written(tmp_path, moved))


def test_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        relock.exit_trace(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text("{\"period_ps\": 10000, \"initial\": ")
    with pytest.raises(ValueError):
        relock.exit_trace(path)


def test_committed_trace_reads():
    trace = relock.exit_trace()
    assert round(trace["release"] / trace["period"]) == 34
    assert trace["detector"] - trace["release"] == pytest.approx(trace["period"] / 2)


# LOCK POINT

def test_lock_point_on_a_parabola():
    levels = [0.35, 0.625, 0.9, 1.175, 1.45]
    frequencies = [2.98e9 + 30e6 * (level - 0.35) - 5e6 * (level - 0.35) ** 2 for level in levels]
    found = relock.lock_point({"band": 20, "presets": levels, "frequencies": frequencies})
    expected = 0.35 + (30 - math.sqrt(30 ** 2 - 4 * 5 * 20)) / (2 * 5)
    assert found == pytest.approx(expected, abs=1e-6)


def test_lock_point_outside_the_band_fails():
    levels = [0.35, 0.625, 0.9, 1.175, 1.45]
    with pytest.raises(measure.MeasureError, match="misses"):
        relock.lock_point({"band": 20, "presets": levels, "frequencies": [2.95e9 + 5e6 * k for k in range(5)]})


# EXIT FIGURES

def exit_wave(trace, fb_late, vctrl_slope, count=30, fb_edges=12, ramp=0.0):
    """Tank at count times the reference from hold's release, fb rising fb_late after each reference edge
    from the first after rst_b's release, and up ahead of dn when fb is late."""
    time = np.arange(0.0, 470e-9, 2e-12)
    awake, release = relock.REF_DELAY + trace["awake"], relock.REF_DELAY + trace["release"]
    tank = np.where(time > awake, 0.4 * np.sin(2 * math.pi * count * 1e8 * (time - awake)), 0.0)

    def square(edges, width=3e-9):
        wave = np.zeros_like(time)
        for edge in edges:
            wave[(time >= edge) & (time < edge + width)] = VDD
        return wave

    ref = square(relock.REF_DELAY + 10e-9 * np.arange(47), 5e-9)
    fb = square(release + 10e-9 + fb_late + (10e-9 + ramp) * np.arange(fb_edges))
    pulse = square(release + 10e-9 + 10e-9 * np.arange(fb_edges), abs(fb_late))
    up, dn = (pulse, np.zeros_like(time)) if fb_late > 0 else (np.zeros_like(time), pulse)
    vctrl = 0.9 + vctrl_slope * np.clip(time - release, 0.0, None)
    return {"time": time, "ref": ref, "fb": fb, "vctrl": vctrl, "up": up, "dn": dn, "outp": VDD + tank / 2,
            "outn": VDD - tank / 2, "held": np.full_like(time, 0.87), "integral": vctrl - 0.01}


def test_exit_figures_of_a_late_feedback(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    figures = relock.exit_figures(exit_wave(trace, 200e-12, 1e4), VDD, trace, 50e-12, 0.9)
    assert figures["cycles"] == 10
    assert figures["count_min"] == figures["count_max"] == 30
    assert figures["first_error"] == pytest.approx(150e-12, abs=5e-12)
    assert figures["vctrl_move"] == pytest.approx(1e4 * 90e-9, rel=0.05)
    assert figures["right_sign"] and figures["right_count"]
    assert figures["held"] == pytest.approx(0.87)
    assert figures["integral_move"] == pytest.approx(1e4 * (353.2e-9 + 100e-9 - 1e-9 - 348e-9 + 1e-9), rel=0.05)
    assert figures["ramp"] == pytest.approx(0.0, abs=1e-12)
    assert figures["restart_ppm"] == pytest.approx(figures["frequency_ppm"], abs=50)
    assert figures["frequency_ppm"] == pytest.approx(5350.7, abs=20)
    assert figures["wake_vctrl"] == pytest.approx(1e4 * 4e-9, abs=2e-6)


def test_exit_figures_see_a_wrong_sign(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    figures = relock.exit_figures(exit_wave(trace, 200e-12, -1e4), VDD, trace, 0.0, 0.9)
    assert not figures["right_sign"]
    early = relock.exit_figures(exit_wave(trace, -200e-12, -1e4), VDD, trace, 0.0, 0.9)
    assert early["first_error"] == pytest.approx(-200e-12, abs=5e-12) and early["right_sign"]


def test_exit_figures_read_a_ramp(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    figures = relock.exit_figures(exit_wave(trace, -200e-12, -1e4, ramp=50e-12), VDD, trace, 0.0, 0.9)
    assert figures["ramp"] == pytest.approx(50e-12, abs=1e-12)
    assert figures["first_error"] == pytest.approx(-200e-12, abs=5e-12)


def test_exit_figures_see_a_wrong_count(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    figures = relock.exit_figures(exit_wave(trace, 200e-12, 1e4, count=31), VDD, trace, 0.0, 0.9)
    assert figures["count_max"] == 31 and not figures["right_count"]


def test_exit_figures_need_ten_periods(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    with pytest.raises(measure.MeasureError, match="fb periods"):
        relock.exit_figures(exit_wave(trace, 200e-12, 1e4, fb_edges=8), VDD, trace, 0.0, 0.9)


def test_exit_figures_need_a_running_oscillator(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    wave = exit_wave(trace, 200e-12, 1e4)
    wave["outp"] = wave["outn"] = np.full_like(wave["time"], VDD)
    with pytest.raises(measure.MeasureError, match="restart"):
        relock.exit_figures(wave, VDD, trace, 0.0, 0.9)


def test_exit_figures_judge_the_correction_on_c1(tmp_path):
    trace = relock.exit_trace(written(tmp_path, TRACE))
    wave = exit_wave(trace, 200e-12, -1e4)
    wave["integral"] = 0.9 + 1e4 * np.clip(wave["time"] - relock.REF_DELAY - trace["release"], 0.0, None)
    figures = relock.exit_figures(wave, VDD, trace, 0.0, 0.9)
    assert figures["vctrl_move"] < 0 < figures["integral_move"] and figures["right_sign"]
