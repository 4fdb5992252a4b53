eisfall-sense datasheet
=======================

eisfall-sense is an analog hard macro that reads a differential capacitive accelerometer over ±5 G at
160 kHz. A fully differential switched-capacitor charge amplifier resets in P1 and transfers the sensor's
charge onto its feedback capacitor C_A in P2, so the differential output at the end of P2 is
Vdd·(C1 − C2)/C_A and the reading is ratiometric to the supply. Correlated double sampling at the OTA's
inputs stores the OTA's offset and flicker noise on C_DS in P1 and removes them in P2. A StrongARM
comparator decides the output's sign at the falling edge of P2. The offset is trimmed in production by a
7-bit capacitor array and the sensitivity by a 5-bit array on C_A.

The macro is built from IHP SG13G2 sg13_lv devices, MIM capacitors and poly resistors. The OTA with its
common-mode feedback (ota_core) is drawn. Every other block is a schematic, and the trim controller is
synthesizable SystemVerilog that sits outside the macro. An input common-mode feedback (ICMFB) holds the
summing nodes' common mode at its P1 level through P2, so the sensor's plates see a step of Vdd at every
acceleration and MIM corner.

Sources of figures
------------------

Every figure below names its source and the run that made it. We use three sources:

- Model. The real-number SystemVerilog model of sensor, amplifier and arrays, run in Icarus.
- Schematic. Every block from its schematic, with junction areas and estimated wire loads.
- Extracted core. ota_core from its extracted layout and every other block from its schematic. Every
  sign-off bench of the macro runs this way.

The runs are:

.. list-table::
   :header-rows: 1

   * - Label
     - Run
   * - CI a2e54ec
     - the whole run of the CI script in a fresh clone of commit a2e54ec, ngspice 45, exit 0 in 1353 s, both
       configurations SIGNOFF PASS
   * - CI 75b426d
     - the whole run of the CI script in a fresh clone of commit 75b426d, before the ICMFB; its figures are
       named where they are compared
   * - plots 5213bcb
     - ``make plots`` in the work tree at commit 5213bcb, with no change beside it: the quick, noise and loop
       benches at tt, and copies of the quick, trim and noise decks that the plots need

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V. The macro carries 92 pF of its own decoupling.
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - bias current, 5 uA into the macro
   * - p1_in
     - input
     - reset phase P1 from the chip's clock generator
   * - p2_in
     - input
     - transfer phase P2, never overlapping P1
   * - rdrv
     - output
     - rotor drive, low in P1 and at VDD from the rise of P2 to the rise of P1
   * - sp
     - analog
     - stator of C1, joined to the summing node SUMN (+G raises C1)
   * - sn
     - analog
     - stator of C2, joined to the summing node SUMP
   * - outp, outn
     - analog output
     - amplifier outputs, VOUT = OUTP − OUTN, valid at the end of P2
   * - cmp
     - output
     - comparator decision, 1 when VOUT > 0 with swap low, latched through P1
   * - swap
     - input
     - exchanges the comparator's inputs, which inverts cmp
   * - trim6 to trim0
     - input
     - offset trim code, 64 is zero trim, a higher code lowers VOUT
   * - gain4 to gain0
     - input
     - gain trim code, static, a higher code lowers the sensitivity by about 0.9 % a code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - −40 to 85 °C
   * - sample rate
     - 160 kHz (6.25 us cycle)
   * - bias current
     - 5 uA
   * - input range
     - ±5 G
   * - sensor
     - two 2 pF plates at 1.25 um gap, 2.185 pF at rest with the far-plate parasitic, 0.5 pF of pad on each
       stator
   * - sensor imbalance that the trim covers
     - ±100 fF
   * - output common mode
     - VCM = 0.35·Vdd
   * - differential full scale
     - ±0.268·Vdd at ±5 G and gain code 16

The corners are tt (27 °C, 1.2 V), slow (ss devices, MIM and resistors at their worst case, −40 °C, 1.08 V)
and fast (ff devices, MIM and resistors at their best case, 85 °C, 1.32 V). Each corner runs at the gain code
that the tester's search finds for it: 16 at tt, 6 at slow and 28 at fast.

