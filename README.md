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

Every figure below comes from the whole run of `.ci/run` in a fresh clone of commit dfa5b6f on 2026-12-23,
simulated in ngspice 45. It passed (exit 0) in 1761 s of wall time on 8 cores: ota_core ended SIGNOFF PASS
and the macro SIGNOFF OPEN, open only on the two repeat rows below. The OTA core is the extracted layout in
every bench; every other block is schematic. The trim figures are over the 16 Monte Carlo samples at the
slow corner (1.08 V, −40 °C, ss devices, MIM and resistors at their worst case). Each corner runs at its
own gain code (16 at tt, 8 at slow, 25 at fast).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical: VOUT against Vdd·(C1−C2)/C_A, worst of −5, 0, +5 G | ±3 % FS | −0.82 % | | | met |
| sensitivity, gain trimmed at 27 °C and 1.2 V, against typical | ±3 % | 0 | +0.51 % | −0.29 % | met |
| settling at the end of P2, full scale | ≤ 0.1 % | 0.010 % | 0.009 % | 0.027 % | met |
| phase margin, worst of P1, P2 at 0 G and P2 at ±5 G | ≥ 55° | 88.7° | 90.2° | 88.3° | met |
| CM loop phase margin | ≥ 55° | 85.9° | 84.0° | 85.9° | met |
| booster loop margin (own row) | ≥ 55° | 77.7° | 76.7° | 78.1° | met |
| output CM error, ends of P1 and P2 | ≤ 50 mV | 4.1 mV | 3.1 mV | 6.2 mV | met |
| start-up from a supply ramp | ≤ 20 cycles | 8 | 9 | 7 | met |
| offset before trim, Monte Carlo at slow, worst | ≤ 1270 mG | | 852 mG | | met, 16 of 16 samples |
| offset after trim, Monte Carlo at slow, worst of +100, −100 fF and one carry | ≤ 40 mG | | 20.6 mG | | met, 16 of 16 samples (4.8 to 20.6 mG) |
| trim converged, every sample | 1 | | 1 | | met |
| noise, estimate from .noise, folded to fs/2, slope at 0 G | ≤ 25 uG/rtHz | 20.3 | 20.9 | 20.7 | met |
| noise, stretch | ≤ 15 uG/rtHz | 20.3 | 20.9 | 20.7 | stretch, unmet |
| supply power | ≤ 150 uW | 71.5 uW | | | met |
| gain code, search against the MIM corner's computed code (own row) | ≤ 1 code | 0 | 0 | 0 | met |
| comparator kick (own row), VOUT ±50 ns about the decision | ≤ 0.1 LSB | 0.027 LSB | | | met |
| held operating point of the loop and noise benches (own rows) | ≤ 10 mV | 0.12 / 0.09 mV | 0.11 / 0.11 mV | 0.13 / 0.10 mV | met |
| model against transistors on sensitivity (model bench) | ≤ 2 % | 0.016 % | 0.071 % | 0.144 % | met |
| nonlinearity over ±5 G, model | ≤ 0.2 % FS | 0.222 % | 0.209 % | 0.238 % | stretch, unmet |
| logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | | met |
| flow: routing violations, worst setup and hold slack at slow and fast with 5 % derate | 0, ≥ 0, ≥ 0 ns | 0, 48.74, 0.050 ns | | | met |
| repeated transients of start-up, chain and trim (own rows) | 0 | 0 / 0 / | 0 / 2 / 5 decks in 4 samples | 0 / 0 / | open, listed in signoff/pending |
| drawn core: core_loop_margin, DRC, LVS, layout fault | ≥ 55° | 85.95° | 86.64° | 85.92° | met, SIGNOFF PASS |

All four planted faults are caught: the fixed full C_A (function_typical), the reversed gain bits
(model_agreement), the swapped cascode gates in the layout (LVS) and the mean that rounds down in the trim
controller (logic_bench).

