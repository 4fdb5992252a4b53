import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from sense import measure  # noqa: E402


def test_sensor_full_scale_matches_plan():
    c1, c2 = measure.plate_caps(5)
    assert c1 - c2 == pytest.approx(0.643e-12, rel=2e-3)
    c1, c2 = measure.plate_caps(0)
    assert c1 == pytest.approx(2.185e-12, rel=1e-3) and c1 == c2


def test_sensor_sign_and_imbalance():
    c1, c2 = measure.plate_caps(1)
    assert c1 > c2
    c1, c2 = measure.plate_caps(0, imbalance=100e-15)
    assert c1 - c2 == pytest.approx(100e-15)


def test_feedback_cap_code16():
    assert measure.feedback_cap(16) == pytest.approx(2.4108e-12, rel=1e-4)
    with pytest.raises(ValueError):
        measure.feedback_cap(32)


def test_ideal_output_sign_and_size():
    v = measure.ideal_vout(5, 1.2, 16)
    assert v == pytest.approx(1.2 * 0.6428e-12 / 2.4108e-12, rel=2e-3)
    assert measure.ideal_vout(-5, 1.2, 16) == pytest.approx(-v, rel=1e-2)


def test_transfer_error_known_answer():
    full = measure.ideal_vout(5, 1.2, 16)
    points = {g: measure.ideal_vout(g, 1.2, 16) for g in (-5, 0, 5)}
    assert measure.transfer_error_pct(points, 1.2, 16) == pytest.approx(0, abs=1e-9)
    points[0] = 0.02 * full
    assert measure.transfer_error_pct(points, 1.2, 16) == pytest.approx(2.0)
    # half the output is -50 %, a swapped sign -200 %
    assert measure.transfer_error_pct({5: full / 2}, 1.2, 16) == pytest.approx(-50)
    assert measure.transfer_error_pct({5: -full}, 1.2, 16) == pytest.approx(-200)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        measure.worst([])


def test_sensitivity_and_deviation():
    assert measure.sensitivity(-0.32, 0.32, 1.2) == pytest.approx(53.333, rel=1e-4)
    # swapped ends give the opposite sign
    assert measure.sensitivity(0.32, -0.32, 1.2) < 0
    assert measure.deviation_pct(103, 100) == pytest.approx(3)
    assert measure.deviation_pct(50, 100) == pytest.approx(-50)
    with pytest.raises(ValueError):
        measure.deviation_pct(1, 0)


def test_settle_error_worst_of_both_ends():
    assert measure.settle_error_pct([(0.999, 1.0), (-0.9995, -1.0)]) == pytest.approx(-0.1)
    assert measure.settle_error_pct([(-0.9995, -1.0), (0.999, 1.0)]) == pytest.approx(-0.1)
    assert measure.settle_error_pct([(0.5, 1.0)]) == pytest.approx(-50)


def test_cm_error_is_largest_distance():
    assert measure.cm_error_mv([0.42, 0.39, 0.36], 0.40) == pytest.approx(40)
    assert measure.cm_error_mv([0.36, 0.39, 0.42], 0.40) == pytest.approx(40)
    assert measure.cm_error_mv([0.41], 0.40) == pytest.approx(10)


def test_startup_cycles():
    target = 0.42
    assert measure.startup_cycles([0.0, 0.2, 0.39, 0.41, 0.42], target) == 3
    # a cycle that strays out again counts
    assert measure.startup_cycles([0.0, 0.40, 0.30, 0.41, 0.42], target) == 4
    assert measure.startup_cycles([0.42, 0.42], target) == 1
    with pytest.raises(ValueError):
        measure.startup_cycles([0.42, 0.0], target)


def test_noise_density_known_answer():
    # 7.07 mG rms over 80 kHz is 25 uG/rtHz
    sens = 0.0642
    rms = 7.071e-3 * sens
    assert measure.noise_density_ug(0, 0.5, rms, sens, 160e3) == pytest.approx(25, rel=1e-3)
    # P1 noise at G is amplified by 1/beta - 1 = 3
    assert measure.noise_density_ug(rms / 3, 0.25, 0, sens, 160e3) == pytest.approx(25, rel=1e-3)
    with pytest.raises(ValueError):
        measure.noise_density_ug(rms, 0, 0, sens, 160e3)


