eisfall-sense icmfb_gain: DC gain of the ICMFB's amplifier from its sense input to drive, in its P2 state
.options reltol=1e-4

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
xbias ibias vbp vbpc vbnc vbn vbcm vcm vicm vdd vss bias

* ICMFB IN P2
* The autozero switch is open; sense is swept about the reference and drive carries no DC load. The ICMFB has
* its own supply source, so that its power is read apart from the bias block's.
vsupply_icm vdd_icm 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vsump sump 0 0
vsumn sumn 0 0
vsense sense 0 {0.7*vdd}
xicmfb sump sumn sense drive drive vicm p1 p1b vbn vdd_icm vss icmfb

.control
set num_threads=1
op
let icmfb_uw = -1e6*i(vsupply_icm)*v(vdd_icm)
echo "icmfb_supply_uw = $&icmfb_uw"
let low = v(vicm) - 10m
let high = v(vicm) + 10m
set ref_level = $&v(vicm)
set low = $&low
set high = $&high
dc vsense $low $high 50u
let gain = -deriv(v(drive))
meas dc icmfb_gain find gain when v(drive)=$ref_level
let gain_db = 20*log10(icmfb_gain)
echo "icmfb_gain_db = $&gain_db"
quit
.endc
.end
