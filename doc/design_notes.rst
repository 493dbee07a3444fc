Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The entries are grouped by
block, in the order the blocks were built.

Oscillator tank
---------------

- The first-cut pair (W = 96 µm) had a small-signal loop gain of 1.5 at ss, code 63, 3.2 mA. The
  cause is the lower current efficiency at 105 °C. The pair was widened to 256 µm, which gives 1.94
  at 3.3 mA and 3.0 at 6 mA.
- The kit's p-well to deep n-well diode sets a series resistance of 900e-12 Ω, and every
  transient with it stops with "timestep too small". The diode is left out of the tank's schematic,
  and Magic's extraction of the drawn tank does not produce it either. It adds
  about 110 fF of common-mode capacitance on the pair's source node, which does not tune the tank.
- The bank's carries were uneven (1.44 LSB at code 31 to 32). The pull-up resistors' own
  capacitance and switches with many fingers loaded the two sides unequally. The fix is 50 kΩ
  pull-ups and identical single-finger units, 2^k of them for bit k, which brings the carry to
  about 1.15 LSB.
- The bank's Q was first read as about 100 because it included the fixed MIM. The switched part
  alone was 30, so the switch width went from 6 to 10 µm, for a Q of 43 at tt.
- The ff corner reached only 2.940 GHz at code 63. The band ends move by −6.1% and +6.7% between ss
  and ff at code 63, more than the ±4.5% corner spread that the bank's span was sized for. The unit
  MIM grew from 3.35 to 3.45 µm.
- The bank's 2^k units were written as 2^k instances, 63 switches in all, which made every oscillator
  run three times slower. The units of a bit are now one instance of each device. In the kit's models
  ``mult`` (switch) and ``MF`` (MIM) only scale the mismatch sigma. The instance's ``m``, which xschem
  writes from the same field, is what multiplies the device. The figures of ``vco_open`` did not change.

- After a bank bit changes, the oscillator takes up to 0.3 µs to settle. An off unit floats back to
  vdd through its 50 kΩ pull-ups, and an on unit of bit 5 discharges through them before its switch
  conducts (2^k × 1.3 ns). A tuning sweep in code order read code 32 40 MHz high after 30 ns. The
  sweep now runs in Gray order and waits longer after a high bit. Band search must wait as long.

Drawn tank
----------

The pair, the tail and the bank are one cell, ``vco_tank``, drawn by ``layout/vco_tank.tcl``. The
benches simulate its capacitance-only extraction, written by the same script.

- The first extraction gave 2.77 GHz at ss, code 0, with the tail gate at the supply and 6 V of
  differential swing. The dummy MIMs' plates floated, so the DC operating point was singular and
  ngspice started the transient from a fallback solution. The dummies' plates are now joined and
  tied to vss.
- With the dummies tied, the extracted tank reached 2.486 to 2.904 GHz at ss and 2.781 to 3.156 GHz
  at ff, against 2.559 to 3.117 GHz and 2.882 to 3.418 GHz for the schematic. The top edge fell about
  three times as far as the bottom one. Two causes were found in the extraction:

  - about 250 fF on each of outp and outn, against the 10 fF of the old wire estimate: 57 fF to the
    pair's own source node (the p-well under the drain strips and the interleaved source metal),
    77 fF across to the other side (45 fF of it the fixed MIM's edge), 80 fF to the unit's own
    bottom plate beside the MIM, and 20 to 40 fF to vss;
  - about 3.5 fF between ap and an of every unit, plus 1.3 fF to vss, which adds some 5 fF to the
    capacitance of an off unit and about 300 fF a side at code 0.

  Fixes tried, in order:

  1. The ap and an lines that join a bit's units ran under the other side's plate. They now run
     under their own plate and cross the other plate's width in the channel between rows. This cut
     ap to an from 3.9 to 3.5 fF a unit only. A single unit extracted alone shows 2.0 fF across its
     three-finger switch, from the facing source and drain strips, which stays.
  2. The outn straps were on met5, 1.6 µm wide. They are now met4 like outp, with a via4 to the
     outn bus at their ends, which cut outn to vss from 42 to 27 fF.
  3. The unit MIM grew from 3.45 to 3.70 µm, which gives the switched range back what the off
     capacitance took, and the fixed MIM shrank from 22.86 to 20.06 µm, which hands the wiring its
     share of the fixed capacitance. The extracted tank now reaches 2.552 to 3.094 GHz at ss and
     2.855 to 3.341 GHz at ff (tank bench).

  The project's goal of 40 fF of wiring a side (``signoff/vco_tank.toml``) stays unmet. The figure
  that the extraction reports, 1390 fF, sums every net of the cell.
- Magic lists every finger and every MIM unit of the drawing as its own device, 534 in all, and the
  oscillator runs took 3.7 times as long as on the schematic (tank bench at ss: 3.1 against
  0.85 CPU minutes). ``daufrac.netlist`` merges the parallel fingers into one transistor of nf
  fingers and the parallel units into one MIM of m units, and drops the dummies whose plates are
  joined, as LVS does. The merged netlist has 46 devices, gives the same band edges within 2 MHz, and
  runs in 0.91 minutes. It is the netlist that the configurations name as the cell's extraction,
  and LVS checks it against the schematic.
- The loop bench's model error at ss read 6.0% in one CI run and 28.6% in the next on the same
  drawing (limit 20%). Magic lists the extracted devices and capacitors in an order that changes
  from run to run, and the order moves ngspice's rounding enough to change the ten reference cycles
  on transistors. ``daufrac.netlist`` now writes every device and capacitor sorted, so one drawing
  gives one netlist (4.8% at ss with it). The comparison's sensitivity to rounding is not mended.
- On the extracted tank the estimated phase noise at tt rose from −120.4 to −115.1 dBc/Hz (coil
  Q 10). The amplitude control's share rose from −143.7 to −116.6 dBc/Hz, because the source node's
  coupling to outp and outn makes the frequency follow the tail current more closely. The row
  (−110 dBc/Hz) still holds. The AAC rows of the tail-current sweep are pending.

Varactor and its bias
---------------------

- A 1 MΩ varactor bias put a pole and zero at 0.35 and 0.53 MHz, inside the loop band, so the loop
  saw a third less Kvco than calibration counted. The bias resistors are now 7.5 to 10 kΩ, which puts
  the pole at 19 MHz or more (``varactor_ac`` reads 24 to 62 MHz at tt).
- With the codes held from calibration at one temperature end, the single varactor pair's lock point
  slid along its bell-shaped C-V curve at the other, and Kvco at the lock point changed by a factor of
  0.5 to 2.6. The varactor is now two tuning pairs whose n-wells are on vctrl and whose gates sit on
  taps 0.53 V apart, so their C-V steps overlap into one nearly straight curve, and a third pair with
  its n-well on vss on a tap that rises with temperature. Its capacitance falls about 22 fF a side from
  −40 to 105 °C while the rest of the tank's rises, so the lock point moves less. The model's
  calibrated-to-run Kvco ratio is now 0.92 to 1.09 at the three corners.
- vvar was a filtered divider of vdd, so it moved with the supply and carried no temperature slope.
  It is now a PNP and beta-multiplier reference (vraw, about −0.3 mV/°C) scaled by a gain loop to
  1.34 V at tt with −0.36 mV/°C, filtered at 10 kHz and buffered by a follower that also drives the
  varactor's tap string (90 µA). A bypass shorts the filter for the first microseconds after en.
- The varactor's two tuning pairs load vctrl with 0.33 to 0.38 pF at the lock point over the corners,
  not 0.2 pF. The model and the settling run's behavioural oscillator use the value measured at the
  corner.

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
- Not met: with five fixed-seed mismatch samples at tt and 105 °C, the phase noise at the AAC point
  is up to 9.14 dB above the best of the tail sweep (``aac_optimum_mismatch``, four samples of five
  out, limit 1.5 dB). The sweep's frequency against tail current is nearly the same in every sample,
  with a null of df/dI near a swing of 1.004 Vth. The detectors' threshold mismatch (10 to 38 mV on
  the 2 µm devices) moves the AAC's swing by −7.1 to +4.9%, where df/dV of the held node reaches
  ±90 MHz/V against −7 at the nominal, so the error amplifier's own noise reaches the carrier. The
  nominal passes only because it sits near the null.
- Six attempts were made, each an ``aac_sweep`` run at tt and 105 °C with the five samples (worst
  sample, then nominal, in dB). From the first, the detector chain was eight times wider at the same
  current densities (W = 16 µm in 2 µm fingers, 16 µA, 28 µm MIM couplers) and the amplifier's input
  pair 8/2 µm in weak inversion. The later ones trimmed the reference follower M6 to put the nominal
  swing on the null.

  =================================================================== ======= =======
  Attempt                                                             samples nominal
  =================================================================== ======= =======
  design kept                                                         9.14    −0.17
  1: detectors 8×, amplifier 8/2 µm on 4 µA, M6 25 µA                 3.58    1.80
  2: M6 28 µA                                                         2.73    0.94
  3: M6 35 µA, amplifier tail 8 µA                                    4.75    2.26
  4: M6 20 µA (stopped after the held runs, swing 1.053 to 1.083 Vth) —       —
  5: M6 30 µA (stopped after two runs)                                1.84    −0.07
  6: M6 29 µA                                                         1.20    −0.11
  =================================================================== ======= =======

- The kept design also misses ``aac_optimum`` at ff: 1.59 dB at −40 °C and 2.07 dB at 105 °C, with
  the swing at 1.005 and 0.975 Vth and df/dV at −39 and +29 MHz/V. At tt and ss it reads −0.88 to
  −0.17 dB. Both rows stand in ``signoff/pending``.
- Attempt 6 met the mismatch row, and ``aac_optimum`` at ff (1.36 and 1.35 dB), but it was not
  kept. Its 8 µA amplifier tail lowered the swing by about 3.7%, which the M6 trim restores at 105 °C
  only, so ``aac_optimum`` read 2.44 dB at tt and −40 °C (the kept design reads −0.42 dB there). Its
  faster loop rang after a restart at ff, where the frequency still moved by 200 ppm 0.45 µs after
  the hold was released, so the model bench could not read a restart time there, and the restart at
  ss took 0.30 µs instead of 0.18 µs. The wider detectors also took 13 MHz off the tank's top edge
  at tt. Both rows stay in ``signoff/pending`` with the kept design's figures. A setpoint that tracks
  the null over temperature and process, or an amplifier quiet enough at 1 MHz that the null does
  not matter, is the next step.
- At the crossings the swing is 0.939 Vth at ff, 105 °C and 1.71 V, and 1.048 to 1.050 Vth at ss
  with −40 °C or low resistance, against 0.986 to 1.040 at the three corners. ff_hot_low is past the
  ±5% window, and stands in ``signoff/pending``.

Amplitude control in two gears
------------------------------

The single-loop AAC above had a unity-gain frequency of about 3.4 MHz. On the extracted tank its
loop suppression at 1 MHz was only −10.6 dB, and its own noise, integrated on the 5.4 pF hold
capacitor, reached the carrier through the tail at 56.6 MHz/V: −116.6 dBc/Hz at tt, the largest
source. ``aac_optimum`` missed at every corner (up to 6.83 dB at ff and 105 °C) and
``aac_optimum_mismatch`` by up to 11.95 dB. The AAC now has a lock gear and a fast gear.

- Both gears share the detectors, the amplifier's input stage and the whole hold capacitance. The
  lock gear is a mirror of 1/32 of the input branches into the hold node (M49 to M52, about 60 nA)
  and is always on. The fast gear adds the 4x mirror (M17 to M20) while ``aac_fast`` is high. The
  gear switches only the mirrors' gates (M44 to M48), so no capacitance joins or leaves the hold
  node.
- The first lock gear kept the 5.4 pF hold capacitor. Its unity-gain frequency was 44 kHz at tt, but
  the AAC's share was still −128.1 dBc/Hz, 7.1 dB under the pair, tail and coil together against
  the 10 dB wanted. Half of it was the thermal noise of the tail switch M24 (2/0.35 µm, about
  5 kΩ), whose noise voltage reaches the tail gate unfiltered, and a third the lock mirror's NMOS
  half, which ran in weak inversion. M24 is now 32 µm wide (about 0.35 kΩ), the lock mirror's NMOS
  devices are long and narrow and run in strong inversion, and the hold capacitor is 11.3 pF (six
  30 µm MIM units), which halves the lock gear's noise voltage for its bandwidth.
- A 0.42/20 µm NMOS in the lock mirror carried 80 µA at 0.36 V of gate drive in the mismatch
  samples at ss and 105 °C, and the oscillator's operating point failed at ss and −40 °C. That bin
  has a negative Pclm there (see "Filter and bias"). The devices are 0.55/20 µm.
- Within the 70 ns that the phase-noise benches watch the hold node, the lock gear's NMOS half has
  not answered (its mirror node has a time constant near 1 µs), so a fit of the hold node's response
  read the unity-gain frequency from 1 to 17 kHz depending on the window. The benches now break the
  loop instead: the amplifier's transconductance from v3 − v2 to its output current comes from an AC
  run of the noise deck at 10 kHz, and the detectors' gain from the hold node to v3 − v2 and the
  hold capacitance from the transient. The ``aac`` bench reads both gears directly, over 0.5 µs.
- At 6x with 6/2 µm NMOS mirror devices, the fast gear balanced where its own mirrors' drain
  voltages left it, and the lock gear then walked the hold node by 0.7 mV/µs towards its own
  balance. The fast NMOS devices are now 1.5/2 µm, so their gate sits near the hold node's voltage
  and both gears see the same drain voltages. The 6x gear also rang at 7 MHz, which left the swing
  of ``vco_tune`` ±6% from code to code after 60 ns. At 4x it settles without ringing.
