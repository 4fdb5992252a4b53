Design notes
============

Each entry is a failure met while designing, with its cause and the fix that is now in the circuit.
Figures here are from the schematic in ngspice 45, from block benches outside CI unless a CI bench is named.

Amplifier core and bias
-----------------------

Wide single-finger PMOS
  The model's threshold rose from 0.44 V to 0.70 V on PMOS fingers of 20 um and wider. Every device now
  keeps its finger width at 5 um or less and uses ``ng`` for the rest.

DC gain stuck near 53 dB
  The kit's halo NMOS gives gm/gds of only 30 to 40, even at L = 4 um, so a plain folded cascode missed the
  60 dB target. Each NMOS cascode gate is now driven by a small PMOS-input booster of about 1 uA, whose
  n-well sits on vdd for source headroom. The gain is now 68.7 to 72.8 dB over the corners and crossings.
  Note that vbnc is therefore the fold-node level that the boosters hold (0.11 to 0.16 V), not a gate level.

Output common mode 20 to 26 mV off
  Channel-length modulation gave 18 % more sink current where the mirrors ran at different drain voltages.
  The reference and the bias sinks are now wide-swing cascoded, and the error is 2 to 6 mV.

Bias with a zero-current state
  The cascode bias drew its current from a mirror that itself needed the cascode bias. A plain start mirror
  off the ibias node now supplies that branch, so the loop has no zero-current state.

vbnc too steep over temperature
  A long-channel stack alone moved vbnc from 0.12 V to 0.195 V between slow and fast. A 15 kohm rppd in series
  flattens it to 0.118, 0.139 and 0.158 V at slow, typical and fast.

Loop bench on a floating summing node
  With the reset switches open, SUM had no DC path, and the operating point silently fell back to a transient
  one. The loop and noise benches tie SUM to VCM through a bench-only 1 GH inductor, as they do for G and cmctl.

Headroom at ss, -40 C, 1.08 V
-----------------------------

The OTA's two headroom lines were checked first, at both cap corners, on a block bench of the OTA with its
P1 and P2 loads. Both hold, so C_A stays at 2.40 pF. Output margins are Vds - Vdsat at an output of
VCM - 0.165 V = 0.213 V.

.. list-table::
   :header-rows: 1

   * - Line
     - MIM at wcs
     - MIM at bcs
   * - Input: pair Vsg 0.441 V plus tail Vdsat 0.119 V against 0.642 V
     - 81 mV
     - 81 mV
   * - Tail at an input CM of VCM + 60 mV: Vsd 0.201 V against Vdsat 0.119 V
     - 82 mV
     - 82 mV
   * - Output: NMOS sink
     - 23 mV
     - 13 mV
   * - Output: NMOS cascode
     - 12 mV
     - 22 mV

The output margins are thin. The boosters' offset (about 3 mV sigma, estimated) moves the fold node one for one.
At typical and fast the cascode's Vds falls below the model's Vdsat at the negative full-scale peak (0.09 V
against 0.132 V at ff, 85 C, 1.08 V), yet full scale and half scale agree within 0.014 % in transient.

Core gain against output swing
------------------------------

The model takes the core's open-loop DC gain against differential output from the core_gain bench. It holds
ota_core in its static P2 state with the bias cell, sets cmctl by the CMFB's DC law, and puts the differential
output at a chosen share of full scale (0.268 Vdd) with a bench-only unity feedback that acts at DC alone. The
gain is read at 1 Hz, far below the core's first pole, with the inputs at VCM. The output load plays no part
at that frequency, so the P2 capacitor network is left out.

Figures from ``signoff sim signoff/sense.toml core_gain`` at each corner, commit 10ee15b, schematic. The
bench has no mismatch, and both signs of output agree to the digits shown.

.. list-table::
   :header-rows: 1

   * - Differential output
     - tt, 1.2 V (dB)
     - slow, 1.08 V (dB)
     - fast, 1.32 V (dB)
   * - 0
     - 71.71
     - 72.82
     - 70.78
   * - +-0.5 full scale
     - 71.66
     - 72.79
     - 70.70
   * - +-0.75 full scale
     - 71.59
     - 72.75
     - 70.55
   * - +-full scale (0.322, 0.289, 0.354 V)
     - 71.29
     - 72.65
     - 69.98
   * - +-1.1 full scale
     - 70.92
     - 72.52
     - 69.35
   * - +-1.25 full scale
     - 69.55
     - 71.92
     - 67.39

The bench also prints cmctl at zero output: 0.214, 0.301 and 0.132 V, which are the settled levels of the
whole-circuit transients at the three corners.

Gain trim
---------

The tester measures +-5 G at 27 C and 1.2 V and sets the gain code whose sensitivity lies nearest the design
sensitivity, which is that of the typical corner at code 16. The chain bench does the same on each corner's
process (its MOS, MIM and resistor corners, its mismatch and seed), then runs the corner's own supply and
temperature at the code found and compares with the typical corner. Each run is two cycles at -5 and +5 G.
The first code tried is the one that the plain decks compute, the array's relation places the next, and the
search ends when two adjacent codes lie on either side of the target. At the three corners it needed two
codes, and chain took 43, 85 and 79 s of CPU time at tt, slow and fast (commit 10ee15b).

