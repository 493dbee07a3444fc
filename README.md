# daufrac

daufrac is an integer-N LC clock synthesizer IP for the fabric clock of a network-switch ASIC, in
SKY130 at 1.8 V ±5% from −40 to 105 °C. A 100 MHz reference is multiplied by 30 onto a 3.000 GHz LC
oscillator, and a CML divide-by-2 drives the 1.5 GHz differential fabric clock. The oscillator's
tail current is set by a threshold-referenced amplitude control (AAC), which holds the tank's
single-ended peak-to-peak swing at one NMOS threshold, the largest swing before the cross-coupled
pair enters triode.

```
 ref_clk ─┬─────────────────────────► PFD ──► CP ──► LPF ──► vctrl ──┐
          │                            ▲ fb                           ▼
          │   TSPC ÷15 ◄── CML→CMOS ◄──┬── CML ÷2 ◄──── LC VCO (pair, bank, varactor, coil) ◄── AAC
          │                            └──► CML buffer ──► fclk_p/n 1.5 GHz
          └──► controller (band, pump code, presets, lock detect, standby) ──► every block's controls
   bias (beta multiplier, vmid/R pump reference, varactor bias, preset ladder) ──► every analog block
```
Every analog block is transistors, and the loop locks on transistors at tt, ss and ff. The pair,
its tail and the switched bank are drawn in Magic as one cell, `vco_tank`, and every oscillator bench
simulates its extraction; the other blocks are schematics with estimated wire loads. A SystemVerilog controller searches the band, calibrates the pump current to the measured
oscillator gain, detects lock and runs standby with a refresh relock every 1 ms. A sampled loop model
in Python, fitted to the blocks' simulations at each corner, judges bandwidth, phase margin, jitter and
relock. The controller's OpenROAD flow and the second output tap are not built yet, and
`signoff/pending` lists each of them.

## Results

The table is written by `python3 -m daufrac.results` from the last `signoff run signoff/daufrac.toml`
(the clean-clone CI run of commit c7ea8d5 on 2026-12-22). Each figure is the worst at its corner; where a row holds over temperatures or
mismatch samples, the case is named. "schematic" figures come from transistor-level simulation of
the schematics (no layout has been extracted yet), "model" figures from the loop model fitted to
those simulations at the corner, and "RTL and model" from the controller's testbench. Phase noise and
jitter are estimates.

<!-- results: written by daufrac/results.py from the last signoff run; do not edit by hand -->
| Row | Limit | tt | ss | ff | Status | Source | Bench |
|---|---|---|---|---|---|---|---|
| vco_low_edge | ≤ 2.925 GHz | 2.71089 | 2.55674 | 2.88232 | met | schematic | `vco_tune` |
| vco_high_edge | ≥ 3.075 GHz | 3.25713 | 3.11279 | 3.4175 | met | schematic | `vco_tune` |
| band_overlap | ≥ 30 % | 298.55 | 229.67 | 370.57 | met | schematic | `vco_tune` |
| vco_phase_noise | ≤ -110 dBc/Hz | -120.53 (coil_q=10) | -119.06 (coil_q=10) | -120.47 (coil_q=10) | met | schematic | `vco_noise` |
| aac_optimum | ≤ 1.5 dB | -0.17 (temp=105) | -0.23 (temp=105) | 2.07 (temp=105) | missed | schematic | `aac_sweep` |
| aac_optimum_mismatch | ≤ 1.5 dB | 9.14 (temp=105 sample 1) | — | — | missed | schematic | `aac_sweep` |
| loop_bandwidth | 0.8 to 1.6 MHz | 0.9751 | 0.8284 | 0.9977 | met | model | `model` |
| phase_margin | ≥ 50 deg | 63.78 | 64.047 | 64.349 | met | model | `model` |
| jitter | ≤ 1.5 ps | — | 1.1067 | — | met | model | `model` |
| jitter_stretch (stretch) | ≤ 1 ps | — | 1.1067 | — | missed | model | `model` |
| relock | ≤ 3 us | 1.76 | 2.66 | 2.04 | met | model | `model` |
| reference_spur | ≤ -40 dBc | -83 | -81.9 | -82.69 | met | schematic | `pfd_cp` |
| reference_spur_stretch (stretch) | ≤ -45 dBc | -83 | -81.9 | -82.69 | met | schematic | `pfd_cp` |
| lock_typical | ≥ 1 | 1 | — | — | met | schematic | `loop` |
| lock | ≥ 1 | 1 | 1 | 1 | met | schematic | `loop` |
| model_agreement | ≤ 20 % | 8.493 | 10.474 | 9.989 | met | schematic | `loop` |
| power | ≤ 40 mW | 18.731 | — | — | met | schematic | `loop` |
| logic_bench | ≤ 0 | 0 | — | — | met | RTL and model | `logic` |
| logic_cases | ≥ 6 | 15 | — | — | met | RTL and model | `logic` |
| logic_reset | ≤ 0 | 0 | — | — | met | RTL and model | `logic` |
| flow_setup_slack | ≥ 0 ns | — | — | — | not run | not run | `flow` |
| flow_hold_slack | ≥ 0 ns | — | — | — | not run | not run | `flow` |
| flow_violations | ≤ 0 | — | — | — | not run | not run | `flow` |
| varactor_bias_pole | ≥ 0.95 | 0.99954 | 0.999401 | 0.999687 | met | schematic | `varactor_ac` |

