import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import chain
import post
from sense import held, measure, runs

PHASES = ("p1", "p2")
PRINTED = {"p1": ["cm_op_p1", "g_op_p1", "p1_rms_at_g"], "p2": ["cm_op_p2", "g_op_p2", "p2_rms_out", "beta_p2"]}


def amplifier_noise(header, cells, directory, level):
    """Values of the held .noise runs and the transient started with cmctl at level, as the noise figures need
    them; the noise summaries are written beside them, in directory."""
    transient = runs.compose(chain.with_start(Path("benches/noise.spice").read_text(), level), header, cells)
    static = Path("benches/noise_static.spice").read_text()
    log, states = held.settled_states(transient, directory, "noise_settle", PHASES)
    values = measure.read_values(log, ["corner_code", "corner_mim"])

    def phase_run(phase):
        deck = held.held_deck(transient, static, states[phase], phase, directory)
        return measure.read_values(held.run_held(deck, directory, f"noise_{phase}"), PRINTED[phase])

    with ThreadPoolExecutor(max_workers=len(PHASES)) as pool:
        for found in pool.map(phase_run, PHASES):
            values.update(found)
    for phase in PHASES:
        values.update(held.transient_figures(states[phase], phase))
    return values


def main():
    directory, header, cells, vdd = runs.command_settings()
    values = amplifier_noise(header, cells, directory, chain.cmctl_level(header, cells, directory, "cmctl_level"))
    for name, value in post.noise(values, vdd, directory).items():
        print(f"{name} = {value:.6g}")
    print(f"repeated_decks = {len(runs.repeated)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"noise: {error}")
