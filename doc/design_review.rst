Design review
=============

The plan was reviewed in four rounds by reviewers who had no part in it, each working concrete cases from the
specification and the plan without simulation. The first round came before any design work. The second
read three more cases from the plan and the specification, and each was then run on the circuit where a run
could show it. The third followed the first landing (corners, drawn core, model, logic), and the fourth the
plan beyond the specification (clock edges, CPU budget, summing-node common mode, operating range, drawn
blocks, modes). Each finding below has its failing case, severity, fix, and the test or run that covers it.
No requirement was eased.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Slow corner, -100 fF imbalance: the trim drives fell on the comparator's clock edge and kicked its
       input by about 9 LSB, so both searches ended 12 to 25 fF off.
     - serious
     - One drive phase DRV, set by P2 rising and cleared by P1 rising, moves every drive. The comparator
       fires on P2 falling and the controller changes the code on P1 falling.
     - ``trim`` bench (offset_after_trim) and the ``quick`` bench's kick figure: VOUT moves by less than
       0.1 LSB between 50 ns before and after the comparator's clock edge (row comparator_kick).
   * - Loop and noise benches had no operating point: cmctl, G and SUM in P2 see only capacitors, gates and
       open switches.
     - serious
     - Transients start in P1 with ``.ic`` on cmctl, G and SUM. The loop and noise decks close the loops at
       DC with bench-only inductors (see the eighth finding).
     - ``loop`` and ``noise`` benches print the held levels, and the rows loop_operating_point and
       noise_operating_point fail when output CM or G differ from the settled transient by more than 10 mV.
   * - ss, 1.08 V, -40 C, MIM at bcs, +5 G: the trim array's common charge and a small C_R raised the input
       CM by 60 to 74 mV and starved the tail.
     - serious
     - 64 anti-phase balance units on each side cancel the trim array's common charge at mid-code. C_R stays
       equal to the sensor's rest capacitance. VCM = 0.35 Vdd and the pair's n-well is tied to its source.
     - The OTA's two headroom lines at ss, -40 C, 1.08 V at both cap corners (design notes); ``settle``
       and ``cm`` at the crossings (``make crossings``, outside CI), with the misses there listed as open.
   * - Typical corner: the G switch's kT/C on a 1 pF C_DS reached the output through (1/beta - 1) = 3.4,
       for an estimate of 23.6 to 26.3 uG/rtHz against 25.
     - serious
     - C_DS = 4 pF per side, beta about 0.27. It was raised to 6 pF later, when the fast corner missed
       the row (design notes).
     - ``noise`` bench, which prints the P1 and P2 parts, beta and the largest device contributions.
   * - Slow corner: a unit of 2.78 fF is 22.2 mG, and a truncated mean left up to 1.5 LSB, so the items
       summed to 41.8 mG.
     - serious for silicon
     - The mean is (N1 + N2 + 1) >> 1, which bounds the residue to -0.5 to +1 LSB.
     - Controller test with an odd sum in both search orders; offset_after_trim row.
   * - Slow, +100 fF, 40 mV comparator offset: search 1 pins at 0 and the mean reads as converged.
     - minor
     - converged is 1 only when both searches finish and neither ends at 0 or 127. Comparator offset
       3 sigma is budgeted at 15 mV at the output.
     - trim_converged row; controller test with a pinned search.
   * - +5 G: the output sign and the quick figure were undefined (a -200 % reading, a division by zero
       at 0 G).
     - minor
     - A polarity table fixes +G, the stator pins, the trim direction, CMP and the search rule. The quick
       error is the worst point as a percentage of full scale.
     - function_typical row and the measurement tests, with signals of both signs.
   * - P2 configuration: holding DC-open nodes through 1 Tohm put the outputs at a rail, since the holds
       cannot be exact and leakage exceeds what 1 Tohm tolerates.
     - serious
     - Bench-only 1 GH inductors close each output to its own G, SUM to VCM, and cmctl to a node that
       follows the CMFB's DC law. They are noiseless and open above 100 Hz.
     - ``loop`` and ``noise`` benches, same 10 mV check as above.
   * - The noise method counted the SUM switch's reset noise, which the double sampling removes, and
       counted C_DS twice.
     - minor
     - The SUM term is dropped; SUM's switch opens no later than G's.
     - ``noise`` bench, whose P1 term is the noise at G only.
   * - The trim bench's noise had no place, seed or readout.
     - minor
     - Seeded noise, sized from the sample's own noise runs, enters on the bench side of a stator pin only in
       the cycles whose decisions the searches use; offsets are read from settled cycles without it.
     - ``trim`` bench log, which prints the per-cycle readings and the noise used.
   * - A configuration of kind analog for the drawn core would hold no locked row if none was written.
     - minor
     - Its limits file is locked before the core is drawn.
     - signoff/ota_core.toml includes the locked limits of the drawn core (core_loop_margin).
   * - MIM tolerance of +-10 % moves C_A while the off-chip sensor does not track it, so sensitivity cannot
       hold +-3 % untrimmed.
     - serious
     - A 5-bit gain trim on C_A, set at 27 C and 1.2 V.
     - sensitivity row through the ``chain`` bench, which searches the code at 27 C and 1.2 V.

