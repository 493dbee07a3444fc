import json
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import calibration, loop as model_loop, parameters, plant  # noqa: E402

from loop import (BAND_OVERRIDE, BAND_OVERRIDE_ENABLE, CONTROL, ICP_OVERRIDE,  # noqa: E402
                  ICP_OVERRIDE_ENABLE, PERIOD_PS, RESTART, STANDBY, STATUS, TAP, ClosedLoop)

CORNERS = sorted(ROOT.glob("tests/cases/model_*.json"))
NOMINAL = ROOT / "tests/cases/model_nominal.json"

PERIOD_S = 1e-8
TARGET_HZ = 3.0e9
START_LIMIT = 140_000           # reset to lock through both calibrations, about 126,000 cycles
SEARCH_LIMIT = 45_000           # reset to the end of the band search, about 38,000 cycles
CLOSE_LIMIT = 12_000            # preset, release and lock, or the CLOSE timeout
REFRESH_CYCLES = 100_000        # one refresh a millisecond
RELOCK_PPM = 20                 # relock ends when the cycle frequency stays this close
RELOCK_HOLD = 300               # for this many cycles, as model.loop.relock counts it
RELOCK_ALLOWANCE_S = 0.05e-6    # the controller releases the divider a cycle after the model's exit
PUMP_LEAD_CYCLES = 20           # the pump's 0.2 µs start before the PFD leaves reset
TAP_STEADY = 3                  # cycles the tap word holds after its strobe
TAP_LEAD = 2                    # cycles from the strobe that stops the tap to the oscillator's stop

# Standby exit trace for the relock bench: every output change from the rising edge that takes the
# exit write, compared with the committed copy so that the copy can't go stale.
EXIT_TRACE = ROOT / "tests/cases/standby_exit.json"
EXIT_TRACE_CYCLES = 40          # past the detector's release, 34.5 cycles after the write
TRACED = ("band", "icp", "preset", "en_bias", "en_vco", "hold", "aac_fast", "en_div", "rst_b", "en_pfd", "en_cp",
          "en_buf")

# Target sweep: offsets of the tank capacitance in twentieths of a bank step, over two steps. A band
# search and close cost about 4 CPU seconds a point, so the sweep runs every tenth twentieth and the
# twentieths on either side of each change of the nearest band, where the neighbour compare decides.
SWEEP_STRIDE = 10


# MODEL ARITHMETIC ON IDEAL COUNTS

def ideal_count(tank, code, level, offset_f, cycles):
    return round(cycles * tank.frequency(code, level, offset_f) / TARGET_HZ)


def model_codes(values, offset_f=0.0):
    """(band, icp) that model.calibration picks from noiseless counts of the parameter set's tank."""
    tank = values.tank()
    middle = values.presets_v[2]
    band, ok, _ = calibration.band_search(
        lambda code: ideal_count(tank, code, middle, offset_f, calibration.SEARCH_CYCLES))
    assert ok, "no band of the model reaches the target"
    counts = [ideal_count(tank, band, level, offset_f, calibration.GAIN_CYCLES) for level in values.presets_v]
    _, _, icp, ok = calibration.gain_calibration(counts)
    assert ok, "the model's gain calibration fails"
    return band, icp


def replayed_search(trace):
    """model.calibration.band_search fed with the controller's own counts, in the order counted."""
    asked = []

    def count(code):
        if len(asked) == len(trace):
            raise AssertionError(f"the model counts more bands than the controller did: {trace}")
        asked.append(code)
        return trace[len(asked) - 1]

    code, ok, model_trace = calibration.band_search(count)
    if len(asked) != len(trace):
        raise AssertionError(f"the model counted {len(asked)} bands, the controller {len(trace)}")
    return code, ok, model_trace


def nearest_bands(tank, level, offset_f):
    """Band codes by distance from the target at level, in counts of a band-search window."""
    return {code: abs(tank.frequency(code, level, offset_f) / TARGET_HZ - 1) * calibration.SEARCH_CYCLES
            for code in range(64)}


def sweep_points(tank, level):
    nearest = [min(distances, key=distances.get)
               for distances in (nearest_bands(tank, level, k / 20 * tank.unit_f) for k in range(41))]
    points = set(range(0, 41, SWEEP_STRIDE))
    for k in range(40):
        if nearest[k] != nearest[k + 1]:
            points |= {k, k + 1}
    return sorted(points)


# SEQUENCE RULES

