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
     - ``vco_tune`` prints the steps and the overlap. The cocotb sweep across two band steps is
       pending with the controller.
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
     - ``vco_tune`` at ss and ff. The check against 200 steps a cycle is pending.
   * - DR-4
     - 1024-cycle counts at vmid ± 0.2 V read Kvco up to 42% wrong, away from the lock point.
     - serious
     - 16384-cycle counts at the five preset voltages, slope of the crossing segment.
     - Pending with the controller and the model.
   * - DR-5
     - C3 loads C2 and the pump current goes as 1/(µR²) while R1 spreads, which costs phase margin
       and bandwidth at the resistor corners.
     - serious
     - Pump current as vmid across a res_high_po resistor of R1's width, filter R1 30 kΩ,
       C1 36 pF, C2 0.6 pF, R3 5 kΩ, C3 0.3 pF, 4-bit pump code.
     - ``pfd_cp`` prints the pump current per code. The model's bandwidth and margin are pending.
   * - DR-6
     - The pair's sources sit near 1.1 V, so on the substrate its threshold carries 0.2 to 0.3 V
       of body effect that the detector does not share, and pfet_01v8 leaves no headroom at ss.
     - serious
     - Pair and upper detector in deep n-well, p-wells tied to their sources, lower detector and
       follower in pfet_01v8_lvt, detector bias about 0.65 V.
     - ``aac`` bench at tt. ``aac_sweep`` at every corner is pending.
   * - DR-7
     - Lock on about 270 devices needs about 3 µs, which is 25 to 70 minutes a corner.
     - serious
     - Two-run loop bench if the first transistor run is over 30 minutes.
     - ``loop`` at tt, with the full run's time in the README.
   * - DR-8
     - One phase-noise estimate of 4 minutes puts the whole run over 50 minutes.
     - serious
     - One estimate in a minute or less, six tail points in one transient.
     - CI time in the README. ``vco_noise`` and ``aac_sweep`` are pending.
   * - DR-9
     - After standby the filter has floated, the ÷15 starts at a random phase and the tail has
       drooped, which takes relock over 3 µs at ss.
     - serious
     - Relock row for standby up to 1 ms, ÷15 reset released on the ÷2 clock, fast-lock mode if
       the model shows more than 2.5 µs.
     - ``div15`` bench (release count). The model's relock is pending.
   * - DR-10
     - A −100 dBc/Hz in-band floor alone integrates to 1.2 ps at ss.
     - moderate
     - In-band floor of −104 dBc/Hz or lower.
     - Pending with the model's jitter.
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
     - ``aac_optimum_mismatch``, pending with ``aac_sweep``.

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
     - ``pfd`` bench (outputs stay low while disabled), ``loop`` (release sequence). The model's
       relock start with PFD state is pending.
   * - R2-2
     - A 1 MΩ varactor bias puts a pole at 0.35 MHz, so above it a third of Kvco is lost inside the
       loop band, which calibration and the model don't see.
     - serious
     - Bias resistor of about 50 kΩ, so the pole lies several times above the loop bandwidth.
     - ``varactor_ac`` (row ``varactor_bias_pole``). The model's frequency-dependent Kvco is pending.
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
     - Pending with the controller and the model.
   * - R2-5
     - After calibration at one temperature end the loop runs at the other with codes held, where
       bandwidth and range are never checked.
     - moderate
     - The model calibrates at each temperature end and evaluates at the other, and fails if vctrl
       leaves 0.35 to 1.45 V.
     - Pending with the model.
