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
.options method=gear reltol=1e-4 nodedamping=1

* CLOCKS
* Two ordinary cycles, then a P2 of 29.96 us in place of 2.996 us.
.param long_p2=29.96u
.include benches/clocks_long_p2.spice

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
