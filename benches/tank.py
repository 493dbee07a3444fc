import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import ngspice, oscillator  # noqa: E402

# The corner's netlist holds the tank alone, drawn or not, so the rest of the oscillator and its load
# come from their schematics.
CELLS = ("coil_pi", "vco_varactor", "aac", "bias_beta", "div2_cml")


def main():
    setting = ngspice.corner(CELLS)
    vdd = setting["vdd"]
    low, high = oscillator.presets(vdd)[0], oscillator.presets(vdd)[-1]

    # BAND EDGES
    # Each edge starts at its own code in a run of its own, which costs less than settling the bank
    # from one code to the other.
    (top,) = oscillator.points(setting, "high", [(0, high)])
    (bottom,) = oscillator.points(setting, "low", [(63, low)])
    print(f"f_max_ghz = {top['frequency'] / 1e9:.5f}")
    print(f"f_min_ghz = {bottom['frequency'] / 1e9:.5f}")
    print(f"drift_ppm_max = {max(abs(top['drift_ppm']), abs(bottom['drift_ppm'])):.2f}")
    print(f"tail_ma_c0 = {top['tail'] * 1e3:.3f}")
    print(f"swing_v_c0 = {top['swing']:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
