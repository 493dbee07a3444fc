import math
import re

import numpy as np
from scipy import optimize

from daufrac import measure, ngspice, oscillator
from model import calibration

F_TARGET = 3.0e9
F_REF = 100e6
DIVIDE = 30
ICP_UNIT = 25e-6
SEARCH_CODES = (16, 48)      # they differ in bit 5 alone, so the bank settles once
STEP_VOLTS = 0.05            # vctrl step of the dynamic gain measurement
STEP_LENGTH = 200e-9         # about eight time constants of the varactor's bias network
RELEASE_LEAD = 20e-9         # AAC's fast gear released this long before the step


def count(frequency, cycles):
    """fb edges in a window of reference cycles, as the controller counts them at the nearest phase."""
    return int(round(cycles * frequency / (DIVIDE * F_REF)))


# BAND AND GAIN, AS THE CONTROLLER FINDS THEM

def search(setting, name, temperature=None, target=F_TARGET):
    """Band from the controller's search arithmetic on counts computed from two measured codes at the
    middle preset, 1/f^2 being linear in the code."""
    vmid = oscillator.presets(setting["vdd"])[2]
    found = oscillator.points(setting, name, [(code, vmid) for code in SEARCH_CODES], temperature=temperature)
    (code_a, code_b), (f_a, f_b) = SEARCH_CODES, [point["frequency"] for point in found]
    slope = (f_b ** -2 - f_a ** -2) / (code_b - code_a)

    def frequency(code):
        return (f_a ** -2 + (code - code_a) * slope) ** -0.5

    scale = F_TARGET / target
    band, ok, trace = calibration.band_search(lambda code: count(frequency(code) * scale, calibration.SEARCH_CYCLES))
    return {"band": band, "ok": ok, "trace": trace, "points": found, "inverse_square": (f_a ** -2, slope)}


def tune(setting, name, band, temperature=None, dynamic=True):
    """The band at the five presets, then a small vctrl step at the middle preset read cycle by cycle."""
    levels = oscillator.presets(setting["vdd"])
    vmid = levels[2]
    sweep = [(band, levels[0]), (band, levels[1]), (band, levels[3]), (band, levels[4]), (band, vmid)]
    if dynamic:
        sweep.append((band, vmid + STEP_VOLTS))
    schedule = oscillator.Schedule(sweep, [setting["vdd"]] * len(sweep), first=200e-9, settle=25e-9,
                                   window=8e-9, retune=150e-9)
    fast = None
    if dynamic:
        schedule.ends[-1] = schedule.starts[-1] + STEP_LENGTH
        # The loop sees the oscillator in the AAC's lock gear, so the step is read there.
        release = schedule.starts[-1] - RELEASE_LEAD
        fast = oscillator.steps_source("fast", "fast", [setting["vdd"], 0.0], [0.0, release])
    wave = oscillator.run(setting, name, schedule, temperature, states=True, fast=fast)
    found = oscillator.read_points(wave, schedule)
    by_level = {point["vctrl"]: point["frequency"] for point in found[:5]}
    result = {"band": band, "presets": levels, "frequencies": [by_level[level] for level in levels],
              "points": found, "aac": {node: float(wave[f"aac_{node}"][-1]) for node in oscillator.AAC_NODES}}
    if dynamic:
        result.update(step_response(wave, schedule.starts[-1], schedule.ends[-1], STEP_VOLTS))
    return result


def lock_state(setting, name, band, level, settle=150e-9, release=RELEASE_LEAD):
    """The amplitude control's slow nodes at band and vctrl level, settled in the AAC's fast gear, which
    is released for the run's last `release` seconds, as the controller does at CLOSE. The lock gear
    holds the tail where the fast gear left it, so a run that starts in lock must start from this
    state, not from one settled at another control voltage."""
    schedule = oscillator.Schedule([(band, level)], [setting["vdd"]], first=settle, settle=0.0, window=8e-9,
                                   retune=0.0)
    fast = oscillator.steps_source("fast", "fast", [setting["vdd"], 0.0], [0.0, settle - release])
    wave = oscillator.run(setting, name, schedule, states=True, fast=fast)
    return {node: float(wave[f"aac_{node}"][-1]) for node in oscillator.AAC_NODES}


def step_response(wave, start, stop, volts):
    """Static and dynamic gain from a vctrl step: the frequency of each cycle after the step follows
    f_end - (f_end - f_start) (1 - r) exp(-t / tau), where r is the share of the step that passes the
    varactor's bias network at once. Its pole is 1 / (2 pi tau) and its zero that over r."""
    time, difference = wave["time"], wave["outp"] - wave["outn"]
    edges = measure.crossings(time, difference, 0.0, start=start - 20e-9, stop=stop)
    periods = np.diff(edges)
    centres = (edges[:-1] + edges[1:]) / 2
    cycle = np.array([oscillator.unwarped(1 / period) for period in periods])
    before = cycle[centres < start]
    after = centres > start + 50e-12
    if len(before) < 10 or after.sum() < 60:
        raise measure.MeasureError("the step response has too few cycles")
    f_start = float(np.mean(before[-30:]))
    t, f = centres[after] - start, cycle[after]

    def shape(parameters, t):
        f_end, share, tau = parameters
        return f_end - (f_end - f_start) * (1 - share) * np.exp(-t / tau)

    guess = [float(np.mean(f[-20:])), 0.5, 20e-9]
    fit = optimize.least_squares(lambda p: (shape(p, t) - f) / 1e5, guess,
                                 bounds=([0, 0.0, 1e-10], [1e11, 1.0, 1e-6]), x_scale=[1e6, 0.1, 1e-8])
    f_end, share, tau = fit.x
    if not fit.success or share <= 0 or tau >= (stop - start) / 3:
        raise measure.MeasureError("the step response did not settle into its fit")
    pole = 1 / (2 * math.pi * tau)
    residual = float(np.sqrt(np.mean((shape(fit.x, t) - f) ** 2)))
    return {"kvco_static": (f_end - f_start) / volts, "kvco_dynamic": share * (f_end - f_start) / volts,
            "pole_hz": pole, "zero_hz": pole / share, "step_fit_rms_hz": residual}