class SequenceCheck:
    """Rules every cycle must keep, from the circuits' needs and the standby exit of the design review."""

    def __init__(self):
        self.pump_on = 0
        self.previous = None
        self.tap_running = False
        self.faults = []

    def __call__(self, loop):
        rise, fall = loop.rise, loop.fall
        after = {**rise, **fall} if fall else rise
        self.pump_on = self.pump_on + 1 if rise["en_cp"] else 0

        if self.previous is not None:
            if fall and fall.get("en_pfd"):
                if self.pump_on < PUMP_LEAD_CYCLES:
                    self.fault(loop, f"PFD released {self.pump_on} cycles after the pump")
                if not (rise["rst_b"] and not self.previous["rst_b"]):
                    self.fault(loop, "PFD released on a falling edge that does not follow the rst_b release")
            if rise["en_pfd"] and not self.previous["en_pfd"]:
                self.fault(loop, "PFD released on a rising edge")
            # The tap model runs the word of the strobes up to two cycles back, and a strobe in the last
            # two cycles carries the word as it stood then.
            for name in ("en_vco", "en_div"):
                if self.previous[name] and not rise[name] and (self.tap_running or self.previous["tap_en"]
                                                               or rise["tap_en"]):
                    self.fault(loop, f"{name} fell less than {TAP_LEAD} cycles after the tap's stop")
        if fall and "aac_fast" in fall:
            self.fault(loop, "AAC gear changed on a falling edge")
        for controls in (rise, after):
            if controls["preset"] is not None and controls["en_cp"]:
                self.fault(loop, "preset applied with the pump on")
            if controls["hold"] and (controls["en_vco"] or controls["aac_fast"] or controls["en_div"]
                                     or controls["en_cp"] or controls["en_pfd"] or controls["en_buf"]):
                self.fault(loop, "hold with a block of the loop still on")
            if controls["aac_fast"] and controls["en_cp"]:
                self.fault(loop, "AAC fast gear with the pump on")
            if controls["en_buf"] != loop.locked_pin:
                self.fault(loop, "output buffer not following lock")
        self.previous = after
        self.tap_running = loop.tap.enable

    def fault(self, loop, text):
        if len(self.faults) < 10:
            self.faults.append(f"cycle {loop.cycles}: {text}")

    def verify(self):
        assert not self.faults, "; ".join(self.faults)


# AAC GEAR

FAST_STATES = ("VCO_ON", "BAND_SEARCH", "GAIN_CAL")


def sequence_step(state, controls):
    """The state and, in CLOSE and STANDBY, the phase that the controls show. RELEASE counts as TRACK."""
    if state not in ("CLOSE", "STANDBY"):
        return state
    if controls["preset"] is not None:
        phase = "PRESET"
    elif controls["hold"]:
        phase = "HOLD"
    elif controls["en_cp"] and not controls["rst_b"]:
        phase = "WAKE"
    elif controls["en_pfd"]:
        phase = "TRACK"
    elif controls["en_cp"]:
        phase = "SLEEP"
    else:
        phase = "PARK"
    return f"{state} {phase}"


class GearLog:
    """aac_fast levels by step of the sequence.

    The status word shows the state that the outputs of the step before were decoded from, so each
    status is paired with the controls one step back. Steps whose status word is stale, just after
    a register access, are skipped.
    """

    def __init__(self):
        self.previous = None
        self.levels = {}

    def __call__(self, loop):
        if self.previous is not None and loop.address == STATUS and loop.status_age >= 2:
            step = sequence_step(loop.status.state, self.previous)
            self.levels.setdefault(step, set()).add(self.previous["aac_fast"])
        self.previous = {**loop.rise, **loop.fall} if loop.fall else loop.rise

    def verify(self, steps, what):
        """Each of steps seen since the last verify, and aac_fast high in the calibration states only."""
        missing = [step for step in steps if step not in self.levels]
        wrong = {step: sorted(levels) for step, levels in self.levels.items() if levels != {step in FAST_STATES}}
        self.levels = {}
        assert not missing, f"{what}: {', '.join(missing)} not reached"
        assert not wrong, f"{what}: aac_fast levels {wrong}"


# SECOND TAP

TAP_OUTPUTS = ("tap_en", "tap_ratio", "tap_stb")
# edges from the one that takes a standby or restart write
ENTRY = {"buffer": 2, "off": 2, "strobe": 3, "vco": 3 + TAP_LEAD, "divider": 3 + TAP_LEAD}
WATCHED = ("en_buf", "en_cp", "en_vco", "en_div")


