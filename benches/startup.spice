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

save outp outn xdut.sump xdut.sumn
tran 50n 156.25u
let vcm_out = (v(outp) + v(outn))/2
let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2

* common mode at the end of each P2, 25 cycles, and the summing nodes' common mode against its level at the
* end of the P1 before, which the ICMFB holds
let cycle = 0
while cycle < 25
  let at = cycle*6.25u + 6.136u
  let at_p1 = cycle*6.25u + 3.04u
  meas tran cm find vcm_out at=$&at
  meas tran sum_p1 find sum_cm at=$&at_p1
  meas tran sum_p2 find sum_cm at=$&at
  let sum_shift = sum_p2 - sum_p1
  echo "cm_c$&cycle = $&cm"
  echo "sum_shift_c$&cycle = $&sum_shift"
  let cycle = cycle + 1
end
.endc
.end
