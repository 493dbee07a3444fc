import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from daufrac import measure, ngspice, settling  # noqa: E402


def bands(folder):
    with open(Path(folder) / "bands.csv") as table:
        rows = list(csv.DictReader(table))
    codes = np.array([int(row["code"]) for row in rows])
    return codes, [float(row["f_low_hz"]) / 1e9 for row in rows], [float(row["f_high_hz"]) / 1e9 for row in rows]


def tuning(folder, output, run="", schematic=""):
    """Each band's frequency at both ends of vctrl, from the vco_tune bench's bands.csv: the extracted
    tank of folder, and beside it the schematic of the run in schematic, if given."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    codes, lows, highs = bands(folder)
    axes.vlines(codes, lows, highs, linewidth=3, label="extracted layout")
    if schematic:
        codes, lows, highs = bands(schematic)
        axes.vlines(codes + 0.4, lows, highs, linewidth=2, color="tab:gray", label="schematic")
    axes.axhspan(2.925, 3.075, color="tab:green", alpha=0.15, label="2.925 to 3.075 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz), vctrl 0.35 to 1.45 V")
    axes.set_title(f"Tuning, {Path(folder).name} corner{run and chr(10) + run}", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output, run="", name="settling"):
    """vctrl and the phase error of a closed-loop run, from its wrdata file, with the error taken at the
    PFD's flip-flops by the ref delay that the run's pfd deck measured."""
    wave = measure.read_wrdata(Path(folder) / f"{name}.txt", ["ref", "fb", "vctrl", "up", "dn"])
    vdd = float(max(wave["ref"]))
    times, errors = settling.phase_record(wave, vdd, 100e-9)
    found = ngspice.values((Path(folder) / "pfd.log").read_text())
    if "ref_delayed" not in found or "ref_edge" not in found:
        raise measure.MeasureError(f"{folder}/pfd.log holds no ref delay")
    errors = np.asarray(errors) - (found["ref_delayed"] - found["ref_edge"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    top.plot(wave["time"] * 1e6, wave["vctrl"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(np.asarray(times) * 1e6, np.asarray(errors) * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb minus delayed ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Lock, typical corner: PFD, pump and filter on transistors, oscillator fitted"
                  f"{run and chr(10) + run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(folder, output, run=""):
    """Phase noise by source against offset, from the white and flicker parts at 1 MHz in the vco_noise
    bench's sources.csv."""
    with open(Path(folder) / "sources.csv") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise measure.MeasureError(f"{folder}/sources.csv holds no source")
    offsets = np.logspace(4, 7, 200)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    total = np.zeros_like(offsets)
    for row in rows:
        rate, flicker = float(row["rate"]), float(row["flicker_rate"])
        spectrum = ((rate - flicker) + flicker * 1e6 / offsets) / (2 * (2 * np.pi * offsets) ** 2)
        total += spectrum
        axes.semilogx(offsets, 10 * np.log10(spectrum), linewidth=1, label=row["source"].replace("_", " "))
    axes.semilogx(offsets, 10 * np.log10(total), "k", linewidth=2, label="total")
    axes.axhline(-110, color="tab:red", linestyle=":", linewidth=1)
    axes.plot([1e6], [-110], "v", color="tab:red", label="limit at 1 MHz")
    axes.set_xlabel("offset from 3.000 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -50)
    axes.set_title(f"Phase noise by source, typical corner, coil Q 10 (tank extracted, estimate){run and chr(10) + run}",
                   fontsize=8)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}[sys.argv[1]](*sys.argv[2:])
