eisfall-sense noise: .noise in the P1 and P2 configurations, loops held at DC as in the loop bench
.include benches/sensor.spice
.include benches/harness.spice
.include benches/clocks.spice
.include benches/codes.spice
.include cells/ota_core.spice
.include benches/open_top.spice
.param accel=0 imbalance=0 trim=64 swap=0
.include benches/gain_code.spice
.options method=gear reltol=1e-4

.control
set num_threads=1

* A 1 fF sensor imbalance keeps the comparator off its balance point, where its latch resolves from round-off
* and can stop the run with "timestep too small".
alterparam imbalance=1f
reset

set filetype=ascii
save outp outn gp gn sump sumn cmctl vcm vbcm gain_code mim_ratio
tran 50n 31.25u
meas tran corner_code find v(gain_code) at=0
meas tran corner_mim find v(mim_ratio) at=0

* SETTLED LEVELS
* Ends of P1 and P2 in the fifth cycle. Each hold's level is its node less the node it is held to.
let vcm_out = (v(outp) + v(outn))/2
let vcm_g = (v(gp) + v(gn))/2
let level_gp = v(gp) - v(outp)
let level_gn = v(gn) - v(outn)
let level_sp = v(sump) - v(vcm)
let level_sn = v(sumn) - v(vcm)
let level_cm = v(cmctl) - vcm_out + v(vcm) - v(vbcm)
meas tran cm_tran_p1 find vcm_out at=28.04u
meas tran g_tran_p1 find vcm_g at=28.04u
meas tran cm_tran_p2 find vcm_out at=31.136u
meas tran g_tran_p2 find vcm_g at=31.136u
meas tran level_gp_p1 find level_gp at=28.04u
meas tran level_gn_p1 find level_gn at=28.04u
meas tran level_sp_p1 find level_sp at=28.04u
meas tran level_sn_p1 find level_sn at=28.04u
meas tran level_cm_p1 find level_cm at=28.04u
meas tran level_gp_p2 find level_gp at=31.136u
meas tran level_gn_p2 find level_gn at=31.136u
meas tran level_sp_p2 find level_sp at=31.136u
meas tran level_sn_p2 find level_sn at=31.136u
meas tran level_cm_p2 find level_cm at=31.136u
echo "cm_tran_p1 = $&cm_tran_p1"
echo "g_tran_p1 = $&g_tran_p1"
echo "cm_tran_p2 = $&cm_tran_p2"
echo "g_tran_p2 = $&g_tran_p2"
set level_gp_p1 = $&level_gp_p1
set level_gn_p1 = $&level_gn_p1
set level_sp_p1 = $&level_sp_p1
set level_sn_p1 = $&level_sn_p1
set level_cm_p1 = $&level_cm_p1
set level_gp_p2 = $&level_gp_p2
set level_gn_p2 = $&level_gn_p2
set level_sp_p2 = $&level_sp_p2
set level_sn_p2 = $&level_sn_p2
set level_cm_p2 = $&level_cm_p2

* STATIC ANALYSES
* Holds and rshunt as in the loop bench, P1 first. .noise saves nothing under a save list, so the list is
* cleared. Each .noise keeps one summary over the band, which holds every device's integrated parts.
delete all
alter vhold dc = 1
alter lhold_gp = 1e9
alter lhold_gn = 1e9
alter lhold_sp = 1e9
alter lhold_sn = 1e9
alter lhold_cm = 1e9

* P1: the noise that C_DS samples at G when the reset opens
alter vp1 dc = 1
alter vp2 dc = 0
alter vlevel_gp dc = $level_gp_p1
alter vlevel_gn dc = $level_gn_p1
alter vlevel_sp dc = $level_sp_p1
alter vlevel_sn dc = $level_sn_p1
alter vlevel_cm dc = $level_cm_p1
op
let cm_op = v(outp)/2 + v(outn)/2
let g_op = v(gp)/2 + v(gn)/2
echo "cm_op_p1 = $&cm_op"
echo "g_op_p1 = $&g_op"
noise v(gp,gn) vprobe_p dec 20 100 1G 1
let rms = onoise_total
echo "p1_rms_at_g = $&rms"
write noise_p1.raw

* P2: output noise at the end of the transfer
alter vp1 dc = 0
alter vp2 dc = 1
alter vlevel_gp dc = $level_gp_p2
alter vlevel_gn dc = $level_gn_p2
alter vlevel_sp dc = $level_sp_p2
alter vlevel_sn dc = $level_sn_p2
alter vlevel_cm dc = $level_cm_p2
option rshunt=1e12
op
let cm_op = v(outp)/2 + v(outn)/2
let g_op = v(gp)/2 + v(gn)/2
echo "cm_op_p2 = $&cm_op"
echo "g_op_p2 = $&g_op"
noise v(outp,outn) vprobe_p dec 20 100 1G 1
let rms = onoise_total
echo "p2_rms_out = $&rms"
write noise_p2.raw

* feedback factor from the outputs to G, loop broken at the OTA's outputs
alter vprobe_p ac = 1
alter vprobe_n ac = -1
ac lin 1 10k 10k
let beta = mag((v(gp) - v(gn))/(v(outp) - v(outn)))
echo "beta_p2 = $&beta"
.endc
.end
