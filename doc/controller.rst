Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/``, with ``daufrac_ctrl`` as its top. It runs
on the 100 MHz reference and brings the synthesizer from reset to lock: it turns on the bias and the
oscillator, searches the band, calibrates the pump code against the oscillator's gain, closes the
loop and watches it. It also holds the loop in standby, refreshes it every millisecond, and starts
and stops the second output tap. The reset ``rst_n`` is asserted asynchronously and released on the
reference clock through two flip-flops.

The oscillator is counted through the feedback clock ``fb`` (÷30, 100 MHz in lock). A 16-bit
counter in the fb domain counts in Gray code, and its word crosses into the reference domain
through two flip-flops. Every count is the difference of two samples taken a whole number of
reference cycles apart, so it carries one count of sampling error (count rounding).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Function
   * - ref_clk
     - in
     - 100 MHz reference, the controller's clock
   * - fb_clk
     - in
     - feedback clock, counted in its own domain
   * - rst_n
     - in
     - reset, active low, asynchronous assertion
   * - reg_address[4:0], reg_write_data[15:0], reg_write
     - in
     - register port, written at a rising edge of ref_clk while ``reg_write`` is high
   * - reg_read_data[15:0]
     - out
     - register addressed in the previous cycle
   * - band[5:0]
     - out
     - band code (``b0`` to ``b5``), a higher code tunes lower
   * - icp[3:0]
     - out
     - pump code (``i0`` to ``i3``), 25 µA × (code + 1)
   * - preset[4:0]
     - out
     - one-hot preset of the filter to ``p0`` .. ``p4``; all low releases it
   * - en_bias, en_vco, hold, en_div, rst_b, en_cp, en_buf
     - out
     - enables of the analog part, with the meaning of the datasheet's port table
   * - aac_fast
     - out
     - fast-settle gear of the amplitude control, high in VCO_ON, BAND_SEARCH and GAIN_CAL
   * - en_pfd
     - out
     - detector enable, the one output that changes on the falling edge of ref_clk
   * - locked
     - out
     - high in LOCKED
   * - cal_fail
     - out
     - calibration failed, until a restart or a reset
   * - tap_en, tap_ratio[1:0]
     - out
     - tap word: enable, and ratio 0 for ÷2, 1 for ÷4, 2 for ÷8 (3 runs ÷8); see Second tap
   * - tap_stb
     - out
     - toggles a cycle after each new tap word; the tap loads the word on either edge

Every output except ``en_pfd`` comes from a flip-flop on the rising edge of ref_clk. Every output is
low in reset, except ``band`` (32) and ``icp`` (7), which have no effect while the oscillator and the
pump are off.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 6 16 42 36

   * - Code
     - State
     - Outputs
     - Leaves
   * - 0
     - BIAS
     - ``en_bias``; after a restart the oscillator and dividers stay as they were until the tap has
       stopped
     - after 10 µs
   * - 1
     - VCO_ON
     - oscillator and dividers on, ``aac_fast``, band 32, preset ``p2``; ``rst_b`` low for the first
       1 µs
     - after 20 µs, to the first calibration step not overridden
   * - 2
     - BAND_SEARCH
     - ``aac_fast``, preset ``p2``, band under test
     - at the end of the search; ``cal_fail`` if the kept count misses the window
   * - 3
     - GAIN_CAL
     - ``aac_fast``, searched band, presets ``p0`` to ``p4`` in turn
     - when the pump code is set; ``cal_fail`` if the slope does not rise
   * - 4
     - CLOSE
     - ``aac_fast`` low, preset ``p2`` for 5.12 µs, then the release sequence below
     - at lock; at the 100 µs timeout one retry, then ``cal_fail``
   * - 5
     - LOCKED
     - pump, detector and output buffer on, ``locked`` high, the tap on if enabled
     - on standby, or on a slip, which sets loss of lock and recalibrates
   * - 6
     - STANDBY
     - ``hold`` high, every other enable but ``en_bias`` low, filter floating
     - when standby is released, through the release sequence
   * - 7
     - FAILED
     - ``en_bias`` and ``cal_fail``
     - only on restart or reset

The AAC runs in its fast gear while the oscillator starts and the calibrations count, and in its
lock gear from CLOSE on. ``aac_fast`` falls with the first outputs of CLOSE, 5.12 µs before the
preset is released, so the gear changes while the filter is still preset. It stays low through the
neighbour retry, in standby and in every refresh. The recalibration after a slip sets it again, and
so does VCO_ON after a restart.

