* Bench harness: supply, bias current, clock drive through its source impedance and the gain pins.
* The deck sets accel, imbalance and gain, and places the macro. Trim and swap come from the static codes or
* from the controller, and the floating nodes start from their own include.

.param period=6.25u p1_end=3.05u p2_start=3.152u p2_end=6.146u edge=2n
.param vcm_nominal={0.35*vdd}

* SUPPLY AND BIAS
* ramp_from below 1 ramps the supply up from that share of vdd over the first 10 us.
.param ramp_from=1
vsupply vdd_source 0 pwl(0 {vdd*ramp_from} 10u {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0
ibias vdd ibias 5u

* CLOCKS
* Unit-level phases p1_unit and p2_unit come from the clock include; the levels follow the supply.
* The 10 aF on each unit phase changes no voltage, since an ideal source drives it, but its charge lets the
* truncation-error control see every clock corner: without it a whole deck at fast crawled at picosecond steps
* just after a P1 fall or a P2 rise (design notes, 'Steps after a clock edge').
cp1_unit p1_unit 0 10a
cp2_unit p2_unit 0 10a
bp1 p1_source 0 v = v(vdd_source)*v(p1_unit)
bp2 p2_source 0 v = v(vdd_source)*v(p2_unit)
rp1 p1_source p1 100
rp2 p2_source p2 100

* GAIN CODE
* Static pins driven through 1 kohm from the code's bits, at the supply's level.
bgain4 gain4_source 0 v = v(vdd_source)*(floor(gain/16) - 2*floor(gain/32))
bgain3 gain3_source 0 v = v(vdd_source)*(floor(gain/8) - 2*floor(gain/16))
bgain2 gain2_source 0 v = v(vdd_source)*(floor(gain/4) - 2*floor(gain/8))
bgain1 gain1_source 0 v = v(vdd_source)*(floor(gain/2) - 2*floor(gain/4))
bgain0 gain0_source 0 v = v(vdd_source)*(gain - 2*floor(gain/2))
rgain4 gain4_source gain4 1k
rgain3 gain3_source gain3 1k
rgain2 gain2_source gain2 1k
rgain1 gain1_source gain1 1k
rgain0 gain0_source gain0 1k

