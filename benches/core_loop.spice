eisfall-sense core_loop: loop gains of the drawn OTA core in the macro's feedback network, held P1 and P2
.include benches/sensor.spice
.include benches/harness.spice
.include benches/clocks.spice
.include benches/codes.spice
.include cells/ota_core.spice
.include cells/decap.spice
.include cells/clockgen.spice
.include cells/bias.spice
.include cells/frontend.spice
.include cells/gain_array.spice
.include cells/trim_array.spice
.include cells/comparator.spice
.param accel=0 imbalance=0 trim=64 swap=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4

* MACRO
* The blocks of sense_top placed at bench level, with probe sources between the core's outputs (xp, xn) and
* everything that they drive (outp, outn).
xsensor rdrv sp sn vss sensor accel={accel} imbalance={imbalance}
xdecap vdd vss decap
xclock p1 p2 p1i p1b p2i p2b drv drvb clk_cmp vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vcm vicm vdd vss bias
xcore gn gp xp xn outp outn cmctl vbp vbpc vbnc vbn vcm vbcm p1i p1b p2i p2b vdd vss ota_core
xfront sp sn sump sumn gp gn outp outn rdrv vcm p1i p1b drv drvb vdd vss frontend
xgain sump sumn outp outn vcm gain4 gain3 gain2 gain1 gain0 vdd vss gain_array
xtrim sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss trim_array
xcomp outp outn swap clk_cmp cmp vdd vss comparator
ccmp_load cmp 0 20f

* LOOP BREAK
vprobe_p xp outp dc 0 ac 0
vprobe_n xn outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* DC CLOSURE
* Bench-only holds close each output to its own G, SUM to VCM and cmctl to the CMFB's DC law, through 1 GH
* inductors that are open above 100 Hz. The margins need only this held operating point. The settled
* transient that it stands for is left out: the macro's loop bench runs on the same extracted core and checks
* the held levels against it, and here the transient stopped at a clock edge on "trouble with node vdd" once
* the operating point was seeded.
.model hold_switch sw vt=0.5 ron=1 roff=1e12
vhold hold 0 dc 1
shold_gp outp hold_gp hold 0 hold_switch
lhold_gp hold_gp gp 1e9
shold_gn outn hold_gn hold 0 hold_switch
lhold_gn hold_gn gn 1e9
shold_sp sump hold_sp hold 0 hold_switch
lhold_sp hold_sp vcm 1e9
shold_sn sumn hold_sn hold 0 hold_switch
lhold_sn hold_sn vcm 1e9
bcm_law cm_law 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vbcm)
shold_cm cm_law hold_cm hold 0 hold_switch
lhold_cm hold_cm cmctl 1e9

* SEED
* The held .op of the extracted core at the slow corner failed in gmin and source stepping (P1) or ended in
* NaN (P2) unless seeded with these levels and the sensor at rest, where the schematic's converged. After
* one layout change the seeded P1 .op failed again at reltol=1e-4, so the analyses run at 1e-3; the levels
* that they reach lie within 0.1 uV of those that converged at 1e-4.
.param cmctl_start={0.2165 - 0.704*(vdd - 1.2)}
.nodeset v(sump)={vcm_nominal} v(sumn)={vcm_nominal} v(gp)={vcm_nominal} v(gn)={vcm_nominal}
+ v(outp)={vcm_nominal} v(outn)={vcm_nominal} v(cmctl)={cmctl_start}
+ v(xsensor.force)=0 v(xsensor.damp)=0 v(xsensor.spring)=0 v(xsensor.xraw)=0 v(xsensor.xfiltered)=0

.control
set num_threads=1
option reltol=1e-3

* P1 runs first: its .op at the slow corner fails with rshunt, which the static P2 phase needs for the nodes
* that only capacitors and off switches touch.
set phases = ( p1 p2 )
set modes = ( dm cm )
foreach index 1 2
  set phase = $phases[$index]
  if $index = 1
    alter vp1 dc = 1
    alter vp2 dc = 0
  else
    alter vp1 dc = 0
    alter vp2 dc = 1
    option rshunt=1e12
  end
  op
  let cm_op = v(outp)/2 + v(outn)/2
  let g_op = v(gp)/2 + v(gn)/2
  echo "cm_op_$phase = $&cm_op"
  echo "g_op_$phase = $&g_op"

  * differential: the N side is driven in antiphase
  foreach kind 1 2
    set mode = $modes[$kind]
    alter vprobe_p ac = 1
    alter vprobe_n ac = 1
    alter vprobe_n acphase = {180*(2 - $kind)}
    ac dec 20 100 1G
    wrdata loop_{$phase}_{$mode}_v.txt v(xp) v(xn) v(outp) v(outn) i(vprobe_p) i(vprobe_n)
    alter vprobe_p ac = 0
    alter vprobe_n ac = 0
    alter iprobe_p ac = 1
    alter iprobe_n ac = 1
    alter iprobe_n acphase = {180*(2 - $kind)}
    ac dec 20 100 1G
    wrdata loop_{$phase}_{$mode}_i.txt v(xp) v(xn) v(outp) v(outn) i(vprobe_p) i(vprobe_n)
    alter iprobe_p ac = 0
    alter iprobe_n ac = 0
  end
end
.endc
.end
