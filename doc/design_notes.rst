Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The entries are grouped by
block, in the order the blocks were built.

Oscillator tank
---------------

- The first-cut pair (W = 96 µm) had a small-signal loop gain of 1.5 at ss, code 63, 3.2 mA. The
  cause is the lower current efficiency at 105 °C. The pair was widened to 256 µm, which gives 1.94
  at 3.3 mA and 3.0 at 6 mA.
- The kit's deep n-well diode (``diode_pw2dn``) sets a series resistance of 900e-12 Ω, and every
  transient with it stops with "timestep too small". The diode is left out of ``vco_core``. It adds
  about 110 fF of common-mode capacitance on the pair's source node, which does not tune the tank.
- The bank's carries were uneven (1.44 LSB at code 31 to 32). The pull-up resistors' own
  capacitance and switches with many fingers loaded the two sides unequally. The fix is 50 kΩ
  pull-ups and identical single-finger units, 2^k of them for bit k, which brings the carry to
  about 1.15 LSB.
- The bank's Q was first read as about 100 because it included the fixed MIM. The switched part
  alone was 30, so the switch width went from 6 to 10 µm, for a Q of 43 at tt.
- The ff corner reached only 2.940 GHz at code 63. The band ends move by −6.1% and +6.7% between ss
  and ff at code 63, more than the ±4.5% of the plan. The unit MIM grew from 3.35 to 3.45 µm.
- The bank's 2^k units were written as 2^k instances, 63 switches in all, which made every oscillator
  run three times slower. The units of a bit are now one instance of each device. In the kit's models
  ``mult`` (switch) and ``MF`` (MIM) only scale the mismatch sigma. The instance's ``m``, which xschem
  writes from the same field, is what multiplies the device. The figures of ``vco_open`` did not change.

- After a bank bit changes, the oscillator takes up to 0.3 µs to settle. An off unit floats back to
  vdd through its 50 kΩ pull-ups, and an on unit of bit 5 discharges through them before its switch
  conducts (2^k × 1.3 ns). A tuning sweep in code order read code 32 40 MHz high after 30 ns. The
  sweep now runs in Gray order and waits longer after a high bit. Band search must wait as long.

Amplitude control
-----------------

- A PMOS-input amplifier was starved at ss and −40 °C, where v2 and v3 reach 1.1 V and leave 12 mV
  on its tail, and the swing read 11% high. The amplifier is now a symmetrical OTA with lvt NMOS
  inputs.
- The hold-to-tail switch of minimum standard devices was nearly off at ss and −40 °C. About 160 kΩ
  against the tail gate put a 2 MHz pole in the loop, which then ran in a limit cycle. A
  pfet_01v8_lvt of W = 2 µm fixes it and is hard off in standby.
- An lvt device in the amplifier-to-hold switch leaked 2 nA (0.4 mV/µs) in standby, because the
  amplifier output rails to vdd. It is now standard threshold with L = 1 µm.
- With en low the detector capacitors floated, so v1 could read a large swing and hold the tail off
  for 0.2 µs, and the hold node slewed from 0 V (1 µs start-up). Both are now preset while en is
  low, the hold node to the ib diode's voltage.
- Detectors of the pair's finger width (8 µm) gave a swing ratio of 0.88 at ss. Their current
  density sets their level shift, so they went back to 2 µm.

Phase detector and pump
-----------------------

- Plain mirrors mismatched by up to ±9% over 0.35 to 1.45 V, from DIBL and headroom. A replica
  branch and an amplifier (B) now set the PMOS current equal to the NMOS current at the voltage of
  out.
- The first replica amplifier sank its own tail current into pbias, so its injection changed when
  one input pair cut off (2.5% mismatch). It is now a symmetrical OTA with no net output current at
  balance.
- The dummy's buffer was first a five-transistor OTA with 60 to 100 mV of offset, since its native
  diode sat at the edge of saturation. It is now the same symmetrical OTA (15 mV).
- The flip-flops' reset-to-Q (147 ps) lay inside the output pulse, which gave 248 ps at tt and
  336 ps at ss. The outputs are gated by the delayed reset.
- A weak first stage (inv_1) shrank short pulses until they vanished, a dead zone. The output chain
  is now tapered.
- In the first closed loop the pump delivered several times its current, and vctrl swung between
  0.4 and 1.6 V. Each pump pulse moves out by up to 0.4 V on C2, and the replica amplifier chased
  those steps through pbias, which raised the PMOS current during the pulse. Both amplifiers now
  sense out through 200 kΩ and 2 pF (0.4 µs), so they act on its average only. The DC currents of
  the ``cp`` bench did not change.

