import math
import re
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
        values[f"sum_shift_{label}"] = 0.0
    values["corner_code"] = 16.0
    values["corner_mim"] = 1.0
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
    lsb = 1.2 * measure.TRIM_UNIT / measure.feedback_cap(16)
    values["kick_p5"] = -0.2 * lsb
    values["kick_m5"] = 0.1 * lsb
    assert post.quick(values, 1.2)["kick_lsb"] == pytest.approx(0.2)
    # the summing nodes' common-mode shift of largest magnitude, in mV
    values["sum_shift_z"], values["sum_shift_p5"] = -2.6e-3, 1.9e-3
    assert post.quick(values, 1.2)["sum_shift_mv"] == pytest.approx(2.6)


def test_quick_at_a_corner_code():
    values = {f"vout_{label}": measure.ideal_vout(accel, 1.08, 6, mim_ratio=1.1) for label, accel in post.ACCELS.items()}
    values.update({f"kick_{label}": 0.0 for label in post.ACCELS}, corner_code=6.0, corner_mim=1.1)
    values.update({f"sum_shift_{label}": 0.0 for label in post.ACCELS})
    figures = post.quick(values, 1.08)
    assert figures["gain_code"] == 6
    assert figures["transfer_err_pct"] == pytest.approx(0, abs=1e-9)
    values["corner_code"] = 16.0
    assert abs(post.quick(values, 1.08)["transfer_err_pct"]) > 3
    values["corner_code"] = 6.4
    with pytest.raises(ValueError):
        post.quick(values, 1.08)


def test_power_and_cm():
    assert post.power({"supply_current": -50e-6, "supply_voltage": 1.2}, 1.2)["supply_uw"] == pytest.approx(60)
    levels = {f"cm_{phase}_{label}": 0.42 for phase in ("p1", "p2") for label in post.ACCELS}
    levels["cm_p2_p5"] = 0.45
    assert post.common_mode(levels, 1.2)["error_mv"] == pytest.approx(30)


def injection_rows(f, t, injection, sign=None):
    """Vectors of an ideal break: the voltage injection returns -T, the current return is huge."""
    if injection == "v":
        y = 1 / (1 + t)
        x = y - 1
        return [x, y, 0] if sign is None else [x, sign * x, y, sign * y, 0, 0]
    probe = -(1 - 1e-9)
    return [0, 0, probe] if sign is None else [0, 0, 0, 0, probe, sign * probe]


def write_break(directory, stem, loop_gain, sign=None):
    directory.mkdir(parents=True, exist_ok=True)
    for injection in ("v", "i"):
        rows = []
        for f, t in loop_gain:
            fields = []
            for v in injection_rows(f, t, injection, sign):
                v = complex(v)
                fields += [f"{f:.9e}", f"{v.real:.9e}", f"{v.imag:.9e}"]
            rows.append(" ".join(fields))
        (directory / f"{stem}_{injection}.txt").write_text("\n".join(rows) + "\n")


FREQS = [10 ** (2 + k / 40) for k in range(281)]
WIDE = [(f, 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))) for f in FREQS]      # about 52 degrees
NARROW = [(f, 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 3e6))) for f in FREQS]    # about 72.4 degrees


def write_states(root, worse):
    """Every break of every state on the narrow loop, except the ones named in worse, which get the wide one."""
    folders = {}
    for state, phases in post.LOOP_STATES.items():
        folders[state] = root / state
        for phase in phases:
            for kind, sign in (("dm", -1), ("cm", 1), ("bn", None), ("bp", None), ("icm", None)):
                gain = WIDE if (state, phase, kind) in worse else NARROW
                write_break(folders[state], f"loop_{phase}_{kind}", gain, sign)
    return folders


def held_values(shift=None):
    values = {state: {name: 0.4 for name in post.loop_names(state)} for state in post.LOOP_STATES}
    if shift:
        state, name, value = shift
        values[state][name] = value
    return values


