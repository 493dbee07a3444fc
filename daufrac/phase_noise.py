import math
import re
from pathlib import Path

import numpy as np

from daufrac import measure, ngspice, oscillator

TARGET = 3.0e9
OFFSET = 1e6                               # offset of every phase-noise figure
STEPS_PER_CYCLE = 200
FINE_STEP = 1 / (TARGET * STEPS_PER_CYCLE)
SOURCES = ("tail", "pair", "aac", "varactor_bias", "coil", "bank")


# KICKS

def kick_plan(start, period, counts, cycles, spans=None):
    """(node, time) of each charge kick: one every `cycles` periods, node after node, over the share of the
    cycle that spans gives each node (the whole by default).

    The kicks on a node take the fractions of the bit-reversed sequence 0, 1/2, 1/4, 3/4, 1/8 ... in turn.
    A frequency that differs from the one planned adds a drift that grows kick by kick, and in this order
    the drift can't gather the kicks into part of the cycle as it can in rising order.

    Where a kick's fraction is lower than the one before, it moves a whole period later, so that every
    kick is at least `cycles` periods from the last and both sides of it keep their crossings."""
    plan, slot, late = [], cycles * period, 0.0
    for node, count in counts:
        span = (spans or {}).get(node, 1.0)
        for index in range(count):
            time = start + len(plan) * slot + late + reversed_bits(index) * span * period
            if plan and time - plan[-1][1] < slot:
                late += period
                time += period
            plan.append((node, time))
    return plan


def reversed_bits(index):
    """The base-2 radical inverse of index: 0, 1/2, 1/4, 3/4, 1/8, 5/8 ..."""
    value, scale = 0.0, 0.5
    while index:
        value += scale * (index & 1)
        index, scale = index >> 1, scale / 2
    return value


def kick_source(name, node, times, charge, width=2 * FINE_STEP):
    """A current source that puts `charge` into node in a gaussian pulse of rms width `width` at each time.

    A sum of smooth pulses sets no breakpoints, so the fixed step is kept through every kick."""
    if not times:
        return ""
    height = charge / (width * math.sqrt(2 * math.pi))
    pulses = " + ".join(f"exp(-(time-{time:.6e})*(time-{time:.6e})/{2 * width * width:.6e})" for time in times)
    return f"b{name} 0 {node} i={{{height:.6e} * ({pulses})}}"


# PHASE STEPS AND THE IMPULSE SENSITIVITY FUNCTION

def phase_steps(time, difference, kicks, settle, guard=0.1e-9):
    """(phase of each kick in rad after the rising zero crossing of difference, phase step in rad, rms fit
    residual in s).

    The zero crossings on both sides of a kick are fitted together with one period, a slow quadratic drift,
    an offset of the falling crossings and a jump at the kick. Crossings within `settle` after a kick are
    left out, so the jump is read once the kick's amplitude disturbance has died away. A delay is a
    negative phase step."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("kick times must rise strictly")
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    edges = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(len(rises)), np.ones(len(falls))])
    order = np.argsort(edges)
    edges, falling = edges[order], falling[order]
    slot = np.median(np.diff(kicks)) if len(kicks) > 1 else 2 * settle
    phases, steps, residuals = [], [], []
    for index, kick in enumerate(kicks):
        begin = kicks[index - 1] + settle if index else kick - slot + settle
        end = kicks[index + 1] - guard if index + 1 < len(kicks) else kick + slot - guard
        before = (edges > begin) & (edges < kick - guard)
        after = (edges > kick + settle) & (edges < end)
        if before.sum() < 3 or after.sum() < 3:
            raise measure.MeasureError(f"kick at {kick:.4e} s has fewer than three crossings on a side")
        chosen = np.nonzero(before | after)[0]
        count = chosen - chosen[0]
        centred = count - count.mean()
        matrix = np.column_stack([np.ones(len(chosen)), count, centred ** 2, falling[chosen],
                                  edges[chosen] > kick])
        solution, *_ = np.linalg.lstsq(matrix, edges[chosen], rcond=None)
        period = 2 * solution[1]
        last_rise = rises[rises < kick - guard]
        if period <= 0 or len(last_rise) == 0:
            raise measure.MeasureError(f"no period before the kick at {kick:.4e} s")
        phases.append(2 * math.pi * (((kick - last_rise[-1]) / period) % 1.0))
        steps.append(-2 * math.pi * solution[4] / period)
        residuals.append(float(np.std(edges[chosen] - matrix @ solution)))
    return np.array(phases), np.array(steps), np.array(residuals)


class Isf:
    """A periodic sensitivity (rad/C) as a mean and the Fourier terms of the given harmonic orders."""

    def __init__(self, orders, coefficients):
        self.orders = tuple(orders)
        self.coefficients = np.asarray(coefficients, dtype=float)
        if len(self.coefficients) != 1 + 2 * len(self.orders):
            raise measure.MeasureError("an ISF needs a mean and two terms an order")

    def __call__(self, phases):
        return fourier_columns(np.asarray(phases, dtype=float), self.orders) @ self.coefficients

    def shifted(self, shift):
        """The ISF of phase + shift."""
        result = self.coefficients.copy()
        for index, order in enumerate(self.orders):
            a, b = result[1 + 2 * index], result[2 + 2 * index]
            c, s = math.cos(order * shift), math.sin(order * shift)
            result[1 + 2 * index], result[2 + 2 * index] = a * c + b * s, b * c - a * s
        return Isf(self.orders, result)

    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def fourier_columns(phases, orders):
    columns = [np.ones_like(phases)]
    for order in orders:
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def isf_fit(phases, values, orders):
    """Least-squares Isf of samples (phase in rad, value) with the given harmonic orders."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise measure.MeasureError("phases and values differ in shape")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("an ISF sample is nan or inf")
    if len(phases) < 2 * len(orders) + 2:
        raise measure.MeasureError(f"{len(phases)} samples can't fit {len(orders)} harmonics")
    span = 2 * math.pi / min(orders, default=1)
    folded = np.sort(np.mod(phases, span))
    if np.max(np.diff(np.concatenate([folded, [folded[0] + span]]))) > span / 3:
        raise measure.MeasureError("the samples leave a third of a period uncovered")
    return Isf(orders, np.linalg.lstsq(fourier_columns(phases, orders), values, rcond=None)[0])


# PHASE NOISE ARITHMETIC
# A noise current i(t) = sqrt(S(phase)) n(t) into a node of sensitivity h (rad/C) moves the phase at
# h sqrt(S) n. White noise is folded down from every harmonic of h sqrt(S), so its share is the mean of
# h^2 S; flicker noise acts only through the mean of h sqrt(S). L(f) is half the phase spectrum.

def phase_dbc(rate_psd, offset=OFFSET):
    """L(offset) in dBc/Hz from the one-sided spectrum (rad^2/s^2/Hz) of the phase's rate of change."""
    if not rate_psd > 0 or offset <= 0:
        raise measure.MeasureError("a phase-noise figure needs a positive spectrum and offset")
    return 10 * math.log10(rate_psd / (2 * (2 * math.pi * offset) ** 2))