Output buffer
-------------

- The tail's gate switch was NMOS only and stayed off at ss: with body effect its threshold (0.88 V)
  exceeds its gate drive (0.81 V). A PMOS was added to make it a transmission gate.
- Turn-on took 34 ns with an L = 0.5 µm mirror, because the 20 µA reference charges about 0.6 pF of
  tail gate. L = 0.3 µm brings it to 16 to 29 ns.

Divide-by-2 and converter
-------------------------

- The first latches (nfet_01v8) collapsed to no differential swing. At L = 0.15 µm the nfet_01v8
  threshold is near 0.73 V, so the pairs ran at a large overdrive and gm·R stayed below 1. The pairs
  are now nfet_01v8_lvt, 24 and 20 µm.
- At ss and 2.6 GHz the divider needed 100 mV of input, because the hold pair lost its state over
  the long half period. Widening the hold pair from 16 to 20 µm brought it to 80 mV.
- The converter's duty was 43.9%. The first inverter had a footer and the second did not, so their
  trip points differed (0.88 and 0.81 V). The second is now an exact copy of the first.
- With the kit's nand2 and inv_2 as output gates the duty was 45%, because their high-threshold
  pull-ups rise slowly. The output gates are now the cell's own, with a trimmed P/N ratio.
- With en low the cross-coupled pair sat at its balanced point and drew 12 µA. Its NMOS sources
  moved onto the switched foot node, which cuts this to under 1 nA.

Divide-by-15
------------

- fb rose on the first clk3 edge after release, because the reset state 111 goes to 001, where
  fb = NOT div5_0 is already high. fb is now NOR(div5_0, div5_1_b), high only in state 011.
- Asserting reset during a clk3 high phase left a 1.28 V, 300 ps runt on fb at ss. div5_1_b is now
  gated by the synchronised reset, which leaves a window of about 250 ps.

Filter and bias
---------------

- A 10 µA preset ladder has a 45 kΩ middle tap, which needs about 11 µs to settle 37 pF to 1 mV.
  The ladder now draws 35 µA while a preset is asserted, and a 10 µA hold divider runs otherwise.
- The gated ladder floated to vdd when idle, and the PMOS preset switches then leaked 45 nA into the
  filter (1 mV/µs at ff and 105 °C). The hold divider keeps the idle taps at vmid, so every off
  switch has at least 0.35 V of reverse gate drive, and the droop is now 4 µV/µs or less.
- The first start-up circuit sensed a voltage and held a false 1.5 µA state at ff, −40 °C, 1.71 V.
  It was replaced by one that compares currents.
- A stacked sink of 0.42/20 µm nfets failed at ss and 105 °C with "timestep too small". That bin has
  a negative Pclm there. A single 0.55/20 µm device replaced it.
- The pump reference's OTA had 31° of margin with 0.84 pF of compensation, now 3.6 pF (66° or more).
- The standard-threshold bypass switch of the vvar filter nearly missed at ss and −40 °C (vvar
  settled at 6.5 µs against an opening at 7.0 µs). LVT devices bring that to 2.9 µs.
- A 4 µm gate on the C1 preset switch gave 5.0 µs of settling at ss and −40 °C, now 3.9 µs at 8 µm.

Benches
-------

- With trap, the branch current of a 0 V source on a capacitive node carried a slowly decaying
  error (0.9% low for 20 µs). The bias bench senses currents across 1 kΩ resistors.
- A side run of ngspice without signoff's start-up file (``ngbehavior=hsa``) gave 3.26 mA where the
  bench gave 2.88 mA. Scratch runs copy that file.
- Vectors made with ``let`` are lost after ``reset``, so they are made inside a bench's loop.
- An integrator node that counts cycles of 3 GHz reaches thousands of volts, where reltol allows
  errors of whole cycles. The behavioural oscillator integrates only the excess over 3 GHz.
- ngspice repeats a time point in wrdata output where digital events settle, so the reader keeps the
  last row of each time.
- ngspice stopped with "timestep too small" at exactly a PWL or pulse breakpoint (2.06 µs in the
  tuning sweep, 133 ns at a reference edge), with any step size. Moving that breakpoint by 3 ps
  cleared it. The command benches now make their clock and control steps with smooth (tanh) sources,
  which set no breakpoints.
- ngspice checks ``.if`` blocks against the kit's model files and fails on an undefined parameter of
  an unused model, so the block-swap deck is a template that a script fills instead.
