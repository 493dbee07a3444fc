import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import measure, ngspice, oscillator

# Every code at both ends of the control range, against the bank fitted from the carries alone as
# vco_tune does it. Too long for CI, so a make target whose result is recorded.
GRAY = [code ^ (code >> 1) for code in range(oscillator.CODES)]
CARRIES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 63, 32]


def main():
    setting = ngspice.corner()
    levels = oscillator.presets(setting["vdd"])
    low, high = levels[0], levels[-1]

    # ALL 64 BANDS, IN GRAY ORDER SO THAT EACH STEP CHANGES ONE BIT
    highs = oscillator.points(setting, "high", [(code, high) for code in GRAY], settle=60e-9)
    lows = oscillator.points(setting, "low", [(code, low) for code in GRAY], settle=60e-9)
    by_code_high = {point["code"]: point for point in highs}
    by_code_low = {point["code"]: point for point in lows}
    band_highs = [by_code_high[code]["frequency"] for code in range(oscillator.CODES)]
    band_lows = [by_code_low[code]["frequency"] for code in range(oscillator.CODES)]

    # THE FIT OF VCO_TUNE, FROM THE CARRIES ONLY
    constant, weights, _ = oscillator.fit_bank([by_code_high[code] for code in CARRIES])
    fitted = [oscillator.band_frequency(constant, weights, code) for code in range(oscillator.CODES)]
    errors = [(a - b) for a, b in zip(fitted, band_highs)]

    centres = [(a + b) / 2 for a, b in zip(band_lows, band_highs)]
    steps = [a - b for a, b in zip(centres[:-1], centres[1:])]
    print(f"f_min_ghz = {band_lows[-1] / 1e9:.5f}")
    print(f"f_max_ghz = {band_highs[0] / 1e9:.5f}")
    print(f"overlap_pct = {measure.band_overlap_pct(band_lows, band_highs):.2f}")
    print(f"step_min_mhz = {min(steps) / 1e6:.3f}")
    print(f"step_max_mhz = {max(steps) / 1e6:.3f}")
    print(f"range_min_mhz = {min(b - a for a, b in zip(band_lows, band_highs)) / 1e6:.3f}")
    print(f"fit_error_max_mhz = {max(abs(error) for error in errors) / 1e6:.3f}")
    print(f"drift_ppm_max = {max(abs(point['drift_ppm']) for point in highs + lows):.2f}")

    with open(setting["folder"] / "bands.csv", "w") as table:
        table.write("code,f_low_hz,f_high_hz,f_high_fitted_hz\n")
        for code in range(oscillator.CODES):
            table.write(f"{code},{band_lows[code]:.6e},{band_highs[code]:.6e},{fitted[code]:.6e}\n")


if __name__ == "__main__":
    main()
