import math
import os
import sys
from pathlib import Path

from sense import measure

ACCELS = {"m5": -5.0, "z": 0.0, "p5": 5.0}
VCM_SHARE = 0.35
STARTUP_CYCLES = 25
CLOCK_HZ = 160e3


def quick(values, vdd):
    vout = {ACCELS[label]: values[f"vout_{label}"] for label in ACCELS}
    code, mim = corner_code(values), values["corner_mim"]
    lsb = vdd * measure.TRIM_UNIT * mim / measure.feedback_cap(code, mim)
    kick = measure.worst(values[f"kick_{label}"] for label in ACCELS)
    shift = measure.worst(values[f"sum_shift_{label}"] for label in ACCELS)
    return {
        "gain_code": code,
        "transfer_err_pct": measure.transfer_error_pct(vout, vdd, code, mim),
        "sens_mv_v_g": measure.sensitivity(vout[-5.0], vout[5.0], vdd),
        "kick_lsb": abs(kick) / lsb,
        "sum_shift_mv": 1000 * abs(shift),
    }


def corner_code(values):
    code = round(values["corner_code"])
    if abs(values["corner_code"] - code) > 1e-6:
        raise ValueError(f"gain code reads {values['corner_code']}, not a code")
    return code


def common_mode(values, vdd):
    levels = [values[f"cm_{phase}_{label}"] for phase in ("p1", "p2") for label in ACCELS]
    return {"error_mv": measure.cm_error_mv(levels, VCM_SHARE * vdd)}


def power(values, vdd):
    return {"supply_uw": 1e6 * abs(values["supply_current"]) * values["supply_voltage"]}


def settle(values, vdd):
    pairs = [(values[f"vend_{label}"], values[f"vfinal_{label}"]) for label in ("m5", "p5")]
    return {"error_pct": abs(measure.settle_error_pct(pairs))}


def startup(values, vdd):
    levels = [values[f"cm_c{cycle}"] for cycle in range(STARTUP_CYCLES)]
    return {"cycles": measure.startup_cycles(levels, VCM_SHARE * vdd),
            "sum_shift_last_mv": 1000 * abs(values[f"sum_shift_c{STARTUP_CYCLES - 1}"])}


def injection_margin(directory, stem, columns, combine, lowest=0.0):
    """Phase margin and unity-gain frequency at one break, from its voltage and its current injection.

    combine turns a row's vectors into the drive-side voltage, the load-side voltage and the probe current;
    rows below the frequency lowest are left out."""
    runs = {injection: measure.read_wrdata((directory / f"{stem}_{injection}.txt").read_text(), columns)
            for injection in ("v", "i")}
    freqs = [row[0] for row in runs["v"]]
    if freqs != [row[0] for row in runs["i"]]:
        raise ValueError(f"{stem}: the two injections ran at different frequencies")
    tv, ti, kept = [], [], []
    for (freq, v), (_, i) in zip(runs["v"], runs["i"]):
        if freq < lowest:
            continue
        kept.append(freq)
        drive, load, _ = combine(v)
        _, _, probe = combine(i)
        tv.append(-drive / load)
        ti.append(-probe / (probe + 1))
    return measure.phase_margin(kept, measure.middlebrook(tv, ti))


def mode_combine(mode):
    """Differential or common-mode sums of the two sides' vectors."""
    sign = -1 if mode == "dm" else 1

    def combine(vectors):
        xp, xn, yp, yn, ip, i_n = vectors
        return xp + sign * xn, yp + sign * yn, (ip + sign * i_n) / 2
    return combine


# In P2 the ICMFB's sense node and SUM float on capacitors, so below about 1 kHz the held deck's return on that
# loop is set by the leakage and the 100 Gohm shunts that fix those nodes' DC levels (a phase lead of 74 deg at
# tt and 106 deg at fast at 100 Hz), not by the loop, which in the circuit lasts one 3 us P2. That loop is read
# from 5 kHz up.
BREAKS = [   # label, file stem, columns, combine, worst figure, lowest frequency read
    ("dm", "dm", 6, mode_combine("dm"), "pm_deg", 0.0),
    ("cm", "cm", 6, mode_combine("cm"), "cm_pm_deg", 0.0),
    ("booster_n", "bn", 3, tuple, "booster_pm_deg", 0.0),
    ("booster_p", "bp", 3, tuple, "booster_pm_deg", 0.0),
    ("icmfb", "icm", 3, tuple, "icmfb_pm_deg", 5e3),
]
LOOP_STATES = {"z": ("p1", "p2"), "p5": ("p2",), "m5": ("p2",)}
LOOP_SUFFIX = {"z": "", "p5": "_p5", "m5": "_m5"}


