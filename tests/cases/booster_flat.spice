* one side of ota_core as an extraction writes it: flat, renumbered, drains and sources in either order
.subckt ota_core inp inn outp outn sensep sensen cmctl vbp vbpc vbnc vbn vcm vbcm p1 p1b p2 p2b vdd vss
X0 xota_foldn vbn vss vss sg13_lv_nmos w=5u l=2u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
X1 outn xota_gcn xota_foldn vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
X2 xota_bsn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
X3 xota_bsn xota_foldn xota_gcn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
X4 xota_bdn vbnc xota_bsn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
X5 xota_bdn xota_bdn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
X6 vss xota_bdn xota_gcn vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
C0 xota_gcn vss 3.1f
C1 xota_gcn outn 0.8f
.ends
