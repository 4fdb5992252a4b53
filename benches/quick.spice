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
save outp outn vdd xdut.clk_cmp gain_code mim_ratio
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
  meas tran corner_code find v(gain_code) at=0
  meas tran corner_mim find v(mim_ratio) at=0

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
