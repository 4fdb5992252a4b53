.subckt decap vdd vss

* SUPPLY DECOUPLING
* The drive and comparator edges take their charge from vdd within nanoseconds. NMOS gate capacitance is
* about eight times as dense as MIM, at 3 uA of gate leakage in all at typical.
* Channel length 5 um keeps the inversion layer's RC near 0.1 ns.
xdc1 vss vdd vss vss sg13_lv_nmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u ; 16 pF each
xdc2 vss vdd vss vss sg13_lv_nmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc3 vss vdd vss vss sg13_lv_nmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc4 vss vdd vss vss sg13_lv_nmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc5 vss vdd vss vss sg13_lv_nmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc6 vss vdd vss vss sg13_lv_nmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
.ends decap
