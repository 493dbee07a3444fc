import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import loopbench, measure, ngspice

CODES = range(64)
GRAY = [code ^ (code >> 1) for code in CODES]  # one bank bit changes a step


def main():
    setting = ngspice.corner()
    low, high = loopbench.presets(setting["vdd"])[0], loopbench.presets(setting["vdd"])[-1]

    # every band at both ends of vctrl, in Gray order, the high end swept back
    points = [(code, low) for code in GRAY] + [(code, high) for code in reversed(GRAY)]
    found = loopbench.oscillator_points(setting, "bands", points)
    at = {(point["code"], point["vctrl"]): point for point in found}
    lows = [at[code, low]["frequency"] for code in CODES]
    highs = [at[code, high]["frequency"] for code in CODES]

    f_min, f_max = measure.tuning_edges(lows, highs)
    centres = [(a + b) / 2 for a, b in zip(lows, highs)]
    steps = [a - b for a, b in zip(centres[:-1], centres[1:])]
    print(f"f_min_ghz = {f_min / 1e9:.5f}")
    print(f"f_max_ghz = {f_max / 1e9:.5f}")
    print(f"overlap_pct = {measure.band_overlap_pct(lows, highs):.2f}")
    print(f"step_min_mhz = {min(steps) / 1e6:.3f}")
    print(f"step_max_mhz = {max(steps) / 1e6:.3f}")
    print(f"range_min_mhz = {min(b - a for a, b in zip(lows, highs)) / 1e6:.3f}")
    print(f"tail_ma_min = {min(point['tail'] for point in found) * 1e3:.3f}")
    print(f"tail_ma_max = {max(point['tail'] for point in found) * 1e3:.3f}")
    print(f"swing_v_min = {min(point['swing'] for point in found):.4f}")
    print(f"swing_v_max = {max(point['swing'] for point in found):.4f}")

    # PUSHING at vmid in the band nearest 3 GHz, the supply stepped by 5% either way
    vdd, vmid = setting["vdd"], loopbench.presets(setting["vdd"])[2]
    band = min(CODES, key=lambda code: abs(centres[code] - loopbench.F_TARGET))
    pushed = loopbench.oscillator_points(setting, "pushing", [(band, vmid)] * 3,
                                         supplies=[vdd, vdd * 1.05, vdd * 0.95], retune=300e-9)
    pushing = (pushed[1]["frequency"] - pushed[2]["frequency"]) / (0.1 * vdd)
    print(f"pushing_mhz_per_v = {pushing / 1e6:.3f}")

    with open(setting["folder"] / "bands.csv", "w") as table:
        table.write("code,f_low_hz,f_high_hz\n")
        for code, a, b in zip(CODES, lows, highs):
            table.write(f"{code},{a:.6e},{b:.6e}\n")


if __name__ == "__main__":
    main()
