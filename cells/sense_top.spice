.subckt sense_top vdd vss ibias p1_in p2_in rdrv sp sn outp outn cmp swap
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 gain4 gain3 gain2 gain1 gain0

* SUPPLY
xdecap vdd vss decap

* CLOCKS AND BIAS
xclock p1_in p2_in p1 p1b p2 p2b drv drvb clk_cmp vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vbcm vcm vdd vss bias

* AMPLIFIER CORE
* The CMFB senses the outputs through its own pins, joined here.
xcore gn gp outp outn outp outn cmctl vbp vbpc vbnc vbn vcm vbcm p1 p1b p2 p2b vdd vss ota_core

* SUMMING NODES
xfront sp sn sump sumn gp gn outp outn rdrv vcm p1 p1b drv drvb vdd vss frontend
xgain sump sumn outp outn vcm gain4 gain3 gain2 gain1 gain0 vdd vss gain_array
xtrim sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss trim_array

* DECISION
xcomp outp outn swap clk_cmp cmp vdd vss comparator
.ends sense_top
