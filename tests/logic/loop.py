from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

PERIOD_PS = 10000
FIRST_EDGE_PS = 5000        # ref_clk rises at 5 ns and every period after
PULSE_PS = 3000             # fb high time of the replay
SLOTS = 6
IDLE_CYCLES = 5000          # longest single wait of the standby fast path

# REGISTERS
CONTROL, BAND_OVERRIDE, ICP_OVERRIDE, STATUS = 0, 1, 2, 3
SEARCH_COUNT, GAIN_COUNT, TAP = 4, 12, 17
STANDBY, BAND_OVERRIDE_ENABLE, ICP_OVERRIDE_ENABLE, RESTART = 1, 2, 4, 8

STATES = ("BIAS", "VCO_ON", "BAND_SEARCH", "GAIN_CAL", "CLOSE", "LOCKED", "STANDBY", "FAILED")
SWITCHES = ("en_bias", "en_vco", "hold", "aac_fast", "en_div", "rst_b", "en_pfd", "en_cp", "en_buf")
UNMODELLED = ("aac_fast", "tap_en", "tap_ratio", "tap_stb")  # outputs that the plant does not take
CONTROL_BITS = 28
CONTROL_MASK = (1 << CONTROL_BITS) - 1
CAL_FAIL_BIT = 2 * CONTROL_BITS
LOCKED_BIT = CAL_FAIL_BIT + 1
READ_SHIFT = CAL_FAIL_BIT + 2
READ_MASK = 0xFFFF
TAP_SHIFT = READ_SHIFT + 16


class BenchError(Exception):
    pass


def controls_of(bits):
    """Controls from the harness's 28-bit snapshot {tap word and strobe, switches, preset, icp, band}."""
    taps = (bits >> 10) & 31
    if taps & (taps - 1):
        raise BenchError(f"preset {taps:05b} drives more than one tap")
    controls = {"band": bits & 63, "icp": (bits >> 6) & 15, "preset": taps.bit_length() - 1 if taps else None}
    for index, name in enumerate(SWITCHES):
        controls[name] = bool((bits >> (15 + index)) & 1)
    controls["tap_en"] = bool(bits >> 24 & 1)
    controls["tap_ratio"] = bits >> 25 & 3
    controls["tap_stb"] = bool(bits >> 27 & 1)
    return controls


def plant_controls(controls):
    """controls without the outputs the plant does not take; None when nothing else is left."""
    if controls is None:
        return None
    taken = {name: value for name, value in controls.items() if name not in UNMODELLED}
    return taken or None


class TapWord:
    """The word that the harness's tap model runs."""

    def __init__(self, word):
        self.ratio = word & 3
        self.enable = bool(word >> 2 & 1)

    def __repr__(self):
        return f"TapWord(enable={self.enable:d}, ratio={self.ratio})"


TAP_WORDS = [TapWord(word) for word in range(8)]


class Status:
    """The STATUS register."""

    def __init__(self, word):
        self.word = word
        self.state = STATES[word & 7]
        self.locked = bool(word >> 3 & 1)
        self.loss_of_lock = bool(word >> 4 & 1)
        self.cal_fail = bool(word >> 5 & 1)
        self.band = word >> 6 & 63
        self.icp = word >> 12 & 15

    def __repr__(self):
        return (f"Status({self.state}, locked={self.locked:d}, loss={self.loss_of_lock:d}, "
                f"cal_fail={self.cal_fail:d}, band={self.band}, icp={self.icp})")