def test_offset_and_convergence():
    assert measure.offset_mg(0.00642, 0.0642) == pytest.approx(100)
    assert measure.offset_mg(-0.00642, 0.0642) == pytest.approx(-100)
    assert measure.converged([27, 100]) == 1
    assert measure.converged([0, 64]) == 0
    assert measure.converged([64, 127]) == 0
    assert measure.converged([64, None]) == 0
    with pytest.raises(ValueError):
        measure.converged([])


def test_read_values():
    text = "junk\nvout_p5 = 0.321\nvout_m5 = -3.2e-01\n"
    values = measure.read_values(text, ["vout_p5", "vout_m5"])
    assert values == {"vout_p5": 0.321, "vout_m5": -0.32}


@pytest.mark.parametrize("text", [
    "vout_p5 = 0.3\n",                         # missing
    "vout_p5 = 0.3\nvout_m5 = abc\n",          # garbled
    "vout_p5 = 0.3\nvout_m5 = nan\n",          # not a number
    "vout_p5 = 0.3\nvout_p5 = 0.4\nvout_m5 = 1\n",   # contradicts itself
])
def test_read_values_fails_on_bad_input(text):
    with pytest.raises(ValueError):
        measure.read_values(text, ["vout_p5", "vout_m5"])


def two_pole_loop(dc_gain, pole1, pole2, freqs):
    return [dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]


FREQS = [10 ** (2 + k / 40) for k in range(7 * 40 + 1)]


def test_phase_margin_known_answer():
    # A0 = 1000, poles at 1 kHz and 1 MHz: unity gain near 786 kHz, margin about 51.8 degrees
    gain = two_pole_loop(1000, 1e3, 1e6, FREQS)
    pm, ugf = measure.phase_margin(FREQS, gain)
    w = ugf
    exact = 180 - math.degrees(math.atan(w / 1e3) + math.atan(w / 1e6))
    assert abs(1000 / abs((1 + 1j * w / 1e3) * (1 + 1j * w / 1e6))) == pytest.approx(1, rel=0.01)
    assert pm == pytest.approx(exact, abs=0.2)
    assert 50 < pm < 54


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    with pytest.raises(ValueError):
        measure.phase_margin(FREQS, [-g for g in two_pole_loop(1000, 1e3, 1e6, FREQS)])
    with pytest.raises(ValueError):
        measure.phase_margin(FREQS, [10 + 0j for _ in FREQS])
    with pytest.raises(ValueError):
        measure.phase_margin(FREQS[:3], [1, 2])


def test_middlebrook_recovers_loop_gain():
    # ideal voltage injection sees T itself when the current return is infinite
    loop = two_pole_loop(500, 1e3, 1e6, FREQS)
    tv = loop
    ti = [1e12 for _ in loop]
    assert measure.middlebrook(tv, ti)[0] == pytest.approx(loop[0], rel=1e-6)
    # combining finite returns: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
    t = measure.middlebrook([300], [1000])[0]
    assert 1 / (1 + t) == pytest.approx(1 / 301 + 1 / 1001)


def test_read_wrdata():
    text = " 1e2 1 0 1e2 0 1\n 1e3 0.5 -0.5 1e3 0 0.25\n"
    rows = measure.read_wrdata(text, 2)
    assert rows[1] == (1e3, [complex(0.5, -0.5), complex(0, 0.25)])
    with pytest.raises(ValueError):
        measure.read_wrdata(" 1e2 1 0\n 1e3 1 0\n", 2)
    with pytest.raises(ValueError):
        measure.read_wrdata(" 1e2 1 0 1e2 0 x\n 1e3 1 0 1e3 1 0\n", 2)


def test_settled_code():
    assert measure.settled_code(63.97) == 64
    assert measure.settled_code(0.02) == 0
    for level in (63.5, 128.0, -1.0):
        with pytest.raises(ValueError):
            measure.settled_code(level)


def test_trim_offsets_and_mean():
    assert measure.mean_offset_mg([0.001, 0.003], 0.064) == pytest.approx(31.25)
    assert measure.mean_offset_mg([-0.001, -0.003], 0.064) == pytest.approx(-31.25)
    with pytest.raises(ValueError):
        measure.mean_offset_mg([], 0.064)
    # round half up, in both orders
    assert measure.rounded_mean(40, 39) == 40
    assert measure.rounded_mean(39, 40) == 40
    assert measure.rounded_mean(69, 70) == 70
    assert measure.rounded_mean(127, 127) == 127


def array_charges(unit=2.75e-15, codes=(0, 31, 32, 63, 64, 95, 96, 127)):
    """Charges of an ideal array, the balance units' charge included."""
    return {code: unit * (code - 64) for code in codes}


