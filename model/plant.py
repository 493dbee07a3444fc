import bisect
import math
import numbers

import numpy as np

from model.parameters import ParameterError, Parameters, number

CONTROL_KEYS = ("band", "icp", "preset", "en_bias", "en_vco", "hold", "en_div", "rst_b", "en_pfd", "en_cp",
                "en_buf")
SWITCHES = CONTROL_KEYS[3:]
OFF = {"band": 0, "icp": 0, "preset": None, **{name: False for name in SWITCHES}}

# Circuit timings that the parameter set does not carry, from the blocks' own benches and budgets
BIAS_START_S = 5e-6                      # beta multiplier up, its budget
PUMP_START_S = 0.2e-6                    # pump ready after en_cp
PRESET_TIME_CONSTANT_S = 4e-6 / 7        # ladder settles 1.1 V on the filter to 1 mV in 4 us
BANK_UNIT_TIME_CONSTANT_S = 0.3e-6 / (32 * math.log(1e5))   # bit k settles with 2^k of these, bit 5 in 0.3 us
BANK_BITS = 6


def checked_controls(values, complete):
    if not isinstance(values, dict):
        raise ValueError(f"controls must be a dict, got {values!r}")
    unknown = sorted(set(values) - set(CONTROL_KEYS))
    if unknown:
        raise ValueError(f"unknown control {', '.join(unknown)}")
    missing = [name for name in CONTROL_KEYS if name not in values]
    if complete and missing:
        raise ValueError(f"missing control {', '.join(missing)}")
    checked = {}
    for name, value in values.items():
        if name in ("band", "icp", "preset"):
            if value is None and name == "preset":
                checked[name] = None
                continue
            top = {"band": 63, "icp": 15, "preset": 4}[name]
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= top:
                raise ValueError(f"control {name}: {value!r} is not an integer in 0..{top}")
            checked[name] = int(value)
        else:
            if value not in (0, 1) or isinstance(value, float):
                raise ValueError(f"control {name}: {value!r} is not a boolean")
            checked[name] = bool(value)
    return checked


# FILTER STATE SPACE

