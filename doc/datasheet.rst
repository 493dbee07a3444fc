daufrac datasheet
=================

daufrac multiplies a 100 MHz reference by 30 onto a 3.000 GHz LC oscillator and drives a 1.5 GHz
differential CML fabric clock. The oscillator's tail current is held by a threshold-referenced
amplitude control, so the tank's single-ended peak-to-peak swing equals the NMOS threshold of the
pair at every corner and band. The controller (``rtl/``, described in ``doc/controller.rst``) sets a
band code of 6 bits by counting, a pump code of 4 bits from the measured oscillator gain, detects
lock and holds the codes and the tail voltage in standby. Every analog block is transistors. The
pair, its tail and the switched bank are drawn as one cell, ``vco_tank``, and the benches simulate
its extraction; the other blocks are schematics with estimated wire loads.

Every figure names the run that made it, and says whether it comes from the model, the schematic
or the extracted layout. The oscillator's figures, tuning range included, come from the extracted
tank with the other blocks as schematics.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.8 V ±5% (1.71 to 1.89 V)
   * - Junction temperature
     - −40 to 105 °C
   * - Reference ``ref``
     - 100 MHz, CMOS levels, 50 ps edges through 100 Ω in every bench
   * - Output ``fclk_p``, ``fclk_n``
     - 1.5 GHz differential CML into 150 fF a side
   * - Coil
     - 1.5 nH differential, Q of 10 to 12 at 3 GHz (pi model, outside the drawn cell)

Every row is judged at three corners of process, supply, temperature and passives. The two
extremes pair slow transistors with the hot end, high resistance and high capacitance, and fast
transistors with the cold end, low resistance and low capacitance. The crossings of those ranges
are run once outside CI (``make crossings``), and their results are in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - Resistors and MIM
     - Coil Q
   * - tt
     - typical
     - 1.80
     - 27
     - typical
     - 11
   * - ss
     - slow
     - 1.71
     - 105
     - high
     - 10
   * - ff
     - fast
     - 1.89
     - −40
     - low
     - 12

Ports
-----

The IP is the analog part (``spice/pll_analog.spice``, wrapped by ``spice/daufrac.spice``) and its
controller (``rtl/daufrac_ctrl.sv``). The ASIC sees the ports below. The controller drives every
input of the analog part but ``ref``, ``vdd`` and ``vss``, and its fb input is the analog part's
``fb``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - ref_clk (analog ``ref``)
     - in
     - 100 MHz reference, which also clocks the controller
   * - rst_n
     - in
     - reset, active low, asserted asynchronously and released on ref_clk
   * - reg_address[4:0], reg_write_data[15:0], reg_write
     - in
     - register port, written at a rising edge of ref_clk while ``reg_write`` is high
   * - reg_read_data[15:0]
     - out
     - register addressed in the previous cycle
   * - locked, cal_fail
     - out
     - lock, and calibration failed (until a restart or a reset)
   * - fclk_p, fclk_n
     - out
     - 1.5 GHz CML fabric clock, on while ``locked``
   * - sclk
     - out
     - second output tap, CMOS clock at 750, 375 or 187.5 MHz into 200 fF, on while ``locked`` if
       enabled in the TAP register, low otherwise
   * - fb, vctrl
     - out
     - feedback clock and control voltage, test points
   * - vdd, vss
     - supply
     - 1.8 V ±5%

