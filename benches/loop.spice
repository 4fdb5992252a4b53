eisfall-sense loop: differential and common-mode loop gain in the P1 and P2 configurations
.include benches/sensor.spice
.include benches/harness.spice
.include benches/clocks.spice
.include benches/codes.spice
.include cells/ota_core.spice
.include benches/open_top.spice
.param accel=0 imbalance=0 trim=64 swap=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
save outp outn gp gn xp xn vcm i(vprobe_p) i(vprobe_n)
tran 20n 31.25u
let vcm_out = (v(outp) + v(outn))/2
let vcm_g = (v(gp) + v(gn))/2

* settled levels, end of P1 and of P2 in the fifth cycle
meas tran cm_tran_p1 find vcm_out at=28.04u
meas tran g_tran_p1 find vcm_g at=28.04u
meas tran cm_tran_p2 find vcm_out at=31.136u
meas tran g_tran_p2 find vcm_g at=31.136u
echo "cm_tran_p1 = $&cm_tran_p1"
echo "g_tran_p1 = $&g_tran_p1"
echo "cm_tran_p2 = $&cm_tran_p2"
echo "g_tran_p2 = $&g_tran_p2"

* STATIC ANALYSES
* The holds close, and their inductors go from 1 kH to 1 GH. The static P2 phase leaves nodes that only
* capacitors and off switches touch, and its .op needs rshunt; the P1 .op at the slow corner fails with it,
* so P1 runs first.
alter vhold dc = 1
alter lhold_gp = 1e9
alter lhold_gn = 1e9
alter lhold_sp = 1e9
alter lhold_sn = 1e9
alter lhold_cm = 1e9

* Each configuration: operating point, then a voltage and a current injection for each mode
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
