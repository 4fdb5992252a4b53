eisfall-sense cm: output common mode at the ends of P1 and P2, 0 and +-5 G
.include benches/sensor.spice
.include cells/ota_core.spice
.include cells/sense_top.spice
.include benches/harness.spice
.include benches/macro.spice
.include benches/clocks.spice
.include benches/codes.spice
.include benches/start.spice
.param accel=0 imbalance=0 trim=64 swap=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4 nodedamping=1

.control
set num_threads=1
save outp outn
set labels = ( m5 z p5 )
set index = 1
foreach accel -5 0 5
  alterparam accel=$accel
  reset
  tran 50n 18.75u
  let vcm_out = (v(outp) + v(outn))/2

  * third cycle, 10 ns before each phase ends
  meas tran cm_p1 find vcm_out at=15.54u
  meas tran cm_p2 find vcm_out at=18.636u
  echo "cm_p1_$labels[$index] = $&cm_p1"
  echo "cm_p2_$labels[$index] = $&cm_p2"

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
