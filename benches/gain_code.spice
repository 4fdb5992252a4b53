* Gain code of the corner. The tester trims C_A at 27 C and 1.2 V back to the typical corner's value at code 16,
* and a plain deck cannot share that search, so it takes the code from the MIM's area parameter by the array's
* relation C_A = C_A0*(0.86 + 0.28*code/31)*mim_ratio, rounded to the nearest code.
*
* The sensor's plates also see a larger step than Vdd where the on-chip C_R is larger than their rest value.
* In P2 the summing nodes' common mode then falls by Vdd*(mim_ratio - 1)*C_R/C_SUM, and the output grows by
* the same share (2.5 % at wcs). C_SUM = 2.9 pF + 5.4 pF*mim_ratio, the sensor, pad and gate part and the MIM
* part, fits the common-mode steps of the whole circuit at 27 C and 1.2 V (-29.8 mV at wcs, +34.0 mV at bcs).
.param mim_ratio={cap_carea/1.5e-15}
.param plate_step={1 + (mim_ratio - 1)*2.185/(2.9 + 5.4*mim_ratio)}
.param gain={max(0, min(31, floor(((0.86 + 0.28*16/31)*plate_step/mim_ratio - 0.86)*31/0.28 + 0.5)))}

* both as nodes, for the decks to print
vgain_code gain_code 0 {gain}
vmim_ratio mim_ratio 0 {mim_ratio}
