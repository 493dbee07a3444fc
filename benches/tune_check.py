import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import ngspice, oscillator

# The frequency reading of the tuning runs (50 steps a cycle, with the step's warping taken back) against
# runs of 200 steps a cycle, at both ends of the bank and the middle of both.
SWEEP = [(0, 2), (32, 1), (63, 0)]


def main():
    setting = ngspice.corner()
    levels = oscillator.presets(setting["vdd"])
    sweep = [(code, levels[index * 2]) for code, index in SWEEP]
    coarse = oscillator.points(setting, "coarse", sweep)
    fine = oscillator.points(setting, "fine", sweep, step=oscillator.STEP / 4)
    worst = 0.0
    for a, b in zip(coarse, fine):
        error = (a["frequency"] / b["frequency"] - 1) * 1e6
        worst = max(worst, abs(error))
        print(f"code{a['code']}_50_steps_ghz = {a['frequency'] / 1e9:.6f}")
        print(f"code{a['code']}_200_steps_ghz = {b['frequency'] / 1e9:.6f}")
        print(f"code{a['code']}_difference_ppm = {error:.2f}")
    print(f"difference_ppm_max = {worst:.2f}")


if __name__ == "__main__":
    main()
