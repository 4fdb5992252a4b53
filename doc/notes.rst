Design notes
============

Each entry is a problem met while designing, with its cause and the fix that is in the design now. Figures
come from ngspice 45 and name their run. "Schematic" means every block from its schematic, "extracted core"
means ota_core from its extracted layout and every other block from its schematic.

Amplifier core and bias
-----------------------

Wide single-finger PMOS
  The model's threshold rose from 0.44 V to 0.70 V on PMOS fingers of 20 um and wider. Every device keeps
  its finger width at 5 um or less and uses ``ng`` for the rest.

DC gain stuck near 53 dB
  The kit's halo NMOS gives gm/gds of only 30 to 40, even at L = 4 um, so a plain folded cascode missed
  60 dB. Each NMOS cascode gate is driven by a small PMOS-input booster of about 1 uA, whose n-well sits on
  vdd for source headroom. vbnc is therefore the fold-node level that the boosters hold (0.11 to 0.16 V),
  not a gate level.

Output common mode 20 to 26 mV off
  Channel-length modulation gave 18 % more sink current where the mirrors ran at different drain voltages.
  The reference and the bias sinks are wide-swing cascoded, and the error is 2 to 6 mV.

Bias with a zero-current state
  The cascode bias drew its current from a mirror that itself needed the cascode bias. A plain start mirror
  off the ibias node supplies that branch, so the loop has no zero-current state.

vbnc too steep over temperature
  A long-channel stack alone moved vbnc from 0.12 V to 0.195 V between slow and fast. A 15 kohm rppd in series
  flattens it to 0.118, 0.139 and 0.158 V at slow, typical and fast.

Headroom at ss, -40 C, 1.08 V
  We checked the OTA's two headroom lines on a block bench of the OTA with its P1 and P2 loads at both cap
  corners (schematic), so C_A stays at 2.40 pF. At the input, the pair's Vsg of 0.441 V plus the tail's Vdsat
  of 0.119 V leave 81 mV of the 0.642 V available, and at an input CM of VCM + 60 mV the tail keeps 82 mV
  over its Vdsat, at both corners. At an output of VCM - 0.165 V = 0.213 V the NMOS sink keeps 23 mV (MIM
  at wcs) and 13 mV (bcs) over its Vdsat, the NMOS cascode 12 and 22 mV. These margins are thin, and the
  boosters' offset (about 3 mV sigma, estimated) moves the fold node one for one.

Core gain against output swing
  The model takes the core's open-loop DC gain against differential output from the core_gain bench, which
  holds ota_core in its static P2 state, sets cmctl by the CMFB's DC law and reads the gain at 1 Hz with a
  bench-only unity feedback at DC. ``signoff sim signoff/sense.toml core_gain`` on commit 10ee15b
  (schematic, no mismatch) gave 71.71, 71.29 and 69.55 dB at tt at zero, full-scale and 1.25 times
  full-scale output, 72.82, 72.65 and 71.92 dB at slow and 70.78, 69.98 and 67.39 dB at fast.

Gain trim
---------

The tester measures +-5 G at 27 C and 1.2 V and sets the gain code whose sensitivity lies nearest the
typical corner's at code 16. The chain bench does the same on each corner's process, MIM, resistors and
mismatch, then runs the corner's own supply and temperature at the code found. The first code tried is the
one that the plain decks compute from the MIM corner, and the array's relation places the next. One code is
0.9 % of sensitivity. At slow, codes 8 and 9 lie 0.47 % and 0.49 % from the target, so a small change in the
circuit can move the search to 9, which the gain_code_agreement row still allows.