def test_carry_steps_known_answer():
    steps = measure.carry_steps(array_charges())
    assert set(steps) == set(measure.CARRIES)
    assert all(step == pytest.approx(1, abs=1e-12) for step in steps.values())
    assert measure.trim_lsb(array_charges()) == pytest.approx(2.75e-15)


@pytest.mark.parametrize("code, shift, carry, step", [
    (64, 1.0, (63, 64), 2.0),
    (64, -0.6, (63, 64), 0.4),
    (32, 0.6, (31, 32), 1.6),
    (95, 0.45, (95, 96), 0.55),
])
def test_carry_steps_catch_an_error_either_way(code, shift, carry, step):
    charges = array_charges()
    charges[code] += shift * 2.75e-15
    steps = measure.carry_steps(charges)
    assert steps[carry] == pytest.approx(step)
    assert all(value == pytest.approx(1) for other, value in steps.items() if other != carry)


def test_carry_step_keeps_its_sign():
    charges = array_charges()
    charges[63], charges[64] = charges[64], charges[63]
    assert measure.carry_steps(charges)[(63, 64)] == pytest.approx(-1)


def test_carry_lsb_is_the_sample_own_mean_step():
    # an array 10 % large everywhere still steps by one LSB; a long top code moves the LSB
    assert measure.carry_steps(array_charges(3.025e-15))[(31, 32)] == pytest.approx(1)
    charges = array_charges()
    charges[127] += 12.7 * 2.75e-15
    assert measure.carry_steps(charges)[(31, 32)] == pytest.approx(1 / 1.1)


def test_worst_step_is_farthest_from_one_in_both_orders():
    assert measure.worst_step([1.3, 0.62]) == 0.62
    assert measure.worst_step([0.62, 1.3]) == 0.62
    assert measure.worst_step([0.7, 1.4, 1.0]) == 1.4
    assert measure.worst_step([1.0, 1.4, 0.7]) == 1.4
    assert measure.worst_step([1.2, -0.9]) == -0.9
    with pytest.raises(ValueError):
        measure.worst_step([])


def test_carry_steps_fail_on_a_missing_code_or_a_falling_array():
    with pytest.raises(ValueError):
        measure.carry_steps(array_charges(codes=(0, 31, 32, 63, 64, 95, 127)))
    with pytest.raises(ValueError):
        measure.carry_steps(array_charges(codes=(31, 32, 63, 64, 95, 96, 127)))
    with pytest.raises(ValueError):
        measure.carry_steps(array_charges(-2.75e-15))
    with pytest.raises(ValueError):
        measure.carry_steps(array_charges(0.0))


def test_zero_g_slope_against_secant():
    # 125.3 fF/G at 0 G against a secant of 128.6 fF/G over +-5 G
    assert measure.zero_g_share() == pytest.approx(125.3 / 128.6, rel=2e-3)
    secant = measure.sensitivity(measure.ideal_vout(-5, 1.08, 16), measure.ideal_vout(5, 1.08, 16), 1.08)
    slope = measure.zero_g_slope(1.08, 16)
    assert 1000 * slope / 1.08 == pytest.approx(secant * measure.zero_g_share(), rel=1e-6)
    assert measure.zero_g_slope(1.08, 6, 1.1) == pytest.approx(slope, rel=0.01)
    assert measure.zero_g_slope(1.08, 16, 1.1) == pytest.approx(slope / 1.1)


def test_offset_in_both_referrals():
    # 2.28 mV at 1.08 V reads 39.4 mG by the secant and 40.4 mG by the slope at 0 G
    secant = 1.08 * 128.6e-15 / 2.4e-12
    slope = secant * measure.zero_g_share()
    assert measure.offset_mg(2.28e-3, secant) == pytest.approx(39.4, abs=0.1)
    assert measure.offset_mg(2.28e-3, slope) == pytest.approx(40.4, abs=0.1)
    assert measure.offset_mg(-2.28e-3, slope) == pytest.approx(-measure.offset_mg(2.28e-3, slope))


def array_sensitivity(code, mim_ratio=1.0):
    """Sensitivity of an ideal amplifier, inversely proportional to C_A."""
    return 1e-12 / measure.feedback_cap(code, mim_ratio)


