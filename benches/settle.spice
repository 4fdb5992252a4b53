eisfall-sense settle: end of P2 against a P2 held ten times longer, +-5 G
.include benches/sensor.spice
.include cells/ota_core.spice
.include cells/sense_top.spice
.include benches/harness.spice
.include benches/macro.spice
.include benches/codes.spice
.include benches/start.spice
.param accel=0 imbalance=0 trim=64 swap=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4 nodedamping=1 absdv=0.5 reldv=2

* CLOCKS
* Two ordinary cycles, then a P2 of 29.96 us in place of 2.996 us.
.param long_p2=29.96u
vp1 p1_unit 0 pwl(0 1 3.05u 1 3.052u 0 6.248u 0 6.25u 1 9.3u 1 9.302u 0 12.498u 0 12.5u 1 15.55u 1 15.552u 0)
vp2 p2_unit 0 pwl(0 0 3.152u 0 3.154u 1 6.146u 1 6.148u 0 9.402u 0 9.404u 1 12.396u 1 12.398u 0
+ 15.652u 0 15.654u 1 {15.654u+long_p2} 1 {15.656u+long_p2} 0)

.control
set num_threads=1
save outp outn
set labels = ( m5 p5 )
set index = 1
foreach accel -5 5
  alterparam accel=$accel
  reset
  tran 50n 45.7u
  let vdiff = v(outp) - v(outn)
  meas tran vend find vdiff at=18.636u
  meas tran vfinal find vdiff at=45.6u
  echo "vend_$labels[$index] = $&vend"
  echo "vfinal_$labels[$index] = $&vfinal"

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
