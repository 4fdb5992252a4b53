.subckt frontend sp sn sump sumn gp gn outp outn rdrv vcm p1 p1b drv drvb vdd vss

* PAD TO SUMMING NODE
* Estimated wire load of the stator routing
Rwire_sp sp sumn 20
Cwire_sp sp vss 15f
Cwire_sumn sumn vss 25f
Rwire_sn sn sump 20
Cwire_sn sn vss 15f
Cwire_sump sump vss 25f

* DOUBLE-SAMPLING CAPACITORS
* Bottom plate on SUM, which already carries about 6 pF, so its parasitic stays off the gate side.
XCds_n gn sumn cap_cmim w=63.25u l=63.25u ; 6.0 pF, sized for noise at the fast corner
XCds_p gp sump cap_cmim w=63.25u l=63.25u

* REFERENCE CAPACITORS
* Bottom plate on the low-impedance drive side
XCr_n sumn cr_drive_n cap_cmim w=38.11u l=38.11u ; 2.185 pF, the sensor rest value
XCr_p sump cr_drive_p cap_cmim w=38.11u l=38.11u

* SUM RESET
XMNsn sumn p1 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; settles 10 pF in tens of ns
XMPsn sumn p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the NMOS overlap charge
XMNsp sump p1 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPsp sump p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* G RESET
* The G switches run from a delayed copy of P1, so SUM is always released first and its reset noise
* and injection are stored on C_DS and cancel.
XMNd1 p1_mid_b p1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel, about 0.3 ns
XMPd1 p1_mid_b p1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNd2 p1_late p1_mid_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; both G switch gates
XMPd2 p1_late p1_mid_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNd3 p1b_mid p1b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPd3 p1b_mid p1b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNd4 p1b_late p1b_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPd4 p1b_late p1b_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNgn gn p1_late outn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; pole near 65 MHz at slow in the unity-gain reset
XMPgn gn p1b_late outn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches the NMOS overlap charge
XMNgp gp p1_late outp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPgp gp p1b_late outp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* REFERENCE DRIVERS
* C_R falls and RDRV rises on DRV. Each driver is scaled to its load so that the edges match
* and the summing nodes see little more than the difference charge.
XMNcn cr_drive_n drv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.2 pF in about 5 ns
XMPcn cr_drive_n drv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNcp cr_drive_p drv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPcp cr_drive_p drv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNrd rdrv drvb vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; fall matches the C_R rise
XMPrd rdrv drvb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; rotor and pad, 4.9 pF, rise matches the C_R fall

* DRIVE WIRE LOADS
* Estimated routing of the drive lines
Cwire_cr_n cr_drive_n vss 20f
Cwire_cr_p cr_drive_p vss 20f
Cwire_rdrv rdrv vss 40f
.ends frontend
