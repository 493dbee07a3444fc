import math
import os

import numpy as np

from daufrac import measure, ngspice


def steps_per_cycle(text):
    if not text.isdigit() or not 25 <= int(text) <= 400:
        raise measure.MeasureError(f"DAUFRAC_STEPS_PER_CYCLE={text!r}: a whole number from 25 to 400 is needed")
    return int(text)


# STEPS
# Frequency reads run at a fixed step, and unwarped takes the trapezoidal rule's slowing of the tank back
# out. The corrected reading still moves with the step by about 200 ppm, because the AAC's detectors
# settle the swing a little differently, and at ss that moves the searched band. The loop model's reads
# and the noise benches' operating point therefore keep 50 steps a cycle; the tuning edges and the
# pump's spur, whose rows have far more room, take 25. make step-check sets DAUFRAC_STEPS_PER_CYCLE=200
# to rerun every read finer.
LOOP_STEP = 13.4e-12                # the whole loop's transistor runs, about 25 steps a cycle
FINE_STEPS = steps_per_cycle(os.environ.get("DAUFRAC_STEPS_PER_CYCLE", "50"))
COARSE_STEPS = steps_per_cycle(os.environ.get("DAUFRAC_STEPS_PER_CYCLE", "25"))
STEP = LOOP_STEP * 25 / FINE_STEPS
COARSE_STEP = LOOP_STEP * 25 / COARSE_STEPS
PRESETS = (0.35, 0.625, 0.9, 1.175, 1.45)   # ladder taps at 1.8 V; they scale with vdd
CODES = 64

# Extra settling after a bank bit changes, by bit: an off unit floats back to vdd through its 50 kOhm
# pull-ups, and an on unit discharges through them before its switch conducts (2^k x 1.3 ns).
BANK_SETTLE = (0.0, 0.0, 0.0, 40e-9, 120e-9, 260e-9)

# The AAC's held node in steady state, by process. Only a starting point: a run that starts there
# settles in about 0.2 us instead of 0.5 us from rest.
HELD_START = {"tt": 0.886, "ss": 0.932, "ff": 0.858}


def presets(vdd):
    return [round(level * vdd / 1.8, 5) for level in PRESETS]


def unwarped(frequency, step=STEP):
    """Frequency of an LC oscillator from the one that a trapezoidal transient of a fixed step shows.

    The trapezoidal rule maps a resonance at w to atan(w h / 2) 2 / h, which reads 0.53% low at 25 steps
    a cycle and 0.13% at 50. The inverse of that mapping is exact for the linear tank."""
    if not 0 < frequency * step < 0.25:
        raise measure.MeasureError(f"{frequency:g} Hz is not resolved by a {step:g} s step")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def warped(frequency, step=STEP):
    """Frequency at which a trapezoidal transient of a fixed step shows an LC oscillator of frequency, the
    inverse of unwarped."""
    if not 0 < frequency * step < 0.5:
        raise measure.MeasureError(f"{frequency:g} Hz is not resolved by a {step:g} s step")
    return math.atan(math.pi * frequency * step) / (math.pi * step)


# STIMULI

def steps_source(name, node, values, times, edge=25e-12):
    """A source that holds values[k] from times[k], with tanh steps of about 4 edge from one to the next.

    ngspice stalls ("timestep too small") where a time point falls just short of a PWL breakpoint, so
    sequences are made of smooth steps, which set none."""
    steps = [f"{after - before:+.6g} * (1 + tanh((time - {time:.6e}) / {edge:.3g})) / 2"
             for time, before, after in zip(times[1:], values[:-1], values[1:]) if after != before]
    if not steps:
        return f"v{name} {node} 0 {values[0]}"
    return f"b{name} {node} 0 v={{{values[0]} " + " ".join(steps) + "}"


def bit_sources(prefix, codes, times, vdd, width):
    """One source a bit, stepping through codes at the given times, each through 1 kOhm as a register's
    output would drive it."""
    lines = []
    for bit in range(width):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(steps_source(f"{prefix}{bit}", f"{prefix}{bit}_source", levels, times))
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return lines


def edge(name, node, vdd, time, rising=True):
    levels = [0.0, vdd] if rising else [vdd, 0.0]
    return steps_source(name, node, levels, [0.0, time])


