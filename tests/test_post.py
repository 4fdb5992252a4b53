import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import post  # noqa: E402
from sense import measure, runs  # noqa: E402


def ideal_quick_values(vdd):
    values = {}
    for label, accel in post.ACCELS.items():
        values[f"vout_{label}"] = measure.ideal_vout(accel, vdd, 16)
        values[f"kick_{label}"] = 0.0
    return values


def test_quick_known_answers():
    figures = post.quick(ideal_quick_values(1.2), 1.2)
    assert figures["transfer_err_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["sens_mv_v_g"] == pytest.approx(53.5, rel=0.01)
    values = ideal_quick_values(1.2)
    values["vout_p5"] /= 2
    assert post.quick(values, 1.2)["transfer_err_pct"] == pytest.approx(-50)
    values["vout_p5"] *= -2
    assert post.quick(values, 1.2)["transfer_err_pct"] == pytest.approx(-200)
    values = ideal_quick_values(1.2)
    lsb = 1.2 * post.TRIM_UNIT / measure.feedback_cap(16)
    values["kick_p5"] = -0.2 * lsb
    values["kick_m5"] = 0.1 * lsb
    assert post.quick(values, 1.2)["kick_lsb"] == pytest.approx(0.2)


def test_power_and_cm():
    assert post.power({"supply_current": -50e-6, "supply_voltage": 1.2}, 1.2)["supply_uw"] == pytest.approx(60)
    levels = {f"cm_{phase}_{label}": 0.42 for phase in ("p1", "p2") for label in post.ACCELS}
    levels["cm_p2_p5"] = 0.45
    assert post.common_mode(levels, 1.2)["error_mv"] == pytest.approx(30)


def write_loop(directory, phase, mode, loop_gain):
    """wrdata files of an ideal loop: the voltage injection returns -T, the current return is huge."""
    sign = -1 if mode == "dm" else 1
    for injection in ("v", "i"):
        rows = []
        for f, t in loop_gain:
            if injection == "v":
                y = 1 / (1 + t)
                x = y - 1
                vectors = [x, sign * x, y, sign * y, 0, 0]
            else:
                probe = -(1 - 1e-9)
                vectors = [0, 0, 0, 0, probe, sign * probe]
            fields = []
            for v in vectors:
                v = complex(v)
                fields += [f"{f:.9e}", f"{v.real:.9e}", f"{v.imag:.9e}"]
            rows.append(" ".join(fields))
        (directory / f"loop_{phase}_{mode}_{injection}.txt").write_text("\n".join(rows) + "\n")


def test_loop_figures_pick_the_lower_margin(tmp_path):
    freqs = [10 ** (2 + k / 40) for k in range(281)]
    fast = [(f, 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))) for f in freqs]
    slow = [(f, 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 3e6))) for f in freqs]
    write_loop(tmp_path, "p1", "dm", fast)
    write_loop(tmp_path, "p2", "dm", slow)
    write_loop(tmp_path, "p1", "cm", slow)
    write_loop(tmp_path, "p2", "cm", fast)
    values = {name: 0.4 for name in post.OPERATING_POINT}
    values["g_op_p2"] = 0.415
    figures = post.loop(values, 1.2, tmp_path)
    assert figures["pm_deg"] == pytest.approx(figures["dm_pm_p1"])
    assert figures["cm_pm_deg"] == pytest.approx(figures["cm_pm_p2"])
    assert figures["dm_pm_p1"] < figures["dm_pm_p2"]
    assert 50 < figures["pm_deg"] < 54
    assert figures["op_shift_mv"] == pytest.approx(15)


def test_main_fails_on_missing_or_garbled_log(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    script = str(ROOT / "scripts" / "post.py")
    missing = subprocess.run([sys.executable, script, "power"], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "run.log").write_text("supply_current = -5e-5\nsupply_voltage = 1..2\n")
    garbled = subprocess.run([sys.executable, script, "power"], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0
    (tmp_path / "run.log").write_text("supply_current = -5e-5\nsupply_voltage = 1.2\n")
    good = subprocess.run([sys.executable, script, "power"], env=env, capture_output=True, text=True)
    assert good.returncode == 0 and "supply_uw = 60" in good.stdout


HEADER = """* slow
.lib /k/cornerMOSlv.lib mos_ss_mismatch
.lib /k/cornerRES.lib res_wcs
.lib /k/cornerCAP.lib cap_wcs
.lib /k/cornerHBT.lib hbt_wcs
.lib /k/cornerDIO.lib dio_ss
.option seed=3
.temp -40
.param vdd=1.08
"""


def test_typical_header():
    typical = runs.typical_header(HEADER)
    assert "mos_tt_mismatch" in typical and "res_typ" in typical and "cap_typ" in typical
    assert ".temp 27" in typical and ".param vdd=1.2" in typical and "seed=3" in typical
    assert "wcs" not in typical and "-40" not in typical
    with pytest.raises(ValueError):
        runs.typical_header(HEADER.replace(".temp -40\n", ""))


def test_compose_keeps_title_first(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_core a b\n.ends\n")
    deck = runs.compose("title line\n.include x\n.end\n", "* hdr\n", str(netlist))
    assert deck.splitlines()[:3] == ["title line", "* hdr", f".include {netlist}"]


def test_compose_drops_own_copies_of_netlist_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt ota_core a b\nC0 a b 1f\n.ends ota_core\n")
    body = "title\n.include cells/ota_core.spice\n.include cells/sense_top.spice\n.end\n"
    deck = runs.compose(body, "* hdr\n", str(netlist))
    assert ".include cells/ota_core.spice" not in deck
    assert ".include cells/sense_top.spice" in deck
    with pytest.raises(FileNotFoundError):
        runs.compose(body, "* hdr\n", str(tmp_path / "missing.spice"))


import trim  # noqa: E402


def search_values(first, second, final, swaps=(0.0, 1.2, 0.0)):
    values = {}
    for cycle, code, swap in zip((trim.FIRST, trim.SECOND, trim.AFTER[0]), (first, second, final), swaps):
        values[f"code_c{cycle}"] = code + 0.01
        values[f"swap_c{cycle}"] = swap
    return values


def test_trim_search_reads_both_codes():
    assert trim.search(search_values(40, 39, 40), 1.2) == (40, 39, 40)
    assert trim.search(search_values(39, 40, 40), 1.2) == (39, 40, 40)


def test_trim_search_rejects_a_wrong_sequence():
    with pytest.raises(ValueError):
        trim.search(search_values(40, 39, 39), 1.2)
    with pytest.raises(ValueError):
        trim.search(search_values(40, 39, 40, swaps=(1.2, 0.0, 0.0)), 1.2)
    values = search_values(40, 39, 40)
    values[f"code_c{trim.SECOND}"] = 38.5
    with pytest.raises(ValueError):
        trim.search(values, 1.2)


def test_fallback_sets_numerics_and_needs_its_lines():
    deck = "t\n.options method=gear reltol=1e-4\n.control\n  tran 20n 18.75u\n.endc\n"
    assert runs.OPTIONS.search(deck) and runs.TRAN.search(deck)
    with pytest.raises(ValueError):
        runs.run_with_fallback("t\n.control\ntran 20n 1u\n.endc\n", Path("/nonexistent"), "x")
