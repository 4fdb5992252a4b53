.subckt sense_top vdd vss ibias p1_in p2_in rdrv sp sn outp outn cmp swap
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 gain4 gain3 gain2 gain1 gain0

* SUPPLY
xdecap vdd vss decap

* CLOCKS AND BIAS
xclock p1_in p2_in p1 p1b p2 p2b drv drvb clk_cmp vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vcm vicm vdd vss bias

* AMPLIFIER CORE
* The CMFB senses the outputs through its own pins, joined here.
xcore gn gp outp outn outp outn cmctl vbp vbpc vbnc vbn vcm vbcm p1 p1b p2 p2b vdd vss ota_core

* SUMMING NODES
xfront sp sn sump sumn gp gn outp outn rdrv vcm p1 p1b drv drvb vdd vss frontend
xgain sump sumn outp outn icm_drive gain4 gain3 gain2 gain1 gain0 vdd vss gain_array
xtrim sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss trim_array

* INPUT COMMON MODE
* The ICMFB's amplifier output and its correction capacitors have their own pins, joined here.
xicmfb sump sumn icm_sense icm_drive icm_drive vicm p1 p1b vbn vdd vss icmfb

* DECISION
xcomp outp outn swap clk_cmp cmp vdd vss comparator
.ends sense_top
