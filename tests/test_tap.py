import itertools

import numpy as np
import pytest

from benches import tap
from daufrac.measure import MeasureError

VDD = 1.8


def ramp(levels):
    """Word ramp up to VDD and back, and each latch's inverted output switching at its (high, low)
    input levels."""
    time = np.linspace(0, 2e-6, 4001)
    word = VDD * (1 - np.abs(time / 1e-6 - 1))
    rising = time <= 1e-6
    found = {"time": time, "word": word}
    for name, (high, low) in levels.items():
        written = np.where(rising, word >= high, word > low)
        found[name] = np.where(written, 0.0, VDD)
    return found


def test_levels_of_a_known_ramp():
    levels = {"act": (1.2, 0.7), "r0": (1.3, 0.8), "r1": (1.1, 0.6), "seen": (1.25, 0.75)}
    found = tap.write_levels(ramp(levels), VDD)
    assert found["write_act_high_v"] == pytest.approx(1.2, abs=2e-3)
    assert found["write_r1_low_v"] == pytest.approx(0.6, abs=2e-3)
    assert found["write_high_v"] == pytest.approx(1.3, abs=2e-3)
    assert found["write_low_v"] == pytest.approx(0.6, abs=2e-3)
    assert found["write_margin_v"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4)))[::5])
def test_worst_latch_in_any_order(order):
    pairs = [(1.0, 0.9), (1.45, 0.8), (1.1, 0.35), (1.2, 0.7)]
    levels = {name: pairs[k] for name, k in zip(tap.LATCHES, order)}
    found = tap.write_levels(ramp(levels), VDD)
    assert found["write_high_v"] == pytest.approx(1.45, abs=2e-3)
    assert found["write_low_v"] == pytest.approx(0.35, abs=2e-3)
    assert found["write_margin_v"] == pytest.approx(0.35, abs=2e-3)


def test_a_latch_that_is_never_written_fails():
    levels = {"act": (1.2, 0.7), "r0": (1.3, 0.8), "r1": (1.1, 0.6), "seen": (1.25, 0.75)}
    waves = ramp(levels)
    waves["r0"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError, match="r0"):
        tap.write_levels(waves, VDD)


def test_a_latch_that_flips_twice_fails():
    levels = {"act": (1.2, 0.7), "r0": (1.3, 0.8), "r1": (1.1, 0.6), "seen": (1.25, 0.75)}
    waves = ramp(levels)
    waves["seen"][:400] = 0.0
    with pytest.raises(MeasureError, match="seen"):
        tap.write_levels(waves, VDD)