class TapCheck:
    """The tap word and strobe against the TAP register, every cycle.

    The word moves only at a rising edge, to the register's word with the enable gated by en_buf, and
    as soon as the last strobe allows. Its strobe toggles exactly one cycle later, and the word then
    holds for TAP_STEADY cycles. The harness's tap model must run the word of every strobe from the
    cycle after it. Writes take effect two steps after the write's own, since each step reads the
    snapshot of the edge before and the word is loaded at the edge after the write.
    """

    def __init__(self):
        self.register = (False, 0)
        self.writes = []
        self.word = self.strobe = None
        self.sent = None
        self.changed_at = self.toggled_at = None
        self.unstrobed = False
        self.changes = []
        self.toggles = []
        self.edges = {name: [] for name in WATCHED}
        self.levels = None
        self.faults = []

    def __call__(self, loop):
        rise, fall, cycle = loop.rise, loop.fall, loop.cycles
        while self.writes and self.writes[0][0] <= cycle:
            self.register = self.writes.pop(0)[1]
        word = (rise["tap_en"], rise["tap_ratio"])
        strobe = rise["tap_stb"]
        levels = {name: rise[name] for name in WATCHED}
        if fall and any(name in fall for name in TAP_OUTPUTS):
            self.fault(cycle, "tap output moved on a falling edge")
        if self.word is None:
            self.word, self.strobe, self.levels = word, strobe, levels
            self.sent = (loop.tap.enable, loop.tap.ratio)
            return

        for name, level in levels.items():
            if level != self.levels[name]:
                self.edges[name].append((cycle, level))
        if (loop.tap.enable, loop.tap.ratio) != self.sent:
            self.fault(cycle, f"tap model runs {loop.tap}, last strobe sent {self.sent}")

        wanted = (self.register[0] and rise["en_buf"], self.register[1])
        changed, toggled = word != self.word, strobe != self.strobe
        if toggled:
            if self.changed_at != cycle - 1 or not self.unstrobed:
                self.fault(cycle, "strobe toggled without a word the cycle before")
            self.toggled_at, self.sent, self.unstrobed = cycle, word, False
            self.toggles.append((cycle, word))
        elif self.unstrobed:
            self.fault(cycle, "no strobe a cycle after the word changed")
        if changed:
            if toggled or self.unstrobed:
                self.fault(cycle, "word changed before its strobe")
            if self.toggled_at is not None and cycle - self.toggled_at < TAP_STEADY:
                self.fault(cycle, f"word held {cycle - self.toggled_at} cycles after its strobe")
            if word != wanted:
                self.fault(cycle, f"word {word}, the register gives {wanted}")
            self.changed_at, self.unstrobed = cycle, True
            self.changes.append((cycle, word))
        elif word != wanted and not toggled and (self.toggled_at is None
                                                 or cycle - self.toggled_at >= TAP_STEADY):
            self.fault(cycle, f"word {word} kept against {wanted} with no strobe in the way")
        self.word, self.strobe, self.levels = word, strobe, levels

    def fault(self, cycle, text):
        if len(self.faults) < 10:
            self.faults.append(f"cycle {cycle}: {text}")

    def falls(self, name, since):
        return [cycle for cycle, level in self.edges[name] if cycle > since and not level]

    def rises(self, name, since):
        return [cycle for cycle, level in self.edges[name] if cycle > since and level]

    def stop(self, written):
        """Edges from the one that took the write of step written to the buffer's fall, the off word,
        its strobe, and the fall of the pump, the oscillator and the dividers. A step sees the edge
        before its own."""
        def first(cycles):
            return cycles[0] - written - 1 if cycles else None

        return {"buffer": first(self.falls("en_buf", written)),
                "off": first([cycle for cycle, word in self.changes if cycle > written and not word[0]]),
                "strobe": first([cycle for cycle, word in self.toggles if cycle > written and not word[0]]),
                "pump": first(self.falls("en_cp", written)), "vco": first(self.falls("en_vco", written)),
                "divider": first(self.falls("en_div", written))}

    def verify(self):
        assert not self.faults, "; ".join(self.faults)


async def tap_write(loop, tap, enable, ratio):
    await loop.write(TAP, int(enable) | ratio << 1)
    tap.writes.append((loop.cycles + 2, (bool(enable), ratio)))


async def closed_loop(dut, values, offset_f=0.0):
    loop = ClosedLoop(dut, plant.Plant(values, capacitance_offset_f=offset_f))
    check = SequenceCheck()
    loop.watchers.append(check)
    await loop.start()
    return loop, check


async def force_codes(loop, band, icp):
    await loop.write(BAND_OVERRIDE, band)
    await loop.write(ICP_OVERRIDE, icp)
    await loop.write(CONTROL, BAND_OVERRIDE_ENABLE | ICP_OVERRIDE_ENABLE)


def in_lock(loop):
    return loop.status.state == "LOCKED"


def settled(loop):
    return loop.status.state in ("LOCKED", "FAILED")


def frequency_error_ppm(loop):
    """Error of the oscillator's mean frequency over the last cycle."""
    return (loop.plant.mean_frequency / TARGET_HZ - 1) * 1e6


# OUTPUT TRACE

async def record_outputs(dut, cycles):
    """Values of the controller's outputs at the next rising edge and their changes over cycles
    periods from it, in ps after that edge."""
    await RisingEdge(dut.ref_clk)
    zero = get_sim_time("ps")
    signals = {name: getattr(dut, name) for name in TRACED}
    initial = {name: int(signal.value) for name, signal in signals.items()}
    changes = []

    async def watch(name, signal):
        while True:
            await signal.value_change
            changes.append([int(get_sim_time("ps") - zero), name, int(signal.value)])

    watchers = [cocotb.start_soon(watch(name, signal)) for name, signal in signals.items()]
    await Timer(cycles * PERIOD_PS, "ps")
    for watcher in watchers:
        watcher.cancel()
    return {"period_ps": PERIOD_PS, "initial": initial, "changes": sorted(changes)}


def compare_trace(trace, path):
    """Write the recorded trace beside the run and fail unless the committed copy holds the same."""
    header = {"generated_by": "tests/logic/cases.py, case standby; make standby-exit copies it",
              "zero": "the rising reference edge that takes the standby exit write",
              "period_ps": trace["period_ps"], "initial": trace["initial"]}
    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in header.items()]
    changes = ",\n".join(f"  {json.dumps(change)}" for change in trace["changes"])
    Path("standby_exit.json").write_text("{\n" + "\n".join(lines) + f"\n \"changes\": [\n{changes}\n ]\n}}\n")
    assert path.is_file(), f"no committed trace {path}"
    committed = json.loads(path.read_text())
    differing = [key for key in trace if committed.get(key) != trace[key]]
    assert not differing, f"the standby exit no longer matches {path.name}: {', '.join(differing)} differ"


# CASES

