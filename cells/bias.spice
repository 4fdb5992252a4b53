.subckt bias ibias vbp vbpc vbnc vbn vbcm vcm vicm vdd vss

* NMOS REFERENCE
* Wide-swing reference: the cascode holds the reference drain at the OTA sink Vds.
xref rx ibias vss vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 2 units at 5 uA, as the OTA sinks
xrefc ibias ncas rx vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; OTA cascode density

* The sink gates and the CMFB level each get their own filtered copy of the reference, so refresh kicks stay off vbn.
xrvbn ibias vbn vss rhigh w=0.5u l=34u ; 100 k
xcvbn vbn vss cap_cmim w=36u l=36u ; 2 pF
xrvbcm ibias vbcm vss rhigh w=0.5u l=34u ; as xrvbn
xcvbcm vbcm vss cap_cmim w=36u l=36u ; as xcvbn

* START BRANCH
* The reference cascode needs ncas, which needs current from above. This plain mirror supplies that current,
* and a high ibias node at power-up turns it on hard, so the loop has no zero-current state.
xasink vbpa ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 1 unit
xadiode vbpa vbpa vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 1 unit

* NMOS CASCODE BIAS
* vbnc is the fold-node level that the OTA boosters hold. It is a self-cascode drop, which follows kT/q,
* on top of a rppd drop, because the sink and cascode Vdsat grow slower than kT/q from slow to fast.
xncsrc ncas vbpa vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 1 unit
xncd ncas ncas vbnc vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; OTA cascode density
xncl vbnc ncas nres vss sg13_lv_nmos w=4u l=1.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tuned for 114 mV fold at slow
xrnc nres vss vss rppd w=0.5u l=28.8u ; 15 k

* PMOS REFERENCE
xpsink psx ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 1 unit
xpsinkc vbp ncas psx vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; OTA cascode density
xpref ptop vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 1 unit
xpcas vbp vbpc ptop vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; OTA cascode density

* PMOS CASCODE BIAS
* Self-cascode pair: the long top device sets the top-source Vsd of the OTA loads.
xpcsink pcx ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 1 unit
xpcsinkc vbpc ncas pcx vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; OTA cascode density
xpcl pmid vbpc vdd vdd sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets Vsd near 0.2 V
xpcd vbpc vbpc pmid vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; OTA cascode density

* VCM DIVIDER
* 20 equal rhigh units, 7 below VCM and 14 below the ICMFB reference, whose gate draws nothing. The decoupling
* is split in the same ratio to vdd and vss, so VCM follows a supply ramp at once.
xr1 vdd d1 vss rhigh w=0.5u l=20u ; 59 k, 1 uA in the string
xr2 d1 d2 vss rhigh w=0.5u l=20u
xr3 d2 d3 vss rhigh w=0.5u l=20u
xr4 d3 d4 vss rhigh w=0.5u l=20u
xr5 d4 d5 vss rhigh w=0.5u l=20u
xr6 d5 vicm vss rhigh w=0.5u l=20u
xr7 vicm d7 vss rhigh w=0.5u l=20u
xr8 d7 d8 vss rhigh w=0.5u l=20u
xr9 d8 d9 vss rhigh w=0.5u l=20u
xr10 d9 d10 vss rhigh w=0.5u l=20u
xr11 d10 d11 vss rhigh w=0.5u l=20u
xr12 d11 d12 vss rhigh w=0.5u l=20u
xr13 d12 vcm vss rhigh w=0.5u l=20u
xr14 vcm d14 vss rhigh w=0.5u l=20u
xr15 d14 d15 vss rhigh w=0.5u l=20u
xr16 d15 d16 vss rhigh w=0.5u l=20u
xr17 d16 d17 vss rhigh w=0.5u l=20u
xr18 d17 d18 vss rhigh w=0.5u l=20u
xr19 d18 d19 vss rhigh w=0.5u l=20u
xr20 d19 vss vss rhigh w=0.5u l=20u

* VCM DECOUPLING
* 240 pF keeps a 0.5 pC summing-node reset kick under 2 mV.
xcu1 vdd vcm cap_cmim w=89.4u l=89.4u ; 12 pF each
xcu2 vdd vcm cap_cmim w=89.4u l=89.4u
xcu3 vdd vcm cap_cmim w=89.4u l=89.4u
xcu4 vdd vcm cap_cmim w=89.4u l=89.4u
xcu5 vdd vcm cap_cmim w=89.4u l=89.4u
xcu6 vdd vcm cap_cmim w=89.4u l=89.4u
xcu7 vdd vcm cap_cmim w=89.4u l=89.4u
xcl1 vcm vss cap_cmim w=89.4u l=89.4u
xcl2 vcm vss cap_cmim w=89.4u l=89.4u
xcl3 vcm vss cap_cmim w=89.4u l=89.4u
xcl4 vcm vss cap_cmim w=89.4u l=89.4u
xcl5 vcm vss cap_cmim w=89.4u l=89.4u
xcl6 vcm vss cap_cmim w=89.4u l=89.4u
xcl7 vcm vss cap_cmim w=89.4u l=89.4u
xcl8 vcm vss cap_cmim w=89.4u l=89.4u
xcl9 vcm vss cap_cmim w=89.4u l=89.4u
xcl10 vcm vss cap_cmim w=89.4u l=89.4u
xcl11 vcm vss cap_cmim w=89.4u l=89.4u
xcl12 vcm vss cap_cmim w=89.4u l=89.4u
xcl13 vcm vss cap_cmim w=89.4u l=89.4u
.ends bias
