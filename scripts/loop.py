"""Command bench: margins of the differential, common-mode and gain-booster loops at 0 G and at full scale.

Each gain booster's loop is broken at its output in a copy of the cells' netlist, so the cells themselves
carry no bench element."""

import re
import sys
from pathlib import Path

import post
from sense import measure, netlist, runs

PARAMS = ".param accel=0 imbalance=0 trim=64 swap=0"
PHASES = "set phases = ( 1 2 )"
BOOSTERS = {"n": "gcn", "p": "gcp"}     # NMOS cascode gate nets that the boosters drive
CORE_INCLUDE = ".include cells/ota_core.spice\n"
STATES = {"z": (0, PHASES), "p5": (5, "set phases = ( 2 )"), "m5": (-5, "set phases = ( 2 )")}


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


def state_deck(template, accel, phases):
    for line in (PARAMS, PHASES):
        if template.count(line) != 1:
            raise ValueError(f"loop deck lacks the line '{line}'")
    return template.replace(PARAMS, PARAMS.replace("accel=0", f"accel={accel}")).replace(PHASES, phases)


def main():
    directory, header, cells, vdd = runs.command_settings()
    text = Path(cells).read_text()
    copy = directory / "cells_loop.spice"
    copy.write_text(broken_cells(text))
    template = own_core(Path("benches/loop.spice").read_text(), text)

    values, folders = {}, {}
    for state, (accel, phases) in STATES.items():
        deck = runs.compose(state_deck(template, accel, phases), header, str(copy))
        log = runs.run(deck, directory, state)
        values[state] = measure.read_values(log, post.loop_names(state))
        folders[state] = directory / state
    for name, value in post.loop(values, folders).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"loop: {error}")
