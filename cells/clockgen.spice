.subckt clockgen p1_in p2_in p1 p1b p2 p2b drv drvb clk_cmp vdd vss

* P1 INPUT BUFFER
XMNp1a p1_in_b p1_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the 100 ohm source
XMPp1a p1_in_b p1_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp1b p1_int p1_in_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; split, latch and clock fanout
XMPp1b p1_int p1_in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* P1 COMPLEMENT SPLIT
* The pass gate stands in for one inverter delay, so the true and complement outputs switch together.
XMNp1c p1_early_b p1_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPp1c p1_early_b p1_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNp1d p1_int vdd p1_late vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, one inverter delay
XMPp1d p1_int vss p1_late vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNp1e p1 p1_early_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; reset switch and cmfb gates, about 0.1 pF
XMPp1e p1 p1_early_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNp1f p1b p1_late vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPp1f p1b p1_late vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* P2 INPUT BUFFER
XMNp2a p2_in_b p2_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the 100 ohm source
XMPp2a p2_in_b p2_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp2b p2_int p2_in_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; split, latch and clock fanout
XMPp2b p2_int p2_in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* P2 COMPLEMENT SPLIT
* The pass gate stands in for one inverter delay, so the true and complement outputs switch together.
XMNp2c p2_early_b p2_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPp2c p2_early_b p2_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNp2d p2_int vdd p2_late vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, one inverter delay
XMPp2d p2_int vss p2_late vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNp2e p2 p2_early_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; cmfb switch gates
XMPp2e p2 p2_early_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNp2f p2b p2_late vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPp2f p2b p2_late vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* COMPARATOR CLOCK
XMNk1 clk_cmp_b p2_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPk1 clk_cmp_b p2_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNk2 clk_cmp clk_cmp_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; StrongARM clock gates
XMPk2 clk_cmp clk_cmp_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DRV LATCH
* NOR latch, set by P2 and cleared by P1. The phases never overlap, so both inputs are never high together.
XMNl1 latch_q p1_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives only the split stage
XMNl2 latch_q latch_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPl1 latch_q_mid p1_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, four times the NMOS
XMPl2 latch_q latch_qb latch_q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNl3 latch_qb p2_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNl4 latch_qb latch_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPl3 latch_qb_mid p2_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPl4 latch_qb latch_q latch_qb_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DRV COMPLEMENT SPLIT
XMNd1 drv_early_b latch_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPd1 drv_early_b latch_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNd2 latch_q vdd drv_late vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, one inverter delay
XMPd2 latch_q vss drv_late vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNd3 drv drv_early_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; trim and reference driver inputs, about 0.1 pF
XMPd3 drv drv_early_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNd4 drvb drv_late vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPd4 drvb drv_late vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* WIRE LOADS
* Estimated routing to the front end, trim array, cmfb and comparator
Cwire_p1 p1 vss 30f
Cwire_p1b p1b vss 30f
Cwire_p2 p2 vss 30f
Cwire_p2b p2b vss 30f
Cwire_drv drv vss 40f
Cwire_drvb drvb vss 40f
Cwire_clk_cmp clk_cmp vss 15f
.ends clockgen
