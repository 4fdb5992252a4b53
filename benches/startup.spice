eisfall-sense startup: supply ramp over 10 us with clocks running, output common mode each cycle
.include benches/sensor.spice
.include cells/ota_core.spice
.include cells/sense_top.spice
.include benches/harness.spice
.include benches/macro.spice
.include benches/clocks.spice
.include benches/codes.spice
.param accel=0 imbalance=0 trim=64 swap=0 ramp_from=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4 nodedamping=1

.control
set num_threads=1

* A 1 fF sensor imbalance keeps the comparator off its balance point. From an exact balance its latch
* resolves from round-off, and the slow corner's run stopped there with "timestep too small".
alterparam imbalance=1f
reset

save outp outn
tran 50n 156.25u
let vcm_out = (v(outp) + v(outn))/2

* common mode at the end of each P2, 25 cycles
let cycle = 0
while cycle < 25
  let at = cycle*6.25u + 6.136u
  meas tran cm find vcm_out at=$&at
  echo "cm_c$&cycle = $&cm"
  let cycle = cycle + 1
end
.endc
.end
