import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import extracted  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = ["in", "out", "vdd", "vss"]


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def test_fingers_join_with_their_mean_areas():
    text, fingers, devices, dropped = extracted.join_fingers((CASES / "fingers_extracted.spice").read_text(),
                                                            "core", PORTS)
    assert (fingers, devices, dropped) == (4, 3, 1)
    assert text.splitlines()[0] == ".subckt core in out vdd vss"
    parts = instances(text)
    # drain and source in name order: mid before out, so X0's drain area moves to the source side
    joined = parts["xmid_in_out"]
    assert joined[1:6] == ["mid", "in", "out", "vss", "sg13_lv_nmos"]
    values = dict(token.split("=") for token in joined[6:])
    assert values["m"] == "2" and values["l"] == "2u" and values["pre_layout"] == "0"
    assert float(values["ad"]) == pytest.approx(1.7e-12)
    assert float(values["as"]) == pytest.approx(0.95e-12)
    assert float(values["ps"]) == pytest.approx(5.38e-6)
    # the 1 um finger keeps its own instance, under a name not yet taken
    assert dict(token.split("=") for token in parts["xmid_in_out_"][6:])["l"] == "1u"
    assert "xvss_vss_vss" not in parts
    assert "X5 out vdd cap_cmim l=9.8u w=9.8u" in text and "C0 out vss 1.5f" in text
    assert text.rstrip().endswith(".ends")


def test_wiring_capacitors_come_out_in_one_order():
    text = (CASES / "fingers_extracted.spice").read_text()
    more = text.replace("C0 out vss 1.5f\n", "C0 out vss 1.5f\nC1 in mid 0.2f\nC2 vdd in 0.3f\n")
    shuffled = text.replace("C0 out vss 1.5f\n", "C0 in vdd 0.3f\nC1 vss out 1.5f\nC2 in mid 0.2f\n")
    first = extracted.join_fingers(more, "core", PORTS)[0]
    assert first == extracted.join_fingers(shuffled, "core", PORTS)[0]
    assert "C0 in mid 0.2f\nC1 in vdd 0.3f\nC2 out vss 1.5f\n" in first


def test_ports_must_be_the_schematics():
    with pytest.raises(ValueError, match="not the schematic"):
        extracted.join_fingers((CASES / "fingers_extracted.spice").read_text(), "core", ["in", "out", "vdd", "gnd"])


def test_a_value_that_is_not_read_stops_it():
    with pytest.raises(ValueError, match="not read"):
        extracted.number("1.7q")
