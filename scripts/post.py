"""Figures of a bench from the raw values its deck printed in $SIGNOFF_DIR/run.log."""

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
    return {
        "gain_code": code,
        "transfer_err_pct": measure.transfer_error_pct(vout, vdd, code, mim),
        "sens_mv_v_g": measure.sensitivity(vout[-5.0], vout[5.0], vdd),
        "kick_lsb": abs(kick) / lsb,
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
    return {"cycles": measure.startup_cycles(levels, VCM_SHARE * vdd)}


def loop_margin(directory, phase, mode):
    sign = -1 if mode == "dm" else 1
    runs = {}
    for injection in ("v", "i"):
        text = (directory / f"loop_{phase}_{mode}_{injection}.txt").read_text()
        runs[injection] = measure.read_wrdata(text, 6)
    freqs = [row[0] for row in runs["v"]]
    tv, ti = [], []
    for (_, v), (_, i) in zip(runs["v"], runs["i"]):
        xp, xn, yp, yn, ip, i_n = (v[k] for k in range(6))
        tv.append(-(xp + sign * xn) / (yp + sign * yn))
        probe = (i[4] + sign * i[5]) / 2
        ti.append(-probe / (probe + 1))
    return measure.phase_margin(freqs, measure.middlebrook(tv, ti))


def loop(values, vdd, directory):
    figures = {}
    for mode, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
        margins = {phase: loop_margin(directory, phase, mode) for phase in ("p1", "p2")}
        for phase, (margin, unity) in margins.items():
            figures[f"{mode}_pm_{phase}"] = margin
            figures[f"{mode}_ugf_mhz_{phase}"] = unity / 1e6
        figures[name] = min(margin for margin, _ in margins.values())
    figures["op_shift_mv"] = op_shift_mv(values)
    return figures


def op_shift_mv(values):
    """Largest distance of the held operating point's output CM and G from the settled transient."""
    shifts = [values[f"{node}_op_{phase}"] - values[f"{node}_tran_{phase}"] for node in ("cm", "g") for phase in ("p1", "p2")]
    return 1000 * abs(measure.worst(shifts))


def noise(values, vdd):
    return {
        "density_ug": measure.noise_density_ug(
            values["p1_rms_at_g"], values["beta_p2"], values["p2_rms_out"], small_signal_gain(vdd), CLOCK_HZ),
        "beta": values["beta_p2"],
        "op_shift_mv": op_shift_mv(values),
    }


def small_signal_gain(vdd, gain_code=16):
    """Output volts per G at 0 G."""
    step = 0.01
    return (measure.ideal_vout(step, vdd, gain_code) - measure.ideal_vout(-step, vdd, gain_code)) / (2 * step)


OPERATING_POINT = [f"{node}_{kind}_{phase}" for node in ("cm", "g") for kind in ("op", "tran") for phase in ("p1", "p2")]

BENCHES = {
    "quick": (quick, [f"{kind}_{label}" for kind in ("vout", "kick") for label in ACCELS] + ["corner_code", "corner_mim"]),
    "cm": (common_mode, [f"cm_{phase}_{label}" for phase in ("p1", "p2") for label in ACCELS]),
    "power": (power, ["supply_current", "supply_voltage"]),
    "settle": (settle, [f"{kind}_{label}" for kind in ("vend", "vfinal") for label in ("m5", "p5")]),
    "loop": (loop, OPERATING_POINT),
    "noise": (noise, OPERATING_POINT + ["p1_rms_at_g", "p2_rms_out", "beta_p2"]),
    "startup": (startup, [f"cm_c{cycle}" for cycle in range(STARTUP_CYCLES)]),
}


NEEDS_FILES = (loop,)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    compute, names = BENCHES[argv[1]]
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    values = measure.read_values(log.read_text(), names)
    vdd = float(os.environ["SIGNOFF_VDD"])
    if compute in NEEDS_FILES:
        figures = compute(values, vdd, log.parent)
    else:
        figures = compute(values, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
