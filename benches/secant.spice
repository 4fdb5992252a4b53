eisfall-sense secant: whole circuit at -5 and +5 G at a gain code that the command bench sets
.include benches/sensor.spice
.include cells/ota_core.spice
.include cells/sense_top.spice
.include benches/harness.spice
.include benches/macro.spice
.include benches/clocks.spice
.include benches/codes.spice
.param accel=0 imbalance=0 trim=64 swap=0
.param gain=16

* START IN P1
* cmctl starts from the core's DC level under this deck's header, which the command bench sets. On the slow and
* fast processes at 27 C the corners' line is 40 mV off, and two cycles then leave 0.3 % in the output.
.param cmctl_start=0.2165
.ic v(xdut.sump)={vcm_nominal} v(xdut.sumn)={vcm_nominal} v(xdut.gp)={vcm_nominal} v(xdut.gn)={vcm_nominal}
.ic v(xdut.cmctl)={cmctl_start}
* The StrongARM evaluates through P1, and an operating point with balanced inputs leaves its latch at the
* metastable point, from which it resolved at a random instant inside one long step and stopped runs. It starts
* decided, as a latch does at power-up.
.ic v(xdut.xcomp.latp)={vdd} v(xdut.xcomp.latn)=0
.options method=gear reltol=1e-4 nodedamping=1

.control
set num_threads=1
save outp outn
set labels = ( m5 p5 )
set index = 1
foreach accel -5 5
  alterparam accel=$accel
  reset

  * From the core's DC level the second P2 lies within 0.03 % of the fourth.
  tran 50n 12.45u
  let vdiff = v(outp) - v(outn)
  meas tran vout find vdiff at=12.386u
  echo "vout_$labels[$index] = $&vout"

  let index = $index + 1
  set index = "$&index"
end
.endc
.end