Inner ports of the analog part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 100 MHz reference, CMOS levels
   * - fclk_p, fclk_n
     - out
     - 1.5 GHz CML fabric clock, about 0.42 V single-ended swing into 150 fF at tt
   * - fb
     - out
     - 100 MHz feedback clock (test point and the controller's count input)
   * - vctrl
     - out
     - control voltage (test point)
   * - b0 .. b5
     - in
     - band code, b0 the LSB; a higher code tunes lower
   * - i0 .. i3
     - in
     - pump code; the pump current is 25 µA × (code + 1)
   * - p0 .. p4
     - in
     - one-hot preset of the filter to 0.35, 0.625, 0.9, 1.175 or 1.45 V (at 1.8 V); all low releases it
   * - en_bias, en_vco, en_div, en_buf
     - in
     - enables of the bias, the oscillator and its amplitude control, the dividers, the output buffer
   * - hold
     - in
     - standby: the tail voltage is held and the oscillator is off
   * - aac_fast
     - in
     - fast-settle gear of the amplitude control, high from VCO_ON to the end of gain calibration and
       low in lock and standby
   * - rst_b
     - in
     - ÷15 reset, released on the ÷2 clock; the first fb edge comes 15 ÷2 periods and 0.12 to
       0.62 ns (ss to tt) after the first ÷2 edge that samples it high
   * - en_pfd, en_cp
     - in
     - detector enable (held low, both flip-flops are in reset) and pump enable; the pump needs
       about 0.2 µs to start, so it is enabled first
   * - sclk
     - out
     - second output tap, rail-to-rail CMOS into 200 fF, low while the tap is off or ``en_div`` is
       low
   * - tap_en, tap_r0, tap_r1
     - in
     - tap word: enable, and ratio (tap_r1, tap_r0) 0 for ÷2, 1 for ÷4, 2 for ÷8 of the fabric
       clock (3 gives ÷8); loaded on a ``tap_stb`` edge
   * - tap_stb
     - in
     - each edge loads the tap word; the word must be steady from 10 ns before the edge to 30 ns
       after it
   * - vdd, vss
     - supply
     - 1.8 V ±5%


Registers
---------

Writes take effect at the rising edge that samples ``reg_write``. Reads return the register
addressed one cycle earlier. Addresses not listed read 0. Note that a write in the first two cycles
after ``rst_n`` rises is lost, because the reset synchroniser still holds the registers.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 64

   * - Address
     - Register
     - Access
     - Bits
   * - 0
     - CONTROL
     - read, write
     - 0 standby, 1 band override enable, 2 pump override enable, 3 restart (reads 0)
   * - 1
     - BAND_OVERRIDE
     - read, write
     - 5:0 band code, 32 after reset
   * - 2
     - ICP_OVERRIDE
     - read, write
     - 3:0 pump code, 7 after reset
   * - 3
     - STATUS
     - read
     - 2:0 state code, 3 locked, 4 loss of lock, 5 ``cal_fail``, 11:6 band, 15:12 pump code
   * - 4 .. 11
     - SEARCH_COUNT0 .. 7
     - read
     - counts of the last band search in the order counted: bits 5 to 0, code + 1, the code again
       (at code 63 the code again is in SEARCH_COUNT6 and SEARCH_COUNT7 reads 0); cleared when a
       search starts
   * - 12 .. 16
     - GAIN_COUNT0 .. 4
     - read
     - counts of the last gain calibration at ``p0`` .. ``p4``
   * - 17
     - TAP
     - read, write
     - 0 enable of ``sclk``, 2:1 ratio (0 for ÷2, 1 for ÷4, 2 for ÷8 of the fabric clock, 3 runs
       ÷8); 0 after reset

The tap runs only in LOCKED, with the output buffer, and is off in every other state, the refresh
relocks included. It comes on again in LOCKED after standby or a slip, because the register keeps
what was written. A new tap word goes to the tap at most once every 4 cycles, and a write in between
is sent when that time is up (only the latest one). Standby entry and restart stop the tap two cycles
before ``en_vco`` and ``en_div`` fall, which delays both by 1 to 3 cycles against a synthesizer
without the tap (``doc/controller.rst``, section Second tap).

An override drives its output at once. At the next calibration the band override skips the band
search and the pump override skips gain calibration, so with both set the controller goes from
VCO_ON to CLOSE. Restart returns to BIAS and clears ``cal_fail`` and loss of lock; the CONTROL bits
and the overrides are kept. The STATUS fields change with the outputs they describe.

Performance
-----------

The table gives every row of the specification, and the project's own rows, at tt, ss and ff. Each
figure is the worst at its corner; where a row holds over temperatures or mismatch samples, the case
is named. The worst margin is the distance from the limit at the corner where it is least, in the
row's unit. The source says where a figure comes from:

* schematic (tank extracted): transistor-level simulation in which the drawn tank is its
  capacitance-only extraction and every other block its schematic with estimated wire loads;
* extracted layout: the drawn tank's own configuration (``signoff/vco_tank.toml``);
* model: the sampled loop model, fitted at the corner to block simulations of the same netlists;
* RTL and model: the controller's cocotb bench closed around the model;
* routed controller: the controller after the kit's stock OpenROAD flow, timed on its own
  extraction.

Phase noise and jitter are estimates from simulated sensitivities and device noise, since ngspice
has no periodic noise analysis and its devices are silent in transient. The table is written by
``python3 -m daufrac.results datasheet`` from the clean-clone CI run of commit 1a9eb9f on
2026-12-25. There ``signoff/daufrac.toml`` ended in SIGNOFF OPEN, with ``aac_gear_offset`` and
``aac_gear_offset_mismatch`` missed and listed in ``signoff/pending``, and ``signoff/vco_tank.toml``
in SIGNOFF OPEN on its wiring goal. The flow rows run once and give the worst of the routed
controller's slow and fast corners.

.. results: written by daufrac/results.py from the last signoff run; do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 12 7 15 10

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Worst margin
     - Status
     - Source
     - Bench
   * - vco_low_edge
     - ≤ 2.925 GHz
     - 2.69531
     - 2.55152
     - 2.85332
     - 0.07168 GHz (ff)
     - met
     - schematic (tank extracted)
     - ``daufrac: vco_tune``
   * - vco_high_edge
     - ≥ 3.075 GHz
     - 3.20768
     - 3.09076
     - 3.33653
     - 0.01576 GHz (ss)
     - met
     - schematic (tank extracted)
     - ``daufrac: vco_tune``
   * - band_overlap
     - ≥ 30 %
     - 240.88
     - 173.19
     - 299.21
     - 143.2 % (ss)
     - met
     - schematic (tank extracted)
     - ``daufrac: vco_tune``
   * - vco_phase_noise
     - ≤ -110 dBc/Hz
     - -120.73 (coil_q=10)
     - -119.17 (coil_q=10)
     - -121.42 (coil_q=10)
     - 9.17 dBc/Hz (ss)
     - met
     - schematic (tank extracted)
     - ``daufrac: vco_noise``
   * - aac_optimum
     - ≤ 1.5 dB
     - -0.17 (temp=105)
     - -0.13 (temp=105)
     - 1.17 (temp=-40)
     - 0.33 dB (ff)
     - met
     - schematic (tank extracted)
     - ``daufrac: aac_sweep``
   * - aac_optimum_mismatch
     - ≤ 1.5 dB
     - 0.88 (temp=105 sample 1)
     - —
     - —
     - 0.62 dB (tt)
     - met
     - schematic (tank extracted)
     - ``daufrac: aac_sweep``
   * - loop_bandwidth
     - 0.8 to 1.6 MHz
     - 1.0779
     - 0.9627
     - 1.3643
     - 0.1627 MHz (ss)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - phase_margin
     - ≥ 50 deg
     - 60.979
     - 62.256
     - 62.644
     - 10.98 deg (tt)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - jitter
     - ≤ 1.5 ps
     - —
     - 0.8889
     - —
     - 0.6111 ps (ss)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - jitter_stretch (stretch)
     - ≤ 1 ps
     - —
     - 0.8889
     - —
     - 0.1111 ps (ss)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - relock
     - ≤ 3 us
     - 1.41
     - 2.18
     - 1.81
     - 0.82 us (ss)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - reference_spur
     - ≤ -40 dBc
     - -81.82
     - -80.33
     - -82.9
     - 40.33 dBc (ss)
     - met
     - schematic (tank extracted)
     - ``daufrac: pfd_cp``
   * - reference_spur_stretch (stretch)
     - ≤ -45 dBc
     - -81.82
     - -80.33
     - -82.9
     - 35.33 dBc (ss)
     - met
     - schematic (tank extracted)
     - ``daufrac: pfd_cp``
   * - lock_typical
     - ≥ 1
     - 1
     - —
     - —
     - 0 (tt)
     - met
     - schematic (tank extracted)
     - ``daufrac: loop``
   * - lock
     - ≥ 1
     - 1
     - 1
     - 1
     - 0 (tt)
     - met
     - schematic (tank extracted)
     - ``daufrac: loop``
   * - model_agreement
     - ≤ 20 %
     - 9.944
     - 7.083
     - 12.676
     - 7.324 % (ff)
     - met
     - model against the transistors (every block, tank extracted)
     - ``daufrac: loop``
   * - power
     - ≤ 40 mW
     - 20.1
     - —
     - —
     - 19.9 mW (tt)
     - met
     - schematic (tank extracted)
     - ``daufrac: loop``
   * - logic_bench
     - ≤ 0
     - 0
     - —
     - —
     - 0 (tt)
     - met
     - RTL and model
     - ``daufrac: logic``
   * - logic_cases
     - ≥ 6
     - 17
     - —
     - —
     - 11 (tt)
     - met
     - RTL and model
     - ``daufrac: logic``
   * - logic_reset
     - ≤ 0
     - 0
     - —
     - —
     - 0 (tt)
     - met
     - RTL and model
     - ``daufrac: logic``
   * - flow_setup_slack
     - ≥ 0 ns
     - 0.2114
     - —
     - —
     - 0.2114 ns (tt)
     - met
     - routed controller
     - ``daufrac: flow``
   * - flow_hold_slack
     - ≥ 0 ns
     - 0.2142
     - —
     - —
     - 0.2142 ns (tt)
     - met
     - routed controller
     - ``daufrac: flow``
   * - flow_violations
     - ≤ 0
     - 0
     - —
     - —
     - 0 (tt)
     - met
     - routed controller
     - ``daufrac: flow``
   * - tap_count
     - ≤ 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - met
     - schematic
     - ``daufrac: tap``
   * - tap_duty_low
     - ≥ 45 %
     - 48.6
     - 49.13
     - 47.97
     - 2.97 % (ff)
     - met
     - schematic
     - ``daufrac: tap``
   * - tap_duty_high
     - ≤ 55 %
     - 49.74
     - 50.02
     - 49.55
     - 4.98 % (ss)
     - met
     - schematic
     - ``daufrac: tap``
   * - tap_glitch
     - ≥ 600 ps
     - 648
     - 655.2
     - 639.6
     - 39.6 ps (ff)
     - met
     - schematic
     - ``daufrac: tap``
   * - tap_fclk_shift
     - ≤ 5 ps
     - 0.116
     - 0.164
     - 0.067
     - 4.836 ps (ss)
     - met
     - schematic
     - ``daufrac: tap``
   * - tap_power
     - ≤ 3 mW
     - 0.865
     - —
     - —
     - 2.135 mW (tt)
     - met
     - schematic
     - ``daufrac: tap``
   * - aac_gear_offset
     - -1 to 1 mV
     - 2.778 (temp=105)
     - 1.448 (temp=105)
     - 12.414 (temp=105)
     - -11.41 mV (ff)
     - missed
     - schematic (tank extracted)
     - ``daufrac: aac_sweep``
   * - aac_gear_offset_mismatch
     - -1 to 1 mV
     - 2.929 (temp=105 sample 4)
     - —
     - —
     - -1.929 mV (tt)
     - missed
     - schematic (tank extracted)
     - ``daufrac: aac_sweep``
   * - standby_droop
     - ≤ 15 mV/ms
     - 0.6
     - 3.9
     - 2.895
     - 11.1 mV/ms (ss)
     - met
     - schematic (tank extracted)
     - ``daufrac: standby``
   * - standby_relock_hot
     - ≤ 3 us
     - —
     - 2.18
     - —
     - 0.82 us (ss)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - varactor_bias_pole
     - ≥ 0.95
     - 0.99954
     - 0.999401
     - 0.999687
     - 0.0494 (ss)
     - met
     - schematic
     - ``daufrac: varactor_ac``
   * - tap_write_margin
     - ≥ 0.3 V
     - 0.843
     - 0.723
     - 0.856
     - 0.423 V (ss)
     - met
     - schematic
     - ``daufrac: tap``
   * - bandwidth_cases_low (stretch)
     - ≥ 0.9 MHz
     - 1.0779
     - 0.9627
     - 1.1064
     - 0.0627 MHz (ss)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - bandwidth_cases_high (stretch)
     - ≤ 1.4 MHz
     - 1.2626
     - 1.0658
     - 1.3643
     - 0.0357 MHz (ff)
     - met
     - model (tank extracted)
     - ``daufrac: model``
   * - tank_high_edge
     - ≥ 3.075 GHz
     - 3.20848
     - 3.0914
     - 3.33725
     - 0.0164 GHz (ss)
     - met
     - extracted layout
     - ``vco_tank: tank``

.. end of results

Loop noise and bandwidth by corner
----------------------------------

The model bench prints, at every corner, the jitter of each of the loop's own sources from 10 kHz
to 50 MHz and the in-band floor of the reference, PFD and pump. The floor is the flat L(f) that,
shaped by the closed loop as the reference is, gives the same phase variance as those three
sources. The oscillator's noise is measured at ss alone, where the specification holds the
jitter, so the whole jitter is given there. The bandwidth range covers every case that the model
evaluates (three lock points, calibration at one temperature end and run at the other, every count
rounding), and the project's goal keeps it within 0.9 to 1.4 MHz. The last rows come from the
``loop`` bench, whose run with every block on transistors starts at its own lock and takes a 100 ps
step of the reference's phase. The model's figures are from the CI runs of d93f32e, f9c7861 and
4a41a18, which read the same, and the loop bench's from the run of 4a41a18 (model, and schematic
with the tank extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - tt
     - ss
     - ff
   * - In-band floor (dBc/Hz)
     - −104.2
     - −101.4
     - −106.5
   * - Pump's L at 100 kHz (dBc/Hz)
     - −99.5
     - −97.4
     - −101.3
   * - Jitter from the pump (ps)
     - 0.675
     - 0.870
     - 0.549
   * - Jitter from the filter's resistors (ps)
     - 0.062
     - 0.087
     - 0.044
   * - Jitter from the reference (ps)
     - 0.105
     - 0.098
     - 0.113
   * - Jitter from the oscillator (ps)
     - —
     - 0.123
     - —
   * - Jitter, all sources (ps)
     - —
     - 0.889
     - —
   * - Bandwidth over the cases (MHz)
     - 1.072 to 1.267
     - 0.917 to 1.141
     - 1.109 to 1.358
   * - Phase margin, least (deg)
     - 60.9
     - 61.1
     - 62.7
   * - Transistor run's start against its lock (ppm)
     - 14.1
     - −0.8
     - 0.4
   * - Model against the transistors (%)
     - 9.9
     - 4.5
     - 14.1

The noise budget holds the in-band floor at −104 dBc/Hz, which ss misses by 2.6 dB. It stands in
``signoff/pending``.


Supply pushing
--------------

The oscillator's frequency against its supply at band 32 and the middle preset, from vdd × 0.95 to
vdd × 1.05 with the AAC closed, is 3.80, 4.32 and 3.78 MHz/V at tt, ss and ff (``make pushing`` at
commit 342f2f1, schematic with the tank extracted). The varactor is MIM-coupled to the tank and biased
from a filtered reference, so the figure is about a tenth of Kvco, and the loop takes supply
noise below its bandwidth out.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Contents
     - Current at tt
   * - Coil
     - ``coil_pi``
     - 1.5 nH differential pi model, Q = ``coil_q`` at 3 GHz, 60 fF per end (the kit has no coil)
     - 
   * - Oscillator core
     - ``vco_tank``
     - NMOS pair 256/0.15 µm in deep n-well, body on its sources; tail 128/0.3 µm
     - 3.5 mA (set by the AAC)
   * - Bank
     - ``vco_tank``
     - 6 binary bits of 3.70 µm MIM units and 10 µm switches (three 3.335 µm fingers each), 50 kΩ
       off-state pull-ups; fixed MIM 20.06 µm; LSB 20.6 fF per side (``vco_open``, extracted, tt)
     - 
   * - Varactor
     - ``vco_varactor``
     - two tuning pfet_01v8 pairs (W 28 and 34 µm) with n-wells on vctrl and gates MIM-coupled to
       the tank, biased through 10 kΩ from vvar and from a tap 0.53 V lower; a temperature pair with
       its n-well on vss on a tap that rises with temperature; a 90 µA tap string
     - 
   * - AAC
     - ``aac``
     - MIM-coupled NMOS upper and PMOS lvt lower peak detectors, PMOS lvt follower, symmetrical OTA
       with a 1/32 lock-gear mirror and a 4x fast-gear mirror, 11.3 pF hold capacitor, hold
       switches, restart timer
     - 43 µA
   * - PFD
     - ``pfd``
     - two dfrtp_1, reset with enable, outputs gated by the delayed reset; reset pulse 200 ps; ref
       delayed by 0.92 ns before its flip-flop, which centres the first error after the ÷15 release
     - with the pump, 0.35 mA
   * - Pump
     - ``cp``
     - current steering, replica loop of four units for up/down matching, unity-gain dummy buffer
       that stays on in standby and keeps the off switches at out, 4-bit DAC
     - 
   * - Filter
     - ``lpf``
     - R1 34 kΩ, C1 36 pF, C2 0.6 pF, R3 5 kΩ, C3 0.3 pF, preset ladder with transmission gates
     - 10 µA (35 µA during a preset)
   * - ÷2
     - ``div2_cml``
     - CML master-slave latches, lvt pairs, MIM-coupled clock inputs
     - 2.7 mA
   * - Converter
     - ``cml2cmos``
     - MIM-coupled self-biased inverters, matched copy stage, own NAND output
     - 0.2 mA
   * - ÷15
     - ``div15_tspc``
     - TSPC ÷3 then ÷5, nfet_01v8_lvt, two-stage reset synchroniser
     - 0.07 mA
   * - Buffer
     - ``outbuf_cml``
     - one CML stage, res_high_po loads
     - 2.85 mA
   * - Second tap
     - ``tap``
     - own converter, three TSPC ÷2 stages in a ripple chain, pass-gate selector, retiming
       flip-flop, strobe synchroniser and static word latches, NAND and inverter driver; 111
       transistors
     - 0.48 mA at ÷2 into 200 fF, 0.14 mA off
   * - Bias
     - ``bias_beta``
     - beta multiplier with a current-comparing start-up, 20 µA outputs, pump reference vmid/R with
       R matched to R1, varactor bias vvar from a PNP reference (1.34 V, −0.36 mV/°C at tt),
       filtered at 10 kHz and buffered
     - 0.21 mA

The block currents are from each block's own bench at tt (schematic): ``aac``, ``pfd``, ``cp``,
``lpf``, ``div2``, ``div15``, ``outbuf`` and ``bias``, and the tap's from the ``tap`` bench.

Drawn tank
----------

The pair, its tail and the bank are drawn in Magic by ``layout/vco_tank.tcl`` (``make layout``) as one
cell of 16953 µm². The pair is drawn as A B B A halves of 16 fingers of 8 µm in deep n-well, with an
n-well ring on vdd and a p-well tap ring on the pair's sources. The bank is an array of 10 by 12
places with a full ring of dummies. Each unit holds its Cp MIM, its switch and its Cn MIM, mirrored
about the switch, and bit k has 2^k units. The outp and outn straps run on met4 over the Cp and Cn
columns to buses below the array. The kit's KLayout deck and Magic find no DRC error, and netgen
matches the extraction to the schematic.

The benches simulate the capacitance-only extraction with the parallel fingers and units merged, as
LVS merges them. The drawing adds about 250 fF a side to outp and outn, most of it to the pair's
source node, across the fixed MIM's edge and to the units' own bottom plates. The fixed MIM and the
unit MIM were sized on the extracted tank (20.06 µm and 3.70 µm).

Band edges (``vco_tune``, varactor at its ends; extracted: clean-clone CI run of 4a41a18, read at
25 steps a cycle with the trapezoidal rule's warping taken out; schematic
of the same sizes without wiring: ``make plots`` runs at c5e7b7b for tt, and at 4f06ec7, before the
two-gear AAC, for ss and ff):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted low edge (GHz)
     - Extracted high edge (GHz)
     - Extracted overlap (%)
     - Schematic low edge (GHz)
     - Schematic high edge (GHz)
   * - tt
     - 2.695
     - 3.208
     - 242
     - 2.791
     - 3.529
   * - ss
     - 2.552
     - 3.091
     - 171
     - 2.632
     - 3.384
   * - ff
     - 2.853
     - 3.335
     - 290
     - 2.970
     - 3.697

The tank bench of ``signoff/vco_tank.toml`` holds the extracted high edge to 3.075 GHz at every
corner, and the project's goal to 3.085 GHz at ss.

The tuning curves and the layout are in the plots below.

Amplitude control
-----------------

The AAC holds the tank's single-ended peak-to-peak swing at one threshold of the pair: an NMOS peak
detector of the pair's own device and a PMOS lvt level shift compare the swing's top and bottom, and
a symmetrical OTA drives the held tail node on an 11.3 pF MIM capacitor. The OTA's output current
reaches the node through two mirrors. The lock gear, always on, mirrors 1/32 of the input branches
and gives a loop that crosses unity at tens of kHz, so that the AAC's own noise stays under the
oscillator's at 1 MHz. The fast gear adds a 4x mirror while ``aac_fast`` is high (start-up, band
search, gain calibration) and for about 0.3 µs after ``hold`` falls (restart timer). Only mirror
gates switch, so the hold node keeps its capacitance in both gears. The OTA's output reaches the
held node through a native NMOS, which stays on at 1.71 V, ss and −40 °C, where a standard one did
not; in standby a small
PMOS holds the OTA's output at vdd, so the switch stays off 0.9 V under its source.