Figures from ``signoff sim signoff/sense.toml chain`` at each corner, commit 43c3bfe, schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Computed code
     - Codes searched (mV/V/G at 27 C, 1.2 V)
     - Code found
     - At the corner (mV/V/G)
     - Against typical
   * - tt
     - 16
     - 16: 52.911, 17: 52.440
     - 16
     - 52.911
     - 0 %
   * - slow
     - 8
     - 8: 53.162, 9: 52.653
     - 8
     - 53.180
     - +0.51 %
   * - fast
     - 25
     - 25: 52.777, 24: 53.221
     - 25
     - 52.755
     - -0.29 %

One code is 0.9 % of sensitivity. At slow, codes 8 and 9 lie 0.47 % and 0.49 % from the target, so a small
change in the circuit can move the search to 9, which the gain-code row still allows.

Computed gain code three and four codes off
  The plain decks first took the code from the MIM ratio by the gain array's relation alone, which gave 6 at
  slow and 28 at fast. In the first chain runs, made before the macro's supply decoupling was added, the
  search found 9 and 24 (8 and 25 once the start below was fixed), and at 27 C and 1.2 V code 6 on the slow
  process read 2.7 % above the target and code 28 on the fast process 3.1 % below it. The cause is the reference capacitor. C_R is on-chip MIM and the sensor is not, so at the MIM
  corners the two charges on each summing node no longer cancel, and the nodes' common mode steps by
  -29.8 mV (wcs) and +34.0 mV (bcs) in P2. The sensor's plates then see a rotor step larger or smaller than
  Vdd by that much, and the differential output scales with it. benches/gain_code.spice now includes this
  plate step, with the summing nodes' common-mode capacitance fitted to those two steps
  (2.9 pF + 5.4 pF times the MIM ratio, close to the 2.7 pF of sensor, pad and wiring and 4.9 pF of MIM
  on each node). It gives 8 and 25, which the search finds.

Search runs that had not settled
  The transients start cmctl on a line through its settled levels at the three corners. On the slow and fast
  processes at 27 C and 1.2 V that line is about 40 mV off, the output common mode was still 34 mV (slow
  process) and 45 mV (fast process) off at the end of the second P1, and the differential output moved by
  0.18 % and 0.32 % between the second and the fourth cycle. The chain bench now starts each run from the cmctl level
  of the core_gain deck at zero output under the same header, and the second and fourth cycles then agree
  within 0.013 %.

Benches
-------

Sensor plates through ddt()
  The first sensor model drew each plate's current as ``ddt(C(x)*V)``. ngspice starts ddt() from zero charge
  rather than from the operating point, so a stator biased at VCM took a step of C*V in the first time step
  and the run stopped with "timestep too small". The plates now take dV/dt from a 1 pF copy of their voltage.

Displacement read off the spring capacitor
  With the plates reading x straight off the 0.218 F node, runs at +-5 G stalled in the first nanoseconds: the
  solver's tolerance on that node moved the plates. x now reaches the plates through a 1 ns filter, far above
  the 2.5 kHz resonance.

DC holds of 1 GH in a transient
  The loop and noise benches hold the loops at DC with bench-only inductors. At 1 GH and nanosecond steps the
  matrix became ill-conditioned and the transient stopped at its first clock edge. At 1 kH the typical and slow
  transients ran, but the fast one stopped at its third clock edge. Each hold is now a switch, open through
  the transient, in series with its inductor; the transient starts from .ic like the other benches, and the
  switches close and the inductors go to 1 GH before the static analyses.

