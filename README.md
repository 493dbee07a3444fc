# daufrac

daufrac is an integer-N LC clock synthesizer IP for the fabric clock of a network-switch ASIC, in
SKY130 at 1.8 V ±5% from −40 to 105 °C. A 100 MHz reference is multiplied by 30 onto a 3.000 GHz LC
oscillator, and a CML divide-by-2 drives the 1.5 GHz differential fabric clock. The oscillator's
tail current is set by a threshold-referenced amplitude control (AAC), which holds the tank's
single-ended peak-to-peak swing at one NMOS threshold, the largest swing before the cross-coupled
pair enters triode. The AAC settles in a fast gear during start-up and calibration and holds the
swing in lock through a quiet gear whose loop crosses unity at tens of kHz, so that its own noise
stays well under the oscillator's at 1 MHz.

```
 ref_clk ─┬─────────────────────────► PFD ──► CP ──► LPF ──► vctrl ──┐
          │                            ▲ fb                           ▼
          │   TSPC ÷15 ◄── CML→CMOS ◄──┬── CML ÷2 ◄──── LC VCO (pair, bank, varactor, coil) ◄── AAC
          │                            ├──► CML buffer ──► fclk_p/n 1.5 GHz
          │                            └──► tap: CML→CMOS, ÷2 ÷2 ÷2, selector ──► sclk 750/375/187.5 MHz
          └──► controller (band, pump code, presets, lock detect, standby) ──► every block's controls
   bias (beta multiplier, vmid/R pump reference, varactor bias, preset ladder) ──► every analog block
```
Every analog block is transistors, and the loop locks on transistors at tt, ss and ff. The pair,
its tail and the switched bank are drawn in Magic as one cell, `vco_tank`, and every oscillator bench
simulates its extraction; the other blocks are schematics with estimated wire loads. A SystemVerilog controller searches the band, calibrates the pump current to the measured
oscillator gain, detects lock and runs standby with a refresh relock every 1 ms. A sampled loop model
in Python, fitted to the blocks' simulations at each corner, judges bandwidth, phase margin, jitter and
relock. The controller goes through the kit's stock OpenROAD flow and is timed routed at the slow
and fast corners. A transistor run replays the controller's own standby exit. A second output tap gives a
slower fabric domain `sclk` at the fabric clock divided by 2, 4 or 8, chosen by a register. It has
its own converter on the divide-by-2, so the fabric and feedback clocks see the same load whether it
runs or not, and it changes ratio or stops only where its counter is all low. `signoff/pending`
lists every unmet figure.

## Results

The table is written by `python3 -m daufrac.results readme` from the last `signoff run
signoff/daufrac.toml` (the clean-clone CI run of commit 1a9eb9f on 2026-12-25). Each figure is the
worst at its corner; where a row holds over temperatures or mismatch samples, the case is named.
"schematic (tank extracted)" figures come from transistor-level simulation in which the drawn tank
is its capacitance-only extraction and every other block its schematic, "model" figures from the
loop model fitted to those simulations at the corner, "model against the transistors" from the
loop model's phase-step response compared with that of the loop bench's run with every block on
transistors, started in lock at the corner, "RTL and model" from the controller's
testbench, and "routed controller" from the controller after the OpenROAD flow, whose rows run
once and give the worst of its slow and fast corners. Phase noise and jitter are estimates. The
datasheet (`doc/datasheet.rst`) gives each row's worst margin as well.