def gain(tuned, target=F_TARGET):
    """Segment, chord slope and pump code from the five preset counts, as the controller computes them."""
    scale = F_TARGET / target
    counts = [count(frequency * scale, calibration.GAIN_CYCLES) for frequency in tuned["frequencies"]]
    segment, slope, icp, ok = calibration.gain_calibration(counts)
    levels = tuned["presets"]
    chord = (tuned["frequencies"][segment + 1] - tuned["frequencies"][segment]) / (levels[segment + 1] - levels[segment])
    return {"counts": counts, "segment": segment, "slope": slope, "icp": icp, "ok": ok, "kvco_chord": chord}


def lock_voltage(tuned, target=F_TARGET):
    """vctrl where the preset curve reaches target, by linear interpolation."""
    levels, frequencies = tuned["presets"], tuned["frequencies"]
    for (v0, f0), (v1, f1) in zip(zip(levels, frequencies), zip(levels[1:], frequencies[1:])):
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise measure.MeasureError(f"the band spans {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
                               f"which misses {target / 1e9:.4f} GHz")


def tank_entry(setting, tuned, unit, temperature=None):
    """The model's tank entry from measured frequencies with the coil's 1.5 nH: differential capacitance
    fixed + code unit + varactor(v), the varactor's share counted from its value at the highest preset."""
    inductance = 1.5e-9
    totals = [1 / ((2 * math.pi * frequency) ** 2 * inductance) for frequency in tuned["frequencies"]]
    return {"temperature": setting["temperature"] if temperature is None else temperature,
            "inductance_h": inductance, "fixed_f": totals[-1] - tuned["band"] * unit, "unit_f": unit,
            "varactor_v": list(tuned["presets"]), "varactor_f": [total - totals[-1] for total in totals]}


def unit_capacitance(searched):
    """Differential capacitance of one bank step, from the two search points."""
    return searched["inverse_square"][1] / ((2 * math.pi) ** 2 * 1.5e-9)


# PUMP

PUMP = """
vdd vdd 0 {vdd}
ven en 0 {enable}
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 0
vdnb dn_b 0 {vdd}
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
xbias ven_bias ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
vbias ven_bias 0 {vdd}
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xcp up up_b dn dn_b i0 i1 i2 i3 en iref_cp out vdd 0 cp
vout out 0 {level}
.control
{steps}
.endc
"""


