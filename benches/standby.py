import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import block_runs, ngspice, oscillator

# The held node as the lock gear leaves it; its own droop is read, so the level needs no precision.
HELD = 0.9


def main():
    setting = ngspice.corner()

    # FILTER FLOATING AT EVERY PRESET, PUMP AND OSCILLATOR OFF
    droops = []
    for level in oscillator.presets(setting["vdd"]):
        drift = block_runs.standby_leakage(setting, f"standby_{int(round(level * 1000))}", level, HELD)
        droops.append((level, drift))
        print(f"vctrl_droop_{int(round(level * 1000))}_mv_per_ms = {drift['vctrl_leak_v_per_s']:.4f}")
    print(f"vctrl_droop_mv_per_ms = {max(abs(drift['vctrl_leak_v_per_s']) for _, drift in droops):.4f}")
    print(f"tail_droop_mv_per_ms = {max(abs(drift['tail_leak_v_per_s']) for _, drift in droops):.4f}")


if __name__ == "__main__":
    main()
