import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from daufrac import loopbench, measure  # noqa: E402


def tuning(folder, output):
    """Each band's frequency at both ends of vctrl, from the vco_tune bench's bands.csv."""
    with open(Path(folder) / "bands.csv") as table:
        rows = list(csv.DictReader(table))
    codes = [int(row["code"]) for row in rows]
    lows = [float(row["f_low_hz"]) / 1e9 for row in rows]
    highs = [float(row["f_high_hz"]) / 1e9 for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.vlines(codes, lows, highs, linewidth=3)
    axes.axhspan(2.925, 3.075, color="tab:green", alpha=0.15, label="2.925 to 3.075 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz), vctrl 0.35 to 1.45 V")
    axes.set_title(f"Tuning, {Path(folder).name} corner (schematic)")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output, name="settling"):
    """vctrl and the phase error of a closed-loop run, from its wrdata file."""
    wave = measure.read_wrdata(Path(folder) / f"{name}.txt", ["ref", "fb", "vctrl", "up", "dn"])
    vdd = float(max(wave["ref"]))
    figures = loopbench.lock_figures(wave, vdd, after=100e-9)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    top.plot(wave["time"] * 1e6, wave["vctrl"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(figures["times"] * 1e6, figures["errors"] * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb minus ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1500, 1500)
    bottom.grid(alpha=0.3)
    top.set_title(f"Lock transient, {name} run, typical corner")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock}[sys.argv[1]](*sys.argv[2:])