<!-- results: written by daufrac/results.py from the last signoff run; do not edit by hand -->
| Row | Limit | tt | ss | ff | Status | Source | Bench |
|---|---|---|---|---|---|---|---|
| vco_low_edge | ≤ 2.925 GHz | 2.69531 | 2.55152 | 2.85332 | met | schematic (tank extracted) | `vco_tune` |
| vco_high_edge | ≥ 3.075 GHz | 3.20768 | 3.09076 | 3.33653 | met | schematic (tank extracted) | `vco_tune` |
| band_overlap | ≥ 30 % | 240.88 | 173.19 | 299.21 | met | schematic (tank extracted) | `vco_tune` |
| vco_phase_noise | ≤ -110 dBc/Hz | -120.73 (coil_q=10) | -119.17 (coil_q=10) | -121.42 (coil_q=10) | met | schematic (tank extracted) | `vco_noise` |
| aac_optimum | ≤ 1.5 dB | -0.17 (temp=105) | -0.13 (temp=105) | 1.17 (temp=-40) | met | schematic (tank extracted) | `aac_sweep` |
| aac_optimum_mismatch | ≤ 1.5 dB | 0.88 (temp=105 sample 1) | — | — | met | schematic (tank extracted) | `aac_sweep` |
| loop_bandwidth | 0.8 to 1.6 MHz | 1.0779 | 0.9627 | 1.3643 | met | model (tank extracted) | `model` |
| phase_margin | ≥ 50 deg | 60.979 | 62.256 | 62.644 | met | model (tank extracted) | `model` |
| jitter | ≤ 1.5 ps | — | 0.8889 | — | met | model (tank extracted) | `model` |
| jitter_stretch (stretch) | ≤ 1 ps | — | 0.8889 | — | met | model (tank extracted) | `model` |
| relock | ≤ 3 us | 1.41 | 2.18 | 1.81 | met | model (tank extracted) | `model` |
| reference_spur | ≤ -40 dBc | -81.82 | -80.33 | -82.9 | met | schematic (tank extracted) | `pfd_cp` |
| reference_spur_stretch (stretch) | ≤ -45 dBc | -81.82 | -80.33 | -82.9 | met | schematic (tank extracted) | `pfd_cp` |
| lock_typical | ≥ 1 | 1 | — | — | met | schematic (tank extracted) | `loop` |
| lock | ≥ 1 | 1 | 1 | 1 | met | schematic (tank extracted) | `loop` |
| model_agreement | ≤ 20 % | 9.944 | 7.083 | 12.676 | met | model against the transistors (every block, tank extracted) | `loop` |
| power | ≤ 40 mW | 20.1 | — | — | met | schematic (tank extracted) | `loop` |
| logic_bench | ≤ 0 | 0 | — | — | met | RTL and model | `logic` |
| logic_cases | ≥ 6 | 17 | — | — | met | RTL and model | `logic` |
| logic_reset | ≤ 0 | 0 | — | — | met | RTL and model | `logic` |
| flow_setup_slack | ≥ 0 ns | 0.2114 | — | — | met | routed controller | `flow` |
| flow_hold_slack | ≥ 0 ns | 0.2142 | — | — | met | routed controller | `flow` |
| flow_violations | ≤ 0 | 0 | — | — | met | routed controller | `flow` |
| tap_count | ≤ 0 | 0 | 0 | 0 | met | schematic | `tap` |
| tap_duty_low | ≥ 45 % | 48.6 | 49.13 | 47.97 | met | schematic | `tap` |
| tap_duty_high | ≤ 55 % | 49.74 | 50.02 | 49.55 | met | schematic | `tap` |
| tap_glitch | ≥ 600 ps | 648 | 655.2 | 639.6 | met | schematic | `tap` |
| tap_fclk_shift | ≤ 5 ps | 0.116 | 0.164 | 0.067 | met | schematic | `tap` |
| tap_power | ≤ 3 mW | 0.865 | — | — | met | schematic | `tap` |
| aac_gear_offset | -1 to 1 mV | 2.778 (temp=105) | 1.448 (temp=105) | 12.414 (temp=105) | missed | schematic (tank extracted) | `aac_sweep` |
| aac_gear_offset_mismatch | -1 to 1 mV | 2.929 (temp=105 sample 4) | — | — | missed | schematic (tank extracted) | `aac_sweep` |
| standby_droop | ≤ 15 mV/ms | 0.6 | 3.9 | 2.895 | met | schematic (tank extracted) | `standby` |
| standby_relock_hot | ≤ 3 us | — | 2.18 | — | met | model (tank extracted) | `model` |
| varactor_bias_pole | ≥ 0.95 | 0.99954 | 0.999401 | 0.999687 | met | schematic | `varactor_ac` |
| tap_write_margin | ≥ 0.3 V | 0.843 | 0.723 | 0.856 | met | schematic | `tap` |
| bandwidth_cases_low (stretch) | ≥ 0.9 MHz | 1.0779 | 0.9627 | 1.1064 | met | model (tank extracted) | `model` |
| bandwidth_cases_high (stretch) | ≤ 1.4 MHz | 1.2626 | 1.0658 | 1.3643 | met | model (tank extracted) | `model` |

CPU minutes of each command bench's ngspice runs at each corner (number of runs where more
than one), and each bench's cap: the time points of its longest run times the cost of a time
point of that kind of deck over the whole run (oscillator 1.24 ms, loop 15.09 ms, block 4.01 ms).

