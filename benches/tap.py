import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import measure, ngspice  # noqa: E402

CELLS = ("bias_beta", "div2_cml", "cml2cmos", "outbuf_cml", "tap")
FABRIC = 2 / 3e9
# The AAC holds the tank's single-ended swing at 1.06 to 1.10 Vth over the corners.
SWING_TO_VTH = 1.08
EDGE = 50e-12

# Ratio codes (tap_r1, tap_r0); the last divide-by-8 uses the reserved code 3.
CODES = {"2": (0, 0), "4": (0, 1), "8": (1, 0), "8r": (1, 1)}
# (ratio, nanoseconds from its strobe to the next strobe)
PLAN = [("8", 56), ("2", 40), ("4", 40), ("8", 40), ("4", 40), ("2", 40), ("8r", 40)]
FIRST, REFERENCE = 14e-9, 10e-9

THRESHOLD = """
vdd vdd 0 {vdd}
xprobe vdd vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
.control
op
let vth_pair = @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
print vth_pair
.endc
"""

WRITE = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vinp inp 0 {vdd}
vinn inn 0 {vdd}
vword word_source 0 pwl(0 0 {ramp:.2e} {vdd} {end:.2e} 0)
rword word_source word 200
xtap inp inn en word word word word sclk vdd 0 tap
csclk sclk 0 200f

* The load clock is held open and the counter's clock low, so that each latch follows its input
* through the open pass gate until its keeper gives way.
vload xtap.load 0 {vdd}
vload_b xtap.load_b 0 0
vclk xtap.clk 0 0
.tran 2n {end:.2e} 0 2n
.control
run
wrdata tap_write.txt v(word) v(xtap.act_b) v(xtap.r0_b) v(xtap.r1_b) v(xtap.seen_b)
.endc
"""
LATCHES = ("act", "r0", "r1", "seen")
RAMP = 1e-6

DECK = """
vdd vdd 0 {vdd}
vtap vdd_tap 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_buf en_buf 0 {vdd}
xbias en_bias ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2

