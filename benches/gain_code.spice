* Gain code of the corner. The tester trims C_A at 27 C and 1.2 V back to the typical corner's value at code 16,
* and a plain deck cannot share that search, so it takes the code from the MIM's area parameter by the array's
* relation C_A = C_A0*(0.86 + 0.28*code/31)*mim_ratio, rounded to the nearest code. The ICMFB holds the summing
* nodes' common mode in P2 at the MIM corners too, so the sensor's plates see Vdd and no other term enters.
.param mim_ratio={cap_carea/1.5e-15}
.param gain={max(0, min(31, floor(((0.86 + 0.28*16/31)/mim_ratio - 0.86)*31/0.28 + 0.5)))}

* both as nodes, for the decks to print
vgain_code gain_code 0 {gain}
vmim_ratio mim_ratio 0 {mim_ratio}