def codes(prefix, code, vdd, width):
    return "\n".join(bit_sources(prefix, [code], [0.0], vdd, width))


# OSCILLATOR POINTS

DECK = """
.options klu
{temperature}
{supply}
ven en 0 {vdd}
ven_vco en_vco 0 {vdd}
{hold}
{fast}
{bands}
{control}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
vtank vdd tank 0
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 en_vco hold fast ib_aac vvar tank vdd 0 vco
xdiv2 outp outn div2_p div2_n en ib_div2 vdd 0 div2_cml
* An AC reading at tt gives 28 fF for the buffer's input and under 1 fF for each converter's coupled
* input, about 37 fF a side with the 8 fF wire; the oscillator benches keep 90 fF.
cbuf_p div2_p 0 90f
cbuf_n div2_n 0 90f
{extra}
* The run starts oscillating: 10 mV across the coil puts a few mA in it, and the held node starts near
* its steady state.
.ic v(xvco.xaac.held)={held} v(outp)={tank_p} v(outn)={tank_n}
.save v(outp) v(outn) v(xvco.vtail) i(vtank) {saves}
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.txt v(outp) v(outn) v(xvco.vtail) i(vtank) {saves}
.endc
"""

TRACES = ["outp", "outn", "vtail", "itank"]


class Schedule:
    """Segment ends of a sweep of (code, vctrl, supply) points in one transient. Each segment settles and
    is measured over its last window. A move of vctrl or of the supply settles longer, because the
    varactor's bias network passes it with a time constant of about 30 ns, and so does a high bank bit."""

    def __init__(self, points, supplies, first, settle, window, retune):
        self.points, self.supplies, self.window = points, supplies, window
        self.ends = [first]
        for index in range(1, len(points)):
            moved = points[index][1] != points[index - 1][1] or supplies[index] != supplies[index - 1]
            flipped = points[index][0] ^ points[index - 1][0]
            bank = max((BANK_SETTLE[bit] for bit in range(6) if flipped >> bit & 1), default=0.0)
            self.ends.append(self.ends[-1] + settle + window + max(bank, retune if moved else 0.0))
        self.starts = [0.0] + self.ends[:-1]

    @property
    def stop(self):
        return self.ends[-1]


def deck(setting, name, schedule, temperature=None, extra="", saves=(), step=STEP, stop=None, hold="vhold hold 0 0",
         held=None, fast=None):
    """An oscillator run, with the amplitude control in its fast gear unless fast gives another source."""
    vdd = setting["vdd"]
    points = schedule.points
    held = held if held is not None else HELD_START.get(setting.get("process", ""), 0.9)
    return DECK.format(
        vdd=vdd, name=name, step=step, stop=stop or schedule.stop, held=held,
        temperature=f".temp {temperature}" if temperature is not None else "",
        tank_p=f"{schedule.supplies[0] + 0.01:.5f}", tank_n=f"{schedule.supplies[0] - 0.01:.5f}",
        supply=steps_source("dd", "vdd", schedule.supplies, schedule.starts),
        bands="\n".join(bit_sources("b", [code for code, _ in points], schedule.starts, vdd, 6)),
        control=steps_source("tune", "vctrl", [level for _, level in points], schedule.starts),
        extra=extra, saves=" ".join(saves), hold=hold, fast=fast or f"vfast fast 0 {vdd}")


# The amplitude control's slow nodes: its held tail, the detector outputs and their coupled inputs
AAC_NODES = ("held", "v1", "v2", "v3", "detp", "detn")


# One finger of the pair, driven through ideal copies of the tank's gate, drain and source voltages so
# that it loads nothing, gives the pair's threshold. The drawn pair is renumbered by the extraction.
PROBE = """
eprobe_g probe_g 0 outn 0 1
eprobe_d probe_d 0 outp 0 1
eprobe_s probe_s 0 xvco.xtank.cs 0 1
xprobe probe_d probe_g probe_s probe_s sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
"""
PROBE_SAVE = "@m.xprobe.msky130_fd_pr__nfet_01v8[vth]"