def test_gain_code_estimate_inverts_the_array():
    target = array_sensitivity(16)
    assert measure.gain_code_estimate(16, target, target) == pytest.approx(16)
    assert measure.gain_code_estimate(6, array_sensitivity(6, 1.1), target) == pytest.approx(5.89, abs=0.01)
    assert measure.gain_code_estimate(28, array_sensitivity(28, 0.9), target) == pytest.approx(28.36, abs=0.01)
    # a sensitivity twice the target asks for twice the capacitance, not half
    assert measure.gain_code_estimate(16, 2 * target, target) == pytest.approx(2 * (95.214 + 16) - 95.214, abs=0.01)
    with pytest.raises(ValueError):
        measure.gain_code_estimate(16, -target, target)
    with pytest.raises(ValueError):
        measure.gain_code_estimate(16, target, 0)


def run_search(mim_ratio, first):
    target = array_sensitivity(16)
    measured = {}
    code, done = first, False
    while not done:
        assert code not in measured and len(measured) < 6
        measured[code] = array_sensitivity(code, mim_ratio)
        code, done = measure.gain_search_step(measured, target)
    return code, sorted(measured)


def test_gain_search_finds_the_nearest_code():
    # MIM at +10 %: code 5.89 by the relation, so 6 is nearest and 5 closes the bracket
    assert run_search(1.1, 6) == (6, [5, 6])
    assert run_search(1.1, 16) == (6, [5, 6, 16])
    assert run_search(0.9, 28) == (28, [28, 29])
    assert run_search(1.0, 16) == (16, [16, 17])
    # beyond the array the search ends at its end
    assert run_search(1.3, 4) == (0, [0, 4])
    assert run_search(0.7, 28) == (31, [28, 31])


def test_gain_search_picks_the_nearer_of_the_pair_in_both_orders():
    assert measure.gain_search_step({9: 1.004, 10: 0.990}, 1.0) == (9, True)
    assert measure.gain_search_step({9: 1.010, 10: 0.996}, 1.0) == (10, True)
    assert measure.gain_search_step({10: 0.996, 9: 1.010}, 1.0) == (10, True)


def test_gain_search_steps_towards_the_target():
    # too sensitive means too little C_A, so the next code is higher
    code, done = measure.gain_search_step({16: 1.02}, 1.0)
    assert not done and code == 18
    code, done = measure.gain_search_step({16: 0.98}, 1.0)
    assert not done and code == 14
    # a guess on a measured code moves into the open interval
    code, done = measure.gain_search_step({16: 1.001}, 1.0)
    assert not done and code == 17


@pytest.mark.parametrize("measured,target", [
    ({}, 1.0),
    ({16: 1.0, 17: 1.01}, 1.0),
    ({16: 1.0, 17: 1.0}, 1.0),
    ({16: -1.0}, 1.0),
    ({32: 1.0}, 1.0),
    ({16: 1.0}, 0.0),
    ({16: float("nan")}, 1.0),
])
def test_gain_search_rejects_bad_input(measured, target):
    with pytest.raises(ValueError):
        measure.gain_search_step(measured, target)


def test_plate_slope_and_sample_noise():
    assert measure.plate_slope_f_per_g() == pytest.approx(125.3e-15, rel=2e-3)
    assert measure.sample_noise_v(0.1e-3, 0.25, 0.3e-3) == pytest.approx(math.hypot(0.3e-3, 0.3e-3))
    assert measure.sample_noise_v(0.1e-3, 0.5, 0.0) == pytest.approx(0.1e-3)
    with pytest.raises(ValueError):
        measure.sample_noise_v(0.1e-3, 0.0, 0.3e-3)