Computed gain code and the plate step
  C_R is on-chip MIM and the sensor is not, so at the MIM corners the two charges on each summing node no
  longer cancel. Before the ICMFB the nodes' common mode stepped by -29.8 mV (wcs) and +34.0 mV (bcs) in P2,
  the plates saw a rotor step larger or smaller than Vdd by that much, and the search found codes 8 and 25
  where the array's relation alone gives 6 and 28; benches/gain_code.spice then carried a fitted plate-step
  term. The ICMFB now holds that common mode within 2.5 mV of its P1 level (entry "Input common-mode
  feedback"), so benches/gain_code.spice takes the array's relation alone: code 6 at slow and 28 at fast.

Search runs that had not settled
  On the slow and fast processes at 27 C and 1.2 V the plain decks' cmctl start is about 40 mV off, and the
  output moved by 0.18 % and 0.32 % between the second and the fourth cycle. The chain bench starts each run
  from the cmctl level of the core_gain deck at zero output under the same header, and the second and
  fourth cycles then agree within 0.013 %.

Benches
-------

Sensor plates through ddt()
  ngspice starts ddt() from zero charge rather than from the operating point, so a plate current drawn as
  ``ddt(C(x)*V)`` kicked a stator biased at VCM at the first step. The plates take dV/dt from a 1 pF copy of
  their voltage.

Displacement read off the spring capacitor
  Read straight off the 0.218 F node, the solver's tolerance on that node moved the plates and stalled runs
  at +-5 G. x reaches the plates through a 1 ns filter, far above the 2.5 kHz resonance.

Loop and noise benches held at DC
  cmctl, G and SUM in P2 see only capacitors, gates and open switches, so a plain .op of the clocked circuit
  either fails or linearises an OTA at a rail. The loop and noise benches are commands. Each runs its
  transient for three cycles, which writes every vector at its end, then one held deck per phase:

  - Each output is closed to its own G, SUM to VCM and cmctl to a node that follows the CMFB's DC law, each
    through a switch, a level source and an inductor. The switches are open in the transient, because
    inductors of 1 GH (and of 1 kH at fast) made the matrix stop the transient at its first clock edges.
    In the held decks the switches close by their model's off resistance, so that .op's source stepping
    cannot open them, and the inductors go to 1 GH, noiseless and open above 100 Hz.
  - Each level source is set to the offset that the deck's own transient settled at: G less OUT, SUM less
    VCM, cmctl less the DC law. At the MIM corners G's common mode sits 27 mV below the output's at slow and
    36 mV above it at fast in P2, since C_R is on-chip MIM and the sensor is not.
  - Every node gets a .nodeset at its transient level. With guesses on the held nodes alone the latches of
    the clock generator and the comparator took some .op runs into a solution that is not a number.
  - The held decks run on Sparse, since .op with nodesets ran out of memory on KLU and .noise does not run
    on KLU, with a 100 Gohm shunt from every node and with node damping. Some nodes of the static phases
    touch only capacitors and open switches, and the full-scale P2 .op of the loop bench at fast failed from
    its nodesets where leakage alone had to set them: at +5 G in a signoff sim of the loop bench on 476b375,
    and, with node damping, at -5 G in the CI run of 880cffd, whose extracted netlist lists the same
    capacitors as that of 3a1e4e0 in another order. With the shunt all 50 held decks of that run converged,
    and it moved the output CM by 0.5 to 0.9 mV and the noise by under 0.05 %. Node damping cuts a Newton
    iterate that moves a node by more than 10 V, which the kit's MOS model does not limit.
  - A held .op that still fails is repeated without the shunt, then without nodesets, and the bench prints
    its repeats.

  The rows loop_operating_point and noise_operating_point hold the held point within 10 mV of the settled
  one. The loop bench breaks each gain booster's loop in a copy of the cells' netlist, since a plain deck
  cannot split a net inside a cell. signoff took a held point of 0.196 mV for a figure missing its unit
  prefix, so both benches list op_shift_mv in as_printed.

Simulation step
  A 2 ns step limit took 12 s of CPU per clock cycle. Every deck runs with a 50 ns limit, and the solver still
  places points at every edge (quick deck at slow with 16 seeds: outputs within 2.3 uV of a 20 ns limit and
  18 % less CPU time).

Steps after a clock edge
  With the ICMFB in place, the quick deck at fast crawled: ngspice cut its step by eight again and again at
  1 to 10 ps, 1 to 3 ns after a P1 fall or a P2 rise, and a deck of one acceleration did not reach 7 us in 10
  CPU minutes. The crawl was not the ICMFB's: the same deck without the ICMFB but with the gain array parked
  on an ideal source at 0.35 Vdd in place of VCM crawled too, while the committed deck ran through in 16 s.
  Runs of 60 to 90 s each of that crawling deck with 10 aF added on groups of nodes found the group: on the
  unit-level clock sources p1_unit and p2_unit alone it ran through in 26 s, and on the bench's source
  nodes, the clock generator's outputs, the summing and output nodes, the bias nodes, the sensor or the
  trim, gain or comparator cells it still crawled (eight groups). Those two nodes are driven by ideal
  sources, so the capacitors change no voltage; their charge makes the truncation-error control see every
  corner of the clock ramps, which otherwise only breakpoints mark. A 20 ns step limit also ran the deck
  through (21 s). benches/harness.spice carries the two 10 aF capacitors, and the quick deck with the
  ICMFB ran at all three corners in 65 to 80 s of CPU. ``make robustness`` on a6b5979 then ran its 269
  transient decks (the corners' and crossings' benches, 32 quick and 32 trim-and-carry samples at slow) in
  about 65 minutes on 8 cores: none stopped, none crawled, and no held deck was repeated; the carry decks'
  offsets after trim lay between -11.5 and +28.2 mG (extracted core).

Comparator at an exact balance
  At 0 G without mismatch the StrongARM's inputs were equal to 0.1 mV, and a start-up run stopped as its
  latch began to resolve from that balance. The start-up, loop and noise decks set a 1 fF sensor imbalance
  (0.45 mV at the output at slow) before their transient.

Stopped transients
  Before the fixes below, 7 to 14 transients of each whole CI run stopped with "timestep too small", and a
  stopped command-bench deck was repeated once under other numerics. Five earlier attempts, with copies of
  the kit's Verilog-A models recompiled with checks outside the project, showed Newton iterates volts past
  the rails at the edges, and the kit's PSP and resistor models have no voltage limiting. ngspice 45's source
  (osdiload.c, dctran.c) shows why one bad step ends the run: its OSDI devices are evaluated at the last
  iterate, with no prediction, so a step that fails is retried from the failed iterate. A step that spans a
  fast event lets the iterates swing volts past the rails until the model overflows, and every shorter retry
  starts from there, down to a step of 6e-20 s. The node named in the message (vdd) is the one with the most
  capacitance and does not point at the cause. Node damping acts only while a DC or the transient's initial
  operating point is solved, on iterates that move a node by more than 10 V (ngspice's niiter.c). The decks
  keep nodedamping=1 because the trim deck's initial operating point fails without it; absdv and reldv,
  which ngspice never reads, are gone.

  The fast events that a long step spanned, and the fix for each:

  - The end of a clock edge. A repeating PULSE source finds its phase by t - PER*floor((t - TD)/PER), and
    round-off drops the breakpoint at the end of some edges (46.904 us in the bench's clocks), so five of six
    trim decks that stopped in the CI run of 00d3e57 stopped at 46.902 us. The clocks are PWL sources
    written by scripts/clocks.py, and tests/test_clocks.py fails when a corner is not a time point.
  - The clock generator's first inverter switching inside one step of 0.4 to 0.8 ns across a 2 ns edge. The
    chain's search decks at codes 8 and 9 at slow stopped 0.6 ns into the first P2 rise with PULSE clocks and
    with two-corner PWL clocks alike, and so did five of eight copies of the code 8 deck at -5 to +5 G. Each
    edge is now a ramp of eight segments, under which the eight copies, three more at codes 4, 12 and 16 and
    the deck itself ran through, with outputs within 1.2 uV of the copies that had run through before. The
    quick deck at slow took 3 % more CPU time.
  - The comparator's latch resolving from its metastable point. The StrongARM evaluates through P1, and with
    balanced inputs the initial operating point left its latch and its SR latch at their balance points. It
    resolved at the first P1 fall inside one step of 0.16 to 0.3 ns (chain deck at slow_mim_bcs, 3.05311 us).
    The decks start the latch decided with .ic on its two nodes, as a latch is at power-up.
  - The comparator's regeneration at the end of a long integration. At slow the StrongARM's drains ramp for
    about 12 ns after P2 falls, the steps doubled to 4 ns along that straight ramp, and the next one met the
    regeneration (trim sample 7 at -100 fF, 18.6578 us; start-up at slow, 137.412 us, 16 ns after P2 fell).
    P2 keeps a breakpoint every nanosecond for 40 ns after it falls. A trim deck took 3 % more Newton
    iterations, with the codes and outputs within 0.2 uV.

  Each fix was judged by ``make robustness``: the quick, cm, power, settle, start-up, chain, loop and noise
  benches at the three corners and three crossings, the quick deck in 32 samples at slow and the trim decks
  at +100 fF, -100 fF and one carry in 32 samples at slow, counting the transients that stop under their
  first numerics.

  .. list-table::
     :header-rows: 1

     * - Attempt, benches of
       - Change
       - Transients run
       - Stopped
     * - 1, a453d77 without the decided latch
       - eight-segment edges
       - 113, campaign ended early
       - 1: chain at slow_mim_bcs, 3.05311 us, 3.1 ns after P1 fell in cycle 0
     * - 2, a453d77
       - latch starts decided
       - 149, campaign ended early
       - 2: trim sample 7 at -100 fF, 18.6578 us, and start-up at slow, 137.412 us, 11.8 and 16 ns after
         P2 fell
     * - 3, 00a30b0
       - breakpoints after P2 falls
       - 269, whole campaign
       - none

  The third campaign (``make robustness`` in a clean clone of 00a30b0, 269 transients, 32 trim samples at
  slow with the carry deck) stopped in no deck, so a transient that stops now fails its bench, with no
  repeat; the repeat rows of the chain, start-up, trim, loop, noise and model benches hold 0. Held decks
  whose .op fails are still repeated with a 100 Gohm shunt and then without nodesets (entry "Loop and noise
  benches held at DC"): in that campaign the +5 G P2 .op of the loop bench at fast and at ff, 85 C, 1.08 V
  needed it, with cmctl started on the plain decks' line. The loop, noise and trim benches now start cmctl
  at the CMFB's DC law and solve their held .op with a shunt and node damping (entry "Loop and noise
  benches held at DC"). The carry decks' offsets after trim in the
  third campaign lay between -15.6 and +26.8 mG (whole circuit with the trim controller, extracted core).

Trim Monte Carlo
  The whole-circuit trim Monte Carlo took 669 process-minutes of the CI run of 00d3e57, with three decks of
  20 cycles a sample and repeats. A sample now runs the amplifier's noise-sizing transient of three cycles
  with its two held .noise decks and the comparator's .noise deck, then its two trim decks of 18 cycles at
  +100 and -100 fF at once.

  - cmctl starts at the CMFB's DC law under the sample's own header, from the core_gain deck at zero output,
    so that cycle 0 can read the offset before trim at code 64. In 20-cycle decks at slow it lay within 5 uV
    of cycle 2, but with the plain decks' line at ff, 85 C, 1.08 V it read 10 mV against 40 mV in cycle 1,
    and the slope and every offset in mG were wrong.
  - The searches run in cycles 1 to 7 and 9 to 15, N1 and N2 are held in cycles 8 and 16, and cycle 17 reads
    the offset after trim.
  - The stator noise is a PWL source that the trim command writes under the sample's seed, with 2 ns edges
    inside the non-overlap gaps of the decision cycles. trrandom changed its value at an accepted time point,
    a step as long as the next time step happened to be.
  - The imbalance half a code past a carry runs outside CI only (``trim.py --carry`` in
    ``make robustness``). The term of the offset budget that it guarded, the step error at the carries, is
    held by the carry block bench: trim_array with its drivers and the clock generator, the charge into SUMP
    held at VCM at codes 0, 31, 32, 63, 64, 95, 96 and 127, in a 16-sample Monte Carlo at slow (row
    trim_carry_step, 1 +- 0.5 LSB, where the LSB is the sample's mean step). The charge is integrated by a
    bench capacitor, because meas integ over the saved points read code 127 about one LSB low. The steps
    spread by about 0.07 LSB sigma at 63/64 and 0.06 at the other two, as the MIM's mismatch of 0.8 % a unit
    over the 127 and 63 units involved predicts, and the 31/32 and 95/96 steps agree within 1e-4 LSB, since
    bit 6 adds the same charge at both (CI run of 75b426d, 16 samples at slow, schematic array). The README
    gives the worst step of that run.

Comparator
----------

Input kick at the decision
  In the whole circuit VOUT moved by 1.9 mV (1.5 trim LSB) within 50 ns of the comparator's clock edge at
  +-5 G, the StrongARM pair's channel charge drawn from the amplifier outputs. The comparator tracks its
  inputs on 0.39 pF hold capacitors through switches that open when its clock falls, and its strobe follows
  once both switch paths are open, so the kick lands on the hold capacitors.

Hold ended by an internal timer
  A first track-and-hold ended the hold 0.4 us after the clock edge with a sharp edge of its own, inside one
  20 ns step, and closing the track switches onto hold capacitors 0.25 V apart in that step stopped the run.
  The inputs are held until the clock rises, and weak devices on a slow gate ramp let the hold nodes drift
  back to the outputs during P1, which also gives them a DC path for .op.

Noise
-----

Noise at the fast corner
  With C_DS at 4 pF the estimate was 26.9 uG/rtHz at fast against 25 (CI run of b672a2a, schematic, every
  corner at gain code 16). About 40 % of the noise power at fast was shot noise of gate and junction leakage
  into G (the input pair's gates and the G switches' drains). A current into G reaches the output through
  C_DS and C_A as noise that falls as 1/f^2, so .noise counts it from 100 Hz up although the reset clears G
  every cycle. Its weight falls as C_DS grows, which also lowers the noise sampled at G in P1 and raises
  beta. C_DS is 6 pF per side, and the benches run at each corner's own gain code and refer the noise with
  the corner's own slope at 0 G.

Noise breakdown of the extracted core
  The device parts of the extracted core add up to 2 to 7 % above the noise total, against 1 % or less on
  the schematic, for a reason not found. The bench prints the ratio (parts_p1_pct, parts_p2_pct) and fails
  only past 20 %.

Input common-mode feedback
--------------------------

cells/icmfb.spice holds SUM's common mode in P2. Two 40 fF capacitors from SUMP and SUMN give a sense node;
a symmetrical OTA compares it with a 0.7 Vdd tap of the VCM divider and drives a node that carries a
0.5 pF correction capacitor into each summing node and the parked units of the gain array. In P1 the sense
node is tied to the drive, so the amplifier autozeroes and the drive starts every P2 at the tap plus the
amplifier's offset. Figures below are signoff sim runs on d154ac2 (schematic ICMFB, extracted core) unless named.

Drive range against noise
  Any capacitance on SUM lowers the amplifier's feedback factor: the first cut's 0.64 pF a side (be4dd0b)
  raised the noise at tt from 20.28 to 21.41 uG/rtHz, about 1.8 uG/rtHz per pF, so the 1 uG/rtHz budget allows about
  0.54 pF. The correction must cover the common charge of a 10 % MIM shift plus the sensor's full-scale
  step: the drive falls by up to 0.65 V at fast (MIM bcs, 1.32 V, +5 G) and rises by 0.2 V at slow (MIM wcs,
  1.08 V, 0 G). With 0.5 pF and the parked units on the drive, and the reference at 0.7 Vdd, the drive spans
  0.25 to 0.95 V. The noise at tt is 21.23 uG/rtHz, 0.95 above the CI run of f0c4752.

Loop gain at the ends of the range
  The residual is the common-mode step over (1 + loop gain), and the loop gain is the amplifier's gain times
  about 0.065 (sense divider times the drive's share of SUM). The first cut's uncascoded NMOS sink had a gain
  of 30 (the kit's NMOS gives 1.4 Mohm at 1 uA and 2 um) and a 0.6 Vdd reference put the drive near 0.3 V at
  fast, so it saturated there with 3.5 mV left. The sink is now a self-biased cascode (280 kohm, wide
  cascodes) and the PMOS mirrors are 4 um long: the gain is above 300 from 0.3 to 0.9 V at tt and fast, and
  falls to about 35 at 0.95 V at slow, where the residual is still 1.0 mV. The worst residual is 2.42 mV at
  fast and +5 G, with the drive at 0.25 V.

Autozero loop margin
  In P1 the amplifier is in unity feedback. A build with 1:4 mirrors of 16 um by 4 um PMOS, not committed,
  had 33 deg at 3.3 MHz in the loop bench at tt: by estimate, the PMOS mirror's gates and the cascode's
  280 kohm against its gates put poles near 2.4 and 5.7 MHz. A 0.5 pF bypass across the resistor, narrower PMOS mirrors and a 4 pF
  capacitor that joins the drive in P1 only bring the crossover to 1.3 to 1.5 MHz: 69.7 deg at fast, 73.8
  at tt and 79.3 at slow. In P2 the loop crosses at about 0.4 MHz with 86 to 92 deg, and the common mode
  settles within a P2 with a time constant near 0.4 us.

Power
  With a 1 uA tail the ICMFB drew 5.14 uW at tt and 6.32 uW at fast (its own supply, benches/icmfb_gain.spice).
  The tail is 0.75 uA: 3.49 uW at tt, 4.43 uW at fast and 2.61 uW at slow.

ICMFB loop in the held decks
  In P2 the sense node and SUM float on capacitors, so below about 1 kHz the held deck's return on the
  ICMFB's loop is set by the leakage and the 100 Gohm shunts that fix their DC levels: at 100 Hz its phase
  led by 74 deg at tt and 106 deg at fast, and the loop bench failed at fast as "not negative feedback at the
  lowest frequency". That loop is read from 5 kHz up (scripts/post.py); the other loops are read from 100 Hz.

Noise bench's device parts
  In the held P2 .noise deck the ICMFB's own devices carry 37 % (tt), 34 % (slow) and 59 % (ss, -40 C, MIM
  at bcs) of the integrated output noise power by ngspice's per-device summary (make robustness on a6b5979),
  and the device parts add up to 1.06 to 1.17 times the total at the CI corners and to more than 1.2 times it
  at ss, -40 C with MIM at bcs, where the bench stops at that check. The bench's estimate at tt rose by only
  0.95 uG/rtHz and its largest parts are still the core's. In the held deck the sense node floats in P2, its
  DC set by leakage and the 100 Gohm shunts as in the loop bench, so the ICMFB's low-frequency noise is not
  removed there by the autozero that resets it every P1 in the circuit; whether that is the whole cause was
  not found.

Arrays at their end codes
  The cm bench also runs 0 G with gain code 0 and trim code 0, and with gain code 31 and trim code 127. At
  fast the second leaves no parked unit on the drive and adds the trim array's full common charge, and the
  drive reaches the bottom of its range (0.15 V): SUM's common mode moved by 4.1 mV, against 0.70 mV for the
  first. At slow the first pair of codes parks every unit and leaves the trim array's common charge the
  other way, and the drive tops out near 0.99 V: 2.9 mV, against 2.0 mV for the second (CI run of a2e54ec).
  Gain code 31 lies three codes above the one that the MIM at bcs calls for, and code 0 six below slow's, so a
  part reaches them only with a sensor far from its nominal sensitivity; the 2.5 mV target is held at each
  corner's own code.

Initial operating point with every code bit high
  In that campaign the cm bench's run at gain code 31 and trim code 127 failed its initial operating point at
  tt ("trouble with node vdd"); codes 30 and 127, and 31 and 126, converged. The ICMFB's sense node, its
  drive and its P1 load had no start, and in P1 only the amplifier's unity loop sets them. benches/start.spice
  now starts all three at the 0.7 Vdd reference, as it starts SUM, G and cmctl, and the run converged (signoff
  sim of the cm, quick, settle and power benches on d2b5cab with that change, at the three corners: every row
  met, the transfer error within 0.002 % FS and the output CM error within 0.01 mV of before).

Offset of the first cut
  The first cut's two correction capacitors were drawn with different sides, so the drive's swing returned
  a differential charge: 6 to 11 mV of output offset. They are one size now, and the model reads both and
  fails when they differ.

Real-number model
-----------------

rtl/sense_model.sv solves, each cycle, the P2 charge balance of both summing nodes with the output common
mode held by the CMFB, the OTA's gain interpolated against output swing, and G coupled to SUM through C_DS
against the gate. The model bench reads the capacitors from the cells at the corner's MIM, takes the gain
table from core_gain and the settling time constant and 0 G offset from benches/p2_step.spice, and compares
the model's +-5 G secant with the whole circuit's at the corner's gain code. The datasheet gives
the model's and the transistors' sensitivity and the model's nonlinearity at each corner from the CI run of
75b426d.

Nonlinearity over the stretch row
  The common charge on each summing node, Vdd*(C1 + C2 - 2*C_R), grows with x squared. With only the output
  common mode held, SUM's common mode rose by about 0.6 % of Vdd at full scale, the plates saw a shorter
  step, and since the two nodes' totals differ by C1 - C2 that gave 0.21 to 0.24 % FS of nonlinearity
  (model, CI run of 75b426d), against none from the model's own equations with SUM held. The ICMFB now
  returns all but 1/(1 + loop gain) of that charge, with a loop gain of 15 to 25 at the ends of its range,
  and the model's nonlinearity is 0.0084 % FS at tt, 0.0059 % at slow and 0.014 % at fast (model, CI run of
  a2e54ec). The model carries the ICMFB's residual, with the amplifier's gain from its own block deck, not a
  held SUM, so the figure is not zero by construction.

What the model bench does not compare
  The model's settling error is set by its time constant (about 60 ns against a 2994 ns transfer) and is
  effectively zero. The 0 G offset comes from the same block run that it is compared with. The model's noise
  holds only the G switches' kT/C, about a quarter of the noise bench's figure. The gate capacitance of
  0.4 pF is an estimate.

Logic and flow
--------------

Logic bench
  trim_ctrl runs in Icarus around the real-number model at gain code 16, over 41 imbalances across
  +-100 fF and five comparator offsets across the 3 sigma range of 15 mV, each once without and once with
  0.36 mV of seeded decision noise. The offset and noise are added on the bench side after the swap, because
  the model's comparator offset is fixed when it is compiled. Each trial code, both held codes, the rounded
  mean and the final code are checked, and the residue must lie within -0.5 to +1 LSB, widened in noisy runs
  by the mean of the two searches' largest draws. The known-answer bench with an ideal plant
  (``make -C rtl test``) keeps the searches that end at the array's ends. ``make calibration`` on f0af63a ran
  200 Monte Carlo parts on the model over the 41 imbalances: no failure in 8200 runs, residues of -0.90 to
  +1.55 LSB and a worst offset after trim of 31.6 mG (model).

Flow bench
  The kit's stock OpenROAD flow takes trim_ctrl to the routed design, timed at the slow and fast Liberty
  corners with 5 % derates and OpenRCX parasitics (one nominal rule set, so both corners share the
  extraction). The comparator's decision arrives 3.096 to 3.196 us after the clock edge, and the outputs must
  settle within 50 ns so that the arrays hold the new code at the rise of P2. The bench fails on any warning
  of its timing run, because a constraint whose name matches nothing is only a warning in OpenSTA.
  trim_ctrl's reset is asynchronous with no synchroniser on its release and is timed as a synchronous input,
  so the chip must release it away from a clock edge, as the trim bench does in the middle of P1.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings that the specification's ranges
allow, with signoff/crossings/crossings.toml (the sign-off configuration with three more corners), without
mismatch except the trim bench, which runs two samples. The crossings are slow_mim_bcs (ss, -40 C, 1.08 V,
resistors at wcs, MIM at bcs), fast_low_supply (ff, 85 C, 1.08 V, both at bcs) and fast_mim_wcs (ff, 85 C,
1.32 V, resistors at bcs, MIM at wcs).

Figures from one ``make crossings`` on commit 00a30b0, extracted core. The trim, loop and noise benches
at ff, 85 C, 1.08 V were run again on 6062b76, which starts their cmctl at the CMFB's DC law
(``signoff sim signoff/crossings/crossings.toml BENCH --corner fast_low_supply``); those figures are in
parentheses.

.. list-table::
   :header-rows: 1

   * - Bench and figure (limit)
     - slow_mim_bcs
     - fast_low_supply
     - fast_mim_wcs
   * - chain: sensitivity against typical (+-3 %); code searched and computed
     - -0.20 %; 25, 25
     - -0.34 %; 25, 25
     - +0.43 %; 8, 8
   * - quick: transfer error (+-3 % FS at typical); comparator kick (0.1 LSB)
     - 3.64 %; 0.016 LSB
     - 5.69 %; 0.123 LSB
     - -1.96 %; 0.038 LSB
   * - settle: end of P2 against a tenfold P2 (0.1 %)
     - 0.013 %
     - 1.14 %
     - 0.011 %
   * - cm: output common-mode error (50 mV)
     - 4.3 mV
     - 128.4 mV
     - 6.2 mV
   * - startup: cycles until the CM holds (20)
     - 10
     - 8
     - 7
   * - loop: lower margin, differential and CM (55 deg)
     - 89.6 and 83.8 deg
     - no figure (88.4 and 86.0 deg)
     - 88.6 and 85.9 deg
   * - noise: estimate from .noise (25 uG/rtHz)
     - 19.75
     - 25.47 (25.46)
     - 21.56
   * - trim, two samples: worst offset after trim (40 mG)
     - 25.7 mG
     - 90.5 mG (23.5 mG)
     - 19.1 mG
   * - core_gain: open-loop gain at 0, full scale, 1.25 full scale
     - 72.8, 72.7, 71.9 dB
     - 68.8, 65.8, 59.9 dB
     - 70.8, 70.0, 67.4 dB

Every block works at every crossing, the trimmed sensitivity stays within 0.5 % of typical, and the gain code
that the plain decks compute is the one that the search finds. Start-up, the loop margins and the held
operating points are met at all three. At ff, 85 C, 1.08 V the plain decks start cmctl on a line through its
settled levels at the three CI corners, 0.17 V above its level there, and measure in the third cycle while the
CM is still 128 mV low: output CM, settling, the kick and the transfer error miss there. The trim, loop and
noise benches missed or failed there from the same start (the trim deck's cycle 0 read 10 mV against 40 mV in
cycle 1, and the loop's held state gave a loop gain that was not negative feedback at the lowest frequency of
its sweep), and all three met their rows from the DC law's start except noise, at 25.46 uG/rtHz, where the
output noise stays near the fast corner's while the signal is 18 % smaller at 1.08 V. At ss, -40 C with MIM at
bcs the quick deck's transfer error of 3.64 % FS is the summing nodes' common-mode step at bcs, which the gain
code makes up for in the sensitivity. The misses are listed in signoff/pending.

With the ICMFB, ``make robustness`` on a6b5979 ran the same benches at the same three crossings (extracted
core, no mismatch): the quick deck's transfer error is -0.38 % FS at ss, -40 C with MIM at bcs and 1.93 % FS
at ff, 85 C, 1.08 V, both now within 3 %, and the ICMFB's margin is 71.4 to 75.3 deg. At ff, 85 C, 1.08 V the
output CM (128.4 mV), settling (1.35 %), kick (0.124 LSB) and noise (26.58 uG/rtHz) still miss from the same
plain-deck start, and the summing nodes' common mode moves by 7.51 mV: at 1.08 V the drive starts at 0.76 V
and reaches the bottom of its range at 0.11 V. At ss, -40 C with MIM at bcs it moves by 1.90 mV, and the noise
bench stopped there at its check that the device contributions add up to the total. The crossings were not
run by ``make crossings`` with the ICMFB.

Drawn core
----------

ota_core is drawn by ``layout/ota_core.tcl`` (``make layout``) from the kit's Magic generators. Each row of
unit cells has its own channel of Metal3 tracks above it and its own tie ring, and M4 trunks right of the
rows join the channels.

Metal2 area at the ring ties
  The via stack from each tie ring to its supply track had a 0.34 um square Metal2 pad (0.116 um2), which
  failed M2.d (0.144 um2). The pad is 0.4 um square.

Clock coupling onto one sense input
  With the tracks in the order that the nets first appeared, sensep coupled 10 fF to each clock against
  0.6 fF for sensen, and the P2 edge moved VOUT by 0.165 LSB inside the comparator's kick window. Tracks and
  trunks follow one order in which the CMFB's nets are mirrored about cmctl and the clocks come last, behind
  a supply track: 0.8 and 1.25 fF to each clock, a kick of 0.028 LSB (quick at tt, extracted core, 334fc59).

Held operating points of the drawn core
  The held P1 and P2 .op of the extracted core failed at slow in the core_loop bench, although the
  schematic's converged. The bench seeds both with .nodeset (the levels of its .ic, the outputs at VCM, the
  sensor at rest) and runs its static analyses at reltol=1e-3, whose operating points lie within 0.1 uV of
  those that converged at 1e-4. It runs no transient: the macro's loop bench, on the same extracted core,
  compares the held levels with the settled transient.

Schematic copies in command benches
  The chain and trim decks include cells/ota_core.spice and are composed with ``$SIGNOFF_NETLIST``, which
  holds the extracted ota_core, so the schematic would follow the extracted one in the same deck.
  ``runs.compose`` drops a deck's own include of any cell that the netlist defines.

Fingers of the drawn core simulated one by one
  Magic extracts every gate finger as a device of its own, 202 PSP instances against the schematic's 55. The
  benches simulate the project's own extraction: scripts/extracted.py joins the fingers of each device into
  one instance with m equal to their count and their mean diffusion areas, and leaves out the dummies whose
  pins all lie on one net. A slow trim deck took 220 s of CPU against 308 s, with VOUT within 0.05 uV, and
  signoff accepts the netlist (1491 fF of wiring, the same core_loop margins). The kit scales threshold
  mismatch with 1/sqrt(m w l), so a joined device draws one value with the spread of its fingers' mean.
