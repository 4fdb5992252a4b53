import re
import sys
from pathlib import Path

from sense import measure, runs

DESIGN_CODE = 16
CODE_LINE = re.compile(r"^\.param gain=16$", re.M)
START_LINE = re.compile(r"^\.param cmctl_start=0\.2165$", re.M)
SHARES = re.compile(r"^foreach share .*$", re.M)
SEARCH_LIMIT = 6        # codes measured before the search counts as lost


def cmctl_level(header, netlist, directory, name):
    """cmctl at the CMFB's DC law with the core at zero output under the header."""
    core, count = SHARES.subn("foreach share 0", Path("benches/core_gain.spice").read_text())
    if count != 1:
        raise ValueError("core gain deck has no single sweep line")
    log = runs.run(runs.compose(core, header, netlist), directory, name)
    return measure.read_values(log, ["cmctl_z"])["cmctl_z"]


def with_start(body, level):
    """A deck with its placeholder cmctl start replaced by a level."""
    body, count = START_LINE.subn(f".param cmctl_start={level:.6g}", body)
    if count != 1:
        raise ValueError("deck has no single cmctl start line to set")
    return body


class Secant:
    """The +-5 G secant of the whole circuit at a header, supply and gain code; a deck already run is not rerun."""

    def __init__(self, directory, netlist):
        self.directory = directory
        self.netlist = netlist
        self.body = Path("benches/secant.spice").read_text()
        if len(CODE_LINE.findall(self.body)) != 1 or len(START_LINE.findall(self.body)) != 1:
            raise ValueError("secant deck has no single gain or cmctl start line to set")
        self.levels = {}
        self.done = {}

    def start_level(self, header):
        if header not in self.levels:
            self.levels[header] = cmctl_level(header, self.netlist, self.directory, f"level_{len(self.levels) + 1}")
        return self.levels[header]

    def sensitivity(self, header, vdd, code, name):
        body = with_start(CODE_LINE.sub(f".param gain={code}", self.body), self.start_level(header))
        deck = runs.compose(body, header, self.netlist)
        if deck not in self.done:
            log = runs.run(deck, self.directory, name)
            values = measure.read_values(log, ["vout_m5", "vout_p5"])
            self.done[deck] = measure.sensitivity(values["vout_m5"], values["vout_p5"], vdd)
        return self.done[deck]


def computed_code(header, netlist, directory):
    deck = runs.compose(Path("benches/corner_code.spice").read_text(), header, netlist)
    value = measure.read_values(runs.run(deck, directory, "corner_code"), ["corner_code"])["corner_code"]
    code = round(value)
    if abs(value - code) > 1e-6:
        raise ValueError(f"corner code reads {value}, not a code")
    return code


def main():
    directory, header, netlist, vdd = runs.command_settings()
    secant = Secant(directory, netlist)
    tester = runs.tester_header(header)
    computed = computed_code(header, netlist, directory)

    # DESIGN SENSITIVITY
    target = secant.sensitivity(runs.typical_header(header), 1.2, DESIGN_CODE, "typical")

    # SEARCH AT 27 C AND 1.2 V
    # The first code is the one that the MIM ratio predicts; the array's relation then places the next.
    searched = {}
    code, done = computed, False
    while not done:
        if len(searched) == SEARCH_LIMIT:
            raise RuntimeError(f"gain search still open after codes {sorted(searched)}")
        searched[code] = secant.sensitivity(tester, 1.2, code, f"search_{code}")
        print(f"search_code{code}_mv_v_g = {searched[code]:.6g}")
        code, done = measure.gain_search_step(searched, target)

    # CORNER AT THE SEARCHED CODE
    corner = secant.sensitivity(header, vdd, code, "corner")
    print(f"sens_mv_v_g = {corner:.6g}")
    print(f"sens_typ_mv_v_g = {target:.6g}")
    print(f"sens_tester_mv_v_g = {searched[code]:.6g}")
    print(f"sens_dev_pct = {measure.deviation_pct(corner, target):.6g}")
    print(f"searched_code = {code}")
    print(f"computed_code = {computed}")
    print(f"code_difference = {abs(code - computed)}")
    print(f"search_runs = {len(searched)}")
    print(f"repeated_decks = {len(runs.repeated)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"chain: {error}")
