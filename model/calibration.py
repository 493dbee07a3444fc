import numbers

SEARCH_CYCLES = 4096        # reference cycles a band-search count
GAIN_CYCLES = 16384         # reference cycles a gain count
SEARCH_WINDOW = 16          # counts from the target that the kept band may miss by
PUMP_GAIN_CONSTANT = 1105   # 2 x 9200 A Hz/V x 16384 x 0.275 V / (25 uA x 30 x 100 MHz), rounded
BAND_BITS = 6
PRESETS = 5


def checked_count(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
        raise ValueError(f"{where}: a count must be a non-negative integer, got {value!r}")
    return int(value)


# BAND SEARCH

def band_search(count):
    """Successive approximation at the middle preset, then the neighbour compare.

    A higher code tunes lower, so a bit is kept while its count still reaches the target. The kept
    code is counted again after the search, after its neighbour code + 1, and code + 1 is kept only
    when it lies strictly nearer the target. Returns (code, ok, trace), trace being every (code, count)
    in the order counted; ok is False when the kept band misses the target by more than SEARCH_WINDOW.
    """
    target = SEARCH_CYCLES
    trace = []

    def measured(code):
        value = checked_count(count(code), f"count of band {code}")
        trace.append((code, value))
        return value

    code = 0
    for bit in reversed(range(BAND_BITS)):
        trial = code | (1 << bit)
        if measured(trial) >= target:
            code = trial

    top = (1 << BAND_BITS) - 1
    if code < top:
        above = measured(code + 1)
        kept = measured(code)
        if target - above < kept - target:
            code, kept = code + 1, above
    else:
        kept = measured(code)
    return code, abs(kept - target) <= SEARCH_WINDOW, trace


# GAIN CALIBRATION

def pump_code(slope):
    """Pump code for a count slope dN per preset step: m = floor((K2 + dN) / (2 dN)) in 1..16, less one."""
    slope = checked_count(slope, "slope")
    if slope == 0:
        raise ValueError("slope: a pump code needs a rising count")
    units = (PUMP_GAIN_CONSTANT + slope) // (2 * slope)
    return min(16, max(1, units)) - 1


def gain_calibration(counts):
    """(segment, slope, icp, ok) from the counts N0..N4 at the presets, rising with vctrl.

    The segment is the first that brackets the target. When none does, it is the lowest one for a
    target below N0 and the highest one otherwise. A slope that does not rise gives ok False and no
    pump code (icp None).
    """
    if not isinstance(counts, (list, tuple)) or len(counts) != PRESETS:
        raise ValueError(f"gain calibration needs {PRESETS} counts, got {counts!r}")
    counts = [checked_count(value, f"count {index}") for index, value in enumerate(counts)]
    target = GAIN_CYCLES
    segment = next((j for j in range(PRESETS - 1) if counts[j] <= target <= counts[j + 1]), None)
    if segment is None:
        segment = 0 if target < counts[0] else PRESETS - 2
    slope = counts[segment + 1] - counts[segment]
    if slope <= 0:
        return segment, slope, None, False
    return segment, slope, pump_code(slope), True
