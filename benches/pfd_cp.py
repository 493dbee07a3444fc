import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daufrac import loopbench, measure, ngspice

PUMP = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 0
vdnb dn_b 0 {vdd}
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_aac ib_aac ib_aac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_div ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xcp up up_b dn dn_b i0 i1 i2 i3 en iref_cp out vdd 0 cp
vout out 0 {level}
.control
{steps}
.endc
"""


def pump_currents(setting, level):
    """(source, sink) current of the pump at each code, with up or dn held on and out at level."""
    vdd = setting["vdd"]
    steps = []
    for code in range(16):
        steps += [f"alter vi{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(4)]
        for up in (1, 0):
            steps += [f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
                      f"alter vdn dc = {vdd * (1 - up)}", f"alter vdnb dc = {vdd * up}", "op", "print i(vout)"]
    text = ngspice.run(setting, f"pump_{int(level * 1000)}", PUMP.format(vdd=vdd, level=level, steps="\n".join(steps)),
                       levels=())
    currents = [float(value) for value in re.findall(r"(?m)^i\(vout\) = (\S+)", text)]
    if len(currents) != 32:
        raise measure.MeasureError(f"{len(currents)} pump currents read, expected 32")
    return {code: (currents[2 * code], -currents[2 * code + 1]) for code in range(16)}


def main():
    setting = ngspice.corner()
    vdd = setting["vdd"]
    levels = loopbench.presets(vdd)

    # PUMP CURRENT PER CODE at vmid, and the mismatch over the control range
    worst = 0.0
    for level in (levels[0], levels[2], levels[-1]):
        currents = pump_currents(setting, level)
        for code, (source, sink) in currents.items():
            worst = max(worst, abs(source - sink) / ((source + sink) / 2) * 100)
            if level == levels[2]:
                print(f"icp_c{code}_ua = {(source + sink) / 2 * 1e6:.3f}")
    print(f"icp_mismatch_pct = {worst:.3f}")

    # IN LOCK, WITH THE OSCILLATOR'S GAIN MEASURED AT THIS CORNER
    band, table, _ = loopbench.fit_oscillator(setting)
    vlock, kvco = loopbench.lock_voltage(table)
    code = loopbench.pump_code(kvco)
    wave, close = loopbench.settling_run(setting, "settling", band, table, code)
    lock = loopbench.lock_figures(wave, vdd, after=close)
    end = wave["time"][-1]
    ripple = measure.tone(wave["time"], wave["vctrl"], loopbench.F_REF, start=end - 0.5e-6, stop=end)
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"in_lock = {int(lock['locked'])}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {measure.spur_dbc(ripple, kvco, loopbench.F_REF):.2f}")


if __name__ == "__main__":
    main()
