import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from sense import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"


def elements(text):
    return {line.split()[0]: line.split() for line in netlist.logical_lines(text)
            if line.strip() and not line.startswith(("*", "."))}


def test_break_in_the_schematic():
    text = netlist.break_net((CASES / "booster_schematic.spice").read_text(), "gcn", "drive_n", "load_n")
    assert text.startswith(".global drive_n load_n\n")
    parts = elements(text)
    assert parts["xban"][1:5] == ["drive_n", "foldn", "bsn", "vdd"]
    assert parts["xbmn"][1:5] == ["drive_n", "bdn", "vss", "vss"]
    assert parts["xcasn"][1:5] == ["outn", "load_n", "foldn", "vss"]
    assert "gcn" not in text.split(".subckt ota_core")[0].replace("on gcn", "")
    assert parts["xsinkn"][1:5] == ["foldn", "vbn", "vss", "vss"]


def test_break_in_a_flat_extracted_core():
    text = netlist.break_net((CASES / "booster_flat.spice").read_text(), "gcn", "drive_n", "load_n")
    parts = elements(text)
    assert parts["X3"][1:5] == ["xota_bsn", "xota_foldn", "drive_n", "vdd"]
    assert parts["X6"][1:5] == ["vss", "xota_bdn", "drive_n", "vss"]
    assert parts["X1"][1:5] == ["outn", "load_n", "xota_foldn", "vss"]
    assert parts["C0"][1:3] == ["load_n", "vss"] and parts["C1"][1:3] == ["load_n", "outn"]
    assert "as=1.7p" in parts["X0"] and "xota_gcn" not in text


@pytest.mark.parametrize("text, net", [
    ((CASES / "booster_schematic.spice").read_text(), "gcx"),                              # no such net
    ((CASES / "booster_schematic.spice").read_text().replace("xbdn bdn", "xbdn xcore_gcn"), "gcn"),  # two nets
    ((CASES / "booster_schematic.spice").read_text().replace("vdd vss\n", "vdd vss gcn\n", 1), "gcn"),  # a port
    ((CASES / "booster_flat.spice").read_text().replace("X3 xota_bsn xota_foldn xota_gcn", "X3 xota_bsn xota_foldn xota_bsn")
     .replace("X6 vss xota_bdn xota_gcn", "X6 vss xota_bdn vss"), "gcn"),               # nothing drives it
    ((CASES / "booster_flat.spice").read_text().replace("C0 xota_gcn", "Q0 xota_gcn"), "gcn"),  # unknown element
])
def test_break_fails_where_it_cannot_tell(text, net):
    with pytest.raises(ValueError):
        netlist.break_net(text, net, "drive_n", "load_n")


def test_loop_bench_states_need_their_lines():
    import loop
    template = (ROOT / "benches" / "loop.spice").read_text()
    assert ".param accel=5 imbalance=0 trim=64 swap=0" in loop.state_deck(template, 5)
    with pytest.raises(ValueError):
        loop.state_deck(template.replace(loop.PARAMS, ".param accel=0 imbalance=0"), 5)


def test_held_deck_guesses_every_node_and_sets_the_levels():
    from sense import held
    template = (ROOT / "benches" / "loop.spice").read_text()
    static = (ROOT / "benches" / "loop_static.spice").read_text()
    state = {"outp": 0.5, "outn": 0.3, "gp": 0.45, "gn": 0.35, "sump": 0.41, "sumn": 0.39, "vcm": 0.4,
             "vbcm": 0.2, "cmctl": 0.25, "icm_sense": 0.85, "icm_drive": 0.62, "xdut.xcomp.q": 1.2}
    deck = held.held_deck(template, static, state, "p2", Path("/runs/p5"))
    assert ".nodeset v(xdut.xcomp.q)=1.2\n" in deck and ".nodeset v(outp)=0.5\n" in deck
    assert "set p1_level = 0\nset p2_level = 1\n" in deck and "set out_dir = /runs/p5\n" in deck
    # G less OUT on each side, SUM less VCM, cmctl less the CMFB's DC law
    assert "set level_gp = -0.05\n" in deck and "set level_gn = 0.05\n" in deck
    assert "set level_sp = 0.01\n" in deck and "set level_sn = -0.01\n" in deck
    assert "set level_cm = 0.05\n" in deck
    # the ICMFB's sense node less its drive
    assert "set level_icm = 0.23\n" in deck
    assert deck.count(".control") == 1 and "tran 50n" not in deck and "\nop\n" in deck
    assert deck.count(held.SOLVER) == 1 and deck.count("rshunt=1e11") == 1
    bare, guess = (change(deck) for _, change in held.REPEATS)
    assert "rshunt=" not in bare and bare.count(".nodeset") == deck.count(".nodeset")
    assert ".options sparse nodedamping=1\n" in bare
    assert ".nodeset" not in guess and guess.count("\n") == deck.count("\n") - deck.count(".nodeset")


def test_loop_bench_drops_its_core_where_the_cells_bring_one():
    import loop
    template = (ROOT / "benches" / "loop.spice").read_text()
    schematic = (CASES / "booster_schematic.spice").read_text().replace(".subckt ota_core", ".subckt ota_top")
    assert loop.own_core(template, schematic) == template
    drawn = loop.own_core(template, (CASES / "booster_flat.spice").read_text())
    assert "cells/ota_core.spice" not in drawn and "benches/open_top.spice" in drawn
    with pytest.raises(ValueError):
        loop.own_core(template.replace(loop.CORE_INCLUDE, ""), (CASES / "booster_flat.spice").read_text())
