import math
import re
import subprocess
import sys
from pathlib import Path

import chain
from sense import measure, modelling, runs

POINTS = 41
NOISE_CYCLES = 1000
SHARE_OF_SUPPLY = 0.268                  # full-scale differential output over Vdd
TRANSFER_NS = 2994.0                     # DRV rise to the falling edge of P2
GATE_CAP = 0.4e-12                       # input pair gate in P2, estimated from its 80 um by 1 um
PAD = 0.5e-12                            # stator pad of the sensor bench
TAIL_US = [0.45, 0.5, 0.55, 0.6, 0.7, 0.8]    # P2 rises at 0.402 us in the p2_step deck
TAIL_FLOOR = 3e-4                        # share of the final value below which the drift after P2 dominates
CODE_LINE = re.compile(r"^\.param gain=16$", re.M)


def core_gain(header, netlist, directory):
    deck = runs.compose(Path("benches/core_gain.spice").read_text(), header, netlist)
    names = [f"gain_db_{label}" for _, plus, minus in modelling.GAIN_SHARES for label in {plus, minus}]
    values = measure.read_values(runs.run(deck, directory, "core_gain"), names + ["cmctl_z"])
    return modelling.gain_table(values), values["cmctl_z"]


def icmfb_block(header, netlist, directory):
    """The ICMFB amplifier's DC gain at its reference level, and its own supply power in uW."""
    deck = runs.compose(Path("benches/icmfb_gain.spice").read_text(), header, netlist)
    values = measure.read_values(runs.run(deck, directory, "icmfb_gain"), ["icmfb_gain_db", "icmfb_supply_uw"])
    return 10 ** (values["icmfb_gain_db"] / 20), values["icmfb_supply_uw"]


def p2_step(header, netlist, directory, code, cmctl):
    body, codes = CODE_LINE.subn(f".param gain={code}", Path("benches/p2_step.spice").read_text())
    if codes != 1:
        raise ValueError("p2_step deck has no single gain line to set")
    body = chain.with_start(body, cmctl)
    log = runs.run(runs.compose(body, header, netlist), directory, "p2_step")
    names = [f"{kind}_{label}" for label in ("z", "p5")
             for kind in ["vreset", "vreleased", "vend", "vfinal"] + [f"vtail{k + 1}" for k in range(len(TAIL_US))]]
    return measure.read_values(log, names)


