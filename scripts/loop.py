import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import chain
import post
from sense import held, measure, netlist, runs

PARAMS = ".param accel=0 imbalance=0 trim=64 swap=0"
BOOSTERS = {"n": "gcn", "p": "gcp"}     # NMOS cascode gate nets that the boosters drive
CORE_INCLUDE = ".include cells/ota_core.spice\n"
STATES = {"z": 0, "p5": 5, "m5": -5}


# Each booster's loop is broken in a copy of the cells' netlist, so the cells themselves carry no bench element.
def broken_cells(text):
    for side, net in BOOSTERS.items():
        text = netlist.break_net(text, net, f"booster_drive_{side}", f"booster_load_{side}")
    return text


def own_core(template, cells):
    """The deck without its own copy of ota_core where the cells' netlist brings one, as a drawn core's does."""
    if re.search(r"^\.subckt\s+ota_core\s", cells, re.M | re.I):
        if CORE_INCLUDE not in template:
            raise ValueError("loop deck lacks its ota_core include")
        return template.replace(CORE_INCLUDE, "")
    return template


def state_deck(template, accel):
    if template.count(PARAMS) != 1:
        raise ValueError(f"loop deck lacks the line '{PARAMS}'")
    return template.replace(PARAMS, PARAMS.replace("accel=0", f"accel={accel}"))


def state_run(name, accel, template, static, header, cells, directory):
    transient = runs.compose(state_deck(template, accel), header, cells)
    phases = post.LOOP_STATES[name]
    _, states = held.settled_states(transient, directory, name, phases)
    values = {}
    for phase in phases:
        values.update(held.transient_figures(states[phase], phase))
        deck = held.held_deck(transient, static, states[phase], phase, directory / name)
        log = held.run_held(deck, directory, f"{name}_{phase}")
        values.update(measure.read_values(log, [f"{node}_op_{phase}" for node in ("cm", "g", "vout")]))
    return values


def main():
    directory, header, cells, vdd = runs.command_settings()
    text = Path(cells).read_text()
    copy = directory / "cells_loop.spice"
    copy.write_text(broken_cells(text))
    template = own_core(Path("benches/loop.spice").read_text(), text)
    template = chain.with_start(template, chain.cmctl_level(header, cells, directory, "cmctl_level"))
    static = Path("benches/loop_static.spice").read_text()

    # the three states run at once, each in its own folders and ngspice processes
    with ThreadPoolExecutor(max_workers=len(STATES)) as pool:
        futures = {name: pool.submit(state_run, name, accel, template, static, header, str(copy), directory)
                   for name, accel in STATES.items()}
        values = {name: future.result() for name, future in futures.items()}
    folders = {name: directory / name for name in STATES}
    for name, value in post.loop(values, folders).items():
        print(f"{name} = {value:.6g}")
    print(f"repeated_decks = {len(runs.repeated)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"loop: {error}")
