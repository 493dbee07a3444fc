import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import ngspice, oscillator


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]
    vmid = oscillator.presets(vdd)[2]

    # BAND 32 AT VMID, SUPPLY 5% UP AND DOWN
    supplies = [vdd, vdd * 1.05, vdd * 0.95]
    found = oscillator.points(setting, "pushing", [(32, vmid)] * 3, supplies, settle=30e-9,
                              step=oscillator.COARSE_STEP)
    pushing = (found[1]["frequency"] - found[2]["frequency"]) / (0.1 * vdd)
    print(f"f_nominal_ghz = {found[0]['frequency'] / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.3f}")
    print(f"drift_ppm_max = {max(abs(point['drift_ppm']) for point in found):.2f}")


if __name__ == "__main__":
    main()