def pump_currents(setting, name, level):
    """(source, sink) current of the pump at each code, with up or dn held on and out at level."""
    vdd = setting["vdd"]
    steps = []
    for code in range(16):
        steps += [f"alter vi{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(4)]
        for up in (1, 0):
            steps += [f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
                      f"alter vdn dc = {vdd * (1 - up)}", f"alter vdnb dc = {vdd * up}", "op", "print i(vout)"]
    text = ngspice.run(setting, name, PUMP.format(vdd=vdd, enable=vdd, level=level, steps="\n".join(steps)), levels=())
    currents = [float(value) for value in re.findall(r"(?m)^i\(vout\) = (\S+)", text)]
    if len(currents) != 32:
        raise measure.MeasureError(f"{len(currents)} pump currents read, expected 32")
    return [(currents[2 * code], -currents[2 * code + 1]) for code in range(16)]


def pump_noise(setting, name, level, code):
    """Output noise current density of the pump (A^2/Hz) with both switches on and out held at level, as
    during the reset pulse. A 0 V source holds out, and a current-controlled source reads its current."""
    vdd = setting["vdd"]
    codes = "\n".join(f"alter vi{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(4))
    steps = (f"{codes}\nalter vdn dc = {vdd}\nalter vdnb dc = 0\n"
             f"noise v(sense) vheld dec 5 1e3 1e9\nsetplot noise1\nwrdata {name}.txt onoise_spectrum")
    body = PUMP.replace("vout out 0 {level}", "vout out held 0\nvheld held 0 dc {level} ac 1\nhsense sense 0 vout 1")
    ngspice.run(setting, name, body.format(vdd=vdd, enable=vdd, level=level, steps=steps), levels=())
    table = np.loadtxt(setting["folder"] / f"{name}.txt", ndmin=2)
    if table.shape[0] < 10 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise measure.MeasureError("the pump's noise spectrum could not be read")
    return [[float(frequency), float(density) ** 2] for frequency, density in table[:, :2]]


def pump_leakage(setting, name, level, code):
    """Current out of the pump with both switches off, out at level (A, into the filter positive)."""
    vdd = setting["vdd"]
    codes = "\n".join(f"alter vi{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(4))
    steps = f"{codes}\nalter vup dc = 0\nalter vupb dc = {vdd}\nop\nprint i(vout)"
    text = ngspice.run(setting, name, PUMP.format(vdd=vdd, enable=vdd, level=level, steps=steps), levels=())
    found = re.search(r"(?m)^i\(vout\) = (\S+)", text)
    if not found:
        raise measure.MeasureError("the pump's idle current was not printed")
    return float(found.group(1))


# PUMP CHARGE INTO THE FILTER

CHARGE = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
{pump}
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 5n 10n)
rref ref_source ref 100
vfb fb_source 0 pulse(0 {vdd} {delay:.5e} 50p 50p 5n 10n)
rfb fb_source fb 100
* the flip-flops come out of reset at 1 ns, since the operating point can leave either set
vpfd_en pfd_en 0 pwl(0 0 1n 0 1.05n {vdd})
xpfd ref fb pfd_en up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b i0 i1 i2 i3 en iref_cp out vdd 0 cp
vmeter out pump 0
xlpf pump vctrl 0 0 0 0 0 vdd 0 lpf
cload vctrl 0 {load:.4e}
.ic v(pump)={level:.5f} v(vctrl)={level:.5f} v(xlpf.nc1)={level:.5f}
.tran 5p 123n 0 20p
.control
run
meas tran charge integ i(vmeter) from=111n to=121n
.endc
"""


def pump_charge(setting, name, code, level, load, ref_delay, late=100e-12):
    """Charge that the detector and pump put into the filter (from level, vctrl loaded) in the twelfth
    cycle, with fb on time and late. On time is ref_delay after ref, the PFD's own delay of ref before
    its flip-flop (reset_pulse). Its slope is the pump's current as the loop sees it, and the on-time
    charge is its offset. Both differ from the static currents: the pump node moves during a pulse, and
    the current source's node shares its charge. The pump's amplifiers see out through 0.4 us filters,
    so the offset still moves from cycle 3 (-16 fC at ss) to cycle 12 (-12 fC)."""
    vdd = setting["vdd"]
    charges = []
    for index, delay in enumerate((0.0, late)):
        text = ngspice.run(setting, f"{name}_{index}", CHARGE.format(
            vdd=vdd, pump=codes("i", code, vdd, 4), delay=2e-9 + ref_delay + delay, load=load, level=level), levels=())
        found = ngspice.values(text)
        if "charge" not in found:
            raise measure.MeasureError("the pump's charge per cycle was not measured")
        charges.append(found["charge"])
    return {"current": (charges[1] - charges[0]) / late, "offset_charge": charges[0]}


# FILTER

FILTER = """
vdd vdd 0 {vdd}
xlpf in vctrl 0 0 0 0 0 vdd 0 lpf
iac 0 in dc 0 ac 1
* gives the floating filter an operating point
rdc in mid 10g
vmid mid 0 {level}
.control
ac dec 20 1e3 1e9
wrdata {name}.txt v(in) v(vctrl)
.endc
"""


def filter_values(setting, name):
    """R1, C1, C2, R3 and C3 of the filter at this corner, fitted to its simulated input impedance and
    its transfer to vctrl (presets off, nothing on vctrl)."""
    level = setting["vdd"] / 2
    ngspice.run(setting, name, FILTER.format(vdd=setting["vdd"], level=level, name=name), levels=())
    table = np.loadtxt(setting["folder"] / f"{name}.txt")
    frequency = table[:, 0]
    impedance = table[:, 1] + 1j * table[:, 2]
    transfer = (table[:, 4] + 1j * table[:, 5]) / impedance
    s = 2j * math.pi * frequency

    def model(values):
        r1, c1, c2, r3, c3 = np.exp(values)
        branch3 = r3 + 1 / (s * c3)
        admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / branch3
        return 1 / admittance, (1 / (s * c3)) / branch3

    def error(values):
        z, h = model(values)
        return np.concatenate([np.log(z / impedance).view(float), np.log(h / transfer).view(float)])

    guess = np.log([30e3, 36e-12, 0.6e-12, 5e3, 0.3e-12])
    fit = optimize.least_squares(error, guess)
    worst = float(np.max(np.abs(error(fit.x))))
    if not fit.success or worst > 0.05:
        raise measure.MeasureError(f"the filter does not fit R1, C1, C2, R3, C3 (worst log error {worst:.3f})")
    r1, c1, c2, r3, c3 = np.exp(fit.x)
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": float(r3), "c3_f": float(c3)}


# VARACTOR LOAD ON VCTRL

VARACTOR = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xvaractor vdd vdd vctrl vvar vdd 0 vco_varactor
vtune vctrl 0 dc {level} ac 1
.control
ac lin 1 1e6 1e6
print imag(-i(vtune)) real(-i(vtune))
.endc
"""


def vctrl_load(setting, name, level):
    """Small-signal capacitance that the varactor puts on vctrl at 1 MHz, tank at its supply."""
    text = ngspice.run(setting, name, VARACTOR.format(vdd=setting["vdd"], level=level), levels=())
    found = re.search(r"imag\(-i\(vtune\)\) = (\S+)", text)
    if not found:
        raise measure.MeasureError("the varactor's admittance was not printed")
    return float(found.group(1)) / (2 * math.pi * 1e6)


# PHASE DETECTOR

PFD = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhi hi 0 {vdd}
vref ref_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)
xref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfb fb_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)
xfb fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
* the flip-flops come out of reset at 1 ns, since the operating point can leave either set
vpfd_en pfd_en 0 pwl(0 0 1n 0 1.05n {vdd})
xpfd ref fb pfd_en up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b hi 0 0 hi en iref out vdd 0 cp
iref 0 iref 25u
vout out 0 {level}
.tran 4p 24n 0 4p
.control
run
let half = 0.5 * v(vdd)[0]
meas tran up_rise when v(up)=$&half rise=1 td=10n
meas tran up_fall when v(up)=$&half fall=1 td=10n
meas tran dn_rise when v(dn)=$&half rise=1 td=10n
meas tran dn_fall when v(dn)=$&half fall=1 td=10n
meas tran ref_edge when v(ref)=$&half rise=1 td=10n
meas tran ref_delayed when v(xpfd.ref_delayed)=$&half rise=1 td=10n
.endc
"""


def reset_pulse(setting, name):
    """(time for which both pump switches are on when ref and fb arrive together, delay of ref before
    its flip-flop)."""
    text = ngspice.run(setting, name, PFD.format(vdd=setting["vdd"], level=setting["vdd"] / 2), levels=())
    times = ngspice.values(text)
    if not all(key in times for key in ("up_rise", "up_fall", "dn_rise", "dn_fall", "ref_edge", "ref_delayed")):
        raise measure.MeasureError("the PFD's pulses were not measured")
    reset = min(times["up_fall"], times["dn_fall"]) - max(times["up_rise"], times["dn_rise"])
    return reset, times["ref_delayed"] - times["ref_edge"]


# DIVIDERS

DIVIDERS = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
* the tank's swing, 0.36 V each side about vdd, through the coil's loss
btank_p tank_p 0 v={{{vdd} + 0.36 * sin(2 * pi * 3e9 * (time - 0.2e-9))}}
btank_n tank_n 0 v={{{vdd} - 0.36 * sin(2 * pi * 3e9 * (time - 0.2e-9))}}
rtank_p tank_p outp 100
rtank_n tank_n outn 100
xdiv2 outp outn div2_p div2_n en ib_div2 vdd 0 div2_cml
xconv div2_p div2_n clk15 en ib_conv vdd 0 cml2cmos
xbuf div2_p div2_n fclk_p fclk_n en ib_buf vdd 0 outbuf_cml
cfclk_p fclk_p 0 150f
cfclk_n fclk_n 0 150f
vtap_off tap_off 0 0
xtap div2_p div2_n en tap_off tap_off tap_off tap_off sclk vdd 0 tap
csclk sclk 0 200f
{wires}
xdiv15 clk15 rst_b fb vdd 0 div15_tspc
brst rst_b 0 v={{{vdd} * (1 + tanh((time - {release:.4e}) / 25e-12)) / 2}}
cfb fb 0 15f
.tran 3p {stop:.4e} 0 3p
.control
run
wrdata {name}.txt v(outp) v(outn) v(div2_p) v(div2_n) v(rst_b) v(fb)
.endc
"""


