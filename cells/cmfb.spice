.subckt cmfb outp outn cmctl vcm vbcm p1 p1b p2 p2b vdd vss

* SENSE CAPACITORS
* Top plates face cmctl to keep the bottom-plate parasitic off the high-impedance node.
xcsp cmctl outp cap_cmim w=13.9u l=13.9u ; 0.29 pF
xcsn cmctl outn cap_cmim w=13.9u l=13.9u ; as xcsp

* REFRESH SET A
* Set A is charged to vcm - vbcm in P1 and serves in P2. Set B does the opposite, so one set is always in service.
xcap pba pta cap_cmim w=9.8u l=9.8u ; 0.15 pF, half of the sense cap
xcan nba nta cap_cmim w=9.8u l=9.8u ; as xcap
xsa1 pta p1 vcm p1b vdd vss cmfb_switch
xsa2 pta p2 outp p2b vdd vss cmfb_switch
xsa3 pba p1 vbcm p1b vdd vss cmfb_switch
xsa4 pba p2 cmctl p2b vdd vss cmfb_switch
xsa5 nta p1 vcm p1b vdd vss cmfb_switch
xsa6 nta p2 outn p2b vdd vss cmfb_switch
xsa7 nba p1 vbcm p1b vdd vss cmfb_switch
xsa8 nba p2 cmctl p2b vdd vss cmfb_switch

* REFRESH SET B
xcbp pbb ptb cap_cmim w=9.8u l=9.8u ; as set A
xcbn nbb ntb cap_cmim w=9.8u l=9.8u ; as set A
xsb1 ptb p2 vcm p2b vdd vss cmfb_switch
xsb2 ptb p1 outp p1b vdd vss cmfb_switch
xsb3 pbb p2 vbcm p2b vdd vss cmfb_switch
xsb4 pbb p1 cmctl p1b vdd vss cmfb_switch
xsb5 ntb p2 vcm p2b vdd vss cmfb_switch
xsb6 ntb p1 outn p1b vdd vss cmfb_switch
xsb7 nbb p2 vbcm p2b vdd vss cmfb_switch
xsb8 nbb p1 cmctl p1b vdd vss cmfb_switch
.ends cmfb

* Minimum transmission gate. Equal widths let the overlap feedthrough of the two clock phases cancel.
.subckt cmfb_switch a on b onb vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 150 fF settles in ns
xp a onb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xn
.ends cmfb_switch