Second round
------------

Three more cases were read from the plan and the specification. Each was checked against the circuit as it
now stands.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim bench ends only near codes 28 and 100. A balanced sensor ends at 63/64, where all seven bits
       change; a bit 6 that is 0.3 LSB heavy makes that step 1.3 LSB, worth 28.9 mG, and with 13 mG of
       decision noise the offset reaches 41.9 mG. The budget has no step-error term.
     - serious
     - Each trim unit is its own capacitor with its own mismatch draw, so a Monte Carlo sees the carries' step
       errors. The budget's step-error term is 3 sigma 6 mG (0.09 LSB sigma for the 63/64 step), added in
       power to quantisation and decision noise.
     - The ``carry`` block bench of trim_array with its drivers: the step at the 63/64, 31/32 and 95/96
       carries in a 16-sample Monte Carlo at slow, within 1 +- 0.5 LSB in every sample (row
       trim_carry_step). The whole-circuit trim decks at one carry imbalance per sample run outside CI in
       ``make robustness``, which records their offsets after trim.
   * - The comparator's own noise is in neither the budget nor the trim bench, and devices are silent in
       transient, so the Monte Carlo decides without it. 0.4 mV rms at its input would add 6.9 mG a decision.
     - serious for silicon
     - The comparator's input noise comes from its own .noise bench: the track-and-hold's sampled noise
       and the StrongARM pair's current noise over its integration window (0.18, 0.23 and 0.27 mV rms at
       slow, typical and fast). The trim bench adds it in power to the amplifier's noise per sample, from
       the noise deck at the sample's corner and gain code, on the bench side of the SP stator.
     - ``trim`` bench, whose log prints both parts for each sample.
   * - beta changes with the gain code, since only the units switched to OUT feed back. At slow the trimmed
       code is near 6 while the benches run at 16, so settle, loop, noise and cm run about 10 % above the
       product's beta.
     - minor
     - The benches must run at the code that the gain-trim search finds for the corner.
     - Every plain deck computes the corner's code from the MIM area parameter; the chain bench prints the
       searched and the computed code, and the row gain_code_agreement holds them within one code.

Third round
-----------

One reviewer read the specification and the changed plan after the first landing.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Slow corner: the trim Monte Carlo's decision noise had no simulated basis. A level held through P1
       and P2 is removed by the double sampling, one that changes before each P2 is seen as a difference of
       two draws, and the comparator's 0.17 mV was a hand estimate; the injected level was sized at gain
       code 16 while slow runs near code 6.
     - serious
     - Each decision sees one fresh draw of the budgeted sigma, sized by the trim command from its own
       .noise runs of the amplifier and of the comparator at the sample's corner and gain code.
     - ``trim`` bench log (noise_amplifier_mv, noise_comparator_mv, noise_out_mv) and offset_after_trim.
   * - Zero-G offset and noise were referred with the +-5 G secant, which reads 2.6 % high (2.28 mV at
       1.08 V reads 39.4 mG, but is 40.4 mG at 0 G).
     - serious
     - Offsets use the slope at 0 G, measured from the two imbalanced decks before the searches and the
       plates' slope at 0 G; noise uses the corner's own slope at 0 G at its gain code.
     - offset_after_trim, offset_before_trim and noise; the measurement test of both referrals.
   * - The gain boosters' own loops were never shown stable.
     - serious
     - The loop bench breaks each booster's loop at its output, in a copy of the cells' netlist.
     - booster_margin row (loop.booster_pm_deg, at least 55 degrees, every corner).
   * - Loop margins were shown only at 0 G, while at slow +5 G puts OUTN at the output-headroom limit.
     - serious
     - The loop bench also runs the full-scale P2 state at +5 and -5 G, with holds at that deck's own
       settled levels, and reports the worst margin.
     - phase_margin, cm_loop_margin and core_loop_margin.
   * - The trim Monte Carlo alone filled the CI time (522 s a sample at 9 CPU s a cycle).
     - serious
     - Two trim decks of 18 cycles a sample in place of 50-cycle decks, noise only in the decision cycles,
       the slope taken from the trim decks themselves, a 50 ns step limit, no repeated decks, the KLU solver
       for the transients, a sample's trim decks run at once, the carry imbalance on a block bench, and the
       drawn core's fingers joined in the simulated netlist (202 PSP instances down to 55).
     - The README's table of CPU minutes by bench from the whole CI run, and CI's 30-minute aim: the run
       of 75b426d took 985 s of wall time on 8 cores and 119.7 CPU minutes.

