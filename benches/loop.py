import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import loopbench, measure, ngspice


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]

    # BAND AND PUMP CODE, AS THE CONTROLLER SETS THEM
    band, table, _ = loopbench.fit_oscillator(setting)
    vlock, kvco = loopbench.lock_voltage(table)
    code = loopbench.pump_code(kvco)
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")

    # SETTLING RUN: OSCILLATOR AND DIVIDERS FITTED, THE REST ON TRANSISTORS
    wave, close = loopbench.settling_run(setting, "settling", band, table, code)
    lock = loopbench.lock_figures(wave, vdd, after=close)
    end = wave["time"][-1]
    _, vctrl_end = measure.window(wave["time"], wave["vctrl"], end - 1e-6, end)
    vctrl_lock = float(vctrl_end.mean())
    print(f"settling_locked = {int(lock['locked'])}")
    print(f"lock_time_us = {lock['lock_time'] * 1e6:.4f}")
    print(f"first_error_ps = {lock['first_error'] * 1e12:.2f}")
    print(f"phase_error_ps = {lock['final_error'] * 1e12:.2f}")
    print(f"vctrl_lock_v = {vctrl_lock:.5f}")

    # TEN REFERENCE CYCLES ON TRANSISTORS ALONE, STARTED IN LOCK
    wave, enable = loopbench.transistor_run(setting, "transistors", band, code, vctrl_lock)
    time = wave["time"]
    tank = wave["outp"] - wave["outn"]
    fb = measure.crossings(time, wave["fb"], vdd / 2, start=enable)
    ref = measure.crossings(time, wave["ref"], vdd / 2, start=enable)
    cycles = measure.crossings(time, tank, 0.0, start=enable)
    counts = [int(np.sum((cycles > a) & (cycles <= b))) for a, b in zip(fb[:-1], fb[1:])]
    _, errors = measure.phase_errors(ref, fb)
    pumped = np.trapezoid(wave["up"] - wave["dn"], time) / vdd
    _, early = measure.window(time, wave["vctrl"], fb[0], fb[1])
    _, late = measure.window(time, wave["vctrl"], fb[-2], fb[-1])
    moved = float(late.mean() - early.mean())
    sign = float(np.mean(errors))
    right_sign = sign != 0 and np.sign(sign) == np.sign(pumped) == np.sign(moved)
    right_count = len(counts) >= 9 and all(count == loopbench.DIVIDE for count in counts)
    _, idd = measure.window(time, wave["idd"], fb[0], fb[-1])
    power = -float(idd.mean()) * vdd
    frequency = measure.frequency(time, tank, 0.0, start=fb[0], stop=fb[-1])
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
