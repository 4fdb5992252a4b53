import argparse
import math
import os
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import chain
import clocks
import noise
from sense import measure, runs

CYCLES = 18
BEFORE = 0                  # code 64, before start
FIRST = 8                   # N1 held, swap low
SECOND = 16                 # N2 held, swap high
AFTER = (17,)               # final code
DECISIONS = list(range(1, 8)) + list(range(9, 16))
IMBALANCE_LINE = ".param accel=0 imbalance=100f"
NOISE_LINE = "vnoise sp_sensor sp dc 0"
START_INCLUDE = ".include benches/start.spice"
START_PARAM = re.compile(r"^\.param cmctl_start=.*$", re.M)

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


def noise_source(seed, level, label):
    """The stator noise of one deck as a PWL source with 2 ns edges.

    A fresh level starts 50 ns before each decision cycle, inside the P2-to-P1 gap, and another at 3.1 us into
    the cycle, inside the P1-to-P2 gap; the level returns to zero before each hold cycle."""
    times = clocks.timing()[1]
    period, edge = times["period"], times["edge"]
    draws = random.Random(f"{seed}-{label}")
    changes = []
    for cycle in DECISIONS:
        changes.append((cycle * period - 50e-9, level * draws.gauss(0, 1)))
        changes.append((cycle * period + 3.1e-6, level * draws.gauss(0, 1)))
        if cycle + 1 not in DECISIONS:
            changes.append(((cycle + 1) * period - 50e-9, 0.0))
    corners, previous = ["0 0"], 0.0
    for time, value in changes:
        corners.append(f"{time:.12g} {previous:.6g} {time + edge:.12g} {value:.6g}")
        previous = value
    return f"{NOISE_LINE} pwl({' '.join(corners)})"


def start_lines(level):
    """The deck's start include with cmctl at a given level in place of the plain decks' line through the corners.

    Cycle 0 reads the offset before trim, so cmctl must start where it settles: the line is 0.17 V off at
    ff, 85 C, 1.08 V, and cycle 0 read 10 mV there against 40 mV in cycle 1 at the same code."""
    text, count = START_PARAM.subn(f".param cmctl_start={level:.6g}", Path("benches/start.spice").read_text())
    if count != 1:
        raise ValueError("start include has no single cmctl start line")
    return text


def noise_sigma(header, netlist, directory, cmctl):
    """Per-decision noise at the output (the amplifier's sample noise and the track-and-hold's, in power), and
    the corner's MIM ratio as the amplifier's deck computed it."""
    values = noise.amplifier_noise(header, netlist, directory / "noise_amplifier", cmctl)
    amplifier_v = measure.sample_noise_v(values["p1_rms_at_g"], values["beta_p2"], values["p2_rms_out"])
    comparator = runs.compose(Path("benches/comparator_noise.spice").read_text(), header, netlist)
    comparator_v = measure.read_values(runs.run(comparator, directory, "noise_comparator"), ["comparator_rms"])["comparator_rms"]
    print(f"noise_amplifier_mv = {1000 * amplifier_v:.6g}")
    print(f"noise_comparator_mv = {1000 * comparator_v:.6g}")
    return math.hypot(amplifier_v, comparator_v), values["corner_mim"]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--carry", action="store_true", help="also run the imbalance half a code past a carry")
    options = parser.parse_args(argv)
    directory, header, netlist, vdd = runs.command_settings()
    seed = int(os.environ["SIGNOFF_SEED"])
    template = Path("benches/trim.spice").read_text().replace("$ROOT", str(Path.cwd()))
    for line in (IMBALANCE_LINE, NOISE_LINE, START_INCLUDE):
        if template.count(line + "\n") != 1:
            raise ValueError(f"trim deck has no single line '{line}' to set")
    cmctl = chain.cmctl_level(header, netlist, directory, "cmctl_level")
    template = template.replace(START_INCLUDE + "\n", start_lines(cmctl))

    sigma, mim = noise_sigma(header, netlist, directory, cmctl)
    names = [f"{kind}_c{cycle}" for kind in ("vout", "code", "swap") for cycle in range(CYCLES)]
    names += ["corner_code", "corner_mim"]

    def trim_run(label, imbalance, level):
        body = template.replace(IMBALANCE_LINE + "\n", f".param accel=0 imbalance={imbalance:.6g}\n")
        body = body.replace(NOISE_LINE + "\n", noise_source(seed, level, label) + "\n")
        return measure.read_values(runs.run(runs.compose(body, header, netlist), directory, f"trim_{label}"), names)

    # the stator level that gives sigma at the output, set from the nominal C_A; the sample's own C_A follows
    level = sigma * measure.feedback_cap(16) / (math.sqrt(2) * measure.plate_caps(0.0)[0])
    print(f"noise_out_mv = {1000 * sigma:.6g}")
    imbalances = {"pos": 100e-15, "neg": -100e-15}
    if options.carry:
        carry = carry_for(seed)
        imbalances["carry"] = (CARRIES[carry] - 64) * measure.TRIM_UNIT * mim
        print(f"carry = {carry}")
    with ThreadPoolExecutor(max_workers=len(imbalances)) as pool:
        futures = {label: pool.submit(trim_run, label, imbalance, level) for label, imbalance in imbalances.items()}
        results = {label: future.result() for label, future in futures.items()}
    if any(not math.isclose(values["corner_mim"], mim, rel_tol=1e-9) for values in results.values()):
        raise ValueError("the trim decks and the amplifier's deck compute different MIM ratios")

    # slope at 0 G from the two imbalances before the searches, against the plates' own slope
    slope = ((results["pos"][f"vout_c{BEFORE}"] - results["neg"][f"vout_c{BEFORE}"]) / 200e-15
             * measure.plate_slope_f_per_g())
    print(f"slope_mv_per_g = {1000 * slope:.6g}")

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
        main(sys.argv[1:])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
