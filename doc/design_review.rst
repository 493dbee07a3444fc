Design review
=============

The architecture as first written was reviewed before any design work, by reviewers who had only
the specification and the architecture. It was reviewed again against the specification, after the
changes for layout, standby and the model, and after the AAC's gears, the second output tap and the
drawn ÷2 were added. Each review finding is a failing case worked by hand, with nothing simulated.
The table keeps the fix and the run that covers it. "Pending" names the part that will bring the
cover, and every pending item also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 5-bit search keeps the band at or above the target, up to 1.22 steps away, and a varactor
       of 1.3 steps leaves about a third of targets at a rail with no flag.
     - serious
     - 6-bit bank of about 7.5 MHz steps, final count of the neighbouring code, 4096-cycle counts,
       varactor of at least 24 MHz at ss, CLOSE timeout with one retry and then ``cal_fail``.
     - ``vco_tune`` prints the steps and the overlap at tt, ss and ff. The cocotb case that sweeps
       the target across two band steps in twentieths of a step, and the unreachable-target case
       that raises ``cal_fail`` (``logic``).
   * - DR-2
     - At ss the MIM step grows and the varactor does not, so a 1.3-step varactor gives 12% overlap.
     - serious
     - Varactor range of three steps or more (DR-1).
     - ``vco_tune`` at ss (``band_overlap``).
   * - DR-3
     - Spreads added instead of multiplied leave the ss top edge at 3.066 GHz, and a coarse
       transient reads up to 0.13% low.
     - serious
     - Bank span of at least 2.78 to 3.25 GHz at tt.
     - ``vco_tune`` at ss and ff. Every frequency read against the same read at 200 steps a cycle is
       ``make step-check``, recorded in the design notes.
   * - DR-4
     - 1024-cycle counts at vmid ± 0.2 V read Kvco up to 42% wrong, away from the lock point.
     - serious
     - 16384-cycle counts at the five preset voltages, slope of the crossing segment.
     - ``rtl/gain_calibration.sv`` and ``model/calibration.py`` (same codes for the same counts,
       ``tests/test_model_calibration.py``), and the ``logic`` start-up cases at each corner's
       fitted parameters.
   * - DR-5
     - C3 loads C2 and the pump current goes as 1/(µR²) while R1 spreads, which costs phase margin
       and bandwidth at the resistor corners.
     - serious
     - Pump current as vmid across a res_high_po resistor of R1's width, filter R1 30 kΩ,
       C1 36 pF, C2 0.6 pF, R3 5 kΩ, C3 0.3 pF, 4-bit pump code.
     - ``pfd_cp`` prints the pump current per code, and ``model`` fits the filter at each corner
       and judges ``loop_bandwidth`` and ``phase_margin``.
   * - DR-6
     - The pair's sources sit near 1.1 V, so on the substrate its threshold carries 0.2 to 0.3 V
       of body effect that the detector does not share, and pfet_01v8 leaves no headroom at ss.
     - serious
     - Pair and upper detector in deep n-well, p-wells tied to their sources, lower detector and
       follower in pfet_01v8_lvt, detector bias about 0.65 V.
     - ``aac`` bench, and ``aac_sweep`` at tt, ss and ff at −40 and 105 °C, which prints the
       swing against the pair's threshold.
   * - DR-7
     - Lock on about 270 devices needs about 3 µs, which is 25 to 70 minutes a corner.
     - serious
     - Two-run loop bench if the first transistor run is over 30 minutes.
     - ``loop`` at tt, ss and ff: settling on a behavioural oscillator fitted to the transistors,
       then ten reference cycles on the whole transistor deck. CPU minutes in the README.
   * - DR-8
     - One phase-noise estimate of 4 minutes puts the whole run over 50 minutes.
     - serious
     - One estimate in a minute or less, six tail points in one transient.
     - ``vco_noise`` (one closed-loop transient of kicks and one .noise) and ``aac_sweep`` (six tail
       points in one transient), with their CPU minutes in the README.
   * - DR-9
     - After standby the filter has floated, the ÷15 starts at a random phase and the tail has
       drooped, which takes relock over 3 µs at ss.
     - serious
     - Relock row for standby up to 1 ms, ÷15 reset released on the ÷2 clock, fast-lock mode if
       the model shows more than 2.5 µs.
     - ``div15`` bench (release count) and the model's ``relock`` row, which starts from the
       measured release latency, the PFD in reset and 1 ms of measured droop.
   * - DR-10
     - A −100 dBc/Hz in-band floor alone integrates to 1.2 ps at ss.
     - moderate
     - In-band floor of −104 dBc/Hz or lower.
     - ``model`` at ss (``jitter``), with the pump, PFD and filter noise from .noise and a
       −150 dBc/Hz reference floor.
   * - DR-11
     - A varactor referred to the centre tap moves with vdd at about Kvco.
     - moderate
     - Varactor MIM-coupled and biased from a filtered reference.
     - ``make pushing`` (``pushing`` bench) prints it at tt, ss and ff, and the datasheet gives it.
   * - DR-12
     - The mismatch row ran at 27 °C, while the detector offset is largest against the swing at
       105 °C.
     - moderate
     - Mismatch row at 105 °C.
     - ``aac_sweep`` with five fixed-seed samples at 105 °C (``aac_optimum_mismatch``), met in the
       CI run of c5e7b7b (worst sample 0.40 dB).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - In standby the PFD keeps a stale UP from the running reference. On exit the first fb edge
       only clears it, and the loop sees nearly a full period of phase error.
     - serious
     - PFD enable that holds both flip-flops in reset in standby, released half a reference period
       before the first fb edge, with the pump enabled after it.
     - ``pfd`` bench (outputs stay low while disabled), ``loop`` (release sequence), the cocotb
       standby case, and the model's ``relock``, which starts with the PFD in reset and both
       flip-flops clear. The PFD also delays ref by about 0.9 ns so that the first fb edge after the
       divider's release lands near its reference edge.
   * - R2-2
     - A 1 MΩ varactor bias puts a pole at 0.35 MHz, so above it a third of Kvco is lost inside the
       loop band, which calibration and the model don't see.
     - serious
     - Bias resistor of 10 kΩ, so the pole lies at 19 MHz or more, over ten times the widest
       bandwidth.
     - ``varactor_ac`` (project row ``varactor_bias_pole``, and the circuit fault that returns the
       bias to 1 MΩ), and the model's Kvco from a vctrl step with its pole and zero.
   * - R2-3
     - With no drawn cell, the coverage rows pass on schematics while wiring of the bank and pair
       can pull the ss top edge below 3.075 GHz.
     - serious
     - One drawn cell of bank and pair with its own analog configuration, and the tuning rows run
       on its extracted netlist.
     - ``signoff/vco_tank.toml`` judges the drawn cell: DRC (Magic and the kit's KLayout deck), LVS
       (netgen), and the row ``tank_high_edge`` on the ``tank`` bench, which holds the extracted
       cell with the coil's pi model and the schematic varactor, AAC, bias and ÷2. The layout fault
       ``an_jog_missing`` cuts every bank unit after the first of a row off its bit's an line and
       must fail LVS. In ``signoff/daufrac.toml`` every bench that holds ``vco_tank`` simulates its
       extraction.
   * - R2-4
     - After a long standby the floating filter and the held tail voltage leak, so relock misses
       3 µs although the 1 ms row passes.
     - moderate
     - The controller relocks for about 10 µs every 1 ms of standby, buffer off.
     - ``rtl/daufrac_ctrl.sv`` refreshes the lock for 10 µs every 1 ms of standby with the buffer
       off (cocotb standby case). The model's ``relock`` takes the measured 1 ms droop of vctrl and
       the tail, and the circuit fault that gates the pump's dummy buffer in standby fails it at ss.
   * - R2-5
     - After calibration at one temperature end the loop runs at the other with codes held, where
       bandwidth and range are never checked.
     - moderate
     - The model calibrates at each temperature end and evaluates at the other, and fails if vctrl
       leaves 0.35 to 1.45 V.
     - ``model`` calibrates at −40 and at 105 °C and runs at the other end, and prints the Kvco ratio
       and the lock vctrl of each case.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - With codes held from calibration at one temperature end, the lock point slides along the
       varactor's bell-shaped C-V curve at the other, and Kvco falls or rises by a third, which takes
       the bandwidth out of its row.
     - serious
     - Kvco at the run lock point within 0.83 to 1.22 of its calibrated value, met in the circuit.
       The varactor is split into two tuning pairs on staggered biases, and a third pair on a
       temperature-tracking tap cancels part of the tank's drift.
     - ``model`` calibrates at each temperature end and runs at the other, and prints
       ``kvco_ratio_min`` and ``kvco_ratio_max`` with the bandwidth and margin of each case.
   * - R3-2
     - The tank bench had no ÷2 on the tank, whose inputs and tap wire add 20 to 40 fF a side at the
       ss top edge.
     - moderate
     - The ÷2 schematic with its estimated tap wire loads every oscillator bench.
     - ``vco_tune`` and ``vco_noise`` hold ``div2_cml``, and so does the drawn tank's ``tank`` bench
       (``signoff/vco_tank.toml``).
   * - R3-3
     - Kvco with 1 MHz modulation at three points and two temperatures costs up to 42 CPU minutes
       a corner.
     - moderate
     - A vctrl step at a settled point, read cycle by cycle, with the bias pole and zero fitted.
     - ``model`` (``kvco_dynamic_mhz_per_v``, ``bias_pole_mhz``, ``bias_zero_mhz``), with its CPU minutes in
       the README.
   * - R3-4
     - vctrl carries the whole varactor capacitance, 0.2 to 0.5 pF, not 0.15 pF, which lowers the
       second pole and the margin.
     - moderate
     - Measure the vctrl load at each corner and count it in the filter and the phase budget.
     - ``model`` prints ``vctrl_load_pf`` and uses it in the loop. The settling run's behavioural
       oscillator carries the measured load.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The AAC must be slow in lock, because on the extracted tank at tt its loop suppressed only
       10.6 dB at 1 MHz and its share of phase noise was −116.6 dBc/Hz, and fast for start-up and
       the benches. A gear that changes the amplifier's current moves its offset (a 4 to 8 µA change
       lowered the swing by 3.7%), so the lock gear walks the swing back with a time constant of
       about 1.6 µs after the benches have settled in the fast gear, which would cost 24 CPU minutes
       a sweep run to wait out. A gear that switches hold capacitance shares charge (55 pF at 0.65 V
       joined to 5.5 pF at 0.88 V gives 0.67 V), which sets the tail below its start current, and
       the oscillator stops at CLOSE. The lock detector is not running at CLOSE and would pass a
       488 ppm error anyway.
     - serious
     - Both gears share the amplifier's input stage and the whole hold capacitance, so they settle
       at one swing. The fast gear (``aac_fast`` high) only adds a wider output mirror and settles
       in about 0.3 µs, and the held node moves by 1 mV or less when it is released. Benches settle
       in the fast gear, release it and measure at once. A standby exit charges the tail gate from
       the hold node, which the lock gear would take about 10 µs to return, so the AAC runs its fast
       gear for about 0.3 µs after ``hold`` falls, while ``aac_fast`` stays low.
     - The ``aac`` bench prints the held node's step at the gear's release and the loop's unity-gain
       frequency in each gear. ``vco_noise`` and ``aac_sweep`` measure in the lock gear after
       settling in the fast gear. The controller's cocotb bench checks the gear in every state. The
       AAC's share lies 31.2, 36.2 and 13.8 dB under the pair, tail and coil at tt, ss and ff
       (``vco_noise``, clean-clone CI run of 4e571d3; 9.9 dB at ff before the set point moved).
   * - R4-2
     - At ÷8 the tap needs up to 7 ns of its own clock to stop, but the SLEEP phase of standby drops
       ``en_vco`` and ``en_div`` on the same edge. The tail discharges in a few ns and the tank decays
       in about 1 ns, so in about half of the standby entries the tap output freezes high for the whole
       standby, and at the first refresh it finishes its count on the edges of the starting
       oscillator. A restart or a reset leaves the tap no time at all to stop.
     - serious
     - The controller turns the tap off two reference cycles before ``en_vco`` and ``en_div`` fall,
       in standby and at a restart. The tap is turned on again only in LOCKED, with the output
       buffer, and stays off through the refresh relocks. After ``rst_n`` the tap output may stop at either
       level, which the datasheet states.
     - The ``tap`` bench disables the tap at the worst ÷8 count and stops the ÷2 20 ns later. In the
       CI run of 03ade79 the tap stops 8.5 ns after the strobe and the output ends low at tt, ss and
       ff, and an output left high would count in ``tap_count``. The controller's cocotb case
       ``tap`` checks that the off word's strobe comes at least two cycles before ``en_vco`` and
       ``en_div`` fall in standby and at a restart, and every closed-loop case checks the same.
   * - R4-3
     - The run of commit 3ccc3c0 took 184.8 CPU minutes. A tap bench and a divider bench of
       3 minutes a corner each would take it to 202.8, over the 200 CPU minutes that the whole run is
       held to, before the divider's DRC, LVS and fault, the extracted ÷2 in every oscillator bench
       and the tap in the loop's transistor cycles are added. ``loop`` and ``model`` already take 9 to
       14 CPU minutes a corner, and the run took 41 minutes on 8 cores against the 30 minutes that CI
       aims at.
     - serious
     - ``tap`` and ``div2_range`` simulate a few hundred nanoseconds without the oscillator, about
       1 CPU minute a corner. The loop's ten transistor cycles hold the tap disabled, and
       ``tap_fclk_shift`` covers it running. The CPU total and the wall time are restated from the
       run of each landing.
     - The CI time and the CPU minutes of each bench in the README. The ``tap`` bench took 0.9 to
       1.3 CPU minutes a corner in the run of 03ade79, and the loop's transistor cycles hold the tap
       off. That run took 263.3 CPU minutes, over the 200, and stands in ``signoff/pending``
       (``ci_cpu_minutes``).
   * - R4-4
     - The ÷2 schematic holds the tank-to-÷2 wire (5 fF a side) and its own output wires. Drawing
       the ÷2 would remove them from every bench, so the tank's top edge would read about 2.2 MHz
       high at ss, a quarter of its margin over the 3.085 GHz goal, and ``tank_high_edge`` and
       ``vco_high_edge`` would split because the ``tank`` bench keeps the schematic ÷2.
     - moderate
     - Wire estimates between cells sit in the SPICE level above, the tank-to-÷2 wire in ``vco`` and
       the ÷2's output wires to the buffer, the converter and the tap in ``pll_analog``. Drawing a
       cell removes only its own wiring. The ``tank`` bench loads the tank with the ÷2's extraction
       once it exists.
     - The wires between cells are in ``spice/vco.spice`` and ``spice/pll_analog.spice``, and the
       benches that build part of a level read them from it. ``vco_tune`` and ``tank`` agree on the
       top edge at ss (3.09145 GHz each in the run of 03ade79). The ÷2 is not drawn yet, so the
       ``tank`` bench still loads the tank with its schematic, which ``div2_cml_drawn`` in
       ``signoff/pending`` carries.
   * - R4-5
     - Ratio and enable re-timed bit by bit into the 1.5 GHz domain can arrive a fabric period
       apart. An enable written with ÷8 while the tap holds ÷2 starts it at ÷2 for 8 fabric periods,
       four periods of 1.333 ns before the first of 5.33 ns, and a change from ÷4 to ÷8 can pass
       through an unintended code for a whole cycle. Neither case breaks ``tap_glitch`` or
       ``tap_count``.
     - moderate
     - Ratio and enable as one word with a strobe. The controller toggles the strobe a reference
       cycle after it writes the word, and the tap re-times only the strobe and loads the word on it.
     - The ``tap`` bench enables the tap with a write whose bits arrive a fabric period apart, and
       prints the shortest half period of each change against the faster setting's (within 27 ps of
       it at every change and corner in the run of 03ade79). The fault ``tap_load_unqualified``,
       which loads the word without waiting for the strobe, is caught by ``tap_count``.