def divider_timing(setting, name):
    """fb's delay after the tank's rising edge that it follows, and the release latency: the first fb
    edge after rst_b rises, less 15 periods of the 1.5 GHz clock, after the clock edge that first sees
    rst_b high. Both at 3 GHz, and at fb, before the PFD's delay of ref, which the caller takes off."""
    vdd = setting["vdd"]
    release, stop = 6.0e-9, 36e-9
    body = DIVIDERS.format(vdd=vdd, release=release, stop=stop, name=name, wires=ngspice.wires("vco", "pll_analog"))
    ngspice.run(setting, name, body, levels=())
    wave = measure.read_wrdata(setting["folder"] / f"{name}.txt", ["outp", "outn", "clk_p", "clk_n", "rst_b", "fb"])
    time = wave["time"]
    tank = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, start=1e-9)
    clock = measure.crossings(time, wave["clk_p"] - wave["clk_n"], 0.0, start=1e-9)
    fb = measure.crossings(time, wave["fb"], vdd / 2, start=release)
    if len(fb) < 2 or len(clock) < 20:
        raise measure.MeasureError("the dividers did not run")
    released = measure.crossings(time, wave["rst_b"], vdd / 2)[0]
    first_clock = clock[clock > released][0]
    latency = fb[0] - first_clock - 15 / 1.5e9
    before = tank[tank < fb[1]][-1]
    return {"delay_s": float(fb[1] - before), "release_s": float(latency),
            "period_s": float(fb[1] - fb[0])}


# STANDBY

STANDBY = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 {vdd}
vfast fast 0 0
ven_vco en_vco 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
vtank vdd tank 0
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 en_vco hold fast ib_aac vvar tank vdd 0 vco
vcp_off cp_en 0 0
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
xcp up up_b dn dn_b 0 0 0 0 cp_en iref_cp pump vdd 0 cp
xlpf pump vctrl 0 0 0 0 0 vdd 0 lpf
.ic v(vctrl)={level} v(pump)={level} v(xlpf.nc1)={level} v(xvco.xaac.held)={held}
.tran 10n {stop:.4e} 0 200n
.control
run
meas tran vctrl_start find v(vctrl) at={early:.4e}
meas tran vctrl_end find v(vctrl) at={stop:.4e}
meas tran held_start find v(xvco.xaac.held) at={early:.4e}
meas tran held_end find v(xvco.xaac.held) at={stop:.4e}
.endc
"""


def standby_leakage(setting, name, level, held):
    """Drift of vctrl (filter floating, pump off, oscillator held) and of the AAC's held node, V/s."""
    early, stop = 2e-6, 22e-6
    text = ngspice.run(setting, name, STANDBY.format(vdd=setting["vdd"], level=level, held=held, early=early,
                                                     stop=stop), levels=("vco",))
    found = ngspice.values(text)
    if not all(key in found for key in ("vctrl_start", "vctrl_end", "held_start", "held_end")):
        raise measure.MeasureError("the standby drift was not measured")
    span = stop - early
    return {"vctrl_leak_v_per_s": (found["vctrl_end"] - found["vctrl_start"]) / span,
            "tail_leak_v_per_s": (found["held_end"] - found["held_start"]) / span}


