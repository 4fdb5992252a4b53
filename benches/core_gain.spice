eisfall-sense core_gain: open-loop DC gain of ota_core against differential output, in its P2 state
.include cells/ota_core.spice
.options reltol=1e-4

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
xbias ibias vbp vbpc vbnc vbn vbcm vcm vicm vdd vss bias

* CORE IN P2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
xcore gn gp outp outn outp outn cmctl vbp vbpc vbnc vbn vcm vbcm p1 p1b p2 p2b vdd vss ota_core
coutp outp 0 1p
coutn outn 0 1p

* CM HOLD
* cmctl follows the CMFB's DC law, as in the loop bench.
bcm cmctl 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vbcm)

* OUTPUT SERVO
* A bench-only unity feedback puts the differential output at share*0.268*vdd, within 1/A, with the inputs
* about VCM. It acts at DC only: 1 GH into 1 F leaves it 4e10 down at the 1 Hz of the gain measurement.
vshare share 0 dc 0
bservo_n servo_n 0 v = v(vcm) - (v(outp) - v(outn) - 0.268*v(vdd)*v(share))/2
bservo_p servo_p 0 v = v(vcm) + (v(outp) - v(outn) - 0.268*v(vdd)*v(share))/2
lservo_n servo_n hold_n 1e9
lservo_p servo_p hold_p 1e9
chold_n hold_n 0 1
chold_p hold_p 0 1
vin_n gn hold_n dc 0 ac 0.5
vin_p gp hold_p dc 0 ac 0.5 180

.control
set num_threads=1
set labels = ( m125 m110 m100 m75 m50 m25 z p25 p50 p75 p100 p110 p125 )
set index = 1
foreach share -1.25 -1.1 -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1 1.1 1.25
  alter vshare dc = $share
  op
  let vod = v(outp) - v(outn)
  let level = v(cmctl)
  echo "vod_$labels[$index] = $&vod"
  if $share = 0
    echo "cmctl_z = $&level"
  end
  ac lin 1 1 1
  let gain = db(v(outp) - v(outn))
  echo "gain_db_$labels[$index] = $&gain"
  destroy all

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
