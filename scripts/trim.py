"""Command bench: one Monte Carlo sample of the offset trim at 0 G, at +100 fF, at -100 fF and at one carry.

Short .noise runs of the amplifier and the comparator's track-and-hold size the noise that each decision sees;
each imbalance then runs the trim deck, in which the controller runs in ngspice. The three trim decks run at
once, each in its own folder and ngspice process, so a sample ends in the time of one. Every deck shares the
sample's header, so their mismatch draw is the same."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import noise
from sense import measure, runs

CYCLES = 20
BEFORE = 2                  # code 64, before start
FIRST = 10                  # N1 held, swap low
SECOND = 18                 # N2 held, swap high
AFTER = (19,)               # final code
IMBALANCE_LINE = ".param accel=0 imbalance=100f noise_level=0"

# Imbalances that put the searches' balance half a code past a carry, in units at the corner's MIM ratio
CARRIES = {"63/64": 63.5, "31/32": 31.5, "95/96": 95.5}


def search(values, vdd):
    codes = {cycle: measure.settled_code(values[f"code_c{cycle}"]) for cycle in (FIRST, SECOND, AFTER[0])}
    swaps = {cycle: values[f"swap_c{cycle}"] > vdd / 2 for cycle in (FIRST, SECOND, AFTER[0])}
    if swaps[FIRST] or not swaps[SECOND] or swaps[AFTER[0]]:
        raise ValueError("swap is not low, high, low at the first hold, second hold and the final code")
    first, second, final = codes[FIRST], codes[SECOND], codes[AFTER[0]]
    if final != measure.rounded_mean(first, second):
        raise ValueError(f"final code {final} is not the rounded mean of {first} and {second}")
    return first, second, final


def carry_for(seed):
    """The carry that a sample runs, picked by its seed."""
    return list(CARRIES)[seed % len(CARRIES)]


def noise_sigma(header, netlist, directory):
    """Per-decision noise at the output (the amplifier's sample noise and the track-and-hold's, in power), and
    the corner's MIM ratio as the amplifier's deck computed it."""
    values = noise.amplifier_noise(header, netlist, directory / "noise_amplifier")
    amplifier_v = measure.sample_noise_v(values["p1_rms_at_g"], values["beta_p2"], values["p2_rms_out"])
    comparator = runs.compose(Path("benches/comparator_noise.spice").read_text(), header, netlist)
    comparator_v = measure.read_values(runs.run(comparator, directory, "noise_comparator"), ["comparator_rms"])["comparator_rms"]
    print(f"noise_amplifier_mv = {1000 * amplifier_v:.6g}")
    print(f"noise_comparator_mv = {1000 * comparator_v:.6g}")
    return math.hypot(amplifier_v, comparator_v), values["corner_mim"]


def main():
    directory, header, netlist, vdd = runs.command_settings()
    seed = int(os.environ["SIGNOFF_SEED"])
    template = Path("benches/trim.spice").read_text().replace("$ROOT", str(Path.cwd()))
    if IMBALANCE_LINE not in template:
        raise ValueError("trim deck has no imbalance line to set")

    sigma, mim = noise_sigma(header, netlist, directory)
    names = [f"{kind}_c{cycle}" for kind in ("vout", "code", "swap") for cycle in range(CYCLES)]
    names += ["corner_code", "corner_mim"]

    def trim_run(label, imbalance, level):
        body = template.replace(IMBALANCE_LINE, f".param accel=0 imbalance={imbalance:.6g} noise_level={level:.6g}")
        return measure.read_values(runs.run_with_repeat(runs.compose(body, header, netlist), directory, f"trim_{label}"), names)

    # the stator level that gives sigma at the output, set from the nominal C_A; the sample's own C_A follows
    level = sigma * measure.feedback_cap(16) / (math.sqrt(2) * measure.plate_caps(0.0)[0])
    print(f"noise_out_mv = {1000 * sigma:.6g}")
    carry = carry_for(seed)
    imbalances = {"pos": 100e-15, "neg": -100e-15, "carry": (CARRIES[carry] - 64) * measure.TRIM_UNIT * mim}
    with ThreadPoolExecutor(max_workers=len(imbalances)) as pool:
        futures = {label: pool.submit(trim_run, label, imbalance, level) for label, imbalance in imbalances.items()}
        results = {label: future.result() for label, future in futures.items()}
    if any(not math.isclose(values["corner_mim"], mim, rel_tol=1e-9) for values in results.values()):
        raise ValueError("the trim decks and the amplifier's deck compute different MIM ratios")

    # slope at 0 G from the two imbalances before the searches, against the plates' own slope
    slope = ((results["pos"][f"vout_c{BEFORE}"] - results["neg"][f"vout_c{BEFORE}"]) / 200e-15
             * measure.plate_slope_f_per_g())
    print(f"slope_mv_per_g = {1000 * slope:.6g}")
    print(f"carry = {carry}")

    before, after, codes = [], [], []
    for label, values in results.items():
        first, second, final = search(values, vdd)
        offset_before = measure.offset_mg(values[f"vout_c{BEFORE}"], slope)
        offset_after = measure.mean_offset_mg([values[f"vout_c{cycle}"] for cycle in AFTER], slope)
        print(f"first_{label} = {first}")
        print(f"second_{label} = {second}")
        print(f"final_{label} = {final}")
        print(f"offset_before_{label}_mg = {offset_before:.6g}")
        print(f"offset_after_{label}_mg = {offset_after:.6g}")
        if label != "carry":
            before.append(offset_before)
        after.append(offset_after)
        codes += [first, second]

    print(f"offset_before_mg = {abs(measure.worst(before)):.6g}")
    print(f"offset_after_mg = {abs(measure.worst(after)):.6g}")
    print(f"converged = {measure.converged(codes)}")
    print(f"repeated_decks = {len(runs.repeated)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