def cyclostationary_rate(isf, white, flicker=None):
    """Spectrum of the phase's rate of change from a noise current of white and flicker spectra (A^2/Hz at
    the offset), each given with the ISF on one uniform grid of phases over a cycle."""
    isf, white = np.asarray(isf, dtype=float), np.asarray(white, dtype=float)
    flicker = np.zeros_like(white) if flicker is None else np.asarray(flicker, dtype=float)
    if not (isf.shape == white.shape == flicker.shape) or isf.ndim != 1 or len(isf) < 8:
        raise measure.MeasureError("ISF and noise spectra need one common grid of eight phases or more")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(isf)):
        raise measure.MeasureError("noise spectra must be finite and not negative")
    return float(np.mean(isf ** 2 * white) + np.mean(isf * np.sqrt(flicker)) ** 2)


def modulation_rate(sensitivity, psd):
    """Spectrum of the phase's rate of change (rad^2/s^2/Hz) from a slow noise of spectrum psd (unit^2/Hz)
    that moves the frequency by `sensitivity` Hz a unit."""
    if psd < 0 or not math.isfinite(sensitivity):
        raise measure.MeasureError("a frequency sensitivity needs a finite gain and a spectrum of at least 0")
    return (2 * math.pi * sensitivity) ** 2 * psd


# NGSPICE OUTPUT

