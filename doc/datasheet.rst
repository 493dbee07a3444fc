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

Ports of the analog part
------------------------

``spice/pll_analog.spice`` and ``spice/daufrac.spice``. The controller drives every input but
``ref``, ``vdd`` and ``vss``; its own ports and registers are in ``doc/controller.rst``.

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
   * - rst_b
     - in
     - ÷15 reset, released on the ÷2 clock; the first fb edge comes 15 ÷2 periods and 0.12 to
       0.62 ns (ss to tt) after the first ÷2 edge that samples it high
   * - en_pfd, en_cp
     - in
     - detector enable (held low, both flip-flops are in reset) and pump enable; the pump needs
       about 0.2 µs to start, so it is enabled first
   * - vdd, vss
     - supply
     - 1.8 V ±5%

Performance
-----------

The figures of every row of the specification at tt, ss and ff, with the run that made each, are in
the results table of the README, which is written from the last sign-off run. The loop figures come
from the model fitted to the blocks' simulations at the corner (the tank extracted, the other blocks
schematics), and jitter and phase noise are estimates.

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
     - MIM-coupled NMOS upper and PMOS lvt lower peak detectors, PMOS lvt follower, symmetrical OTA,
       5.5 pF hold capacitor and hold switches
     - 21 µA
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
     - R1 30 kΩ, C1 36 pF, C2 0.6 pF, R3 5 kΩ, C3 0.3 pF, preset ladder with transmission gates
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
   * - Bias
     - ``bias_beta``
     - beta multiplier with a current-comparing start-up, 20 µA outputs, pump reference vmid/R with
       R matched to R1, varactor bias vvar from a PNP reference (1.34 V, −0.36 mV/°C at tt),
       filtered at 10 kHz and buffered
     - 0.21 mA

The block currents are from each block's own bench at tt (schematic): ``aac``, ``pfd``, ``cp``,
``lpf``, ``div2``, ``div15``, ``outbuf`` and ``bias``.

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

Band edges (``vco_tune``, varactor at its ends; extracted: clean-clone CI run of da37414; schematic
of the same sizes without wiring: ``make plots`` runs at 4f06ec7):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted low edge (GHz)
     - Extracted high edge (GHz)
     - Extracted overlap (%)
     - Schematic low edge (GHz)
     - Schematic high edge (GHz)
   * - tt
     - 2.696
     - 3.211
     - 235
     - 2.792
     - 3.532
   * - ss
     - 2.552
     - 3.094
     - 189
     - 2.632
     - 3.384
   * - ff
     - 2.855
     - 3.341
     - 294
     - 2.970
     - 3.697

The tank bench of ``signoff/vco_tank.toml`` holds the extracted high edge to 3.075 GHz at every
corner, and the project's goal to 3.085 GHz at ss.

.. image:: plots/tuning_tt.png
.. image:: plots/layout.png

Start-up and lock
-----------------

The oscillator starts within 0.3 µs of ``en_vco``, with the hold node preset from the bias while
``en_vco`` is low. After a change of the band code the oscillator needs up to 0.3 µs to settle
(bit 5), so the controller waits 2.56 µs after a band change and 5.12 µs after a preset before it
counts. The pump is enabled before the detector. The detector is released half a reference period
before the first fb edge, so that no stale UP from standby is compared. The ``loop`` bench follows
this sequence, and the controller's release sequence is in ``doc/controller.rst``.
