# eisfall-sense

eisfall-sense is an analog hard macro for an industrial vibration-monitoring chip. It reads a differential
capacitive accelerometer over ±5 G at 160 kHz with a fully differential switched-capacitor charge amplifier,
and its offset is trimmed in production by a 7-bit capacitor array. It is built from the IHP SG13G2 kit's
sg13_lv devices, MIM capacitors and poly resistors, for 1.08 to 1.32 V and −40 to 85 °C.

```
   sensor (bench model)            rotor driven by RDRV: low in P1, VDD from P2 rise to P1 rise
      C1 │   │ C2                  (+G raises C1)
 SP ─────┘   └───── SN
  │                   │
 SUMN ─ C_R, centre and balance      SUMP ─ C_R, trim array 0..127, balance
  ├─ C_A (gain array) ── OUTN        ├─ C_A (gain array) ── OUTP
  └─ C_DS ─ GN ─▶ folded-cascode OTA ◀─ GP ─ C_DS ─┘
                  │ SC CMFB │
 OUTP, OUTN ─▶ swap ─▶ StrongARM ─▶ CMP ─▶ trim controller ─▶ TRIM[6:0], SWAP
 IBIAS ─▶ cascode bias, VCM = 0.35·Vdd
```

Each 6.25 us cycle resets the amplifier in P1 and transfers the sensor's charge onto C_A in P2, so the
differential output at the end of P2 is Vdd·(C1 − C2)/C_A: ratiometric to the supply.

The technique that sets the design apart is correlated double sampling at the amplifier's input. In P1 each
OTA input G is shorted to its own output, so the OTA's offset and flicker noise are stored on the 6 pF
capacitor C_DS between G and the summing node. In P2 they cancel, and the summing node sits at exactly the
level it was reset to. A reference capacitor C_R, driven in antiphase to the rotor, removes the sensor's
common charge, and the offset trim runs two binary searches with the comparator's inputs exchanged in the
second, so that the comparator's own offset drops out of the mean code.

## Results

Every figure below comes from the whole run of `.ci/run` in a fresh clone of commit 76a924c on 2026-12-23,
simulated in ngspice 45. The OTA core is the extracted layout in every bench; every other block is schematic.
That run ended SIGNOFF FAIL only because the rows below marked "no value" were not yet in `signoff/pending`;
the commits after it list them, with their reasons, and change nothing else that CI runs. The trim figures are
over the Monte Carlo samples at the slow corner (1.08 V, −40 °C, ss devices, MIM and resistors at their worst
case) that gave a value. Each corner runs at its own gain code (16 at tt, 8 at slow, 25 at fast).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical: VOUT against Vdd·(C1−C2)/C_A, worst of −5, 0, +5 G | ±3 % FS | −0.82 % | | | met |
| sensitivity, gain trimmed at 27 °C and 1.2 V, against typical | ±3 % | 0 | no value | −0.29 % | open at slow: the search deck stopped on both runs |
| settling at the end of P2, full scale | ≤ 0.1 % | 0.009 % | 0.006 % | 0.030 % | met |
| phase margin, worst of P1, P2 at 0 G and P2 at ±5 G | ≥ 55° | 88.7° | 90.2° | no value | open at fast: the +5 G deck's operating point fails |
| CM loop phase margin | ≥ 55° | 85.9° | 84.0° | no value | open at fast, as above |
| booster loop margin (own row) | ≥ 55° | 77.7° | 76.7° | no value | open at fast, as above |
| output CM error, ends of P1 and P2 | ≤ 50 mV | 4.1 mV | 3.1 mV | 6.2 mV | met |
| start-up from a supply ramp | ≤ 20 cycles | 8 | 9 | 7 | met |
| offset before trim, Monte Carlo at slow, worst | ≤ 1270 mG | | 830 mG | | 12 of 16 samples gave a value, all met |
| offset after trim, Monte Carlo at slow, worst of +100, −100 fF and one carry | ≤ 40 mG | | 28.0 mG | | 12 of 16 samples gave a value (5.0 to 28.0 mG) |
| trim converged, every sample | 1 | | 1 | | 12 of 16 samples gave a value |
| noise, estimate from .noise, folded to fs/2, slope at 0 G | ≤ 25 uG/rtHz | 20.3 | 20.9 | 20.7 | met |
| noise, stretch | ≤ 15 uG/rtHz | 20.3 | 20.9 | 20.7 | stretch, unmet |
| supply power | ≤ 150 uW | 71.5 uW | | | met |
| comparator kick (own row), VOUT ±50 ns about the decision | ≤ 0.1 LSB | 0.027 LSB | | | met |
| held operating point of the loop and noise benches (own rows) | ≤ 10 mV | 0.12 / 0.10 mV | 0.11 / 0.11 mV | – / 0.10 mV | met but the loop bench at fast |
| repeated decks of start-up, chain and trim (own rows) | 0 | 0 / 0 / | 0 / no value / 7 of 16 samples | 0 / 0 / | open: the cause of the stops is not found |
| drawn core: core_loop_margin, DRC, LVS, layout fault | ≥ 55° | 85.95° | 86.64° | 85.92° | met, SIGNOFF PASS |
| model agreement, nonlinearity, logic bench and reset, flow | | | | | open: not built |