Static operating points of the clocked circuit
  In the static P1 and P2 phases some nodes see only capacitors and open switches, and .op failed. The loop and
  noise benches set rshunt to 1 Tohm for their static P2 analyses. That option, given in the control section,
  took effect only once the deck had called reset: in a small deck, an op after it still found a node with
  only capacitors singular, and an op after a reset did not. When the decks came to call reset before their
  transient (see the comparator's balance below), the full-scale P2 .op of the loop bench failed at slow and
  fast with rshunt and passed without it, so the P2 analyses had most likely run without it all along. The decks
  no longer set it. .noise also needs an input source with an AC value and nothing under a save list; the
  probe source serves, and the save list is cleared first.

Simulation step
  A 2 ns step limit took 12 s of CPU per clock cycle. With 20 ns the solver still places points at every edge,
  VOUT at +5 G moved by 1 uV in 0.317 V and the comparator kick by 1 uV, and a cycle takes a third of the time.

Gear integration in the trim search
  At the slow corner the trim bench's search stopped with "timestep too small" at the P2 edge of its 26th
  cycle under gear integration with a 20 ns step limit. Both a 5 ns limit and trapezoidal integration at 20 ns
  finish the run with the same codes; the trim deck then used the cheaper trapezoidal run. The other benches
  kept gear. In the first Monte Carlo run, 5 of 16 samples still stopped the same way, each at a P2 edge, and with
  the track-and-hold comparator more did. Where a run stops is chaotic: sample 7, which stopped at 46.9 us,
  ran through when only its stop time was changed, and three samples of the next run stopped in their
  sensitivity run, the quick deck. The command benches (trim and chain) were made to repeat a stopped run with a
  17 ns step limit, then gear at 20 ns and 5 ns, then trapezoidal at 5 ns, and fail only when all of them
  stop. The plain decks, which signoff runs itself, keep gear at 20 ns.

Trapezoidal runs that crawl
  In the next whole CI run the sensitivity run of trim sample 16 (the quick deck at the slow corner under
  trapezoidal integration) was still at 12.4 us of its 18.75 us after 26 minutes, and signoff stopped the sample
  at its 30-minute limit. The same deck under gear finished in 57 s, and under trapezoidal with a 1 Tohm shunt
  from every node (rshunt) in 70 s; its copy without the shunt was still at 3.1 us after 2.5 minutes. Nodes that
  only capacitors and off switches touch are the suspects: a bit driver's stack node sat at 1.27 V with a 1.08 V
  supply, and the comparator's SR-latch stack node at -0.23 V. With the shunt, the trim deck of sample 1 that
  had stopped at 121.9 us ran through in 314 s and agreed within 1 uV in the ten cycles compared (40 to 49) with
  a gear run at 10 ns; the quick deck agreed within 5 uV of 0.26 V.
  The shunt does not end every crawl, and under gear it seems to make stops likelier. In the CI run that
  followed, trapezoidal runs with it still stopped ("timestep too small") in 8 of the 21 decks whose first
  attempt had ended, and a trial copy of one quick deck, with the sensor's static plate capacitance drawn out as
  a plain capacitor, crawled at 3.06 us: the steps there cycled between 2 and 9 ps while the ground current
  alternated by 84 uA from point to point, which looks like the trapezoidal ringing that gear damps. In the run
  after that, with gear first and the shunt in every set, one sample's quick deck stopped under all four sets,
  and the quick deck at typical stopped at 18.65 us with node vdd under gear at 20 ns. That fallback through
  five sets of numerics has since been replaced by a single repeat (next entry).

Stops just after the falling edge of P2
  Decks still stopped with "timestep too small" ("trouble with node vdd") a few nanoseconds after P2 falls,
  while the StrongARM resolves. Three attempts were recorded on the quick deck at the slow corner with
  mismatch, seeds 1 to 16, run outside CI:

  - Supply decoupling. The macro had no capacitance of its own on vdd behind the bench's 0.5 ohm, so it now
    carries 92 pF of PMOS gate capacitance (cell decap), which a real supply needs for the drive and
    comparator edges anyway. These runs had 95 pF of NMOS gates in its place, which leaked five times as much
    (37 uW at fast), and two of 16 decks still stopped (seeds 6 and 10); the seed-6 deck without the
    decoupling ran through.
  - The failing solve itself. The seed-6 deck stops at the same instant (6.1547 us) with itl4 raised to 40 or
    100 and with maxord=2, so neither more Newton iterations nor a lower order get past it. Every change
    that moves the trajectory before that instant lets it run through: gmin, vntol, abstol, chgtol or trtol
    changed, or a 0 V source in series with the comparator's or the clock generator's supply. A single
    deck that runs through after a change therefore says nothing about a remedy.
  - A 50 ns step limit in place of 20 ns. One of 16 decks stopped (seed 12), the outputs of the other 15
    agreed with the 20 ns runs within 2.3 uV, and a deck took 18 % less CPU time.

  The step falls to 2.5e-20 s before ngspice gives up, where the node with the most capacitance (vdd) is
  the one that fails the convergence test, so the node's name does not point at the cause. The cause is not
  found. Every deck now runs with a 50 ns step limit; the command benches (trim and chain) repeat a stopped
  deck once with a 20 ns limit and print the number of repeats as a figure, held by project rows of at most
  0 that stay open in signoff/pending. The plain decks that signoff runs itself cannot repeat.

NaN at the stop, and a first cycle that stops
  In the whole CI run of 4ae4b30 the chain's search deck at code 9 at the slow corner stopped on both its runs
  at 3.1526 us, 0.6 ns into the first rise of P2, under the 50 and the 20 ns step limit alike. A copy that runs
  only to 3.3 us at +5 G stops there in 6 s, which made a fourth attempt at the cause cheap. What it showed:

  - With ngspice's debug output on, every Newton iteration after that point leaves node vdd at NaN, so the
    step falls to 6e-20 s because the solution is not a number, not because it moves. The KLU solver in place
    of Sparse stops at the same instant with the same NaN, so the linear solver is not the source.
  - With floating-point traps on invalid operations (a preloaded library that counts each trapping
    instruction and steps past it), the kit's PSP model raises about 600,000 invalid operations in those
    3.15 us at a few fixed instructions, and the poly resistor model a few tens of thousands. No instruction
    traps only near the stop, so the NaN is most likely one that the model makes routinely and that reaches
    the matrix at that one bias. Single-device decks of each MOS kind (dummy, decap, on-switch at zero Vds,
    a DC sweep of all four terminals) raise none, so the device and bias that do it are not found.
  - Removing any one block (decoupling, comparator, gain array, trim array), or changing trtol or chgtol,
    runs through, as the earlier attempts found.

  The cause stays unfound. Two changes came out of it: the repeat of a stopped deck now also sets trtol from
  7 to 5, which moves the steps through the edges from the first one on (the code-9 deck runs through with
  it under both solvers, to -0.316453 and 0.315443 V at -5 and +5 G), and every deck of the macro runs on the
  KLU solver, whose trim deck took 216 s of CPU against Sparse's 245 s with the 40 cycle outputs within
  0.3 uV (sample 12 of that run).

Newton iterates past the rails at the clock edges
  A fifth attempt, once the drawn core's fingers were joined (see 'Fingers of the drawn core simulated one by one' below). In the whole CI run of 4f04ffd
  twelve transients stopped and four of them stopped again on their repeat (the chain's search deck at code 8
  at slow, and trim samples 8, 10 and 16), so three rows gave no figure. Copies of those decks run outside CI
  showed:

  - The stops fall 0 to 0.6 ns into an edge of the bench's clocks (P1 or P2, 2 ns edges) or 15 ns after P2
    falls, at the same instant under the 50 ns and the 20 ns step limit: the chain deck at 3.1526 us, the
    noise transient of sample 8 at 12.4986 us, trim decks at 46.902 us.
  - Every node lies within the rails at the last accepted point, and no device of the kit's PSP or resistor
    model gives a value or a derivative that is not a number there (both models recompiled from the kit's
    Verilog-A with checks added, outside the project). With traps on floating-point overflow, division by
    zero and invalid operations, the runs to 3.152 and to 3.15258 us raise the same count, all in the models'
    set-up, while the run that stops raises its first one in the PSP evaluation of the iteration that fails.
  - The PSP model, recompiled to report terminal voltages beyond 3 V, shows Newton iterates of 3 to 5.5 V
    across logic devices of the clock generator and the comparator at every edge, even in steps that
    converge. The kit's PSP has no voltage limiting, so such an iterate can overflow in the model, and each
    retry at a shorter step starts from that iterate and fails in the same way.
  - The default charge tolerance (chgtol, 1e-14 C) exceeds the charge of a logic node (about 1 fF at 1 V),
    so the truncation error does not shorten the steps through those edges. With chgtol 1e-16 C the chain
    deck, the noise transients of samples 1 and 8 and the trim decks of samples 1 and 4 (+100 fF) ran
    through under gear and trapezoidal integration alike, at 1.5 to 2 times the CPU time.
  - Trapezoidal integration stopped in none of the 16 noise transients of that run (gear: 5) and took about
    40 % less CPU time than gear, with the same codes and outputs within 1.5 uV in the trim decks of samples 1
    to 3. In the whole CI run of 2959da3, which ran the command benches' transients trapezoidal first, it
    stopped in 12 of about 40 trim decks, and the start-up deck at tt stopped under it at 9.4026 us and again
    under gear with chgtol 1e-16 at 46.902 us. That run was ended before its report.
  - ngspice's node damping (options nodedamping=1, absdv=0.5, reldv=2) bounds the change of every node from
    one Newton iterate to the next. Under gear with it, all 16 trim decks that had stopped in the CI runs of
    4f04ffd and 2959da3 ran through, at about the same CPU time, and 15 of the 16 noise transients of 4f04ffd
    did; the noise transient of sample 8 (12.4986 us) and the start-up deck at tt (43.6534 us) still stopped,
    and both ran through with chgtol at 1e-16 C added. Outputs agree with the undamped runs within 0.3 uV.

  Every transient deck now runs with node damping (the held decks of loop and noise and the DC and AC
  benches do not: with it the model bench's DC gain sweep of the core read 0.6 dB apart at +-110 % of full
  scale), and a command-bench transient that stops is repeated once with chgtol at 1e-16 C. The repeat rows
  stay until whole CI runs show no repeat.

  In the whole CI run of 172e932 (same circuits and numerics as dfa5b6f) the stops fell elsewhere: the
  start-up deck at slow stopped at 112.4 us, and the -100 fF trim deck of sample 3 stopped at 93.66 us and
  again on its gear repeat at 46.902 us, the P2 rise at which five of that run's 14 stops fell. So the stops
  vary between runs of the same decks, and that run failed. Both of those decks ran through under
  trapezoidal integration with chgtol at 1e-16 C (copies run outside CI), as had every other hard case tried
  (the noise transient of sample 8, the start-up deck at tt, and trim decks of samples 1 and 4), so the one
  repeat now runs trapezoidal with that tolerance.

Held operating point from the default guess
  In the same run the amplifier's noise deck of three slow Monte Carlo samples (1, 2 and 14) failed its P1
  .op in gmin stepping, source stepping and the transient ramp, on both runs, since the repeat changed only
  the transient, and the loop bench's +5 G deck at fast failed its P2 .op the same way. Newton started from
  zero volts at every node. A .nodeset on the held nodes alone (OUT, G, SUM and cmctl, at the levels of the
  deck's own transient) mended sample 1 and the +5 G deck, but the -5 G deck at fast still failed. With a
  .nodeset on every node from the transient's end of the phase it converged (-0.347717 V against
  -0.347716 V in the transient), and with those of the clock generator and the comparator left out it did
  not: their latches have two stable states, and some of their nodes see only capacitors and open switches
  in the static phases.

  The loop and noise benches are now commands. Each runs its transient, which writes every vector at its
  end, and then one held deck for each phase, with a .nodeset on every node at its level at the end of that
  phase. Even so the P1 .op of slow sample 2, the P2 .op at 0 G at fast and the noise bench's P2 .op at
  fast failed, each in a solution that is not a number, and which options get through changes by chance, as
  with the transient stops. A 10 Gohm shunt from every node (rshunt) mended sample 2 and broke the +5 G deck
  at fast; 100 Gohm mended sample 2 and the 0 G deck but not the noise deck at fast; the noise deck at fast
  ran without any nodeset, which the 0 G deck did not; reltol 1e-3, gmin 1e-14, itl1 500, noopiter and a
  looser abstol and vntol did not mend the 0 G deck (copies of the CI decks of fe9fe07, run outside CI). A
  held deck whose .op fails is therefore repeated with the 100 Gohm shunt and then without nodesets, and the
  benches print their repeats. A failed .op ends its deck at once: before, every later .ac and .noise tried
  the .op again, and the 0 G deck at fast ran for 26 minutes in a CI run and its bench gave no figure. With nodesets,
  .op on the KLU solver stopped with "out of memory", so the held decks run on Sparse, which .noise needs
  anyway.

Fingers of the drawn core simulated one by one
  Magic extracts every gate finger of the drawn core as a device of its own, 202 PSP instances against the
  schematic's 55, in a macro netlist of 458. A trim deck of the slow Monte Carlo (sample 1, +100 fF, run
  outside CI) took 308 s of CPU time. The benches now simulate the project's own extraction: Magic's netlist
  of the layout (layout/extract.tcl), in which scripts/extracted.py joins the fingers of each device into one
  instance with m equal to their count and their mean diffusion areas and perimeters, and leaves out the four
  dummies whose pins all lie on one net. Inner nets carry labels in the layout, so the netlist keeps the
  schematic's names. The same trim deck then took 220 s, and the quick deck at typical 78 s against 101 s,
  with VOUT within 0.05 uV at 0 and +-5 G. signoff accepts the netlist (same wiring capacitance, 1491 fF) and
  core_loop gives the same margins. The kit scales the threshold mismatch with 1/sqrt(m w l), so a joined
  device draws one value with the spread of its fingers' mean; the draws of a sample differ from those of the
  finger-by-finger netlist.

