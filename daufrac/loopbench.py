import math

import numpy as np

from daufrac import measure, ngspice

F_TARGET = 3.0e9
F_REF = 100e6
DIVIDE = 30
PRESETS = (0.35, 0.625, 0.9, 1.175, 1.45)  # ladder taps at 1.8 V; they scale with vdd
ICP_UNIT = 25e-6
LOOP_GAIN = 250e-6 * 30e6                   # Icp * Kvco of the nominal loop, A Hz / V
STEP = 6.7e-12                              # 50 steps a cycle at 3 GHz
# Extra settling after a bank bit changes, by bit: an off unit floats back to vdd through its 50 kOhm
# pull-ups, and an on unit discharges through them before its switch conducts (2^k x 1.3 ns).
BANK_SETTLE = (0.0, 0.0, 0.0, 40e-9, 120e-9, 260e-9)


def presets(vdd):
    return [round(level * vdd / 1.8, 5) for level in PRESETS]


def pump_code(kvco):
    """Pump code that brings Icp * Kvco nearest the nominal loop gain, as the controller rounds it."""
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco of {kvco} Hz/V can't set a pump code")
    return int(min(15, max(0, round(LOOP_GAIN / (kvco * ICP_UNIT)) - 1)))


def bit_sources(prefix, codes, times, vdd, width):
    """One source a bit, stepping through codes at the given times, each through 1 kOhm as a register's
    output would drive it. A code that holds is a DC source; a sequence is made of smooth steps, which
    set no breakpoints, because ngspice stalls ("timestep too small") where a time point falls just
    short of a source's breakpoint."""
    lines = []
    for bit in range(width):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(steps_source(f"b{prefix}{bit}", f"{prefix}{bit}_source", levels, times))
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return lines


def steps_source(name, node, values, times, edge=25e-12):
    """A source that holds values[k] from times[k], with tanh steps of about 4 edge from one to the next."""
    steps = [f"{after - before:+.6g} * (1 + tanh((time - {time:.6e}) / {edge:.3g})) / 2"
             for time, before, after in zip(times[1:], values[:-1], values[1:]) if after != before]
    if not steps:
        return f"v{name[1:] if name.startswith('b') else name} {node} 0 {values[0]}"
    return f"{name if name.startswith('b') else 'b' + name} {node} 0 v={{{values[0]} " + " ".join(steps) + "}"


def reference(vdd, delay):
    """The 100 MHz reference with 50 ps edges, rising at delay + k 10 ns, through 100 Ohm. A smooth
    source, so that its edges set no breakpoints."""
    return (f"bref ref_source 0 v={{{vdd} / 2 * (1 + tanh(70 * sin(2 * pi * 1e8 * (time - {delay:.6e}))))}}\n"
            "rref ref_source ref 100")


def step(name, node, vdd, time, rising=True):
    levels = [0.0, vdd] if rising else [vdd, 0.0]
    return steps_source(name, node, levels, [0.0, time])


# OSCILLATOR POINTS

OSCILLATOR = """
{supply}
ven en 0 {vdd}
benvco en_vco 0 v={{{vdd} * (1 + tanh((time - 10e-9) / 25e-12)) / 2}}
vhold hold 0 0
{bands}
{control}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
vtank vdd tank 0
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 en_vco hold ib_aac vvar tank vdd 0 vco
xdiv2 outp outn div2_p div2_n en ib_div2 vdd 0 div2_cml
cbuf_p div2_p 0 90f
cbuf_n div2_n 0 90f
ikick outn outp pulse(0 0.5m 0.2n 10p 10p 50p 1)
.save v(outp) v(outn) v(xvco.vtail) i(vtank)
.tran {step} {stop} 0 {step}
.control
run
wrdata {name}.txt v(outp) v(outn) v(xvco.vtail) i(vtank)
.endc
"""


