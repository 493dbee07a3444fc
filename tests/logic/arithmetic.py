import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402

VECTORS = 400


async def started(dut):
    """Clock and reset for a block that is its own top level."""
    Clock(dut.clk, 10, "ns").start()
    dut.reset_n.value = 0
    dut.start.value = 0
    dut.count_done.value = 0
    dut.count.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.reset_n.value = 1
    await RisingEdge(dut.clk)


async def counted(dut, count_of, limit=200):
    """Start the block and answer each count request with count_of(request); returns the requests and
    the counts given, in order, once done rises."""
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    requests, counts = [], []
    for _ in range(limit):
        await RisingEdge(dut.clk)
        dut.count_done.value = 0
        if dut.done.value:
            return requests, counts
        if dut.count_request.value:
            request = int(dut.code.value) if hasattr(dut, "code") else int(dut.point.value)
            counts.append(count_of(request))
            requests.append(request)
            await RisingEdge(dut.clk)
            dut.count.value = counts[-1]
            dut.count_done.value = 1
    raise AssertionError("the block never finished")


def search_counts(rng):
    """A count function over the band code: falling with the code, with a random target crossing,
    step, rounding and the odd flat or reversed step, and sometimes no crossing at all."""
    kind = rng.random()
    step = rng.uniform(5, 15)
    crossing = rng.uniform(-8, 71) if kind < 0.9 else rng.choice([-20, 90])
    table = [round(calibration.SEARCH_CYCLES + step * (crossing - code)) + rng.choice([-1, 0, 0, 1])
             for code in range(64)]
    if rng.random() < 0.1:
        flat = rng.randrange(63)
        table[flat + 1] = table[flat]
    if rng.random() < 0.2:
        # equal distances on both sides of the target
        code = max(0, min(62, round(crossing)))
        gap = rng.randrange(1, 8)
        table[code], table[code + 1] = calibration.SEARCH_CYCLES + gap, calibration.SEARCH_CYCLES - gap
    return lambda code: max(0, table[code] + rng.choice([-1, 0, 1]))


@cocotb.test()
async def search_arithmetic(dut):
    """band_search against model.calibration.band_search on the same counts, over random count tables."""
    rng = random.Random(7)
    await started(dut)
    mismatches = []
    for vector in range(VECTORS):
        requests, counts = await counted(dut, search_counts(rng))
        given = iter(counts)
        code, ok, trace = calibration.band_search(lambda _: next(given))
        rtl = (int(dut.code.value), bool(dut.ok.value))
        if [entry[0] for entry in trace] != requests or rtl != (code, ok):
            mismatches.append(f"vector {vector}: counts {counts} codes {requests}: controller {rtl}, "
                              f"model {(code, ok)} codes {[entry[0] for entry in trace]}")
        kept = dict(trace)[code]
        if bool(dut.above.value) != (kept >= calibration.SEARCH_CYCLES):
            mismatches.append(f"vector {vector}: side of the target wrong for count {kept}")
    assert not mismatches, "\n".join(mismatches[:5])


def gain_counts(rng):
    target = calibration.GAIN_CYCLES
    kind = rng.random()
    if kind < 0.7:
        slope = rng.choice([rng.randint(1, 30), rng.randint(30, 120), rng.randint(120, 1200)])
        start = target - rng.randint(-2 * slope, 6 * slope)
        counts = [start + round(slope * j * rng.uniform(0.6, 1.4)) for j in range(5)]
    elif kind < 0.85:
        counts = [target + rng.randint(-60, 60) for _ in range(5)]
    else:
        counts = [target + rng.randint(-3000, 3000) for _ in range(5)]
    return [max(0, min(65535, count)) for count in counts]


@cocotb.test()
async def gain_arithmetic(dut):
    """gain_calibration against model.calibration.gain_calibration, over random counts at the presets."""
    rng = random.Random(11)
    await started(dut)
    mismatches = []
    vectors = [gain_counts(rng) for _ in range(VECTORS)]
    # the clamps at both ends and a slope that does not rise
    vectors += [[16300, 16320, 16340, 16360, 16380], [16000, 16300, 16600, 16900, 17200],
                [16384, 16385, 16386, 16387, 16388], [16400, 16390, 16380, 16370, 16360],
                [16384, 16384, 16384, 16384, 16384], [16300, 16342, 16384, 16426, 16468]]
    for vector, counts in enumerate(vectors):
        requests, given = await counted(dut, lambda point: counts[point])
        segment, slope, icp, ok = calibration.gain_calibration(counts)
        rtl_ok = bool(dut.ok.value)
        if requests != [0, 1, 2, 3, 4] or rtl_ok != ok or (ok and int(dut.icp.value) != icp):
            mismatches.append(f"vector {vector}: counts {counts}: controller ok {rtl_ok} icp "
                              f"{int(dut.icp.value)}, model ok {ok} icp {icp} (segment {segment}, slope {slope})")
    assert not mismatches, "\n".join(mismatches[:5])
