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

Every figure below comes from the whole run of `.ci/run` in a fresh clone of commit fe9fe07 on 2026-12-23,
simulated in ngspice 45, except the loop and noise figures at fast, which come from the whole run of 7a96055. The OTA
core is the extracted layout in every bench; every other block is schematic. The run of fe9fe07 was stopped
after 59 minutes, before signoff wrote its report, because two held decks at the fast corner (the loop bench's
0 G P2 deck and the noise bench's P2 deck) spent many minutes on an .op that failed and was tried again by
every later analysis. 7a96055 ends a held deck at a failed .op and repeats it under other numerics; its whole
run passed (exit 0) in 2247 s, with the same loop and noise figures at tt and slow. The figures are from the benches' own
logs. The trim figures are over the 16 Monte Carlo
samples at the slow corner (1.08 V, −40 °C, ss devices, MIM and resistors at their worst case). Each corner
runs at its own gain code (16 at tt, 8 at slow, 25 at fast).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical: VOUT against Vdd·(C1−C2)/C_A, worst of −5, 0, +5 G | ±3 % FS | −0.82 % | | | met |
| sensitivity, gain trimmed at 27 °C and 1.2 V, against typical | ±3 % | 0 | +0.50 % | −0.29 % | met |
| settling at the end of P2, full scale | ≤ 0.1 % | 0.010 % | 0.009 % | 0.027 % | met |
| phase margin, worst of P1, P2 at 0 G and P2 at ±5 G | ≥ 55° | 88.7° | 90.2° | 88.3° | met; at fast the 0 G P2 deck ran on its repeat |
| CM loop phase margin | ≥ 55° | 85.9° | 84.0° | 85.9° | met |
| booster loop margin (own row) | ≥ 55° | 77.7° | 76.7° | 78.1° | met |
| output CM error, ends of P1 and P2 | ≤ 50 mV | 4.1 mV | 3.1 mV | 6.2 mV | met |
| start-up from a supply ramp | ≤ 20 cycles | 8 | 9 | 7 | met |
| offset before trim, Monte Carlo at slow, worst | ≤ 1270 mG | | 833 mG | | met, 16 of 16 samples |
| offset after trim, Monte Carlo at slow, worst of +100, −100 fF and one carry | ≤ 40 mG | | 28.0 mG | | met, 16 of 16 samples (5.0 to 28.0 mG) |
| trim converged, every sample | 1 | | 1 | | met |
| noise, estimate from .noise, folded to fs/2, slope at 0 G | ≤ 25 uG/rtHz | 20.3 | 20.9 | 20.7 | met; at fast the P2 deck ran on its second repeat |
| noise, stretch | ≤ 15 uG/rtHz | 20.3 | 20.9 | | stretch, unmet |
| supply power | ≤ 150 uW | 71.5 uW | | | met |
| comparator kick (own row), VOUT ±50 ns about the decision | ≤ 0.1 LSB | 0.027 LSB | | | met |
| held operating point of the loop and noise benches (own rows) | ≤ 10 mV | 0.12 / 0.10 mV | 0.11 / 0.11 mV | 0.58 / 0.10 mV | met |
| repeated decks of start-up, chain and trim (own rows) | 0 | 0 / 0 / | 0 / 1 / 5 decks in 4 samples | 0 / 0 / | open: the cause of the stops is not found |
| drawn core: core_loop_margin, DRC, LVS, layout fault | ≥ 55° | 85.95° | 86.64° | 85.92° | met, SIGNOFF PASS |
| model agreement, nonlinearity, logic bench and reset, flow | | | | | open: not built |

The held decks of the loop and noise benches start from every node's level at the end of the transient's
phase. A copy of the noise bench's failed fast-corner deck from the run of fe9fe07 ran through without
nodesets, the last of its repeats, outside CI (design notes). Transients that stop with "timestep too small" are repeated once; four trim-bench transients
and the chain's search deck at code 9 at slow needed that. The design notes record the attempts to find the
cause.

The whole CI run is over its 30-minute aim. The run of fe9fe07 took 59 minutes before it was stopped, most of
it in the two held decks above, and the run of 7a96055 took 2247 s (37.5 minutes). The run before it, of 76a924c, took 1964 s (32.7 minutes) of wall time on
8 cores, with these CPU minutes by bench from its run folders' times:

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
budget. Since that run every transient uses the KLU solver, which ran a trim deck in 12 % less CPU time with the
same outputs within 0.3 uV, and a sample's three trim decks run at once.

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

With `--schematic` the same quick run gave 0.74 % FS, 52.91 mV/V/G and 0.012 LSB in 48 s. In the whole CI run of
fe9fe07 the loop bench on the extracted core measured at tt and slow but not at fast (see Results). The planted layout fault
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