def oscillator_points(setting, name, points, first=500e-9, settle=30e-9, window=10e-9, retune=160e-9, supplies=None):
    """Frequency, swing, tail voltage and tail current of the oscillator at each (code, vctrl) point,
    in one transient.

    The oscillator starts from rest in the first segment. A later segment settles and is then measured
    over its last window. A step of vctrl settles longer, because the varactor's bias network passes
    it with a time constant of about 30 ns, and so does a step of the supply (supplies, one a point)
    or of a high bank bit.
    """
    vdd = setting["vdd"]
    supplies = supplies or [vdd] * len(points)
    ends = [first]
    for index in range(1, len(points)):
        moved = points[index][1] != points[index - 1][1] or supplies[index] != supplies[index - 1]
        flipped = points[index][0] ^ points[index - 1][0]
        bank = max((BANK_SETTLE[bit] for bit in range(6) if flipped >> bit & 1), default=0.0)
        ends.append(ends[-1] + settle + window + max(bank, retune if moved else 0.0))
    times = [0.0] + ends[:-1]
    stop = ends[-1]
    body = OSCILLATOR.format(
        vdd=vdd, name=name, step=STEP, stop=stop, supply=steps_source("bdd", "vdd", supplies, times),
        bands="\n".join(bit_sources("b", [code for code, _ in points], times, vdd, 6)),
        control=steps_source("btune", "vctrl", [level for _, level in points], times))
    ngspice.run(setting, name, body)
    wave = measure.read_wrdata(setting["folder"] / f"{name}.txt", ["outp", "outn", "vtail", "itank"])
    result = []
    difference = wave["outp"] - wave["outn"]
    for (code, level), end in zip(points, ends):
        begin = end - window
        frequency = measure.frequency(wave["time"], difference, 0.0, start=begin, stop=end)
        swing = measure.peak_to_peak(wave["time"], wave["outp"], begin, end)
        _, vtail = measure.window(wave["time"], wave["vtail"], begin, end)
        _, itank = measure.window(wave["time"], wave["itank"], begin, end)
        result.append({"code": code, "vctrl": level, "frequency": frequency, "swing": swing,
                       "vtail": float(vtail.mean()), "tail": float(itank.mean())})
    return result


# BAND AND GAIN

def choose_band(points):
    """The code whose frequency at vmid is nearest the target, as band search keeps the nearer band."""
    return min(points, key=lambda point: abs(point["frequency"] - F_TARGET))["code"]


def tuning_table(points):
    """(vctrl, Hz) pairs of one band, sorted by vctrl, for the behavioural oscillator."""
    pairs = sorted((point["vctrl"], point["frequency"]) for point in points)
    if len(pairs) < 2 or any(b[1] <= a[1] for a, b in zip(pairs, pairs[1:])):
        raise measure.MeasureError("the band's frequency must rise with vctrl at every preset")
    return pairs


def lock_voltage(table):
    """vctrl where the band reaches the target, and the slope of that segment (Kvco)."""
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 <= F_TARGET <= f1:
            slope = (f1 - f0) / (v1 - v0)
            return v0 + (F_TARGET - f0) / slope, slope
    raise measure.MeasureError(f"the band spans {table[0][1] / 1e9:.4f} to {table[-1][1] / 1e9:.4f} GHz, "
                               "which misses the target")


def fit_oscillator(setting):
    """Search the band at vmid and measure the chosen band at the five presets, as the controller does."""
    vdd = setting["vdd"]
    levels = presets(vdd)
    vmid = levels[2]
    coarse = oscillator_points(setting, "search", [(code, vmid) for code in (0, 21, 42, 63)])
    codes = [point["code"] for point in coarse]
    freqs = [point["frequency"] for point in coarse]
    guess = int(round(np.interp(-F_TARGET, [-f for f in freqs], codes)))
    near = [code for code in range(guess - 2, guess + 3) if 0 <= code <= 63]
    fine = oscillator_points(setting, "band", [(code, vmid) for code in near]
                             + [(guess, level) for level in levels if level != vmid])
    band = choose_band(fine[:len(near)])
    gain = [point for point in fine if point["code"] == guess]
    if band != guess:
        gain = oscillator_points(setting, "gain", [(band, level) for level in levels])
    table = tuning_table(gain)
    return band, table, gain


# SETTLING RUN

