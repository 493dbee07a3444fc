Design review
=============

The plan was reviewed before any design work, by reviewers who had only the specification and the
plan, and again later by reading the plan against the specification. Each finding below is a
failing case worked by hand. The table keeps the fix and the run that covers it. "Pending" names the
part that will bring the cover, and every pending item also stands in ``signoff/pending``.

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
     - ``vco_tune`` at ss and ff. The 50-step reading against 200 steps a cycle is
       ``make tune-check`` (``tune_check`` bench), recorded in the design notes.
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
     - ``vco_tune`` prints pushing.
   * - DR-12
     - The mismatch row ran at 27 °C, while the detector offset is largest against the swing at
       105 °C.
     - moderate
     - Mismatch row at 105 °C.
     - ``aac_sweep`` with five fixed-seed samples at 105 °C (``aac_optimum_mismatch``), which is
       not met (9.14 dB) and stands in ``signoff/pending``.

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
     - Pending with the layout.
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
     - ``vco_tune`` and ``vco_noise`` hold ``div2_cml``. The drawn tank's ``tank`` bench is pending
       with the layout.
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