@cocotb.test()
@cocotb.parametrize(corner=[path.stem.removeprefix("model_") for path in CORNERS])
async def start_up(dut, corner):
    """Reset to lock, with the band and pump codes that model.calibration takes from the same counts."""
    values = parameters.load(ROOT / f"tests/cases/model_{corner}.json")
    loop, check = await closed_loop(dut, values)
    searched = []

    def record(loop):
        if loop.status.state == "BAND_SEARCH" and (not searched or searched[-1] != loop.rise["band"]):
            searched.append(loop.rise["band"])

    loop.watchers.append(record)
    taken = await loop.run_until(settled, START_LIMIT, "lock")
    loop.watchers.remove(record)
    status = loop.status
    assert status.state == "LOCKED" and not status.cal_fail, f"{status}"
    dut._log.info(f"{corner}: locked after {taken * PERIOD_S * 1e6:.1f} µs, band {status.band}, "
                  f"icp {status.icp}, vctrl {loop.plant.vctrl:.3f} V")

    trace = [count for count in await loop.search_counts() if count]
    band, ok, model_trace = replayed_search(trace)
    codes = [code for code, _ in model_trace]
    # the outputs move to the kept band just before the search ends
    collapsed = [code for index, code in enumerate(codes) if index == 0 or codes[index - 1] != code]
    if band != collapsed[-1]:
        collapsed.append(band)
    assert collapsed == searched, f"model counts bands {codes}, the controller {searched}"
    assert ok and band == status.band, f"model band {band} ok {ok}, controller {status.band}"

    counts = await loop.gain_counts()
    _, slope, icp, ok = calibration.gain_calibration(counts)
    assert ok and icp == status.icp, f"model icp {icp} from {counts} (slope {slope}), controller {status.icp}"

    await loop.run(2000)
    assert in_lock(loop) and not loop.status.loss_of_lock, f"lock not held: {loop.status}"
    error = frequency_error_ppm(loop)
    assert abs(error) < RELOCK_PPM, f"locked {error:.1f} ppm off"
    low, high = values.presets_v[0], values.presets_v[-1]
    assert low <= loop.plant.vctrl <= high, f"locked at vctrl {loop.plant.vctrl:.3f} V"
    check.verify()


@cocotb.test()
@cocotb.parametrize(side=["slow", "fast"])
async def unreachable_target(dut, side):
    """A tank that no band brings to the target ends the band search with cal_fail."""
    values = parameters.load(NOMINAL)
    offset_f = 0.4e-12 if side == "slow" else -0.4e-12
    loop, check = await closed_loop(dut, values, offset_f)
    await loop.run_until(settled, SEARCH_LIMIT, "end of calibration")
    status = loop.status
    assert status.state == "FAILED" and status.cal_fail and loop.cal_fail_pin, f"{status}"
    assert status.band == (0 if side == "slow" else 63), f"search ended on band {status.band}"

    trace = [count for count in await loop.search_counts() if count]
    band, ok, _ = replayed_search(trace)
    assert band == status.band and not ok, f"model band {band} ok {ok}"

    await loop.run(200)
    rise = loop.rise
    assert not (rise["en_vco"] or rise["en_cp"] or rise["en_pfd"] or rise["en_buf"]), f"{rise}"
    check.verify()


@cocotb.test()
async def target_sweep(dut):
    """The target moved across two band steps: each point locks on the band nearer the target.

    The pump code is forced to the model's so that each point costs a band search and a close only;
    gain calibration is covered by start_up.
    """
    values = parameters.load(NOMINAL)
    tank = values.tank()
    middle = values.presets_v[2]
    _, icp = model_codes(values)
    failures = []
    for twentieths in sweep_points(tank, middle):
        offset_f = twentieths / 20 * tank.unit_f
        loop, check = await closed_loop(dut, values, offset_f)
        await loop.write(ICP_OVERRIDE, icp)
        await loop.write(CONTROL, ICP_OVERRIDE_ENABLE)
        try:
            await loop.run_until(settled, SEARCH_LIMIT, "lock")
        except AssertionError as error:
            failures.append(f"{twentieths}/20: {error}")
            continue
        status = loop.status
        trace = [count for count in await loop.search_counts() if count]
        band, ok, _ = replayed_search(trace)

        # up to two counts of rounding allowed between the nearest band and the one kept
        distance = nearest_bands(tank, middle, offset_f)
        nearest = min(distance, key=distance.get)
        acceptable = {code for code in distance if distance[code] <= distance[nearest] + 2}
        dut._log.info(f"{twentieths}/20 step: band {status.band} ({status.state}), nearest {nearest}, "
                      f"acceptable {sorted(acceptable)}")
        if status.state != "LOCKED":
            failures.append(f"{twentieths}/20: {status}")
        elif band != status.band or not ok:
            failures.append(f"{twentieths}/20: model band {band}, controller {status.band}")
        elif status.band not in acceptable:
            failures.append(f"{twentieths}/20: band {status.band}, nearest {nearest}")
        if check.faults:
            failures.append(f"{twentieths}/20: {check.faults}")
    assert not failures, "; ".join(failures)


def close_offset(tank, band, neighbour, recovers):
    """A tank capacitance offset at which band can't reach the target, and neighbour can (in the
    middle of the offsets where it can) or can't either (a band step beyond the first such offset)."""
    offsets = [step / 40 * tank.unit_f for step in range(-240, 241)]
    own = [tank.vctrl_for(band, TARGET_HZ, offset) is not None for offset in offsets]
    other = [tank.vctrl_for(neighbour, TARGET_HZ, offset) is not None for offset in offsets]
    wanted = [not mine and theirs == recovers for mine, theirs in zip(own, other)]
    first = min((index for index in range(len(offsets)) if wanted[index]), key=lambda index: abs(offsets[index]))
    if not recovers:
        return offsets[first] + tank.unit_f * (1 if offsets[first] > 0 else -1)
    last = first
    while last + 1 < len(offsets) and wanted[last + 1]:
        last += 1
    while first > 0 and wanted[first - 1]:
        first -= 1
    return (offsets[first] + offsets[last]) / 2