In 7 of the 16 Monte Carlo samples a trim deck or the amplifier's noise deck stopped with "timestep too
small" or a failed operating point, and in 4 of them it stopped again on its repeat. The design notes record the three
attempts to find the cause.

That CI run took 1964 s (32.7 minutes) of wall time on 8 cores, over the 30 minutes aimed at. The CPU minutes
by bench, from the run folders' times, were:

| Bench | CPU minutes | Budget |
|---|---|---|
| trim (16 samples) | 177 | 140 |
| loop | 21 | |
| startup | 7.4 | |
| chain | 5.5 | |
| cm | 3.2 | |
| settle | 2.6 | |
| noise | 2.1 | |
| quick | 1.1 | |
| power | 0.3 | |
| everything but trim, with ota_core's DRC, LVS, extraction and core_loop (about 1.5) | 45 | 70 |

The extracted core runs about 1.5 times slower than the schematic, which takes the trim Monte Carlo over its
budget.

## Drawn core

The OTA with its CMFB (ota_core) is drawn by `layout/ota_core.tcl` from the kit's Magic device generators.
`make layout` writes `build/layout/ota_core.gds`, and `make png` redraws the picture below from it. The input
pair is interdigitated in common centroid with a dummy at each end, the units of every mirror pair alternate,
the CMFB's capacitors and switches are mirrored about the vertical axis, and every row of devices has its own
substrate or n-well tie ring. `signoff/ota_core.toml` signs the core off, and `signoff/sense.toml` simulates
its extracted netlist in every bench of the macro.

![ota_core layout](doc/ota_core.png)

| Figure | Value | Run |
|---|---|---|
| size | 141.1 x 188.4 um (26,594 um2 by signoff) | `signoff run signoff/ota_core.toml` on 334fc59, SIGNOFF PASS in 91 s |
| DRC, kit KLayout deck | no violation | same |
| LVS, netgen | match: 55 MOS and 6 MIM, 19 ports | same |
| extracted wiring capacitance | 1491 fF | same |
| lowest loop margin, DM and CM in P1 and P2 (core_loop, at least 55 deg) | 85.95 deg tt, 86.64 slow, 85.92 fast | same, extracted core |
| quick at tt: transfer error, sensitivity, comparator kick | -0.82 % FS, 52.91 mV/V/G, 0.027 LSB | `signoff sim signoff/sense.toml quick --corner tt` on 334fc59, extracted core, 81 s |

With `--schematic` the same quick run gave 0.74 % FS, 52.91 mV/V/G and 0.012 LSB in 48 s. In the whole CI run the
loop bench on the extracted core measured at tt and slow but not at fast (see `signoff/pending`). The planted layout fault
(`tests/faults/swapped_cascode_gates.patch`) is caught by LVS.

The macro's blocks are in `cells/`, one subcircuit a file; `cells/sense_top.spice` joins them. The trim
controller is `rtl/trim_ctrl.sv`; during the trim bench it runs inside ngspice through d_cosim and Icarus.
Benches are plain ngspice decks in `benches/`, with command benches and measurement scripts in `scripts/`.
Design notes are in `doc/notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at the
typical, slow and fast corners and holds each figure to the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Use

The chip machine image provides ngspice, Icarus Verilog, Magic, Netgen, KLayout and signoff. After cloning,
the main job (the whole circuit at −5, 0 and +5 G at the typical corner, printing VOUT at each point, the
sensitivity and the comparator kick) builds what it needs and runs with:

    make quick

The tests, which `.ci/run` calls and which install what they need (pytest), run with:

    make ci
