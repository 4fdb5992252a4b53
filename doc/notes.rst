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
  and the quick deck at typical stopped at 18.65 us with node vdd under gear at 20 ns. Two quick decks that had
  stopped under gear with the shunt at 20 ns (and 10 ns) ran through under gear without it, as signoff's own
  transient decks (quick, settle, cm, startup, power) had in the four whole CI runs whose logs reach the
  verdict; a step limit of 10 ns instead of 20 ns stopped at the same instant. The command benches now try gear
  at 20 ns without the shunt, then with it, then gear at 5 ns without and with it, and trapezoidal with the
  shunt last. On one trim deck, with the shunt, gear at 20 ns took 444 s and trapezoidal 314 s; gear at 20 ns
  without it took 481 s. The trim bench's samples may take 90 minutes, since one that repeats a deck twice
  passes signoff's default 30. In the whole CI run with this order (commit b672a2a), 9 of the 54 command-bench
  decks stopped under the first set and every one ran through under a later set, one of them under the fourth.

Comparator at an exact balance
  With C_DS at 6 pF the start-up deck at typical stopped with "timestep too small" at node vdd at 15.65 us,
  at the P2 edge of the third cycle, and a copy with a shorter step limit ran through the same edge with vdd
  moving by less than 1 mV. The macro had no supply decoupling of its own, although the plan calls for it, so
  96 pF of kit MIM from vdd to vss is now placed in the bias cell. The typical run then went through, but the
  slow one stopped at 49.91 us, 15 ns after P2 fell, again at node vdd. There the StrongARM's inputs were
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
