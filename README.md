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
 SUMP, SUMN ─ 40 fF ─▶ ICMFB ─▶ drive ─ 0.5 pF ─▶ SUMP, SUMN   (holds SUM's common mode in P2)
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
second, so that the comparator's own offset drops out of the mean code. An input common-mode feedback
(ICMFB) holds the summing nodes' common mode at its P1 level through P2, so the plates always see a step of
Vdd: without it the common charge Vdd·(C1 + C2 − 2·C_R) moved that common mode by up to 34 mV at the MIM
corners and bent the transfer by 0.21 to 0.24 % FS.

## Results

Every figure in this section comes from one whole run of `.ci/run` in a fresh clone of commit a2e54ec on
2026-12-24, with an empty HOME, simulated in ngspice 45. It passed (exit 0) in 1353 s of wall time on 8 cores
and used 161.9 CPU minutes in all (every process of `make ci`). ota_core ended SIGNOFF PASS and the macro
SIGNOFF PASS. The OTA core is the extracted layout in every bench, and every other block is its schematic.
Limits are the specification's, except the rows marked as the project's own. Each row's figure is its worst
over the corners where it is judged; the datasheet (`doc/datasheet.rst`) gives every corner.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| sensitivity after the gain trim, against typical | ±3 % | +0.049 % | slow | met |
| transfer error against Vdd·(C1−C2)/C_A, worst of −5, 0, +5 G (function_typical) | ±3 % FS | −0.21 % | tt | met |
| settling at the end of P2, full scale | ≤ 0.1 % | 0.043 % | fast | met |
| phase margin, worst of P1, P2 at 0 G and P2 at ±5 G | ≥ 55° | 88.3° | fast | met |
| common-mode loop phase margin | ≥ 55° | 84.1° | slow | met |
| output common-mode error, ends of P1 and P2 | ≤ 50 mV | 6.4 mV | fast | met |
| start-up from a supply ramp | ≤ 20 cycles | 9 | slow | met |
| offset after trim, worst of +100 and −100 fF | ≤ 40 mG | 28.3 mG | slow, 16 samples | met in 16 of 16 |
| trim converged | 1 | 1 | slow, 16 samples | met in 16 of 16 |
| offset before trim | ≤ 1270 mG | 848 mG | slow, 16 samples | met in 16 of 16 |
| noise, estimate from .noise folded to fs/2 | ≤ 25 uG/rtHz | 21.9 | slow | met |
| noise, stretch | ≤ 15 uG/rtHz | 21.9 | slow | stretch, unmet |
| supply power | ≤ 150 uW | 74.9 uW | tt | met |
| model against transistors on sensitivity | ≤ 2 % | 0.027 % | tt | met |
| nonlinearity over ±5 G, model, stretch | ≤ 0.2 % FS | 0.014 % | fast | stretch, met |
| logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | Icarus | met |
| flow: routing violations; worst setup and hold slack at slow and fast, 5 % derate | 0; ≥ 0 ns | 0; 48.74 and 0.050 ns | OpenROAD | met |
| transfer error at every corner's gain code (project) | ±3 % FS | −0.50 % | fast | met |
| summing nodes' common mode at the end of P2 against P1, worst of −5, 0, +5 G (project) | ≤ 2.5 mV | 2.42 mV | fast | met |
| ICMFB loop margin, P1 and P2 at 0 G and P2 at ±5 G (project) | ≥ 55° | 69.7° | fast | met |
| comparator kick, VOUT ±50 ns about the decision (project) | ≤ 0.1 LSB | 0.029 LSB | tt | met |
| gain code searched against the MIM corner's computed code (project) | ≤ 1 code | 0 | every corner | met |
| held operating point of the loop and of the noise bench (project) | ≤ 10 mV | 0.85 and 0.82 mV | slow, slow | met |
| gain booster loop margin (project) | ≥ 55° | 76.7° | slow | met |
| repeated decks of the chain, start-up, loop, noise, model and trim benches (project) | 0 | 0 | every corner and sample | met |
| trim array step at the 63/64, 31/32 and 95/96 carries, schematic array (project) | 1 ± 0.5 LSB | 0.844 LSB | slow, 16 samples | met in 16 of 16 |
| supply power at every corner, printed and not judged (project, stretch) | ≤ 150 uW | 92.1 uW | fast | printed |
| drawn core: lowest DM and CM loop margin in P1 and P2 (core_loop_margin) | ≥ 55° | 85.95° | tt | met, with DRC and LVS |

The three planted faults of the macro are caught: the fixed full C_A by function_typical, the reversed gain bits
by model_agreement and the mean that rounds down by logic_bench. The swapped cascode gates in the layout are
caught by LVS. The misses at the crossings of the operating range, which run outside CI, are in
`signoff/pending`, with the design notes' entry "Crossings"; their figures come from `make robustness` on
a6b5979, with the ICMFB, beside the older `make crossings` runs.

No transient of the run stopped with "timestep too small", and no deck was repeated. The campaign outside CI
that showed it (`make robustness`) and the fixes behind it are in the design notes' entries "Stopped
transients" and "Steps after a clock edge"; `make robustness` on a6b5979, with the ICMFB, ran 269 transient
decks: none stopped, none crawled and no held deck was repeated.

### Input common-mode feedback

The ICMFB (`cells/icmfb.spice`, design notes section "Input common-mode feedback") against the targets that the
design set for it, from the same CI run (schematic ICMFB, extracted core):

| Figure | Target | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| SUM's common mode at the end of P2 against P1, −5 / 0 / +5 G | ±2.5 mV | +0.41 / +0.20 / +0.47 mV | −0.48 / −0.98 / −0.41 mV | +2.27 / +1.84 / +2.42 mV | quick |
| drive at the end of P2, −5 / 0 / +5 G | | 0.776 / 0.841 / 0.762 V | 0.914 / 0.953 / 0.905 V | 0.278 / 0.389 / 0.250 V | quick |
| loop margin, worst of P1 (autozero) and P2 | ≥ 55° | 73.8° | 79.3° | 69.7° | loop |
| own supply power | ≤ 5 uW | 3.49 uW | 2.61 uW | 4.43 uW | model (icmfb_gain deck) |
| amplifier DC gain at its reference level | | 326 | 326 | 311 | model (icmfb_gain deck) |
| noise of the macro | | 21.23 uG/rtHz | 21.93 | 21.59 | noise |
| nonlinearity over ±5 G, model | ≤ 0.2 % FS (aim 0.1) | 0.0084 % | 0.0059 % | 0.014 % | model |

Its whole effect on the noise at tt is +0.95 uG/rtHz: 21.23 uG/rtHz here against 20.28 in the CI run of
f0c4752, the last without it (target 1 uG/rtHz); at slow and fast it is +1.04 and +0.86 (20.89 and 20.73
before). The macro's power at tt rose from 71.5 to 74.9 uW. Without the ICMFB the model's nonlinearity was
0.209 to 0.238 % FS (CI run of 75b426d). After start-up from the supply ramp the summing nodes' common mode
moves by 0.17 mV at tt, 0.92 mV at slow and 1.82 mV at fast in the last of 25 cycles (start-up bench). With
both arrays at their end codes at 0 G (cm bench) it moves by 0.12 and 0.75 mV at tt, 2.88 and 2.02 mV at slow,
and 0.70 and 4.12 mV at fast (gain code 0 with trim code 0, then gain code 31 with trim code 127); the two past
2.5 mV sit at the ends of the drive's range, with codes that those corners' MIM does not call for (design
notes, "Arrays at their end codes").

The CPU time by bench below is the user and system time of every ngspice process of that run, each timed by
`.ci/run` on its own, so processes that shared the cores are not counted twice.

| Configuration and bench | ngspice CPU minutes | Runs |
|---|---|---|
| sense trim (16 samples) | 116.0 | 112 |
| sense startup | 7.2 | 3 |
| sense loop | 5.6 | 24 |
| sense chain | 5.4 | 20 |
| sense cm | 5.0 | 3 |
| sense faults (three planted faults) | 4.2 | 19 |
| sense model | 3.5 | 18 |
| sense quick | 3.3 | 3 |
| sense settle | 3.2 | 3 |
| sense carry (16 samples) | 1.7 | 16 |
| sense noise | 1.5 | 12 |
| ota_core core_loop | 1.1 | 3 |
| sense power | 1.0 | 3 |
| tests | 0.0 | 3 |
| all ngspice processes | 158.6 | 242 |

Before the ICMFB the CI run of 75b426d took 985 s and 119.7 CPU minutes (117.2 in ngspice); the ICMFB's devices
and the clock-source capacitors that let the solver see every clock corner (design notes, "Steps after a clock
edge") cost most of the difference, and a trial run of the same circuit on d154ac2 took 1296 s and 147.7 CPU
minutes (103.8 in the trim Monte Carlo), so the CPU time of the same decks varies by about a tenth between runs
on this machine.

The logic bench (Icarus) and the flow bench (OpenROAD) run no ngspice and are in the total only.

The same run on a fresh clone of c744617, which changes only the documents, gave every value of `values.csv`
identically and passed (SIGNOFF PASS for both) in 1276 s and 150.5 CPU minutes (147.4 in ngspice).

The same run on a fresh clone of 588b6d2, which also changes only the documents, gave the worst figure of every
row of the results table identically, with no repeated deck, and passed (SIGNOFF PASS for both), but it missed
both time aims: 2274 s of wall time against 30 minutes and 266.2 CPU minutes against 200 (261.3 in ngspice).
Every bench took 1.6 to 2 times the ngspice CPU minutes of the table above: trim 187.5, startup 12.6, loop 9.3,
chain 9.0, cm 8.4, faults 8.3, quick 6.6, settle 5.3, model 5.0, carry 3.2, noise 2.9, ota_core core_loop 1.6
and power 1.6. The machine of that run (8 cores of an Intel Xeon at 2.00 GHz) is slower: the quick bench at tt,
run alone on it while idle, took 2.0 CPU minutes against 1.1 a corner in the run of a2e54ec. On such a machine
the trim Monte Carlo has to become cheaper before CI fits 200 CPU minutes; this is not done yet.

## Model, logic and flow

`rtl/sense_model.sv` is a real-number model of the sensor, the charge amplifier cycle by cycle, the gain and
trim arrays and the comparator. The model bench (`scripts/model.py`) takes the core's gain against output
swing, its settling, the front end's 0 G offset and the ICMFB amplifier's gain from block runs at the corner,
and the capacitors from the netlist at the corner's MIM parameter, then compares the model's ±5 G sensitivity
with the whole circuit's at the same corner. The logic bench (`scripts/logic.py`) runs trim_ctrl around the
model in Icarus over 41 imbalances across ±100 fF and five comparator offsets across ±15 mV, with and without
noise, and a reset test from unknown and random states. `scripts/flow.py` runs the kit's stock OpenROAD flow on
trim_ctrl (`flow/trim_ctrl`) and times the routed design at the slow and fast corners with 5 % derates. The
datasheet is `doc/datasheet.rst`; `make plots` redraws its curves.

Outside CI, `make calibration` runs the full calibration record on the model (200 parts over the imbalance
range), `make crossings` the crossings of the corners (`CROSSING_JOBS=N` sets how many run at once), and
`make robustness` the campaign of over 200 transient decks that counts those that stop with "timestep too
small" (design notes, entry "Stopped transients").

## Drawn core

The OTA with its CMFB (ota_core) is drawn by `layout/ota_core.tcl` from the kit's Magic device generators.
`make layout` writes `build/layout/ota_core.gds`, and `make png` redraws the picture below from it. The input
pair is interdigitated in common centroid with a dummy at each end, the units of every mirror pair alternate,
the CMFB's capacitors and switches are mirrored about the vertical axis, and every row of devices has its own
substrate or n-well tie ring. `signoff/ota_core.toml` signs the core off, and `signoff/sense.toml` simulates
its extracted netlist in every bench of the macro.

![ota_core layout](doc/ota_core.png)

Its size, DRC and LVS results, extracted wiring capacitance and loop margins from the CI run of 75b426d
(`signoff run signoff/ota_core.toml`, SIGNOFF PASS) are in the datasheet's Layout section. The planted
layout fault (`tests/faults/swapped_cascode_gates.patch`) is caught by LVS.

The benches simulate the project's own extraction of the core (`make layout` writes
`build/layout/ota_core.spice`): Magic's netlist of the layout (`layout/extract.tcl`) with the fingers of each
device joined into one instance by `scripts/extracted.py`, which signoff matches against the schematic. Magic
finds 202 fingers, which join into 55 devices once the four dummies are left out (design notes, "Fingers of the
drawn core simulated one by one").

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