@pytest.mark.parametrize("worse, name, picked", [
    ({("z", "p1", "dm")}, "pm_deg", "dm_pm_p1"),
    ({("p5", "p2", "dm")}, "pm_deg", "dm_pm_p2_p5"),
    ({("z", "p2", "cm")}, "cm_pm_deg", "cm_pm_p2"),
    ({("m5", "p2", "cm")}, "cm_pm_deg", "cm_pm_p2_m5"),
    ({("z", "p1", "bn")}, "booster_pm_deg", "booster_n_pm_p1"),
    ({("m5", "p2", "bp")}, "booster_pm_deg", "booster_p_pm_p2_m5"),
    ({("z", "p1", "icm")}, "icmfb_pm_deg", "icmfb_pm_p1"),
    ({("p5", "p2", "icm")}, "icmfb_pm_deg", "icmfb_pm_p2_p5"),
])
def test_loop_figures_pick_the_lowest_margin(tmp_path, worse, name, picked):
    figures = post.loop(held_values(), write_states(tmp_path, worse))
    assert figures[name] == pytest.approx(figures[picked])
    assert 50 < figures[name] < 54
    others = [key for key in ("pm_deg", "cm_pm_deg", "booster_pm_deg", "icmfb_pm_deg") if key != name]
    assert all(71 < figures[key] < 74 for key in others)


def test_loop_booster_sign_and_files(tmp_path):
    folders = write_states(tmp_path, set())
    # a booster whose loop is positive feedback at low frequency fails
    write_break(folders["z"], "loop_p2_bn", [(f, -t) for f, t in NARROW])
    with pytest.raises(ValueError):
        post.loop(held_values(), folders)
    folders = write_states(tmp_path / "again", set())
    (folders["p5"] / "loop_p2_bp_i.txt").unlink()
    with pytest.raises(OSError):
        post.loop(held_values(), folders)


def test_icmfb_break_is_read_from_5_khz(tmp_path):
    # below 5 kHz the held deck's leakage and shunts set the ICMFB's return, so a positive one there is not read
    held_low = [(f, -t if f < 5e3 else t) for f, t in NARROW]
    folders = write_states(tmp_path, set())
    write_break(folders["z"], "loop_p2_icm", held_low)
    assert 71 < post.loop(held_values(), folders)["icmfb_pm_deg"] < 74
    # the same low-frequency return on the amplifier's own loop fails
    write_break(folders["z"], "loop_p2_dm", held_low, -1)
    with pytest.raises(ValueError):
        post.loop(held_values(), folders)


@pytest.mark.parametrize("shift, expected", [
    (("z", "g_op_p2", 0.415), 15),
    (("p5", "cm_tran_p2", 0.392), 8),
    (("m5", "g_op_p2", 0.37), 30),
])
def test_loop_op_shift_is_the_largest_in_any_state(tmp_path, shift, expected):
    folders = write_states(tmp_path, set())
    values = held_values(shift)
    assert post.loop(values, folders)["op_shift_mv"] == pytest.approx(expected)
    # a smaller shift in another state does not hide it, in either order
    other = "m5" if shift[0] != "m5" else "z"
    values[other][f"cm_op_p2"] = 0.4 + 0.5e-3
    assert post.loop(values, folders)["op_shift_mv"] == pytest.approx(expected)


def test_loop_names_per_state():
    assert "cm_op_p1" in post.loop_names("z") and "vout_tran_p2" in post.loop_names("z")
    assert "cm_op_p1" not in post.loop_names("p5") and "g_tran_p2" in post.loop_names("m5")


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


UNIT_CHARGE = 1.08 * 2.777e-15      # a unit at MIM wcs, swung by the slow corner's supply


def carry_values(shifts=None):
    """Charges of an ideal array as the carry deck prints them, with some codes moved by a share of a unit."""
    values = {f"charge_c{code}": UNIT_CHARGE * (code - 64) for code in post.TRIM_CODES}
    for code, shift in (shifts or {}).items():
        values[f"charge_c{code}"] += shift * UNIT_CHARGE
    return values


def test_carry_known_answer():
    figures = post.carry(carry_values(), 1.08)
    for name in ("step_63_64_lsb", "step_31_32_lsb", "step_95_96_lsb", "worst_step_lsb"):
        assert figures[name] == pytest.approx(1)
    assert figures["unit_ff"] == pytest.approx(2.777)


