"""Plain ngspice runs for command benches: decks from a bench body, the corner's header and the cells."""

import os
import re
import subprocess
from pathlib import Path

TYPICAL = [
    (r"(cornerMOS\w+\.lib) mos_[a-z]+", r"\1 mos_tt"),
    (r"(cornerRES\.lib) res_[a-z]+", r"\1 res_typ"),
    (r"(cornerCAP\.lib) cap_[a-z]+", r"\1 cap_typ"),
    (r"(cornerHBT\.lib) hbt_[a-z]+", r"\1 hbt_typ"),
    (r"(cornerDIO\.lib) dio_[a-z]+", r"\1 dio_tt"),
    (r"^\.temp .*$", ".temp 27"),
    (r"^\.param vdd=.*$", ".param vdd=1.2"),
]


def command_settings():
    """What signoff hands a command bench: its run folder, the corner's header, the cells' netlist and the supply."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def typical_header(header):
    """The corner's header moved to the typical corner: tt models, 27 C, 1.2 V; mismatch and seed kept."""
    for pattern, replacement in TYPICAL:
        header, count = re.subn(pattern, replacement, header, flags=re.M)
        if count == 0 and not pattern.startswith("(cornerHBT") and not pattern.startswith("(cornerDIO"):
            raise ValueError(f"header has no line for {pattern}")
    return header


OWN_CELL = re.compile(r"^\.include\s+cells/(\w+)\.spice\s*$", re.M | re.I)


def compose(body, header, netlist):
    """A deck: the body's title line, then the header and the cells, then the rest of the body.

    The body's own includes of cells that the netlist defines are dropped, so a drawn cell is never
    redefined by its schematic."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    title, _, rest = body.partition("\n")
    rest = OWN_CELL.sub(lambda match: "" if match.group(1) in defined else match.group(0), rest)
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{rest}"


def spiceinit(directory):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{Path.cwd()}' )")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, directory, name):
    """Run one deck in its own folder and return its log; a failed run raises."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    log = folder / "run.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.M | re.I):
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return text


# ngspice stops some runs with "timestep too small" at a clock edge, and where it does is chaotic: the same
# deck under other numerics runs through. A run is repeated with each set of numerics in turn and fails only
# when all of them stop. A larger step limit alone seldom helps, since the steps at an edge are far below it;
# a 1 Tohm shunt from every node (rshunt, 1 pA at the supply) moves the trajectory further. Gear comes first:
# trapezoidal runs without the shunt crawled for tens of minutes at the slow corner, and trapezoidal, which
# is the cheapest when it runs, comes last, since a crawl ends only at the time-out.
NUMERICS = [("gear", "20n", ""), ("gear", "20n", "rshunt=1e12"), ("gear", "5n", ""),
            ("gear", "5n", "rshunt=1e12"), ("trap", "20n", "rshunt=1e12")]
OPTIONS = re.compile(r"^\.options method=\w+ reltol=1e-4$", re.M)
TRAN = re.compile(r"^(\s*tran) 20n ", re.M)


def run_with_fallback(deck_text, directory, name):
    """run() under each set of numerics in turn until one finishes; the log of the first that does."""
    if not OPTIONS.search(deck_text) or not TRAN.search(deck_text):
        raise ValueError(f"{name}: deck lacks the options or tran line that the fallback sets")
    failures = []
    for attempt, (method, step, shunt) in enumerate(NUMERICS, 1):
        deck = OPTIONS.sub(f".options method={method} reltol=1e-4 {shunt}".rstrip(), deck_text)
        deck = TRAN.sub(lambda match: f"{match.group(1)} {step} ", deck)
        try:
            return run(deck, directory, f"{name}_{attempt}")
        except RuntimeError as error:
            failures.append(str(error))
            print(f"{name}: attempt {attempt} stopped, {method} integration with {step} steps {shunt}".rstrip())
    raise RuntimeError("; ".join(failures))
