eisfall-sense loop: the transient that the held analyses start from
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

* BOOSTER BREAKS
* The loop bench's copy of the cells moves the drains and sources on each NMOS cascode gate net onto
* booster_drive_n or booster_drive_p, and every other pin of that net onto booster_load_n or booster_load_p.
* These probes join them again, so this deck runs only on that copy.
vbreak_n booster_drive_n booster_load_n dc 0 ac 0
ibreak_n 0 booster_load_n dc 0 ac 0
vbreak_p booster_drive_p booster_load_p dc 0 ac 0
ibreak_p 0 booster_load_p dc 0 ac 0

.control
set num_threads=1

* A 1 fF sensor imbalance keeps the comparator off its balance point, where its latch resolves from round-off
* and can stop the run with "timestep too small".
alterparam imbalance=1f
reset

tran 50n 18.75u

* The command bench reads the settled levels and every node's state at the ends of P1 and P2 from this file
set filetype=binary
write settled.raw
.endc
.end
