"""Command bench: sensitivity at the corner against the typical corner, both at gain code 16."""

import sys
from pathlib import Path

from sense import measure, runs

ACCELS = {"m5": -5.0, "z": 0.0, "p5": 5.0}
GAIN_CODE = 16


def sensitivity(log, vdd):
    values = measure.read_values(log, [f"vout_{label}" for label in ACCELS])
    return measure.sensitivity(values["vout_m5"], values["vout_p5"], vdd)


def main():
    directory, header, netlist, vdd = runs.command_settings()
    body = Path("benches/quick.spice").read_text()

    corner_deck = runs.compose(body, header, netlist)
    typical_deck = runs.compose(body, runs.typical_header(header), netlist)
    corner = sensitivity(runs.run_with_fallback(corner_deck, directory, "corner"), vdd)
    typical = sensitivity(runs.run_with_fallback(typical_deck, directory, "typical"), 1.2)
    print(f"sens_mv_v_g = {corner:.6g}")
    print(f"sens_typ_mv_v_g = {typical:.6g}")
    print(f"sens_dev_pct = {measure.deviation_pct(corner, typical):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"chain: {error}")
