import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import block_runs, measure, ngspice, oscillator, settling, transistor_loop, tuning
from model import loop
from model.parameters import Parameters

SETTLING_LENGTH = 2.5e-6
RUN_STEP = oscillator.LOOP_STEP
START = 30e-9


def loop_parameters(setting, tuned, searched, load, code, vlock, reset, ref_delay):
    """The model's parameter set for the loop's response, measured at the corner. Standby and noise are
    left out: the response does not use them."""
    vdd = setting["vdd"]
    currents = block_runs.pump_currents(setting, "pump_mid", oscillator.presets(vdd)[2])
    source, sink = block_runs.pump_currents(setting, "pump_lock", vlock)[code]
    dynamic = block_runs.pump_charge(setting, "pump_charge", code, vlock, load, ref_delay)
    dividers = block_runs.divider_timing(setting, "dividers")
    # the loop sees the pump's charge per pulse, not its static current
    scale = dynamic["current"] / ((source + sink) / 2)
    return Parameters.from_dict({
        "generated_by": f"benches/loop.py at corner {setting['name']} (schematic)",
        "corner": setting["name"], "vdd": vdd, "temperature": setting["temperature"],
        "reference_hz": tuning.F_REF, "divide": tuning.DIVIDE, "presets_v": tuned["presets"],
        "tank": [tuning.tank_entry(setting, tuned, tuning.unit_capacitance(searched))],
        "varactor_bias": {"pole_hz": tuned["pole_hz"], "zero_hz": tuned["zero_hz"]},
        "vctrl_load_f": load,
        "pump": {"current_a": [(a + b) / 2 * scale for a, b in currents],
                 "mismatch": dynamic["offset_charge"] / (dynamic["current"] * reset),
                 "leakage_a": block_runs.pump_leakage(setting, "pump_idle", vlock, code)},
        "pfd": {"reset_s": reset},
        "filter": block_runs.filter_values(setting, "filter"),
        "divider": {"delay_s": dividers["delay_s"], "release_s": dividers["release_s"] - ref_delay},
    })


