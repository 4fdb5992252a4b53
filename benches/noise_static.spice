eisfall-sense noise, held: .noise of one phase with the loops held at DC as in the loop bench
.control
set num_threads=1

* A failed .op ends the run at once, since every later analysis would try it again.
set strict_errorhandling
alterparam imbalance=1f
reset

* HOLDS
altermod hold_switch roff=1
foreach hold gp gn sp sn cm icm
  alter lhold_{$hold} = 1e9
end
alter vp1 dc = $p1_level
alter vp2 dc = $p2_level
alter vlevel_gp dc = $level_gp
alter vlevel_gn dc = $level_gn
alter vlevel_sp dc = $level_sp
alter vlevel_sn dc = $level_sn
alter vlevel_cm dc = $level_cm
alter vlevel_icm dc = $level_icm

* .noise saves nothing under a save list, so the list is cleared
delete all
op
let cm_op = v(outp)/2 + v(outn)/2
let g_op = v(gp)/2 + v(gn)/2
echo "cm_op_$phase = $&cm_op"
echo "g_op_$phase = $&g_op"

* NOISE
* One summary over the band, which holds every device's integrated parts. P1 gives the noise that C_DS samples
* at G when the reset opens, P2 the output noise at the end of the transfer.
set filetype=ascii
if $p1_level = 1
  noise v(gp,gn) vprobe_p dec 20 100 1G 1
  let rms = onoise_total
  echo "p1_rms_at_g = $&rms"
else
  noise v(outp,outn) vprobe_p dec 20 100 1G 1
  let rms = onoise_total
  echo "p2_rms_out = $&rms"
end
write $out_dir/noise_{$phase}.raw

* FEEDBACK FACTOR
* From the outputs to G in P2, with the loop broken at the OTA's outputs
if $p2_level = 1
  alter vprobe_p ac = 1
  alter vprobe_n ac = -1
  ac lin 1 10k 10k
  let beta = mag((v(gp) - v(gn))/(v(outp) - v(outn)))
  echo "beta_p2 = $&beta"
end
.endc
.end
