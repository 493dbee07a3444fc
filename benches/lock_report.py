"""Lock figures of a closed-loop run, from the wrdata file that the deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import measure

HOLD = 1e-6          # held lock window
TOLERANCE = 10e-12   # phase error spread allowed in that window


def report(path, vdd, close):
    wave = measure.read_wrdata(path, ["ref", "fb", "vctrl", "up", "dn"])
    time = wave["time"]
    ref = measure.crossings(time, wave["ref"], vdd / 2, start=close)
    fb = measure.crossings(time, wave["fb"], vdd / 2, start=close)
    times, errors = measure.phase_errors(ref, fb)
    locked, settled_at, final = measure.settling(times, errors, HOLD, TOLERANCE)
    print(f"locked = {int(locked)}")
    print(f"lock_time_us = {(settled_at - close) * 1e6:.4f}")
    print(f"phase_error_ps = {final * 1e12:.3f}")
    print(f"first_error_ps = {errors[0] * 1e12:.3f}")
    return locked


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report(folder / sys.argv[1], float(os.environ.get("SIGNOFF_VDD", "1.8")), float(sys.argv[2]))