Electrical characteristics
--------------------------

Limits are the specification's. A blank cell was not measured at that corner, since the row is judged at the
named corner alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source and run
   * - transfer error against Vdd·(C1 − C2)/C_A, worst of −5, 0 and +5 G, at the corner's gain code
     - ±3 % FS
     - −0.21 %
     - −0.04 % (project row)
     - −0.50 % (project row)
     - extracted core, CI a2e54ec
   * - sensitivity at the corner's gain code (16, 6, 28), ±5 G secant
     -
     - 53.22 mV/V/G
     - 53.24 mV/V/G
     - 53.22 mV/V/G
     - extracted core, CI a2e54ec
   * - sensitivity after the gain trim, against tt
     - ±3 %
     - 0
     - +0.049 %
     - +0.006 %
     - extracted core, CI a2e54ec
   * - settling error at the end of P2, full scale
     - ≤ 0.1 %
     - 0.007 %
     - 0.004 %
     - 0.043 %
     - extracted core, CI a2e54ec
   * - phase margin, worst of P1, P2 at 0 G and P2 at ±5 G
     - ≥ 55°
     - 88.8°
     - 90.2°
     - 88.3°
     - extracted core, CI a2e54ec
   * - common-mode loop phase margin
     - ≥ 55°
     - 86.1°
     - 84.1°
     - 86.3°
     - extracted core, CI a2e54ec
   * - gain booster loop margin
     - ≥ 55°
     - 77.7°
     - 76.7°
     - 78.1°
     - extracted core, CI a2e54ec
   * - ICMFB loop margin, worst of P1 (autozero), P2 at 0 G and P2 at ±5 G (project's own limit)
     - ≥ 55°
     - 73.8°
     - 79.3°
     - 69.7°
     - extracted core, CI a2e54ec
   * - summing nodes' common mode at the end of P2 against the end of P1, worst of −5, 0 and +5 G (project's
       own limit)
     - ±2.5 mV
     - +0.47 mV
     - −0.98 mV
     - +2.42 mV
     - extracted core, CI a2e54ec
   * - unity-gain frequency of the differential loop, P1 and P2 at 0 G
     -
     - 3.01, 2.38 MHz
     -
     -
     - extracted core, plots 5213bcb
   * - OTA open-loop DC gain at zero and full-scale output
     -
     - 71.7, 71.3 dB
     - 72.8, 72.7 dB
     - 70.8, 70.0 dB
     - extracted core, CI a2e54ec (model bench's core_gain deck)
   * - output common-mode error, ends of P1 and P2
     - ≤ 50 mV
     - 4.2 mV
     - 3.0 mV
     - 6.4 mV
     - extracted core, CI a2e54ec
   * - start-up from a supply ramp
     - ≤ 20 cycles
     - 8
     - 9
     - 7
     - extracted core, CI a2e54ec
   * - noise, estimate from .noise folded to fs/2 (stretch limit 15)
     - ≤ 25 uG/rtHz
     - 21.2
     - 21.9
     - 21.6
     - extracted core, CI a2e54ec
   * - supply power
     - ≤ 150 uW
     - 74.9 uW
     - 64.9 uW (measured, not judged)
     - 92.1 uW (measured, not judged)
     - extracted core, CI a2e54ec
   * - ICMFB's own supply power (the design's target)
     - ≤ 5 uW
     - 3.49 uW
     - 2.61 uW
     - 4.43 uW
     - schematic ICMFB alone, CI a2e54ec (model bench's icmfb_gain deck)
   * - comparator kick, VOUT ±50 ns about the decision
     - ≤ 0.1 LSB
     - 0.029 LSB
     - 0.016 LSB (measured, not judged)
     - 0.048 LSB (measured, not judged)
     - extracted core, CI a2e54ec
   * - offset before trim, 16 Monte Carlo samples, worst
     - ≤ 1270 mG
     -
     - 848 mG
     -
     - extracted core, CI a2e54ec
   * - offset after trim at +100 and −100 fF, 16 samples, worst
     - ≤ 40 mG
     -
     - 28.3 mG
     -
     - extracted core, CI a2e54ec
   * - trim searches converged
     - every sample
     -
     - 16 of 16
     -
     - extracted core, CI a2e54ec
   * - trim array step at the 63/64, 31/32 and 95/96 carries, 16 samples (project's own limit)
     - 1 ± 0.5 LSB
     -
     - 0.84 to 1.10 LSB
     -
     - schematic array, CI a2e54ec

The noise estimate is a .noise estimate of a clocked circuit, since ngspice has no periodic noise analysis.
The limit is met at the three corners. At 85 °C the estimate exceeds 25 uG/rtHz at 1.08 V with tt, ss and ff
devices, and at 1.2 V with ss devices. It misses the stretch limit of 15 uG/rtHz at every corner. The sensor's
Brownian noise (about 17 uG/rtHz) is not included.

The model bench compares the real-number model with the transistors at each corner (CI a2e54ec, extracted
core against the model with parameters from block runs at that corner):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - sensitivity, model
     -
     - 53.232 mV/V/G
     - 53.252 mV/V/G
     - 53.232 mV/V/G
   * - sensitivity, transistors, ±5 G secant
     -
     - 53.218 mV/V/G
     - 53.244 mV/V/G
     - 53.221 mV/V/G
   * - model against transistors
     - ≤ 2 %
     - 0.027 %
     - 0.016 %
     - 0.020 %
   * - nonlinearity over ±5 G, model (stretch)
     - ≤ 0.2 % FS
     - 0.0084 %
     - 0.0059 %
     - 0.014 %
   * - ICMFB amplifier's DC gain at its reference level, schematic
     -
     - 326
     - 326
     - 311

The nonlinearity meets its stretch limit at every corner; before the ICMFB it was 0.209 to 0.238 % FS (CI
75b426d), all of it from the summing nodes' common-mode step. No figure of the drawn macro as a whole is
available, because only ota_core is drawn. The power at slow and fast and the kick there are measured by CI
and not judged, since the specification sets those rows at typical; the transfer error at slow and fast is
held to ±3 % FS by a project row.

Timing
------

Every cycle is 6.25 us and starts with P1 high. The clock pins are driven with 2 ns edges through 100 Ω.

.. list-table::
   :header-rows: 1

   * - Event
     - Time in the cycle
   * - P1 falls, the controller samples cmp and steps the trim code
     - 3.05 us
   * - P2 rises, DRV is set, rdrv rises and the charge transfer starts
     - 3.152 us
   * - VOUT is read
     - 6.136 us
   * - P2 falls, the comparator's hold switches open and it decides
     - 6.146 us
   * - P1 rises, DRV is cleared and the amplifier resets
     - 6.248 us

The non-overlap is 100 ns at each end of P2. DRV is held from the rise of P2 to the rise of P1, so no drive
moves across the P2-to-P1 gap and the output is still when the comparator decides. The comparator samples
VOUT on 0.39 pF hold capacitors that open on its clock's falling edge, and its strobe follows once both
switch paths are open, so its kick lands on those capacitors and not on the amplifier.

.. figure:: cycle.png

   VOUT and the phases in the third cycle at +5 G, tt, from a copy of the quick deck run by
   ``make plots`` (extracted core, plots 5213bcb). CLK is the comparator clock.

Offset trim
-----------

The offset trim runs at 0 G with the sensor as mounted. The trim controller steps on the falling edge of P1,
when every drive is low, and runs two 7-bit binary searches. Each search starts at code 64 with bit 6 on
trial. On each step the trial bit is kept when cmp is 1 (swap low) or 0 (swap high), and the next lower bit
goes on trial. After the seventh decision the code found is held on the pins for one cycle, so that the
tester can read it.

1. The first search runs with swap low and ends at N1.
2. The controller raises swap, which exchanges the comparator's inputs, and runs the second search from 64.
   It ends at N2.
3. The controller drives (N1 + N2 + 1) >> 1, lowers swap and asserts done. The comparator's own offset
   moves N1 and N2 in opposite directions and drops out of the mean. Rounding half up bounds the residue to
   −0.5 to +1 LSB.

A trim from start to done takes 17 cycles (106 us). Converged means that both searches finished and
neither ended at code 0 or 127. One trim unit is 2.544 fF (2.778 fF with the MIM at its worst case), and the
array spans −163 to +160 fF.

.. figure:: trim_search.png

   Trim code at the end of each P2 with a +100 fF imbalance at tt, without mismatch or injected noise, from
   a copy of the trim deck run by ``make plots`` (extracted core, plots 5213bcb). The shaded cycles have
   swap high. Both searches end at 103, which is also the final code.

The full calibration record runs on the model outside CI (``make calibration``, commit f0af63a): 200
Monte Carlo parts, each with its own comparator offset and decision-noise seed, over 41 imbalances across
±100 fF at gain code 16. Every one of the 8200 trims converged and none failed a check of the logic bench.
The residue lay between −0.90 and +1.55 LSB, and the worst offset after trim was 31.6 mG, referred through the
plates' slope at 0 G. These are model figures. The parts differ only in comparator offset and noise, since
the model's own offset parameters are fixed at compile time.

Gain trim
---------

The MIM tolerance moves C_A by ±10 %, while the off-chip sensor does not follow it, so the sensitivity is
trimmed at test. The tester measures at −5 and +5 G at 27 °C and 1.2 V and sets the gain code whose
sensitivity lies nearest to 53.22 mV/V/G, the typical corner's at code 16 (CI a2e54ec). The first code tried is the one
computed from the MIM corner, and the gain array's relation places the next. The search ends when two
adjacent codes lie on either side of the target. One code is 0.9 % of sensitivity, and the range is −14 to
+14 %. In CI a2e54ec (extracted core) the search found 16, 6 and 28 at tt, slow and fast, each the code
computed from the MIM corner, in two runs each. Before the ICMFB it found 8 and 25 at slow and fast, where
the summing nodes' common-mode step changed the plates' step (CI 75b426d).

Plots
-----

.. figure:: transfer.png

   VOUT against acceleration at gain code 16 and 1.2 V. The line is the model at the default parameters in
   its source, run by ``make plots`` (plots 5213bcb), not at parameters from block runs. The squares are the
   quick deck at tt (extracted core, plots 5213bcb). The lower panel is the error against Vdd·(C1 − C2)/C_A
   in percent of full scale.

.. figure:: loop_gain.png

   Differential loop gain at 0 G in P1 and P2 at tt, from the Middlebrook injections of the loop bench
   (extracted core, plots 5213bcb).

.. figure:: noise.png

   Noise spectra at tt from copies of the noise bench's held .noise decks, run by ``make plots`` (extracted
   core, plots 5213bcb). P1 is the noise at G that C_DS samples, P2 the differential output noise. The
   bench folds both into the 21.2 uG/rtHz estimate above.

Layout
------

Only ota_core, the OTA with its CMFB capacitors and switches, is drawn. The input pair is interdigitated in
common centroid with a dummy at each end, and the CMFB is mirrored about the vertical axis. The size of the
whole macro is not available yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - ota_core size
     - 141.1 × 188.4 um (26,594 um²)
     - layout, CI 75b426d
   * - DRC, kit KLayout deck
     - no violation
     - layout, CI 75b426d
   * - LVS, netgen
     - match, 61 devices (55 MOS, 6 MIM) and 19 ports
     - layout, CI 75b426d
   * - extracted wiring capacitance
     - 1491 fF
     - extracted core, CI 75b426d
   * - lowest loop margin, differential and CM, P1 and P2
     - 85.95° tt, 86.62° slow, 85.97° fast
     - extracted core, CI a2e54ec

.. figure:: ota_core.png

   ota_core as drawn, rendered by ``make png`` from the GDS of ``make layout``.