def restart(setting, name, band, level, held, tolerance_ppm=20, length=500e-9):
    """Seconds from hold's release until the oscillator's frequency stays within tolerance of its final
    value, with the held node starting at held. The tank starts from about 30 uV, a charge kick near its
    thermal noise, since a noiseless simulation would never start."""
    vdd = setting["vdd"]
    release = 20e-9
    schedule = oscillator.Schedule([(band, level)], [vdd], first=length, settle=0.0, window=20e-9, retune=0.0)
    hold = oscillator.steps_source("hold", "hold", [vdd, 0.0], [0.0, release])
    kick = f"ikick outn outp pulse(0 2u {release + 1e-9:.4e} 10p 10p 50p 1)"
    ngspice.run(setting, name, oscillator.deck(setting, name, schedule, extra=kick, hold=hold, held=held,
                                               fast="vfast fast 0 0"))
    wave = measure.read_wrdata(setting["folder"] / f"{name}.txt", oscillator.TRACES)
    edges = measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, start=release)
    edges = edges[np.append(True, np.diff(edges) > 0.2 / F_TARGET)]
    if len(edges) < 100:
        raise measure.MeasureError("the oscillator did not restart")
    # frequency over eight cycles at a time, as a count would see it
    cycle = 8 / (edges[8:] - edges[:-8])
    edges = edges[8:]
    final = float(np.mean(cycle[-30:]))
    outside = np.nonzero(np.abs(cycle / final - 1) > tolerance_ppm * 1e-6)[0]
    settled = edges[outside[-1] + 1] if len(outside) else edges[0]
    if settled > edges[-1] - 50e-9:
        raise measure.MeasureError("the oscillator had not settled at the end of the restart run")
    return float(settled - release)


# CLOSED LOOP: STIMULI

def reference(vdd, delay, frequency=F_REF, step=0.0, step_time=None):
    """The reference with 50 ps edges, rising at delay + k / frequency, through 100 Ohm. A smooth source,
    so that its edges set no breakpoints. With step_time its phase moves step seconds later there, over
    about 100 ps, which must lie in the middle of a low half cycle."""
    phase = f"time - {delay:.6e}"
    if step_time is not None:
        phase += f" - {step:.4e} * (1 + tanh((time - {step_time:.6e}) / 25e-12)) / 2"
    return (f"bref ref_source 0 v={{{vdd} / 2 * (1 + tanh(70 * sin(2 * pi * {frequency:.10e} * ({phase}))))}}\n"
            "rref ref_source ref 100")


def edge(name, node, vdd, time, rising=True):
    levels = [0.0, vdd] if rising else [vdd, 0.0]
    return oscillator.steps_source(name, node, levels, [0.0, time])


def codes(prefix, code, vdd, width):
    return "\n".join(oscillator.bit_sources(prefix, [code], [0.0], vdd, width))


# SETTLING RUN: PFD, PUMP AND FILTER ON TRANSISTORS, OSCILLATOR AND DIVIDERS FITTED
# The reference and the fitted oscillator are XSPICE oscillators, which know their next edge in advance
# and post it as a breakpoint. Smooth sources instead had to hold the step at 25 ps everywhere, since a
# longer step let the detector see an edge late, and the run took four times as long.