SETTLING = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
{bands}
{pump}
{controls}
vp0 p0 0 0
vp1 p1 0 0
vp3 p3 0 0
vp4 p4 0 0
{reference}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xpfd ref fb en_loop up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b i0 i1 i2 i3 en iref_cp pump vdd 0 cp
xlpf pump vctrl p0 p1 p2 p3 p4 vdd 0 lpf
xoscillator vctrl rst_b fb vdd 0 oscillator_model
{model}
.save v(ref) v(fb) v(vctrl) v(up) v(dn)
.tran 10p {stop:.6e} 0 {max_step}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
"""

OSCILLATOR_MODEL = """
.subckt oscillator_model vctrl rst_b fb vdd vss
* Oscillator and dividers fitted at this corner. Both integrators hold only the excess over 3 GHz,
* so that their nodes stay small against reltol. fb rises every 30 cycles from the divider's release.
bexcess vss count i={{v(rst_b) > v(vdd) / 2 ? pwl(v(vctrl), {table}) - 3e9 : 0}}
ccount count vss 1
rcount count vss 1e12
bfb fb vss v={{time > {start:.6e} ? v(vdd) / 2 * (1 + tanh(20 * sin(2 * pi * ((3e9 * (time - {start:.6e}) + v(count)) / 30 - 0.25 + 1e-3)))) : 0}}
cvctrl vctrl vss {load}
.ends
"""


def settling_run(setting, name, band, table, code, error=1e-9, close=100e-9, length=5e-6, delay=0.3e-9):
    """Close the loop from the preset at vmid with the first feedback edge error seconds late.

    The divider is released so that its first edge comes error after a reference edge, and the
    detector half a reference period before that edge. The pump is on from the start, idle while the
    detector is held in reset, because it needs over 0.1 us to start.
    """
    vdd = setting["vdd"]
    ref_delay = 3e-9
    first_ref = ref_delay + 10e-9 * math.ceil((close + 20e-9 - ref_delay) / 10e-9)
    release = first_ref + error - delay - 2.5e-9
    start = release + delay
    first_fb = start + 2.5e-9
    enable = first_fb - 5e-9
    table_text = ", ".join(f"{level:.5f}, {frequency:.6e}" for level, frequency in table)
    body = SETTLING.format(
        vdd=vdd, name=name, stop=close + length, max_step="25p", reference=reference(vdd, ref_delay),
        controls="\n".join([step("bp2", "p2", vdd, close, rising=False), step("brst", "rst_b", vdd, release),
                            step("benloop", "en_loop", vdd, enable)]),
        bands="\n".join(bit_sources("b", [band], [0.0], vdd, 6)),
        pump="\n".join(bit_sources("i", [code], [0.0], vdd, 4)),
        model=OSCILLATOR_MODEL.format(table=table_text, start=start, load="0.2p"))
    ngspice.run(setting, name, body, levels=())
    return measure.read_wrdata(setting["folder"] / f"{name}.txt", ["ref", "fb", "vctrl", "up", "dn"]), close


def lock_figures(wave, vdd, after, hold=1e-6, tolerance=10e-12):
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, start=after)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, start=after)
    times, errors = measure.phase_errors(ref, fb)
    locked, settled_at, final = measure.settling(times, errors, hold, tolerance)
    return {"locked": locked, "lock_time": settled_at - after, "final_error": final, "first_error": errors[0],
            "times": times, "errors": errors}


# TRANSISTOR RUN

TRANSISTORS = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
benvco en_vco 0 v={{{vdd} * (1 + tanh((time - 10e-9) / 25e-12)) / 2}}
vhold hold 0 0
{bands}
{pump}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
{controls}
{reference}
xpll ref fclk_p fclk_n fb vctrl b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 p0 p1 p2 p3 p4
+ en en_vco hold en rst_b en_loop en en vdd 0 pll_analog
cfclk_p fclk_p 0 150f
cfclk_n fclk_n 0 150f
* Filter at the lock voltage, and a 2 mV differential start on the tank, which puts 1.5 mA in the coil.
* The oscillator starts with en_vco, as the controller starts it, and settles in about 0.3 us.
.ic v(vctrl)={vlock} v(xpll.pump)={vlock} v(xpll.xlpf.nc1)={vlock} v(xpll.outp)={tank_p} v(xpll.outn)={tank_n}
.save v(ref) v(fb) v(vctrl) v(xpll.up) v(xpll.dn) v(xpll.outp) v(xpll.outn) i(vdd)
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(xpll.up) v(xpll.dn) v(xpll.outp) v(xpll.outn) i(vdd)
.endc
"""