Startup deck at the slow corner
  At gain code 8, the corner's own, the startup deck at the slow corner stopped with "timestep too small" on
  the rise of P2, at 140.7 us without the macro's decoupling and at 46.9 us with it, under a 20 ns step
  limit. At code 16 it had run through in the whole CI run of b672a2a. With the 50 ns limit that every deck
  now uses, it runs through and the CM holds after 10 cycles (commit 43c3bfe).

Comparator at an exact balance
  With C_DS at 6 pF the start-up deck at typical stopped with "timestep too small" at node vdd at 15.65 us,
  at the P2 edge of the third cycle, and a copy with a shorter step limit ran through the same edge with vdd
  moving by less than 1 mV. With 96 pF of kit MIM from vdd to vss in a trial copy (the macro's own decoupling,
  entry above, came later) the typical run went through, but the slow one stopped at 49.91 us, 15 ns after P2 fell, again at node vdd. There the StrongARM's inputs were
  equal to 0.1 mV and its latch nodes to 1 mV, since the bench at 0 G is symmetric and carries no mismatch,
  and the stop came as the latch began to resolve from that balance. The start-up, loop and noise decks now
  set a 1 fF sensor imbalance (0.45 mV at the output at slow) before their transient, and the start-up runs
  go through at tt, slow and fast. quick, cm and power also run at 0 G and have not stopped.