Fifth review
------------

One reviewer, given the specification, the changed architecture and the present design to read,
worked cases through the AAC's set point and lock gear, the CPU caps and the time-step rule, and the
drawn ÷2's row.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The first caps add up to 115 CPU minutes, but ``aac_sweep`` took 4.7 a run against 3 (52 over
       its 11 runs), ``loop`` about 13 a corner, the pump's standby fault reran ``model`` at ss, and
       the rest took 27, about 190 in all.
     - serious
     - Caps restated from each bench's time points and the run's cost of a point. Frequency reads at
       25 steps a cycle where ``make step-check`` shows every row within a tenth of its margin of the
       200-step read, settles shortened only from a run of the figure against the settle at the
       worst corner, the pump's fault on a short bench of standby droop.
     - The README's CPU table (measured minutes and caps per bench), ``.ci/run``'s two-core
       estimate, the step-check table and the settle runs in the design notes. The clean-clone CI
       run of 4a41a18 took 215.2 CPU minutes (236.2 at f9c7861) and 32 minutes on 8 cores, still
       over the 150, which ``ci_cpu_minutes`` in ``signoff/pending`` carries.
   * - R5-2
     - Half the lock mirror's current took the lock gear at ff and −40 °C from 52 to 26 kHz but the
       AAC's share only from 7.4 to 9.7 dB under the oscillator's own, so part of it is not shaped
       by the lock loop.
     - serious
     - Find the unshaped part and lower it at its source, then size the lock gear from the 10 dB
       line at ff and −40 °C with coil Q 12. Not done as such: the AAC's share scales with the tail
       gain df/dV at its set point, which is largest where the set point lies above the best (ff
       and −40 °C), and the set point moved to the best's low side instead (see R5-3).
     - ``aac_sweep`` and ``vco_noise`` in the clean-clone CI run of 4e571d3: the AAC's share lies 10.3
       dB under the oscillator's own at ff and −40 °C (lock gear 45.6 kHz, tail gain −102 MHz/V)
       and 13.8 dB in ``vco_noise`` at ff, 14.4 dB or more elsewhere. Met, without margin at ff and
       −40 °C; the share inside and outside the lock loop at half and quarter lock current was not
       printed.
   * - R5-3
     - The sweep's best lies at 1.033 Vth at ff and −40 °C and at 1.134 Vth at ss and −40 °C, while
       a set point at a fixed ratio to the threshold, biased from resistor-referenced currents, moves
       the other way.
     - serious
     - A set point that follows the best over process, stated in numbers at ff, tt and ss first.
       The law is in the design notes ("Set point over process"). The AAC's swing at ss and −40 °C
       had been read before its fast gear settled there; settled, it follows process with half the
       best's spread, and a set point from 2.6% over to 6.3% under the best at the corners' ends (8.9%
       under in one mismatch sample), where the penalty is least lopsided, meets the row everywhere. The controller's trim was not built.
     - ``aac_sweep`` in the clean-clone CI run of 4e571d3: ``aac_optimum`` −0.66 to 0.49 dB at tt, ss
       and ff at both temperature ends, ``aac_optimum_mismatch`` −0.13 to 0.96 dB; the crossings'
       ``aac`` bench (``make crossings``) in the design notes.
   * - R5-4
     - A slower lock gear hides an offset between the gears from the ``aac`` bench's 0.1 µs look.
     - serious
     - The offset read statically, within 1 mV at every corner and mismatch sample.
     - ``aac_sweep`` prints it at every corner's ends and mismatch sample, judged by the project's rows
       ``aac_gear_offset`` and ``aac_gear_offset_mismatch``; ``aac.sp`` prints it too. Missed: up to
       12.4 mV at ff and 105 °C in the run of 4e571d3, pending.
   * - R5-5
     - At ss and −40 °C with high resistance the bias gives 13.5 µA, where the schematic ÷2 and
       converter gave 83.7% duty at 3.12 GHz, inside the band search's range.
     - moderate
     - ``div2_range`` biases the drawn ÷2 from the real ``bias_beta`` at both temperature ends, and a
       project row holds the converter's duty and the ÷15's count at the bank's top.
     - Pending: ``div2_cml_drawn``.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - At ss, −40 °C and 1.71 V the tap's latch pass gates lost to their keepers, and ``sclk`` stayed
       low.
     - serious
     - Pass gates 1 µm wide, keepers 2 µm long.
     - ``tap`` at the crossings, and ``tap_write_margin``.
