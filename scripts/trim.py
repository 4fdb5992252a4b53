"""Command bench: one Monte Carlo sample of the offset trim at 0 G, for a sensor imbalance of each sign.

The sample's sensitivity comes from the quick deck at -5 and +5 G; each imbalance then runs the trim deck, in
which the controller runs in ngspice. Both decks share the sample's header, so their mismatch draw is the same."""

import sys
from pathlib import Path

from sense import measure, runs

IMBALANCES = {"pos": "100f", "neg": "-100f"}
CYCLES = 50
BEFORE = range(2, 18)       # code 64, before start
FIRST = 25                  # N1 held, swap low
SECOND = 33                 # N2 held, swap high
AFTER = range(34, 50)       # final code


def search(values, vdd):
    codes = {cycle: measure.settled_code(values[f"code_c{cycle}"]) for cycle in (FIRST, SECOND, AFTER[0])}
    swaps = {cycle: values[f"swap_c{cycle}"] > vdd / 2 for cycle in (FIRST, SECOND, AFTER[0])}
    if swaps[FIRST] or not swaps[SECOND] or swaps[AFTER[0]]:
        raise ValueError("swap is not low, high, low at the first hold, second hold and the final code")
    first, second, final = codes[FIRST], codes[SECOND], codes[AFTER[0]]
    if final != measure.rounded_mean(first, second):
        raise ValueError(f"final code {final} is not the rounded mean of {first} and {second}")
    return first, second, final


def main():
    directory, header, netlist, vdd = runs.command_settings()
    root = str(Path.cwd())

    quick_deck = runs.compose(Path("benches/quick.spice").read_text(), header, netlist)
    quick = runs.run_with_fallback(quick_deck, directory, "sensitivity")
    ends = measure.read_values(quick, ["vout_m5", "vout_p5"])
    sens = (ends["vout_p5"] - ends["vout_m5"]) / 10
    print(f"sens_v_per_g = {sens:.6g}")

    template = Path("benches/trim.spice").read_text().replace("$ROOT", root)
    if ".param accel=0 imbalance=100f gain=16" not in template:
        raise ValueError("trim deck has no imbalance line to set")
    before, after, codes = [], [], []
    names = [f"{kind}_c{cycle}" for kind in ("vout", "code", "swap") for cycle in range(CYCLES)]
    for label, imbalance in IMBALANCES.items():
        body = template.replace(".param accel=0 imbalance=100f gain=16", f".param accel=0 imbalance={imbalance} gain=16")
        trim_deck = runs.compose(body, header, netlist)
        values = measure.read_values(runs.run_with_fallback(trim_deck, directory, f"trim_{label}"), names)
        first, second, final = search(values, vdd)
        offset_before = measure.mean_offset_mg([values[f"vout_c{c}"] for c in BEFORE], sens)
        offset_after = measure.mean_offset_mg([values[f"vout_c{c}"] for c in AFTER], sens)
        print(f"first_{label} = {first}")
        print(f"second_{label} = {second}")
        print(f"final_{label} = {final}")
        print(f"offset_before_{label}_mg = {offset_before:.6g}")
        print(f"offset_after_{label}_mg = {offset_after:.6g}")
        before.append(offset_before)
        after.append(offset_after)
        codes += [first, second]

    print(f"offset_before_mg = {abs(measure.worst(before)):.6g}")
    print(f"offset_after_mg = {abs(measure.worst(after)):.6g}")
    print(f"converged = {measure.converged(codes)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