def run(setting, name, schedule, temperature=None, step=STEP, states=False, fast=None, probe=False):
    """Run a schedule's transient and return its waveform, with the amplitude control's slow nodes as
    aac_NODE when states is set and the pair's threshold as vth with probe."""
    saves = [f"v(xvco.xaac.{node})" for node in AAC_NODES] if states else []
    saves += [PROBE_SAVE] if probe else []
    ngspice.run(setting, name, deck(setting, name, schedule, temperature, step=step, saves=saves, fast=fast,
                                    extra=PROBE if probe else ""))
    names = TRACES + ([f"aac_{node}" for node in AAC_NODES] if states else []) + (["vth"] if probe else [])
    return measure.read_wrdata(setting["folder"] / f"{name}.txt", names)


def points(setting, name, sweep, supplies=None, temperature=None, first=200e-9, settle=25e-9, window=8e-9,
           retune=150e-9, step=STEP, probe=False):
    """Frequency, swing, tail voltage and tail current of the oscillator at each (code, vctrl) point of the
    sweep, in one transient, with the frequency taken back through the step's warping. drift_ppm is the
    change of frequency between the two halves of the window, which tells how well the point settled,
    and swing_drift_pct that of the swing. With probe, vth is the pair's threshold over the window."""
    supplies = supplies or [setting["vdd"]] * len(sweep)
    schedule = Schedule(sweep, supplies, first, settle, window, retune)
    return read_points(run(setting, name, schedule, temperature, step, probe=probe), schedule, step)


def read_points(wave, schedule, step=STEP):
    time, difference = wave["time"], wave["outp"] - wave["outn"]
    found = []
    for (code, level), supply, end in zip(schedule.points, schedule.supplies, schedule.ends):
        begin, middle = end - schedule.window, end - schedule.window / 2
        raw = measure.frequency(time, difference, 0.0, start=begin, stop=end)
        early = measure.frequency(time, difference, 0.0, start=begin, stop=middle)
        late = measure.frequency(time, difference, 0.0, start=middle, stop=end)
        _, vtail = measure.window(time, wave["vtail"], begin, end)
        _, itank = measure.window(time, wave["itank"], begin, end)
        swing = measure.peak_to_peak(time, wave["outp"], begin, end)
        halves = [measure.peak_to_peak(time, wave["outp"], begin, middle),
                  measure.peak_to_peak(time, wave["outp"], middle, end)]
        point = {"code": code, "vctrl": level, "supply": supply, "frequency": unwarped(raw, step),
                 "swing": swing, "vtail": float(vtail.mean()), "tail": float(itank.mean()),
                 "drift_ppm": (late - early) / raw * 1e6, "swing_drift_pct": (halves[1] - halves[0]) / swing * 100}
        if "vth" in wave:
            point["vth"] = float(measure.window(time, wave["vth"], begin, end)[1].mean())
        found.append(point)
    return found


# TANK ARITHMETIC
# The bank and the varactor add capacitance to one tank, so 1/f^2 is linear in the code's bits and in the
# varactor's share.

def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def fit_bank(found):
    """(constant, per-bit weights, largest residual in Hz) of 1/f^2 = constant + sum of the code's bits
    times their weights, over points of one vctrl."""
    if len({point["code"] for point in found}) < 7:
        raise measure.MeasureError("the bank's fit needs seven codes or more")
    matrix = np.array([[1.0] + bits(point["code"]) for point in found])
    inverse = np.array([point["frequency"] ** -2 for point in found])
    solution, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
    predicted = (matrix @ solution) ** -0.5
    residual = max(abs(predicted - [point["frequency"] for point in found]))
    return float(solution[0]), [float(weight) for weight in solution[1:]], float(residual)


def band_frequency(constant, weights, code, varactor=0.0):
    return (constant + sum(bit * weight for bit, weight in zip(bits(code), weights)) + varactor) ** -0.5


def nearest_code(first, second, target):
    """The code whose frequency comes nearest target, from two measured (code, frequency) points at one
    vctrl, with 1/f^2 linear in the code."""
    (code_a, f_a), (code_b, f_b) = first, second
    if code_a == code_b or f_a <= 0 or f_b <= 0:
        raise measure.MeasureError("two different codes with positive frequencies are needed")
    slope = (f_b ** -2 - f_a ** -2) / (code_b - code_a)
    code = code_a + (target ** -2 - f_a ** -2) / slope
    return int(min(CODES - 1, max(0, round(code))))