SETTLING = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
{pump}
{controls}
vp0 p0 0 0
vp1 p1 0 0
vp3 p3 0 0
vp4 p4 0 0
* reference, rising at {ref_delay:.3e} s + k 10 ns, 50 ps edges through 100 Ohm, and from {step_time:.4e} s
* on a copy {step:.3e} s later, selected while both are low
vclock clock_control 0 0
aclock clock_control clock_early clock
.model clock d_osc(cntl_array=[0 1] freq_array=[1e8 1e8] duty_cycle=0.5 init_phase={ref_phase:.6f}
+ rise_delay=1e-12 fall_delay=1e-12)
aclock_late clock_control clock_late late_clock
.model late_clock d_osc(cntl_array=[0 1] freq_array=[1e8 1e8] duty_cycle=0.5 init_phase={late_phase:.6f}
+ rise_delay=1e-12 fall_delay=1e-12)
{step_source}
astep [step_source] [stepped] step_sense
.model step_sense adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
astep_b stepped early_selected step_invert
.model step_invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aearly [clock_early early_selected] early_bit select
alate [clock_late stepped] late_bit select
.model select d_and(rise_delay=1e-12 fall_delay=1e-12)
aclock_bit [early_bit late_bit] clock_bit either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
aref_level [clock_bit] [ref_source] ref_level
.model ref_level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rref ref_source ref 100
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xpfd ref fb en_loop up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b i0 i1 i2 i3 en iref_cp pump vdd 0 cp
xlpf pump vctrl p0 p1 p2 p3 p4 vdd 0 lpf
xoscillator vctrl rst_b fb vdd 0 oscillator_model
.subckt oscillator_model vctrl rst_b fb vdd vss
* The varactor's bias network as measured: the varactor sees vctrl less v(gate), and vctrl carries the
* measured load through cv. The oscillator runs at a thirtieth of the fitted frequency, so it is the
* divider's output, and its phase is set so that an edge comes at the divider's release.
cv vctrl gate {cv:.4e}
cm gate vss {cm:.4e}
rb gate vss {rb:.4e}
bcontrol control vss v={{v(vctrl) - v(gate)}}
aoscillator control divided oscillator
.model oscillator d_osc(cntl_array=[{levels}] freq_array=[{frequencies}] duty_cycle=0.5
+ init_phase={fb_phase:.6f} rise_delay=1e-12 fall_delay=1e-12)
arelease [rst_b] [released] sense
.model sense adc_bridge(in_low={low:.3f} in_high={high:.3f} rise_delay=1e-12 fall_delay=1e-12)
agate [divided released] fb_bit gate
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
afb_level [fb_bit] [fb] fb_level
.model fb_level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends
{initial}
.save v(ref) v(fb) v(vctrl) v(up) v(dn)
.tran 10p {stop:.6e} 0 {max_step}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
"""

SETTLING_TRACES = ["ref", "fb", "vctrl", "up", "dn"]


def settling_run(setting, name, tuned, code, load, error=0.5e-9, close=100e-9, length=3.4e-6, max_step=500e-12,
                 vlock=None, step_at=None, step=100e-12, pfd_delay=0.0):
    """Close the loop from the middle preset with the first feedback edge error seconds late, and with
    step_at, move the reference's phase later by step there. Errors are at the PFD's flip-flops, whose
    ref is pfd_delay later than ref at its input (reset_pulse).

    The divider is released 2.5 ns before its first edge, which comes error after a reference edge, and
    the detector half a reference period before that edge. The pump is on from the start, idle while the
    detector is held in reset, because it needs over 0.1 us to start. With vlock the filter starts there
    instead of at the preset, with no phase error, so the run starts in lock."""
    vdd = setting["vdd"]
    ref_delay = 3e-9
    first_ref = ref_delay + 10e-9 * math.ceil((close + 20e-9 - ref_delay) / 10e-9)
    error = error if vlock is None else 0.0
    first_fb = first_ref + pfd_delay + error
    release, enable = first_fb - 2.5e-9, first_fb - 5e-9
    levels, frequencies = tuned["presets"], [frequency / DIVIDE for frequency in tuned["frequencies"]]
    start = vlock if vlock is not None else levels[2]
    before = float(np.interp(start, levels, frequencies))

    # d_osc rises where its phase, in cycles, passes 0.5
    def phase(frequency, edge):
        return (0.5 - frequency * edge) % 1.0 * 360

    # bias network from its pole and zero, with cv the measured load on vctrl
    tau_pole, tau_zero = 1 / (2 * math.pi * tuned["pole_hz"]), 1 / (2 * math.pi * tuned["zero_hz"])
    rb = (tau_pole - tau_zero) / load
    initial = "" if vlock is None else f".ic v(vctrl)={vlock:.5f} v(pump)={vlock:.5f} v(xlpf.nc1)={vlock:.5f}"
    # in the middle of a low half cycle
    step_time = None if step_at is None else ref_delay + 10e-9 * math.ceil((step_at - ref_delay) / 10e-9) + 7.5e-9
    step_source = "vstep step_source 0 0" if step_at is None else edge("step", "step_source", 1.0, step_time)
    body = SETTLING.format(
        vdd=vdd, name=name, stop=close + length, max_step=f"{max_step:.3g}", ref_delay=ref_delay,
        ref_phase=phase(F_REF, ref_delay), late_phase=phase(F_REF, ref_delay + step), step=step,
        step_time=step_time if step_time is not None else close + length, step_source=step_source,
        fb_phase=phase(before, first_fb),
        controls="\n".join([edge("p2", "p2", vdd, close, rising=False) if vlock is None else "vp2 p2 0 0",
                            edge("rst", "rst_b", vdd, release), edge("enloop", "en_loop", vdd, enable)]),
        pump=codes("i", code, vdd, 4), cv=load, cm=tau_zero / rb, rb=rb, initial=initial,
        levels=" ".join(f"{level:.5f}" for level in levels),
        frequencies=" ".join(f"{frequency:.7e}" for frequency in frequencies), low=0.4 * vdd, high=0.6 * vdd)
    ngspice.run(setting, name, body, levels=())
    wave = measure.read_wrdata(setting["folder"] / f"{name}.txt", SETTLING_TRACES)
    return wave, {"close": close, "first_ref": first_ref, "first_fb": first_fb, "step_time": step_time,
                  "step": step}


def phase_record(wave, vdd, after):
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, start=after)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, start=after)
    return measure.phase_errors(ref, fb)


def lock_figures(wave, vdd, after, until, hold=1e-6, tolerance=10e-12):
    """Lock of the record between after and until: held within tolerance for the last hold seconds."""
    times, errors = phase_record(wave, vdd, after)
    keep = times < until
    locked, settled_at, final = measure.settling(times[keep], errors[keep], hold, tolerance)
    return {"locked": locked, "lock_time": settled_at - after, "final_error": final, "first_error": errors[0]}


def step_record(times, errors, step_time, cycles, before=5):
    """Phase errors of the cycles after a reference phase step at step_time, less the mean error of the
    last cycles before it."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    held = errors[times < step_time]
    after = errors[times > step_time][:cycles]
    if len(held) < before or len(after) < cycles:
        raise measure.MeasureError(f"{len(held)} compared edges before the phase step and {len(after)} after it, "
                                   f"{before} and {cycles} needed")
    return after - float(np.mean(held[-before:]))


# CYCLES ON TRANSISTORS
# Trapezoidal integration at 25 steps a cycle runs the tank 0.53% slow, which the loop would take up
# with about 0.4 V of vctrl, far from the lock point where the model's parameters are measured. The
# reference therefore runs at the warped tank frequency over the division ratio, so that the loop
# locks where the tank's corrected frequency is 3 GHz.

