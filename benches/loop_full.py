import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import measure, ngspice, settling, transistor_loop, tuning


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]
    searched = tuning.search(setting, "search")
    tuned = tuning.tune(setting, "tune", searched["band"], dynamic=False)
    code = tuning.gain(tuned)["icp"]
    print(f"band = {searched['band']}")
    print(f"icp_code = {code}")

    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wave, close = transistor_loop.full_run(setting, "full", searched["band"], code, tuned["aac"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"full_run_cpu_minutes = {used / 60:.2f}")

    lock = settling.lock_figures(wave, vdd, after=close, until=wave["time"][-1])
    end = wave["time"][-1]
    _, idd = measure.window(wave["time"], wave["idd"], end - 1e-6, end)
    print(f"lock_time_us = {lock['lock_time'] * 1e6:.4f}")
    print(f"first_error_ps = {lock['first_error'] * 1e12:.2f}")
    print(f"phase_error_ps = {lock['final_error'] * 1e12:.2f}")
    print(f"power_mw = {-float(idd.mean()) * vdd * 1e3:.3f}")
    print(f"locked = {int(lock['locked'])}")


if __name__ == "__main__":
    main()
