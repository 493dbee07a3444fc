import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lock_report
from daufrac import ngspice

BLOCKS = {
    "vco": ("vco", "b_vco f_centre={f_centre}"),
    "div2": ("div2_cml", "b_div2"),
    "conv": ("cml2cmos", "b_cml2cmos"),
    "div15": ("div15_tspc", "b_div15"),
    "pfd": ("pfd", "b_pfd"),
    "cp": ("cp", "b_cp"),
    "lpf": ("lpf", "b_lpf"),
}
BIAS = {
    True: "xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta\n"
          "xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2",
    False: "iaac vdd ib_aac 20u\nidiv2 vdd ib_div2 20u\niconv vdd ib_conv 20u\niref vdd iref_cp 25u\nvvar vvar 0 0.9",
}


def main():
    setting = ngspice.corner()
    here = Path(__file__).resolve().parent
    chosen = {name for name in (*BLOCKS, "bias") if float(os.environ.get(f"SIGNOFF_USE_{name.upper()}", "0")) == 1}
    text = (here / "loop_swap.sp").read_text()
    for name, (cell, model) in BLOCKS.items():
        text = text.replace(f"BLOCK_{name.upper()}", cell if name in chosen else model)
    text = text.replace("BIAS_SECTION", BIAS["bias" in chosen])
    text = text.replace("WIRES_SECTION", ngspice.wires("pll_analog"))
    body = [line for line in text.splitlines()[1:] if not line.startswith(".include") and line.strip() != ".end"]
    body = [f'.include "{here / "behavioural.spice"}"', *body]
    ngspice.run(setting, "loop_swap", "\n".join(body))
    print(f"transistor_blocks = {len(chosen)}")
    lock_report.report(setting["folder"] / "loop_swap.txt", setting["vdd"], 0.5e-6)


if __name__ == "__main__":
    main()
