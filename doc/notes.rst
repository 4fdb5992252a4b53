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
  noise benches set rshunt to 1 Tohm for their static analyses. .noise also needs an input source with an AC
  value and nothing under a save list; the probe source serves, and the save list is cleared first.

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

Held operating point at the slow corner
  The loop and noise benches compare the DC-held operating point with the settled transient. At the slow
  corner G's common mode in P2 sits 26 mV below the output's in the transient: C_R is on-chip MIM at its
  +10 % corner while the sensor is not, so the two charges no longer cancel. The DC hold ties G to OUT and
  cannot show this, so both benches miss their 10 mV check there. It is open.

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
  the fast corner's own gain, 6.9 % higher, the figure is 25.2, still over. The row is open. The P2 output
  noise of the folded cascode's NMOS sinks is the first place to look, since their gm is about 2.5 times the
  input pair's.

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
  the end of the third P2, on "timestep too small, trouble with node vdd". The macro's supply has no
  decoupling of its own behind the 0.5 ohm source. The core_loop bench needs only the held operating point,
  so it now runs without the transient; the macro's loop bench, which runs on the same extracted core,
  still compares the held levels with the settled transient. The decoupling itself is not added.

Schematic copies in command benches
  The chain and trim decks ``.include cells/ota_core.spice`` and are composed with ``$SIGNOFF_NETLIST``,
  which now holds the extracted ota_core, so the schematic definition would follow the extracted one in
  the same deck. ``runs.compose`` drops a deck's own include of any cell that the netlist defines.