TRANSISTORS = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
ven_vco en_vco 0 {vdd}
vhold hold 0 0
vfast fast 0 0
{bands}
{pump}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
{controls}
{reference}
* The second tap is held off, and its own bench covers it running.
vtap_off tap_off 0 0
xpll ref fclk_p fclk_n fb sclk vctrl b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 p0 p1 p2 p3 p4
+ en en_vco hold fast en rst_b en_loop en en tap_off tap_off tap_off tap_off vdd 0 pll_analog
cfclk_p fclk_p 0 150f
cfclk_n fclk_n 0 150f
csclk sclk 0 200f
{clamp}
* Filter at the lock voltage, the amplitude control as the tuning run left it and 10 mV across the coil,
* so the oscillator runs from the start and settles within a few tens of ns.
.ic v(vctrl)={vlock} v(xpll.pump)={vlock} v(xpll.xlpf.nc1)={vlock} {aac}
+ v(xpll.outp)={tank_p} v(xpll.outn)={tank_n}
.save v(ref) v(fb) v(vctrl) v(xpll.up) v(xpll.dn) v(xpll.outp) v(xpll.outn) i(vdd)
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(xpll.up) v(xpll.dn) v(xpll.outp) v(xpll.outn) i(vdd)
.endc
"""

# While the tank starts, its swing pulls charge out of vctrl through the varactor's wells (about 18 mV
# in 60 ns at tt), so a clamp holds vctrl at its level until 15 ns before the loop closes. The clamp is
# weak (1 mS) so that it leaves vctrl's ripple at the tank's frequency alone, since the release of a
# stiffer one moved vctrl by 5 mV.
CLAMP = """vclamp_level clamp_level 0 {level:.5f}
{gate}
bclamp vctrl 0 i={{1e-3 * v(clamp_on) * (v(vctrl) - v(clamp_level))}}"""


def clamp(level, release):
    return CLAMP.format(level=level, gate=oscillator.steps_source("clamp_on", "clamp_on", [1.0, 0.0], [0.0, release]))


TRANSISTOR_TRACES = ["ref", "fb", "vctrl", "up", "dn", "outp", "outn", "idd"]
DIVIDER_LATENCY = 15 * 2 + 1   # oscillator cycles from the release edge to the first fb edge, about
REF_DELAY = 3e-9


def run_timing(start, error, pfd_delay, step=2 * oscillator.STEP):
    """Reference frequency and planned times of a transistor run: the first compared reference edge after
    start, the first fb edge error seconds behind it as the PFD sees it (pfd_delay behind the pin), the
    divider's release and the clamp's release."""
    frequency = oscillator.warped(F_TARGET, step) / DIVIDE
    period = 1 / frequency
    first_ref = REF_DELAY + period * math.ceil((start + 10e-9 - REF_DELAY) / period)
    first_fb = first_ref + pfd_delay + error
    return {"frequency": frequency, "period": period, "first_ref": first_ref, "first_fb": first_fb,
            "release": first_fb - DIVIDER_LATENCY / F_TARGET, "clamp": first_ref - 15e-9}


def transistor_deck(setting, name, band, code, level, aac, controls, clamped, reference_text, stop, step):
    vdd = setting["vdd"]
    return TRANSISTORS.format(
        vdd=vdd, name=name, stop=stop, step=step, vlock=f"{level:.5f}",
        aac=" ".join(f"v(xpll.xvco.xaac.{node})={value:.5f}" for node, value in aac.items()),
        reference=reference_text, controls="\n".join(controls), clamp=clamped,
        tank_p=f"{vdd + 0.01:.5f}", tank_n=f"{vdd - 0.01:.5f}",
        bands=codes("b", band, vdd, 6), pump=codes("i", code, vdd, 4))


def lock_search(setting, name, band, code, level, aac, kvco, error=0.0, start=60e-9, step=2 * oscillator.STEP,
                pfd_delay=0.0, tolerance_ppm=20):
    """The vctrl level at which the tank of a transistor run runs at its own lock once the clamp lets
    vctrl go, and where that run's first fb edge falls.

    Each probe is the run's own deck and step with the detector held in reset and vctrl clamped at one
    level. The first runs at level up to the clamp's release. The second runs at the level that the
    slope kvco (Hz/V) gives for the lock, releases the clamp as the run does and goes on to the first fb
    edge, whose place depends on where the tank's phase lies when the divider sees rst_b, so the run
    must start as this probe did. Where the second probe still misses by more than tolerance_ppm after
    the release, the level is moved along the slope between the two clamped readings, and the first fb
    edge by the phase that the tank gains there."""
    vdd = setting["vdd"]
    timing = run_timing(start, error, pfd_delay, step)
    target = DIVIDE * timing["frequency"]
    clamped_window = (timing["clamp"] - 20e-9, timing["clamp"])
    probed = []

    def probe(label, clamped, stop):
        controls = [edge("rst", "rst_b", vdd, timing["release"]), "venloop en_loop 0 0"]
        body = transistor_deck(setting, label, band, code, clamped, aac, controls, clamp(clamped, timing["clamp"]),
                               reference(vdd, REF_DELAY, timing["frequency"]), stop, step)
        ngspice.run(setting, label, body, levels=("vco", "pll_analog"))
        wave = measure.read_wrdata(setting["folder"] / f"{label}.txt", TRANSISTOR_TRACES)
        frequency = measure.frequency(wave["time"], wave["outp"] - wave["outn"], 0.0, start=clamped_window[0],
                                      stop=clamped_window[1])
        probed.append((clamped, frequency))
        return wave, frequency

    _, first = probe(name, level, timing["clamp"] + 0.2e-9)
    second_level = level + (target - first) / kvco
    stop = timing["first_fb"] + 1.5e-9
    wave, second = probe(f"{name}_fb", second_level, stop)
    time = wave["time"]
    released = measure.frequency(time, wave["outp"] - wave["outn"], 0.0, start=timing["clamp"] + 2e-9, stop=stop)
    fb = measure.crossings(time, wave["fb"], vdd / 2, start=timing["release"])
    if len(fb) == 0:
        raise measure.MeasureError(f"{name}_fb: no fb edge within 1.5 ns of its planned place")
    lock, first_fb = second_level, float(fb[0])
    if abs(released / target - 1) > tolerance_ppm * 1e-6:
        if second == first:
            raise measure.MeasureError(f"{name}: two levels read the same frequency")
        lock = second_level + (target - released) * (second_level - level) / (second - first)
        first_fb -= (target - released) / released * (first_fb - timing["clamp"])
    return {"level": lock, "first_fb": first_fb, "timing": timing, "target": target, "probed": probed,
            "released": released}


def transistor_run(setting, name, band, code, searched, aac, cycles=10, before=2, step_size=100e-12,
                   step=2 * oscillator.STEP):
    """Every block on transistors, started at the lock that lock_search found: the filter at its level,
    vctrl clamped there as in the probes, and the reference placed so that the PFD sees the first fb edge
    with the error given to lock_search. The detector is released in the low half cycle before the first
    compared edge. The reference's phase moves step_size later in the low half after the first `before`
    compared edges, and the run ends half a period after the last of cycles + 1 compared edges."""
    vdd = setting["vdd"]
    timing = searched["timing"]
    period = timing["period"]
    first_ref = searched["first_fb"] - (timing["first_fb"] - timing["first_ref"])
    step_time = first_ref + (before - 0.25) * period
    stop = first_ref + (cycles + 0.5) * period
    enable = first_ref - period / 4
    controls = [edge("rst", "rst_b", vdd, timing["release"]), edge("enloop", "en_loop", vdd, enable)]
    body = transistor_deck(setting, name, band, code, searched["level"], aac, controls,
                           clamp(searched["level"], timing["clamp"]),
                           reference(vdd, first_ref, timing["frequency"], step_size, step_time), stop, step)
    ngspice.run(setting, name, body, levels=("vco", "pll_analog"))
    wave = measure.read_wrdata(setting["folder"] / f"{name}.txt", TRANSISTOR_TRACES)
    return wave, {"first_ref": first_ref, "step_time": step_time, "step": step_size, "enable": enable,
                  "clamp": timing["clamp"], "period": period, "before": before, "cycles": cycles}


def correction_record(wave, vdd, fb, cycles_from, ref_from):
    """Oscillator cycles in each fb period, the phase errors of fb against ref, the pump's net charge in
    seconds of full pulse and vctrl's move from the first fb period to the last, of a transistor run."""
    time = wave["time"]
    cycles = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, start=cycles_from)
    counts = [int(np.sum((cycles > a) & (cycles <= b))) for a, b in zip(fb[:-1], fb[1:])]
    ref = measure.crossings(time, wave["ref"], vdd / 2, start=ref_from)
    _, errors = measure.phase_errors(ref, fb)
    pumped = np.trapezoid(wave["up"] - wave["dn"], time) / vdd
    _, early = measure.window(time, wave["vctrl"], fb[0], fb[1])
    _, late = measure.window(time, wave["vctrl"], fb[-2], fb[-1])
    return counts, errors, pumped, float(late.mean() - early.mean())