Some transients stop with "timestep too small" just after a clock edge, where a Newton iterate overflows in
the kit's PSP model, which has no voltage limiting. Every transient deck runs with ngspice's node damping, and
a command bench repeats a stopped transient once with a tighter charge tolerance. In this run the chain's
search decks at codes 8 and 9 at slow, four +100 fF trim decks and one noise transient of the trim samples,
and the noise bench's transient at tt ran through on that repeat. Where the stops fall varies between runs
of the same decks: the whole run of 172e932, which differs from dfa5b6f only in documents, failed after
2133 s, because the −100 fF trim deck of sample 3 stopped on its repeat as well, and the start-up deck at slow
needed its repeat. The repeat now runs under trapezoidal integration, under which both of those decks ran
through. With it, the whole run of 9b26a98 passed (exit 0) in 1884 s, 84 s over the 30-minute aim, with the
same verdicts (ota_core SIGNOFF PASS, the macro SIGNOFF OPEN on the repeat rows only): two chain decks at
slow, the start-up deck at tt and seven trim samples' decks ran through on their repeat. The design notes
record the five attempts at the cause.

The whole run took 1761 s, under the 30-minute aim. The time by bench below is the sum of each ngspice
process's run time from its folder's file times. Up to about 19 processes shared the 8 cores while the trim
Monte Carlo ran, so these minutes overstate CPU time there; the run as a whole used at most 235 core-minutes
against the budget's 140 for the trim Monte Carlo and 70 for the rest.

| Bench | ngspice process minutes | Runs |
|---|---|---|
| trim (16 samples) | 370 | 117 |
| loop | 9.7 | 21 |
| startup | 9.0 | 3 |
| chain | 7.6 | 22 |
| noise | 4.8 | 10 |
| model | 3.9 | 15 |
| cm | 3.5 | 3 |
| faults (three planted faults of the macro) | 2.9 | 16 |
| settle | 2.7 | 3 |
| quick | 1.0 | 1 |
| ota_core's core_loop | 0.9 | 3 |
| power | 0.5 | 1 |

The logic bench (Icarus, a few seconds) and the flow bench (OpenROAD, about 80 s of CPU) run no ngspice and are
not in the table.

## Model, logic and flow

`rtl/sense_model.sv` is a real-number model of the sensor, the charge amplifier cycle by cycle, the gain and
trim arrays and the comparator. The model bench (`scripts/model.py`) takes the core's gain against output
swing, its settling and the front end's 0 G offset from block runs at the corner, and the capacitors from
the netlist at the corner's MIM parameter, then compares the model's ±5 G sensitivity with the whole
circuit's at the same corner. The logic bench (`scripts/logic.py`) runs trim_ctrl around the model in Icarus
over 41 imbalances across ±100 fF and five comparator offsets across ±15 mV, with and without noise, and a
reset test from unknown and random states. `scripts/flow.py` runs the kit's stock OpenROAD flow on trim_ctrl
(`flow/trim_ctrl`) and times the routed design at the slow and fast corners with 5 % derates. The datasheet
is `doc/datasheet.rst`; `make plots` redraws its curves.

Outside CI, `make calibration` runs the full calibration record on the model (200 parts over the imbalance
range) and `make crossings` the crossings of the corners.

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

With `--schematic` the same quick run gave 0.74 % FS, 52.91 mV/V/G and 0.012 LSB in 48 s. The planted layout
fault (`tests/faults/swapped_cascode_gates.patch`) is caught by LVS.

The benches simulate the project's own extraction of the core (`make layout` writes
`build/layout/ota_core.spice`): Magic's netlist of the layout (`layout/extract.tcl`) with the fingers of each
device joined into one instance by `scripts/extracted.py`, which signoff matches against the schematic. Magic
finds 202 fingers; joined, they are 55 devices, and a trim deck runs in about 30 % less CPU time with the
same outputs (design notes). The CI run of dfa5b6f gave the same core_loop margins and wiring capacitance as
the run of 334fc59 above.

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