class FilterStateSpace:
    """x = (pump node, C1, vctrl, varactor bias lag), x' = A x + B u with u = (pump current, preset
    voltage, common drift in V/s), solved exactly over any interval in the modes of A.

    The varactor sees v_eff = a vctrl + (1 - a) y with y' = wp (vctrl - y) and a = wp / wz, which is
    (1 + s/wz) / (1 + s/wp) from vctrl. With a preset, every filter node is pulled to the preset
    voltage with the ladder's time constant. The state is kept as modal amplitudes in plain floats,
    because a step then costs a few scalar operations.
    """

    def __init__(self, parameters, preset, intervals=()):
        values = parameters.filter
        c1, c2 = values.c1_f, values.c2_f
        c3 = values.c3_f + parameters.vctrl_load_f
        if c2 <= 0 or c3 <= 0 or values.r3_ohm <= 0:
            raise ParameterError("the plant needs C2, R3 and C3 with the vctrl load above zero")
        g1, g3 = 1 / values.r1_ohm, 1 / values.r3_ohm
        pole = 2 * math.pi * parameters.bias_pole_hz
        share = parameters.bias_pole_hz / parameters.bias_zero_hz

        matrix = np.array([[-(g1 + g3) / c2, g1 / c2, g3 / c2, 0.0],
                           [g1 / c1, -g1 / c1, 0.0, 0.0],
                           [g3 / c3, 0.0, -g3 / c3, 0.0],
                           [0.0, 0.0, pole, -pole]])
        inputs = np.array([[1 / c2, 0.0, 1.0],
                           [0.0, 0.0, 1.0],
                           [0.0, 0.0, 1.0],
                           [0.0, 0.0, 1.0]])
        if preset:
            for node in range(3):
                matrix[node, node] -= 1 / PRESET_TIME_CONSTANT_S
                inputs[node, 1] = 1 / PRESET_TIME_CONSTANT_S

        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates)):
            raise ParameterError("the filter's state matrix has complex eigenvalues")
        rates, vectors = rates.real, vectors.real
        # The pump sees no resistance to ground, so one mode is a pure integrator. Its rate is set to
        # exactly zero, where (e^x - 1) / x and (e^x - 1 - x) / x^2 are 1 and 1/2.
        rates[np.abs(rates) < 1e-6 * np.max(np.abs(rates))] = 0.0
        inverse = np.linalg.inv(vectors)
        output = np.array([0.0, 0.0, share, 1 - share])
        self.preset = preset
        self.rates = [float(rate) for rate in rates]
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.driven = (inverse @ inputs).tolist()
        self.output = output.tolist()
        self.output_modes = (output @ vectors).tolist()
        self.cache = {}
        self.cache = {interval: self.coefficients(interval) for interval in intervals}

    def coefficients(self, interval):
        """Per mode: e^(rt), (e^(rt) - 1) / r and (e^(rt) - 1 - rt) / r^2."""
        found = self.cache.get(interval)
        if found is None:
            found = []
            for rate in self.rates:
                if rate == 0.0:
                    found.append((1.0, interval, interval * interval / 2))
                    continue
                x = rate * interval
                grown = math.expm1(x)
                found.append((grown + 1.0, grown / rate, (grown - x) / (rate * rate)))
        return found

    def step(self, modes, drive, interval):
        """(modes after interval, integral of v_eff over it) with drive held constant."""
        after = []
        area = 0.0
        for (decay, first, second), mode, row, weight in zip(self.coefficients(interval), modes, self.driven,
                                                              self.output_modes):
            forced = row[0] * drive[0] + row[1] * drive[1] + row[2] * drive[2]
            after.append(decay * mode + first * forced)
            area += weight * (first * mode + second * forced)
        return after, area

    def nodes(self, modes):
        return [dot(row, modes) for row in self.vectors]

    def node(self, modes, index):
        return dot(self.vectors[index], modes)

    def modes(self, nodes):
        return [dot(row, nodes) for row in self.inverse]

    def effective(self, modes):
        return dot(self.output_modes, modes)


def dot(row, values):
    return row[0] * values[0] + row[1] * values[1] + row[2] * values[2] + row[3] * values[3]


# PLANT

