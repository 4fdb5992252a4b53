.subckt decap vdd vss

* SUPPLY DECOUPLING
* The drive and comparator edges take their charge from vdd within nanoseconds. PMOS gate capacitance is
* about eight times as dense as MIM and leaks a fifth of what NMOS does (0.6 uA in all at typical, 3 uA at
* fast). Channel length 5 um keeps the inversion layer's RC near 0.3 ns.
xdc1 vdd vss vdd vdd sg13_lv_pmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u ; 15.3 pF each
xdc2 vdd vss vdd vdd sg13_lv_pmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc3 vdd vss vdd vdd sg13_lv_pmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc4 vdd vss vdd vdd sg13_lv_pmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc5 vdd vss vdd vdd sg13_lv_pmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
xdc6 vdd vss vdd vdd sg13_lv_pmos w=250u l=5u ng=50 as=49p ad=47.5p ps=279.6u pd=269u
.ends decap
