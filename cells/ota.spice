.subckt ota inp inn outp outn cmctl vbp vbpc vbnc vbn vdd vss

* TAIL AND INPUT PAIR
* The pair sits in its own n-well tied to the common source, so no body effect eats the input headroom.
xtail tail vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 6 units, low Vsd at slow
xinp foldn inp tail tail sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; weak inversion for gm and Vsg
xinn foldp inn tail tail sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; matches xinp

* NMOS SINKS
* Each fold node sinks 7 units. Three of them follow cmctl, which keeps the CM loop no faster than the differential one.
xsinkn foldn vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; 4 units, wide for low Vdsat
xctln foldn cmctl vss vss sg13_lv_nmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 3 units, same density
xsinkp foldp vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; matches xsinkn
xctlp foldp cmctl vss vss sg13_lv_nmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; matches xctln

* NMOS CASCODES
* Each cascode gate is driven by its own booster, which holds the fold node at vbnc. A plain cascode
* reaches only about 55 dB here because the NMOS intrinsic gain stays near 30 even at long L.
xcasn outn gcn foldn vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; weak inversion for low Vdsat
xcasp outp gcp foldp vss sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; matches xcasn

* GAIN BOOSTERS
* The booster pairs keep their n-well on vdd. The body bias lifts their sources far enough above the cascode gate.
xbtn bsn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA, 0.4 unit
xban gcn foldn bsn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small load on the fold node
xbbn bdn vbnc bsn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xban
xbdn bdn bdn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L for booster gain
xbmn gcn bdn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xbdn
xbtp bsp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the n side
xbap gcp foldp bsp vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the n side
xbbp bdp vbnc bsp vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the n side
xbdp bdp bdp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the n side
xbmp gcp bdp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the n side

* PMOS LOADS
xsrcn topn vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 4 units
xsrcp topp vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; matches xsrcn
xcpn outn vbpc topn vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; short L, PMOS rout is ample
xcpp outp vbpc topp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xcpn
.ends ota
