from sense import measure, runs

PHASE_ENDS = {"p1": 15.54e-6, "p2": 18.636e-6}     # ends of P1 and P2 in the third cycle
SWITCHES = {"p1": (1, 0), "p2": (0, 1)}             # vp1, vp2 in the static phase
LEVELS = ("level_gp", "level_gn", "level_sp", "level_sn", "level_cm", "level_icm")

# With nodesets, .op on the KLU solver stopped with "out of memory" at once, and ngspice's .noise does not run
# on KLU, so the held decks take Sparse. Some nodes of the static phases touch only capacitors and open
# switches, and the full-scale P2 .op at fast failed from its nodesets whenever their leakage alone had to set
# them, +5 G in one build and -5 G in another. A 100 Gohm shunt from every node sets them and lies far below
# every conductance of the loops: it moves the output CM by under 1 mV and the noise by under 0.05 %. Node
# damping cuts a Newton iterate that moves a node by more than 10 V, which the kit's MOS model does not limit.
SOLVER = ".options sparse nodedamping=1 rshunt=1e11\n"

# A held .op that still fails is repeated without the shunt, then without nodesets (see the design notes).
REPEATS = (("bare", lambda deck: deck.replace(SOLVER, ".options sparse nodedamping=1\n", 1)),
           ("guess", lambda deck: "".join(line for line in deck.splitlines(keepends=True)
                                          if not line.startswith(".nodeset "))))


def settled(state):
    """Levels of the holds (each node less the node it is held to, cmctl less the CMFB's DC law) and the
    transient's own output CM, G and differential output."""
    cm = (state["outp"] + state["outn"]) / 2
    return {
        "level_gp": state["gp"] - state["outp"],
        "level_gn": state["gn"] - state["outn"],
        "level_sp": state["sump"] - state["vcm"],
        "level_sn": state["sumn"] - state["vcm"],
        "level_cm": state["cmctl"] - cm + state["vcm"] - state["vbcm"],
        "level_icm": state["icm_sense"] - state["icm_drive"],
        "cm_tran": cm,
        "g_tran": (state["gp"] + state["gn"]) / 2,
        "vout_tran": state["outp"] - state["outn"],
    }


# Every node gets a .nodeset, not only the held ones: with guesses on the held nodes alone, the latches of the
# clock generator and the comparator, which have two stable states or no DC path in the static phases, took the
# .op of the -5 G P2 deck at fast and of slow Monte Carlo sample 2 into a solution that is not a number.
def held_deck(transient, static, state, phase, out_dir):
    """The transient deck's circuit with a .nodeset for every node, and the held control section."""
    circuit = transient[:transient.index(".control")]
    levels = settled(state)
    guesses = "".join(f".nodeset v({node})={level:.9g}\n" for node, level in sorted(state.items()))
    p1, p2 = SWITCHES[phase]
    settings = [f"set phase = {phase}", f"set out_dir = {out_dir}", f"set p1_level = {p1}", f"set p2_level = {p2}"]
    settings += [f"set {name} = {levels[name]:.9g}" for name in LEVELS]
    control = static[static.index(".control\n") + len(".control\n"):]
    return circuit + guesses + SOLVER + ".control\n" + "\n".join(settings) + "\n" + control


def run_held(deck, directory, name):
    """Run a held deck, and under the repeats' numerics in turn if its .op fails; the log of the one that
    finishes. Each repeat counts in runs.repeated."""
    try:
        return runs.run(deck, directory, name)
    except RuntimeError as error:
        failure = error
    for label, change in REPEATS:
        print(f"{name}: stopped, repeated with the {label} set ({failure})")
        runs.repeated.append(name)
        try:
            return runs.run(change(deck), directory, f"{name}_{label}")
        except RuntimeError as error:
            failure = error
    raise failure


def settled_states(transient, directory, name, phases):
    """Run the transient in its folder; the log and every node's level at the end of each phase."""
    log = runs.run(transient, directory, name)
    raw = directory / name / "settled.raw"
    names, rows = measure.read_binary_raw(raw.read_bytes())
    raw.unlink()
    return log, {phase: measure.state_at(names, rows, PHASE_ENDS[phase]) for phase in phases}


def transient_figures(state, phase):
    levels = settled(state)
    return {f"{figure}_{phase}": levels[figure] for figure in ("cm_tran", "g_tran", "vout_tran")}
