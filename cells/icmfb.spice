.subckt icmfb sump sumn sense out drive ref p1 p1b vbn vdd vss

* SENSE CAPACITORS
* sense averages the summing nodes' common mode. In P1 it is tied to drive, so the amplifier autozeroes on its
* own output and drive starts each P2 at ref plus the amplifier's offset. ref is 0.7 Vdd: the fast corner
* (MIM low) needs drive to fall by up to 0.6 V at 1.32 V, the slow corner (MIM high) to rise by about 0.2 V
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
* transconductance is 4 gm of a 0.5 uA device, which settles the common mode within P2 with 3.5 uA in all.
* The NMOS sink is cascoded for gain, its PMOS source is not: an NMOS here has under 2 Mohm at 1 uA even
* at 8 um length.
xtail tail vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 1 uA, 0.4 of the OTA sink unit
xins loads sense tail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, to keep sense light
xinr loadr ref tail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlds loads loads vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldr loadr loadr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsource out loadr vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four times the ref branch

* SINK MIRROR
* Self-biased cascode: the drop across xrcross puts about 0.12 V on the bottom devices, enough to saturate them
* in weak inversion, so drive reaches down to about 0.22 V.
xcross cross loads vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcross cross crossb vss rhigh w=0.5u l=81u ; 240 k
xcrossc crossb cross crossx vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossd crossx crossb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkc out cross sinkx vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four times the sense branch
xsink sinkx crossb vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* WIRE LOADS
* Estimated routing, and the correction capacitors' bottom plates to substrate
Cwire_drive drive vss 30f
Cwire_sense sense vss 3f
.ends icmfb