@cocotb.test()
@cocotb.parametrize(outcome=["locks", "fails"])
async def close_retry(dut, outcome):
    """A band that can't lock times CLOSE out, which retries once with the neighbour on the other side
    of the target, and sets cal_fail if that one fails too. The tank is moved as CLOSE begins; the
    pump code is forced so that gain calibration is skipped."""
    values = parameters.load(NOMINAL)
    tank = values.tank()
    _, icp = model_codes(values)
    loop, check = await closed_loop(dut, values)
    gear = GearLog()
    loop.watchers.append(gear)
    await loop.write(ICP_OVERRIDE, icp)
    await loop.write(CONTROL, ICP_OVERRIDE_ENABLE)
    await loop.run_until(lambda loop: loop.status.state in ("CLOSE", "FAILED"), SEARCH_LIMIT, "CLOSE")
    trace = [count for count in await loop.search_counts() if count]
    band, ok, model_trace = replayed_search(trace)
    assert ok and band == loop.status.band, f"model band {band}, controller {loop.status}"
    above = dict(model_trace)[band] >= calibration.SEARCH_CYCLES
    neighbour = band + 1 if above else band - 1
    loop.plant.capacitance_offset_f = close_offset(tank, band, neighbour, outcome == "locks")

    await loop.run_until(lambda loop: loop.status.band != band or loop.status.state != "CLOSE", CLOSE_LIMIT,
                         "CLOSE timeout")
    assert loop.status.band == neighbour and loop.status.state == "CLOSE", f"retry: {loop.status}"
    await loop.run_until(settled, CLOSE_LIMIT + 1000, "end of the retry")
    if outcome == "locks":
        assert in_lock(loop) and not loop.status.cal_fail, f"{loop.status}"
    else:
        assert loop.status.state == "FAILED" and loop.status.cal_fail, f"{loop.status}"
    await loop.run(4)
    gear.verify(("BAND_SEARCH", "CLOSE PRESET", "CLOSE WAKE", "CLOSE TRACK",
                 "LOCKED" if outcome == "locks" else "FAILED"), "retry")
    check.verify()


@cocotb.test()
async def loss_of_lock(dut):
    """A large step of the tank capacitance in lock sets the sticky loss-of-lock flag."""
    values = parameters.load(NOMINAL)
    band, icp = model_codes(values)
    loop, check = await closed_loop(dut, values)
    await force_codes(loop, band, icp)
    await loop.run_until(settled, START_LIMIT, "lock")
    assert in_lock(loop), f"{loop.status}"
    await loop.run(600)
    assert in_lock(loop) and not loop.status.loss_of_lock, f"{loop.status}"

    # six bank steps, beyond the varactor's reach
    loop.plant.capacitance_offset_f = 6 * values.tank().unit_f
    await loop.run_until(lambda loop: loop.status.loss_of_lock, 2000, "loss of lock")
    assert not loop.locked_pin, "locked output still high"
    await loop.run(3000)
    assert loop.status.loss_of_lock, f"flag not sticky: {loop.status}"

    # a restart clears the flag and starts again from BIAS
    loop.plant.capacitance_offset_f = 0.0
    await loop.write(CONTROL, RESTART | BAND_OVERRIDE_ENABLE | ICP_OVERRIDE_ENABLE)
    await loop.run(4)
    assert loop.status.state == "BIAS" and not loop.status.loss_of_lock, f"restart: {loop.status}"
    await loop.run_until(settled, START_LIMIT, "lock after the restart")
    assert in_lock(loop), f"{loop.status}"
    check.verify()