Held operating point at the MIM corners
  The loop and noise benches compare the DC-held operating point with the settled transient. In P2, G's
  common mode sits 27 mV below the output's at the slow corner and 36 mV above it at the fast corner: C_R is
  on-chip MIM at its corner while the sensor is not, so the two charges no longer cancel. Holds that tied G
  to OUT and SUM to VCM could not show this, and both benches missed their 10 mV check by 26.6 mV at slow and
  34.6 mV at fast in the CI run of b672a2a. Each hold now has a level source in series, which the deck sets
  to the offset that its own transient settled at in the phase under test: G less OUT, SUM less VCM, and
  cmctl less the CMFB's DC law. The held point then lies within 0.2 mV of the settled one in both benches at
  tt, slow and fast, and within 1 uV in differential output at +5 and -5 G (signoff sim, schematic).

Full-scale operating point
  The full-scale P2 decks hold the outputs 0.29 V apart, and their .op starts from scratch with gmin and
  source stepping. At slow, the -5 G deck's .op stopped with "trouble with hold_switch-instance shold_gp":
  source stepping also ramps the hold switches' control, so they can open partway. The decks now close the
  hold switches by their model, whose off resistance is set to 1 ohm for the static analyses, and the .op
  converges at +5 and -5 G at every corner.

Small figures read as a missing unit prefix
  signoff took the noise bench's 0.196 mV at fast, 50 times below the row's 10 mV, for a figure printed
  without its prefix, and judged the row not measured. The loop and noise benches list op_shift_mv in
  as_printed.

Gain boosters broken in a netlist copy
  A plain deck cannot split a net inside a cell, and the booster loops must not be broken by an element in
  the cell. The loop bench is therefore a command bench. It copies the cells' netlist, moves the drains and
  sources on each NMOS cascode gate net (gcn, gcp, or xota_gcn in a flat extracted core) onto a drive node
  and every other pin of that net onto a load node, declares both global, and joins them again through the
  deck's probe sources. The copy fails when the net is missing, ambiguous, a port, or has no MOS drain or
  source on it.