def read_raw(path):
    """{vector: values} of a real ASCII raw file as ngspice writes it (set filetype=ascii).

    nan is kept: ngspice writes it for the flicker part of a transistor that carries no current."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            count = int(header.get("No. Variables", "0"))
            names = [row.split()[1] for row in lines[number + 1:number + 1 + count] if len(row.split()) >= 2]
            start = number + 1 + count
            break
        header[key] = value.strip()
    else:
        raise measure.MeasureError(f"{path}: no variable list")
    if header.get("Flags", "real") != "real":
        raise measure.MeasureError(f"{path}: only real raw files are read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no variable or point count") from None
    if len(names) != count or count < 1 or points < 1 or start >= len(lines) or lines[start].strip() != "Values:":
        raise measure.MeasureError(f"{path}: garbled header")
    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or np.any(np.isinf(table)):
        raise measure.MeasureError(f"{path}: garbled values")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def split_contributions(raw, pattern):
    """{device: (total, flicker)} power densities from the amplitude densities of a noise raw file, for the
    devices whose total vector name matches pattern (one group, the device)."""
    found = {}
    for name, values in raw.items():
        match = re.fullmatch(pattern, name)
        if match:
            flicker = raw.get(name + ".1overf", raw.get(name + "_1overf"))
            if flicker is None or not np.all(np.isfinite(values)):
                raise measure.MeasureError(f"{name} has no flicker part or no finite total")
            found[match.group(1)] = (values ** 2, np.nan_to_num(flicker) ** 2)
    return found


def group_noise(raw):
    """(total, flicker) power density of a whole noise analysis: the output spectrum and the sum of every
    flicker generator."""
    if "onoise_spectrum" not in raw or not np.all(np.isfinite(raw["onoise_spectrum"])):
        raise measure.MeasureError("no finite output noise spectrum")
    flicker = sum((np.nan_to_num(values) ** 2 for name, values in raw.items()
                   if name.startswith("onoise") and name.endswith((".1overf", "_1overf"))),
                  np.zeros_like(raw["onoise_spectrum"]))
    return raw["onoise_spectrum"] ** 2, flicker


# NETLIST

def subcircuit(netlist, cell):
    """(ports, instance lines) of a subcircuit in a netlist text, continuation lines joined."""
    lines, body, ports = [], None, None
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body, ports = [], words[2:]
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None and not line.startswith("*"):
            body.append(line)
    raise measure.MeasureError(f"no subcircuit {cell} in the netlist")


def transistors(netlist, cell):
    """{instance: (drain, gate, source, body, model and parameters)} of the MOS devices of a cell."""
    _, body = subcircuit(netlist, cell)
    found = {}
    for line in body:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.search(r"_[np]fet_", words[5]):
            found[words[0]] = (*words[1:5], " ".join(words[5:]))
    if not found:
        raise measure.MeasureError(f"{cell} has no transistors")
    return found


def tank_lines(netlist, cell="vco_tank"):
    """{transistor: (drain, gate, [(instance, source, body, model and parameters)])} of the tank's pair
    halves (pair_outp, pair_outn) and tail, found by their terminals.

    A drawn transistor is split into fingers and halves that the extractor numbers as it likes, so each
    device line is placed by its nets instead: a pair device has one diffusion on an output, its gate on
    the other and its other diffusion on the common source, and a tail device has its gate on the tail
    port and a diffusion on that source. Bank switches and the bits' inverters match neither. Drain and
    source are put in that order whatever order the extractor gave them."""
    ports, _ = subcircuit(netlist, cell)
    if len(ports) < 3:
        raise measure.MeasureError(f"{cell} has fewer than three ports")
    outp, outn, vtail = ports[:3]
    lines = transistors(netlist, cell).items()

    # PAIR
    pair = {outp: [], outn: []}
    for instance, (drain, gate, source, body, model) in lines:
        for side, other in ((outp, outn), (outn, outp)):
            if gate == other and side in (drain, source) and other not in (drain, source) and drain != source:
                pair[side].append((instance, source if drain == side else drain, body, model))
    if not pair[outp] or not pair[outn]:
        raise measure.MeasureError(f"{cell} has no pair device on {outp if not pair[outp] else outn}")
    commons = {common for side in pair.values() for _, common, _, _ in side}
    if len(commons) != 1:
        raise measure.MeasureError(f"the pair of {cell} has sources on {', '.join(sorted(commons))}, not one net")
    (common,) = commons

    # TAIL
    tail = [(instance, source if drain == common else drain, body, model)
            for instance, (drain, gate, source, body, model) in lines
            if gate == vtail and common in (drain, source) and drain != source]
    if not tail:
        raise measure.MeasureError(f"{cell} has no tail device from {common} with its gate on {vtail}")
    return {"pair_outp": (outp, outn, pair[outp]), "pair_outn": (outn, outp, pair[outn]),
            "tail": (common, vtail, tail)}


def tank_transistors(netlist, cell="vco_tank"):
    """{transistor: (drain, gate, source, body, {model and parameters: count})} of the tank's pair halves
    and tail, each distinct device line counted as often as it occurs."""
    found = {}
    for name, (drain, gate, parts) in tank_lines(netlist, cell).items():
        sources, bodies = {each[1] for each in parts}, {each[2] for each in parts}
        if len(sources) != 1 or len(bodies) != 1:
            raise measure.MeasureError(f"the devices of {name} in {cell} differ in source or body")
        counts = {}
        for _, _, _, model in parts:
            counts[model] = counts.get(model, 0) + 1
        found[name] = (drain, gate, sources.pop(), bodies.pop(), counts)
    return found


def without_devices(raw, prefix, instances):
    """Output noise power density of a noise raw file less the whole contribution of each instance under
    the hierarchical prefix (xtank for m.xtank.x0...)."""
    total = group_noise(raw)[0]
    wanted = {instance.lower() for instance in instances}
    found = set()
    for name, values in raw.items():
        match = re.fullmatch(rf"onoise\.m\.{re.escape(prefix)}\.([^.]+)\.[^.]+", name)
        if match and match.group(1) in wanted:
            if not np.all(np.isfinite(values)):
                raise measure.MeasureError(f"{name} is not finite")
            total = total - values ** 2
            found.add(match.group(1))
    if found != wanted:
        raise measure.MeasureError(f"no noise of {', '.join(sorted(wanted - found))} under {prefix}")
    if np.any(total <= 0):
        raise measure.MeasureError("the noise left is not positive")
    return total


def inductance(netlist, cell="coil_pi"):
    """Sum of the inductors of a cell, in H (the coil's differential inductance)."""
    _, body = subcircuit(netlist, cell)
    total = 0.0
    for line in body:
        words = line.split()
        if words[0][0] in "Ll" and len(words) >= 4:
            total += spice_number(words[3])
    if total <= 0:
        raise measure.MeasureError(f"{cell} has no inductor")
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


# WAVEFORMS

def cycle_average(wave, names, start, stop, count):
    """Each named trace at `count` equal phases after the rising zero crossing of outp - outn, averaged
    over the whole cycles between start and stop."""
    time, difference = wave["time"], wave["outp"] - wave["outn"]
    rises = measure.crossings(time, difference, 0.0, "rise", start, stop)
    if len(rises) < 3:
        raise measure.MeasureError("fewer than two whole cycles to average")
    fractions = np.arange(count) / count
    found = {}
    for name in names:
        samples = [np.interp(first + fractions * (second - first), time, wave[name])
                   for first, second in zip(rises[:-1], rises[1:])]
        found[name] = np.mean(samples, axis=0)
    return found


def held_capacitance(time, change, start, current, early=10e-9):
    """Capacitance of the AAC's held node from its response to a current step.

    The node obeys C dV/dt = I - G V, where G is the amplifier's output current per volt of held node
    through the oscillator and the detectors. The response is fitted in its integral form,
    V = V0 + (I / C) t - (G / C) integral of V, from `early` after the step, once the tank's amplitude
    and the detectors have followed, so that the loop's share does not bias C. G is not taken from the
    fit: within a short record the lock gear's integral is too small a part of the response. change is
    the difference from a run without the step, so the free drift of the held node is gone from it."""
    time, change = np.asarray(time, dtype=float), np.asarray(change, dtype=float)
    measure.checked(time, change)
    if current <= 0:
        raise measure.MeasureError("the held node's step needs a positive current")
    late = time >= start + early
    if late.sum() < 50:
        raise measure.MeasureError("the held node's response holds too few points after the step")
    since = time - start
    area = np.concatenate([[0.0], np.cumsum(np.diff(since) * (change[1:] + change[:-1]) / 2)])
    matrix = np.column_stack([np.ones(late.sum()), since[late], area[late]])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise measure.MeasureError("the held node did not move after the step")
    solution, *_ = np.linalg.lstsq(matrix / scale, change[late], rcond=None)
    rate = solution[1] / scale[1]
    if rate <= 0:
        raise measure.MeasureError("the held node did not rise with a current into it")
    return float(current / rate)


def held_impedance(capacitance, conductance, offset=OFFSET):
    """Closed-loop impedance of the held node at offset, 1 / (G + j w C)."""
    return 1 / (conductance + 2j * math.pi * offset * capacitance)


def slope_on(change, response, after):
    """Slope of a response on the held node's change over the cycles selected by after: Hz per volt for
    the frequency, volts per volt for the amplifier's inputs."""
    change, response = np.asarray(change, dtype=float), np.asarray(response, dtype=float)
    if change.shape != response.shape or after.sum() < 20:
        raise measure.MeasureError("too few cycles to read a response to the held node")
    if np.ptp(change[after]) <= 0:
        raise measure.MeasureError("the held node did not move")
    return float(np.polyfit(change[after], response[after], 1)[0])


# OPERATING POINT
# Runs at the tuning benches' 6.7 ps step with the AAC closed. The band run steps from code 48 to 32 (bit
# 4 alone) at the middle preset, and a settling run holds the chosen band 0.1 V above the preset, both in
# the AAC's fast gear. Two runs from its end state return to the preset and release the fast gear at
# once, as the controller does at CLOSE, one of them with a small current step into the AAC's held node.
# Their difference, cycle by cycle, is the lock gear's response to the AAC's own noise current. The fast
# gear rings for about 200 ns after a change of band, so the settling run waits that long.

SEARCH_CODES = (48, 32)
KVCO_STEP = 0.1
SETTLING = 160e-9
HELD_STEP = 100e-9          # small enough for a linear response: about 1 mV on the held node
RELEASE = 5e-9              # fast gear released, from the settled state
HELD_START = 15e-9
HELD_WATCH = 70e-9
TAIL_SETTLE = 30e-9         # tank amplitude following the held node
LOCK_GEAR = "vfast fast 0 0"
LOOP_FREQUENCY = 10e3       # the amplifier's transconductance is read here, under the lock gear's bandwidth
AAC_STATE = ("held", "v1", "v2", "v3", "amp_out")   # AAC nodes set by .ic in the later runs
STATE_SAVES = ["v(xvco.xtank.cs)"] + [f"v(xvco.xaac.{node})" for node in AAC_STATE]
STATE_TRACES = oscillator.TRACES + ["cs", *AAC_STATE]


def clear_of_grid(stop, step):
    """A stop time half a step past a whole number of steps. The deck prints the stop to seven digits, and
    a stop that rounds to just past a step leaves a last step of 1e-24 s, which ngspice rejects."""
    return step * (math.floor(stop / step) + 0.5)


def preset(state):
    """A .ic line for the AAC's state. It goes after the deck, whose own .ic would otherwise win."""
    return "\n.ic " + " ".join(f"v(xvco.xaac.{node})={value:.5f}" for node, value in state.items())


def final_state(wave, width=8e-9):
    last = wave["time"] >= wave["time"][-1] - width
    return {node: float(np.mean(wave[node][last])) for node in AAC_STATE}


def state_run(setting, name, code, vctrl, stop, state=None, extra="", fast=None):
    vdd = setting["vdd"]
    schedule = oscillator.Schedule([(code, vctrl)], [vdd], stop, 0.0, 0.0, 0.0)
    body = oscillator.deck(setting, name, schedule, extra=extra, saves=STATE_SAVES,
                           stop=clear_of_grid(stop, oscillator.STEP), fast=fast)
    ngspice.run(setting, name, body + (preset(state) if state else ""))
    return measure.read_wrdata(Path(setting["folder"]) / f"{name}.txt", STATE_TRACES)


def late_frequency(wave, width=8e-9, step=oscillator.STEP):
    end = wave["time"][-1]
    return oscillator.unwarped(measure.frequency(wave["time"], wave["outp"] - wave["outn"], start=end - width,
                                                 stop=end), step)


def band_search(setting, name):
    """Band nearest 3.000 GHz at the middle preset, and the AAC's state at the end of the run."""
    vdd = setting["vdd"]
    vmid = oscillator.presets(vdd)[2]
    first, second = SEARCH_CODES
    schedule = oscillator.Schedule([(first, vmid), (second, vmid)], [vdd] * 2, first=80e-9, settle=2e-9,
                                   window=8e-9, retune=0.0)
    ngspice.run(setting, name, oscillator.deck(setting, name, schedule, saves=STATE_SAVES,
                                               stop=clear_of_grid(schedule.stop, oscillator.STEP)))
    wave = measure.read_wrdata(Path(setting["folder"]) / f"{name}.txt", STATE_TRACES)
    found = oscillator.read_points(wave, schedule)
    (f_first, f_second) = (point["frequency"] for point in found)
    code = oscillator.nearest_code((first, f_first), (second, f_second), TARGET)
    predicted = (f_second ** -2 + (code - second) * (f_first ** -2 - f_second ** -2) / (first - second)) ** -0.5
    return {"code": code, "frequency": predicted, "points": found, "state": final_state(wave)}


def cycles(wave, step, names=("held",)):
    """(cycle start times, frequency, {name: mean over each cycle}) of each whole cycle of outp - outn."""
    time = wave["time"]
    rises = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, "rise")
    if len(rises) < 3:
        raise measure.MeasureError("fewer than two whole cycles")
    means = {}
    for name in names:
        integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[name][1:] + wave[name][:-1]) / 2)])
        means[name] = np.diff(np.interp(rises, time, integral)) / np.diff(rises)
    frequency = np.array([oscillator.unwarped(value, step) for value in 1 / np.diff(rises)])
    return rises[:-1], frequency, means


