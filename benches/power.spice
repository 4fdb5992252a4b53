eisfall-sense power: supply current over one settled cycle at 0 G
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
save vdd i(vsupply)
tran 50n 18.75u

* the supply source also feeds the bias current, so IBIAS*VDD is inside
meas tran supply_current avg i(vsupply) from=12.5u to=18.75u
meas tran supply_voltage avg v(vdd) from=12.5u to=18.75u
echo "supply_current = $&supply_current"
echo "supply_voltage = $&supply_voltage"
.endc
.end
