eisfall-sense loop: differential, common-mode and gain-booster loop gains in the P1 and P2 configurations
.include benches/sensor.spice
.include benches/harness.spice
.include benches/clocks.spice
.include benches/codes.spice
.include cells/ota_core.spice
.include benches/open_top.spice
.param accel=0 imbalance=0 trim=64 swap=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4

* BOOSTER BREAKS
* The loop bench's copy of the cells moves the drains and sources on each NMOS cascode gate net onto
* booster_drive_n or booster_drive_p, and every other pin of that net onto booster_load_n or booster_load_p.
* These probes join them again, so this deck runs only on that copy.
vbreak_n booster_drive_n booster_load_n dc 0 ac 0
ibreak_n 0 booster_load_n dc 0 ac 0
vbreak_p booster_drive_p booster_load_p dc 0 ac 0
ibreak_p 0 booster_load_p dc 0 ac 0

.control
set num_threads=1

* A 1 fF sensor imbalance keeps the comparator off its balance point, where its latch resolves from round-off
* and can stop the run with "timestep too small".
alterparam imbalance=1f
reset

save outp outn gp gn xp xn sump sumn cmctl vcm vbcm i(vprobe_p) i(vprobe_n)
save booster_drive_n booster_load_n i(vbreak_n) booster_drive_p booster_load_p i(vbreak_p)
tran 50n 31.25u

* SETTLED LEVELS
* Ends of P1 and P2 in the fifth cycle. Each hold's level is its node less the node it is held to.
let vcm_out = (v(outp) + v(outn))/2
let vcm_g = (v(gp) + v(gn))/2
let vdiff = v(outp) - v(outn)
let level_gp = v(gp) - v(outp)
let level_gn = v(gn) - v(outn)
let level_sp = v(sump) - v(vcm)
let level_sn = v(sumn) - v(vcm)
let level_cm = v(cmctl) - vcm_out + v(vcm) - v(vbcm)
meas tran cm_tran_p1 find vcm_out at=28.04u
meas tran g_tran_p1 find vcm_g at=28.04u
meas tran vout_tran_p1 find vdiff at=28.04u
meas tran cm_tran_p2 find vcm_out at=31.136u
meas tran g_tran_p2 find vcm_g at=31.136u
meas tran vout_tran_p2 find vdiff at=31.136u
meas tran level_gp_p1 find level_gp at=28.04u
meas tran level_gn_p1 find level_gn at=28.04u
meas tran level_sp_p1 find level_sp at=28.04u
meas tran level_sn_p1 find level_sn at=28.04u
meas tran level_cm_p1 find level_cm at=28.04u
meas tran level_gp_p2 find level_gp at=31.136u
meas tran level_gn_p2 find level_gn at=31.136u
meas tran level_sp_p2 find level_sp at=31.136u
meas tran level_sn_p2 find level_sn at=31.136u
meas tran level_cm_p2 find level_cm at=31.136u
echo "cm_tran_p1 = $&cm_tran_p1"
echo "g_tran_p1 = $&g_tran_p1"
echo "vout_tran_p1 = $&vout_tran_p1"
echo "cm_tran_p2 = $&cm_tran_p2"
echo "g_tran_p2 = $&g_tran_p2"
echo "vout_tran_p2 = $&vout_tran_p2"
set level_gp_p1 = $&level_gp_p1
set level_gn_p1 = $&level_gn_p1
set level_sp_p1 = $&level_sp_p1
set level_sn_p1 = $&level_sn_p1
set level_cm_p1 = $&level_cm_p1
set level_gp_p2 = $&level_gp_p2
set level_gn_p2 = $&level_gn_p2
set level_sp_p2 = $&level_sp_p2
set level_sn_p2 = $&level_sn_p2
set level_cm_p2 = $&level_cm_p2

* STATIC ANALYSES
* The holds close, and their inductors go from 1 kH to 1 GH. The static P2 phase leaves nodes that only
* capacitors and off switches touch, and its .op needs rshunt; the P1 .op at the slow corner fails with it,
* so P1 runs first. The full-scale decks run P2 alone.
alter vhold dc = 1
alter lhold_gp = 1e9
alter lhold_gn = 1e9
alter lhold_sp = 1e9
alter lhold_sn = 1e9
alter lhold_cm = 1e9

* Each configuration: operating point, then a voltage and a current injection for each mode and each booster
set phases = ( 1 2 )
set names = ( p1 p2 )
set modes = ( dm cm )
foreach index $phases
  set phase = $names[$index]
  if $index = 1
    alter vp1 dc = 1
    alter vp2 dc = 0
    alter vlevel_gp dc = $level_gp_p1
    alter vlevel_gn dc = $level_gn_p1
    alter vlevel_sp dc = $level_sp_p1
    alter vlevel_sn dc = $level_sn_p1
    alter vlevel_cm dc = $level_cm_p1
  else
    alter vp1 dc = 0
    alter vp2 dc = 1
    alter vlevel_gp dc = $level_gp_p2
    alter vlevel_gn dc = $level_gn_p2
    alter vlevel_sp dc = $level_sp_p2
    alter vlevel_sn dc = $level_sn_p2
    alter vlevel_cm dc = $level_cm_p2
    option rshunt=1e12
  end
  op
  let cm_op = v(outp)/2 + v(outn)/2
  let g_op = v(gp)/2 + v(gn)/2
  let vout_op = v(outp) - v(outn)
  echo "cm_op_$phase = $&cm_op"
  echo "g_op_$phase = $&g_op"
  echo "vout_op_$phase = $&vout_op"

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

  * boosters, one at a time
  alter vbreak_n ac = 1
  ac dec 20 100 1G
  wrdata loop_{$phase}_bn_v.txt v(booster_drive_n) v(booster_load_n) i(vbreak_n)
  alter vbreak_n ac = 0
  alter ibreak_n ac = 1
  ac dec 20 100 1G
  wrdata loop_{$phase}_bn_i.txt v(booster_drive_n) v(booster_load_n) i(vbreak_n)
  alter ibreak_n ac = 0
  alter vbreak_p ac = 1
  ac dec 20 100 1G
  wrdata loop_{$phase}_bp_v.txt v(booster_drive_p) v(booster_load_p) i(vbreak_p)
  alter vbreak_p ac = 0
  alter ibreak_p ac = 1
  ac dec 20 100 1G
  wrdata loop_{$phase}_bp_i.txt v(booster_drive_p) v(booster_load_p) i(vbreak_p)
  alter ibreak_p ac = 0
end
.endc
.end
