* Transients start in P1 with the floating nodes at their levels. cmctl starts from a line through its settled
* level at the three corners (0.301, 0.214 and 0.132 V at 1.08, 1.2 and 1.32 V); a start that is off settles
* within a few cycles, as the startup bench shows from a supply ramp.
.param cmctl_start={0.2165 - 0.704*(vdd - 1.2)}
.ic v(xdut.sump)={vcm_nominal} v(xdut.sumn)={vcm_nominal} v(xdut.gp)={vcm_nominal} v(xdut.gn)={vcm_nominal}
.ic v(xdut.cmctl)={cmctl_start}
* The StrongARM evaluates through P1, and an operating point with balanced inputs leaves its latch at the
* metastable point, from which it resolved at a random instant inside one long step and stopped runs. It starts
* decided, as a latch does at power-up.
.ic v(xdut.xcomp.latp)={vdd} v(xdut.xcomp.latn)=0
* The ICMFB's sense node, its drive and its P1 load start at the reference, where the autozero holds them in
* P1; without them the initial operating point at gain code 31 and trim code 127 failed at tt.
.ic v(xdut.icm_sense)={0.7*vdd} v(xdut.icm_drive)={0.7*vdd} v(xdut.xicmfb.hold)={0.7*vdd}
