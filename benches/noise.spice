eisfall-sense noise: the transient that the held .noise runs start from
.include benches/sensor.spice
.include benches/harness.spice
.include benches/clocks.spice
.include benches/codes.spice
.include cells/ota_core.spice
.include benches/open_top.spice
.param accel=0 imbalance=0 trim=64 swap=0
.param cmctl_start=0.2165
.include benches/gain_code.spice
.options method=gear reltol=1e-4 nodedamping=1

.control
set num_threads=1

* A 1 fF sensor imbalance keeps the comparator off its balance point, where its latch resolves from round-off
* and can stop the run with "timestep too small".
alterparam imbalance=1f
reset

tran 50n 18.75u
meas tran corner_code find v(gain_code) at=0
meas tran corner_mim find v(mim_ratio) at=0

* The command bench reads the settled levels and every node's state at the ends of P1 and P2 from this file
set filetype=binary
write settled.raw
.endc
.end
