* Differential capacitive accelerometer, bench model
* Mechanics as the series RLC analogue of mass, damping and spring (Design of a SOIMUMPs Inertial Sensor and
* readout Charge Amplifier, sections VI.A and VII): force m*a in volts, velocity as current, displacement as
* the capacitor's charge. Voltages are scaled by 1e6, so the charge reads in um and the nodes stay near 1 V.

.subckt sensor rotor sp sn vss accel=0 imbalance=0
.param mass=18.47n gravity=9.80665 scale=1e6 compliance=0.218
.param plate=2.5e-12 gap=1.25 far=13.5

* MECHANICS
vforce force vss dc {mass*gravity*accel*scale}
lmass force damp 18.47n
rdamp damp spring 585.8u
cspring spring vss {compliance}

* DISPLACEMENT
* x in um. It reaches the plates through a 1 ns filter: read straight off the 0.218 F node, its solver
* noise stalled the first time steps at a static G.
exraw xraw vss spring vss {compliance}
rxfilter xraw xfiltered 1k
cxfilter xfiltered vss 1p

* PLATES
* i = C(x)*dV/dt + V*dC/dx*dx/dt. ngspice's ddt() starts from zero charge rather than from the operating
* point, which kicks a biased stator at the first step, so dV/dt is taken from a 1 pF copy instead.
* +G closes C1's gap; each side carries its far-plate parasitic and half of the imbalance.
.func x() {v(xfiltered)}
.func speed() {-i(vforce)}
.func c1() {plate/(gap - x()) + plate/(far + x()) + imbalance/2}
.func c2() {plate/(gap + x()) + plate/(far - x()) - imbalance/2}
.func dc1() {plate/(gap - x())**2 - plate/(far + x())**2}
.func dc2() {plate/(far - x())**2 - plate/(gap + x())**2}
e1 copy1 vss rotor sp 1
c1copy copy1 sense1 1p
v1sense sense1 vss 0
e2 copy2 vss rotor sn 1
c2copy copy2 sense2 1p
v2sense sense2 vss 0
b1 rotor sp i = c1()*i(v1sense)*1e12 + v(rotor, sp)*dc1()*speed()
b2 rotor sn i = c2()*i(v2sense)*1e12 + v(rotor, sn)*dc2()*speed()

* PADS
cpad_p sp vss 0.5p
cpad_n sn vss 0.5p
.ends sensor
