* A small extraction in Magic's form: two fingers of one device with drain and source both ways round,
* a third finger of another length, a dummy with all pins on one net, a capacitor and a MIM.
.subckt core_case vss out in
+ vdd
X0 out in mid vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u
X1 mid in out vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2u
X2 out in mid vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u
X3 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=2u
X4 mid vdd vss vss sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=1u l=0.13u
X5 out vdd cap_cmim l=9.8u w=9.8u
C0 out vss 1.5f
.ends