Band search
~~~~~~~~~~~

The search runs at ``p2`` with counts of 4096 reference cycles against a target of 4096. Bits 5
down to 0 are tried in turn, and a bit is kept while its count is at least the target. The kept
code is then followed by two more counts, first of code + 1 and then of the code again, and code +
1 is kept only when it lies strictly nearer the target. A tie keeps the code, and at code 63 only
the code is counted again. The search fails when the kept band's count is more than 16 counts
from the target. Each count starts 2.56 µs after its band is applied, and the first of a search
5.12 µs after the preset. A search takes about 350 µs.

Gain calibration
~~~~~~~~~~~~~~~~

With the searched band, the filter is preset to ``p0`` .. ``p4`` in turn and each count of 16384
cycles starts 5.12 µs after its preset. The segment is the first ``j`` with
N\ :sub:`j` ≤ 16384 ≤ N\ :sub:`j+1`; where none brackets the target it is 0 below N\ :sub:`0` and 3
otherwise. From the slope dN = N\ :sub:`j+1` − N\ :sub:`j` the pump code is

    m = floor((1105 + dN) / (2 dN)), clamped to 1 .. 16,  icp = m − 1

found by repeated addition in up to 16 cycles, after one cycle that registers the slope. A slope
dN ≤ 0 fails. Calibration takes about
850 µs, so reset to lock takes about 1.25 ms.

Release sequence
~~~~~~~~~~~~~~~~

CLOSE and every exit from standby release the loop in the same order:

#. The preset is released, the pump is enabled, the oscillator and dividers run, and ``rst_b`` is
   held low. This lasts 32 cycles (0.32 µs), which covers the pump's 0.2 µs start and the
   oscillator's 0.3 µs restart.
#. ``rst_b`` rises just after a rising edge of ref_clk. The ÷15 leaves reset on the next ÷2 edge,
   so its first fb edge comes about one reference period later.
#. ``en_pfd`` rises on the falling edge that follows, half a period before that first fb edge is
   due. The detector is held in reset until then, so it holds no stale UP from standby.

When CLOSE does not lock within 100 µs of the release, the preset is applied again and the loop is
closed once more on the neighbouring band, the one on the other side of the target as the kept
band's count says. A second timeout, or a timeout with the band overridden, sets ``cal_fail``.

Lock detector
~~~~~~~~~~~~~

The detector counts fb in back-to-back windows of 256 reference cycles and adds up each window's
error against 256. Because each window starts on the sample that ended the last, the rounding of
the samples does not add up, and a sum of two counts is a real slip of one fb period. The first
window after the release only starts the count. Each window's error is registered at its end and
judged one cycle later.

* Lock is declared after 8 windows (20.5 µs) whose sum stays within one count. A loop that is off
  frequency by more than about 1000 ppm can't pass, so a loop held at a rail is not declared
  locked. Lock comes about 23 µs after the release.
* In LOCKED, a sum beyond one count is a slip. It sets the sticky loss-of-lock flag, drops
  ``locked`` and ``en_buf``, and starts a new calibration from the band search.

Standby
~~~~~~~

Standby is entered from LOCKED only. The detector is put in reset and the buffer and the tap are
turned off, then the pump, and two cycles later ``hold`` rises with ``en_vco``, ``en_div`` and
``rst_b`` low. That is two cycles after the strobe that stops the tap (see Second tap). Band, pump
code and the tail voltage are held and the filter floats. Every 100,000 cycles (1 ms) the loop is
refreshed: the release sequence runs with the buffer and the tap off, the loop stays closed for 1100
cycles, and the hold is entered again in the same order as on entry. A slip during a refresh sets
loss of lock. When standby is released during the hold, the release sequence starts at once; during
a refresh, the refresh carries on as the exit. Either way the controller waits in CLOSE for lock.

Second tap
~~~~~~~~~~

The tap divides the fabric clock by 2, 4 or 8 on its own 1.5 GHz clock. It takes enable and ratio
as one word and re-times only ``tap_stb``, loading the whole word on each strobe edge, so the word
must be settled before the strobe and steady while the tap samples it.