def operating_point(setting, name):
    """Band, Kvco, the held node's closed-loop responses and the settled AAC state, at the band nearest
    3.000 GHz and the middle preset."""
    vmid = oscillator.presets(setting["vdd"])[2]
    search = band_search(setting, f"{name}_band")
    code = search["code"]
    settling = state_run(setting, f"{name}_settle", code, vmid + KVCO_STEP, SETTLING, search["state"])
    stop = HELD_START + HELD_WATCH
    step = f"bheld_step 0 xvco.xaac.held i={{{HELD_STEP:.4g} * (1 + tanh((time - {HELD_START:.6e}) / 0.5n)) / 2}}"
    release = oscillator.steps_source("fast", "fast", [setting["vdd"], 0.0], [0.0, RELEASE])
    reference = state_run(setting, f"{name}_held", code, vmid, stop, final_state(settling), fast=release)
    stepped = state_run(setting, f"{name}_held_step", code, vmid, stop, final_state(settling), step, release)
    kvco = (late_frequency(settling) - late_frequency(reference)) / KVCO_STEP
    if kvco <= 0:
        raise measure.MeasureError(f"Kvco of {kvco:g} Hz/V at code {code}: the frequency must rise with vctrl")

    # RESPONSE TO THE HELD NODE'S CURRENT
    names = ("held", "v2", "v3")
    (time, f_ref, ref), (_, f_step, stepped) = (cycles(wave, oscillator.STEP, names) for wave in (reference, stepped))
    count = min(len(time), len(f_step))
    if count < 100:
        raise measure.MeasureError("the held-node runs hold too few cycles")
    time = time[:count]
    moved = {name: stepped[name][:count] - ref[name][:count] for name in names}
    late = time >= HELD_START + TAIL_SETTLE
    capacitance = held_capacitance(time, moved["held"], HELD_START, HELD_STEP)
    return {"code": code, "frequency": late_frequency(reference), "search": search["points"], "kvco": kvco,
            "tail_gain": slope_on(moved["held"], f_step[:count] - f_ref[:count], late),
            "detector_gain": slope_on(moved["held"], moved["v3"] - moved["v2"], late),
            "held_capacitance": capacitance, "state": final_state(reference)}


def aac_loop(point, transconductance, offset=OFFSET):
    """The lock gear's loop from the held node's capacitance, the detectors' gain from the held node to the
    amplifier's inputs and the amplifier's transconductance, measured with the loop open: its conductance
    G, unity-gain frequency G / (2 pi C), the transfer from a current into the held node to the frequency
    at offset (Hz/A) and the share 1 / (1 + loop gain) of the tail's slow noise that remains there."""
    capacitance, gain = point["held_capacitance"], point["detector_gain"]
    if gain <= 0:
        raise measure.MeasureError("the amplifier's inputs did not move with the held node: no negative feedback")
    conductance = transconductance * gain
    impedance = held_impedance(capacitance, conductance, offset)
    return {"loop_conductance": conductance, "unity_gain": conductance / (2 * math.pi * capacitance),
            "aac_gain": abs(point["tail_gain"] * impedance),
            "suppression": float(abs(2j * math.pi * offset * capacitance * impedance))}


# KICK RUNS

KICK_START = 25e-9          # after the .ic start, with the AAC state preset
KICK_SETTLE = 0.45e-9
KICK_CYCLES = 4
SNAPSHOT = 8e-9             # cycles averaged for the bias points, just before the kicks
CHARGE = {"outp": 10e-15, "cs": 2.5e-15}
# The tail node moves at twice the carrier, so its ISF has even harmonics only and its kicks cover half
# a cycle.
SPANS = {"cs": 0.5}


