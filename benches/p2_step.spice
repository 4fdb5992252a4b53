eisfall-sense p2_step: one transfer from the reset state with P2 held four times longer, at 0 and +5 G
.include benches/sensor.spice
.include cells/ota_core.spice
.include cells/sense_top.spice
.include benches/harness.spice
.include benches/macro.spice
.include benches/codes.spice
.param accel=0 imbalance=0 trim=64 swap=0
.param gain=16

* START IN P1
* cmctl starts from the core's DC level under this deck's header, which the command bench sets.
.param cmctl_start=0.2165
.ic v(xdut.sump)={vcm_nominal} v(xdut.sumn)={vcm_nominal} v(xdut.gp)={vcm_nominal} v(xdut.gn)={vcm_nominal}
.ic v(xdut.cmctl)={cmctl_start}
* The StrongARM evaluates through P1, and an operating point with balanced inputs leaves its latch at the
* metastable point, from which it resolved at a random instant inside one long step and stopped runs. It starts
* decided, as a latch does at power-up.
.ic v(xdut.xcomp.latp)={vdd} v(xdut.xcomp.latn)=0
.options method=trap reltol=1e-4

* CLOCKS
* P1 ends at 0.3 us and P2 starts at 0.402 us, as in an ordinary cycle, then P2 stays high. The ordinary
* P2 would end 2.994 us after it starts.
vp1 p1_unit 0 pwl(0 1 0.3u 1 0.302u 0)
vp2 p2_unit 0 pwl(0 0 0.402u 0 0.404u 1)

.control
set num_threads=1
save outp outn
set labels = ( z p5 )
set index = 1
foreach accel 0 5
  alterparam accel=$accel
  reset
  tran 50n 12u
  let vdiff = v(outp) - v(outn)
  meas tran vreset find vdiff at=0.29u
  meas tran vreleased find vdiff at=0.395u
  meas tran vtail1 find vdiff at=0.45u
  meas tran vtail2 find vdiff at=0.5u
  meas tran vtail3 find vdiff at=0.55u
  meas tran vtail4 find vdiff at=0.6u
  meas tran vtail5 find vdiff at=0.7u
  meas tran vtail6 find vdiff at=0.8u
  meas tran vend find vdiff at=3.386u
  meas tran vfinal find vdiff at=11.9u
  echo "vreset_$labels[$index] = $&vreset"
  echo "vreleased_$labels[$index] = $&vreleased"
  echo "vtail1_$labels[$index] = $&vtail1"
  echo "vtail2_$labels[$index] = $&vtail2"
  echo "vtail3_$labels[$index] = $&vtail3"
  echo "vtail4_$labels[$index] = $&vtail4"
  echo "vtail5_$labels[$index] = $&vtail5"
  echo "vtail6_$labels[$index] = $&vtail6"
  echo "vend_$labels[$index] = $&vend"
  echo "vfinal_$labels[$index] = $&vfinal"

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