* TANK STAND-IN
* {amplitude:.4f} V peak a side about vdd. 100 Ohm a side is of the order of the tank's own loss
* resistance (Q times the coil's 14 Ohm a side at 3 GHz) and is the loop bench's divider fit, so the
* divider's input current moves its input as the tank would.
btank_p tank_p 0 v={{{vdd} + {amplitude:.5f} * sin(2 * pi * 3e9 * time)}}
btank_n tank_n 0 v={{{vdd} - {amplitude:.5f} * sin(2 * pi * 3e9 * time)}}
rtank_p tank_p outp 100
rtank_n tank_n outn 100

* DIVIDER AND ITS LOADS
xdiv2 outp outn div2_p div2_n en ib_div2 vdd 0 div2_cml
xbuf div2_p div2_n fclk_p fclk_n en_buf ib_buf vdd 0 outbuf_cml
cfclk_p fclk_p 0 150f
cfclk_n fclk_n 0 150f
xconv div2_p div2_n clk15 en ib_conv vdd 0 cml2cmos
* the divide-by-15's clk input: 10.2 um of clock gates and its 4 fF internal wire
cdiv15 clk15 0 20f
xtap div2_p div2_n en tap_en tap_r0 tap_r1 tap_stb sclk vdd_tap 0 tap
csclk sclk 0 200f
{wires}

* WORD
vtap_en tap_en 0 pwl({tap_en})
vtap_r0 tap_r0 0 pwl({tap_r0})
vtap_r1 tap_r1 0 pwl({tap_r1})
vstrobe strobe_early 0 pwl({strobe})

* DISABLE
* The last toggle lands just after a falling edge of the tap's q3, where its synchroniser samples, so the
* tap waits a whole count before it stops; en falls 20 ns after that toggle.
varm arm 0 pwl(0 0 {arm:.4e} 0 {arm_end:.4e} {vdd})
eq3 q3_copy 0 xtap.q3 0 1
aq3 [q3_copy arm] [q3_bit arm_bit] sense
.model sense adc_bridge(in_low={low:.3f} in_high={high:.3f} rise_delay=1e-12 fall_delay=1e-12)
aq3_b q3_bit q3_fall invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
afire arm_bit q3_fall null null fire_bit nc_fire late
.model late d_dff(clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
afire_late fire_bit stop_bit delay
.model delay d_buffer(rise_delay=20e-9 fall_delay=20e-9)
alevels [fire_bit stop_bit] [fire stop] level
.model level dac_bridge(out_low=0 out_high=1 t_rise={edge:.1e} t_fall={edge:.1e})
bstrobe tap_stb 0 v={{v(strobe_early) + {vdd} * v(fire) * (1 - 2 * v(strobe_early) / {vdd})}}
ben en 0 v={{{vdd} * (1 - v(stop))}}

* Known latch states at the start; the tap is off.
.ic v(xtap.act)=0 v(xtap.seen)=0
.tran 4p {stop:.4e} 0 {step}
.control
run
wrdata tap.txt v(fclk_p) v(fclk_n) v(clk15) v(sclk) i(vtap) v(tap_stb) v(en)
.endc
"""


def pwl(points):
    return " ".join(f"{time:.5e} {level:.4f}" for time, level in points)


def sequence(vdd):
    """Strobe times and the word sources: every write reaches its pins one reference cycle before its
    toggle, its changed bits one fabric period apart."""
    levels = {"tap_en": 0, "tap_r1": 0, "tap_r0": 0}
    sources = {name: [(0.0, 0.0)] for name in levels}
    strobe, toggles, state = [(0.0, 0.0)], [], 0

    def write(time, word):
        changed = [name for name in ("tap_en", "tap_r1", "tap_r0") if word[name] != levels[name]]
        for k, name in enumerate(changed):
            at = time + k * FABRIC
            sources[name] += [(at, levels[name] * vdd), (at + EDGE, word[name] * vdd)]
            levels[name] = word[name]

    toggle = FIRST
    for ratio, length in PLAN:
        r1, r0 = CODES[ratio]
        write(toggle - REFERENCE, {"tap_en": 1, "tap_r1": r1, "tap_r0": r0})
        strobe += [(toggle, state * vdd), (toggle + EDGE, (1 - state) * vdd)]
        state = 1 - state
        toggles.append((toggle, int(ratio.rstrip("r"))))
        toggle += length * 1e-9
    write(toggle - REFERENCE, {"tap_en": 0, "tap_r1": levels["tap_r1"], "tap_r0": levels["tap_r0"]})
    return sources, strobe, toggles, toggle


def pulses(rises, falls):
    """(start, length, high) of every whole high or low time between crossings."""
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    return [(a, b - a, up) for (a, up), (b, _) in zip(edges[:-1], edges[1:])]


def offsets(edges, start, stop):
    chosen = edges[(edges > start) & (edges < stop)]
    if len(chosen) < 4:
        raise measure.MeasureError(f"fewer than four clock edges in {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    phase = np.angle(np.mean(np.exp(2j * np.pi * chosen / FABRIC)))
    return phase / (2 * np.pi) * FABRIC


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    time, value = time[keep], value[keep]
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def main():
    setting = ngspice.corner(CELLS)
    vdd = setting["vdd"]

    # PAIR THRESHOLD
    # The pair's device at its own bias, body on source, drain and gate at vdd.
    found = ngspice.values(ngspice.run(setting, "tap_vth", THRESHOLD, levels=()))
    if "vth_pair" not in found:
        raise measure.MeasureError("the pair's threshold was not measured")
    vth = found["vth_pair"]
    amplitude = SWING_TO_VTH * vth / 2

    # LATCH WRITE
    ngspice.run(setting, "tap_write", WRITE.format(vdd=vdd, ramp=RAMP, end=2 * RAMP), levels=())
    ramp = measure.read_wrdata(setting["folder"] / "tap_write.txt", ["word", *LATCHES])
    for name, value in write_levels(ramp, vdd).items():
        print(f"{name} = {value:.3f}")

    # TRANSIENT
    sources, strobe, toggles, disable = sequence(vdd)
    arm = disable + 1e-9
    stop = arm + 5.5e-9 + 20e-9 + 3e-9
    body = DECK.format(vdd=vdd, amplitude=amplitude, wires=ngspice.wires("vco", "pll_analog"),
                       tap_en=pwl(sources["tap_en"]),
                       tap_r0=pwl(sources["tap_r0"]), tap_r1=pwl(sources["tap_r1"]), strobe=pwl(strobe),
                       arm=arm, arm_end=arm + EDGE, low=0.4 * vdd, high=0.6 * vdd, edge=EDGE,
                       stop=stop, step="12p")
    ngspice.run(setting, "tap", body, levels=())
    wave = measure.read_wrdata(setting["folder"] / "tap.txt",
                               ["fclk_p", "fclk_n", "clk15", "sclk", "itap", "stb", "en"])
    print(f"vth_pair_v = {vth:.4f}")
    print(f"swing_v = {2 * amplitude:.4f}")
    figures(wave, vdd, toggles)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def write_levels(ramp, vdd):
    """Input levels at which each word and strobe latch takes a 1 on the rising ramp and a 0 on the
    falling one, read where its inverted output crosses half the supply, as {figure: value}."""
    time, word = ramp["time"], ramp["word"]
    turn = time[np.argmax(word)]
    found, highs, lows = {}, [], []
    for name in LATCHES:
        falls = measure.crossings(time, ramp[name], vdd / 2, "fall")
        rises = measure.crossings(time, ramp[name], vdd / 2, "rise")
        if len(falls) != 1 or falls[0] > turn or len(rises) != 1 or rises[0] < turn:
            raise measure.MeasureError(f"the {name} latch did not take a 1 and then a 0 once each on its "
                                       f"input's ramp ({len(falls)} and {len(rises)} changes)")
        highs.append(float(np.interp(falls[0], time, word)))
        lows.append(float(np.interp(rises[0], time, word)))
        found[f"write_{name}_high_v"], found[f"write_{name}_low_v"] = highs[-1], lows[-1]
    found["write_high_v"], found["write_low_v"] = max(highs), min(lows)
    found["write_margin_v"] = min(vdd - max(highs), min(lows))
    return found


def figures(wave, vdd, toggles):
    time = wave["time"]

    # EVENTS
    stb_edges = np.sort(np.concatenate([measure.crossings(time, wave["stb"], vdd / 2, "rise"),
                                        measure.crossings(time, wave["stb"], vdd / 2, "fall")]))
    if len(stb_edges) != len(toggles) + 1:
        raise measure.MeasureError(f"{len(stb_edges)} strobe toggles, {len(toggles) + 1} planned")
    last_toggle = stb_edges[-1]
    en_fall = measure.crossings(time, wave["en"], vdd / 2, "fall")
    if len(en_fall) != 1:
        raise measure.MeasureError("en did not fall once")
    events = [(at, ratio) for at, (_, ratio) in zip(stb_edges[:-1], toggles)] + [(last_toggle, 0)]

    rises = measure.crossings(time, wave["sclk"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["sclk"], vdd / 2, "fall")
    every = pulses(rises, falls)
    if len(every) < 50:
        raise measure.MeasureError(f"sclk made only {len(every)} pulses")

    # COUNT AND DUTY
    # Errors: each steady period that is not the selected number of fabric periods or holds other than
    # one fall, each high or low time through a change that is neither half the old nor half the new
    # ratio, and one if sclk is not low at the end, both before en falls and after.
    errors, duties, changes = 0, {}, {}
    for k, (at, ratio) in enumerate(events[:-1]):
        begin, end = at + 12e-9, events[k + 1][0] + 2e-9
        inside = rises[(rises > begin) & (rises < end)]
        periods = np.diff(inside) / FABRIC
        errors += int(np.sum(np.abs(periods - ratio) > 0.3))
        for first, second in zip(inside[:-1], inside[1:]):
            fall = falls[(falls > first) & (falls < second)]
            if len(fall) != 1:
                errors += 1
                continue
            duties.setdefault(ratio, []).append((fall[0] - first) / (second - first) * 100)
        print(f"periods_{ratio}_from_{at * 1e9:.0f}ns = {len(periods)}")

        old = events[k - 1][1] if k else 0
        window = [(a, length) for a, length, _ in every if a + length > at + 2e-9 and a < at + 14e-9]
        allowed = [half for half in (old / 2, ratio / 2) if half]
        for _, length in window:
            if min(abs(length / FABRIC - half) for half in allowed) > 0.3:
                errors += 1
        # A change with no pulse at all stopped sclk, which counts as one error.
        if not window:
            errors += 1
            continue
        name = f"{old or 'off'}_{ratio}"
        changes[name] = (min(length for _, length in window), min(allowed) * FABRIC)

    final = events[-2][1]
    window = [(a, length) for a, length, _ in every if a + length > last_toggle]
    for _, length in window:
        if abs(length / FABRIC - final / 2) > 0.3:
            errors += 1
    if window:
        changes[f"{final}_off"] = (min(length for _, length in window), final / 2 * FABRIC)
    else:
        errors += 1
    last_fall = falls[-1] if len(falls) else 0.0
    before_en = np.interp(en_fall[0] - 0.2e-9, time, wave["sclk"])
    at_end = wave["sclk"][-1]
    if before_en > 0.1 * vdd or at_end > 0.1 * vdd or (len(rises) and rises[-1] > last_fall):
        errors += 1
    for ratio in (2, 4, 8):
        if len(duties.get(ratio, [])) < 16:
            raise measure.MeasureError(f"fewer than 16 steady periods at divide-by-{ratio}")

    # CLOCK EDGES
    # Each edge against the source's phase, averaged over a window before the strobe and one after the
    # new setting has taken over; the last one ends before en falls.
    fabric = measure.crossings(time, wave["fclk_p"] - wave["fclk_n"], 0.0, "rise")
    feedback = measure.crossings(time, wave["clk15"], vdd / 2, "rise")
    shift = 0.0
    for at, _ in events:
        for edges in (fabric, feedback):
            before = offsets(edges, at - 8e-9, at)
            after = offsets(edges, at + 12e-9, at + 19.5e-9)
            move = (after - before + FABRIC / 2) % FABRIC - FABRIC / 2
            shift = max(shift, abs(move))

    # POWER
    # The tap's own supply, over whole sclk periods at divide-by-2, and over whole counts with the tap off.
    current = -wave["itap"]
    at2 = [at for at, ratio in events if ratio == 2][0]
    span = rises[(rises > at2 + 12e-9) & (rises < at2 + 38e-9)]
    power = vdd * average(time, current, span[0], span[-1])
    off = vdd * average(time, current, events[0][0] - 16 * FABRIC, events[0][0])
    standby = vdd * average(time, current, en_fall[0] + 1.5e-9, time[-1])

    # FIGURES
    every_duty = [value for values in duties.values() for value in values]
    print(f"count_errors = {errors}")
    print(f"duty_min_pct = {min(every_duty):.2f}")
    print(f"duty_max_pct = {max(every_duty):.2f}")
    for ratio in (2, 4, 8):
        print(f"duty_{ratio}_pct = {np.mean(duties[ratio]):.2f}")
    print(f"min_pulse_ps = {min(length for _, length, _ in every) * 1e12:.1f}")
    for name, (shortest, fast) in changes.items():
        print(f"half_period_min_ps_{name} = {shortest * 1e12:.1f}")
        print(f"half_period_fast_ps_{name} = {fast * 1e12:.1f}")
    print(f"stop_ns = {(last_fall - last_toggle) * 1e9:.2f}")
    print(f"fclk_shift_ps = {shift * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_off_mw = {off * 1e3:.3f}")
    print(f"power_standby_uw = {standby * 1e6:.3f}")


if __name__ == "__main__":
    main()