class Plant:
    """The analog part, advanced one reference period at a time around a controller.

    time is the absolute time of the next reference edge, and cycle returns its fb edges in seconds
    after the cycle's own reference edge. The oscillator phase counts oscillator cycles, and the
    divide-by-2 rises where it is even. oscillator_phase is the phase at which the oscillator starts
    after en_vco or a hold release, in 0 to 2, so it sets where the divide-by-2 edges fall against the
    reference. mean_frequency is the oscillator's average over the last cycle, zero while it was off.
    """

    def __init__(self, parameters, temperature=None, capacitance_offset_f=0.0, oscillator_phase=0.0):
        if not isinstance(parameters, Parameters):
            raise ValueError("expected a Parameters set")
        self.parameters = parameters
        self.tank = parameters.tank(temperature)
        self.capacitance_offset_f = number(capacitance_offset_f, "capacitance_offset_f")
        self.oscillator_phase = number(oscillator_phase, "oscillator_phase")
        self.period = 1 / parameters.reference_hz
        intervals = (self.period, self.period / 2)
        self.networks = {preset: FilterStateSpace(parameters, preset, intervals) for preset in (False, True)}
        self.divide_two_lag = parameters.divider_delay_s - parameters.divider_release_s

        self.time = 0.0
        self.now = 0.0
        self.controls = dict(OFF)
        self.network = self.networks[False]
        self.modes = [0.0] * 4
        self.pump_level = 0.0
        self.last_rise = None

        # timing
        self.bias_ready_at = None
        self.pump_ready_at = None
        self.settles_at = None
        self.wanted = False

        # oscillator and dividers
        self.running = False
        self.phase = 0.0
        self.armed = False
        self.next_fb_phase = None
        self.pending = []
        self.last_fb = None
        self.linear = (0.0, 0.0, 0.0)
        self.mean_frequency = 0.0

        # detector
        self.up = False
        self.down = False
        self.reset_ends_at = None

        # bank, by bit: target units, units at the change, time of the change
        self.bank_target = [0] * BANK_BITS
        self.bank_start = [0.0] * BANK_BITS
        self.bank_changed_at = [0.0] * BANK_BITS
        self.bank_settled_at = 0.0

        # tail held in standby, and the frequency offset it leaves after a restart
        self.tail_droop_v = 0.0
        self.tail_offset_hz = 0.0
        self.tail_since = 0.0

    # PRESENT STATE

    @property
    def vctrl(self):
        return self.network.node(self.modes, 2)

    @property
    def nodes(self):
        """Pump node, C1, vctrl and the varactor's bias lag (V)."""
        return self.network.nodes(self.modes)

    @nodes.setter
    def nodes(self, values):
        self.modes = self.network.modes([float(value) for value in values])
        self.pump_level = self.network.node(self.modes, 0)

    @property
    def frequency(self):
        return self.frequency_at(self.now, self.modes) if self.running else 0.0

    @property
    def phase_error(self):
        """Offset of the fb edge nearest the reference edge at the present time (s, fb late positive),
        from the oscillator phase; None while the dividers give no edges."""
        if not (self.running and self.armed):
            return None
        if self.pending:
            ahead = self.pending[0] - self.now
        else:
            ahead = (self.next_fb_phase - self.phase) / self.frequency + self.parameters.divider_delay_s
        if self.last_fb is not None and self.now - self.last_fb < ahead:
            return self.last_fb - self.now
        return ahead

    # OSCILLATOR

    def bank_units(self, time):
        if time >= self.bank_settled_at:
            return self.controls["band"]
        return sum(self.bank_units_of_bit(bit, time) for bit in range(BANK_BITS))

    def set_band(self, band, time):
        for bit in range(BANK_BITS):
            target = (band >> bit) & 1
            if target != self.bank_target[bit]:
                self.bank_start[bit] = self.bank_units_of_bit(bit, time)
                self.bank_target[bit] = target
                self.bank_changed_at[bit] = time
                settled = time + 50 * BANK_UNIT_TIME_CONSTANT_S * (1 << bit)
                self.bank_settled_at = max(self.bank_settled_at, settled)

    def bank_units_of_bit(self, bit, time):
        target = self.bank_target[bit] << bit
        elapsed = (time - self.bank_changed_at[bit]) / (BANK_UNIT_TIME_CONSTANT_S * (1 << bit))
        if elapsed >= 50:
            return float(target)
        return target + (self.bank_start[bit] - target) * math.exp(-elapsed)

    def linearise(self, span):
        """Frequency and gain at the present vctrl, with the bank as it stands halfway through span."""
        level = self.network.effective(self.modes)
        bank = self.bank_units(self.now + span / 2)
        capacitance = self.tank.capacitance(bank, level, self.capacitance_offset_f)
        frequency = self.tank.frequency_of(capacitance)
        gain = -frequency / (2 * capacitance) * self.tank.varactor_slope(level)
        self.linear = (level, frequency, gain)

    def tail_hz(self, time):
        if self.tail_offset_hz == 0.0 or time < self.tail_since or self.parameters.oscillator_start_s == 0:
            return 0.0
        return self.tail_offset_hz * math.exp(-(time - self.tail_since) / self.parameters.oscillator_start_s)

    def tail_cycles(self, start, interval):
        if self.tail_offset_hz == 0.0 or self.parameters.oscillator_start_s == 0:
            return 0.0
        constant = self.parameters.oscillator_start_s
        return constant * (self.tail_hz(start) - self.tail_hz(start + interval))

    def frequency_at(self, time, modes):
        level, frequency, gain = self.linear
        return frequency + gain * (self.network.effective(modes) - level) + self.tail_hz(time)

    def start_oscillator(self):
        self.running = True
        self.settles_at = None
        self.phase = self.oscillator_phase
        self.linearise(self.time + self.period - self.now)
        self.rearm()

    def stop_oscillator(self):
        self.running = False
        self.settles_at = None
        self.disarm()

    # DIVIDERS

    def rearm(self):
        """Release the divide-by-15 on the first divide-by-2 edge after now, if everything allows it."""
        if not (self.controls["en_div"] and self.controls["rst_b"]):
            self.disarm()
            return
        if self.armed or not self.running:
            return
        sampled = self.phase - self.frequency_at(self.now, self.modes) * self.divide_two_lag
        releasing = 2 * (math.floor(sampled / 2) + 1)
        self.next_fb_phase = releasing + self.parameters.divide
        self.armed = True

    def disarm(self):
        self.armed = False
        self.next_fb_phase = None
        self.pending = []

    # DETECTOR AND PUMP

    def reference_edge(self):
        if not self.controls["en_pfd"] or self.resetting():
            return
        self.up = True
        if self.down:
            self.reset_ends_at = self.now + self.parameters.pfd_reset_s

    def fb_edge(self):
        if not self.controls["en_pfd"] or self.resetting():
            return
        self.down = True
        if self.up:
            self.reset_ends_at = self.now + self.parameters.pfd_reset_s

    def resetting(self):
        return self.reset_ends_at is not None and self.reset_ends_at > self.now

    def drive(self):
        """(pump current, preset voltage, drift) for the present state, in the network of the present
        preset, whose modes the state then takes."""
        controls = self.controls
        preset = controls["preset"]
        network = self.networks[preset is not None]
        if network is not self.network:
            self.modes = network.modes(self.network.nodes(self.modes))
            self.network = network
        current = drift = 0.0
        if controls["en_cp"] and self.pump_ready_at is not None and self.pump_ready_at <= self.now:
            parameters = self.parameters
            mean = parameters.pump_current_a[controls["icp"]]
            mismatch = parameters.pump_mismatch
            current = mean * ((1 + mismatch / 2) * self.up - (1 - mismatch / 2) * self.down)
            current += parameters.pump_leakage_a
            if (current > 0 and self.pump_level >= parameters.vdd) or (current < 0 and self.pump_level <= 0):
                current = 0.0
        elif preset is None:
            self.parameters.require("standby")
            drift = self.parameters.vctrl_leak_v_per_s
        level = self.parameters.presets_v[preset] if preset is not None else 0.0
        return current, level, drift

    # CONTROLS

    def apply(self, new):
        old = self.controls
        self.controls = controls = {**old, **new}
        now = self.now

        if controls["en_bias"] and not old["en_bias"]:
            self.bias_ready_at = now + BIAS_START_S
        elif not controls["en_bias"]:
            self.bias_ready_at = None

        if controls["band"] != old["band"]:
            self.set_band(controls["band"], now)

        if controls["en_cp"] and controls["en_bias"]:
            if self.pump_ready_at is None:
                self.pump_ready_at = max(now, self.bias_ready_at) + PUMP_START_S
        else:
            self.pump_ready_at = None

        if not controls["en_pfd"]:
            self.up = self.down = False
            self.reset_ends_at = None

        # The tail restarts from its held voltage after a hold, and from the bias preset after en_vco.
        # The amplitude control then pulls the held tail back, with the restart time as its time
        # constant, because the set carries no separate figure for it.
        wanted = controls["en_bias"] and controls["en_vco"] and not controls["hold"]
        if wanted and not self.wanted:
            self.parameters.require("oscillator_start_s")
            self.settles_at = max(now, self.bias_ready_at) + self.parameters.oscillator_start_s
            if old["hold"] and not controls["hold"] and self.tail_droop_v != 0.0:
                self.tail_offset_hz = self.parameters.frequency_per_tail_v * self.tail_droop_v
                self.tail_since = self.settles_at
            self.tail_droop_v = 0.0
        elif not wanted and self.wanted:
            self.stop_oscillator()
        if not controls["hold"] and not controls["en_vco"]:
            self.tail_droop_v = 0.0
        self.wanted = wanted

        self.rearm()

    # TIME

    def due(self):
        """Earliest event after now: detector reset, fb edge, oscillator start or pump start."""
        times = [time for time in (self.reset_ends_at, self.settles_at, self.pump_ready_at)
                 if time is not None and time > self.now]
        if self.pending:
            times.append(max(self.pending[0], self.now))
        return min(times) if times else math.inf

    def events(self, start, edges):
        if self.reset_ends_at is not None and self.reset_ends_at <= self.now:
            self.up = self.down = False
            self.reset_ends_at = None
        if self.settles_at is not None and self.settles_at <= self.now:
            self.start_oscillator()
        while self.pending and self.pending[0] <= self.now:
            self.last_fb = self.pending.pop(0)
            edges.append(self.last_fb - start)
            self.fb_edge()

    def run(self, end, start, edges):
        self.events(start, edges)
        while self.now < end:
            self.advance(min(end, self.due()))
            self.events(start, edges)

    def advance(self, target):
        """Carry the filter and the oscillator phase to target with the drive held, and stop early at an
        fb edge that falls inside."""
        interval = target - self.now
        if interval <= 0:
            return
        drive = self.drive()
        modes, area = self.network.step(self.modes, drive, interval)
        if self.running:
            level, frequency, gain = self.linear
            phase = (self.phase + (frequency - gain * level) * interval + gain * area
                     + self.tail_cycles(self.now, interval))
            while self.armed and phase >= self.next_fb_phase:
                crossing = self.crossing(interval, modes, phase)
                fb = crossing + self.parameters.divider_delay_s
                bisect.insort(self.pending, fb)
                self.next_fb_phase += self.parameters.divide
                # An fb edge changes the drive only through the detector, so the step stops there
                # only while the detector is enabled.
                if fb < target and self.controls["en_pfd"]:
                    self.advance(fb)
                    return
            self.phase = phase
        self.modes = modes
        if self.controls["hold"]:
            self.parameters.require("standby")
            self.tail_droop_v += self.parameters.tail_leak_v_per_s * interval
        self.now = target

        # The pump can't drive its node beyond the rails.
        self.pump_level = self.network.node(modes, 0)
        if drive[0] != 0.0 and not 0 <= self.pump_level <= self.parameters.vdd:
            nodes = self.network.nodes(modes)
            nodes[0] = self.pump_level = min(max(nodes[0], 0.0), self.parameters.vdd)
            self.modes = self.network.modes(nodes)

    def crossing(self, interval, modes, phase):
        """Time at which the phase reaches the next fb edge inside the step, from a cubic through the
        phase and frequency at both ends."""
        start_frequency = self.frequency_at(self.now, self.modes)
        end_frequency = self.frequency_at(self.now + interval, modes)
        begin, target = self.phase, self.next_fb_phase
        share = min(max((target - begin) / (phase - begin), 0.0), 1.0)
        for _ in range(6):
            s2, s3 = share * share, share * share * share
            value = ((2 * s3 - 3 * s2 + 1) * begin + (s3 - 2 * s2 + share) * interval * start_frequency
                     + (3 * s2 - 2 * s3) * phase + (s3 - s2) * interval * end_frequency)
            slope = ((6 * s2 - 6 * share) * begin + (3 * s2 - 4 * share + 1) * interval * start_frequency
                     + (6 * share - 6 * s2) * phase + (3 * s2 - 2 * share) * interval * end_frequency)
            if slope <= 0:
                break
            change = (value - target) / slope
            share = min(max(share - change, 0.0), 1.0)
            if abs(change) < 1e-12:
                break
        return self.now + share * interval

    # CYCLES

    def cycle(self, rise, fall=None):
        """Advance one reference period. rise holds every control as it stands just after the reference
        rising edge, fall the controls that change just after the falling edge (None: no change).
        Returns the fb rising-edge times in this period, in seconds after its reference edge."""
        if rise != self.last_rise:
            self.last_rise = dict(rise)
            self.checked_rise = checked_controls(rise, complete=True)
        rise = self.checked_rise
        fall = checked_controls(fall, complete=False) if fall is not None else None
        start = self.time
        self.now = start
        edges = []
        self.events(start, edges)
        self.reference_edge()
        self.apply(rise)
        begin_phase = self.phase
        was_running = self.running
        if self.running:
            self.linearise(self.period)
        if fall is not None:
            self.run(start + self.period / 2, start, edges)
            self.apply(fall)
            if self.running:
                self.linearise(self.period / 2)
        self.run(start + self.period, start, edges)
        self.time = start + self.period
        self.now = self.time
        if was_running and self.running:
            self.mean_frequency = (self.phase - begin_phase) / self.period
        else:
            self.mean_frequency = 0.0
        return edges

    def idle(self, cycles):
        """Advance whole reference periods with the controls held, in one step, while the oscillator is
        off (standby). A detector left enabled holds the UP of the first reference edge."""
        if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
            raise ValueError(f"idle needs a positive whole number of cycles, got {cycles!r}")
        end = self.time + cycles * self.period
        if self.running or (self.settles_at is not None and self.settles_at < end):
            raise ValueError("idle needs the oscillator off for the whole interval")
        self.now = self.time
        self.reference_edge()
        self.run(end, self.time, [])
        if self.controls["en_pfd"] and not self.resetting():
            self.up = True
        self.time = end
        self.now = end
        self.mean_frequency = 0.0

    def lock(self, band, icp, error_s=0.0):
        """Put the plant in lock on band at the target frequency (divide x reference), every block
        running and the filter at the lock voltage, with the next fb edge error_s after the reference
        edge that ends the coming cycle. Returns the locked controls; the coming cycle should hold
        en_pfd low until its falling edge, as the controller releases the detector."""
        controls = checked_controls({**OFF, "band": band, "icp": icp}, complete=True)
        error_s = number(error_s, "error_s")
        if abs(error_s) >= self.period / 2:
            raise ValueError(f"a step of {error_s} s is not within half a reference period")
        target = self.parameters.divide * self.parameters.reference_hz
        level = self.tank.vctrl_for(band, target, self.capacitance_offset_f)
        if level is None:
            raise ValueError(f"band {band} can't reach {target / 1e9:.4f} GHz")
        controls.update(en_bias=True, en_vco=True, en_div=True, rst_b=True, en_cp=True, en_buf=True)
        self.controls = dict(controls)
        self.wanted = True
        self.bias_ready_at = self.pump_ready_at = -math.inf
        self.settles_at = None
        self.nodes = [level] * 4
        self.bank_target = [(band >> bit) & 1 for bit in range(BANK_BITS)]
        self.bank_start = [float(self.bank_target[bit] << bit) for bit in range(BANK_BITS)]
        self.bank_changed_at = [-math.inf] * BANK_BITS
        self.bank_settled_at = -math.inf
        self.up = self.down = False
        self.reset_ends_at = None
        self.tail_droop_v = self.tail_offset_hz = 0.0
        self.now = self.time
        self.running = True
        self.phase = 0.0
        self.linearise(self.period)
        frequency = self.linear[1]
        self.armed = True
        self.pending = []
        self.last_fb = None
        self.next_fb_phase = frequency * (self.period + error_s - self.parameters.divider_delay_s)
        return {**controls, "en_pfd": True}