def step_correction(wave, vdd, run):
    """Counts and phase errors of a transistor run from its first compared edge, the response to its
    phase step less the error held before it, and the correction after the step: the pump's net charge
    in seconds of full pulse and vctrl's move from the first fb period to the last."""
    time = wave["time"]
    period, first_ref = run["period"], run["first_ref"]
    fb = measure.crossings(time, wave["fb"], vdd / 2, start=first_ref - period / 2)[:run["cycles"] + 1]
    ref = measure.crossings(time, wave["ref"], vdd / 2, start=first_ref - period / 2)
    times, errors = measure.phase_errors(ref, fb)
    if len(fb) < run["cycles"] + 1 or len(errors) < run["cycles"] + 1 or abs(times[0] - first_ref) > period / 4:
        raise measure.MeasureError(f"{len(errors)} compared edges from the first reference edge, "
                                   f"{run['cycles'] + 1} needed")
    cycles = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, start=run["clamp"])
    counts = [int(np.sum((cycles > a) & (cycles <= b))) for a, b in zip(fb[:-1], fb[1:])]
    response = step_record(times, errors, run["step_time"], run["cycles"] + 1 - run["before"], run["before"])
    after = time >= run["step_time"]
    pumped = np.trapezoid(wave["up"][after] - wave["dn"][after], time[after]) / vdd
    _, early = measure.window(time, wave["vctrl"], fb[0], fb[1])
    _, late = measure.window(time, wave["vctrl"], fb[-2], fb[-1])
    return {"fb": fb, "counts": counts, "errors": errors, "response": response, "pumped": float(pumped),
            "moved": float(late.mean() - early.mean())}


# WHOLE LOOP ON TRANSISTORS, FROM THE PRESET

FULL = TRANSISTORS.replace("vp2 p2 0 0\n", "").replace(
    ".ic v(vctrl)={vlock} v(xpll.pump)={vlock} v(xpll.xlpf.nc1)={vlock} {aac}", ".ic {aac}").replace(
    "* Filter at the lock voltage, the amplitude", "* Filter preset to the middle tap, the amplitude")


def full_run(setting, name, band, code, aac, error=1e-9, close=0.3e-6, length=3.5e-6, step=2 * oscillator.STEP):
    """Every block on transistors from the middle preset, with the first feedback edge error seconds
    after a reference edge, timed as in the settling run. It runs at the ten transistor cycles' step
    and reference (run_timing), and its 3.5 us leave 1 us of hold after the 1.4 to 1.9 us that the
    settling run takes to lock."""
    vdd = setting["vdd"]
    timing = run_timing(close + 10e-9, error, 0.0, step)
    first_ref, release = timing["first_ref"], timing["release"]
    enable = first_ref + error - 5e-9
    body = FULL.format(
        vdd=vdd, name=name, stop=close + length, step=step, vlock="", clamp="",
        aac=" ".join(f"v(xpll.xvco.xaac.{node})={value:.5f}" for node, value in aac.items()),
        reference=reference(vdd, REF_DELAY, timing["frequency"]),
        controls="\n".join([edge("p2", "p2", vdd, close, rising=False), edge("rst", "rst_b", vdd, release),
                            edge("enloop", "en_loop", vdd, enable)]),
        tank_p=f"{vdd + 0.01:.5f}", tank_n=f"{vdd - 0.01:.5f}",
        bands=codes("b", band, vdd, 6), pump=codes("i", code, vdd, 4))
    ngspice.run(setting, name, body, levels=("vco", "pll_analog"))
    return measure.read_wrdata(setting["folder"] / f"{name}.txt", TRANSISTOR_TRACES), close