TRANSISTOR_TRACES = ["ref", "fb", "vctrl", "up", "dn", "outp", "outn", "idd"]
DIVIDER_LATENCY = 15 * 2 + 1   # oscillator cycles from the release edge to the first fb edge, about


def transistor_run(setting, name, band, code, vlock, error=0.5e-9, start=450e-9, cycles=10):
    """Every block on transistors, started with the filter at the lock voltage, for a number of
    reference cycles after the first feedback edge, which is placed error seconds after a reference edge."""
    vdd = setting["vdd"]
    ref_delay = 3e-9
    first_ref = ref_delay + 10e-9 * math.ceil((start + 10e-9 - ref_delay) / 10e-9)
    release = first_ref + error - DIVIDER_LATENCY / F_TARGET
    enable = first_ref + error - 5e-9
    stop = first_ref + (cycles + 0.5) * 10e-9
    body = TRANSISTORS.format(
        vdd=vdd, name=name, stop=stop, step=STEP, vlock=f"{vlock:.5f}", reference=reference(vdd, ref_delay),
        controls="\n".join([step("brst", "rst_b", vdd, release), step("benloop", "en_loop", vdd, enable)]),
        tank_p=f"{vdd + 1e-3:.5f}", tank_n=f"{vdd - 1e-3:.5f}",
        bands="\n".join(bit_sources("b", [band], [0.0], vdd, 6)),
        pump="\n".join(bit_sources("i", [code], [0.0], vdd, 4)))
    ngspice.run(setting, name, body, levels=("vco", "pll_analog"))
    return measure.read_wrdata(setting["folder"] / f"{name}.txt", TRANSISTOR_TRACES), enable


# WHOLE LOOP ON TRANSISTORS

FULL = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
benvco en_vco 0 v={{{vdd} * (1 + tanh((time - 10e-9) / 25e-12)) / 2}}
vhold hold 0 0
{bands}
{pump}
{controls}
vp0 p0 0 0
vp1 p1 0 0
vp3 p3 0 0
vp4 p4 0 0
{reference}
xpll ref fclk_p fclk_n fb vctrl b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 p0 p1 p2 p3 p4
+ en en_vco hold en rst_b en_loop en en vdd 0 pll_analog
cfclk_p fclk_p 0 150f
cfclk_n fclk_n 0 150f
.ic v(xpll.outp)={tank_p} v(xpll.outn)={tank_n}
.save v(ref) v(fb) v(vctrl) v(xpll.up) v(xpll.dn) i(vdd)
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(xpll.up) v(xpll.dn) i(vdd)
.endc
"""


def full_run(setting, name, band, code, error=1e-9, close=0.5e-6, length=5e-6):
    """Every block on transistors from the preset at vmid, with the first feedback edge error seconds
    after a reference edge, timed as in the settling run."""
    vdd = setting["vdd"]
    ref_delay = 3e-9
    first_ref = ref_delay + 10e-9 * math.ceil((close + 20e-9 - ref_delay) / 10e-9)
    release = first_ref + error - DIVIDER_LATENCY / F_TARGET
    enable = first_ref + error - 5e-9
    body = FULL.format(
        vdd=vdd, name=name, stop=close + length, step=STEP, reference=reference(vdd, ref_delay),
        controls="\n".join([step("bp2", "p2", vdd, close, rising=False), step("brst", "rst_b", vdd, release),
                            step("benloop", "en_loop", vdd, enable)]),
        tank_p=f"{vdd + 1e-3:.5f}", tank_n=f"{vdd - 1e-3:.5f}",
        bands="\n".join(bit_sources("b", [band], [0.0], vdd, 6)),
        pump="\n".join(bit_sources("i", [code], [0.0], vdd, 4)))
    ngspice.run(setting, name, body, levels=("vco", "pll_analog"))
    return measure.read_wrdata(setting["folder"] / f"{name}.txt", ["ref", "fb", "vctrl", "up", "dn", "idd"]), close
