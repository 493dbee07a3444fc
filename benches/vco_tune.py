import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import measure, ngspice, oscillator

# Both codes of every carry, ordered so that bits 4 and 5 change as seldom as possible.
HIGH_SWEEP = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 63, 32]
TARGET = 3.0e9
SETTLE = 30e-9


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]
    low, high = oscillator.presets(vdd)[0], oscillator.presets(vdd)[-1]

    # CARRIES AT THE HIGH END, THE VARACTOR'S SHARE AT THE LOW END
    sweep = [(code, high) for code in HIGH_SWEEP] + [(32, low), (63, low)]
    # The AAC's fast gear needs about 30 ns to settle the swing after a code change.
    found = oscillator.points(setting, "tune", sweep, settle=SETTLE, probe=True, step=oscillator.COARSE_STEP)
    highs = found[:len(HIGH_SWEEP)]
    lows = found[-2:]

    # EVERY BAND FROM THE FITTED BANK
    constant, weights, residual = oscillator.fit_bank(highs)
    shares = [point["frequency"] ** -2 - oscillator.band_frequency(constant, weights, point["code"]) ** -2
              for point in lows]
    share = sum(shares) / len(shares)
    spread = max(abs(oscillator.band_frequency(constant, weights, point["code"], share) - point["frequency"])
                 for point in lows)
    band_highs = [oscillator.band_frequency(constant, weights, code) for code in range(oscillator.CODES)]
    band_lows = [oscillator.band_frequency(constant, weights, code, share) for code in range(oscillator.CODES)]
    centres = [(a + b) / 2 for a, b in zip(band_lows, band_highs)]
    steps = [a - b for a, b in zip(centres[:-1], centres[1:])]

    # EDGES MEASURED, OVERLAP FROM THE FIT
    f_max = next(point["frequency"] for point in highs if point["code"] == 0)
    f_min = next(point["frequency"] for point in lows if point["code"] == 63)
    print(f"f_min_ghz = {f_min / 1e9:.5f}")
    print(f"f_max_ghz = {f_max / 1e9:.5f}")
    print(f"overlap_pct = {measure.band_overlap_pct(band_lows, band_highs):.2f}")
    print(f"step_min_mhz = {min(steps) / 1e6:.3f}")
    print(f"step_max_mhz = {max(steps) / 1e6:.3f}")
    print(f"range_min_mhz = {min(b - a for a, b in zip(band_lows, band_highs)) / 1e6:.3f}")
    print(f"bank_fit_residual_mhz = {residual / 1e6:.4f}")
    print(f"varactor_share_spread_mhz = {spread / 1e6:.4f}")
    print(f"drift_ppm_max = {max(abs(point['drift_ppm']) for point in found):.2f}")
    print(f"tail_ma_min = {min(point['tail'] for point in found) * 1e3:.3f}")
    print(f"tail_ma_max = {max(point['tail'] for point in found) * 1e3:.3f}")
    print(f"swing_v_min = {min(point['swing'] for point in found):.4f}")
    print(f"swing_v_max = {max(point['swing'] for point in found):.4f}")
    print(f"swing_to_vth_min = {min(point['swing'] / point['vth'] for point in found):.3f}")
    print(f"swing_to_vth_max = {max(point['swing'] / point['vth'] for point in found):.3f}")
    print(f"swing_drift_pct_max = {max(abs(point['swing_drift_pct']) for point in found):.2f}")
    band = min(range(oscillator.CODES), key=lambda code: abs(centres[code] - TARGET))
    print(f"band_3ghz = {band}")
    print(f"range_3ghz_mhz = {(band_highs[band] - band_lows[band]) / 1e6:.3f}")

    with open(setting["folder"] / "bands.csv", "w") as table:
        table.write("code,f_low_hz,f_high_hz\n")
        for code, a, b in zip(range(oscillator.CODES), band_lows, band_highs):
            table.write(f"{code},{a:.6e},{b:.6e}\n")
    with open(setting["folder"] / "points.csv", "w") as table:
        table.write("code,vctrl,supply,frequency_hz,swing_v,vth_v,tail_a,drift_ppm,swing_drift_pct\n")
        for point in found:
            table.write(f"{point['code']},{point['vctrl']},{point['supply']:.4f},{point['frequency']:.6e},"
                        f"{point['swing']:.4f},{point['vth']:.4f},{point['tail']:.4e},{point['drift_ppm']:.2f},"
                        f"{point['swing_drift_pct']:.2f}\n")


if __name__ == "__main__":
    main()