@cocotb.test()
async def standby(dut):
    """Standby holds the codes, refreshes the loop every millisecond, and relocks on exit in time."""
    values = parameters.load(NOMINAL)
    band, icp = model_codes(values)
    loop, check = await closed_loop(dut, values)
    await force_codes(loop, band, icp)
    await loop.run_until(settled, START_LIMIT, "lock")
    await loop.run(600)
    assert in_lock(loop), f"{loop.status}"

    await loop.write(CONTROL, BAND_OVERRIDE_ENABLE | ICP_OVERRIDE_ENABLE | STANDBY)
    await loop.run_until(lambda loop: loop.rise["hold"], 20, "hold")
    held_at = loop.cycles
    assert loop.status.state == "STANDBY", f"{loop.status}"
    assert (loop.rise["band"], loop.rise["icp"]) == (band, icp), f"codes not held: {loop.rise}"

    # first refresh
    await loop.run_until(lambda loop: not loop.rise["hold"], REFRESH_CYCLES + 100, "refresh")
    interval = loop.cycles - held_at
    assert abs(interval - REFRESH_CYCLES) <= REFRESH_CYCLES // 50, f"refresh after {interval} cycles"
    awake = 0
    while not loop.rise["hold"]:
        assert not loop.rise["en_buf"], "buffer on during the refresh"
        awake += 1
        await loop.advance()
        assert awake < 3000, "refresh does not end"
    assert 800 <= awake <= 1500, f"refresh of {awake} cycles"
    assert loop.status.state == "STANDBY" and not loop.status.loss_of_lock, f"refresh lost lock: {loop.status}"
    held_at = loop.cycles

    # exit just before the next refresh, the longest droop
    await loop.run(REFRESH_CYCLES - 3000 - (loop.cycles - held_at))
    assert loop.rise["hold"], "refresh came early"
    vctrl_held = loop.plant.vctrl
    recorder = cocotb.start_soon(record_outputs(dut, EXIT_TRACE_CYCLES))
    await loop.write(CONTROL, BAND_OVERRIDE_ENABLE | ICP_OVERRIDE_ENABLE)
    await loop.run_until(lambda loop: not loop.rise["hold"], 10, "exit")
    exit_at = loop.cycles - 1
    settled_at = exit_at
    while loop.cycles - settled_at < RELOCK_HOLD or loop.status.state != "LOCKED":
        await loop.step()
        if abs(frequency_error_ppm(loop)) > RELOCK_PPM:
            settled_at = loop.cycles
        assert loop.cycles - exit_at < CLOSE_LIMIT, f"no relock: {loop.status}"
    relock = (settled_at - exit_at) * PERIOD_S
    worst = model_loop.relock(values)["relock_s"]
    dut._log.info(f"relock {relock * 1e6:.2f} µs after exit, model's worst {worst * 1e6:.2f} µs, "
                  f"vctrl {vctrl_held:.4f} V when held")
    assert relock <= worst + RELOCK_ALLOWANCE_S, f"relock took {relock * 1e6:.2f} µs"
    await loop.run(600)
    assert in_lock(loop) and not loop.status.loss_of_lock, f"{loop.status}"
    check.verify()
    compare_trace(await recorder, EXIT_TRACE)


@cocotb.test()
async def aac_gear(dut):
    """The AAC's fast gear is selected from VCO_ON to the end of gain calibration and released in every
    other state: start-up, standby with a refresh, a recalibration after a slip, a restart and cal_fail."""
    values = parameters.load(NOMINAL)
    band, icp = model_codes(values)
    loop, check = await closed_loop(dut, values)
    gear = GearLog()
    loop.watchers.append(gear)

    # start-up through both calibrations
    await loop.run_until(settled, START_LIMIT, "lock")
    await loop.run(600)
    assert in_lock(loop), f"{loop.status}"
    gear.verify(("BIAS", "VCO_ON", "BAND_SEARCH", "GAIN_CAL", "CLOSE PRESET", "CLOSE WAKE", "CLOSE TRACK",
                 "LOCKED"), "start-up")

    # standby, one refresh and the exit from the hold
    await loop.write(CONTROL, STANDBY)
    await loop.run_until(lambda loop: loop.rise["hold"], 20, "hold")
    await loop.run_until(lambda loop: not loop.rise["hold"], REFRESH_CYCLES + 100, "refresh")
    await loop.run_until(lambda loop: loop.rise["hold"], 3000, "end of the refresh")
    await loop.run(1000)
    await loop.write(CONTROL, 0)
    await loop.run_until(in_lock, CLOSE_LIMIT, "relock after standby")
    await loop.run(600)
    assert in_lock(loop) and not loop.status.loss_of_lock, f"{loop.status}"
    gear.verify(("LOCKED", "STANDBY SLEEP", "STANDBY PARK", "STANDBY HOLD", "STANDBY WAKE", "STANDBY TRACK",
                 "CLOSE WAKE", "CLOSE TRACK"), "standby")

    # A six-step tank change slips and reruns the band search. The pump code is forced to the one
    # calibrated, so that gain calibration is skipped.
    await loop.write(ICP_OVERRIDE, loop.status.icp)
    await loop.write(CONTROL, ICP_OVERRIDE_ENABLE)
    loop.plant.capacitance_offset_f = 6 * values.tank().unit_f
    await loop.run_until(lambda loop: loop.status.state == "BAND_SEARCH", 2000, "recalibration")
    await loop.run_until(settled, SEARCH_LIMIT, "lock after the recalibration")
    assert in_lock(loop), f"{loop.status}"
    gear.verify(("LOCKED", "BAND_SEARCH", "CLOSE PRESET", "CLOSE WAKE", "CLOSE TRACK"), "recalibration")

    # restart from LOCKED with both codes forced
    await loop.write(BAND_OVERRIDE, band)
    await loop.write(ICP_OVERRIDE, icp)
    await loop.write(CONTROL, RESTART | BAND_OVERRIDE_ENABLE | ICP_OVERRIDE_ENABLE)
    loop.plant.capacitance_offset_f = 0.0
    await loop.run_until(lambda loop: loop.status.state == "BIAS", 10, "restart")
    await loop.run_until(settled, START_LIMIT, "lock after the restart")
    assert in_lock(loop), f"{loop.status}"
    gear.verify(("LOCKED", "BIAS", "VCO_ON", "CLOSE PRESET", "CLOSE WAKE", "CLOSE TRACK"), "restart")
    check.verify()

    # a tank that no band reaches
    loop, check = await closed_loop(dut, values, 0.4e-12)
    gear = GearLog()
    loop.watchers.append(gear)
    await loop.run_until(settled, SEARCH_LIMIT, "end of calibration")
    await loop.run(200)
    assert loop.status.state == "FAILED" and loop.cal_fail_pin, f"{loop.status}"
    gear.verify(("BIAS", "VCO_ON", "BAND_SEARCH", "FAILED"), "cal_fail")
    check.verify()