Closed-loop figures with the AAC in its lock gear (clean-clone CI run of 4e571d3, schematic, tank
extracted; ``vco_noise`` with a coil Q of 10 at each corner's temperature): the AAC's share of phase
noise at 1 MHz against the pair, tail and coil together, and the lock gear's unity-gain frequency
with the loop broken at the amplifier's input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Phase noise at 1 MHz (dBc/Hz, ``vco_noise``)
     - −120.82
     - −119.29
     - −121.49
   * - AAC's share (dBc/Hz), margin (dB)
     - −152.8, 31.2
     - −156.5, 36.2
     - −136.0, 13.8
   * - Lock gear's unity gain (kHz)
     - 23.8
     - 13.1
     - 41.9
   * - Swing over the pair's threshold
     - 1.058
     - 1.087
     - 1.057

The penalty counts the tail transistor's slow (flicker) noise, which reaches the carrier through
the oscillator's frequency against tail current (df/dI). The sweep steps the tail from 0.55 to 1.65
times the AAC's own current (1.6 to 6.4 mA over the corners and temperature ends), where df/dI falls
from +21 to +26 MHz/mA to −18 to −24 MHz/mA and crosses zero between 0.9 and 1.1 times the AAC's
current at every corner, end and sample, so the AAC point and the best both sit near df/dI = 0
(clean-clone CI run of 1a9eb9f).

Set point against the best (``aac_sweep``, schematic with the tank extracted, at each corner and
both temperature ends, and the five mismatch samples at tt and 105 °C): the swing of the tail
sweep's best and the AAC's swing, both over the pair's threshold, their ratio, the penalty at 1 MHz,
the lock gear's unity gain, the AAC's own share of phase noise at 1 MHz and its margin under the
pair, tail and coil together, and the offset between the gears, read statically (the lock gear's
current at the fast gear's balance over its conductance). The table is written by
``python3 -m daufrac.results aac`` from the clean-clone CI run of commit 1a9eb9f.

.. aac set point: written by daufrac/results.py from the last signoff run; do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 11 9 9

   * - Corner
     - Best (Vth)
     - AAC (Vth)
     - AAC / best
     - Penalty (dB)
     - Lock gear (kHz)
     - AAC's share (dBc/Hz)
     - AAC margin (dB)
     - Gears' offset (mV)
   * - tt, -40 °C
     - 1.091
     - 1.079
     - 0.989
     - -0.39
     - 32.8
     - -142.7
     - 19.1
     - 0.60
   * - tt, 105 °C
     - 1.088
     - 1.047
     - 0.961
     - -0.17
     - 16.1
     - -158.7
     - 38.4
     - 2.78
   * - tt, 105 °C, 5 samples
     - 1.086 to 1.088
     - 0.996 to 1.084
     - 0.917 to 0.996
     - -0.23 to 0.88
     - 14.8 to 17.2
     - -143.9 to -133.6
     - 14.3 to 23.7
     - -1.89 to 2.93
   * - ss, -40 °C
     - 1.130
     - 1.096
     - 0.970
     - -0.52
     - 22.7
     - -157.8
     - 34.0
     - 1.24
   * - ss, 105 °C
     - 1.135
     - 1.086
     - 0.957
     - -0.13
     - 13.1
     - -156.5
     - 36.1
     - 1.45
   * - ff, -40 °C
     - 1.032
     - 1.061
     - 1.027
     - 1.17
     - 45.6
     - -132.2
     - 10.3
     - 0.34
   * - ff, 105 °C
     - 1.059
     - 1.000
     - 0.944
     - 0.21
     - 19.0
     - -137.9
     - 18.1
     - 12.41

.. end of aac set point


The ``aac`` bench (``make bench BENCH=aac CORNER=...``, schematic, tank extracted, runs at
c5e7b7b) steps the held node's current in each gear, releases the fast gear at
1.2 µs and holds and restarts the oscillator:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - AAC supply current (µA)
     - 42.6
     - 41.3
     - 42.7
   * - Fast gear: settling from ``en`` (µs), unity gain (MHz)
     - 0.43, 5.8
     - 0.52, —
     - 0.38, 7.3
   * - Held node's step at the fast gear's release (mV)
     - 0.20
     - 0.27
     - 0.14
   * - Lock gear: unity gain (kHz), walk after the release (mV/µs)
     - 45, 0.47
     - —, 2.3
     - 47, 0.05
   * - Hold: step at entry (mV), droop over 0.5 µs (mV)
     - 1.25, 0.0
     - 1.68, 0.0
     - 1.04, 0.0
   * - Restart: step (mV), resettled within 3 mV after (µs)
     - 13.6, 0.23
     - 4.3, 0.21
     - 14.2, 0.23

At ss the lock gear still walks the held node by 2.3 mV/µs after the release, which the bench's
slope readings take for the steps' answer: they read 1.7 MHz and 178 kHz, and they are left out.
The broken-loop figure of ``vco_noise`` above (13.1 kHz) stands for the lock gear there.

Start-up and lock
-----------------

The oscillator starts within 0.3 µs of ``en_vco`` at tt, ss and ff, and within about 0.6 µs at ss
and −40 °C (``make crossings``), with the hold node preset from the bias while ``en_vco`` and
``hold`` are both low. After a change of the band code the oscillator needs up to
0.3 µs to settle (bit 5), so the controller waits 2.56 µs after a band change and 5.12 µs after a
preset before it counts. The pump is enabled before the detector. The detector is released half a
reference period before the first fb edge, so that no stale UP from standby is compared. The
``loop`` bench follows this sequence, and the controller's release sequence is in
``doc/controller.rst``. Reset to lock takes 1.25 ms (cocotb bench on the model).

Standby and relock
------------------

In standby the controller holds the band and pump codes, turns off the oscillator, the dividers,
the pump and the detector, and holds the tail voltage on the AAC's 11.3 pF hold capacitor while the
filter floats. At the exit the tail gate is charged from the hold capacitor, so the AAC runs its fast
gear for about 0.3 µs after ``hold`` falls and then returns to the lock gear. Every 1 ms the loop is refreshed for 11 µs. On exit the release sequence above runs
from the held state. The specification's relock row (at most 3 µs to within 20 ppm) is judged on
the model, whose oscillator restart and 1 ms droops of vctrl and of the held tail voltage are
simulated on transistors at each corner by the ``model`` bench. The performance table gives it.

The ``relock`` bench (``make relock CORNER=tt``) shows the exit on transistors. Every block is
transistors, with the drawn tank extracted. The run starts in the controller's HOLD phase with the
codes that the band search and gain calibration give at the corner, the filter at its lock voltage
less 1 ms of droop and the held tail voltage less its own droop. The exit's control edges are the
controller's own, recorded from the RTL by the cocotb ``standby`` case and committed as
``tests/cases/standby_exit.json``. The logic bench fails if the RTL no longer produces them. A
noiseless tank does not start by itself, so a 50 ps pulse of 2 µA across the tank 1 ns after
``hold`` falls leaves about 30 µV on it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Band, pump code
     - 21, 8
     - 8, 9
     - 42, 9
   * - Held tail voltage at exit (V)
     - 0.875
     - 0.891
     - 0.866
   * - Droop in 1 ms: vctrl, tail (mV)
     - −0.08, −0.16
     - −3.6, −1.15
     - −1.47, −1.19
   * - Reference cycles from exit to rst_b release
     - 34
     - 34
     - 34
   * - Oscillator at rst_b release (ppm)
     - +335
     - +64
     - +91
   * - fb periods measured, count in each
     - 10, 30
     - 10, 30
     - 10, 30
   * - First phase error (ps)
     - +19.8
     - −300.8
     - −101.2
   * - Mean error, C1 move (ps, mV)
     - +250.9, +4.46
     - −13.0, −1.97
     - +157.7, +3.54
   * - Correction of the right sign
     - yes
     - yes
     - yes
   * - Model's worst relock (µs)
     - 1.63
     - 2.59
     - 2.07
   * - Model's first error over start phases (ps)
     - −295 to +367
     - −690 to −29
     - −169 to +493

Figures from ``make relock`` at tt, ss and ff (schematic, tank extracted) on the circuits of the
commit that adds the bench, 7.4 to 8.0 CPU minutes a corner. The model's figures come from the
parameter sets of ``tests/cases``, refitted on the same circuits.

The run covers the first ten reference cycles only, so the relock time itself is the model's,
which the table repeats beside the transistor run. The phase error ramps by about 54 ps a cycle in
these runs, because a transient of 25 steps a cycle shows the oscillator 0.53% slow. The
correction is therefore judged on the charge of the filter's integrating capacitor against the
mean phase error and the pump's net charge. The relock bench costs about 8 CPU minutes a corner and
is not part of the CI run, whose budget it would exceed at three corners.

Second output tap
-----------------

The tap gives ``sclk``, a rail-to-rail CMOS clock at the fabric clock divided by 2, 4 or 8
(750, 375 or 187.5 MHz), for a slower fabric domain. It sits on the CML ÷2's outputs beside the
output buffer and the converter of the feedback path, and it has its own converter, which runs
whenever the ÷2 runs. The ÷2 therefore carries the same load whether the tap runs or not, and the
fabric and feedback clocks do not move when it starts or changes ratio.

* The converter is a single-ended copy of the feedback path's converter, with the same input
  stage on the other ÷2 output as a load. Only its rising edges time the tap, so its duty cycle
  does not reach ``sclk``.
* Three TSPC ÷2 stages count in a ripple chain. At one clock edge of every eight all three stage
  outputs go low together (the all-low point).
* A selector of pass gates picks the stage, and a retiming flip-flop on the 1.5 GHz clock drives
  the output NAND and a 9/4 µm inverter into 200 fF. Every ``sclk`` edge therefore follows a clock
  edge, and every high and low time is a whole number of fabric periods.
* The controller sends enable and ratio as one word and toggles ``tap_stb`` one reference cycle
  later. The tap re-times only the strobe. A flip-flop on the falling edge of the last stage
  samples it in the middle of the count and has half a ÷8 period to settle, and the word is loaded
  into static latches in the first half of the next count. The new word takes effect at the next
  all-low point, so the old ratio ends with a whole high time and the new one starts with a whole
  low time.
* Each latch's pass gate (1 µm) writes over a keeper 2 µm long. A 1 is taken from an input of
  1.29 V at ss, −40 °C and 1.71 V, and a 0 from 0.72 V, so the write margin there is 0.42 V
  (0.72 V or more at tt, ss and ff).
* The tap stops within 8.5 ns of the strobe at the worst ÷8 count, inside the two reference cycles
  that the controller leaves before ``en_div`` falls. ``en_div`` low holds ``sclk`` low statically.
  After ``rst_n`` the ÷2 stops at once, so the last ``sclk`` pulse may be cut short.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (``tap`` bench)
     - tt
     - ss
     - ff
   * - Period errors over every ratio and change
     - 0
     - 0
     - 0
   * - Duty cycle at vdd/2 into 200 fF (%)
     - 48.60 to 49.74
     - 49.13 to 50.02
     - 47.97 to 49.55
   * - Shortest high or low time (ps)
     - 648.0
     - 655.2
     - 639.6
   * - Move of the fabric and feedback clock edges (ps)
     - 0.12
     - 0.16
     - 0.07
   * - Tap power at ÷2, tap off, ``en_div`` low
     - 0.87 mW, 0.25 mW, 0.2 µW
     - 0.78 mW, 0.22 mW, 2.4 µW
     - 0.96 mW, 0.28 mW, 0.02 µW
   * - Stop after the strobe at the worst ÷8 count (ns)
     - 8.54
     - 8.53
     - 8.53
   * - Latch write margin, nearer rail (V)
     - 0.84
     - 0.72
     - 0.86

Shortest half period through each change of ratio (ps), against the faster setting's half
period:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Change
     - tt
     - ss
     - ff
   * - ÷8 to ÷2, ÷2 to ÷4, ÷4 to ÷2, ÷2 to ÷8 (against 666.7)
     - 648.1 to 648.2
     - 655.2 to 655.4
     - 639.7
   * - ÷4 to ÷8, ÷8 to ÷4 (against 1333.3)
     - 1319.1 to 1319.2
     - 1332.0
     - 1309.2 to 1309.3
   * - off to ÷8, ÷8 to off (against 2666.7)
     - 2652.6 to 2652.7
     - 2665.6 to 2665.8
     - 2642.3 to 2642.6

The half periods sit up to 27 ps under the nominal ones because the retiming flip-flop's rising and
falling delays differ. The ``tap`` bench drives the ÷2 from a 3.000 GHz source through 100 Ω a
side, with the tank's single-ended swing set to 1.08 times the pair's threshold at the corner,
and loads it with the output buffer, the feedback converter, the tap and the wire estimates of
``spice/pll_analog.spice``. It enables the tap with a write whose bits arrive a fabric period
apart, runs at least 16 tap periods at each ratio (17 at ÷8, 22 at ÷4 and 42 at ÷2 in the steady
windows), passes through every change of ratio, and
disables the tap at the worst ÷8 count with the ÷2 stopped 20 ns later. Its supplies are ideal,
so the edge move comes through the ÷2's outputs alone. The loop bench's transistor cycles hold
the tap off, so the ``power`` row includes the tap's converter and counter but not its output.
Figures from the ``tap`` bench at tt, ss and ff (schematic) in the clean-clone CI run of 1a9eb9f,
1.1 to 1.4 CPU minutes a corner. At the four crossings of the ranges (the ``tap`` bench of ``make
crossings``, run on its own) the tap counts every ratio exactly, with duty cycles of 45.3 to 50.0%
and write margins of 0.42 to 0.86 V.

Controller implementation
-------------------------

The controller goes through the kit's stock OpenROAD flow (``flow/run.sh``, ``make flow``) and
the ``flow`` bench times the routed block at the slow and fast corners with a 5% derate. The
figures are in the performance table (rows ``flow_*``), and the floorplan, corners and constraints
in ``doc/controller.rst``, section Implementation.

Plots
-----

.. figure:: plots/tuning_tt.png

   Each band at both ends of vctrl at tt (``vco_tune``), extracted tank and schematic of the same
   sizes (``make plots`` at c5e7b7b).

.. figure:: plots/phase_noise_tt.png

   Estimated phase noise by source at tt with a coil Q of 10, AAC closed (``vco_noise``, tank
   extracted, ``make plots`` at c5e7b7b).

.. figure:: plots/lock_tt.png

   Settling run of the ``loop`` bench at tt: PFD, pump and filter on transistors, the oscillator
   and dividers fitted to the extracted tank's runs, with the reference's 100 ps phase step at
   2.6 µs (``make loop`` at c5e7b7b).

.. figure:: plots/layout.png

   Metal and MIM layers of the drawn tank (``make layout-plot``, from ``layout/vco_tank.tcl``).