def transistor_cycles(setting, band, code, vlock, kvco, ref_delay):
    """The transistor oscillator's own lock at the run's step, found from the tuning run's lock voltage,
    and the phase step on every block's transistors started there. The amplitude control starts as the
    fast gear leaves it at that voltage, released as at CLOSE, and the first fb edge comes with ref as
    the PFD sees it, after its ref delay."""
    state = tuning.lock_state(setting, "lock_state", band, vlock)
    searched_lock = transistor_loop.lock_search(setting, "lock_search", band, code, vlock, state, kvco,
                                                start=START, pfd_delay=ref_delay, step=RUN_STEP)
    wave, run = transistor_loop.transistor_run(setting, "transistors", band, code, searched_lock, state, step=RUN_STEP)
    return searched_lock, state, wave, run


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]

    # BAND AND PUMP CODE, AS THE CONTROLLER SETS THEM
    searched = tuning.search(setting, "search")
    band = searched["band"]
    tuned = tuning.tune(setting, "tune", band)
    calibrated = tuning.gain(tuned)
    code, vlock = calibrated["icp"], tuning.lock_voltage(tuned)
    load = block_runs.vctrl_load(setting, "load", vlock)
    # the PFD compares fb with ref delayed by ref_delay, so phase errors are given at its flip-flops
    reset, ref_delay = block_runs.reset_pulse(setting, "pfd")
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"kvco_chord_mhz_per_v = {calibrated['kvco_chord'] / 1e6:.3f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")

    # SETTLING RUN: OSCILLATOR AND DIVIDERS FITTED, THE REST ON TRANSISTORS
    # It needs nothing from the transistor runs, so it runs beside them in a second process.
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as side:
        settled = side.submit(settling.settling_run, setting, "settling", tuned, code, load, length=SETTLING_LENGTH,
                              pfd_delay=ref_delay)
        searched_lock, state, wave, run = transistor_cycles(setting, band, code, vlock, calibrated["kvco_chord"],
                                                            ref_delay)
        settled_wave, timing = settled.result()

    end = timing["close"] + SETTLING_LENGTH
    lock = settling.lock_figures(settled_wave, vdd, after=timing["close"], until=end, hold=0.5e-6)
    _, vctrl_end = measure.window(settled_wave["time"], settled_wave["vctrl"], end - 0.3e-6, end)
    vctrl_lock = float(vctrl_end.mean())
    print(f"settling_locked = {int(lock['locked'])}")
    print(f"lock_time_us = {lock['lock_time'] * 1e6:.4f}")
    print(f"pfd_ref_delay_ps = {ref_delay * 1e12:.2f}")
    print(f"first_error_ps = {(lock['first_error'] - ref_delay) * 1e12:.2f}")
    print(f"phase_error_ps = {(lock['final_error'] - ref_delay) * 1e12:.2f}")
    print(f"vctrl_lock_v = {vctrl_lock:.5f}")

    for index, (level, frequency) in enumerate(searched_lock["probed"]):
        print(f"lock_search_{index}_v = {level:.5f}")
        print(f"lock_search_{index}_ppm = {(frequency / searched_lock['target'] - 1) * 1e6:.1f}")
    print(f"lock_search_released_ppm = {(searched_lock['released'] / searched_lock['target'] - 1) * 1e6:.1f}")
    print(f"transistor_vctrl_v = {searched_lock['level']:.5f}")

    # PHASE STEP ON TRANSISTORS ALONE, STARTED IN LOCK
    record = transistor_loop.step_correction(wave, vdd, run)
    time = wave["time"]
    tank = wave["outp"] - wave["outn"]
    fb, counts, transistors = record["fb"], record["counts"], record["response"]

    def corrected(start, stop):
        return oscillator.unwarped(measure.frequency(time, tank, 0.0, start=start, stop=stop), RUN_STEP)

    # from the clamp's release to the first compared reference edge, with the loop still open
    start_ppm = (corrected(run["clamp"] + 2e-9, run["first_ref"]) / tuning.F_TARGET - 1) * 1e6
    closed_ppm = (corrected(fb[0], fb[run["before"]]) / tuning.F_TARGET - 1) * 1e6
    first_error = record["errors"][0] - ref_delay
    print(f"transistor_start_ppm = {start_ppm:.1f}")
    print(f"transistor_before_step_ppm = {closed_ppm:.1f}")
    print(f"transistor_first_error_ps = {first_error * 1e12:.2f}")
    if abs(start_ppm) > 100 or abs(first_error) > 50e-12:
        raise measure.MeasureError(f"the transistor run starts {start_ppm:.0f} ppm off its lock, with a first "
                                   f"error of {first_error * 1e12:.0f} ps")

    # MODEL AGAINST THE TRANSISTORS, ON THE REFERENCE'S PHASE STEP
    # The model's pump figures are taken at the settling run's lock voltage. At ff the pump's charge per
    # pulse read 13% higher at the transistor run's level, 23 mV lower, and the model error 19% for 14%.
    parameters = loop_parameters(setting, tuned, searched, load, code, vctrl_lock, reset, ref_delay)
    # both responses are taken from the error that each holds before the step
    held = loop.static_error(parameters, band, code)
    predicted = loop.phase_step(parameters, band, code, held - run["step"], len(transistors)) - held
    print(f"model_static_error_ps = {held * 1e12:.2f}")
    (setting["folder"] / "parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")
    print(f"step_first_error_ps = {transistors[0] * 1e12:.2f}")
    print(f"step_last_error_ps = {transistors[-1] * 1e12:.2f}")
    print(f"model_error_pct = {loop.model_error(predicted, transistors):.3f}")
    with open(setting["folder"] / "step.csv", "w") as table:
        table.write("cycle,transistors_ps,model_ps\n")
        for cycle, (a, b) in enumerate(zip(transistors, predicted)):
            table.write(f"{cycle},{a * 1e12:.3f},{b * 1e12:.3f}\n")

    # COUNTS, CORRECTION AND POWER
    response = float(np.mean(transistors))
    right_sign = response < 0 and record["pumped"] < 0 and record["moved"] < 0
    right_count = len(counts) >= 9 and all(count == tuning.DIVIDE for count in counts)
    _, idd = measure.window(time, wave["idd"], fb[0], fb[-1])
    power = -float(idd.mean()) * vdd
    print(f"transistor_cycles = {len(counts)}")
    print(f"transistor_count_min = {min(counts)}")
    print(f"transistor_count_max = {max(counts)}")
    print(f"transistor_response_ps = {response * 1e12:.2f}")
    print(f"transistor_pumped_ps = {record['pumped'] * 1e12:.2f}")
    print(f"transistor_vctrl_move_mv = {record['moved'] * 1e3:.3f}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"transistor_frequency_ghz = {corrected(fb[0], fb[-1]) / 1e9:.6f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(lock['locked'] and right_count and right_sign)}")


if __name__ == "__main__":
    main()
