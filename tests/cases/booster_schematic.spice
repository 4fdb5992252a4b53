* booster and cascode of one side, as cells/ota.spice draws them
.subckt ota inp inn outp outn cmctl vbp vbpc vbnc vbn vdd vss
xsinkn foldn vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xcasn outn gcn foldn vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; gate on gcn
xbtn bsn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xban gcn foldn bsn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbbn bdn vbnc bsn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbdn bdn bdn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbmn gcn bdn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ota
.subckt ota_core inp inn outp outn vdd vss
xota inp inn outp outn cmctl vbp vbpc vbnc vbn vdd vss ota
.ends ota_core