* The word follows the TAP register with its enable gated by the state: the tap runs in LOCKED
  only, with ``en_buf``, and is off in every other state, through the refresh relocks too. The
  register keeps what was written, so the tap comes on again in LOCKED after standby or a slip.
  The ratio goes out as written even while the tap is off.
* The word moves only at a rising edge, and ``tap_stb`` toggles exactly one cycle later. The word
  then holds for at least 3 cycles. A change asked for in that time is held, not queued: it goes out
  at the first cycle allowed, and only the latest one is sent. Three writes on consecutive cycles
  therefore send the first and the third, 4 cycles apart.
* Because of that hold, a tap write within 3 cycles of leaving LOCKED lets the tap run up to
  3 cycles longer than the buffer.
* Standby entry and restart send the word with enable low and wait until ``en_vco`` and ``en_div``
  fall at least 2 cycles after its strobe, because the tap needs up to 8.5 ns of its clock to
  stop at ÷8 and the ÷2 must still run. The wait is taken even when the tap is already off, so the
  sequence has one timing (below).
* ``rst_n`` stops everything at once, and the tap output may then stop at either level. After the
  reset the controller sends the word with enable low once more, so a tap that kept its word
  through the reset stops within 9 ns of the ÷2 starting again.

Cycles from the rising edge that takes the standby or restart write, with no tap write in the
3 cycles before:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - Standby
     - Restart
   * - ``en_buf`` and ``locked`` low, tap word off
     - 2
     - 2
   * - ``en_pfd`` low (falling edge)
     - 2.5
     - 2.5
   * - ``en_cp`` low
     - 3
     - 2
   * - ``tap_stb`` toggles, if the tap was on
     - 3
     - 3
   * - ``en_vco`` and ``en_div`` low
     - 5
     - 5
   * - ``hold`` high
     - 5
     - –

A restart also drops ``aac_fast``, ``rst_b`` and the preset at 2, and keeps ``en_vco`` and
``en_div`` low if they already were. A refresh ends in the standby order, and its hold is shortened
to match, so a refresh still comes every 100,000 cycles. A tap write in the 3 cycles before moves
the off word and everything after it by up to 3 cycles. The standby exit has no tap step, since the
tap stays off until LOCKED.

Registers
---------

The register map is in the datasheet, section Registers. The tap has its own register:

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 64

   * - Address
     - Register
     - Access
     - Bits
   * - 17
     - TAP
     - read, write
     - 0 enable, 2:1 ratio (0 for ÷2, 1 for ÷4, 2 for ÷8, 3 reserved and run as ÷8); 0 after reset

Timing notes for implementation
-------------------------------

* ``fb_clk`` is a second clock, asynchronous to ``ref_clk``. The only crossing is the registered
  Gray word of the fb counter into two flip-flops, so the two clocks can be declared asynchronous.
  The fb domain has its own two-flop reset synchroniser.
* ``en_pfd`` is launched on the falling edge of ``ref_clk`` from a rising-edge flip-flop, a
  half-period path by design.
* Only ``tap_stb`` crosses into the tap's clock domain. ``tap_en`` and ``tap_ratio`` hold for
  3 reference cycles after each strobe, so the tap samples them as static levels, and they are
  constrained like the other analog outputs.
* The slope of gain calibration and the lock detector's window error are registered, so that no
  subtraction feeds a decision in the same cycle. Each had missed setup at the slow corner by up
  to 1.6 ns after routing.

Implementation
--------------

``flow/run.sh`` takes the controller through the kit's stock OpenROAD flow (sky130hd) with the
constraints of ``flow/daufrac_ctrl.sdc``, and ``benches/flow.py`` times the routed layout one corner
at a time with a 5% derate on cells and nets. The kit's Liberty stops short of the supply range, so
the slow corner is ss at 100 °C and 1.60 V with the maximum RC extraction and the fast corner ff at
−40 °C and 1.95 V with the minimum. ``fb_clk`` is constrained at 8 ns, the top of every band divided
by 30 with margin.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 0.211
     - 1.864
   * - Hold slack (ns)
     - 0.553
     - 0.214
   * - Routing, DRC, antenna, slew and capacitance violations
     - 0
     - 0

