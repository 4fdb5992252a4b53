.subckt icmfb sump sumn sense out drive ref p1 p1b vbn vdd vss

* SENSE CAPACITORS
* sense averages the summing nodes' common mode. In P1 it is tied to drive, so the amplifier autozeroes on its
* own output and drive starts each P2 at ref plus the amplifier's offset, mid-range for either sign of correction.
xcsp sense sump cap_cmim w=5.1u l=5.1u ; 40 fF, against about 10 fF of gate and switch on sense
xcsn sense sumn cap_cmim w=5.1u l=5.1u ; as xcsp
xazn sense p1 drive vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xazp sense p1b drive vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the NMOS overlap charge

* CORRECTION CAPACITORS
* Bottom plate on the driven side. 0.68 pF returns the common charge of a 10 % MIM shift plus the sensor's
* full-scale step within drive's range at 1.08 V.
xcfp sump drive cap_cmim w=19.9u l=19.9u ; 0.6 pF
xcfn sumn drive cap_cmim w=19.9u l=19.9u ; as xcfp

* AMPLIFIER
* Symmetrical OTA with an NMOS pair, since ref sits at 0.6 Vdd. Each output mirror is 1:2. The NMOS sink is
* cascoded for gain, its PMOS source is not: an NMOS here has under 2 Mohm at 1 uA even at 8 um length.
xtail tail vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 1 uA, 0.4 of the OTA sink unit
xins loads sense tail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, to keep sense light
xinr loadr ref tail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlds loads loads vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldr loadr loadr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsource out loadr vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice the ref branch

* SINK MIRROR
* Self-biased cascode: the drop across xrcross puts about 0.14 V on the bottom devices at every corner.
xcross cross loads vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcross cross crossb vss rhigh w=0.5u l=95u ; 280 k
xcrossc crossb cross crossx vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossd crossx crossb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkc out cross sinkx vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice the sense branch
xsink sinkx crossb vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends icmfb