def loop_names(state):
    """Values that the loop deck of a state prints: settled and held levels for each phase it runs."""
    return [f"{node}_{kind}_{phase}" for node in ("cm", "g", "vout") for kind in ("op", "tran")
            for phase in LOOP_STATES[state]]


def loop(values, folders):
    """Margins of every loop in every state that was run, and the worst of each kind."""
    figures = {}
    worst = {"pm_deg": [], "cm_pm_deg": [], "booster_pm_deg": [], "icmfb_pm_deg": []}
    for state, phases in LOOP_STATES.items():
        for phase in phases:
            for label, stem, columns, combine, name, lowest in BREAKS:
                margin, unity = injection_margin(folders[state], f"loop_{phase}_{stem}", columns, combine, lowest)
                figures[f"{label}_pm_{phase}{LOOP_SUFFIX[state]}"] = margin
                figures[f"{label}_ugf_mhz_{phase}{LOOP_SUFFIX[state]}"] = unity / 1e6
                worst[name].append(margin)
    for name, margins in worst.items():
        figures[name] = min(margins)
    figures["op_shift_mv"] = max(op_shift_mv(values[state], LOOP_STATES[state]) for state in LOOP_STATES)
    figures["vout_shift_mv"] = 1000 * max(abs(values[state][f"vout_op_{phase}"] - values[state][f"vout_tran_{phase}"])
                                          for state in LOOP_STATES for phase in LOOP_STATES[state])
    return figures


def op_shift_mv(values, phases=("p1", "p2")):
    """Largest distance of the held operating point's output CM and G from the settled transient."""
    shifts = [values[f"{node}_op_{phase}"] - values[f"{node}_tran_{phase}"] for node in ("cm", "g") for phase in phases]
    return 1000 * abs(measure.worst(shifts))


NOISE_PARTS = 8


def noise(values, vdd, directory):
    code, mim = corner_code(values), values["corner_mim"]
    slope = measure.zero_g_slope(vdd, code, mim)
    beta = values["beta_p2"]
    figures = {
        "density_ug": measure.noise_density_ug(values["p1_rms_at_g"], beta, values["p2_rms_out"], slope, CLOCK_HZ),
        "gain_code": code,
        "beta": beta,
        "op_shift_mv": op_shift_mv(values),
    }
    parts = {}
    for phase, total in (("p1", values["p1_rms_at_g"]), ("p2", values["p2_rms_out"])):
        vectors = measure.read_noise_summary((directory / f"noise_{phase}.raw").read_text())
        parts[phase] = measure.device_noise(vectors, total)
        figures[f"parts_{phase}_pct"] = 100 * math.sqrt(sum(parts[phase].values())) / total
    densities = measure.noise_parts_ug(parts["p1"], beta, parts["p2"], slope, CLOCK_HZ)
    for device, density in sorted(densities.items(), key=lambda item: -item[1])[:NOISE_PARTS]:
        figures[f"part_{device.replace('.', '_')}_ug"] = density
    return figures


TRIM_CODES = (0, 31, 32, 63, 64, 95, 96, 127)
UNIT_TOLERANCE = 0.2


def carry(values, vdd):
    charges = {code: values[f"charge_c{code}"] for code in TRIM_CODES}
    steps = measure.carry_steps(charges)
    # The MIM corners move the unit by 10 %; a unit further off means the deck read the wrong window or unit.
    unit = measure.trim_lsb(charges) / vdd
    if abs(unit / measure.TRIM_UNIT - 1) > UNIT_TOLERANCE:
        raise ValueError(f"mean step is {unit * 1e15:.3f} fF times vdd, not a trim unit")
    figures = {f"step_{low}_{high}_lsb": step for (low, high), step in steps.items()}
    figures["worst_step_lsb"] = measure.worst_step(steps.values())
    figures["unit_ff"] = 1e15 * unit
    return figures


BENCHES = {
    "quick": (quick, [f"{kind}_{label}" for kind in ("vout", "kick", "sum_shift") for label in ACCELS]
              + ["corner_code", "corner_mim"]),
    "cm": (common_mode, [f"cm_{phase}_{label}" for phase in ("p1", "p2") for label in ACCELS]),
    "power": (power, ["supply_current", "supply_voltage"]),
    "settle": (settle, [f"{kind}_{label}" for kind in ("vend", "vfinal") for label in ("m5", "p5")]),
    "startup": (startup, [f"{kind}_c{cycle}" for kind in ("cm", "sum_shift") for cycle in range(STARTUP_CYCLES)]),
    "carry": (carry, [f"charge_c{code}" for code in TRIM_CODES]),
}


def figures(bench, log, vdd):
    """A bench's figures from the log of its deck."""
    compute, names = BENCHES[bench]
    return compute(measure.read_values(log.read_text(), names), vdd)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    for name, value in figures(argv[1], log, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
