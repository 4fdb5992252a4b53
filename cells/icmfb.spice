.subckt icmfb sump sumn sense out drive ref p1 p1b vbn vdd vss

* SENSE CAPACITORS
* sense averages the summing nodes' common mode. In P1 it is tied to drive, so the amplifier autozeroes on its
* own output and drive starts each P2 at ref plus the amplifier's offset. ref is 0.7 Vdd: the fast corner
* (MIM low) needs drive to fall by up to 0.7 V at 1.32 V, the slow corner (MIM high) to rise by about 0.2 V
* at 1.08 V.
xcsp sense sump cap_cmim w=5.1u l=5.1u ; 40 fF, against about 10 fF of gate and switch on sense
xcsn sense sumn cap_cmim w=5.1u l=5.1u ; as xcsp
xazn sense p1 drive vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, its injection lands on sense
xazp sense p1b drive vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the NMOS overlap charge

* CORRECTION CAPACITORS
* Bottom plate on the driven side. 0.5 pF a side, with the parked gain units on the same drive, returns the
* common charge of a 10 % MIM shift plus the sensor's full-scale step within drive's range; more would cost
* noise through the lower feedback factor.
xcfp sump drive cap_cmim w=18.2u l=18.2u ; 0.5 pF
xcfn sumn drive cap_cmim w=18.2u l=18.2u ; as xcfp

* AMPLIFIER
* Symmetrical OTA with an NMOS pair, since ref sits at 0.7 Vdd. Each output mirror is 1:4, so the loop's
* transconductance is 4 gm of a 0.375 uA device, which settles the common mode within P2 with about 3 uA in all.
* The PMOS mirrors are 4 um long for the source's output resistance and no wider than the top of drive's
* range needs, since their gates set the mirror pole.
* The NMOS sink is cascoded for gain, its PMOS source is not: an NMOS here has under 2 Mohm at 1 uA even
* at 8 um length.
xtail tail vbn vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 0.75 uA, 0.3 of the OTA sink unit, for 5 uW at fast
xins loads sense tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion for gm, still light on sense
xinr loadr ref tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlds loads loads vdd vdd sg13_lv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xldr loadr loadr vdd vdd sg13_lv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsource out loadr vdd vdd sg13_lv_pmos w=12u l=4u ng=4 as=3.18p ad=2.28p ps=17.12u pd=13.52u ; four times the ref branch

* SINK MIRROR
* Self-biased cascode: the drop across xrcross puts about 0.14 V on the bottom devices, enough to saturate them
* in weak inversion, and the wide cascodes keep the gain near 300 down to 0.3 V of drive at every corner.
xcross cross loads vdd vdd sg13_lv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrcross cross crossb vss rhigh w=0.5u l=95u ; 280 k
xcbyp cross crossb cap_cmim w=18.2u l=18.2u ; 0.5 pF: above 1 MHz the mirror acts as a plain diode, with no RC pole
xcrossc crossb cross crossx vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, so the cascode needs little headroom
xcrossd crossx crossb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkc out cross sinkx vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=22.12u pd=17.52u ; four times the sense branch
xsink sinkx crossb vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* AUTOZERO LOAD
* In P1 the amplifier is in unity feedback, so its crossover would sit near the mirrors' poles. A 4 pF capacitor
* joins drive in P1 only and brings the crossover down to about 1.3 MHz; through P2 it holds the autozero level,
* so at the P1 edge it also returns drive most of the way there.
xldn drive p1 hold vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldp drive p1b hold vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchold hold vss cap_cmim w=51.6u l=51.6u ; 4 pF, beside no summing node

* WIRE LOADS
* Estimated routing, and the correction capacitors' bottom plates to substrate
Cwire_drive drive vss 30f
Cwire_sense sense vss 3f
.ends icmfb
