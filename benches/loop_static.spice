eisfall-sense loop, held: operating point, then the differential, common-mode, gain-booster and ICMFB loop gains
.control
set num_threads=1

* A failed .op ends the run at once, since every later analysis would try it again.
set strict_errorhandling
alterparam imbalance=1f
reset

* HOLDS
* Each switch is closed by its model's off resistance, so that no switch changes state while .op steps its
* sources (closed by their control, the full-scale P2 .op at slow stopped at shold_gp).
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

op
let cm_op = v(outp)/2 + v(outn)/2
let g_op = v(gp)/2 + v(gn)/2
let vout_op = v(outp) - v(outn)
echo "cm_op_$phase = $&cm_op"
echo "g_op_$phase = $&g_op"
echo "vout_op_$phase = $&vout_op"

* DIFFERENTIAL AND COMMON MODE
* In differential mode the N side is driven in antiphase.
set modes = ( dm cm )
foreach kind 1 2
  set mode = $modes[$kind]
  alter vprobe_p ac = 1
  alter vprobe_n ac = 1
  alter vprobe_n acphase = {180*(2 - $kind)}
  ac dec 20 100 1G
  wrdata $out_dir/loop_{$phase}_{$mode}_v.txt v(xp) v(xn) v(outp) v(outn) i(vprobe_p) i(vprobe_n)
  alter vprobe_p ac = 0
  alter vprobe_n ac = 0
  alter iprobe_p ac = 1
  alter iprobe_n ac = 1
  alter iprobe_n acphase = {180*(2 - $kind)}
  ac dec 20 100 1G
  wrdata $out_dir/loop_{$phase}_{$mode}_i.txt v(xp) v(xn) v(outp) v(outn) i(vprobe_p) i(vprobe_n)
  alter iprobe_p ac = 0
  alter iprobe_n ac = 0
end

* BOOSTERS
* One at a time
foreach side n p
  alter vbreak_{$side} ac = 1
  ac dec 20 100 1G
  wrdata $out_dir/loop_{$phase}_b{$side}_v.txt v(booster_drive_{$side}) v(booster_load_{$side}) i(vbreak_{$side})
  alter vbreak_{$side} ac = 0
  alter ibreak_{$side} ac = 1
  ac dec 20 100 1G
  wrdata $out_dir/loop_{$phase}_b{$side}_i.txt v(booster_drive_{$side}) v(booster_load_{$side}) i(vbreak_{$side})
  alter ibreak_{$side} ac = 0
end

* INPUT COMMON-MODE FEEDBACK
alter vprobe_icm ac = 1
ac dec 20 100 1G
wrdata $out_dir/loop_{$phase}_icm_v.txt v(xicm) v(icm_drive) i(vprobe_icm)
alter vprobe_icm ac = 0
alter iprobe_icm ac = 1
ac dec 20 100 1G
wrdata $out_dir/loop_{$phase}_icm_i.txt v(xicm) v(icm_drive) i(vprobe_icm)
alter iprobe_icm ac = 0
.endc
.end
