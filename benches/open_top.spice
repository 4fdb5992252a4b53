* The macro's blocks placed at bench level, with probe sources between the OTA's outputs (xp, xn) and
* everything that they drive (outp, outn), so that the loop and noise benches can break and hold the loops.
* The wiring is that of the macro.

xsensor rdrv sp sn vss sensor accel={accel} imbalance={imbalance}
xdecap vdd vss decap
xclock p1 p2 p1i p1b p2i p2b drv drvb clk_cmp vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vcm vicm vdd vss bias
xcore gn gp xp xn outp outn cmctl vbp vbpc vbnc vbn vcm vbcm p1i p1b p2i p2b vdd vss ota_core
xfront sp sn sump sumn gp gn outp outn rdrv vcm p1i p1b drv drvb vdd vss frontend
xgain sump sumn outp outn icm_drive gain4 gain3 gain2 gain1 gain0 vdd vss gain_array
xtrim sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss trim_array
xicmfb sump sumn icm_sense xicm icm_drive vicm p1i p1b vbn vdd vss icmfb
xcomp outp outn swap clk_cmp cmp vdd vss comparator
ccmp_load cmp 0 20f

* LOOP BREAK
vprobe_p xp outp dc 0 ac 0
vprobe_n xn outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0
vprobe_icm xicm icm_drive dc 0 ac 0
iprobe_icm 0 icm_drive dc 0 ac 0

* DC CLOSURE
* Bench-only holds close each output to its own G, SUM to VCM, the ICMFB's sense node to its drive, and cmctl
* to a node that follows the CMFB's DC law: a switch, open through the transient, in series with a level source
* and an inductor. The held decks close the switches, raise the inductors from 1 kH to 1 GH, noiseless and open
* above 100 Hz, and set each level source to the offset that their transient settled at in the phase under test,
* for .op, .ac and .noise.
* Each source reads as the held node less its reference. With the inductors in the transient, the fast corner
* stopped at its third clock edge. 1 fF on each hold node keeps it from floating while its switch is open;
* without it the typical transient stopped at its first step.
vhold hold 0 dc 0
.model hold_switch sw vt=0.5 ron=1 roff=1e12
shold_gp outp hold_gp hold 0 hold_switch
chold_gp hold_gp 0 1f
vlevel_gp level_gp hold_gp dc 0
lhold_gp level_gp gp 1k
shold_gn outn hold_gn hold 0 hold_switch
chold_gn hold_gn 0 1f
vlevel_gn level_gn hold_gn dc 0
lhold_gn level_gn gn 1k
shold_sp sump hold_sp hold 0 hold_switch
chold_sp hold_sp 0 1f
vlevel_sp hold_sp level_sp dc 0
lhold_sp level_sp vcm 1k
shold_sn sumn hold_sn hold 0 hold_switch
chold_sn hold_sn 0 1f
vlevel_sn hold_sn level_sn dc 0
lhold_sn level_sn vcm 1k
bcm_law cm_law 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vbcm)
shold_cm cm_law hold_cm hold 0 hold_switch
chold_cm hold_cm 0 1f
vlevel_cm level_cm hold_cm dc 0
lhold_cm level_cm cmctl 1k
shold_icm icm_drive hold_icm hold 0 hold_switch
chold_icm hold_icm 0 1f
vlevel_icm level_icm hold_icm dc 0
lhold_icm level_icm icm_sense 1k

* START IN P1
* The deck sets cmctl_start, which the command bench replaces by the CMFB's DC law under the deck's header.
.ic v(sump)={vcm_nominal} v(sumn)={vcm_nominal} v(gp)={vcm_nominal} v(gn)={vcm_nominal} v(cmctl)={cmctl_start}
* The StrongARM evaluates through P1, and an operating point with balanced inputs leaves its latch at the
* metastable point, from which it resolved at a random instant inside one long step and stopped runs. It starts
* decided, as a latch does at power-up.
.ic v(xcomp.latp)={vdd} v(xcomp.latn)=0