class ClosedLoop:
    """The controller in the harness closed around a model.plant.Plant, one reference cycle a step.

    At each reference rising edge the snapshots of the cycle before (controls just after its rising
    and its falling edge) go to plant.cycle, and the fb edges it returns are replayed by the harness
    in the cycle that starts at this edge. fb therefore reaches the controller exactly one reference
    period late. The controller only counts fb, so each of its counts covers the plant's edges one
    period before its window, 10 ns against settling waits of 2.56 us and more. The PFD and the phase
    it compares are the plant's own and see no delay. The register address rests on STATUS, so every
    step also reads the status word.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.edge = RisingEdge(dut.ref_clk)
        self.decoded = {}
        self.changes = {}
        self.carry = []
        self.written = None
        self.cycles = 0
        self.rise = self.fall = None
        self.rise_bits = self.fall_bits = 0
        self.edges = []
        self.status = Status(0)
        self.address = STATUS
        self.status_age = 0         # steps since the address was set
        self.locked_pin = self.cal_fail_pin = False
        self.tap = TAP_WORDS[0]
        self.watchers = []

    # CYCLES

    async def start(self, reset_cycles=4):
        """Reset the controller with the plant's controls all off, then release the reset."""
        dut = self.dut
        dut.rst_n.value = 0
        self.point(STATUS)
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        dut.fb_toggles.value = 0
        self.written = 0
        # two edges without the plant, so the snapshots hold the reset state and no earlier case's
        await self.edge
        await self.edge
        for _ in range(reset_cycles):
            await self.step()
        dut.rst_n.value = 1
        # the reset synchroniser lets go two edges later, and a register write must not fall before
        for _ in range(3):
            await self.step()

    async def step(self):
        await self.edge
        word = self.observed()
        rise_bits = word & CONTROL_MASK
        fall_bits = word >> CONTROL_BITS & CONTROL_MASK
        decoded = self.decoded.get(rise_bits)
        if decoded is None:
            rise = controls_of(rise_bits)
            decoded = self.decoded[rise_bits] = (rise, plant_controls(rise))
        rise, plant_rise = decoded
        fall = plant_fall = None
        if fall_bits != rise_bits:
            change = self.changes.get((rise_bits, fall_bits))
            if change is None:
                after = controls_of(fall_bits)
                fall = {name: value for name, value in after.items() if rise[name] != value}
                change = self.changes[(rise_bits, fall_bits)] = (fall, plant_controls(fall))
            fall, plant_fall = change
        self.edges = self.plant.cycle(plant_rise, plant_fall)
        self.rise, self.fall = rise, fall
        self.rise_bits, self.fall_bits = rise_bits, fall_bits
        self.cal_fail_pin = bool(word >> CAL_FAIL_BIT & 1)
        self.locked_pin = bool(word >> LOCKED_BIT & 1)
        self.tap = TAP_WORDS[word >> TAP_SHIFT & 7]
        self.status_age += 1
        read = word >> READ_SHIFT & READ_MASK
        if self.address == STATUS and self.status_age >= 2 and read != self.status.word:
            self.status = Status(read)
        self.cycles += 1
        self.replay(self.edges)
        for watcher in self.watchers:
            watcher(self)

    def observed(self):
        return self.dut.observed.value.to_unsigned()

    def replay(self, edges):
        transitions = self.carry
        self.carry = []
        for time in edges:
            rise = min(max(round(time * 1e12), 1), PERIOD_PS - 1)
            if transitions and rise <= transitions[-1][0]:
                raise BenchError(f"fb edges closer than the replay's {PULSE_PS} ps pulse")
            transitions.append((rise, 1))
            fall = rise + PULSE_PS
            if fall < PERIOD_PS:
                transitions.append((fall, 0))
            else:
                self.carry.append((fall - PERIOD_PS, 0))
        if len(transitions) > SLOTS:
            raise BenchError(f"{len(transitions)} fb transitions in one period")
        packed = 0
        for slot, (time, level) in enumerate(transitions):
            packed |= (1 << 15 | level << 14 | time) << (16 * slot)
        if packed != self.written:
            self.dut.fb_toggles.value = packed
            self.written = packed

    async def run(self, cycles):
        end = self.cycles + cycles
        while self.cycles < end:
            await self.advance(end - self.cycles)

    async def run_until(self, condition, limit, what):
        """Step until condition(self) holds, at most limit cycles; returns the cycles taken."""
        start = self.cycles
        while self.cycles - start < limit:
            await self.advance(limit - (self.cycles - start))
            if condition(self):
                return self.cycles - start
        raise AssertionError(f"{what} not reached in {limit} cycles ({self.status})")

    async def advance(self, most=IDLE_CYCLES):
        """One step, or up to most cycles at once where the plant can idle through them."""
        if most > 1 and self.idle_allowed():
            await self.idle(min(most, IDLE_CYCLES))
        else:
            await self.step()

    # STANDBY FAST PATH

    def idle_allowed(self):
        rise = self.rise
        return (rise is not None and self.fall is None and rise["hold"] and not rise["en_vco"]
                and not rise["en_pfd"] and self.plant.frequency == 0.0 and not self.edges
                and not self.carry and self.written == 0)

    async def idle(self, most):
        """Held standby: Icarus runs the controller on its own until a control moves or most cycles
        pass, and plant.idle covers the cycles whose controls stayed those of the last step. The
        cycle in which a control moved, or the last of most, is left to a normal step. Watchers are
        not called for the held cycles, whose controls they have already seen."""
        now = self.cycle_at(get_sim_time("ps"))
        await First(Timer(most * PERIOD_PS - PERIOD_PS // 4, "ps"), self.dut.moved.value_change)
        later = self.cycle_at(get_sim_time("ps"))
        held = later - now
        if held > 0:
            self.plant.idle(held)
            self.cycles += held
        read = self.observed() >> READ_SHIFT & READ_MASK
        if self.address == STATUS and self.status_age >= 2 and read != self.status.word:
            self.status = Status(read)
        await self.step()

    @staticmethod
    def cycle_at(time_ps):
        return (int(time_ps) - FIRST_EDGE_PS) // PERIOD_PS

    # REGISTER PORT

    def point(self, address):
        self.dut.reg_address.value = address
        self.address = address
        self.status_age = 0

    async def write(self, address, value):
        self.point(address)
        self.dut.reg_write_data.value = value
        self.dut.reg_write.value = 1
        await self.step()
        self.dut.reg_write.value = 0
        self.point(STATUS)

    async def read(self, address):
        self.point(address)
        await self.step()
        await self.step()
        value = self.observed() >> READ_SHIFT & READ_MASK
        self.point(STATUS)
        return value

    async def search_counts(self):
        return [await self.read(SEARCH_COUNT + index) for index in range(8)]

    async def gain_counts(self):
        return [await self.read(GAIN_COUNT + index) for index in range(5)]
