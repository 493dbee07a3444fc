import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import ngspice, oscillator_noise, phase_noise  # noqa: E402


def main():
    setting = ngspice.corner()
    found = oscillator_noise.closed_loop(setting, "noise")
    level, corner, sources = phase_noise.summary(found["rates"])
    point, settled, noise = found["point"], found["settled"], found["noise"]
    vth = phase_noise.pair_threshold(noise["devices"], noise["sets"][0])

    # ESTIMATES AT 1 MHZ FROM THE CARRIER
    print(f"pn_1mhz_dbc = {level:.2f}")
    for source in phase_noise.SOURCES:
        print(f"est_pn_{source}_1mhz_dbc = {sources[source]:.2f}")
    print(f"est_flicker_corner_khz = {corner / 1e3:.1f}")

    # OPERATING POINT
    print(f"band = {point['code']}")
    print(f"f_osc_ghz = {settled['frequency'] / 1e9:.5f}")
    print(f"tail_ma = {settled['tail'] * 1e3:.3f}")
    print(f"swing_v = {settled['swing']:.4f}")
    print(f"vth_pair_v = {vth:.4f}")
    print(f"swing_to_vth = {settled['swing'] / vth:.3f}")
    print(f"isf_rms = {oscillator_noise.normalised_isf_rms(found['isf'], settled['frequency'], settled['swing'], found['netlist']):.3f}")
    print(f"isf_fit_residual_fs = {found['residual'] * 1e15:.2f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.2f}")
    print(f"tail_gain_mhz_per_v = {point['tail_gain'] / 1e6:.2f}")
    print(f"aac_gain_khz_per_na = {point['aac_gain'] / 1e12:.4f}")
    print(f"aac_loop_suppression_db = {20 * math.log10(point['suppression']):.1f}")
    print(f"aac_margin_db = {phase_noise.aac_margin(sources):.1f}")
    print(f"aac_lock_ugf_khz = {point['unity_gain'] / 1e3:.1f}")
    print(f"aac_held_pf = {point['held_capacitance'] * 1e12:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    with open(Path(setting["folder"]) / "sources.csv", "w") as table:
        table.write("source,rate,flicker_rate,dbc\n")
        for source in phase_noise.SOURCES:
            rate, flicker = found["rates"][source]
            table.write(f"{source},{rate:.6e},{flicker:.6e},{sources[source]:.3f}\n")


if __name__ == "__main__":
    main()
