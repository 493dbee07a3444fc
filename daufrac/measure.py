import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


# INPUT

def read_wrdata(path, names):
    """Read an ngspice wrdata file as {name: values}, with "time" first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns. ngspice
    repeats a time point where digital events settle, so only the last row of each time is kept.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: no waveform")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if len(table) and np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes back")
    if len(table):
        table = table[np.append(np.diff(table[:, 0]) > 0, True)]
    if len(table) < 3:
        raise MeasureError(f"{path}: only {len(table)} points")
    found = {"time": table[:, 0]}
    for index, name in enumerate(names):
        found[name] = table[:, 2 * index + 1]
    checked(found["time"], *(found[name] for name in names))
    return found


def checked(time, *values):
    """Raise unless time rises strictly and every trace is finite and of the same length."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise MeasureError("a waveform needs at least three points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError("a trace and its time differ in length")
        if not np.all(np.isfinite(value)):
            raise MeasureError("a trace holds nan or inf")
    return True


def window(time, value, start=None, stop=None):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    checked(time, value)
    keep = np.ones(len(time), dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 3:
        raise MeasureError("the window holds fewer than three points")
    return time[keep], value[keep]


# EDGES AND FREQUENCY

def crossings(time, value, level=0.0, edge="rise", start=None, stop=None):
    """Times where the trace crosses level, by linear interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, value = window(time, value, start, stop)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level=0.0, edge="rise", start=None, stop=None, cycles=3):
    """Mean frequency over whole cycles between the first and the last crossing of the window."""
    edges = crossings(time, value, level, edge, start, stop)
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} {edge} crossings of {level:g}, fewer than {cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start=None, stop=None):
    """Share of the period spent above level, over whole cycles."""
    rises = crossings(time, value, level, "rise", start, stop)
    falls = crossings(time, value, level, "fall", start, stop)
    if len(rises) < 2:
        raise MeasureError("fewer than two rising crossings")
    high = [falls[(falls > first) & (falls < second)] - first for first, second in zip(rises[:-1], rises[1:])]
    if any(len(part) != 1 for part in high):
        raise MeasureError("a cycle without exactly one falling crossing")
    return float(np.mean([part[0] for part in high]) * frequency(time, value, level, "rise", start, stop, 1))


# AMPLITUDE

def peak_to_peak(time, value, start=None, stop=None):
    """Largest minus smallest value in the window, for a settled trace."""
    _, value = window(time, value, start, stop)
    return float(value.max() - value.min())


def tone(time, value, freq, start=None, stop=None):
    """Amplitude of the component at freq, over the largest whole number of its periods in the window.

    The trace is resampled on a uniform grid first, because ngspice's time points are not uniform.
    """
    time, value = window(time, value, start, stop)
    periods = math.floor((time[-1] - time[0]) * freq + 1e-9)
    if periods < 1:
        raise MeasureError("the window is shorter than one period")
    span = periods / freq
    grid = time[0] + np.arange(periods * 256) * span / (periods * 256)
    sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * math.pi * freq * (grid - time[0]))
    return float(2 * abs(np.mean(sampled * phase)))


def spur_dbc(ripple_volts, kvco_hz_per_volt, fref_hz):
    """First reference spur of a narrowband FM carrier: a sideband of beta/2, beta = Kvco * ripple / fref."""
    if ripple_volts < 0 or kvco_hz_per_volt <= 0 or fref_hz <= 0:
        raise MeasureError("the ripple is at least 0 and Kvco and fref are positive")
    if ripple_volts == 0:
        return -math.inf
    return 20 * math.log10(kvco_hz_per_volt * ripple_volts / (2 * fref_hz))


# TUNING

def band_overlap_pct(lows, highs):
    """Least overlap of adjacent bands, as a share of the band step, in %.

    lows[k] and highs[k] are band k's frequencies at the two ends of vctrl, and a higher code tunes lower.
    """
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.shape != highs.shape or len(lows) < 2:
        raise MeasureError("overlap needs two bands or more, each with a low and a high")
    if np.any(~np.isfinite(lows)) or np.any(~np.isfinite(highs)) or np.any(highs <= lows):
        raise MeasureError("each band's high frequency must lie above its low one")
    centres = (lows + highs) / 2
    steps = centres[:-1] - centres[1:]
    if np.any(steps <= 0):
        raise MeasureError("band centres must fall as the code rises")
    overlaps = highs[1:] - lows[:-1]
    return float(np.min(100 * overlaps / steps))


def tuning_edges(lows, highs):
    """(lowest, highest) frequency reached over every band."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.size == 0 or lows.shape != highs.shape or np.any(~np.isfinite(lows)) or np.any(~np.isfinite(highs)):
        raise MeasureError("no band frequencies")
    return float(lows.min()), float(highs.max())


# LOCK

def phase_errors(ref_edges, fb_edges):
    """(reference edge times, feedback edge minus reference edge) for every reference edge with a feedback edge
    within half a reference period. Positive means the feedback clock lags."""
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 3 or len(fb_edges) < 3:
        raise MeasureError("fewer than three reference or feedback edges")
    period = float(np.median(np.diff(ref_edges)))
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    chosen = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    keep = np.abs(chosen - ref_edges) <= period / 2
    return ref_edges[keep], (chosen - ref_edges)[keep]


def settling(times, errors, hold, tolerance):
    """(locked, settle time, final error) of a phase-error record.

    The final error is the mean over the last hold seconds. The record is locked when every error of that
    window lies within tolerance of it; the settle time is the first time after which every error does.
    """
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if len(times) < 3 or times.shape != errors.shape or np.any(np.diff(times) <= 0):
        raise MeasureError("a phase-error record needs three rising times or more")
    if hold <= 0 or tolerance <= 0 or times[-1] - times[0] < hold:
        raise MeasureError("the record is shorter than the hold time")
    last = times >= times[-1] - hold
    final = float(np.mean(errors[last]))
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    settled_at = times[0] if len(outside) == 0 else (times[outside[-1] + 1] if outside[-1] + 1 < len(times) else math.inf)
    return bool(settled_at <= times[-1] - hold), float(settled_at), final
