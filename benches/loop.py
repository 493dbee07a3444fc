import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import loopbench, measure, ngspice, oscillator
from model import loop
from model.parameters import Parameters

COMPARED_CYCLES = 80
STEP_AT = 2.6e-6


def loop_parameters(setting, tuned, searched, load, code, vlock, reset, ref_delay):
    """The model's parameter set for the loop's response, measured at the corner. Standby and noise are
    left out: the response does not use them."""
    vdd = setting["vdd"]
    currents = loopbench.pump_currents(setting, "pump_mid", oscillator.presets(vdd)[2])
    source, sink = loopbench.pump_currents(setting, "pump_lock", vlock)[code]
    dynamic = loopbench.pump_charge(setting, "pump_charge", code, vlock, load, ref_delay)
    dividers = loopbench.divider_timing(setting, "dividers")
    # the loop sees the pump's charge per pulse, not its static current
    scale = dynamic["current"] / ((source + sink) / 2)
    return Parameters.from_dict({
        "generated_by": f"benches/loop.py at corner {setting['name']} (schematic)",
        "corner": setting["name"], "vdd": vdd, "temperature": setting["temperature"],
        "reference_hz": loopbench.F_REF, "divide": loopbench.DIVIDE, "presets_v": tuned["presets"],
        "tank": [loopbench.tank_entry(setting, tuned, loopbench.unit_capacitance(searched))],
        "varactor_bias": {"pole_hz": tuned["pole_hz"], "zero_hz": tuned["zero_hz"]},
        "vctrl_load_f": load,
        "pump": {"current_a": [(a + b) / 2 * scale for a, b in currents],
                 "mismatch": dynamic["offset_charge"] / (dynamic["current"] * reset),
                 "leakage_a": loopbench.pump_leakage(setting, "pump_idle", vlock, code)},
        "pfd": {"reset_s": reset},
        "filter": loopbench.filter_values(setting, "filter"),
        "divider": {"delay_s": dividers["delay_s"], "release_s": dividers["release_s"] - ref_delay},
    })


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]

    # BAND AND PUMP CODE, AS THE CONTROLLER SETS THEM
    searched = loopbench.search(setting, "search")
    band = searched["band"]
    tuned = loopbench.tune(setting, "tune", band)
    calibrated = loopbench.gain(tuned)
    code, vlock = calibrated["icp"], loopbench.lock_voltage(tuned)
    load = loopbench.vctrl_load(setting, "load", vlock)
    # the PFD compares fb with ref delayed by ref_delay, so phase errors are given at its flip-flops
    reset, ref_delay = loopbench.reset_pulse(setting, "pfd")
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"kvco_chord_mhz_per_v = {calibrated['kvco_chord'] / 1e6:.3f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")

    # SETTLING RUN: OSCILLATOR AND DIVIDERS FITTED, THE REST ON TRANSISTORS
    wave, timing = loopbench.settling_run(setting, "settling", tuned, code, load, length=3.4e-6, step_at=STEP_AT,
                                         pfd_delay=ref_delay)
    lock = loopbench.lock_figures(wave, vdd, after=timing["close"], until=timing["step_time"], hold=0.5e-6)
    _, vctrl_end = measure.window(wave["time"], wave["vctrl"], timing["step_time"] - 0.3e-6, timing["step_time"])
    vctrl_lock = float(vctrl_end.mean())
    print(f"settling_locked = {int(lock['locked'])}")
    print(f"lock_time_us = {lock['lock_time'] * 1e6:.4f}")
    print(f"pfd_ref_delay_ps = {ref_delay * 1e12:.2f}")
    print(f"first_error_ps = {(lock['first_error'] - ref_delay) * 1e12:.2f}")
    print(f"phase_error_ps = {(lock['final_error'] - ref_delay) * 1e12:.2f}")
    print(f"vctrl_lock_v = {vctrl_lock:.5f}")

    # MODEL AGAINST THE SETTLING RUN, ON THE REFERENCE'S PHASE STEP
    transistors = loopbench.step_record(wave, vdd, timing, COMPARED_CYCLES)
    parameters = loop_parameters(setting, tuned, searched, load, code, vctrl_lock, reset, ref_delay)
    # both responses are taken from the error that each holds in lock
    held = loop.static_error(parameters, band, code)
    predicted = loop.phase_step(parameters, band, code, held - timing["step"], COMPARED_CYCLES) - held
    print(f"model_static_error_ps = {held * 1e12:.2f}")
    (setting["folder"] / "parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")
    print(f"step_first_error_ps = {transistors[0] * 1e12:.2f}")
    print(f"model_error_pct = {loop.model_error(predicted, transistors):.3f}")
    with open(setting["folder"] / "step.csv", "w") as table:
        table.write("cycle,transistors_ps,model_ps\n")
        for cycle, (a, b) in enumerate(zip(transistors, predicted)):
            table.write(f"{cycle},{a * 1e12:.3f},{b * 1e12:.3f}\n")

    # TEN REFERENCE CYCLES ON TRANSISTORS ALONE, STARTED IN LOCK
    # The amplitude control starts as the fast gear leaves it at the lock voltage, released as at CLOSE,
    # and the first fb edge lies 0.5 ns behind the reference as the PFD sees it, after its ref delay.
    state = loopbench.lock_state(setting, "lock_state", band, vctrl_lock)
    wave, enable = loopbench.transistor_run(setting, "transistors", band, code, vctrl_lock, state,
                                            pfd_delay=ref_delay)
    time = wave["time"]
    tank = wave["outp"] - wave["outn"]
    fb = measure.crossings(time, wave["fb"], vdd / 2, start=enable)
    counts, errors, pumped, moved = loopbench.correction_record(wave, vdd, fb, enable, enable)
    sign = float(np.mean(errors)) - ref_delay
    right_sign = sign != 0 and np.sign(sign) == np.sign(pumped) == np.sign(moved)
    right_count = len(counts) >= 9 and all(count == loopbench.DIVIDE for count in counts)
    _, idd = measure.window(time, wave["idd"], fb[0], fb[-1])
    power = -float(idd.mean()) * vdd
    frequency = oscillator.unwarped(measure.frequency(time, tank, 0.0, start=fb[0], stop=fb[-1]), 2 * oscillator.STEP)
    print(f"transistor_cycles = {len(counts)}")
    print(f"transistor_count_min = {min(counts)}")
    print(f"transistor_count_max = {max(counts)}")
    print(f"transistor_error_ps = {sign * 1e12:.2f}")
    print(f"transistor_vctrl_move_mv = {moved * 1e3:.3f}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"transistor_frequency_ghz = {frequency / 1e9:.6f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(lock['locked'] and right_count and right_sign)}")


if __name__ == "__main__":
    main()