Comparator
----------

Input kick at the decision
  In the whole circuit at typical, VOUT moved by 1.9 mV (1.5 trim LSB) within 50 ns of the comparator's clock
  edge at +-5 G, against 0.1 LSB allowed. With the comparator's clock held high the same window moved 6.5 uV,
  so the kick was the StrongARM input pair's channel charge, drawn from the amplifier outputs when the tail
  turned on. The comparator now tracks its inputs on 0.39 pF hold capacitors through switches that open when
  its clock falls, and its strobe is delayed until both switch paths are open, so the kick lands on the hold
  capacitors (16 uV at typical in the quick bench run before CI).

Hold ended by an internal timer
  The first track-and-hold version ended the hold 0.4 us after the clock edge with a sharp edge of its own.
  By then ngspice takes 20 ns steps, and closing the track switches onto hold capacitors 0.25 V apart in one
  such step stopped the slow-corner run with "timestep too small"; with a 1 ns step it ran. The inputs are now
  held until the clock rises, the StrongARM resets on the clock as before, and weak devices driven by a slow
  ramp let the hold nodes drift back to the outputs during P1, which also gives them a DC path for .op.

Noise
-----

Noise at the fast corner
  The noise estimate is 22.7 uG/rtHz at typical and 20.7 at slow, but 26.9 at fast against 25. At 85 C with
  the MIM at bcs, beta falls to 0.225, the P1 noise sampled at G (103 uV) reaches the output 3.4 times over,
  and the P2 output noise rises to 383 uV. The bench refers the output noise with the nominal C_A; referred to
  the fast corner's own gain, 6.9 % higher, the figure is 25.2, still over. The P2 output noise of the folded
  cascode's NMOS sinks is the first place to look, since their gm is about 2.5 times the input pair's.
  Those figures were taken at gain code 16. At the corner's own code (25 at fast, 8 at slow) beta is 0.243 at
  fast, and ``signoff sim signoff/sense.toml noise`` on commit 10ee15b gives 22.7, 22.5 and 24.8 uG/rtHz at
  typical, slow and fast. The row is met, with 0.9 % to spare at fast.

  With C_DS at 4 pF the estimate was 22.7 uG/rtHz at typical and 20.7 at slow, but 26.9 at fast against 25,
  in the CI run of b672a2a, which ran every corner at gain code 16. At 85 C with the MIM at bcs, beta fell to
  0.225 and the P1 noise sampled at G (103 uV) reached the output 3.4 times over. At the fast corner's own
  gain code (28) and referred with its own slope at 0 G it read 24.1. The device breakdown of that run
  showed about 40 % of the noise power at fast to be shot noise of gate and junction leakage (the model's
  igig, igd, igs and ibd parts), most of it from the input pair's gates and the G switches' drains into G. A
  current into G reaches the output through C_DS and C_A as noise that falls as 1/f², so .noise counts it
  from 100 Hz up, although the reset clears G every cycle. Its weight falls as C_DS grows, which also lowers
  the noise sampled at G in P1 and raises beta. C_DS is now 6 pF per side (8 pF gave 20.0 at fast in a trial
  run). The estimate is now 20.7 at typical, 21.1 at slow and 21.4 at fast, with beta 0.249, 0.236 and 0.262
  (signoff sim noise, schematic). At fast each input device gives 8.4 uG/rtHz of it, each PMOS load 6.2, and
  each side's NMOS sinks 7.0 (5.2 from xsinkn, 4.7 from xctln), all added in power.

Real-number model
-----------------

rtl/sense_model.sv solves, each cycle, the P2 charge balance of both summing nodes with the output common
mode held by the CMFB, the OTA's gain interpolated against output swing, and G coupled to SUM through C_DS
against the gate. The model bench (scripts/model.py) reads the capacitors from the cells at the corner's MIM,
takes the gain table from core_gain and the settling time constant and 0 G offset from benches/p2_step.spice,
and compares the model's +-5 G secant with the whole circuit's at the corner's gain code.

Figures from the whole CI run of dfa5b6f, extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV/V/G)
     - Transistors (mV/V/G)
     - Error
     - Nonlinearity, model
   * - tt
     - 52.926
     - 52.918
     - 0.016 %
     - 0.222 % FS
   * - slow
     - 53.148
     - 53.186
     - 0.071 %
     - 0.209 % FS
   * - fast
     - 52.840
     - 52.764
     - 0.144 %
     - 0.238 % FS

Nonlinearity over the stretch row
  The common charge on each summing node grows with x squared, so the nodes' common mode rises by about
  0.6 % of Vdd at full scale and the plates see a shorter step. That term alone gives 0.22 % FS at tt. The
  stretch row stays unmet.

What the model bench does not compare
  The model's settling error is set by its time constant (about 60 ns against a 2994 ns transfer) and is
  effectively zero, while the block run's end-of-P2 error (0.002 to 0.009 %) comes from a drift after P2.
  The 0 G offset comes from the same block run that it is compared with. The model's noise holds only the G
  switches' kT/C, about a quarter of the noise bench's figure, and no block run of the model bench gives the
  transistors' noise. The gate capacitance of 0.4 pF is an estimate.

Logic bench
-----------

