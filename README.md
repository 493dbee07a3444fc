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
          │                            └──► CML buffer ──► fclk_p/n 1.5 GHz
          └──► controller (band, pump code, presets, lock detect, standby) ──► every block's controls
   bias (beta multiplier, vmid/R pump reference, varactor bias, preset ladder) ──► every analog block
```
Every analog block is transistors, and the loop locks on transistors at tt, ss and ff. The pair,
its tail and the switched bank are drawn in Magic as one cell, `vco_tank`, and every oscillator bench
simulates its extraction; the other blocks are schematics with estimated wire loads. A SystemVerilog controller searches the band, calibrates the pump current to the measured
oscillator gain, detects lock and runs standby with a refresh relock every 1 ms. A sampled loop model
in Python, fitted to the blocks' simulations at each corner, judges bandwidth, phase margin, jitter and
relock. The controller goes through the kit's stock OpenROAD flow and is timed routed at the slow
and fast corners. A transistor run replays the controller's own standby exit. The second output tap
for a slower fabric domain is later work, and `signoff/pending` lists it with every unmet figure.

## Results

The table is written by `python3 -m daufrac.results readme` from the last `signoff run
signoff/daufrac.toml` (the clean-clone CI run of commit 3ccc3c0 on 2026-12-23). Each figure is the
worst at its corner; where a row holds over temperatures or mismatch samples, the case is named.
"schematic (tank extracted)" figures come from transistor-level simulation in which the drawn tank
is its capacitance-only extraction and every other block its schematic, "model" figures from the
loop model fitted to those simulations at the corner, "model against the settling run" from the
loop model's phase-step response compared with the loop bench's settling run, whose oscillator and
dividers are behavioural and fitted at the corner, "RTL and model" from the controller's
testbench, and "routed controller" from the controller after the OpenROAD flow, whose rows run
once and give the worst of its slow and fast corners. Phase noise and jitter are estimates. The
datasheet (`doc/datasheet.rst`) gives each row's worst margin as well.

<!-- results: written by daufrac/results.py from the last signoff run; do not edit by hand -->
| Row | Limit | tt | ss | ff | Status | Source | Bench |
|---|---|---|---|---|---|---|---|
| vco_low_edge | ≤ 2.925 GHz | 2.69638 | 2.55173 | 2.85517 | met | schematic (tank extracted) | `vco_tune` |
| vco_high_edge | ≥ 3.075 GHz | 3.21131 | 3.09368 | 3.34092 | met | schematic (tank extracted) | `vco_tune` |
| band_overlap | ≥ 30 % | 234.74 | 189.49 | 294.1 | met | schematic (tank extracted) | `vco_tune` |
| vco_phase_noise | ≤ -110 dBc/Hz | -115.12 (coil_q=10) | -115.4 (coil_q=10) | -119.86 (coil_q=10) | met | schematic (tank extracted) | `vco_noise` |
| aac_optimum | ≤ 1.5 dB | 4.83 (temp=-40) | 3.75 (temp=105) | 6.83 (temp=105) | missed | schematic (tank extracted) | `aac_sweep` |
| aac_optimum_mismatch | ≤ 1.5 dB | 11.95 (temp=105 sample 1) | — | — | missed | schematic (tank extracted) | `aac_sweep` |
| loop_bandwidth | 0.8 to 1.6 MHz | 1.0393 | 0.8035 | 1.0271 | met | model (tank extracted) | `model` |
| phase_margin | ≥ 50 deg | 63.071 | 64.702 | 64.773 | met | model (tank extracted) | `model` |
| jitter | ≤ 1.5 ps | — | 1.1487 | — | met | model (tank extracted) | `model` |
| jitter_stretch (stretch) | ≤ 1 ps | — | 1.1487 | — | missed | model (tank extracted) | `model` |
| relock | ≤ 3 us | 1.63 | 2.59 | 2.07 | met | model (tank extracted) | `model` |
| reference_spur | ≤ -40 dBc | -82.47 | -82.83 | -82.83 | met | schematic (tank extracted) | `pfd_cp` |
| reference_spur_stretch (stretch) | ≤ -45 dBc | -82.47 | -82.83 | -82.83 | met | schematic (tank extracted) | `pfd_cp` |
| lock_typical | ≥ 1 | 1 | — | — | met | schematic (tank extracted) | `loop` |
| lock | ≥ 1 | 1 | 1 | 1 | met | schematic (tank extracted) | `loop` |
| model_agreement | ≤ 20 % | 10.33 | 5.637 | 13.411 | met | model against the settling run (behavioural oscillator and dividers) | `loop` |
| power | ≤ 40 mW | 19.169 | — | — | met | schematic (tank extracted) | `loop` |
| logic_bench | ≤ 0 | 0 | — | — | met | RTL and model | `logic` |
| logic_cases | ≥ 6 | 15 | — | — | met | RTL and model | `logic` |
| logic_reset | ≤ 0 | 0 | — | — | met | RTL and model | `logic` |
| flow_setup_slack | ≥ 0 ns | 0.296 | — | — | met | routed controller | `flow` |
| flow_hold_slack | ≥ 0 ns | 0.2436 | — | — | met | routed controller | `flow` |
| flow_violations | ≤ 0 | 0 | — | — | met | routed controller | `flow` |
| standby_relock_hot | ≤ 3 us | — | 2.59 | — | met | model (tank extracted) | `model` |
| varactor_bias_pole | ≥ 0.95 | 0.99954 | 0.999401 | 0.999687 | met | schematic | `varactor_ac` |

CPU minutes of each command bench's ngspice runs at each corner (number of runs where more
than one):

| Bench | tt | ss | ff |
|---|---|---|---|
| `aac_sweep` | 27.8 (7) | 7.9 (2) | 8.0 (2) |
| `loop` | 12.8 | 12.7 | 14.3 |
| `model` | 10.2 | 10.3 | 8.7 |
| `pfd_cp` | 6.2 | 6.2 | 6.9 |
| `vco_noise` | 2.1 | 2.1 | 2.3 |
| `vco_tune` | 4.7 | 4.6 | 4.9 |
<!-- end of results -->

The drawn tank has its own configuration, `signoff/vco_tank.toml`. In the same run it ended in
SIGNOFF OPEN: DRC (Magic and the kit's KLayout deck) and LVS clean, the extracted top edge
`tank_high_edge` at 3.211, 3.094 and 3.341 GHz at tt, ss and ff (at least 3.075, and the project's
goal of 3.085 at ss met), the layout fault caught by LVS, and the wiring goal of 40 fF a side open
(the extraction's figure is 1390 fF over every net, about 250 fF a side on outp and outn). The
cell's area is 16953 µm².

The run of commit 3ccc3c0 took 41 minutes on an 8-core machine and 184.8 CPU minutes, of which the
ngspice runs of `signoff/daufrac.toml` took 152.7 for the rows and 10.5 for its three faults, and the
controller's flow about 12. Both configurations ended in SIGNOFF OPEN, with every failing item in
`signoff/pending`.

The plots are made by `make plots` and `make loop` at 3ccc3c0 and `make layout-plot`. Tuning at tt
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
of `tests/cases/` at tt, ss and ff, `make tune-check` compares the tuning runs' frequency reading
with 200 steps a cycle, `make crossings` runs the block benches at the crossings of the ranges, and
`make bank-sweep` simulates every band against the fitted bank. These are too long for CI, and
their results are recorded in `doc/design_notes.rst`. `make loop-full` runs the whole loop on
transistors from the preset to lock; it takes hours and has not been run on the present circuits. `python3 -m daufrac.results readme` and
`python3 -m daufrac.results datasheet` rewrite the results tables from the last sign-off run. `bash .ci/run` is what CI runs: it calls `make test`,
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
| `flow/` | the controller's OpenROAD flow script, design configuration and constraints |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, plots |
| `tests/` | pytest tests of the measurements and the model, the controller's cocotb and Icarus benches, faults, cases |