@pytest.mark.parametrize("shifts, name, worst", [
    ({64: 1.0}, "step_63_64_lsb", 2.0),
    ({64: -2.0}, "step_63_64_lsb", -1.0),
    ({32: -0.6}, "step_31_32_lsb", 0.4),
    ({96: 0.7}, "step_95_96_lsb", 1.7),
])
def test_carry_step_error_is_caught(shifts, name, worst):
    figures = post.carry(carry_values(shifts), 1.08)
    assert figures[name] == pytest.approx(worst)
    assert figures["worst_step_lsb"] == pytest.approx(worst)
    assert not 0.5 <= figures["worst_step_lsb"] <= 1.5


@pytest.mark.parametrize("shifts, worst", [
    ({63: -0.3, 95: 0.25}, 1.3),
    ({63: 0.25, 95: -0.3}, 1.3),
    ({31: -0.3, 96: -0.38}, 0.62),
    ({31: 0.38, 96: 0.3}, 0.62),
])
def test_carry_worst_is_the_step_farthest_from_one_lsb(shifts, worst):
    assert post.carry(carry_values(shifts), 1.08)["worst_step_lsb"] == pytest.approx(worst)


def test_carry_fails_on_a_charge_that_is_not_the_array():
    doubled = {name: 2 * value for name, value in carry_values().items()}
    with pytest.raises(ValueError):
        post.carry(doubled, 1.08)
    negated = {name: -value for name, value in carry_values().items()}
    with pytest.raises(ValueError):
        post.carry(negated, 1.08)