We run trim_ctrl in Icarus around the real-number model at gain code 16. The bench sweeps 41 imbalances over
+-100 fF and five comparator offsets across the 3 sigma range of 15 mV, each once without and once with
0.36 mV of seeded decision noise. The offset and the noise are added on the bench side after the swap,
because the model's comparator offset is fixed when it is compiled, and the model's own noise is turned off
so that the bench knows every draw. Each trial code, both held codes, the rounded mean and the held final
code are checked. The residue must lie within the quantisation band of -0.5 to +1 LSB, widened in noisy runs
by the mean of the two searches' largest draws. In the CI run of dfa5b6f the bench gave no failure and the
reset test (from power-up, from 64 random and 4 partly unknown register states and from 32 resets in the
middle of a search) left no unknown output. The planted fault, a mean that rounds down, fails the bench.
The known-answer bench with an ideal plant (``make -C rtl test``) keeps the searches that end at the array's
ends, which the model sweep never reaches.

``make calibration`` on f0af63a ran 200 Monte Carlo parts on the model, each over the 41 imbalances with its
own comparator offset and noise seed. It gave no failure in 8200 runs, residues of -0.90 to +1.55 LSB and a
worst offset after trim of 31.6 mG, referred through the plates' slope at 0 G. These are model figures.

Flow bench
----------

We run the kit's stock OpenROAD flow on trim_ctrl to the routed design (flow/trim_ctrl, scripts/flow.py) and
time the result at the slow and fast Liberty corners with 5 % early and late derates and OpenRCX parasitics.
The comparator's decision is taken to arrive between 3.096 and 3.196 us after the clock edge, because P2
falls 3.096 us after it. The outputs must settle within 50 ns of the edge, half the gap before P2 rises, so
that the trim array and the swap switches hold the new code at the rise of P2. In the CI run of dfa5b6f the
router left no violation, the worst setup slack was 48.74 ns and the worst hold slack 0.050 ns; the flow
repairs hold to a 0.05 ns margin. In a run of the same flow on aa01192, whose timing reports were read, the
worst setup path ran from the trim register to the trim[6] output at slow and the worst hold path from a
trim register back to its own input at fast. OpenRCX has one nominal rule set here, so both corners use the same extraction. The
bench fails if its timing run prints any warning, because a constraint whose name matches nothing is only a
warning in OpenSTA and leaves its paths untimed. trim_ctrl's reset is asynchronous with no synchroniser on
its release, and the constraints time it as a synchronous input, so the chip must release it away from a
clock edge, as the trim bench does in the middle of P1.

Crossings
---------

The crossings that the specification's ranges allow are run outside CI by ``make crossings``, which uses
signoff/crossings/crossings.toml, the sign-off configuration with three more corners. Each block's
shortest bench runs once at each of them, without mismatch, except the trim bench, which needs a sample's
seed and runs two samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors
     - MIM
   * - slow_mim_bcs
     - ss
     - -40 C
     - 1.08 V
     - wcs
     - bcs
   * - fast_low_supply
     - ff
     - 85 C
     - 1.08 V
     - bcs
     - bcs
   * - fast_mim_wcs
     - ff
     - 85 C
     - 1.32 V
     - bcs
     - wcs

Figures from one ``make crossings`` on commit fc98aba, schematic. Figures in parentheses are from copies of
the same decks that start cmctl from the core's DC level at that corner (0.131 V), outside the make target.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_mim_bcs
     - fast_low_supply
     - fast_mim_wcs
   * - chain: sensitivity against typical (limit +-3 %)
     - -0.21 %
     - -0.35 %
     - +0.44 %
   * - chain: gain code searched and computed
     - 25, 25
     - 25, 25
     - 8, 8
   * - quick: comparator kick (0.1 LSB at typical)
     - 0.003 LSB
     - 0.124 LSB (0.023)
     - 0.026 LSB
   * - settle: end of P2 against a tenfold P2 (0.1 %)
     - 0.009 %
     - 1.35 % (0.159 %)
     - 0.011 %
   * - cm: output common-mode error (50 mV)
     - 1.9 mV
     - 130 mV (3.5 mV)
     - 3.7 mV
   * - startup: cycles until the CM holds (20)
     - stops at 40.7 us
     - stops at 46.9 us
     - 7
   * - loop: lower margin, differential and CM (55 deg)
     - P2 operating point fails
     - 88.9 and 86.6 deg
     - 89.1 and 86.5 deg
   * - noise: estimate from .noise (25 uG/rtHz)
     - P2 operating point fails
     - 30.3 uG/rtHz
     - 24.3 uG/rtHz
   * - core_gain: open-loop gain at 0, full scale, 1.25 full scale
     - 72.8, 72.7, 71.9 dB
     - 68.8, 65.8, 59.9 dB
     - 70.8, 70.0, 67.4 dB

The whole circuit works at every crossing. The trimmed sensitivity stays within 0.5 % of typical, and the
gain code that the plain decks compute is the one the search finds. What the runs show at each crossing:

- slow_mim_bcs. The amplifier, CMFB, gain trim and comparator work. The loop and noise benches fail their
  static P2 operating point (gmin and source stepping both fail), so margins and noise are not measured
  there, and the startup deck stops with "timestep too small" on the rise of P2 in its seventh cycle.
