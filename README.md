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
OTA input G is shorted to its own output, so the OTA's offset and flicker noise are stored on the 4 pF
capacitor C_DS between G and the summing node. In P2 they cancel, and the summing node sits at exactly the
level it was reset to. A reference capacitor C_R, driven in antiphase to the rotor, removes the sensor's
common charge, and the offset trim runs two binary searches with the comparator's inputs exchanged in the
second, so that the comparator's own offset drops out of the mean code.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 by
`signoff run signoff/sense.toml` as CI runs it. TABLE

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

The chip machine image provides ngspice, Icarus Verilog and signoff. On a fresh machine, set-up is:

    python3 -m pip install pytest
    make build

The main job, the whole circuit at −5, 0 and +5 G at the typical corner, printing VOUT at each point and the
sensitivity:

    make quick

The tests, which CI runs through `.ci/run`:

    make ci