def run_model(parameters, code, noise_rms, directory):
    folder = directory / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in sorted(parameters.items())))
    image = folder / "sense_model_run.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "sense_model_run", "-o", str(image),
                       f"-DMODEL_PARAMETERS={modelling.parameter_list(parameters)}",
                       f"-Psense_model_run.POINTS={POINTS}", f"-Psense_model_run.GAIN_CODE={code}",
                       f"-Psense_model_run.NOISE_CYCLES={NOISE_CYCLES}", f"-Psense_model_run.NOISE_RMS={noise_rms:.9g}",
                       "rtl/sense_model.sv", "rtl/sense_model_run.sv"]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError(f"model does not compile cleanly, see {folder / 'compile.log'}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(f"model run stopped early, see {folder / 'run.log'}")
    return result.stdout


def main():
    directory, header, netlist, vdd = runs.command_settings()
    temp = float(re.search(r"^\.temp\s+(\S+)", header, re.M).group(1))

    # CORNER CODE AND MIM
    code = chain.computed_code(header, netlist, directory)
    corner = runs.run(runs.compose(Path("benches/corner_code.spice").read_text(), header, netlist),
                      directory, "corner_mim")
    mim_ratio = measure.read_values(corner, ["corner_mim"])["corner_mim"]

    # BLOCK RUNS
    caps = modelling.summing_node_caps(Path(netlist).read_text(), mim_ratio * modelling.MIM_AREA_TYPICAL, temp)
    gains, cmctl = core_gain(header, netlist, directory)
    icm_gain, icm_power = icmfb_block(header, netlist, directory)
    step = p2_step(header, netlist, directory, code, cmctl)
    final = step["vfinal_p5"]
    tail = [(at * 1e-6, step[f"vtail{k + 1}_p5"]) for k, at in enumerate(TAIL_US)]
    tau = modelling.tail_tau(final, tail, TAIL_FLOOR * abs(final))
    feedback = caps["C_FIXED"] + code * caps["C_GAIN_UNIT"]
    settle_share = math.exp(-TRANSFER_NS * 1e-9 / tau)

    # MODEL PARAMETERS
    parameters = dict(caps)
    parameters.update(gains)
    parameters.update({
        "VDD": vdd,
        "TRANSFER_NS": TRANSFER_NS,
        "C_GATE": GATE_CAP,
        "SWING": SHARE_OF_SUPPLY * vdd,
        "SETTLE_TAU_NS": tau * 1e9,
        "ICMFB_GAIN": icm_gain,
        "OUTPUT_OFFSET": step["vreset_z"],
        "OFFSET_CHARGE": feedback * (step["vend_z"] - step["vreset_z"]) / (1 - settle_share),
    })
    total = (measure.plate_caps(0.0)[0] + PAD + caps["C_WIRE"] + caps["C_REF"] + caps["C_FIXED"] + 31 * caps["C_GAIN_UNIT"]
             + caps["C_DS"] * GATE_CAP / (caps["C_DS"] + GATE_CAP) + modelling.TRIM_UNITS_ON_SUM * caps["C_TRIM_UNIT"]
             + caps["C_CORRECTION"] + caps["C_SENSE"])
    noise_rms = modelling.kt_over_c_noise(temp, caps["C_DS"] + GATE_CAP, feedback / total)

    # MODEL
    text = run_model(parameters, code, noise_rms, directory)
    points = modelling.read_points(text, POINTS)
    noise = measure.read_values(text, ["noise_rms_v"])["noise_rms_v"]
    by_accel = {round(accel, 9): vout for accel, _, vout in points}
    if -5.0 not in by_accel or 5.0 not in by_accel or 0.0 not in by_accel:
        raise ValueError("model sweep lacks -5, 0 or +5 G")
    sens_model = measure.sensitivity(by_accel[-5.0], by_accel[5.0], vdd)
    nonlinearity = modelling.nonlinearity_pct([(difference, vout) for _, difference, vout in points])

    # WHOLE CIRCUIT
    secant = chain.Secant(directory, netlist)
    secant.levels[header] = cmctl
    sens_circuit = secant.sensitivity(header, vdd, code, "circuit")

    print(f"gain_code = {code}")
    print(f"mim_ratio = {mim_ratio:.6g}")
    print(f"feedback_pf = {feedback * 1e12:.6g}")
    print(f"gain_db = {gains['GAIN_DB_000']:.6g}")
    print(f"gain_db_full_scale = {gains['GAIN_DB_100']:.6g}")
    print(f"icmfb_gain = {icm_gain:.6g}")
    print(f"icmfb_supply_uw = {icm_power:.6g}")
    print(f"settle_tau_ns = {tau * 1e9:.6g}")
    print(f"sens_model_mv_v_g = {sens_model:.6g}")
    print(f"sens_circuit_mv_v_g = {sens_circuit:.6g}")
    print(f"sens_deviation_pct = {measure.deviation_pct(sens_model, sens_circuit):.6g}")
    print(f"sens_error_pct = {abs(measure.deviation_pct(sens_model, sens_circuit)):.6g}")
    print(f"nonlinearity_pct = {nonlinearity:.6g}")
    print(f"offset_model_mv = {1000 * by_accel[0.0]:.6g}")
    print(f"offset_circuit_mv = {1000 * step['vend_z']:.6g}")
    print(f"injection_mv = {1000 * (step['vreleased_z'] - step['vreset_z']):.6g}")
    print(f"settle_model_pct = {-100 * settle_share:.6g}")
    print(f"settle_circuit_pct = {measure.settle_error_pct([(step['vend_p5'], final)]):.6g}")
    print(f"noise_model_uv = {1e6 * noise:.6g}")
    print(f"repeated_decks = {len(runs.repeated)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, AttributeError) as error:
        sys.exit(f"model: {error}")