def test_carry_main_fails_on_missing_or_garbled_log(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08", "PATH": "/usr/bin:/bin"}
    script = str(ROOT / "scripts" / "post.py")
    lines = [f"{name} = {value:.9g}" for name, value in carry_values().items()]
    (tmp_path / "run.log").write_text("\n".join(line for line in lines if "c96" not in line) + "\n")
    missing = subprocess.run([sys.executable, script, "carry"], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "run.log").write_text("\n".join(lines).replace("charge_c96 = 9", "charge_c96 = 9..") + "\n")
    garbled = subprocess.run([sys.executable, script, "carry"], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    good = subprocess.run([sys.executable, script, "carry"], env=env, capture_output=True, text=True)
    assert good.returncode == 0 and "worst_step_lsb = 1" in good.stdout


def test_carry_deck_runs_the_codes_that_the_post_reads():
    deck_text = (ROOT / "benches" / "trim_carry.spice").read_text()
    loops = re.findall(r"^\s*foreach code ([\d ]+)$", deck_text, re.M)
    assert len(loops) == 1
    assert tuple(int(code) for code in loops[0].split()) == post.TRIM_CODES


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


def test_tester_header_moves_only_temperature_and_supply():
    tester = runs.tester_header(HEADER)
    assert ".temp 27" in tester and ".param vdd=1.2" in tester
    assert "mos_ss" in tester and "res_wcs" in tester and "cap_wcs" in tester and "seed=3" in tester
    assert "-40" not in tester and "1.08" not in tester
    with pytest.raises(ValueError):
        runs.tester_header(HEADER.replace(".param vdd=1.08\n", ""))
    with pytest.raises(ValueError):
        runs.tester_header(HEADER + ".temp 85\n")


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


def test_trim_carries_follow_the_seed():
    picked = {trim.carry_for(seed) for seed in range(1, 17)}
    assert picked == set(trim.CARRIES)
    assert trim.carry_for(1) != trim.carry_for(2)
    # a balance half a code past 63 sits between codes 63 and 64
    assert trim.CARRIES["63/64"] == 63.5 and trim.CARRIES["31/32"] == 31.5 and trim.CARRIES["95/96"] == 95.5


def test_trim_noise_changes_only_in_the_gaps_of_decision_cycles():
    line = trim.noise_source(5, 1e-5, "pos")
    assert line.startswith(trim.NOISE_LINE + " pwl(0 0 ")
    numbers = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == sorted(times)
    period = trim.clocks.timing()[1]["period"]
    # every corner lies in a non-overlap gap: 3.052 to 3.152 us or 6.148 to 6.248 us into the cycle
    for time in times[1:]:
        phase = time % period
        assert 3.052e-6 < phase < 3.152e-6 or 6.148e-6 < phase < 6.248e-6
    # the level after each 2 ns ramp
    nonzero = [time for time, level in zip(times[2::2], levels[2::2]) if level != 0]
    cycles = {int((time + 60e-9) // period) for time in nonzero}
    assert cycles == set(trim.DECISIONS)
    assert abs(levels[-1]) == 0 and max(abs(level) for level in levels) < 6e-5
    assert trim.noise_source(5, 1e-5, "pos") == line
    assert trim.noise_source(5, 1e-5, "neg") != line
    assert trim.noise_source(6, 1e-5, "pos") != line
    assert trim.noise_source(5, 2e-5, "pos").count(" ") == line.count(" ")


def noise_raw(entries):
    lines = ["Title: noise", "Plotname: Integrated Noise", f"No. Variables: {len(entries)}", "No. Points: 1",
             "Variables:"] + [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(entries)]
    values = list(entries.values())
    return "\n".join(lines + ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{v:.15e}" for v in values[1:]]) + "\n"


def noise_case(directory, code=28.0, mim=0.9):
    pair, load = "n.xcore.xota.xinp.nsg13_lv_pmos", "n.xcore.xota.xsrcp.nsg13_lv_pmos"
    p1 = {"onoise_total": 60e-6, f"onoise_total_{pair}": 1.0, f"onoise_total_{pair}_idid": 60e-6}
    p2 = {"onoise_total": 500e-6, f"onoise_total_{pair}": 1.0, f"onoise_total_{pair}_idid": 300e-6,
          f"onoise_total_{load}": 1.0, f"onoise_total_{load}_idid": 400e-6}
    (directory / "noise_p1.raw").write_text(noise_raw(p1))
    (directory / "noise_p2.raw").write_text(noise_raw(p2))
    values = {f"{node}_{kind}_{phase}": 0.46 for node in ("cm", "g") for kind in ("op", "tran") for phase in ("p1", "p2")}
    values.update(p1_rms_at_g=60e-6, p2_rms_out=500e-6, beta_p2=0.25, corner_code=code, corner_mim=mim)
    return values


def test_noise_is_referred_with_the_corner_slope(tmp_path):
    values = noise_case(tmp_path)
    figures = post.noise(values, 1.32, tmp_path)
    slope = measure.zero_g_slope(1.32, 28, 0.9)
    total = math.hypot(3 * 60e-6, 500e-6)
    assert figures["density_ug"] == pytest.approx(1e6 * total / slope / math.sqrt(80e3))
    assert figures["gain_code"] == 28
    # the input pair's P1 part counts three times over; the loads have only a P2 part
    pair = figures["part_xcore_xota_xinp_ug"]
    assert pair == pytest.approx(1e6 * math.hypot(180e-6, 300e-6) / slope / math.sqrt(80e3))
    assert figures["part_xcore_xota_xsrcp_ug"] == pytest.approx(1e6 * 400e-6 / slope / math.sqrt(80e3))
    assert math.hypot(pair, figures["part_xcore_xota_xsrcp_ug"]) == pytest.approx(figures["density_ug"])
    typical = post.noise(noise_case(tmp_path, 16.0, 1.0), 1.32, tmp_path)["density_ug"]
    assert typical / figures["density_ug"] == pytest.approx(slope / measure.zero_g_slope(1.32, 16, 1.0))


def test_noise_fails_on_a_bad_code_or_summary(tmp_path):
    with pytest.raises(ValueError):
        post.noise(noise_case(tmp_path, 28.4), 1.32, tmp_path)
    values = noise_case(tmp_path)
    values["p2_rms_out"] = 400e-6
    with pytest.raises(ValueError):
        post.noise(values, 1.32, tmp_path)
    values = noise_case(tmp_path)
    (tmp_path / "noise_p1.raw").unlink()
    with pytest.raises(OSError):
        post.noise(values, 1.32, tmp_path)


import deck  # noqa: E402


def test_deck_bench_needs_a_known_bench():
    with pytest.raises(ValueError):
        deck.main(["deck.py", "nosuchbench"])
    with pytest.raises(ValueError):
        deck.main(["deck.py"])