def orders(node, count):
    """Harmonic orders that `count` kicks on node can fit, with one sample to spare."""
    usable = max(1, min(5 if node == "outp" else 3, (count - 2) // 2))
    return tuple(range(1, usable + 1)) if node == "outp" else tuple(range(2, 2 * usable + 1, 2))


def kick_extra(plan, nodes):
    return "\n".join(kick_source(f"kick_{node}", nodes[node], [time for each, time in plan if each == node],
                                 CHARGE[node]) for node in nodes)


def read_kicks(wave, plan):
    """({node: Isf}, largest fit residual in s) from the phase steps of a kick run, with outn's ISF as
    outp's half a cycle on."""
    phases, steps, residuals = phase_steps(wave["time"], wave["outp"] - wave["outn"],
                                           [time for _, time in plan], KICK_SETTLE)
    isf = {}
    for node in CHARGE:
        chosen = np.array([each == node for each, _ in plan])
        isf[node] = isf_fit(phases[chosen], steps[chosen] / CHARGE[node], orders(node, int(chosen.sum())))
    isf["outn"] = isf["outp"].shifted(math.pi)
    return isf, float(np.max(residuals))


def closed_run(setting, name, code, frequency, state, counts):
    """Kick run of the oscillator with its AAC closed, at code and the middle preset, from the AAC's state."""
    vdd = setting["vdd"]
    period = 1 / frequency
    plan = kick_plan(KICK_START, period, counts, KICK_CYCLES, SPANS)
    stop = clear_of_grid(plan[-1][1] + KICK_CYCLES * period, FINE_STEP)
    schedule = oscillator.Schedule([(code, oscillator.presets(vdd)[2])], [vdd], stop, 0.0, 0.0, 0.0)
    nodes = {"outp": "outp", "cs": "xvco.xtank.cs"}
    body = oscillator.deck(setting, name, schedule, extra=kick_extra(plan, nodes), saves=["v(xvco.xtank.cs)"],
                           step=FINE_STEP, stop=stop, fast=LOCK_GEAR)
    ngspice.run(setting, name, body + preset(state))
    wave = measure.read_wrdata(Path(setting["folder"]) / f"{name}.txt", oscillator.TRACES + ["cs"])
    return wave, plan


def settled_state(wave, plan):
    """Bias points and operating figures over the cycles just before the first kick."""
    first = plan[0][1]
    bias = cycle_average(wave, ["outp", "outn", "cs", "vtail"], first - SNAPSHOT, first, BIAS_POINTS)
    begin = first - SNAPSHOT
    return {"bias": bias,
            "frequency": oscillator.unwarped(measure.frequency(wave["time"], wave["outp"] - wave["outn"],
                                                               start=begin, stop=first), FINE_STEP),
            "swing": measure.peak_to_peak(wave["time"], wave["outp"], begin, first),
            "tail": float(measure.window(wave["time"], wave["itank"], begin, first)[1].mean())}


# NOISE AT THE BIAS POINTS
# Each transistor of the pair and tail is copied once for each bias point, its terminals held by sources
# at the cycle's voltages, so .noise gives its drain current noise there. The coil and the bank give the
# noise current into a held tank node, the AAC its output current with the held node held and its
# detectors balanced by a slow bench loop, and the varactor the noise on its gates. No KLU: it breaks
# .noise.

BIAS_POINTS = 24
DETECTORS = ("detp", "detn")

COPIES_DECK = """
.options sparse
vin noise_in 0 0 ac 1
rin noise_in 0 1k
{copies}

.control
set filetype=ascii
op
{prints}
write {name}_op.raw
noise v(copies_out) vin lin 1 {offset} {offset} 1
setplot noise1
write {name}_copies.raw
.endc
"""

BLOCKS_DECK = """
.options sparse
vin noise_in 0 0 ac 1
rin noise_in 0 1k

* COIL AND BANK, TANK NODES HELD AT VDD
vcoil_p coil_p 0 {vdd}
vcoil_n coil_n 0 {vdd}
vcoil_ct coil_ct 0 {vdd}
xcoil coil_p coil_n coil_ct 0 coil_pi
hcoil coil_out 0 vcoil_p 1
vbank_p bank_p 0 {vdd}
vbank_n bank_n 0 {vdd}
{bits}
* The pair and tail sit in the tank too, held off. Their devices still add noise at the carrier through
* their junctions and body resistors, which is taken off the total so that the figure is the bank's.
vbank_tail bank_tail 0 0
xtank bank_p bank_n bank_tail bank_b0 bank_b1 bank_b2 bank_b3 bank_b4 bank_b5 vdd 0 vco_tank
hbank bank_out 0 vbank_p 1

* BIAS, AAC AND VARACTOR
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vfast fast 0 0
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
vaac_p aac_p 0 {vdd}
vaac_n aac_n 0 {vdd}
vaac_held aac_source 0 {held}
vaac_sense aac_source aac_tail 0
xaac aac_p aac_n aac_tail en hold fast ib_aac vdd 0 aac
* A differential current into the detector nodes stands in for the swing. It is set by a bench loop
* that holds the AAC's output current at zero, and filtered to 0.16 Hz so that it is open at the offset.
baac_sense aac_loop 0 v={{-1e10 * i(vaac_sense)}}
raac_loop aac_loop aac_filtered 1meg
caac_loop aac_filtered 0 1
baac_p 0 xaac.{detp} i={{20u * (1 + tanh(v(aac_filtered)))}}
baac_n xaac.{detn} 0 i={{20u * (1 + tanh(v(aac_filtered)))}}
haac aac_out 0 vaac_sense 1
* An AC current into the detectors gives the amplifier's transconductance from its inputs v3 and v2
* to the output current, with the loop open below the bench loop's 0.16 Hz.
iaac_ac_p 0 xaac.{detp} dc 0 ac 1n
iaac_ac_n xaac.{detn} 0 dc 0 ac 1n
vvar_p var_p 0 {vdd}
vvar_n var_n 0 {vdd}
vvar_ctrl var_ctrl 0 {vmid}
xvaractor var_p var_n var_ctrl vvar vdd 0 vco_varactor
bvar var_out 0 v={{({gates}) / {tuned}}}

.control
set filetype=ascii
op
let aac_current = i(vaac_sense)
write {name}_op.raw
ac lin 1 {loop_frequency} {loop_frequency}
let aac_gm = i(vaac_sense) / (v(xaac.v3) - v(xaac.v2))
let aac_gm_real = real(aac_gm)
let aac_gm_imag = imag(aac_gm)
print aac_gm_real aac_gm_imag
noise v(coil_out) vin lin 2 {offset} {carrier} 1
setplot noise1
write {name}_coil.raw
noise v(bank_out) vin lin 2 {offset} {carrier} 1
setplot noise3
write {name}_bank.raw
noise v(aac_out) vin lin 2 {offset} {carrier} 1
setplot noise5
write {name}_aac.raw
noise v(var_out) vin lin 2 {offset} {carrier} 1
setplot noise7
write {name}_varactor.raw
.endc
"""


def op_values(path):
    """{vector: value} of an operating-point raw file, without ngspice's v() and i() around the names."""
    return {re.sub(r"^[vi]\((.*)\)$", r"\1", key.lower()): float(value[0]) for key, value in read_raw(path).items()}


def copies_noise(setting, name, sets):
    """(tank transistors, [{transistor: white and flicker drain noise at OFFSET, gm, vth, id, each at every
    bias point}] for each set of bias points).

    Each distinct device line of a transistor is copied once and counted as often as it occurs, and the
    transistor's noise, gm and current are the sums over its lines, its threshold their mean."""
    devices = tank_transistors(Path(setting["netlist"]).read_text())
    vdd = setting["vdd"]
    copies, prints, index = [], [], {}
    for number, bias in enumerate(sets):
        levels = dict(bias, vss=np.zeros(BIAS_POINTS), vdd=np.full(BIAS_POINTS, vdd))
        for device, (drain, gate, source, body, parts) in devices.items():
            for model, count in parts.items():
                for phase in range(BIAS_POINTS):
                    tag = f"c{len(index)}"
                    index[tag] = (number, device, phase, count)
                    nets = []
                    for role, net in zip("dgsb", (drain, gate, source, body)):
                        if net not in levels:
                            raise measure.MeasureError(f"vco_tank net {net} has no bias waveform")
                        copies.append(f"v{tag}{role} {tag}{role} 0 {levels[net][phase]:.5f}")
                        nets.append(f"{tag}{role}")
                    copies.append(f"x{tag} {' '.join(nets)} {model}")
                    previous = f"chain{len(index) - 1}" if len(index) > 1 else "0"
                    copies.append(f"h{tag} chain{len(index)} {previous} v{tag}d 1")
                    device_name = f"m.x{tag}.m{model.split()[0]}"
                    prints += [f"let gm_{tag} = @{device_name}[gm]", f"let vth_{tag} = @{device_name}[vth]",
                               f"let id_{tag} = @{device_name}[id]"]
    copies.append(f"vcopies_out copies_out chain{len(index)} 0")
    ngspice.run(setting, name, COPIES_DECK.format(copies="\n".join(copies), prints="\n".join(prints), name=name,
                                                  offset=OFFSET))
    folder = Path(setting["folder"])
    values = op_values(folder / f"{name}_op.raw")
    contributions = split_contributions(read_raw(folder / f"{name}_copies.raw"), r"onoise\.m\.x(c\d+)\.[^.]+")
    if set(contributions) != set(index):
        raise measure.MeasureError("the noise run lost a device copy")
    found = []
    for number in range(len(sets)):
        noise = {}
        for device in devices:
            noise[device] = summed_copies(
                (phase, count, contributions[tag][0][0], contributions[tag][1][0], values[f"gm_{tag}"],
                 values[f"vth_{tag}"], values[f"id_{tag}"])
                for tag, (each, owner, phase, count) in index.items() if (each, owner) == (number, device))
        found.append(noise)
    return devices, found


def summed_copies(records):
    """White and flicker noise, gm, vth and id at every bias point of one transistor, from (phase, count,
    total noise, flicker noise, gm, vth, id) of each copy: sums over its lines, with vth as their mean."""
    total, flicker, gm, vth, current, counts = (np.zeros(BIAS_POINTS) for _ in range(6))
    for phase, count, *figures in records:
        for array, value in zip((total, flicker, gm, vth, current), figures):
            array[phase] += count * value
        counts[phase] += count
    if np.any(counts == 0):
        raise measure.MeasureError("a transistor has no copy at some bias point")
    return {"white": total - flicker, "flicker": flicker, "gm": gm, "vth": vth / counts, "id": current}


def blocks_noise(setting, name, code, held, frequency):
    """Noise of the coil and the bank at code (current into a held tank node at the carrier, A^2/Hz), and
    the (total, flicker) spectra at OFFSET of the AAC's output current with the held node at `held` and of
    the varactor's gates.

    Kvco is measured on the segments whose wells are on vctrl, so each gate is given an equal share of it,
    and so is the gate of a segment with its well elsewhere. The varactor's output is the sum of the gate
    voltages over the number of tuned gates, whose spectrum times Kvco squared is the frequency's."""
    netlist = Path(setting["netlist"]).read_text()
    ports, _ = subcircuit(netlist, "vco_varactor")
    varactors = transistors(netlist, "vco_varactor").values()
    gates = [gate for _, gate, _, _, _ in varactors]
    tuned = [gate for _, gate, _, body, _ in varactors if body == ports[2]]
    if not tuned:
        raise measure.MeasureError("no varactor gate has its well on vctrl")
    _, aac_body = subcircuit(netlist, "aac")
    if not all(any(node in line.split() for line in aac_body) for node in DETECTORS):
        raise measure.MeasureError(f"the AAC has no detector nodes {' and '.join(DETECTORS)}")
    vdd = setting["vdd"]
    bits = "\n".join(f"vbank_b{bit} bank_b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6))
    body = BLOCKS_DECK.format(vdd=vdd, vmid=oscillator.presets(vdd)[2], held=f"{held:.5f}", bits=bits,
                              loop_frequency=LOOP_FREQUENCY,
                              detp=DETECTORS[0], detn=DETECTORS[1], name=name, tuned=len(tuned),
                              gates=" + ".join(f"v(xvaractor.{gate})" for gate in gates),
                              offset=OFFSET, carrier=f"{frequency:.6e}")
    text = ngspice.run(setting, name, body)
    folder = Path(setting["folder"])
    printed = ngspice.values(text)
    if "aac_gm_real" not in printed or "aac_gm_imag" not in printed:
        raise measure.MeasureError("the AAC's transconductance was not printed")
    transconductance = complex(printed["aac_gm_real"], printed["aac_gm_imag"])
    if transconductance.real <= 0:
        raise measure.MeasureError(f"the AAC's transconductance of {transconductance:.3g} S is not positive")
    if abs(op_values(folder / f"{name}_op.raw").get("aac_current", math.inf)) > 10e-9:
        raise measure.MeasureError("the AAC's detectors could not be balanced in the noise deck")
    groups = {part: group_noise(read_raw(folder / f"{name}_{part}.raw")) for part in ("coil", "aac", "varactor")}
    quiet = [instance for _, _, parts in tank_lines(netlist).values() for instance, _, _, _ in parts]
    bank = without_devices(read_raw(folder / f"{name}_bank.raw"), "xtank", quiet)
    return {"coil": float(groups["coil"][0][1]), "bank": float(bank[1]),
            "aac": (float(groups["aac"][0][0]), float(groups["aac"][1][0])), "aac_gm": abs(transconductance),
            "varactor": (float(groups["varactor"][0][0]), float(groups["varactor"][1][0]))}


def noise_run(setting, name, sets, code, held, frequency, blocks=None):
    """The pair and tail copies at each set of bias points, with the blocks' noise run or reused."""
    devices, found = copies_noise(setting, f"{name}_copies", sets)
    blocks = blocks or blocks_noise(setting, f"{name}_blocks", code, held, frequency)
    return dict(blocks, devices=devices, sets=found)


# ESTIMATE

def baseband(part):
    """(white, flicker) spectrum of a device's drain noise at the offset as a slow noise, the mean of the
    cycle's amplitude densities squared."""
    return float(np.mean(np.sqrt(part["white"])) ** 2), float(np.mean(np.sqrt(part["flicker"])) ** 2)


def tail_device(devices):
    tail = [device for device, nets in devices.items() if not {"outp", "outn"} & {nets[0], nets[2]}]
    if len(tail) != 1:
        raise measure.MeasureError("the tank needs exactly one tail transistor")
    return tail[0]


def estimate(isf, devices, noise, coil, bank, tail_sensitivity, kvco, varactor, aac=None):
    """{source: (rate, flicker part of the rate)} in rad^2/s^2/Hz at OFFSET.

    Fast noise acts through the ISF of the nets that a device's drain and source touch, with the noise of
    each pair and tail transistor from its bias points. Slow noise moves the frequency: the tail's noise at the offset
    through the frequency's sensitivity to the tail current (Hz/A, with the AAC closed already scaled by
    the loop's suppression), the AAC's output current noise through the held node's measured closed-loop
    transfer (Hz/A), and the varactor gates' noise through Kvco."""
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sensitivity = {net: node(phases) for net, node in isf.items()}
    sensitivity.update(vss=np.zeros(BIAS_POINTS), vdd=np.zeros(BIAS_POINTS))
    rates = {source: [0.0, 0.0] for source in ("tail", "pair")}
    for device, (drain, _, source, _, _) in devices.items():
        if drain not in sensitivity or source not in sensitivity:
            raise measure.MeasureError(f"no ISF for the nets of {device}")
        weight = sensitivity[drain] - sensitivity[source]
        part = noise[device]
        if {"outp", "outn"} & {drain, source}:
            rates["pair"][0] += cyclostationary_rate(weight, part["white"], part["flicker"])
            rates["pair"][1] += float(np.mean(weight * np.sqrt(part["flicker"])) ** 2)
        else:
            harmonics = cyclostationary_rate(weight, part["white"]) - float(np.mean(weight * np.sqrt(part["white"])) ** 2)
            white, flicker = baseband(part)
            rates["tail"][0] += harmonics + modulation_rate(tail_sensitivity, white + flicker)
            rates["tail"][1] += modulation_rate(tail_sensitivity, flicker)
    rates["coil"] = [float(np.mean(sensitivity["outp"] ** 2) + np.mean(sensitivity["outn"] ** 2)) * coil, 0.0]
    rates["bank"] = [float(np.mean((sensitivity["outp"] - sensitivity["outn"]) ** 2)) * bank, 0.0]
    rates["varactor_bias"] = [modulation_rate(kvco, varactor[0]), modulation_rate(kvco, varactor[1])]
    if aac is not None:
        transfer, (total, flicker) = aac
        rates["aac"] = [modulation_rate(transfer, total), modulation_rate(transfer, flicker)]
    return {source: tuple(values) for source, values in rates.items()}


def aac_margin(sources):
    """dB by which the AAC's share lies under the pair, tail and coil together, from summary's sources."""
    own = sum(10 ** (sources[source] / 10) for source in ("pair", "tail", "coil"))
    return 10 * math.log10(own) - sources["aac"]


def summary(rates):
    """(phase noise in dBc/Hz, flicker corner in Hz, {source: dBc/Hz}) at OFFSET."""
    total = sum(rate for rate, _ in rates.values())
    flicker = sum(part for _, part in rates.values())
    corner = OFFSET * flicker / (total - flicker) if total > flicker else math.inf
    return phase_dbc(total), corner, {source: phase_dbc(rate) for source, (rate, _) in rates.items() if rate > 0}


def closed_loop(setting, name, counts=(("outp", 24), ("cs", 12))):
    """The oscillator with its AAC closed at the band nearest 3.000 GHz and the middle preset: operating
    point, ISF, noise and the estimate, with the figures that explain it."""
    point = operating_point(setting, name)
    wave, plan = closed_run(setting, f"{name}_kicks", point["code"], point["frequency"], point["state"], counts)
    isf, residual = read_kicks(wave, plan)
    settled = settled_state(wave, plan)
    held = float(np.mean(settled["bias"]["vtail"]))
    noise = noise_run(setting, f"{name}_noise", [settled["bias"]], point["code"], held, settled["frequency"])
    point.update(aac_loop(point, noise["aac_gm"]))
    tail = noise["sets"][0][tail_device(noise["devices"])]
    rates = estimate(isf, noise["devices"], noise["sets"][0], noise["coil"], noise["bank"],
                     point["tail_gain"] / float(np.mean(tail["gm"])) * point["suppression"], point["kvco"],
                     noise["varactor"], (point["aac_gain"], noise["aac"]))
    return {"point": point, "isf": isf, "residual": residual, "settled": settled, "noise": noise, "rates": rates,
            "held": held, "netlist": Path(setting["netlist"]).read_text()}


def oscillator_noise(setting, name):
    """Phase-noise estimate at 1 MHz from 3.000 GHz with the AAC closed, at the band nearest 3.000 GHz and
    the middle preset: {"pn_1mhz_dbc", "flicker_corner_hz", "sources": {source: dBc/Hz at 1 MHz}}."""
    found = closed_loop(setting, name)
    pn, corner, sources = summary(found["rates"])
    return {"pn_1mhz_dbc": pn, "flicker_corner_hz": corner, "sources": sources}


def normalised_isf_rms(isf, frequency, swing, netlist):
    """rms of outp's ISF times q_max, the charge of one side's tank capacitance at the differential peak."""
    side = inductance(netlist) / 2
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * side)
    return isf["outp"].rms() * capacitance * swing


def pair_threshold(devices, noise):
    """Mean threshold of the devices that touch the tank, over their bias points."""
    values = [noise[device]["vth"] for device, nets in devices.items() if {"outp", "outn"} & {nets[0], nets[2]}]
    return float(np.mean(values))


# TAIL-CURRENT SWEEP
# The tail is driven by the bench while the AAC stays on the tank as a load, its output left open. The
# currents are set as ratios of the AAC's own, wide steps far from it and fine ones near it, in one
# transient, each point settled and then kicked like the AAC point.

SWEEP_RATIOS = (0.55, 0.75, 0.9, 1.1, 1.3, 1.65)
SWEEP_FIRST = 20e-9
SWEEP_SETTLE = 6e-9
SWEEP_SNAPSHOT = 4e-9
SWEEP_COUNTS = (("outp", 10), ("cs", 8))
PREVIEW_STEP = 10e-12

SWEEP_DECK = """
.options klu
{temperature}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vfast fast 0 0
{bands}
vtune vctrl 0 {vmid}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
vtank vdd tank 0
xcoil outp outn tank 0 coil_pi
xtank outp outn vtail b0 b1 b2 b3 b4 b5 vdd 0 vco_tank
xvaractor outp outn vctrl vvar vdd 0 vco_varactor
xaac outp outn aac_open en hold fast ib_aac vdd 0 aac
{tail}
{wires}
xdiv2 outp outn div2_p div2_n en ib_div2 vdd 0 div2_cml
* An AC reading at tt gives 28 fF for the buffer's input and under 1 fF for each converter's coupled
* input, about 37 fF a side with the 8 fF wire; the oscillator benches keep 90 fF.
cbuf_p div2_p 0 90f
cbuf_n div2_n 0 90f
{kicks}
.ic v(outp)={tank_p:.5f} v(outn)={tank_n:.5f}
.save v(outp) v(outn) v(vtail) i(vtank) v(xtank.cs)
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.txt v(outp) v(outn) v(vtail) i(vtank) v(xtank.cs)
.endc
"""


def tail_levels(held, gm, current, ratios):
    """Tail gate voltages for currents of ratios times `current`, from a square law through the AAC point
    with its gm, which puts the gate's overdrive at 2 current / gm."""
    if not (current > 0 and gm > 0 and all(ratio > 0 for ratio in ratios)):
        raise measure.MeasureError("tail levels need a positive current, gm and ratios")
    overdrive = 2 * current / gm
    return [held + overdrive * (math.sqrt(ratio) - 1) for ratio in ratios]


def sweep_deck(setting, name, code, levels, starts, step, stop, kicks=""):
    vdd = setting["vdd"]
    return SWEEP_DECK.format(
        temperature="", vdd=vdd, vmid=oscillator.presets(vdd)[2], name=name, step=step, stop=stop,
        bands="\n".join(oscillator.bit_sources("b", [code], [0.0], vdd, 6)),
        tail=oscillator.steps_source("tail", "vtail", list(levels), [0.0] + list(starts[1:])),
        kicks=kicks, tank_p=vdd + 0.01, tank_n=vdd - 0.01, wires=ngspice.wires("vco"))


def sweep_preview(setting, name, code, levels):
    """Frequency at each tail level from a short run at a coarse step, to place the fine run's kicks. The
    tail moves the frequency by up to 1% through the swing, enough to crowd kicks planned at one period."""
    window = SWEEP_SETTLE / 2
    starts = [SWEEP_FIRST - SWEEP_SETTLE + index * SWEEP_SETTLE for index in range(len(levels))]
    stop = clear_of_grid(starts[-1] + SWEEP_SETTLE, PREVIEW_STEP)
    ngspice.run(setting, name, sweep_deck(setting, name, code, levels, starts, PREVIEW_STEP, stop))
    wave = measure.read_wrdata(Path(setting["folder"]) / f"{name}.txt", oscillator.TRACES + ["cs"])
    return [oscillator.unwarped(measure.frequency(wave["time"], wave["outp"] - wave["outn"],
                                                  start=start + SWEEP_SETTLE - window, stop=start + SWEEP_SETTLE),
                                PREVIEW_STEP)
            for start in starts]


def sweep_run(setting, name, code, frequencies, levels, counts):
    """One transient through the tail levels: (wave, kick plan of each level)."""
    starts, plans = [], []
    begin = SWEEP_FIRST - SWEEP_SETTLE
    for frequency in frequencies:
        period = 1 / frequency
        starts.append(begin)
        plans.append(kick_plan(begin + SWEEP_SETTLE, period, counts, KICK_CYCLES, SPANS))
        begin = plans[-1][-1][1] + (KICK_CYCLES + 1) * period
    nodes = {"outp": "outp", "cs": "xtank.cs"}
    everything = [kick for plan in plans for kick in plan]
    ngspice.run(setting, name, sweep_deck(setting, name, code, levels, starts, FINE_STEP,
                                          clear_of_grid(begin, FINE_STEP), kick_extra(everything, nodes)))
    wave = measure.read_wrdata(Path(setting["folder"]) / f"{name}.txt", oscillator.TRACES + ["cs"])
    return wave, plans


def local_slopes(currents, frequencies):
    """df/dI at each point of a sweep, from the parabola through the point and its neighbours (the first
    or last three at the ends)."""
    currents, frequencies = np.asarray(currents, dtype=float), np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or len(currents) < 3 or np.any(np.diff(currents) <= 0):
        raise measure.MeasureError("slopes need three points or more with rising currents")
    slopes = []
    for index, current in enumerate(currents):
        middle = min(max(index, 1), len(currents) - 2)
        fit = np.polyfit(currents[middle - 1:middle + 2], frequencies[middle - 1:middle + 2], 2)
        slopes.append(float(np.polyval(np.polyder(fit), current)))
    return slopes


def sweep_minimum(currents, steady, baseband_psd, slopes, count=400):
    """(current, rate, at an end) of the lowest phase noise over a sweep, between its points.

    The tail's slow noise moves the frequency by df/dI, which changes sign near the triode onset, so its
    share has a sharp notch that a fit of the points' totals misses. Each part is interpolated on its own
    instead: the steady rate (everything else) and the tail's slow spectrum in log-log, df/dI linearly,
    and the total is searched on a fine grid of currents."""
    currents = np.asarray(currents, dtype=float)
    steady, baseband_psd, slopes = (np.asarray(values, dtype=float) for values in (steady, baseband_psd, slopes))
    if not (currents.shape == steady.shape == baseband_psd.shape == slopes.shape) or len(currents) < 3:
        raise measure.MeasureError("a sweep needs three points or more, each with every part")
    if np.any(np.diff(currents) <= 0) or np.any(currents <= 0) or np.any(steady <= 0) or np.any(baseband_psd < 0):
        raise measure.MeasureError("a sweep needs rising positive currents and positive spectra")
    if not np.all(np.isfinite(slopes)):
        raise measure.MeasureError("a sweep's slopes must be finite")
    grid = np.exp(np.linspace(math.log(currents[0]), math.log(currents[-1]), count))
    logs = np.log(currents)
    rate = (np.exp(np.interp(np.log(grid), logs, np.log(steady)))
            + (2 * math.pi * np.interp(grid, currents, slopes)) ** 2
            * np.exp(np.interp(np.log(grid), logs, np.log(np.maximum(baseband_psd, 1e-40)))))
    best = int(np.argmin(rate))
    return float(grid[best]), float(rate[best]), best in (0, count - 1)


def aac_sweep(setting, name, ratios=SWEEP_RATIOS, counts=SWEEP_COUNTS):
    """Phase noise at the AAC's operating point (AAC closed) and over a sweep of tail currents set by the
    bench, at the band nearest 3.000 GHz and the middle preset."""
    found = closed_loop(setting, name, counts)
    point, settled, noise, held = found["point"], found["settled"], found["noise"], found["held"]
    part = noise["sets"][0][tail_device(noise["devices"])]
    aac = {"tail": settled["tail"], "swing": settled["swing"], "rates": found["rates"], "residual": found["residual"],
           "vth": pair_threshold(noise["devices"], noise["sets"][0])}

    levels = tail_levels(held, float(np.mean(part["gm"])), float(np.mean(part["id"])), ratios)
    frequencies = sweep_preview(setting, f"{name}_preview", point["code"], levels)
    wave, plans = sweep_run(setting, f"{name}_sweep", point["code"], frequencies, levels, counts)
    points = []
    for plan in plans:
        first = plan[0][1]
        begin = first - SWEEP_SNAPSHOT
        bias = cycle_average(wave, ["outp", "outn", "cs", "vtail"], begin, first, BIAS_POINTS)
        found, residual = read_kicks(wave, plan)
        last = plan[-1][1] + KICK_CYCLES / frequencies[len(points)]
        points.append({"isf": found, "bias": bias, "residual": residual,
                       "tail": float(measure.window(wave["time"], wave["itank"], first, last)[1].mean()),
                       "swing": measure.peak_to_peak(wave["time"], wave["outp"], begin, first),
                       "frequency": oscillator.unwarped(measure.frequency(wave["time"], wave["outp"] - wave["outn"],
                                                                         start=begin, stop=first), FINE_STEP)})
    swept = noise_run(setting, f"{name}_sweep_noise", [each["bias"] for each in points], point["code"], held,
                      settled["frequency"], noise)
    slopes = local_slopes([each["tail"] for each in points], [each["frequency"] for each in points])
    tail = tail_device(swept["devices"])
    for each, set_noise, slope in zip(points, swept["sets"], slopes):
        each["rates"] = estimate(each["isf"], swept["devices"], set_noise, swept["coil"], swept["bank"], slope,
                                 point["kvco"], swept["varactor"])
        each["vth"] = pair_threshold(swept["devices"], set_noise)
        each["slope"] = slope
        each["baseband"] = sum(baseband(set_noise[tail]))
    steady = [sum(rate for rate, _ in each["rates"].values()) - modulation_rate(each["slope"], each["baseband"])
              for each in points]
    best = sweep_minimum([each["tail"] for each in points], steady, [each["baseband"] for each in points],
                         slopes)
    return {"point": point, "aac": aac, "points": points, "levels": levels, "best": best}