Fourth round
------------

One reviewer read the specification and the plan beyond it: clock edges, the CPU budget, an input
common-mode feedback, the operating range, noise, the drawn blocks, the carry check on a block bench and
the modes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The chain's search deck at code 9 at slow stopped 0.6 ns into its first P2 rise, where a PULSE source
       has no round-off, and with PWL clocks too. With no repeat, one such stop among some 60 transients
       fails a CI run, and earlier runs had 7 to 12 stops each. One deck that runs through proves no cure.
     - serious
     - The clocks list every edge as PWL corners. Any other cure is judged by a count over at least 200
       decks outside CI, and the command benches keep one counted repeat until that count is zero.
     - ``make robustness``, whose count is in the design notes (Stopped transients), and the repeat rows
       of the chain, start-up, trim, loop, noise and model benches.
   * - The 200 CPU-minute cap did not close on the plan's own numbers: two 20-cycle trim decks and a
       5-cycle noise transient per sample came to 144 CPU minutes, and 206 in all with four corners.
     - serious
     - Trim decks of 18 cycles, a noise-sizing transient of 3 cycles, the carry imbalance on a block bench,
       and no idle cycles or repeats, so that the added devices are paid for.
     - The README's table of CPU minutes by bench from a fresh-clone CI run, against 200: 117.2 minutes of
       ngspice and 119.7 in all in the run of 75b426d.
   * - The +-2 G range would miss the settling row: C_A falls to 0.96 pF, beta to 0.11 to 0.13, and
       today's settling becomes 3.3 to 4.5 time constants, an error of 1.1 to 3.7 %.
     - serious
     - The mode disconnects the unused C_A from SUM and raises the OTA's bias.
     - Not built yet. The settle, noise and power benches run in that mode when it is built.
   * - The input common-mode feedback's noise allowance left out the capacitance it adds to SUM: 0.55 to
       0.87 pF a side lowers beta to 0.24 to 0.25 and adds 0.7 to 2.9 uG/rtHz at tt.
     - serious at the hot low-supply crossing
     - Its whole effect on the noise, beta included, is budgeted at 1 uG/rtHz at tt, and the residual is
       held to +-2.5 mV. Correcting through the C_R drive's low level was not taken: at MIM bcs C_R is 10 %
       low and that level would have to fall below VSS, and the specification sets C_R equal to C_S. The
       ICMFB drives a 0.5 pF pair and the gain array's parked units, the most that the noise budget allows.
     - The noise bench: 21.23 uG/rtHz at tt against 20.28 before (+0.95) in the CI run of a2e54ec. The
       quick bench's summing_node_cm row (worst 2.42 mV, fast, +5 G), the loop bench's icmfb_margin row
       (worst 69.7 deg, fast) and the model's nonlinearity row (0.014 % FS at worst) in the same run. The
       crossings have not been run with it.
   * - The noise plan gave the current sources 64 % of the noise power, their share of the OTA alone; of
       the total at tt (20.3 uG/rtHz) they carry 44 %, and with every source noiseless the total is still
       15.2 uG/rtHz.
     - minor
     - The plan's noise line gives the shares of the total and aims at the input pair and the part outside
       the OTA too.
     - The noise bench's printed device contributions.
   * - At 85 C the noise exceeds 25 uG/rtHz at 1.08 V with every process and at 1.2 V with ss; the
       documents named ff alone.
     - minor
     - The datasheet and pending row crossing_noise name each point.
     - CI prints the pending list.

Checked and found sound: moving the carry case to a trim-array block bench (a behavioural model of the two
searches with a 0.5 LSB step error at 63/64, +-13 codes of comparator offset and 0.32 LSB of decision noise
leaves a 3 sigma residue of 1.50 LSB, 33 mG), and the VCM decoupling's net charge through the reset, which is
zero in steady state.
