eisfall-sense cm: output common mode at the ends of P1 and P2, 0 and +-5 G, and both arrays at their end codes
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
save outp outn xdut.sump xdut.sumn xdut.icm_drive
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

* BOTH ARRAYS AT THEIR END CODES, 0 G
* Gain code 0 parks every switched unit on the ICMFB's drive and trim code 0 drives no trim unit; gain code 31
* parks none and trim code 127 drives every one. The summing nodes' common mode is printed beside the output's.
alterparam accel=0
set ends_labels = ( lo hi )
set gain_codes = ( 0 31 )
set trim_codes = ( 0 127 )
set index = 1
while $index le 2
  alterparam gain=$gain_codes[$index]
  alterparam trim=$trim_codes[$index]
  reset
  tran 50n 18.75u
  let vcm_out = (v(outp) + v(outn))/2
  let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
  meas tran cm_p1 find vcm_out at=15.54u
  meas tran cm_p2 find vcm_out at=18.636u
  meas tran sum_p1 find sum_cm at=15.54u
  meas tran sum_p2 find sum_cm at=18.636u
  meas tran drive_p2 find v(xdut.icm_drive) at=18.636u
  let sum_shift = sum_p2 - sum_p1
  echo "cm_p1_$ends_labels[$index] = $&cm_p1"
  echo "cm_p2_$ends_labels[$index] = $&cm_p2"
  echo "sum_shift_$ends_labels[$index] = $&sum_shift"
  echo "icm_drive_$ends_labels[$index] = $&drive_p2"
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
