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
TESTER = [(r"^\.temp .*$", ".temp 27"), (r"^\.param vdd=.*$", ".param vdd=1.2")]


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


def tester_header(header):
    """The corner's header moved to the tester's 27 C and 1.2 V, its process, MIM, resistor and mismatch kept."""
    for pattern, replacement in TESTER:
        header, count = re.subn(pattern, replacement, header, flags=re.M)
        if count != 1:
            raise ValueError(f"header has {count} lines for {pattern}")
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


# Held decks whose .op fails are repeated under other numerics (sense.held), and each bench prints how many
# of its decks needed that. A transient that stops with "timestep too small" fails its bench (design notes).
repeated = []
