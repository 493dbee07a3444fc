# daufrac

daufrac is an integer-N LC clock synthesizer IP for the fabric clock of a network-switch ASIC, in
SKY130 at 1.8 V ±5% from −40 to 105 °C. A 100 MHz reference is multiplied by 30 onto a 3.000 GHz LC
oscillator, and a CML divide-by-2 drives the 1.5 GHz differential fabric clock. The oscillator's
tail current is set by a threshold-referenced amplitude control (AAC), which holds the tank's
single-ended peak-to-peak swing at one NMOS threshold, the largest swing before the cross-coupled
pair enters triode.

```
 ref_clk ──────────────────────────► PFD ──► CP ──► LPF ──► vctrl ──┐
                                      ▲ fb                           ▼
   TSPC ÷15 ◄── CML→CMOS ◄──┬── CML ÷2 ◄──────── LC VCO (pair, bank, varactor, coil) ◄── AAC
                            └──► CML buffer ──► fclk_p/n 1.5 GHz
   bias (beta multiplier, vmid/R pump reference, preset ladder) ──► every analog block
```

This is the first cut: every analog block exists as transistors and the loop locks at the typical
corner. The controller, the loop model, the corners, the layout and the flow are not built yet, and
`signoff/pending` lists each of them.

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that fails stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | the closed loop at the typical corner, with its lock transient plot in `doc/plots/lock_tt.png` |
| `make test` | netlists from the xschem sources, the pytest tests and `signoff run signoff/daufrac.toml` |

Other targets: `make bench BENCH=vco_tune CORNER=ss` runs one bench at one corner, `make plots`
makes the tuning and lock plots, and `make loop-full` runs the whole loop on transistors from the
preset to lock (too long for CI). `bash .ci/run` is what CI runs: it installs the Python packages
of `requirements.txt` into `build/venv`, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | the levels above them: `vco`, `pll_analog`, `daufrac` |
| `benches/` | ngspice decks and command benches run by `signoff` |
| `daufrac/` | waveform measurements and the loop bench's runs (Python) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, plots |
| `tests/` | pytest tests of the measurements |