@cocotb.test()
async def overrides(dut):
    """Band and pump overrides skip their calibration steps and reach the outputs."""
    values = parameters.load(NOMINAL)
    band, icp = model_codes(values)
    loop, check = await closed_loop(dut, values)
    states = set()
    loop.watchers.append(lambda loop: states.add(loop.status.state))
    other = icp - 2 if icp >= 2 else icp + 2
    await force_codes(loop, band, other)
    await loop.run_until(settled, START_LIMIT, "lock")
    assert in_lock(loop), f"{loop.status}"
    assert not states & {"BAND_SEARCH", "GAIN_CAL"}, f"calibration ran: {states}"
    assert (loop.rise["band"], loop.rise["icp"]) == (band, other), f"{loop.rise}"

    await loop.write(ICP_OVERRIDE, icp)
    await loop.run(4)
    assert loop.rise["icp"] == icp and loop.status.icp == icp, f"{loop.rise} {loop.status}"
    await loop.run(600)
    assert in_lock(loop), f"{loop.status}"
    check.verify()


@cocotb.test()
async def reset_in_sequence(dut):
    """A reset during gain calibration returns to BIAS with every output off, and the next start locks."""
    values = parameters.load(NOMINAL)
    loop, check = await closed_loop(dut, values)
    await loop.run_until(lambda loop: loop.status.state == "GAIN_CAL", SEARCH_LIMIT, "gain calibration")
    await loop.run(3000)

    dut.rst_n.value = 0
    await loop.step()
    await loop.step()
    rise = loop.rise
    assert not any(rise[name] for name in ("en_bias", "en_vco", "hold", "aac_fast", "en_div", "rst_b", "en_pfd",
                                           "en_cp", "en_buf")), f"outputs in reset: {rise}"
    dut.rst_n.value = 1
    await loop.run(8)
    assert loop.status.state == "BIAS" and loop.rise["en_bias"], f"{loop.status}"
    assert all(count == 0 for count in await loop.gain_counts()), "counts survive the reset"

    await loop.run_until(settled, START_LIMIT, "lock")
    status = loop.status
    assert status.state == "LOCKED", f"{status}"
    trace = [count for count in await loop.search_counts() if count]
    band, ok, _ = replayed_search(trace)
    assert ok and band == status.band, f"model band {band}, controller {status.band}"
    counts = await loop.gain_counts()
    _, _, icp, ok = calibration.gain_calibration(counts)
    assert ok and icp == status.icp, f"model icp {icp}, controller {status.icp}"
    check.verify()


