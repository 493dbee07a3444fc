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
signoff/daufrac.toml` (the clean-clone CI run of commit 4a41a18 on 2026-12-24). Each figure is the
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
| vco_low_edge | ≤ 2.925 GHz | 2.69511 | 2.55159 | 2.85334 | met | schematic (tank extracted) | `vco_tune` |
| vco_high_edge | ≥ 3.075 GHz | 3.20774 | 3.09082 | 3.33455 | met | schematic (tank extracted) | `vco_tune` |
| band_overlap | ≥ 30 % | 242.14 | 170.81 | 289.75 | met | schematic (tank extracted) | `vco_tune` |
| vco_phase_noise | ≤ -110 dBc/Hz | -120.89 (coil_q=10) | -119.32 (coil_q=10) | -120.51 (coil_q=10) | met | schematic (tank extracted) | `vco_noise` |
| aac_optimum | ≤ 1.5 dB | -0.11 (temp=105) | 0.93 (temp=-40) | 2.09 (temp=-40) | missed | schematic (tank extracted) | `aac_sweep` |
| aac_optimum_mismatch | ≤ 1.5 dB | 0.4 (temp=105 sample 1) | — | — | met | schematic (tank extracted) | `aac_sweep` |
| loop_bandwidth | 0.8 to 1.6 MHz | 1.0718 | 0.9169 | 1.3579 | met | model (tank extracted) | `model` |
| phase_margin | ≥ 50 deg | 60.933 | 61.137 | 62.664 | met | model (tank extracted) | `model` |
| jitter | ≤ 1.5 ps | — | 0.8886 | — | met | model (tank extracted) | `model` |
| jitter_stretch (stretch) | ≤ 1 ps | — | 0.8886 | — | met | model (tank extracted) | `model` |
| relock | ≤ 3 us | 1.45 | 2.29 | 2 | met | model (tank extracted) | `model` |
| reference_spur | ≤ -40 dBc | -81.69 | -80.18 | -82.28 | met | schematic (tank extracted) | `pfd_cp` |
| reference_spur_stretch (stretch) | ≤ -45 dBc | -81.69 | -80.18 | -82.28 | met | schematic (tank extracted) | `pfd_cp` |
| lock_typical | ≥ 1 | 1 | — | — | met | schematic (tank extracted) | `loop` |
| lock | ≥ 1 | 1 | 1 | 1 | met | schematic (tank extracted) | `loop` |
| model_agreement | ≤ 20 % | 9.894 | 4.519 | 14.089 | met | model against the transistors (every block, tank extracted) | `loop` |
| power | ≤ 40 mW | 20.057 | — | — | met | schematic (tank extracted) | `loop` |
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
| tap_fclk_shift | ≤ 5 ps | 0.126 | 0.164 | 0.069 | met | schematic | `tap` |
| tap_power | ≤ 3 mW | 0.865 | — | — | met | schematic | `tap` |
| standby_droop | ≤ 15 mV/ms | 0.6 | 3.9 | 2.55 | met | schematic (tank extracted) | `standby` |
| standby_relock_hot | ≤ 3 us | — | 2.29 | — | met | model (tank extracted) | `model` |
| varactor_bias_pole | ≥ 0.95 | 0.99954 | 0.999401 | 0.999687 | met | schematic | `varactor_ac` |
| bandwidth_cases_low (stretch) | ≥ 0.9 MHz | 1.0718 | 0.9169 | 1.1087 | met | model (tank extracted) | `model` |
| bandwidth_cases_high (stretch) | ≤ 1.4 MHz | 1.267 | 1.1412 | 1.3579 | met | model (tank extracted) | `model` |

CPU minutes of each command bench's ngspice runs at each corner (number of runs where more
than one), and each bench's cap: the time points of its longest run times the cost of a time
point of that kind of deck over the whole run (oscillator 1.22 ms, loop 18.16 ms, block 6.18 ms).

| Bench | tt | ss | ff | Oscillator steps, longest run | Cap, longest run | Measured, that run |
|---|---|---|---|---|---|---|
| `aac_sweep` | 34.5 (7) | 9.5 (2) | 9.6 (2) | 244919 | 5.0 | 4.8 |
| `loop` | 18.3 | 17.7 | 19.6 | 264950 | 17.4 | 19.6 |
| `model` | 13.4 | 13.0 | 11.1 | 558239 | 13.8 | 13.4 |
| `pfd_cp` | 4.6 | 4.4 | 5.6 | 121285 | 4.2 | 5.6 |
| `standby` | 0.1 | 0.1 | 0.4 | 613 | 0.0 | 0.4 |
| `tap` | 1.3 | 1.2 | 1.9 | 0 | 3.4 | 1.9 |
| `vco_noise` | 2.5 | 2.5 | 2.6 | 128001 | 2.6 | 2.5 |
| `vco_tune` | 2.5 | 2.4 | 2.8 | 115262 | 2.3 | 2.8 |
<!-- end of results -->

The drawn tank has its own configuration, `signoff/vco_tank.toml`. In the same run it ended in
SIGNOFF OPEN: DRC (Magic and the kit's KLayout deck) and LVS clean, the extracted top edge
`tank_high_edge` at 3.209, 3.091 and 3.335 GHz at tt, ss and ff (at least 3.075, and the project's
goal of 3.085 at ss met), the layout fault caught by LVS, and the wiring goal of 40 fF a side open
(the extraction's figure is 1390 fF over every net, about 250 fF a side on outp and outn). The
cell's area is 16953 µm².

The run of commit 4a41a18 took 32 minutes on an 8-core machine and 215.2 CPU minutes, of which the
ngspice runs of `signoff/daufrac.toml` took 181.7 for the rows and 4.0 for its four faults, and the
controller's flow, the builds, the logic bench and the tests the rest; its estimate on two cores is
108 minutes. The rows took 28 minutes and the faults 2.4, where the run of f9c7861 took 36 and 8
(236.2 CPU minutes, 45 minutes): the frequency reads of `vco_tune` and `pfd_cp` run at 25 steps a
cycle with the trapezoidal rule's warping taken out, `vco_tune`'s supply pushing is a make target,
`pfd_cp` holds its spur on a 0.6 µs lock, and the pump's standby fault is caught by the `standby`
bench in under a CPU minute instead of a rerun of the model bench. The longest chain is the `loop`
bench at ff, 14.6 minutes from its start to its end (its time-out is 30) and 19.6 CPU minutes. The
run is still over the 150 CPU minutes that the project allows, and the row `ci_cpu_minutes` in
`signoff/pending` carries it with the attempts to cut it. Both configurations ended in SIGNOFF OPEN,
with every failing item in `signoff/pending`.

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
`make pushing` gives the oscillator's supply pushing at tt, ss and ff, `make crossings` runs the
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