CPU minutes of each command bench's ngspice runs at each corner (number of runs where more
than one):

| Bench | tt | ss | ff |
|---|---|---|---|
| `aac_sweep` | 26.9 (7) | 7.7 (2) | 7.6 (2) |
| `loop` | 15.3 | 15.2 | 16.4 |
| `model` | 11.6 | 11.7 | 10.6 |
| `pfd_cp` | 8.4 | 7.6 | 9.1 |
| `vco_noise` | 2.3 | 2.4 | 2.6 |
| `vco_tune` | 5.2 | 4.9 | 5.2 |
<!-- end of results -->

The run of commit c7ea8d5 took 54 minutes on an 8-core machine, of which 33 were the sign-off's
spec check and 21 its faults. Its ngspice runs used 203.4 CPU minutes (170.8 for the rows and 32.6
for the faults), just over the 200 that the run is held to. Its `.ci/run` printed 0.0 CPU minutes,
because `times` ran in a pipeline's subshell, which has no children; `.ci/run` now reads it in its
own shell. That run ended in SIGNOFF FAIL for three reasons. `aac_optimum` was missed at ff and was not yet
in `signoff/pending`, where it now stands, and the two circuit faults
patched schematics without rebuilding their netlists, so they were not caught (each now rebuilds,
and the varactor fault was checked by hand to fail `varactor_bias_pole`). The later commits also
shorten the settling runs of `pfd_cp` (1.6 to 1.2 µs) and `loop` (3.8 to 3.4 µs, phase step at
2.6 µs), which saves about 6 CPU minutes by the run times of c7ea8d5. No whole run has been made
since, and the figures above are from the longer runs.

![Tuning at tt](doc/plots/tuning_tt.png)
![Phase noise by source at tt](doc/plots/phase_noise_tt.png)
![Lock transient at tt](doc/plots/lock_tt.png)

## Use

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that fails stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | the closed loop at the typical corner, with its lock transient plot in `doc/plots/lock_tt.png` |
| `make test` | netlists from the xschem sources, the drawn tank, the pytest tests, and `signoff run` on `signoff/daufrac.toml` and `signoff/vco_tank.toml` |
| `make layout` | the drawn tank from `layout/vco_tank.tcl`: GDS, extraction and the merged netlist that the benches simulate, in `build/layout` |

Other targets: `make bench BENCH=vco_tune CORNER=ss` runs one bench at one corner, `make plots`
makes the tuning (extracted and schematic), phase-noise and lock plots, `make layout-plot` draws
`doc/plots/layout.png`, `make model-cases` refits the model's parameter files
of `tests/cases/` at tt, ss and ff, `make tune-check` compares the tuning runs' frequency reading
with 200 steps a cycle, `make crossings` runs the block benches at the crossings of the ranges, and
`make bank-sweep` simulates every band against the fitted bank. These are too long for CI, and
their results are recorded in `doc/design_notes.rst`. `make loop-full` runs the whole loop on
transistors from the preset to lock; it takes hours and has not been run on the present circuits. `python3 -m daufrac.results` rewrites
the results table from the last sign-off run. `bash .ci/run` is what CI runs: it calls `make test`,
which builds `build/venv` from `requirements.txt` itself, and prints the CI time, its CPU minutes and
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `layout/` | the Magic script of the drawn tank and its plot script |
| `spice/` | the levels above them: `vco`, `pll_analog`, `daufrac` |
| `benches/` | ngspice decks and command benches run by `signoff` |
| `daufrac/` | waveform measurements, the oscillator, loop and phase-noise runs (Python) |
| `model/` | the sampled loop model and the controller's calibration arithmetic (Python) |
| `rtl/` | the controller (SystemVerilog) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, plots |
| `tests/` | pytest tests of the measurements and the model, the controller's cocotb and Icarus benches, faults, cases |