def noise_summary(entries):
    """An ASCII raw file of ngspice's integrated noise holding the given vectors."""
    lines = ["Title: noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(entries)]
    values = list(entries.values())
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


SOURCES = {
    # a compiled MOS: its head entry repeats one source and must not count
    "onoise_total_n.xcore.xota.xinp.nsg13_lv_pmos": 4e-6,
    "onoise_total_n.xcore.xota.xinp.nsg13_lv_pmos_idid": 4e-6,
    "onoise_total_n.xcore.xota.xinp.nsg13_lv_pmos_igs": 3e-6,
    # plain resistors, at the top and inside a cell, and a switch with a single entry
    "onoise_total_rsupply": 12e-6,
    "onoise_total_rsupply_thermal": 12e-6,
    "onoise_total_rsupply_1overf": 0.0,
    "onoise_total_r.xfront.rwire_sp": 2e-6,
    "onoise_total_r.xfront.rwire_sp_thermal": 2e-6,
    "onoise_total_shold_gp": 1e-6,
}
HEADS = ("onoise_total_n.xcore.xota.xinp.nsg13_lv_pmos", "onoise_total_rsupply", "onoise_total_r.xfront.rwire_sp")


def summary_with_total(sources):
    total = math.sqrt(sum(value ** 2 for name, value in sources.items() if name not in HEADS))
    return {"onoise_total": total, "inoise_total": 1.0, **sources}, total


def test_device_noise_sums_each_device_sources():
    entries, total = summary_with_total(SOURCES)
    vectors = measure.read_noise_summary(noise_summary(entries))
    assert vectors["onoise_total_rsupply_thermal"] == pytest.approx(12e-6)
    powers = measure.device_noise(vectors, total)
    assert powers == pytest.approx({"xcore.xota.xinp": 25e-12, "rsupply": 144e-12, "xfront.rwire_sp": 4e-12,
                                    "shold_gp": 1e-12})
    with pytest.raises(ValueError):
        measure.device_noise(vectors, 2 * total)


def test_noise_summary_fails_on_garbled_input():
    entries, total = summary_with_total(SOURCES)
    text = noise_summary(entries)
    with pytest.raises(ValueError):
        measure.read_noise_summary(text.replace("No. Variables: 11", "No. Variables: 12"))
    with pytest.raises(ValueError):
        measure.read_noise_summary(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        measure.read_noise_summary(text.replace("2.000000000000000e-06", "2.0e-0x"))
    with pytest.raises(ValueError):
        measure.read_noise_summary("onoise_total = 1\n")
    del entries["onoise_total_rsupply_thermal"]
    with pytest.raises(ValueError):
        measure.device_noise(measure.read_noise_summary(noise_summary(entries)), total)


def test_noise_parts_add_up_to_the_density():
    sens = 0.0642
    p1 = {"a": (20e-6) ** 2, "b": (10e-6) ** 2}
    p2 = {"b": (300e-6) ** 2, "c": (100e-6) ** 2}
    parts = measure.noise_parts_ug(p1, 0.25, p2, sens, 160e3)
    whole = measure.noise_density_ug(math.sqrt(sum(p1.values())), 0.25, math.sqrt(sum(p2.values())), sens, 160e3)
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(whole)
    # P1 noise at G counts three times over at beta = 0.25
    assert parts["a"] == pytest.approx(1e6 * 60e-6 / sens / math.sqrt(80e3))
    assert parts["c"] == pytest.approx(1e6 * 100e-6 / sens / math.sqrt(80e3))
    with pytest.raises(ValueError):
        measure.noise_parts_ug(p1, 0, p2, sens, 160e3)


def test_device_label():
    assert measure.device_label("n.xcore.xota.xinp.nsg13_lv_pmos") == "xcore.xota.xinp"
    assert measure.device_label("r.xfront.rwire_sp") == "xfront.rwire_sp"
    assert measure.device_label("rsupply") == "rsupply"


def binary_raw(names, rows, flags="real"):
    header = ["Title: t", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    payload = struct.pack(f"<{len(names) * len(rows)}d", *[value for row in rows for value in row])
    return ("\n".join(header) + "\nBinary:\n").encode() + payload


def test_binary_raw_state_interpolates_between_points():
    names = ["time", "v(outp)", "v(n.xm1#gp)", "i(vdd)", "v(xdut.q)"]
    rows = [(0.0, 0.1, 9.0, 1.0, 0.0), (1e-6, 0.3, 9.0, 2.0, 1.2), (3e-6, 0.7, 9.0, 3.0, 1.2)]
    found_names, found_rows = measure.read_binary_raw(binary_raw(names, rows))
    assert found_names == names and found_rows[1] == rows[1]
    state = measure.state_at(found_names, found_rows, 2e-6)
    # nodes only, internal device nodes and currents left out
    assert state == pytest.approx({"outp": 0.5, "xdut.q": 1.2})
    assert measure.state_at(found_names, found_rows, 0.25e-6)["outp"] == pytest.approx(0.15)
    with pytest.raises(ValueError):
        measure.state_at(found_names, found_rows, 4e-6)


def test_binary_raw_that_is_short_or_complex_fails():
    names, rows = ["time", "v(a)"], [(0.0, 1.0), (1e-6, 2.0)]
    with pytest.raises(ValueError):
        measure.read_binary_raw(binary_raw(names, rows)[:-8])
    with pytest.raises(ValueError):
        measure.read_binary_raw(binary_raw(names, rows, flags="complex"))
    with pytest.raises(ValueError):
        measure.read_binary_raw(b"Title: t\nValues:\n0 1\n")