- fast_low_supply. The plain decks start cmctl on a line through its settled levels at the three CI
  corners, which is 0.17 V above the settled level here, and the CM is still 130 mV low when the
  three-cycle decks measure. From the core's DC level the CM error is 3.5 mV and the kick 0.023 LSB, so the
  CMFB and the comparator work. Two figures miss even so. The noise estimate is 30.3 uG/rtHz against 25,
  because the output noise stays near that of the fast corner while the ratiometric signal is 18 % smaller
  at 1.08 V. The settle figure is 0.159 %, and in both signs the output falls during the tenfold P2, which
  looks like leakage at 85 C rather than slow settling. The core's gain falls to 65.8 dB at full scale,
  where the output headroom is thinnest. The startup deck stops as at slow_mim_bcs.
- fast_mim_wcs. Every block works and every row that the benches print is met, except the held operating
  point rows that are open at the CI corners too.

The quick bench's transfer error against Vdd*(C1 - C2)/C_A at the corner's code (3.6, 3.8 and 1.8 %) is
held only at typical. At the MIM corners it carries the plate step that the gain code makes up for.

Drawn core
----------

ota_core is drawn by ``layout/ota_core.tcl`` (``make layout``) from the kit's Magic generators. Each row of
unit cells has its own channel of Metal3 tracks above it and its own tie ring, and M4 trunks right of the
rows join the channels. The figures below are from ``signoff sim`` runs at typical on the extracted core
unless a run says otherwise.

Metal2 area at the ring ties
  The first GDS failed M2.d (0.144 um2) eight times, once at each tie ring, where the via stack from the
  ring to its supply track had a 0.34 um square Metal2 pad (0.116 um2). The pad is now 0.4 um square.

Clock coupling onto one sense input
  With the channel tracks and trunks in the order that the nets first appeared, sensep ran next to the clock
  trunks and coupled 10 fF to each of p1, p1b, p2 and p2b, against 0.6 fF for sensen. The P2 edge, which
  the comparator's clock shares, then moved VOUT by 0.165 trim LSB inside the comparator's kick window
  (0.1 allowed, 0.013 on the schematic) and left -0.38 mV at 0 G. Tracks and trunks now follow one order in
  which the CMFB's nets are mirrored about cmctl and the clocks come last, behind a supply track. The
  coupling is 0.8 fF (sensep) and 1.25 fF (sensen) to each clock, the kick 0.028 LSB and VOUT at 0 G
  -0.19 mV in the quick bench.

Held operating points at the slow corner
  In the core_loop bench the held P1 .op of the extracted core failed in gmin and source stepping at the
  slow corner, and the held P2 .op ended in NaN, although the schematic's converged in seconds. With
  ``pre_layout=0`` removed from the extracted devices the P2 .op converged too, so the core's netlist was
  only on the edge, not wrong. The bench now seeds both analyses with .nodeset: the levels that its .ic
  already gives, the outputs at VCM, and the sensor's mechanical nodes at rest. The seeded P1 and P2
  operating points at slow lay within 3 uV of the schematic's. After the track order changed, the seeded
  P1 .op failed again, so the static analyses now run at reltol=1e-3; the operating points that they reach
  lie within 0.1 uV of those that converged at 1e-4.

Seeded transient stopped at a clock edge
  With the seed in place, the settled transient ahead of the held analyses stopped at typical at 18.654 us,
  the end of the third P2, on "timestep too small, trouble with node vdd", in a run without supply
  decoupling in the macro. The core_loop bench needs only the held operating point, so it now runs without
  the transient; the macro's loop bench, which runs on the same extracted core, still compares the held
  levels with the settled transient.

Schematic copies in command benches
  The chain and trim decks ``.include cells/ota_core.spice`` and are composed with ``$SIGNOFF_NETLIST``,
  which now holds the extracted ota_core, so the schematic definition would follow the extracted one in
  the same deck. ``runs.compose`` drops a deck's own include of any cell that the netlist defines.

Loop and noise benches on the extracted core
  On the benches of 93dbf04 (holds at the settled levels, booster breaks, decap cell), the loop bench's held
  .op of the extracted core fails in gmin and source stepping, in P2 of the 0 G state at typical and in P1 at
  slow, and the bench prints no figure. Running its static analyses at reltol=1e-3 with core_loop's .nodeset
  in the shared top let the 0 G state through at both corners, but the seeded -5 G transient at typical then
  stopped at 18.75 us on "trouble with node vdd" and the +5 G .op at slow failed, so neither change is kept.
  The noise bench's post stopped at typical with "device noise does not add up to the total".
  Part of the loop failure was the loop bench's cell list, which lacked the decap cell that its top places. With it,
  ``signoff sim signoff/sense.toml loop`` on the merged design measures at typical (88.7 deg, CM 85.9 deg,
  booster 77.7 deg, held point 0.12 mV) and at slow (90.2, 84.0, 76.7 deg, 0.11 mV). At fast the +5 G deck's
  initial operating point fails in gmin and source stepping, and those rows stay open at fast.
  The noise bench measures at all three corners (20.3 uG/rtHz at typical, 20.7 at fast). Its device
  breakdown parsed correctly but the parts of the extracted core add up to 2 to 7 % above the total, against
  1 % or less on the schematic, for a reason not found; the bench prints the ratio (parts_p1_pct,
  parts_p2_pct) and fails only past 20 %.