- With the lock gear alone, a restart from standby lost 18 mV of the hold node at tt (12% of the
  tail current) to the tail gate, which is charged from the hold node when the tail switch closes.
  The lock gear would take about 10 µs to return it, and the relock would start about 300 ppm off.
  A 7.5 µm MIM from the hold node to ``tail_on`` cancelled the step at the exit but moved 18.7 mV to
  the entry. A replica of the tail gate across the switch only added capacitance once the switch
  joined the nodes: 64 to 128 µm replicas made the exit step 23 to 27 mV. The charge has to come
  from the supply, so the AAC runs its fast gear for about 0.3 µs after ``hold`` falls (timer C12
  on 0.5 µA, gear logic M54 to M65). The hold node then ends within 0.6 mV (tt), 1.8 mV (ss) and
  1.2 mV (ff) of its value before standby. The controller's ``aac_fast`` stays low in standby and
  at every refresh.
- With the AAC quiet, the sweep's best lay at 1.09 Vth at tt and both temperatures, while the AAC
  held 1.01. The swing is the upper detector's gate-source voltage plus the lower detector's level
  shift less the follower M12's, so M12's current sets it. Upper detectors of 4/0.3 µm, tried for
  mismatch, no longer shared the pair's threshold and its temperature slope: the swing fell by 10%
  from −40 to 105 °C, and a mismatch sample at 1.148 Vth read 18.09 dB. The upper detector is again
  the pair's device, now four 2/0.15 µm fingers (4.5 mV of threshold mismatch against 11 mV for one
  finger), and M12 has fingers of the lower detector's width.
- The remaining miss is ``aac_optimum`` at ff and −40 °C. Over process the sweep's best moves the
  other way from the AAC's swing: at −40 °C it lies at 1.033 Vth at ff and 1.134 Vth at ss, while the
  AAC holds 1.071 and 1.054. Above the best the tail's slow noise grows fast through df/dI (−147 MHz/V
  at ff and −40 °C), below it slowly. A swing that follows the best over process, for example a
  setpoint trimmed by the band search's count, is the next step.

- In the CI run of c5e7b7b the AAC's share of phase noise at 1 MHz lies 29.3, 45.9 and 9.9 dB under
  the pair, tail and coil together at tt, ss and ff (``vco_noise``, coil Q 10), and 12.5 to 45.7 dB
  in ``aac_sweep`` except at ff and −40 °C, 7.4 dB (−128.0 dBc/Hz). The lock gear's unity gain is
  13 to 37 kHz elsewhere and 50 to 54 kHz at ff and −40 °C, where the mirror's NMOS half and the
  detectors run fastest, and the share grows with it. It stood in ``signoff/pending`` until the
  set point moved to the best's low side (see "Set point over process"). Three lock-gear designs were judged on this margin: the first (5.4 pF,
  7.1 dB at tt), the kept one, and a probe with the lock mirror's PMOS devices M49 and M52 doubled in
  length by a second 0.5/16 µm device in series (the kit's lvt model has no 32 µm bin), which
  halves the lock gear's current. That probe, on an edited netlist at ff only, read a margin of
  12.3 dB in ``vco_noise`` (lock gear 24.1 kHz) and 9.7 dB in ``aac_sweep`` at −40 °C (26.1 kHz),
  where the penalty fell from 2.13 to 1.83 dB. It was not kept: its other corners, its restart and a
  CI run were not run. A lock mirror of half the current, drawn in the schematic and run at every
  corner, or one biased from a current that falls at ff and cold, is the next step.
- ``vco_tune`` now reads the pair's threshold with a probe device. Settled 45 ns a point, the swing
  over the codes it reads at tt was 1.036 to 1.098 Vth (CI run of 19b464c); settled 30 ns, it is 1.033
  to 1.102 Vth, ±3.3% about its middle, each point within 0.89% between the two halves of its window,
  and the bench takes a tenth less time. It settles 30 ns.
- At the crossings (``aac`` bench, lock gear after the release) the swing is 0.997 Vth at ff_hot_low,
  1.033 at ff_rc_high and 1.113 at ss_rc_low, against 1.063 to 1.097 at the three corners. At
  ss_cold the oscillator starts only 0.6 µs after ``en``: the hold node slews from its preset at about
  0.3 mV/ns, because the hold switch M22 (0.42/1 µm) and M21 carry little current there, so the fast
  gear has not settled by the bench's reading at 0.8 µs (0.83 Vth) and the lock gear reads 1.238 Vth
  after a release from that unsettled state. ``crossing_aac_swing`` stays in ``signoff/pending``
  with these figures. A wider M22 would slew faster and leak more in standby, and was not tried.

Each attempt is an ``aac_sweep`` run at tt with the five mismatch samples at 105 °C and, where
given, at ss and ff (penalty in dB at −40 and 105 °C, then the worst sample).

=================================================================== ============ ============ ============ ========
Attempt                                                             tt           ss           ff           samples
=================================================================== ============ ============ ============ ========
1: 11.3 pF, M24 16 µm, 4x fast gear with 4/2 µm NMOS                0.64, 0.48   —            —            2.52
2: upper detectors 4/0.3 µm, M12 8 µm, M6 11 µA, 6x fast gear       0.88, 0.99   —            —            18.09
3 (kept): four 2/0.15 µm detector fingers, M6 18 µA, 4x fast gear   −0.58, −0.11 0.66, −0.25  2.14, −0.22  0.40
4: as 3, M6 21 µA, lower detector doubled                           0.06, 1.02   —, 1.27      −0.73, 1.30  2.18
5: as 4, M6 19 µA                                                   −0.70, 0.33  2.37, 0.59   −0.18, 0.34  1.43
=================================================================== ============ ============ ============ ========

The first lock gear (5.4 pF, above) was judged on ``vco_noise`` alone. Attempt 4's run at ss and
−40 °C stopped because its kicks left a third of the cycle unsampled. They were planned from the
frequency that the band search predicts, not the one the oscillator runs at, so the kick runs now
plan from the frequency measured at the end of the hold-node runs, and attempt 5 ran there. Attempt 3 is kept, because its only miss is at ff and
−40 °C and its mismatch samples keep the most room. ``aac_optimum`` stays in ``signoff/pending``.

Set point over process
----------------------

The kept design's figures below are from the clean-clone CI run of 4e571d3 (schematic, tank
extracted); the datasheet's set-point table gives the rest. In that run ``aac_optimum`` and its
mismatch row are met at every corner, temperature end and sample, and the AAC's share of phase noise
lies at least 10.3 dB under the oscillator's own, so neither stands in ``signoff/pending`` any more;
the bullets of the sections above describe the AAC before this change.

The law that the set point has to follow, from the tail sweeps with the AAC quiet (clean-clone CI run
of 4a41a18, tank extracted): the sweep's best swing and its excess over the pair's threshold.

======== ============= ============= ============= =============
Corner   best, −40 °C  excess        best, 105 °C  excess
======== ============= ============= ============= =============
ff       0.785 V       0.033 Vth     0.710 V       0.064 Vth
tt       0.841 V       0.087 Vth     0.734 V       0.094 Vth
ss       0.890 V       0.130 Vth     0.769 V       0.139 Vth
======== ============= ============= ============= =============

The penalty is lopsided about the best. From the same sweeps, 3.7% of swing above it cost 2.09 dB at
ff and −40 °C, while 7.4% below it cost 0.93 dB at ss and −40 °C and 12% below cost 2.2 dB at tt and
105 °C (at ff and −40 °C, 5.8% below cost 1.58 dB). A set point a little under the best is
therefore the safe side.