The routed block has 4230 cells (without fill, tap and decap) in a core of 93,330 µm² at 38%
utilisation. Figures from ``signoff sim signoff/daufrac.toml flow`` with the second tap's controller
side, which took 7.7 minutes and 13.8 CPU minutes on an 8-core machine. Each CI run remakes them.
The final DRC check can find markers that detailed routing did not report: a first form of the tap
logic routed with one li1 marker (NS Metal) at a repair buffer's output, so we read the final count,
not the router's.

Verification
------------

The controller has an Icarus reset test (``tests/logic/reset_tb.sv``) and a cocotb bench
(``tests/logic/``) that closes it around ``model.plant.Plant``, cycle by cycle, with the band and
pump codes compared against ``model.calibration`` on the controller's own counts. ``benches/logic.py``
runs both. The reset test holds reset for 20 cycles and then checks every output bit at both edges
of 4000 cycles while every register is read in turn.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Checks
   * - start_up, each ``tests/cases/model_*.json``
     - reset to lock; band and pump code equal the model's from the same counts; lock held within
       20 ppm and inside the preset range
   * - unreachable_target, slow and fast
     - a tank that no band brings to the target ends the search at band 0 or 63 with ``cal_fail``
   * - target_sweep
     - the target moved over two band steps in twentieths; each point locks on the nearer band
   * - close_retry, locks and fails
     - a band moved out of reach times CLOSE out; the retry locks on the neighbour, or fails, with
       ``aac_fast`` low from the first CLOSE to the end
   * - aac_gear
     - ``aac_fast`` against the state and phase through start-up, standby with a refresh, a
       recalibration after a slip, a restart from LOCKED and a search that ends in ``cal_fail``; the
       gear is high in VCO_ON, BAND_SEARCH and GAIN_CAL only
   * - loss_of_lock
     - a six-step tank change in lock sets the sticky flag; restart clears it and locks again
   * - standby
     - codes held, a refresh every 1 ms with the buffer off, relock after exit within the model's
       worst relock; the exit's output changes equal the committed ``tests/cases/standby_exit.json``,
       which the ``relock`` bench replays on transistors
   * - overrides
     - overridden codes skip their calibration and reach the outputs
   * - reset_in_sequence
     - a reset in gain calibration returns to BIAS with the outputs off, and the next start locks
   * - search_arithmetic, gain_arithmetic
     - ``band_search`` and ``gain_calibration`` alone against ``model.calibration`` over 400
       random count sets each, with ties, clamps and failing slopes
   * - tap
     - every ratio written with the enable before it, after it and in the same write; three writes
       on consecutive cycles; the tap off before lock, in standby, through a refresh and after a
       slip, and on again in LOCKED after each; the stop order at standby entry with the tap on and
       just after a tap write, and at a restart with the tap on and off, cycle by cycle against the
       table of Second tap

Every closed-loop case also checks the sequence every cycle: the pump is on at least 0.2 µs before
the detector leaves reset, the detector leaves reset only on the falling edge after ``rst_b``
rises, no preset is applied with the pump on, nothing but the bias runs under ``hold``, the AAC's
fast gear is never on with the pump and changes only on the rising edge, the output buffer
follows ``locked``, and ``en_vco`` and ``en_div`` fall only when the harness's tap model has run
with enable low for 2 cycles. The model loads the word 9 ns after each strobe edge, which is the
tap cell's longest load (8.5 ns at the worst ÷8 count on the ``tap`` bench). In the ``tap`` case
each cycle is also checked against the register: the word moves only at a rising edge and to the
gated register word, as soon as the hold allows; the strobe follows one cycle after; the word holds
3 cycles after it; and the model runs the word of every strobe.

Results of ``benches/logic.py`` (``signoff sim signoff/daufrac.toml logic``) with the parameter
sets refitted on the extracted tank, with the second tap's controller side:

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Figure
     - Value
     - Run
   * - Reset to LOCKED
     - 1.25 ms at every set (tt: band 22, pump code 9; ss: 8, 9; ff: 42, 9; nominal: 30, 13)
     - cocotb, start_up
   * - Relock to 20 ppm after 0.97 ms of standby (nominal set)
     - 1.34 µs (model's worst 2.81 µs)
     - cocotb, standby
   * - Sweep points on the nearer band
     - 8 of 9, and at 26/20, where the two bands lie 0.06 count apart, the other one
     - cocotb, target_sweep
   * - Unknown output bits
     - 0
     - Icarus reset test
   * - Cases, failing cases
     - 17, 0
     - all, about 2.5 CPU minutes