| Bench | tt | ss | ff | Oscillator steps, longest run | Cap, longest run | Measured, that run |
|---|---|---|---|---|---|---|
| `aac_sweep` | 37.9 (7) | 10.9 (2) | 9.2 (2) | 290071 | 6.0 | 5.8 |
| `loop` | 12.8 | 11.9 | 17.7 | 264950 | 14.2 | 17.7 |
| `model` | 13.5 | 12.8 | 8.5 | 530887 | 12.5 | 12.8 |
| `pfd_cp` | 2.6 | 2.4 | 3.1 | 79046 | 2.8 | 3.1 |
| `standby` | 0.1 | 0.1 | 0.3 | 625 | 0.0 | 0.3 |
| `tap` | 1.4 | 1.1 | 1.4 | 0 | 2.3 | 1.4 |
| `vco_noise` | 2.1 | 2.5 | 2.2 | 144003 | 3.0 | 2.5 |
| `vco_tune` | 2.5 | 2.4 | 2.6 | 115233 | 2.4 | 2.6 |
<!-- end of results -->

The drawn tank has its own configuration, `signoff/vco_tank.toml`. In the same run it ended in
SIGNOFF OPEN: DRC (Magic and the kit's KLayout deck) and LVS clean, the extracted top edge
`tank_high_edge` at 3.208, 3.091 and 3.337 GHz at tt, ss and ff (at least 3.075, and the project's
goal of 3.085 at ss met), the layout fault caught by LVS, and the wiring goal of 40 fF a side open
(the extraction's figure is 1390 fF over every net, about 250 fF a side on outp and outn). The
cell's area is 16953 µm².

The run of commit 1a9eb9f, on a clean clone pinned to two cores with an empty HOME (`taskset -c 0,1
bash .ci/run`), took 102 minutes and 198.7 CPU minutes, of which the ngspice runs of `signoff/daufrac.toml`'s rows took
162.0, and its faults, the controller's flow, the builds, the logic bench and the tests the rest.
The longest chain is the `loop` bench at ff, 17.7 CPU minutes (its time-out is 30). The run is over
the 75 minutes on two cores and the 150 CPU minutes that the project allows, and near the 120
minutes at which CI stops, and the row `ci_cpu_minutes` in `signoff/pending` carries it with the
attempts to cut it.
`signoff/daufrac.toml` ended in SIGNOFF OPEN, with the two rows `aac_gear_offset` and
`aac_gear_offset_mismatch` missed and listed in `signoff/pending`, and `signoff/vco_tank.toml` in
SIGNOFF OPEN on its wiring goal.

The plots are made by `make plots` and `make loop` at c5e7b7b and `make layout-plot`. Tuning at tt
comes from the extracted tank and the schematic, the phase-noise estimate and the lock transient
from runs with the tank extracted.

![Tuning at tt, extracted and schematic](doc/plots/tuning_tt.png)
![Layout of the drawn tank](doc/plots/layout.png)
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
| `make flow` | the controller through the kit's OpenROAD flow (`flow/run.sh`), in `build/flow` |
| `make relock CORNER=ss` | standby exit on transistors, driven by the controller's recorded exit sequence |

Other targets: `make bench BENCH=vco_tune CORNER=ss` runs one bench at one corner, `make plots`
makes the tuning (extracted and schematic), phase-noise and lock plots, `make layout-plot` draws
`doc/plots/layout.png`, `make standby-exit` records the controller's standby exit for the relock
bench, `make model-cases` refits the model's parameter files
of `tests/cases/` at tt, ss and ff, `make -j8 step-check` reruns every bench with frequency reads at
tt, ss and ff with those reads at 200 steps a cycle and prints each row's change against its margin,
`make sweep-settle` runs `aac_sweep` at ss and ff at −40 °C with every settle of its tail sweep as built and doubled and prints both, `make pushing` gives the oscillator's supply pushing at tt, ss and ff, `make crossings` runs the
block benches at the crossings of the ranges, and `make bank-sweep` simulates every band against the
fitted bank. These are too long for CI, and their results are recorded in `doc/design_notes.rst`. `make loop-full` runs the whole loop on
transistors from the preset to lock; at 403dd78 it locked at tt 2.20 µs after the close, in 49 CPU minutes
for the run itself. `python3 -m daufrac.results readme` and
`python3 -m daufrac.results datasheet` rewrite the results tables from the last sign-off run.

`bash .ci/run` is what CI runs. It calls `make test`, which builds `build/venv` with the `python3`
on PATH and installs the exact versions of `requirements.txt` into it; they install on Python 3.11
and 3.13 alike, and both were run. It then prints the CI time, its CPU minutes, an estimate of the
time on two cores (half the CPU minutes, or the longest bench run if that is longer) and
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
| `flow/` | the controller's OpenROAD flow script, design configuration and constraints |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, plots |
| `tests/` | pytest tests of the measurements and the model, the controller's cocotb and Icarus benches, faults, cases |
