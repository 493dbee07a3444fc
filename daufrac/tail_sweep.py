import math
from pathlib import Path

import numpy as np

from daufrac import device_noise, kicks, measure, ngspice, operating_point, oscillator, oscillator_noise, phase_noise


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


def sweep_deck(setting, name, code, levels, starts, step, stop, kick_text=""):
    vdd = setting["vdd"]
    return SWEEP_DECK.format(
        temperature="", vdd=vdd, vmid=oscillator.presets(vdd)[2], name=name, step=step, stop=stop,
        bands="\n".join(oscillator.bit_sources("b", [code], [0.0], vdd, 6)),
        tail=oscillator.steps_source("tail", "vtail", list(levels), [0.0] + list(starts[1:])),
        kicks=kick_text, tank_p=vdd + 0.01, tank_n=vdd - 0.01, wires=ngspice.wires("vco"))


def sweep_preview(setting, name, code, levels):
    """Frequency at each tail level from a short run at a coarse step, to place the fine run's kicks. The
    tail moves the frequency by up to 1% through the swing, enough to crowd kicks planned at one period."""
    window = SWEEP_SETTLE / 2
    starts = [SWEEP_FIRST - SWEEP_SETTLE + index * SWEEP_SETTLE for index in range(len(levels))]
    stop = operating_point.clear_of_grid(starts[-1] + SWEEP_SETTLE, PREVIEW_STEP)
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
        plans.append(kicks.kick_plan(begin + SWEEP_SETTLE, period, counts, kicks.KICK_CYCLES, kicks.SPANS))
        begin = plans[-1][-1][1] + (kicks.KICK_CYCLES + 1) * period
    nodes = {"outp": "outp", "cs": "xtank.cs"}
    everything = [kick for plan in plans for kick in plan]
    stop = operating_point.clear_of_grid(begin, kicks.FINE_STEP)
    ngspice.run(setting, name, sweep_deck(setting, name, code, levels, starts, kicks.FINE_STEP, stop,
                                          kicks.kick_extra(everything, nodes)))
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
    found = oscillator_noise.closed_loop(setting, name, counts)
    point, settled, noise, held = found["point"], found["settled"], found["noise"], found["held"]
    part = noise["sets"][0][phase_noise.tail_device(noise["devices"])]
    aac = {"tail": settled["tail"], "swing": settled["swing"], "rates": found["rates"], "residual": found["residual"],
           "vth": phase_noise.pair_threshold(noise["devices"], noise["sets"][0])}

    levels = tail_levels(held, float(np.mean(part["gm"])), float(np.mean(part["id"])), ratios)
    frequencies = sweep_preview(setting, f"{name}_preview", point["code"], levels)
    wave, plans = sweep_run(setting, f"{name}_sweep", point["code"], frequencies, levels, counts)
    points = []
    for plan in plans:
        first = plan[0][1]
        begin = first - SWEEP_SNAPSHOT
        bias = kicks.cycle_average(wave, ["outp", "outn", "cs", "vtail"], begin, first, phase_noise.BIAS_POINTS)
        found, residual = kicks.read_kicks(wave, plan)
        last = plan[-1][1] + kicks.KICK_CYCLES / frequencies[len(points)]
        points.append({"isf": found, "bias": bias, "residual": residual,
                       "tail": float(measure.window(wave["time"], wave["itank"], first, last)[1].mean()),
                       "swing": measure.peak_to_peak(wave["time"], wave["outp"], begin, first),
                       "frequency": oscillator.unwarped(measure.frequency(wave["time"], wave["outp"] - wave["outn"],
                                                                         start=begin, stop=first), kicks.FINE_STEP)})
    swept = device_noise.noise_run(setting, f"{name}_sweep_noise", [each["bias"] for each in points], point["code"],
                                   held, settled["frequency"], noise)
    slopes = local_slopes([each["tail"] for each in points], [each["frequency"] for each in points])
    tail = phase_noise.tail_device(swept["devices"])
    for each, set_noise, slope in zip(points, swept["sets"], slopes):
        each["rates"] = phase_noise.estimate(each["isf"], swept["devices"], set_noise, swept["coil"], swept["bank"],
                                             slope, point["kvco"], swept["varactor"])
        each["vth"] = phase_noise.pair_threshold(swept["devices"], set_noise)
        each["slope"] = slope
        each["baseband"] = sum(phase_noise.baseband(set_noise[tail]))
    steady = [sum(rate for rate, _ in each["rates"].values())
              - phase_noise.modulation_rate(each["slope"], each["baseband"]) for each in points]
    best = sweep_minimum([each["tail"] for each in points], steady, [each["baseband"] for each in points],
                         slopes)
    return {"point": point, "aac": aac, "points": points, "levels": levels, "best": best}
