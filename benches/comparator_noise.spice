eisfall-sense comparator noise: the track-and-hold's sampled noise and the StrongARM's integration noise
.param vcm_nominal={0.35*vdd}
* ngspice's .noise does not run on the KLU solver that the macro's other decks use, so this deck takes Sparse.
.options method=gear reltol=1e-4 sparse

* The inputs sit at the output common mode on noiseless sources, so that only the comparator's own devices
* are counted; the amplifier's noise is the noise bench's. A 1 mV input lets the transient decide cleanly.
vsupply vdd 0 {vdd}
vground vss 0 0
vinp inp 0 dc {vcm_nominal+0.5m} ac 1
vinn inn 0 dc {vcm_nominal-0.5m}
vclk clk 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vswap swap 0 0
xcomp inp inn swap clk cmp vdd vss comparator
ccmp_load cmp 0 20f

* INTEGRATION HOLD
* Bench-only resistors of 1 Tohm through the transient, 1 ohm for the .noise run, hold the pair's gates at
* the common mode and its drains halfway through the integration; the drains' current difference is the
* pair's output. Switches would not do, since ngspice keeps a switch's transient state in .ac and .noise.
vdrain drain 0 dc 0
rhold_dp xcomp.dp hold_dp 1e12
rhold_dn xcomp.dn hold_dn 1e12
vdp hold_dp drain 0
vdn hold_dn drain 0
hdiff_p diff diff_mid vdp 1
hdiff_n diff_mid 0 vdn -1
rhold_ip xcomp.ip hold_ip 1e12
rhold_in xcomp.in hold_in 1e12
vip hold_ip 0 dc {vcm_nominal} ac 1
vin hold_in 0 dc {vcm_nominal}

.control
set num_threads=1

* TRACKING: kT/C of the switches on the hold capacitors
op
noise v(xcomp.ip, xcomp.in) vinp dec 20 100 10G
let hold = onoise_total
echo "hold_rms = $&hold"
set hold_rms = "$&hold"

* INTEGRATION TIME: strobe to the first drain at vdd/3, where the latch takes over
tran 0.05n 130n
let third = mean(v(vdd))/3
meas tran strobe_at when v(xcomp.strobe)=$&third fall=1
meas tran drain_at when v(xcomp.dp)=$&third rise=1
let window = drain_at - strobe_at
let window_ns = 1e9*window
echo "integration_ns = $&window_ns"
set window = "$&window"
let half_third = third/2
set half_third = "$&half_third"

* INTEGRATION: the pair's differential current noise in its white band, referred to the input
alter vclk dc = 0
alter vdrain dc = $half_third
alter rhold_dp = 1
alter rhold_dn = 1
alter rhold_ip = 1
alter rhold_in = 1
alter vinp ac = 0
op
noise v(diff) vip dec 10 1meg 30meg
let density_sq = inoise_total^2/29e6
let strongarm = sqrt(density_sq/(2*$window))
echo "strongarm_rms = $&strongarm"
let total = sqrt($hold_rms^2 + strongarm^2)
echo "comparator_rms = $&total"
.endc
.end
