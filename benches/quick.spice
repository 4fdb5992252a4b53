eisfall-sense quick: whole circuit at -5, 0 and +5 G at the corner's gain code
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
save outp outn vdd xdut.clk_cmp gain_code mim_ratio xdut.sump xdut.sumn xdut.icm_drive
set labels = ( m5 z p5 )
set index = 1
foreach accel -5 0 5
  alterparam accel=$accel
  reset
  tran 50n 18.75u
  let vdiff = v(outp) - v(outn)

  * end of the third P2, and either side of the comparator's decision
  meas tran vout find vdiff at=18.636u
  let half = mean(v(vdd))/2
  meas tran fire when v(xdut.clk_cmp)=$&half fall=3
  let before = fire - 50n
  let after = fire + 50n
  meas tran vbefore find vdiff at=$&before
  meas tran vafter find vdiff at=$&after
  let kick = vafter - vbefore
  echo "vout_$labels[$index] = $&vout"
  echo "kick_$labels[$index] = $&kick"

  * summing nodes' common mode at the end of P2 against its level at the end of P1
  let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
  meas tran sum_p1 find sum_cm at=15.54u
  meas tran sum_p2 find sum_cm at=18.636u
  meas tran drive_p2 find v(xdut.icm_drive) at=18.636u
  let sum_shift = sum_p2 - sum_p1
  echo "sum_shift_$labels[$index] = $&sum_shift"
  echo "icm_drive_$labels[$index] = $&drive_p2"
  meas tran corner_code find v(gain_code) at=0
  meas tran corner_mim find v(mim_ratio) at=0

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