- The AAC's swing at ss and −40 °C in that run, 1.054 Vth, was not its settled swing. In its fast
  gear the AAC rang there with a period of about 0.8 µs (0.55 to 0.95 V of swing over 1.2 µs, in a
  settle run from the sweep's own start state), and the benches read it 160 ns after the band
  search, on the way down. Two delays made it ring: the OTA's diode nodes, loaded by the 8/2 µm
  fast mirrors and the lock mirror, slewed on the input pair's 1.35 µA for 60 to 80 ns after the
  error changed sign, and the detectors' hold capacitors (2 pF on v1, 0.5 pF on v2) drooped at only
  2.7 mV/ns on the bias of 13.5 µA there. The fix: C3 0.5 pF and C4 0.24 pF, the load diodes M15 and
  M16 1/1 µm and the fast mirrors M17 and M20 4/1 µm (same ratios, a quarter of the gate). In a
  0.5 µs settle run from the same start the swing then stays within ±1.5% of 0.88 V (1.12 Vth) from
  0.25 µs on. Settled, the AAC's swing does follow process: 1.056 Vth at ff and 1.11 to 1.12 Vth at
  ss at −40 °C, an excess that doubles from ff to ss where the best's quadruples.
- M6 at 20 µA instead of 18 lowers the swing by about 1.3% at −40 °C and 2 to 3% at 105 °C. At 21 µA it
  lowered the swing by 2% at −40 °C but by 4% at 105 °C, which put ff and 105 °C 7.9% under its
  best: the follower's current has the wrong temperature slope to correct ff and −40 °C alone. M12
  at L = 0.5 µm (a threshold shift rather than a current ratio) moved the swing by 160 to 200 mV,
  no more at −40 °C than at 105 °C. At 20 µA the settled swing (settle runs of 0.3 to 0.4 µs) is
  1.4% over the best at ff and −40 °C and 1.7 to 6.6% under it elsewhere (ss and −40 °C not yet
  settled in those runs), where the penalty is cheap.
- A faster fast gear rings more. From the same start at ss and −40 °C, an 8x fast mirror (16/2 µm)
  with attempt 1's switch took the swing down to 0.22 V before it turned, twice the OTA's tail current
  down to 0.20 V, and twice the tail current with the faster detectors and OTA nodes down to 0.60 V.
- From the preset at ss and −40 °C the held node rises at about 0.55 mV/ns, which the fast gear's
  current on 11.3 pF sets. The hold switch's standard NMOS, its body at vss and its source near
  0.95 V there, was nearly off, and its PMOS (standard threshold, about 1.2 V at ss and −40 °C) too:
  the amplifier's output ran 0.45 V above the held node to drive it up, and 0.15 V below it to
  drive it down. M21 is now a native NMOS (nfet_03v3_nvt, 2/0.5 µm), which keeps the amplifier's
  output within 10 mV of the held node. It did not make the held node faster: with it, the settling
  run at ss and −40 °C still descends at 0.35 mV/ns, which the fast gear's current on the bias of
  13.5 µA sets. In standby the amplifier is off and its output floats; M66 (0.42/1 µm) pulls it to vdd there,
  so that M21, its gate at 0 V, stays 0.9 V under its source. At L = 0.15 µm M66 would leak 3.6 nA
  into the held node at ff and 105 °C in operation (1 pA at L = 1 µm). A 4/1 µm M22 was tried and
  not kept: its channel charge, about 20 fC by estimate, lands on the held node when hold rises.
- Even settled in circuit, the fast gear at ss and −40 °C is still on its way back from the band
  run's overshoot when the benches' 160 ns settling run ends (the held node moved 2.1 mV over its
  last 15 ns). The operating point now continues the settling run from its end while the held node
  moves more than 0.5 mV over the last 15 ns, twice at most. In the CI run of 719ab52 that happened
  at ss only: twice in ``aac_sweep`` at −40 °C, once at 105 °C, once in ``vco_noise`` and once in
  the model bench, 24,000 steps each, about 2.5 CPU minutes in all. There the AAC's swing read 1.092 Vth, 3.2% under the best, and the
  penalty −0.66 dB, against 1.041 Vth and 1.17 dB from the single settling run.

Each attempt below is a different circuit, judged first by settle runs of 0.3 to 0.6 µs at the six
corner and temperature ends (swing against the sweep's best), then by ``aac_sweep`` (penalty in dB
at −40 and 105 °C, then the worst of the mismatch samples at tt and 105 °C; attempts 2 and 3 with
the single settling run).

=================================================================== ============ ============ ============ ========
Attempt                                                             tt           ss           ff           samples
=================================================================== ============ ============ ============ ========
1: lvt hold switch in a p-well on the held node, faster detectors   —            rang         —            —
2: as 1, with the faster OTA nodes and M6 19 µA                     −0.45, −0.15 0.76, −0.21  1.29, −0.04  0.56
3: standard hold switch, M22 4/1 µm, M6 20 µA                       −0.66, −0.09 1.07, −0.24  0.49, 0.29   0.99
4 (kept): native hold switch M21, standby pull-up M66, M22 0.42/1   −0.66, −0.08 −0.66, −0.15 0.49, 0.29   0.96
=================================================================== ============ ============ ============ ========

Attempt 1 still rang at ss and −40 °C (the OTA's diode nodes). Attempt 2's switch was not kept: its
p-well, tied to the held node, meets the amplifier's output in a diode, which a floating output in
standby would forward-bias. Attempts 2 and 3 read the AAC at ss and −40 °C 7.1 and 7.6% under the
best, on the way down from the band run's overshoot. Attempt 2 read 1.29 dB at ff and −40 °C, 3.1%
over the best, where the AAC's share of phase noise came within 9.3 dB of the oscillator's own
(tail gain −124 MHz/V); at 20 µA in M6 (attempt 3) the AAC sits 2.6% over the best there, and the
margin is 10.3 dB (−102 MHz/V): the nearer the set point lies to the best, the smaller df/dI, and
the quieter the AAC. At ff and 105 °C the mismatch samples of attempts 2 and 3 reached 1.41 and
1.79 dB, a case that the specification judges at tt only.

At the crossings (``make crossings``' ``aac`` bench with the kept design, an ideal 20 µA bias and the
tank's schematic) the fast gear holds 1.053, 0.970, 1.087 and 1.017 Vth and the lock gear 1.077,
0.973, 1.089 and 1.016 Vth at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high. No tail sweep runs at
the crossings, so ``crossing_aac_swing`` stays in ``signoff/pending`` with these figures. From the
preset at ss_cold the fast gear settles 0.73 µs after ``en``. The held node steps 0.45 to 2.19 mV
when ``hold`` rises, and 4.5 to 10.8 mV 30 to 80 ns after the restart, while the restart timer's fast
gear answers the oscillator's start; it is back within 0.08 to 0.21 µs.

Gears' offset
~~~~~~~~~~~~~

``aac_sweep`` reads the offset between the gears statically: once the fast gear is released at its
balance, the held node drifts at the lock gear's current over its capacitance, and that current over
the lock gear's conductance (from the loop broken at the amplifier's input) is how far the lock gear
would take the held node. ``aac.sp`` prints the same from its own walk and unity gain. The rows
``aac_gear_offset`` and ``aac_gear_offset_mismatch`` hold it within 1 mV. The design of 4a41a18,
read from its CI run's own held-node runs after the fact, had −2.1 to +4.1 mV at the corners' ends
(−8.7 mV at ss and −40 °C, where its fast gear had not settled) and +0.2 to +3.7 mV over the
mismatch samples: the offset is not new. In the clean-clone CI run of 4e571d3 it is 0.34 and
12.41 mV at ff (−40 and 105 °C), 0.60 and 2.78 mV at tt, 1.24 and 1.45 mV at ss, and −1.89 to
+2.93 mV over the samples; both rows stand in ``signoff/pending``. The 12.4 mV at ff and 105 °C is
3.1 times that of the earlier AAC there. The standby pull-up M66 at L = 0.15 µm would have leaked
3.6 nA into the held node there; at L = 1 µm (1 pA) the figure stayed, so its cause is not found.
The lock gear's current at the fast gear's balance is up to 17 nA there against its 60 nA, so the mismatch
of the two gears' mirrors' drain voltages (the fast mirrors M17 and M20 now at L = 1 µm) is the
first place to look.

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
- The replica loop copies the noise of its one-unit replica into every up source, so at code 8 the
  replica's flicker noise was 74% of the pump's output noise at 100 kHz, and the pump gave 1.50 of
  the 1.51 ps of jitter at ss. The replica is now four units (Mnrep 48 µm, Mprep 96 µm, its switches
  as wide as the output switches, so its current density still equals code 3). The pump's noise fell
  by 4.6 dB at 10 kHz and 2.4 dB at 1 MHz (ss), and the replica draws 75 µA more. The up and down
  currents still match within 0.9% at tt and ff and 2.5% at ss (code 15, out at 1.45 V).
- The pump-charge deck first read the charge of the third cycle. The pump's amplifiers see out
  through 0.4 µs filters, so the offset was still moving: −16 fC in cycle 3, −13 fC in cycle 6 and
  −12 fC in cycle 12 at ss. The deck now reads cycle 12.
- In standby the pump's sources are off, but its output switches leaked 4.9 nA into the floating
  filter at ss and 105 °C, and 268 nA at ff, 105 °C and 1.71 V. vctrl rose 143 mV in 1 ms, and the model's relock took 3.9 µs. With the
  sources off, sp and sn floated away from out, so the off switches saw a full drain voltage. The
  dummy buffer's tails now run from iref and are not gated by en. In standby the buffer holds dummy,
  and through the dummy switches sp and sn, at out. The pump then leaks 0.03 nA, and the buffer adds
  about 50 µA to the standby current.
- The PFD's flip-flops have two stable states at the operating point. With signoff's start-up file
  the up flip-flop came up set in the pump-charge deck, its first 2 ns pulse left the pump node
  0.6 V high, and the measured cycle read −32 fC of offset instead of −7 fC. Every deck that holds
  the PFD now keeps it in reset for the first nanosecond.
- Once the PFD delayed ref, the pump-charge deck's "on time" fb came 0.92 ns early and read 30 µA and
  321 fC. The deck now delays fb by the ref delay that the reset-pulse deck measures at the corner.

- At ss, −40 °C and 1.71 V the pump's up current at code 9 and out = 1.45 V read 2.07% low (the
  recorded crossing run read 2.26%). Amplifier B's PMOS diode loads
  (16/0.5 µm lvt) needed 0.76 V there, against 0.53 V at ss and 105 °C, so its input pairs' drains
  sat at 0.95 V with both inputs at 1.45 V. The native pair ran at 24 mV of drain-source voltage,
  the lvt pair was at the edge of saturation, and the replica settled 24 mV below out (rep at
  1.426 V). The output sources at code 9 already see 38 mV less source-drain voltage than the
  replica (sp at 1.474 V, rp at 1.436 V), because their switch carries 2.5 times the replica's
  current, so the replica loop's offset added to the switch drop at the top of the range.
- The four diode loads are now 64/0.5 µm in four fingers. The pump's DC sweep (reduced deck) showed
  the same length at 0.35 µm reaching −1.12%, but its mirror error put ff, 105 °C at +2.98%. It also
  showed that doubling the PMOS sources brings codes 9 and 15 within 2% everywhere, but raises the
  code 0 error at ss and 0.35 V from 1.67 to 2.24%. Neither was taken.

  ============================================ ========= ======= ======= =======
  ``cp`` bench, mismatch (%)                   ss_cold   tt      ss      ff
  ============================================ ========= ======= ======= =======
  code 9, out 1.45 V, 16 µm loads              −2.07     0.22    −1.07   0.26
  code 9, out 1.45 V, 64 µm loads              −1.48     0.24    −0.68   0.34
  code 15, out 1.45 V, 16 µm loads             −3.01     −0.13   −2.54   0.14
  code 15, out 1.45 V, 64 µm loads             −2.42     −0.10   −2.16   0.23
  code 0, out 0.35 V, 16 µm loads              1.32      1.36    1.67    1.09
  code 0, out 0.35 V, 64 µm loads              1.33      1.40    1.70    1.12
  ============================================ ========= ======= ======= =======

- The pump currents at tt, ss and ff moved by 0.4% or less (code 9 at 0.9 V by 0.04%), the averaged
  output current with aligned inputs by 0.1%, and the supply current at code 9 rose by 1.0% (691 to
  698 µA at tt). At the other crossings code 9 at 1.45 V reads +0.81% at ff_hot_low, −0.68% at
  ss_rc_low and +0.34% at ff_rc_high, and code 15 at 1.45 V reads −0.59, −2.16 and +0.23%.
- ``pfd_cp`` at ss, before and after: pump current at code 9 206.20 and 206.25 µA, ``icp_mismatch_pct``
  1.815 and 1.851, spur −82.67 and −82.83 dBc, static error 52.98 and 52.93 ps, Kvco 39.41 MHz/V in
  both. ``pfd_cp`` does not print a bandwidth or a margin and the model bench was not run. Scaled by
  the pump current alone, the ss bandwidth moves from 0.8037 to about 0.8039 MHz.
- Code 15 at 1.45 V still reads −2.42% at ss_cold and −2.16% at ss. That error is the switch drop
  (sp sits 25 mV above rp at ss), with the replica on out. Calibration picks codes 6 to 14.
- The row ``cp_mismatch_top`` of ``benches/crossings.toml`` holds code 9 at 1.45 V within ±2% at the
  four crossings. It was met at all four (−1.48, +0.81, −0.68 and +0.34%), beside
  ``cp_standby_leakage``.

In-band floor of the pump
-------------------------

- The model bench now prints the in-band floor of the reference, PFD and pump: the flat L(f) that,
  shaped by the closed loop as the reference is, gives their phase variance from 10 kHz to 50 MHz.
  With the parameters of the CI run of 03ade79 it reads −99.0 dBc/Hz at ss, against the −104 dBc/Hz
  of the noise budget, and the pump gave 1.11 of the 1.13 ps of jitter.
- A ``.noise`` of the pump at code 9, ss and 105 °C, out at 1.0 V, with the share of each device,
  showed three groups of about equal weight. The ten gate switches (1/0.15 µm) gave 38% at 100 kHz
  and 51% at 1 MHz: their channel resistance sits in series with the gates of the sources, so its
  thermal noise moves every source. The replica gave 29% at 100 kHz (Mnrep 23%, mostly flicker,
  copied into the up sources at 2.5 times its current at code 9). The output sources' own flicker
  gave about 26%.
- The gate switches are now 8/0.15 µm. The pump's noise at ss fell by 1.5 dB at 100 kHz and 3.6 dB
  at 1 MHz, and with the same parameters the floor reads −101.6 dBc/Hz and the jitter 0.85 ps. The
  currents, the mismatch and the charge per pulse did not move (137.9 against 137.5 µA at ss), and
  the pump now settles to 1% in 268 ns after en at ss, against 381 ns. In the CI run of d93f32e,
  with R1 at 34 kΩ (see "Loop calibration"), the floor reads −104.2, −101.4 and −106.5 dBc/Hz at
  tt, ss and ff, and the jitter at ss 0.889 ps, of which the pump gives 0.870.
- Three attempts at the remaining 2.4 dB were probed on netlists at ss and not kept:

  1. A replica of 10 or 16 units: −103.8 and −104.5 dBc/Hz. The replica loop then overshot at
     start-up (525 µA for 207 µA) and took 0.8 to over 1.5 µs to settle to 1%, even with Crep four
     times larger, where the model's relock counts 0.2 µs for the pump.
  2. Longer sources (L = 1.5 and 2 µm at the same W/L, with the replica and the references): −104.1
     to −106.1 dBc/Hz, but the charge per pulse fell by 6 to 12% at every corner, with more
     capacitance on sp and sn, and the start was as slow as in 1.
  3. Twice the unit current with the filter scaled (R1 15 kΩ, C1 72 pF, C2 1.2 pF, R3 2.5 kΩ, C3
     0.87 pF, the preset ladder and its switches doubled): about −105.3 dBc/Hz, with a 284 ns start.
     With the PFD's drivers unchanged and twice the switch gate to drive, the charge per pulse against
     the static current moved from 0.76, 0.66 and 0.79 to 0.60, 0.82 and 0.97 at tt, ss and ff, which
     spreads the bandwidth over the corners past 0.9 to 1.4 MHz. Doubled final drivers made the
     charge rise three times faster within 50 ps of zero error than beyond it. With the output
     switches kept at 64 µm the ratios came back to 0.64 to 0.74, but the code 9 mismatch at ss_cold
     went from −0.65 to −1.3% and the floor to about −104.0 dBc/Hz.

  A scaled pump needs its switches and the PFD's output stage reworked together, so the floor stays
  in ``signoff/pending``.
- The charge per pulse is not linear in the phase error. At tt, code 9, its slope is 244 µA from 0
  to 50 ps of fb delay and 96 µA from 150 to 200 ps, against a static 254 µA. The model takes the
  slope from 0 to 100 ps, which is the range that the loop holds in lock.

Output buffer
-------------

- The tail's gate switch was NMOS only and stayed off at ss: with body effect its threshold (0.88 V)
  exceeds its gate drive (0.81 V). A PMOS was added to make it a transmission gate.
- The tail's gate switch M6, a standard PMOS, was off at ss and −40 °C, where vg (0.94 V) is its only
  drive, and the buffer did not start. M6 is now pfet_01v8_lvt, 2/0.35 µm.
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

Second output tap
-----------------

- The wire estimates between cells moved out of the cells: 5 fF a side from the tank to the
  divide-by-2 into the ``vco`` level, and 8 fF on each divide-by-2 output (to the buffer, the
  converter and the tap) and 5 fF on the converter's output into ``pll_analog``. Benches that build
  part of a level read its ``cw_*`` lines, so they load the blocks as the level does. The oscillator
  benches keep 90 fF a side on the divide-by-2's outputs. An AC reading at tt gives 28 fF for the
  buffer's input and under 1 fF for each converter's coupled input, about 37 fF with the wire.
- A synchronous counter needs an XOR and an AND-XOR between 1.5 GHz flip-flops, which leaves little
  of a 667 ps period at ss. The tap counts in a ripple chain instead and retimes the selected stage
  on the clock, so that every ``sclk`` edge follows a clock edge. The ripple chain costs margin at
  ss: the last stage rises 420 ps after its clock edge, and the new word settles about 130 ps before
  the first stage falls. Extraction will use part of that, so the tap should be drawn with the
  divide-by-2.
- The strobe is sampled by one flip-flop on the last stage's falling edge, in the middle of the
  count, and is used half a ÷8 period (2.7 ns) later. That settling time serves as the second
  synchroniser stage, and it keeps the cell at 111 transistors, since the loop's transistor cycles
  simulate it. The longest stop therefore comes from a strobe just after that sample, not just
  after the all-low point, and the bench's disable is placed there. The stop takes 8.5 ns, more
  than the 7 ns that the controller's lead was sized for and well inside its 20 ns.
- The output NAND's series NMOS are 3 µm against its 2 µm PMOS, so that ``sclk`` rises about as fast
  as it falls. The duty cycle is 48 to 50% over the corners.
- Because every pulse is retimed to whole clock periods, a fault in the tap's word loading cannot
  shorten a pulse below 667 ps, so ``tap_glitch`` cannot catch it. The fault
  ``tap_load_unqualified`` loads the word at every all-low point without waiting for the strobe.
  At tt it gives 29 count errors and duty cycles of 19.5 to 66.3%, so ``tap_count`` and both duty
  rows catch it, while the shortest pulse stays at 648 ps.
- The bench's supplies are ideal, so the move of the fabric and feedback clocks (0.07 to 0.16 ps)
  comes through the divide-by-2's outputs alone. Supply coupling is not covered.
- The first tap logic in the controller routed with one li1 fault that the router did not report.
  The same behaviour written as one 2-bit counter routes clean (``doc/controller.rst``).
- At ss, −40 °C and 1.71 V (resistors and MIM high) ``sclk`` never left 0 V. The pass gates of the
  word and strobe latches (0.42/0.15 µm) could not pull the latch over its keeper (0.42/1 µm): in
  each load pulse ``act`` and ``seen`` rose to 0.68 V and fell back (a copy of the bench's deck in
  plain ngspice), so no word was taken and the
  strobe was never marked as seen. The ``tap`` bench ran only at tt, ss (105 °C) and ff (−40 °C),
  and ``make crossings`` did not run it. It now does, with the tap's count, duty and write-margin
  rows. On the old latches the bench stopped there with no ``sclk`` pulse, and its write ramp
  (below) found the r0, r1 and seen latches never written to 1. The act latch took a 1 from 0.75 V
  on that slow ramp, but not in the 2.6 ns load pulses, so the ramp's row alone does not prove a
  write in the pulse, which the transient's count rows judge.
- Fix: pass gates 1 µm wide and keepers 2 µm long. The ``tap`` bench now ramps every latch input
  with the load clock held open and prints the input levels that write a 1 and a 0, and the project
  row ``tap_write_margin`` holds the nearer one at least 0.3 V from its rail. Figures from ``signoff
  sim`` of the ``tap`` bench (schematic), write levels of the worst latch in V:

  ============================ ======================== ========================
  Corner                       0.42/0.15 pass, L = 1    1/0.15 pass, L = 2
  ============================ ======================== ========================
  tt                           1.478 and 0.742 (0.32)   0.950 and 0.843 (0.84)
  ss (105 °C)                  1.420 and 0.681 (0.29)   0.987 and 0.826 (0.72)
  ff (−40 °C)                  1.463 and 0.812 (0.43)   0.895 and 0.856 (0.86)
  ss_cold                      no 1 written at 1.71 V   1.292 and 0.715 (0.42)
  ============================ ======================== ========================

  The margin in brackets is the nearer of vdd less the level that writes a 1 and the level that
  writes a 0. The old latches would have missed the row at ss. On a 0.5 µs ramp of the cell alone
  at ss_cold, in plain ngspice without the sign-off's simulator settings, pass gates of 1.26 and
  1.5 µm with L = 2 keepers wrote a 1 from 1.25 and 1.22 V, 1 µm with L = 3 keepers from 1.24 V and
  the kept 1 µm with L = 2 from 1.29 V. Those gain at most 0.07 V for more load on the load
  clock's drivers, so 1 µm and L = 2 were kept. The other tap rows at tt, ss and ff read as before
  but for ``tap_fclk_shift``, 0.116 against 0.126 ps at tt and 0.067 against 0.069 ps at ff. The
  write ramp adds about 5 CPU seconds a corner.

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
- On the extracted tank at ss, the ISF run of ``vco_noise`` and ``model`` stopped with a kick that
  had only two zero crossings after it. The kicks came four periods apart plus a fraction of a
  period that falls from one kick to the next in bit-reversed order, so two kicks could come 3.1
  periods apart, which leaves 0.48 ns after the settling time. A kick whose fraction falls now moves
  a whole period later, so every kick is at least four periods from the last.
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
- The two circuit faults first patched schematics only. A fault runs on a copy of the project with
  its built netlists, so the patched cell was simulated from its old netlist and neither fault was
  caught. Each fault now removes and rebuilds the netlist that its patch touches.
- The CI run of commit c7ea8d5 used 203.4 CPU minutes of ngspice (170.8 for the rows, 32.6 for the
  faults, of which the relock fault's three model runs took 31). ``pfd_cp``'s in-lock run was then
  cut from 1.6 to 1.2 µs and ``loop``'s settling run from 3.8 to 3.4 µs with the phase step at
  2.6 µs instead of 3.0 µs, which saves about 6 CPU minutes at those run times. Run alone at tt,
  the shorter runs read a spur of −82.5 dBc and a model error of 10.2%, against −83.0 dBc and 8.5%.
- The CI run of 19b464c took 246.9 CPU minutes against the 200 that the project allows: the two-gear
  AAC (65 transistors against about 30) made every oscillator run about a fifth dearer. Attempts:

  1. ``vco_tune`` settles each point 30 ns instead of 45 ns; its swing still reads within 0.89%
     between the halves of each window. Kept: 22.5 to 15.7 CPU minutes.
  2. A tail sweep of four points (0.75 to 1.3 of the AAC's current) instead of six in
     ``aac_sweep``, which would save about a third of the sweep (29 CPU minutes over its 11 runs).
     At tt and 105 °C the penalty read −0.11 dB against −0.12, but at ff and −40 °C 2.66 dB
     against 2.13: each sweep point is read 6 ns after the tail's step while the detectors' coupled
     nodes still carry the earlier points' history, so moving the first point moved the others by
     up to 0.3 dB and the interpolated best by 0.5 dB. Not kept.
  3. The loop bench's settling run (27 CPU minutes over the corners), run three at a time at tt: with
     gear integration it took 550 CPU seconds against 386 for trapezoidal, and with a 0.2 ns largest
     step 425. Not kept.
  4. ngspice here is built with OpenMP, but signoff already runs every command bench with one thread
     (``OMP_NUM_THREADS=1`` and its own ``.spiceinit``). A ``.spiceinit`` of the project's own in the
     run folder hid signoff's, whose compatibility and model-check settings the kit's models need:
     the swing read 9% lower and the pump's deck failed the model check. Not kept.
  5. Aiming the pump's standby fault at a short drift bench would save the 12 CPU minutes of the
     model bench that it reruns, but the specification wants one circuit fault to move a row of the
     model. Not kept.

  The CI run of c5e7b7b took 236.7 CPU minutes (51 minutes on 8 cores), and ``ci_cpu_minutes``
  stands in ``signoff/pending``. The same settling run took 386 CPU seconds three at a time and 550 in
  that CI run, beside up to eight others, so the CPU minutes depend on how crowded the machine is.
  The CI run of 03ade79, which adds the second tap, took 263.3 CPU minutes (54 minutes on 8 cores).
  The tap bench took 3.2 and its fault 3.7, and the oscillator benches about 45% more than at
  c5e7b7b. ``vco_noise`` at tt took 2.38 CPU minutes alone at 03ade79 and 2.41 at the commit before
  it, against 2.97 in that CI run, so the rise comes from the machine and not from the circuits.
- At 03ade79 the pump's standby fault reran the model bench at ss for 13.6 minutes after every row
  had finished, and the search and tune of ``model``, ``loop`` and ``pfd_cp`` took about 45 CPU
  minutes over the corners. Kept:

  1. The oscillator decks (every run of ``daufrac.oscillator`` and the tail sweep of ``aac_sweep``)
     use KLU instead of Sparse 1.3. Side by side at tt, ``vco_tune`` took 333 CPU seconds with KLU and
     367 without, and printed the same figures. Elsewhere the frequencies moved by under 0.01 ppm.
     ``vco_tune`` at ss and ff, ``aac_sweep`` at ff and −40 °C and ``vco_noise`` at tt and ss printed the
     same rows (``vco_noise``'s held-node gains moved by under 1%). The noise decks keep
     ``.options sparse``.
  2. The model bench runs the oscillator's noise (ss only) and the tunes at the other temperatures
     in a second process beside the rest, one simulation at a time, since they need only the band.
     Alone, the bench took 7.5 minutes at ss (741.7 CPU seconds, 855.5 in CI), 8.0 at tt and 8.4 at
     ff, and printed the same loop figures.

  Some figures move with any change in the last digits of what they are built from:

  - The standby droops that the relock reads come from ``meas`` values printed to seven digits, and
    at tt a droop of 2 µV over the 20 µs run is two steps of the last digit. KLU moved the lock
    voltage by 0.05 µV, a droop read one step more, and the relock at tt read 1.76 µs against 1.74.
  - The settling runs of ``pfd_cp`` and ``loop`` follow the bias network's fit to its fifth digit
    (rb and cm). With KLU in the oscillator decks alone, the spur at tt read −82.71 dBc against
    −82.45 (ss −83.53 against −83.59, ff unchanged) and the model error 11.85% against 10.17 (ss 11.44 against 8.76, ff 12.90 against 11.20).
    Without KLU and with the fitted pole moved by 10 ppm, the model error at tt read 11.05% and the
    lock time 1.683 µs against 1.733, so these figures carry about that much numerical noise.

  Not kept:

  1. 100 steps a cycle instead of 200 in the tail sweep of ``aac_sweep``, whose run then took 76 CPU
     seconds alone against 196 in CI. The AAC point read the same, but at ff and −40 °C the penalty
     read 2.51 dB against 2.10, and at tt and 105 °C −0.05 against −0.11 (schematic).
  2. Shorter settles of the oscillator points. The CI waveforms of 03ade79 show the points still
     settling in their windows. After any start, bank change or vctrl move the AAC's fast gear pulls
     the swing back with a time constant of about 50 ns, and the frequency follows it. In the
     model's tune at ff, a retune of 120 ns instead of 150 ns would read up to 16 ppm off, where
     those points drift by under 5 ppm in their windows, and the search's first point at ss still
     moves 11 ppm in its last 10 ns. A step record of 150 ns instead of 200 ns moved the bias
     network's fitted pole by 0.6 to 1.1%.
  3. Oscillator runs started with the AAC's slow nodes at settled values and the coil's current at
     the settled swing. At ss the first search point still took 190 ns to come within 1 ppm: the
     held node settles at 0.915 V for code 16 and 0.900 V for band 8, so no one start fits.
  4. Shorter restart and in-lock runs. The restart's final frequency still drifts by tens of ppm,
     and 450 ns instead of 500 ns read a start time of 0.304 µs at tt against 0.250. The ripple of
     ``pfd_cp``'s in-lock run over its last 0.5 µs moved by 1.4% for a run 0.1 µs shorter.
  5. Fewer tune points in ``pfd_cp``. The three middle presets bracket the lock point, but the
     bench would no longer give the controller's gain calibration all five counts.
- After the PFD began to delay ref, the in-lock run of ``pfd_cp`` still started with fb aligned to
  ref at the PFD's inputs, 0.92 ns early at its flip-flops, and spent its 1.6 µs acquiring. It read
  a spur of −69.8 dBc off a loop that was not in lock. The settling run now places fb against the
  delayed ref, and the loop benches print phase errors at the flip-flops.

Run time of the oscillator and loop benches
-------------------------------------------

The figures below are CPU seconds of single ngspice runs at tt on a machine running six to eight other
simulations, as CI does.

- ``vco_tune`` took about 37 CPU minutes. Every oscillator run started from rest and needed 0.5 µs
  to settle, 128 band points were simulated, and band search simulated nine codes. Each run now starts
  oscillating with its held tail node near its steady state and 10 mV across the coil (settled within
  about 0.2 µs), the bands come from a fit of 1/f² to the bits of the code at every carry (12 codes at
  the high end of vctrl and two at the low end), and searches count two codes and use the
  controller's arithmetic on them. ``vco_tune`` now takes 4.3 minutes.
- ``make bank-sweep`` simulates all 64 bands at both ends of the control range (23 CPU minutes). At
  tt, with the amplitude control before its detectors were widened, it read 2.7109 to 3.2571 GHz,
  steps of 6.25 to 10.18 MHz, at least 29.0 MHz of range a band and 318% overlap, against 298.6%
  from the fit of ``vco_tune``. The fitted top ends of the bands were within 1.62 MHz of the
  simulated ones.
- A trapezoidal transient of 50 steps a cycle reads an LC oscillator 0.13% low. Every frequency is now
  taken back through the inverse of that warping, tan(π f h)/(π h). At tt the corrected 50-step reading
  of band 32 was 10 ppm from the corrected 200-step one, where the raw reading was 1300 ppm low. That
  check is now part of ``make step-check`` (below).
- The settling run at a 25 ps step took 892 s for 5.2 µs. A 100 ps step let the detector see edges up
  to a step late and the loop never settled. The reference and the fitted oscillator are now XSPICE
  oscillators (``d_osc``), which know their next edge and post it as a breakpoint, so a 500 ps step is
  safe: 3.4 µs took 264 s, and its phase-error record followed the 25 ps run's within about 25 ps,
  the difference being the sharper edges of the new sources.
- The ten transistor cycles took 499 s from a 220 ns start at 50 steps a cycle. They now start with
  the amplitude control's slow nodes at the values that the tuning run left, run 60 ns before the
  divider's release, and use 25 steps a cycle, which resolve counts and the sign of the correction.
- The pump's charge measurement first ran 232 ns behind a 200 ns wait (110 s); the operating point
  already settles the bias, so three cycles suffice.
- In the CI run of 19b464c the ten transistor cycles at tt judged the wrong sign: the mean phase
  error was −35 ps while the pump had charged up and vctrl had risen 43 mV. The first fb edge was
  placed 0.5 ns behind the reference pin, but the PFD delays ref by 0.92 ns, so it saw fb 0.42 ns
  early; at 25 steps a cycle the simulated oscillator runs 0.5% slow, fb then drifts about 55 ps a
  cycle late, and over ten cycles the mean error crossed zero. At ss and ff the start lay far enough
  off for a clear sign. The first fb edge is now placed 0.5 ns behind the reference as the PFD sees
  it, after its measured ref delay. The transistor cycles also start from the amplitude control
  settled at the lock voltage in its fast gear and released 20 ns before the end of that run
  (``lock_state``), as at CLOSE, not from the tuning run's state at another control voltage, which
  the lock gear would hold.

- The settling run no longer carries the phase step and ends at 2.6 µs, where its lock window ended
  before (305 CPU seconds at tt and 286 at ss, against 377 at tt in the CI run of 03ade79). The two
  lock probes (125 to 151 s together) and the transistor run with its step (151 to 154 s, against
  118) take about what that saves. The whole bench took 1042 CPU seconds at tt and 1033 at ss at
  commit 891e346, against 889 at tt in that CI run, but its band search and tuning runs, which did
  not change, took 17% longer than there, so the machine was busier.

- The CI run of d93f32e took 44 minutes and 223.9 CPU minutes, against 54 and 263.3 at 03ade79.
  The rows took 36 minutes and the faults 7, against 39 and 14. In its timeline the oscillator
  sweeps hold the workers for the first 8 to 15 minutes, the model benches run from 8 to 21, the
  pump benches from 11 to 22 and the loop benches from 14 to 36 (ff starts last, at 18), and the
  pump's standby fault then reruns the model bench at ss from 36 to 43. The chain is the loop bench
  at ff followed by that fault. Per bench, in CPU minutes: ``aac_sweep`` 52.7, ``loop`` 47.3,
  ``model`` 35.4, ``pfd_cp`` 20.7, ``vco_tune`` 18.1, ``vco_noise`` 7.0 and ``tap`` 3.2, and the
  faults 14.7. The CI run of f9c7861, with the same benches and figures, took 45 minutes and 236.2
  CPU minutes (rows 193.3, faults 16.3), so the total moves by about 5% with the machine's load. The
  200 CPU minutes are still missed, and the row stays in ``signoff/pending``.

Sign-off cost
-------------

The CI run of f9c7861 took 236.2 CPU minutes, and a clean-clone run of 0dacab9 on a machine 1.3 to
1.6 times slower a step timed out in ``loop``, whose one sequential chain took about 29 of its 30
minutes. An oscillator time step costs the same whatever its length, so every cut below lowers a
count of steps or of runs. Each figure change is against the CI run of f9c7861, and the benches were
run alone at one corner (``signoff sim``) on this machine with six to fourteen other simulations
beside them.

Frequency reads and their step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The trapezoidal rule slows the simulated tank by a known factor, which ``oscillator.unwarped``
  takes back out, so a read at 25 steps a cycle should cost half of one at 50. The corrected read
  still moves with the step, because the AAC's detectors conduct only near the peaks and settle the
  swing a little differently at a coarser step, and the frequency follows the swing:

  ===================================================== ============ ============ ============
  Figure at ss (model and aac_sweep at -40 °C)           25 steps     50 steps     200 steps
  ===================================================== ============ ============ ============
  searched band                                          7            8            8
  pump code                                              8            9            9
  ``loop_bandwidth`` (MHz)                               0.8653       0.9169       0.919
  ``phase_margin`` (deg)                                 60.095       61.137       61.148
  ``jitter`` (ps)                                        0.8543       0.8886       0.89
  ``aac_optimum``, operating point at that step (dB)     1.25         0.93         0.88
  ===================================================== ============ ============ ============

  At 25 steps the band search at ss lands one band lower, the code one lower, and the bandwidth row
  moves by 0.44 of its margin. The AAC point of ``aac_sweep`` inherits the swing that its operating
  point's run settled, since the lock gear can't move it within the kick run, so the penalty moved
  0.37 dB, 0.6 of its margin. The loop bench at 25 steps found band 7 and code 8 at ss, and its
  settling run locked at 2.013 µs, too late for the 0.5 µs hold within its 2.5 µs, so ``lock`` read 0.
  The loop model's reads (``model``, ``loop``) and the noise benches' operating point therefore keep
  50 steps a cycle. ``vco_tune``, the search and tuning of ``pfd_cp``, ``make pushing`` and the
  restart run take 25. The ``pfd_cp`` spur at ss follows the band: −80.18 dBc on band 7 at 25
  steps, −81.93 on band 8 at 200, both in the 0.6 µs run below, and −83.44 on band 8 in the CI run
  of f9c7861.
- ``make step-check`` reruns ``vco_tune``, ``vco_noise``, ``aac_sweep`` (both temperatures, no
  mismatch samples), ``model``, ``pfd_cp`` and ``loop`` at tt, ss and ff, once at the benches' own
  steps and once with every frequency read at 200 steps a cycle (``DAUFRAC_STEPS_PER_CYCLE=200``),
  and prints each row's two figures against its margin at 200 steps.

  The table of ``make -j8 step-check`` with the benches of commit ed03408 (schematic, tank
  extracted; "Own step" is the bench as CI runs it, "200 steps" every frequency read at 200 steps
  a cycle; the margin is the 200-step figure's, and stretch rows count in no worst):

  ::

    Row                                  Where              Own step  200 steps    Change    Margin  Change/margin
    aac_optimum                          ff temp=-40            2.09       2.19      -0.1     -0.69         missed
    aac_optimum                          ff temp=105           -0.22      -0.23      0.01      1.73          0.006
    aac_optimum                          ss temp=-40            0.93       0.88      0.05      0.62          0.081
    aac_optimum                          ss temp=105           -0.23      -0.22     -0.01      1.72          0.006
    aac_optimum                          tt temp=-40           -0.67      -0.59     -0.08      2.09          0.038
    aac_optimum                          tt temp=105           -0.11      -0.12      0.01      1.62          0.006
    lock                                 ff                        1          1         0         0          0.000
    lock_typical                         ff                        1          1         0         0          0.000
    model_agreement                      ff                   14.089     13.346     0.743     6.654          0.112
    power                                ff                   22.284     22.305    -0.021      17.7          0.001
    lock                                 ss                        1          1         0         0          0.000
    lock_typical                         ss                        1          1         0         0          0.000
    model_agreement                      ss                    4.519      4.362     0.157     15.64          0.010
    power                                ss                   19.435     19.447    -0.012     20.55          0.001
    lock                                 tt                        1          1         0         0          0.000
    lock_typical                         tt                        1          1         0         0          0.000
    model_agreement                      tt                    9.894     10.314     -0.42     9.686          0.043
    power                                tt                   20.057     20.073    -0.016     19.93          0.001
    bandwidth_cases_high (stretch)       ff                   1.3579     1.3349     0.023    0.0651          0.353
    bandwidth_cases_low (stretch)        ff                   1.1087     1.1101   -0.0014    0.2101          0.007
    loop_bandwidth                       ff                   1.3579     1.3349     0.023    0.2651          0.087
    phase_margin                         ff                   62.664     62.825    -0.161     12.83          0.013
    relock                               ff                        2       1.99      0.01      1.01          0.010
    standby_relock_hot                   ff                        2       1.99      0.01      1.01          0.010
    bandwidth_cases_high (stretch)       ss                   1.1412     1.1391    0.0021    0.2609          0.008
    bandwidth_cases_low (stretch)        ss                   0.9169      0.919   -0.0021     0.019          0.111
    jitter                               ss                   0.8886       0.89   -0.0014      0.61          0.002
    jitter_stretch (stretch)             ss                   0.8886       0.89   -0.0014      0.11          0.013
    loop_bandwidth                       ss                   0.9169      0.919   -0.0021     0.119          0.018
    phase_margin                         ss                   61.137     61.148    -0.011     11.15          0.001
    relock                               ss                     2.29       2.29         0      0.71          0.000
    standby_relock_hot                   ss                     2.29       2.29         0      0.71          0.000
    bandwidth_cases_high (stretch)       tt                    1.267     1.2699   -0.0029    0.1301          0.022
    bandwidth_cases_low (stretch)        tt                   1.0718     1.0759   -0.0041    0.1759          0.023
    loop_bandwidth                       tt                   1.0718     1.0759   -0.0041    0.2759          0.015
    phase_margin                         tt                   60.933     60.885     0.048     10.88          0.004
    relock                               tt                     1.45       1.47     -0.02      1.53          0.013
    standby_relock_hot                   tt                     1.45       1.47     -0.02      1.53          0.013
    reference_spur                       ff                   -82.28     -82.23     -0.05     42.23          0.001
    reference_spur_stretch (stretch)     ff                   -82.28     -82.23     -0.05     37.23          0.001
    reference_spur                       ss                   -80.18     -81.93      1.75     41.93          0.042
    reference_spur_stretch (stretch)     ss                   -80.18     -81.93      1.75     36.93          0.047
    reference_spur                       tt                   -81.69     -81.54     -0.15     41.54          0.004
    reference_spur_stretch (stretch)     tt                   -81.69     -81.54     -0.15     36.54          0.004
    vco_phase_noise                      ff coil_q=10        -120.51     -120.5     -0.01      10.5          0.001
    vco_phase_noise                      ss coil_q=10        -119.32    -119.31     -0.01      9.31          0.001
    vco_phase_noise                      tt coil_q=10        -120.89    -120.88     -0.01     10.88          0.001
    band_overlap                         ff                   289.75     288.62      1.13     258.6          0.004
    vco_high_edge                        ff                   3.3346     3.3355  -0.00097    0.2605          0.004
    vco_low_edge                         ff                   2.8533     2.8539  -0.00052   0.07114          0.007
    band_overlap                         ss                   170.81     168.73      2.08     138.7          0.015
    vco_high_edge                        ss                   3.0908     3.0916  -0.00082   0.01664          0.049
    vco_low_edge                         ss                   2.5516     2.5516    -4e-05    0.3734          0.000
    band_overlap                         tt                   242.14     239.46      2.68     209.5          0.013
    vco_high_edge                        tt                   3.2077     3.2088  -0.00106    0.1338          0.008
    vco_low_edge                         tt                   2.6951     2.6954  -0.00028    0.2296          0.001
    worst change over margin: 0.112
    over 0.1 of the margin: model_agreement at ff

  The one share over a tenth is ``model_agreement`` at ff, 0.74 points of 6.65. The loop's
  reads stay at the 50 steps of the last CI runs, so that share is not a coarser step's, and the
  figure carries about that much numerical spread: a 10 ppm move of the bias network's fitted
  pole moved it 0.9 points at tt (above). ``vco_high_edge`` at ss, the row that the 25-step
  reads of ``vco_tune`` come nearest, moves 0.82 MHz of 16.6, and the spur at ss, where the
  25-step search takes band 7 and the 200-step one band 8, 1.75 dB of 41.9.

Settles
~~~~~~~

- ``pfd_cp``'s run starts in lock, and was 1.2 µs long with the spur read over its last 0.5 µs. A
  2.4 µs run at ff, the corner with the least margin, gave the spur against the end of the window
  (close at 0.1 µs):

  =============== ============ ============ ============
  Window end (µs)  0.2 µs wide  0.3 µs wide  0.5 µs wide
  =============== ============ ============ ============
  0.4              −82.63       —            —
  0.6              −81.43       −81.91       —
  0.7              −81.66       −81.59       −82.28
  0.9              −82.59       −82.36       −82.07
  1.3              −82.72       −82.60       −82.64
  1.7              −82.57       −82.78       −82.74
  2.5              —            —            −82.77
  =============== ============ ============ ============

  The spur wanders by up to 1.4 dB while the pump's amplifiers settle over the first microsecond and
  stays within 0.2 dB of −82.77 dBc after 1.3 µs, so the 1.2 µs run was settled to 0.13 dB. The run
  is now 0.6 µs with the spur over its last 0.5 µs, 0.5 dB from the settled figure and 1.2% of the
  row's margin, which saves 0.6 µs of the pump, filter and PFD at every corner.
- The divider timing run stopped at 36 ns at a 3 ps step. Its second fb edge comes at 27.04 ns at tt
  and 26.56 ns at ss, so it now stops at 29 ns, at a 6 ps step. Delay and release latency moved
  from 169.83 and 628.31 ps to 170.12 and 628.58 ps at tt, and from 18.78 and 135.56 ps to 19.00
  and 135.74 ps at ss (ss at its own 105 °C). Both enter the loop against a 10 ns period.
- The transistor runs of ``loop`` grew the tank from 10 mV for 60 ns before the divider's release.
  A 1.4 pC charge kick across the tank at 1 ns now puts it near its full swing at once, and the
  runs start 30 ns ahead. The probes and the run simulate about 220 ns in place of 310 ns. Against
  the CI run of f9c7861, whose runs started 60 ns ahead without the kick:

  ================================= ============ ============ ============ ============ ============ ============
  Figure                             tt, 60 ns    tt, 30 ns    ss, 60 ns    ss, 30 ns    ff, 60 ns    ff, 30 ns
  ================================= ============ ============ ============ ============ ============ ============
  first probe off lock (ppm)         273.5        270.1        −443.9       −454.8       295.3        303.2
  ``transistor_start_ppm``           —            14.1         −0.1         −0.8         −14.5        0.4
  ``transistor_before_step_ppm``     —            −41.5        —            −15.0        −68.3        −62.3
  ``model_error_pct``                10.085       9.894        4.876        4.519        13.932       14.089
  ``power_mw``                       20.056       20.057       —            19.435       22.294       22.284
  ================================= ============ ============ ============ ============ ============ ============

  The 30 ns columns are the own-step runs of the step check, and the ff 60 ns column a run of
  0dacab9 at ff made beside it, which read the CI run's figures. The
  transistor runs now also start from the tuning run's lock voltage, not the settling run's, since
  the settling run runs beside them. The model's pump figures stay at the settling run's lock
  voltage: taken at the transistor run's level, 23 mV lower at ff, the pump's charge per pulse read
  13% higher (278 against 246 µA at code 9) and the model error 19.29%, where the transistors'
  response moved by under 1 ps a cycle. That sensitivity of the pump's charge to its level is not
  settled either and is not followed further here.
- The tail sweep of ``aac_sweep`` kept its 6 ns of settle a level and ten kicks on outp, and was
  not settled (attempts not kept, below); it is settled since (Sign-off on two cores, Tail sweep).

Structure
~~~~~~~~~

- ``vco_tune``'s three pushing points (564 ns that no row read) are now ``make pushing``; at
  342f2f1 it read 3.798, 4.316 and 3.781 MHz/V at tt, ss and ff (schematic, tank extracted).
- The loop bench runs its settling run in a second process beside the transistor chain, which now
  starts from the tuning run's lock voltage instead of the settling run's. The probes still find
  the transistor deck's own lock, and the model's pump figures are taken at that level.
- The pump's standby fault reran the whole ``model`` bench at ss after every row (about 13 CPU
  minutes). The project row ``standby_droop`` now holds vctrl's drift in standby, filter floating
  and pump and oscillator off, at every preset, within 15 mV/ms: the model's relock at ss reaches
  3 µs near 30 mV/ms. It reads 0.6, 3.9 and 2.55 mV/ms at tt, ss and ff, and with the fault 13.35,
  205.1 and 2.65 mV/ms, so the fault is caught at ss by a bench of about 6 CPU seconds a corner.
  The fault still moves the model's relock row, which ``standby_relock_hot`` keeps at ss.
- ``daufrac.ngspice`` records each run's time points and the kind of deck (oscillator, whole loop,
  block) beside its CPU seconds, from which the README's table gives each bench's cap.

Cost before and after
~~~~~~~~~~~~~~~~~~~~~

CPU minutes of each bench's ngspice runs at each corner in the clean-clone CI runs of f9c7861 and
4a41a18 (number of runs where more than one):

============== ============ ============ ============ ============ ============ ============
Bench          tt, f9c7861  tt, 4a41a18  ss, f9c7861  ss, 4a41a18  ff, f9c7861  ff, 4a41a18
============== ============ ============ ============ ============ ============ ============
``aac_sweep``  32.8 (7)     34.5 (7)     9.3 (2)      9.5 (2)      9.4 (2)      9.6 (2)
``loop``       16.2         18.3         16.2         17.7         18.9         19.6
``model``      13.2         13.4         13.1         13.0         11.5         11.1
``pfd_cp``     7.7          4.6          7.4          4.4          8.4          5.6
``vco_tune``   6.1          2.5          6.1          2.4          6.3          2.8
``vco_noise``  2.4          2.5          2.4          2.5          2.6          2.6
``tap``        1.1          1.3          1.0          1.2          1.4          1.9
``standby``    —            0.1          —            0.1          —            0.4
============== ============ ============ ============ ============ ============ ============

The rows' ngspice runs took 181.7 CPU minutes against 193.3 and the faults' 4.0 against 16.3; the
whole run 215.2 against 236.2, and 32 minutes on 8 cores against 45. The run of 4a41a18 saw 1.22 ms
a step of an oscillator deck, about a third more than the 0.65 to 0.95 ms of quieter runs, so the
benches whose step counts did not change (``model``, ``loop``'s search and tune, ``aac_sweep``,
``vco_noise``) read the same or more. ``loop`` at ff took 14.6 minutes from start to end under a full
load, within half of its 30-minute time-out, and is the longest chain; the estimate on two cores
is 108 minutes. The run is still over 150 CPU minutes, so ``ci_cpu_minutes`` stays in
``signoff/pending``: what remains is the search and tune that ``model`` and ``loop`` each repeat
at 50 steps a cycle (4.6 to 5.4 CPU minutes a corner each), the model's tunes at the other
temperatures (about 2.8 a tune, two at tt and one at ss and ff), the loop's settling run (about 6 a
corner) and the tail sweep's kick runs at 200 steps a cycle (about 3 a run over 11 runs).

Attempts not kept
~~~~~~~~~~~~~~~~~

1. Eight kicks on outp instead of ten in the tail sweep and its AAC point, which fit three
   harmonics instead of four and would save about 7% of ``aac_sweep``. A refit of the kicks of one
   waveform with the first eight read 0.956 dB at ss and −40 °C against 0.929, and 2.052 against
   2.095 at ff and −40 °C. The real run with eight kicks, whose levels each end 2.7 ns sooner, read
   1.29 and 1.87 dB.
2. A longer settle of each sweep level, to see whether the sweep was settled: 6, 12 and 24 ns read
   0.93, 0.66 and 1.02 dB at ss and −40 °C and 2.10, 2.04 and 2.33 dB at ff and −40 °C. The figure
   moves by up to 0.36 dB with the settle, so the sweep was not settled at 6 ns either. The
   detectors' coupled nodes carry each level's history into the next, and the sweep's best depends
   on df/dI read from neighbouring levels. The sweep was rebuilt with settled levels (Sign-off on two
   cores, below).
3. 25 steps a cycle for the loop model's reads and the noise operating point (above).

Sign-off on two cores
---------------------

The clean-clone run of 18efb6d pinned to two cores took 122 minutes and 239.3 CPU minutes, where CI
stops at 120. Each cut below was run beside the unchanged benches on an 8-core machine with four to
twelve other simulations, so CPU seconds compare only within one table.

Settling run
~~~~~~~~~~~~

A time point of the loop bench's settling run cost about 7.5 ms, against 1.2 ms for an oscillator
deck. Counted from ngspice's ``rusage all`` on the settling run of tt alone (2.6 µs):

======================================== =============== ===============
Figure                                    settling run    oscillator deck
======================================== =============== ===============
circuit equations                         2625            984
time points, accepted and rejected        42,112, 15,304  fixed step, none rejected
Newton iterations a time point            4.2             3.1
CPU a Newton iteration                    1.21 ms         0.39 ms
======================================== =============== ===============

- The deck holds nothing beyond the PFD, pump, filter and bias, but the PFD alone is 1558 of the 2625
  equations, more than the whole oscillator deck. Its kit cells list every finger as a transistor of
  its own with about five internal nodes, and the four ``inv_16`` drivers of the pump's switches are
  664 equations. The decks now include a copy of the corner's netlist in which the kit cells'
  parallel fingers are merged into one instance (``daufrac.netlist.merge_kit_cells``), as the drawn
  tank's are: 1815 equations. Its phase errors followed the unmerged run's within 4.7 ps cycle by
  cycle.
- The XSPICE reference and fitted oscillator make ngspice lower trtol from 7 to 1 for the whole
  circuit ("Reducing trtol to 1 for xspice 'A' devices"), which is why the run takes about 160 time
  points a reference cycle: 96 in the 2 ns after the rising edges and 43 around the falling ones,
  where ref's delay chain and the flip-flops switch as well. At trtol 7 (``set xtrtol=7``) the run
  took 17,647 points and 132 s against 42,112 and 294 s, but its phase errors moved by up to 332 ps
  and it did not lock within 10 ps; at 3 and 2 they moved by 40 and 19 ps. The pump's charge per
  cycle needs the tight control, so trtol stays at 1.
- ``.options bypass=1`` moved the first phase error by 26 ps. Not kept.
- KLU took 13 to 18% off the settling, whole-loop and pump decks (4.9 ps cycle by cycle). It did
  nothing for the tap bench, which keeps Sparse.

With the merged cells and KLU the settling run took 183 s at tt against 318 s, the pump's in-lock run
of ``pfd_cp`` 48 s against 89 s and the transistor cycles 80 s against 138 s (CPU seconds in two
runs side by side). ``loop`` took 715, 726 and 845 CPU seconds at tt, ss and ff against 1015, 1094
and 1238, and printed the same figures: the model error 9.944, 7.083 and 12.676% against 9.950, 7.076
and 12.678%, the spur −81.93, −80.28 and −82.17 dBc against −81.93, −80.17 and −82.30, and ``model``
the same rows to the last digit. ``make relock`` at tt printed the same figures, its transistor run
taking 240 CPU seconds against 383.

Tail sweep
~~~~~~~~~~

- The sweep is settled. One run at 25 steps a cycle steps the tail through the six levels, 30 ns each,
  and each level is then kicked in a run of its own at 200 steps a cycle, restarted from the level's
  own state: the means over whole cycles of the AAC's held node, detector inputs and outputs, the
  varactor's gates, the divider's clock gates and the tank nodes. A charge of swing/(ω²L) across the
  tank in a 20 ps pulse puts it within 2 to 6% of its swing at once, so the fine step is spent on a
  few ns of the tank's own settling and not on tens of ns of growth from 10 mV. The kicks are planned
  from the coarse run's frequency, so the preview run is gone. The AAC point's kick run (also that of
  ``vco_noise`` and of the model's noise at ss) starts the same way, 34 cycles before its first kick
  instead of 25 ns after a 10 mV start.
- ``make sweep-settle`` runs ``aac_sweep`` at ss and ff at −40 °C with every settle as built and
  doubled (``DAUFRAC_SWEEP_SETTLE_SCALE=2``):

  ========================== ========= ========= ======= ========= ========= =======
  Figure                      ff ×1     ff ×2     move    ss ×1     ss ×2     move
  ========================== ========= ========= ======= ========= ========= =======
  pn_penalty_db               1.17      1.10      −0.07   −0.52     −0.47     0.05
  AAC point (dBc/Hz)          −121.01   −121.01   0.00    −122.55   −122.54   0.01
  level 1                     −111.24   −111.26   −0.02   −111.59   −111.60   −0.01
  level 2                     −114.48   −114.48   0.00    −114.53   −114.52   0.01
  level 3                     −120.07   −120.06   0.01    −119.01   −118.97   0.04
  level 4                     −116.29   −116.24   0.05    −119.17   −119.23   −0.06
  level 5                     −110.95   −110.95   0.00    −113.66   −113.65   0.01
  level 6                     −107.84   −107.82   0.02    −110.14   −110.12   0.02
  ========================== ========= ========= ======= ========= ========= =======

  Doubling every settle moves the penalty by at most 0.07 dB. Doubling only the coarse settle (30 to
  60 ns) moved each level by 0.03 dB or less at ff and −40 °C.
- Settled, the penalty reads −0.39 and −0.17 dB at tt (−40 and 105 °C), −0.52 and −0.13 at ss and
  1.17 and 0.21 at ff, against −0.66, −0.08, −0.66, −0.15 and 0.49 from the unsettled sweep (no
  figure at ff and 105 °C was kept from it). The mismatch samples at tt and 105 °C read 0.88, −0.23,
  −0.15, 0.00 and −0.02 dB (0.96 at most before). The gears' offsets are unchanged to the last digit.
- Three restart faults were met on the way. A restart with 10 mV across the coil dropped ``detp`` by
  12 mV through its coupling capacitor, so the tank nodes are preset at their means. The varactor's and
  the divider's coupled gates jumped when the tank restarted, so they are preset as well. After a
  restart the frequency still drifts by 50 to 80 ppm over about 10 ns while v1, v2 and v3 move from
  their 25-step values towards their 200-step ones, nearly alike at every level, so df/dI moved by
  0.01 MHz/mA or less.
- The estimate depends on where the kicks fall in the cycle. Ten kicks on outp fit four harmonics,
  nine coefficients, which is close to an interpolation. Over eight placements of the settled sweep
  at ff and −40 °C the penalty read 0.67 to 1.17 dB, and a restart settle longer by half a cycle moved
  some levels by 0.3 dB. The settle after the start kick and the bias snapshot are therefore whole
  cycles (10 and 12, and 24 at the AAC point), so that a change of settle shows as settling and not as
  a change of placement. The spread itself stays in the estimate. It is more than a tenth of
  ``aac_optimum``'s margin at ff and −40 °C (0.33 dB), which limits how finely a cut of the sweep
  can be judged. A fit with fewer harmonics for its kicks, or more kicks, was not tried.
- The settled sweep costs what the unsettled one did: 242,182 time points against 244,532 at ff and
  −40 °C, and 53.2 CPU minutes over the 11 runs against about 54. The seven kick windows (the AAC
  point and six levels, 18 kicks four cycles apart at 200 steps a cycle) take about 115,000 points a
  run, about 140 CPU seconds, and the operating point 81,600. The old level run spent only 56 ns of its
  216 ns on settling, so a settled sweep can't halve the bench without fewer kicks, levels or
  operating-point reads. The 28 CPU minutes are not reached.
- Not kept: the sweep's band run at 25 steps a cycle (15,672 points a run), which moved the rows by
  under a tenth of their margins at five ends but took band 21 for 22 at tt and 105 °C; half the bias
  snapshot (penalty 1.09 for 1.17 dB at ff and −40 °C); eight and six kicks for ten and eight (0.54 for
  1.17 dB there). The held-node runs at 25 steps a cycle were not run, because Kvco is read from the
  difference of two runs and the coarse reads sit 385 to 593 ppm off, about 17 MHz/V on about 30.

Tunes
~~~~~

- The model reads the tanks at the other temperature end only in its cross-temperature cases: band
  search at the middle preset, the gain counts at the calibrating end, and the lock voltage and Kvco
  at the lock point. At every corner these cases lock between presets 1 and 3, and their gain counts
  there clear the target by more than the one count of rounding, so the controller's arithmetic picks
  segment 1 or 2 whatever presets 0 and 4 read. The tunes there now read the middle three presets
  (106,874 points for 139,113), and the bench tunes the outer two in a second run wherever a case
  could read them (it did not happen at any corner). Their first read starts from the held node of the
  corner's own temperature and rings at ss and −40 °C down to −115 ppm at 230 ns, within 0.3 ppm at
  330 ns, so the first segment is 350 ns. The three reads agree with the five-preset run within 1.7 ppm.
- ``pfd_cp``'s own tune reads the middle presets with a 100 ns retune and a 100 ns vctrl step (42,247
  points for 84,486), and the outer ones only where the controller's arithmetic could read them. The
  pump code is unchanged, the lock voltage moves by at most 0.25 mV and the chord by 0.15%.

  ============================== ========= ========= ========= ========= ========= =========
  Figure                          tt before tt after  ss before ss after  ff before ff after
  ============================== ========= ========= ========= ========= ========= =========
  loop_bandwidth (MHz)            1.0780    1.0779    0.9630    0.9626    1.3643    1.3643
  bandwidth_cases_low (MHz)       1.0780    1.0779    0.9630    0.9626    1.1066    1.1064
  bandwidth_cases_high (MHz)      1.2627    1.2626    1.0658    1.0658    1.3643    1.3643
  phase_margin (deg)              60.978    60.979    62.256    62.256    62.644    62.644
  reference_spur (dBc)            −81.93    −81.69    −80.17    −80.34    −82.30    −83.04
  ============================== ========= ========= ========= ========= ========= =========

- Not kept: 25 steps a cycle for the other-end tunes. Their reads fell 108 to 234 ppm, by different
  amounts at different presets, and at ff the pump-code-10 case calibrated at 105 °C dropped out, so
  loop_bandwidth read 1.3389 for 1.3643 MHz, over a tenth of its margin. A 100 ns retune for them kept
  the figures but the reads at ss and −40 °C still rang by 4 ppm between 100 and 150 ns.
- Not kept: the loop bench's search and tune at 25 steps a cycle (about 150 CPU seconds a corner). At
  ss the search took band 7 for 8, the settling run's phase error still moved at its end (locked 0)
  and the model error read 12.65% for 7.08%; at tt the power read 20.71 for 20.10 mW.
- Left as it is: the band search's 260 ns settle after bit 5. Turning bit 5 on discharges the units'
  plates through their pull-downs, and the code-48 read falls by 56 ppm between 160 and 260 ns and by
  19 ppm more by 550 ns, which puts the unit capacitance 0.025% low, a tenth of a search count at the
  end bands.
- Not kept: the loop bench's and the model's own tunes on presets 1 to 3 with the step (129,262
  points for 168,963, first segment 300 ns), with the outer presets tuned in a second run wherever the
  pump code, a model case, the relock or the model comparison would read them. Every row stayed within
  a tenth of its margin, but the saving is about 3.5 CPU minutes a CI run, the relock at ss needs
  preset 0 (it swings vctrl down to 0.49 V, under preset 1) and saves nothing there, and the guards
  that a three-point tank needs through the model's relock and phase step are more code than the cut
  is worth. The relock at ff moved from 1.81 to 1.90 µs, a tenth of its margin being 0.12, through a
  restart time that is bimodal there: 0.13 µs later the restart's frequency sits 14 to 21 ppm from its
  final value against a 20 ppm tolerance, and held starts a few tenths of a millivolt apart read 0.13
  or 0.30 µs. With a 200 ns first segment, preset 1's first read at ss was 4.9 ppm low, because
  ``oscillator.HELD_START`` holds 0.932 V for ss where the tunes settle at 0.896 V.
- The vctrl step's fit (``tuning.step_response``) is ill-conditioned at 25 steps a cycle: at ff
  ``pfd_cp``'s pole and zero read 42.9 and 55.3 MHz before and 85 to 90 and 126 to 146 MHz with only the
  presets before the step changed, while the cycle frequencies after the step agree within about
  20 kHz of a 1.67 MHz step. The share and the time constant trade against each other. The spur moves
  by under 0.4 dB through it, and the fit was left as it is, since the model's and the loop bench's
  figures follow it.

Loop model against the transistors
----------------------------------

- Into an ideal held node the pump delivers its static current (153 µA for code 5 at tt), but into
  the filter it delivers 123 µA a second of pulse width and −6 fC in a cycle without phase error. The
  pump node moves during a pulse, and the 64 µm switches and the current sources' common nodes share
  their charge with it. The model first took the static currents and read the loop gain 25% high.
  The model bench now measures the charge per cycle into the filter with fb on time and 100 ps late,
  scales the static currents per code by the ratio, and takes the on-time charge as the pump's offset.
- The first comparison of model and transistors on a 100 ps phase step read 44%. The transistors'
  record was taken from the error held in lock (31 ps) and the model's from zero, while the model
  holds 43 ps. Both are now taken from their own static error, which gives 9% at tt.
- On a 500 ps first error the transistors corrected about a third more slowly than the model: a pulse
  that long moves the pump node by 85 mV and loses more charge. The comparison uses a 100 ps step,
  where the pump is linear.
- The model was compared with the settling run, whose oscillator and dividers are behavioural, and
  the ten cycles with every block on transistors gave only counts and the sign of the correction.
  Those cycles started at the lock voltage of the behavioural oscillator. At 25 steps a cycle the
  trapezoidal rule runs the transistor tank 0.53% slow, so they started about 5000 ppm off their
  own lock in simulated time (2.9851 GHz read raw at tt before the loop closed, in a run of
  03ade79 that read 3.0127 GHz corrected over the cycles), and vctrl rose 335 mV within them. ``model_error_pct`` now compares the model with the run on
  transistors, started in lock:

  * The reference of that run is 30 times slower than the warped tank frequency, tan⁻¹(π f h)/(π h)
    at f = 3 GHz, so the loop locks where the tank's corrected frequency is 3 GHz, the lock point
    at which the model's parameters are measured. Locked at 100 MHz instead, the loop would hold
    vctrl about 0.4 V higher.
  * Two probes find the lock voltage on the run's own deck and step, with the detector in reset and
    vctrl clamped. The first runs at the settling run's lock voltage, the second at the level that
    the calibrated chord slope gives. The second releases the clamp as the run does and runs on to
    the first fb edge. Where it still reads more than 20 ppm off after the clamp's release, the level
    is moved along the slope between the two probes.
  * The run starts as the second probe did, and the reference is placed so that the PFD sees that
    fb edge on time. Its phase moves 100 ps later in the low half cycle after the second compared
    edge, and nine cycles follow. Each response is taken from the error that it held before the
    step, the transistors' from the mean of the two edges before it.
  * ``transistor_start_ppm`` is the tank's corrected frequency from the clamp's release to the first
    compared edge, with the loop still open. The bench fails if it lies more than 100 ppm from
    3 GHz or if the first edge lies more than 50 ps from its place. The sign check now asks for the
    direction of the step: a negative response, a net down charge after the step and a falling
    vctrl.
  * Attempts not kept, in development runs at tt and ss (``build/sim/dev1-tt`` to ``dev3-ss``):

    1. The first fb edge taken from the first probe, moved by the tank's phase gain at the new
       level (19 ps at tt). The divider saw rst_b one 1.5 GHz clock earlier than in the probe, and
       fb came 650 ps early, which a prediction can't follow. The second probe now runs at the
       run's level up to that edge.
    2. A clamp of 20 mS. It held down vctrl's ripple at the tank's frequency, and at its release the
       mean of vctrl rose 2.4 mV (ss) to 5 mV (tt) and fell back through R1 over about 30 ns, so the
       oscillator drifted by up to 86 ppm through the compared cycles. The clamp is now 1 mS, which
       holds the start's well current (about 0.3 µA) within 0.3 mV and leaves the ripple alone.
    3. The first fb edge at the settling run's static error (77 ps at ss) instead of on time. The
       pump after its start holds a smaller offset than after microseconds in lock, and the first
       cycles put a net +95 ps of pulse into the filter, so vctrl rose 17 mV before the step.
  * With fb on time the pump's offset at its start still pulls vctrl down about 3 mV in the first
    cycle at tt, and the oscillator runs 53 ppm slow over the two cycles before the step
    (``transistor_before_step_ppm``). The error then ramps by about 1 ps a cycle, which is of the size
    of the difference from the model at tt (8.6 ps at the last cycle). The drift is 18 ppm at ss and
    65 ppm at ff, where the difference reaches 12.5 ps. A second run at tt without the step, from
    the same probes (``build/sim/dev-baseline-tt``), drifted from −0.2 to 9.5 ps over the eleven
    compared edges. With that run's errors taken off edge by edge instead of the mean of the two
    edges before the step, the transistors lie within 0.70 ps of the model (0.70%). Such a run costs
    about 150 CPU seconds a corner more, and the bench does not make it.

  Figures of the ``loop`` bench at commit 891e346 (schematic, tank extracted). The reference
  moves 100 ps, so ``model_error_pct`` is about the largest difference in ps.

  ============================== ========== ========== ==========
  Figure                         tt         ss         ff
  ============================== ========== ========== ==========
  transistor_vctrl_v             0.77783    1.05046    0.84623
  first probe off lock (ppm)     273.5      −443.9     293.6
  transistor_start_ppm           0.6        −0.0       −14.7
  transistor_before_step_ppm     −52.8      −18.4      −64.8
  step_last_error_ps             −58.59     −70.25     −51.07
  model_error_pct                8.726      3.890      12.765
  ============================== ========== ========== ==========

  Runs: ``build/sim/step-tt``, ``step-ss`` and ``step-ff``.

- In an earlier pair of runs the figure at ss moved from 6.0 to 28.6% with the extracted tank's
  devices merely listed in another order. Two checks at ss, commit 891e346, of the new figure:

  ========================================== ================ ============ ========================
  Run                                        model_error_pct  start (ppm)  folder
  ========================================== ================ ============ ========================
  as committed, 25 steps a cycle             3.890            −0.0         ``step-ss``
  tank's 200 device lines in reverse order   3.902            −0.2         ``step-ss-reordered``
  step halved, 50 steps a cycle              3.369            0.0          ``step-ss-halfstep``
  ========================================== ================ ============ ========================

  The reversed extraction was made by hand in the run's clone and restored after the run, and the
  halved step was set in ``benches/loop.py`` for that run alone. Both moves stay well within 3
  points. At the halved step the lock lies at 1.03338 V instead of 1.05046 V: the tank's corrected
  frequency still depends on the step by about 220 ppm, which the lock search takes up. That run
  took 1143 CPU seconds, the probes and the transistor run 475 of them.
- The same checks on the pump and filter of the CI run of d93f32e (gate switches 8/0.15 µm, R1
  34 kΩ, oscillator decks on KLU), at ss, each in its own clone of that commit:

  ========================================== ================ ============ ===========================
  Run                                        model_error_pct  start (ppm)  folder
  ========================================== ================ ============ ===========================
  CI run of d93f32e, 25 steps a cycle        4.876            −0.1         CI, ``spec/loop/ss``
  tank's 200 device lines in reverse order   4.882            −0.1         ``build/sim/loop-ss-r1``
  step halved, 50 steps a cycle              4.444            −0.0         ``build/sim/loop-ss-r2``
  ========================================== ================ ============ ===========================

  The figure moves by 0.006 and 0.43 points. The lock lies at 1.05048 V in the reordered run and at
  1.03341 V at the halved step.

- ``make loop-full`` at tt, commit 403dd78 (pump and filter as in the CI run of d93f32e; schematic
  with the tank extracted): every block on transistors from the middle preset, first fb edge 1 ns
  late, 3.5 µs at 25 steps a cycle with the reference at the slowed tank frequency over 30. Band 21,
  pump code 9. The loop locked, held within 10 ps for 1 µs, 2.196 µs after the close, where the
  settling run of the CI run reads 1.633 µs from 0.5 ns. The errors at the pins are 1128.9 ps at the
  first edge and 929.3 ps at the end, which hold the PFD's ref delay of 919.8 ps at tt, so the loop
  ends 9.5 ps from alignment at the flip-flops. Power 20.27 mW. The run took 49.0 CPU minutes and
  the whole bench 53.1. A first start at 5 µs and 50 steps a cycle, at 7741631, had used 45 CPU
  minutes in 62 minutes of wall time and would have passed the bench's 240 minutes, so it was
  stopped.

Relock
------

- With the measured blocks at tt, the model's worst relock was 3.65 µs. The first fb edge after the
  divider's release comes 15 periods of the 1.5 GHz clock and 0.62 ns after the first clock edge that
  sees rst_b, so 0.62 to 1.29 ns after its reference edge, always late. The PFD now delays ref by
  about 0.9 ns before its flip-flop, which centres that error on zero. In lock the loop aligns fb with
  the delayed ref, which only moves the output's phase against the reference.

- The first standby exit on transistors (``relock``) started with the AAC's held node at 0.63 to
  0.68 V instead of about 0.88 V. In standby the controller turns ``en_vco`` off with ``hold`` on,
  and the disable preset (M26 in ``aac``) tied the held node to the bias diode, so the tail voltage
  was not held at all. The swing then reached 90% only 332 ns after the exit at ss, after ``rst_b``'s
  release, and the loop started 950 ppm low. The model had missed it, because its standby bench saw
  the held node pinned and read no droop. A series switch on ``hold_b`` (M41) now opens the preset
  in standby. The held node droops 0.16 mV (tt) and 1.15 mV (ss) in 1 ms, and the oscillator is
  within 64 to 335 ppm of its final frequency when ``rst_b`` is released.
- At 25 steps a cycle the simulated oscillator runs 0.53% slow, so every fb period of a transistor
  run is about 54 ps long and the phase error ramps by that much a cycle. Started 300 ps early, the
  error changes sign within the ten cycles, and vctrl's period means follow the last pump pulses
  through R1. The ``relock`` bench therefore judges the correction on the charge of C1, against the
  mean error and the pump's net charge. A run at 50 steps a cycle would cut the ramp to 14 ps but
  cost 4.5 CPU minutes more a corner.
- The committed model sets of ``tests/cases`` still held the schematic tank, whose band at tt is 25
  against 21 on the extraction. They are refitted (``make model-cases``) on the extracted tank with
  the AAC's hold mended, and the ``relock`` bench measures its own band and pump code.

Controller flow
---------------

- The platform's adder map gave half- and full-adder chains, and the quick ABC pass of the flow's
  generic synthesis turned a prefix map back into ripple chains. A 16-bit subtraction took about
  9 ns at the slow corner and setup missed by 7.8 ns. ``ADDER_MAP_FILE`` is now empty and ``SYNTH_ARGS`` is
  ``-noabc``, so only the timing-driven ABC pass maps the adders (−1.4 ns).
- Two single-cycle paths still missed setup at the slow corner after routing (−1.6 ns). Gain
  calibration chose the segment, subtracted and decided in one cycle (about 11 ns of logic at ss),
  and the lock detector subtracted, clamped, summed and compared in one. The slope and the window
  error are now registered, which costs one reference cycle in calibration and in each lock
  decision. Setup slack is then 0.296 ns at the slow corner.
- A fresh DRC check of the final layout sometimes finds one li1 spacing fault at a buf_4 output pin
  that the router's own last count (0) misses. It depends on where one buffer lands, so the seed
  does not move it. The committed floorplan (38% utilisation, density 0.55) is clean, and the bench
  counts the larger of the router's count and the fresh check, so a run that lands the buffer there
  fails.
- The kit has no cell Liberty at 1.71 or 1.89 V. The slow corner uses ss at 1.60 V and 100 °C, whose
  lower supply outweighs the 5 °C, and the fast corner ff at 1.95 V and −40 °C.
- OpenSTA's fanout count crashes openroad when no fanout limit is set, so the bench counts slew and
  capacitance violations but not fanout.
- The flow passes ABC a target of 10 ps, since it reads the SDC's period in ns as picoseconds. ABC
  therefore maps for speed throughout. We left it so.
- Two runs of the flow from one source, in two folders, gave the same slack and counts. A run takes
  about 6.8 minutes and 11.5 CPU minutes on an idle 8-core machine, and about 20 CPU minutes beside
  other runs.

Crossings of the corners
------------------------

The three corners pair slow transistors with hot, high resistance and high capacitance, and fast
transistors with cold, low resistance and low capacitance. ``make crossings`` runs every block
bench once at the four crossings of those ranges, outside CI, with the corners of
``benches/crossings.toml``: ss at −40 °C (1.71 V, res and cap high), ff at 105 °C and 1.71 V (res
and cap low), ss with res and cap low (105 °C, 1.71 V) and ff with res and cap high (−40 °C,
1.89 V). The last run took 33 CPU minutes, and its 12 rows were met. The ``tap`` bench joined the
crossings later and was run there alone (``signoff sim benches/crossings.toml tap``, 1.4 to 2.2 CPU
minutes a crossing), and its four rows were met at each.

============================================ ========= ========== ========= ========== ==============
Bench and figure                             ss_cold   ff_hot_low ss_rc_low ff_rc_high tt, ss, ff
============================================ ========= ========== ========= ========== ==============
vco_open loop gain, code 63                  2.39      2.60       2.40      3.34       1.91 to 4.17
vco_open f, code 0 at 1.45 V (GHz)           3.113     3.369      3.366     3.134      3.106 to 3.387
vco_open f, code 63 at 0.35 V (GHz)          2.543     2.879      2.873     2.558      2.549 to 2.882
vco_open Kvco, code 32 (MHz/V)               36.4      21.2       23.1      33.4       18.1 to 37.9
pfd reset pulse (ps)                         270       189        268       157        157 to 268
cp mismatch, code 9, worst (%)               −2.26     0.57       −1.23     0.50       −1.23 to 0.50
cp disabled, out at 0.9 V (nA)               0.00      −0.04      −0.04     0.00       −0.04 to 0.00
lpf preset settling (µs)                     3.87      2.13       2.20      3.29       1.97 to 3.62
bias ib_aac and the other outputs (µA)       13.5      30.3       31.5      13.4       19.9 to 20.4
bias iref_cp (µA)                            21.6      26.5       26.9      23.7       20.2 to 31.6
bias vvar (V)                                1.346     1.368      1.381     1.347      1.276 to 1.398
div2 ratio at 2.6, 3.0 and 3.5 GHz           2         2          2         2          2
div2 converter duty at 3.5 GHz (%)           45.6      50         50        49         49 to 51
div15 ratio, either release phase            15        15         15        15         15
outbuf swing, single-ended (mV)              508       329        358       500        388 to 462
outbuf turn-on (ns)                          28.4      18.4       22.1      16.4       16.1 to 22.4
varactor_ac gain ratio at 1 MHz              0.9994    0.9997     0.9997    0.9993     0.9994 to 0.9997
tap period errors                            0         0          0         0          0
tap duty (%)                                 45.3–49.1 49.7–50.0  49.1–50.0 48.0–49.6  48.0 to 50.0
tap write margin (V)                         0.42      0.84       0.72      0.86       0.72 to 0.86
============================================ ========= ========== ========= ========== ==============

- At ss_cold the duty of ``sclk`` at ÷2 is 45.3%, 0.3 points inside the tap's duty row, because
  its output rises more slowly there than it falls. It is not mended.
- Both dividers counted exactly, the ÷15 released on either phase in 15 cycles, and the PFD's
  pulses ended on its reset at every crossing. The oscillator started everywhere, and its bands
  still cover 2.925 to 3.075 GHz with the crossing's own capacitance.
- The ``pfd`` and ``cp`` decks set ``vdd`` to 1.8 V after the corner's header, and the later
  ``.param`` wins in ngspice, so both benches ran at 1.8 V at every corner. The decks now take
  ``vdd`` from the corner.
- The ``pfd`` deck stopped at 13 ns. With the ref delay ahead of the flip-flop, the late case at
  ss_cold and ss_rc_low reset after that, and its measure failed. The run now ends at 14 ns.
- With the pump disabled, 268 nA flowed into the filter at ff_hot_low, the standby leak of the pump
  described above. With the dummy buffer's tails on iref it is −0.04 nA at every crossing, and the
  row ``cp_standby_leakage`` of ``benches/crossings.toml`` holds it within ±1 nA, which moves the
  filter by 24 mV over 1 ms of standby.
- At code 0 the pump's up current is 3.5 to 4.9% high at ff_hot_low, because the off lvt PMOS bits
  leak about 0.9 µA at ff and 105 °C. Calibration picks codes 6 to 14 at Kvco 20 to 45 MHz/V, where
  the same leakage is under 0.6%.
- The pump mismatch at ss_cold is mended (see "Phase detector and pump"): code 9 at 1.45 V now reads
  −1.48%.
- Not mended: the beta multiplier gives 19.9 to 20.4 µA at the three corners, but 13.4 µA at high
  resistance and −40 °C and 31.5 µA at low resistance and 105 °C. Each block bench runs from an
  ideal 20 µA reference, so none of them sees this. With 13.5 µA at ss_cold, the ÷2 and converter
  at 120 mV of input give 83.7% duty at 3.12 GHz and stop at 3.5 GHz, where 20 µA gives 47 and
  46%. The output buffer's swing at ff_hot_low is 378 mV and its turn-on at ss_cold 34 ns with the
  crossing's own current.
- The beta multiplier's current is 1/(2 β Rs²) for K = 4. Mobility falls with temperature, so the
  current rises about 1.5 times from −40 to 105 °C, and the resistor corners move 1/Rs² by about
  the same factor. The three corners pair hot with high resistance and cold with low resistance,
  which cancel. The crossings pair them the other way, which compounds.
- For any current of the form f(T)·g(R) that is equal at ss and ff, the crossings sit at 20/k and
  20·k µA, where k is both the temperature ratio and the resistor ratio. The crossings can only
  narrow if the temperature and the resistance dependence shrink together. Every resistor of the
  kit moves with the res corner (res_high_po 325 +45/−48 Ω/sq, res_xhigh_po ±15%, the diffusions
  about ±14%), so the resistance dependence can only shrink by putting a transistor into the
  degeneration, and a transistor brings a process spread between ss and ff.
- Note that vvar is built from the same current (the PNP plus I·Rv), so any change to the
  current's law also moves vvar.
- Three attempts, each a triode nfet_01v8 in series with a shorter Rs:

  ================================================ ======= ======= ======= ======= ========== ========= ==========
  ``bias`` bench, ib_aac (µA)                      tt      ss      ff      ss_cold ff_hot_low ss_rc_low ff_rc_high
  ================================================ ======= ======= ======= ======= ========== ========= ==========
  design kept, Rs 15.82 µm                         20.00   19.92   20.36   13.51   30.32      31.45     13.37
  1: Rs 14 µm and 40/4 µm, gate at vdd             20.39   19.49   21.51   14.39   28.04      28.65     14.45
  2: Rs 10 µm and 10/4 µm, gate at vdd             18.99   16.42   22.24   15.41   20.83      20.57     16.28
  3: Rs 12 µm and 80/1 µm, gate on nb              19.19   19.36   19.23   12.40   30.54      31.66     12.33
  ================================================ ======= ======= ======= ======= ========== ========= ==========

- Attempt 1 narrowed the crossings a little and put ff 5.6% high. Attempt 2 gave the narrowest
  crossings, 15.4 to 20.8 µA, but ss fell 18% and vvar at ss fell from 1.276 to 1.175 V. Attempt 3,
  whose gate drive follows the core's own diode, held the three corners within 0.9% of each other
  but 4% low, and left the crossings as they were. None was kept, and the schematic is as before.
  iref_cp did not move in any attempt (it is vmid across Rref). Start-up stayed under 1.1 µs.
- The next step is a current that needs neither the resistor nor the mobility, for example one that
  is trimmed, or consumers (the ÷2 at 3.5 GHz and the output buffer) with enough margin at 13.4 µA.

AAC swing at the crossings, three attempts:

- The upper detector reads a gate-source voltage at its peak current, and the row's reference is
  the pair's threshold. At 105 °C and 1.71 V the detector's gate-source voltage moves by about
  70 mV between ss and ff, while the pair's threshold moves by 11 mV (0.677 V at ss_rc_low,
  0.666 V at ff_hot_low, 8 µm finger). At 1 µA/µm and 1.36 V of drain voltage the gate-source
  voltage of an L = 0.15 µm device is 0.590 V at ss_rc_low and 0.519 V at ff_hot_low for W = 2 µm,
  and the spread was 72 to 99 mV for widths of 1 to 8 µm at 1 and 10 µA/µm. The swing over Vth
  therefore spans 0.943 at ff_hot_low to about 1.047 at ss_rc_low, wider than the ±5% window, and
  any resizing of the detector trades one end against the other.
- The two PMOS level shifts (M10 as a peak detector, M12 as a follower) are the same device and
  moved by only 6 mV between those two crossings. With the upper detector's drain held at 0.95 V in
  the reduced deck, nearer the pair's own drain voltage, the spread fell by only 9 mV. Drain-induced
  barrier lowering is not the cause.
- Three attempts (``aac`` bench, swing over Vth, settling in µs in brackets):

  ============================================================ ============ ============ ============ ============
  Attempt                                                      ff_hot_low   tt           ss           ff
  ============================================================ ============ ============ ============ ============
  design kept                                                  0.943 (0.31) 1.014 (0.32) 1.044 (0.45) 1.002 (0.27)
  1: M8, M9 1/0.15 µm, M1 1 µA                                 0.979 (0.31) 1.027 (0.34) 1.075 (0.54) 0.999 (0.30)
  2: M8, M9 8/0.15 µm (the pair's finger), M1 8 µA             0.897 (0.31) 1.000 (0.31) 1.039 (0.48) 0.995 (0.22)
  3: as 1, M6 4.8 µA                                           0.943 (0.30) 1.002 (0.33) 1.043 (0.54) 0.981 (0.30)
  ============================================================ ============ ============ ============ ============

- Attempt 1 met ff_hot_low but put ss at 1.075, past the window, and moved the tail current at ss by
  3%. It would also move ``aac_optimum``, whose swing sits near the tail-current null. Attempt 2,
  with the same current density at the pair's finger width, widened the spread. Attempt 3 pulled
  attempt 1 back to the center with the follower current and returned ff_hot_low to 0.943. None was
  kept, and the schematic is as before. ``aac_sweep`` was not run, because no attempt was kept.
- The next step is a reference that moves with process as the detector does, for example a threshold
  taken from a diode-connected pair device at the detector's current density, rather than a new
  detector size.

Loop calibration
----------------

- Into the filter, the pump's charge per unit of phase error is 63% (ss) to 80% (ff) of its static
  current, for the reasons above. Calibrated for a static Icp·Kvco of 7500 A·Hz/V, the loop's
  bandwidth came out at 0.81 to 1.21 MHz over the corners and lock points, 0.6% inside its row at
  ss. The controller's gain constant is now 1081, for 9000 A·Hz/V. The last CI run reads 0.83 to
  1.21 MHz. A larger constant would centre the bandwidth in its row, but the pump's 16 units then
  fall short of the gain at Kvco 20 MHz/V (0.79 of the target at 10170 A·Hz/V), and the
  calibration's unit test holds the loop gain within 15% from 20 to 50 MHz/V, so the constant stays.
- Calibration counts the slope of the preset segment that brackets the lock point, while the loop
  sees the local slope there. Through the first varactor's five presets the two differed by up to
  26% at tt. The model judges bandwidth and margin with the local slope of the fitted curve and
  prints its ratio to the calibrated slope, which the flatter varactor keeps within 0.92 to 1.09.
- With the AAC in its lock gear the loop sees the oscillator's gain without the amplitude control's
  answer to a vctrl step, and the model's dynamic Kvco is read there. The slowest case at ss
  (2.925 GHz, calibrated at 105 °C, run at −40 °C, pump code 8) then read 0.797 MHz against the
  row's 0.8 MHz in the CI run of 19b464c. The gain constant is now 1105, for 9200 A·Hz/V, which puts
  that case on code 9 for every count rounding. At Kvco 20 MHz/V the pump's 16 units give 0.87 of
  the target, inside the unit test's 15%.
- The model's cases spanned 0.856 MHz (ss, 3.000 GHz, calibrated at 105 °C and run at −40 °C,
  code 8) to 1.252 MHz (ff) in the CI run of 03ade79, so the slow end sat 7% inside the row. Raising
  the gain constant again would take the pump past its 16 units at Kvco 20 MHz/V, so we raised R1
  instead, which scales the loop gain at every corner and code. The spread over all cases (1.47 to
  1) fits the 0.9 to 1.4 MHz goal (1.56 to 1) with about 2% to spare at each end. R1 is now 34 kΩ,
  the same 1.41 µm high-po resistor as Rref, 146.4 µm long. The model bench read 0.896 to 1.118 MHz
  at ss, 1.046 to 1.238 MHz at tt and 1.079 to 1.322 MHz at ff with 32.5 kΩ, and 0.910 to 1.133 MHz
  at ss and 1.099 to 1.346 MHz at ff with 33.5 kΩ, margin 61.5° or more. A larger R1 takes a little
  of the pump's charge per pulse at ss (134.2 µA at 32.5 kΩ, 132.9 µA at 33.5 kΩ), so the slow end
  moves less than R1.