@cocotb.test()
async def tap(dut):
    """The second tap's word and strobe: every ratio written with the enable in both orders and in one
    write, writes closer than the strobe allows, the enable gated off outside LOCKED, through a refresh
    and after a slip, and the tap stopped two cycles before the oscillator in standby and in restart."""
    values = parameters.load(NOMINAL)
    band, icp = model_codes(values)
    forced = BAND_OVERRIDE_ENABLE | ICP_OVERRIDE_ENABLE
    loop, check = await closed_loop(dut, values)
    await force_codes(loop, band, icp)
    await loop.run(4)
    tap_check = TapCheck()
    loop.watchers.append(tap_check)

    def runs(enable, ratio):
        return (loop.tap.enable, loop.tap.ratio) == (enable, ratio)

    # enable written before lock
    await loop.run_until(lambda loop: loop.status.state == "VCO_ON", 1100, "VCO_ON")
    await tap_write(loop, tap_check, 1, 2)
    assert await loop.read(TAP) == 0b101, "TAP register does not read back"
    await loop.run(6)
    assert runs(False, 2), f"tap runs {loop.tap} in {loop.status.state}"
    await loop.run_until(in_lock, START_LIMIT, "lock")
    await loop.run(4)
    assert runs(True, 2), f"tap runs {loop.tap} in lock"
    assert [cycle for cycle, sent in tap_check.changes if sent[0]][-1] == tap_check.rises("en_buf", 0)[-1], \
        "tap enabled apart from the output buffer"

    # every ratio, with the enable written before, after and with it
    for ratio in range(4):
        other = (ratio + 2) % 4
        await tap_write(loop, tap_check, 0, other)
        await loop.run(6)
        await tap_write(loop, tap_check, 1, other)
        await loop.run(6)
        assert runs(True, other), f"enable, then ratio {ratio}: {loop.tap} after the enable"
        await tap_write(loop, tap_check, 1, ratio)
        await loop.run(6)
        assert runs(True, ratio), f"enable, then ratio {ratio}: {loop.tap}"

        await tap_write(loop, tap_check, 0, other)
        await loop.run(6)
        await tap_write(loop, tap_check, 0, ratio)
        await loop.run(6)
        assert runs(False, ratio), f"ratio {ratio}, then enable: {loop.tap} after the ratio"
        await tap_write(loop, tap_check, 1, ratio)
        await loop.run(6)
        assert runs(True, ratio), f"ratio {ratio}, then enable: {loop.tap}"

        await tap_write(loop, tap_check, 0, other)
        await loop.run(6)
        await tap_write(loop, tap_check, 1, ratio)
        await loop.run(6)
        assert runs(True, ratio), f"ratio {ratio} with the enable: {loop.tap}"
        assert await loop.read(TAP) == 1 | ratio << 1, f"TAP register after ratio {ratio}"

    # Three writes on consecutive cycles: the first goes out, the other two wait for the word's hold
    # and only the last is sent.
    first = len(tap_check.changes)
    for ratio in (1, 2, 3):
        await tap_write(loop, tap_check, 1, ratio)
    await loop.run(12)
    sent = tap_check.changes[first:]
    assert [value for _, value in sent] == [(True, 1), (True, 3)], f"close writes sent {sent}"
    assert sent[1][0] - sent[0][0] == TAP_STEADY + 1, f"close writes sent at {sent}"
    assert runs(True, 3), f"tap runs {loop.tap} after the close writes"
    await tap_write(loop, tap_check, 1, 2)
    await loop.run(6)
    assert in_lock(loop), f"{loop.status}"

    # standby: the off word goes with the buffer, the oscillator stops two cycles after its strobe
    await loop.write(CONTROL, forced | STANDBY)
    written = loop.cycles
    await loop.run_until(lambda loop: loop.rise["hold"], 20, "hold")
    stop = tap_check.stop(written)
    dut._log.info(f"standby entry, edges after the write: {stop}")
    assert stop == {**ENTRY, "pump": 3}, f"standby entry {stop}"
    assert runs(False, 2), f"tap runs {loop.tap} in standby"

    # a refresh keeps it off, and a ratio written meanwhile goes out with the enable low
    await loop.run_until(lambda loop: not loop.rise["hold"], REFRESH_CYCLES + 100, "refresh")
    since = loop.cycles
    awake = 0
    while not loop.rise["hold"]:
        assert not loop.tap.enable and not loop.rise["tap_en"], f"tap on in the refresh, cycle {awake}"
        if awake == 500:
            await tap_write(loop, tap_check, 1, 1)
        else:
            await loop.advance()
        awake += 1
        assert awake < 3000, "refresh does not end"
    assert runs(False, 1), f"tap runs {loop.tap} after the refresh"
    refreshed = tap_check.falls("en_vco", since)[0] - tap_check.falls("en_cp", since)[0]
    assert refreshed == stop["vco"] - stop["pump"], f"oscillator off {refreshed} cycles after the pump, refresh"

    # on again in lock after the exit
    await loop.run(1000)
    await loop.write(CONTROL, forced)
    await loop.run_until(in_lock, CLOSE_LIMIT, "relock after standby")
    await loop.run(4)
    assert runs(True, 1), f"tap runs {loop.tap} after standby"

    # a standby write right after a tap write waits for the word's hold before the off word
    await loop.run(20)
    await tap_write(loop, tap_check, 1, 0)
    await loop.write(CONTROL, forced | STANDBY)
    written = loop.cycles
    await loop.run_until(lambda loop: loop.rise["hold"], 20, "hold")
    stop = tap_check.stop(written)
    dut._log.info(f"standby entry a cycle after a tap write, edges after the standby write: {stop}")
    assert stop["off"] == stop["buffer"] + TAP_STEADY - 1 and stop["strobe"] == stop["off"] + 1, \
        f"standby entry after a write {stop}"
    assert stop["vco"] == stop["divider"] == stop["strobe"] + TAP_LEAD, f"standby entry after a write {stop}"
    assert runs(False, 0), f"tap runs {loop.tap} in standby"
    await loop.run(100)
    await loop.write(CONTROL, forced)
    await loop.run_until(in_lock, CLOSE_LIMIT, "relock after standby")
    await loop.run(4)
    assert runs(True, 0), f"tap runs {loop.tap} after standby"

    # a slip turns it off with the buffer while the loop closes again
    loop.plant.capacitance_offset_f = 6 * values.tank().unit_f
    await loop.run_until(lambda loop: not loop.locked_pin, 2000, "slip")
    loop.plant.capacitance_offset_f = 0.0
    await loop.run(4)
    assert runs(False, 0) and loop.status.loss_of_lock, f"tap runs {loop.tap} after a slip, {loop.status}"
    await loop.run_until(in_lock, CLOSE_LIMIT, "relock after the slip")
    await loop.run(4)
    assert runs(True, 0), f"tap runs {loop.tap} after the relock"

    # restart, with the tap on and with it off
    for enable in (True, False):
        await tap_write(loop, tap_check, enable, 2)
        await loop.run(6)
        await loop.write(CONTROL, forced | RESTART)
        written = loop.cycles
        await loop.run_until(lambda loop: not loop.rise["en_vco"], 10, "restart")
        stop = tap_check.stop(written)
        dut._log.info(f"restart with the tap {'on' if enable else 'off'}, edges after the write: {stop}")
        expected = {**ENTRY, "pump": 2} if enable else {**ENTRY, "pump": 2, "off": None, "strobe": None}
        assert stop == expected, f"restart with the tap {'on' if enable else 'off'}: {stop}"
        assert loop.status.state == "BIAS", f"restart: {loop.status}"
        await loop.run_until(in_lock, START_LIMIT, "lock after the restart")
        await loop.run(4)
        assert runs(enable, 2), f"tap runs {loop.tap} after the restart"

    await tap_write(loop, tap_check, 0, 0)
    await loop.run(6)
    assert runs(False, 0), f"tap runs {loop.tap} at the end"
    tap_check.verify()
    check.verify()
