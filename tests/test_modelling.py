import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from sense import measure, modelling  # noqa: E402


def cells_text():
    return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("frontend", "gain_array", "trim_array", "icmfb"))


# CAPACITORS
def test_mim_cap_area_and_sidewall():
    assert modelling.mim_cap(37.04, 37.04) == pytest.approx(2.0638688e-12, rel=1e-9)
    assert modelling.mim_cap(1.25, 1.25, 0.9 * 1.5e-15) == pytest.approx(0.9 * 2.34375e-15 + 0.2e-15, rel=1e-9)
    assert modelling.mim_cap(10, 10, temp_c=127) == pytest.approx(
        (150e-15 + 1.6e-15) * (1 + 3.6e-4 + 2e-5), rel=1e-9)
    with pytest.raises(ValueError):
        modelling.mim_cap(0, 1)


def test_summing_node_caps_of_the_cells():
    caps = modelling.summing_node_caps(cells_text(), 1.5e-15, 27)
    assert caps["C_DS"] == pytest.approx(6.0110e-12, rel=1e-4)
    assert caps["C_REF"] == pytest.approx(2.1847e-12, rel=1e-4)
    assert caps["C_FIXED"] == pytest.approx(2.0639e-12, rel=1e-4)
    assert caps["C_GAIN_UNIT"] == pytest.approx(21.694e-15, rel=1e-4)
    assert caps["C_TRIM_UNIT"] == pytest.approx(2.544e-15, rel=1e-3)
    assert caps["C_WIRE"] == pytest.approx(75e-15, rel=1e-9)
    assert caps["C_CORRECTION"] == pytest.approx(0.4998e-12, rel=1e-3)
    assert caps["C_SENSE"] == pytest.approx(39.8e-15, rel=1e-3)


def test_summing_node_caps_follow_the_mim_corner():
    typical = modelling.summing_node_caps(cells_text(), 1.5e-15, 27)
    low = modelling.summing_node_caps(cells_text(), 0.9 * 1.5e-15, 27)
    assert low["C_REF"] / typical["C_REF"] == pytest.approx(0.9, abs=3e-3)
    assert low["C_WIRE"] == typical["C_WIRE"]


def test_missing_gain_unit_fails():
    text = cells_text().replace("XCu_p4_15 sump plate_p4 cap_cmim w=3.75u l=3.75u\n", "")
    with pytest.raises(ValueError, match="bit 4"):
        modelling.summing_node_caps(text, 1.5e-15, 27)


def test_unequal_sides_fail_in_both_orders():
    for old, new in (("XCr_p sump cr_drive_p cap_cmim w=38.11u", "XCr_p sump cr_drive_p cap_cmim w=36.11u"),
                     ("XCr_n sumn cr_drive_n cap_cmim w=38.11u", "XCr_n sumn cr_drive_n cap_cmim w=36.11u")):
        with pytest.raises(ValueError, match="C_REF"):
            modelling.summing_node_caps(cells_text().replace(old, new), 1.5e-15, 27)


def test_garbled_size_and_missing_cell_fail():
    with pytest.raises(ValueError):
        modelling.summing_node_caps(cells_text().replace("w=63.25u", "w=six"), 1.5e-15, 27)
    with pytest.raises(ValueError, match="netlist has no gain_array"):
        modelling.summing_node_caps((ROOT / "cells" / "frontend.spice").read_text(), 1.5e-15, 27)


# GAIN TABLE
def gain_values(low=71.0):
    values = {f"gain_db_{label}": 70.0 for _, plus, minus in modelling.GAIN_SHARES for label in (plus, minus)}
    values["gain_db_p100"], values["gain_db_m100"] = low, low + 0.1
    return values


def test_gain_table_averages_both_signs():
    assert modelling.gain_table(gain_values())["GAIN_DB_100"] == pytest.approx(71.05)
    assert modelling.gain_table(gain_values())["GAIN_DB_000"] == pytest.approx(70.0)


def test_gain_table_fails_on_signs_apart_or_missing():
    values = gain_values()
    values["gain_db_m125"] = 60.0
    with pytest.raises(ValueError):
        modelling.gain_table(values)
    values = gain_values()
    del values["gain_db_p50"]
    with pytest.raises(KeyError):
        modelling.gain_table(values)


# SETTLING
def test_settling_tau_of_an_exponential():
    tau = 120e-9
    first, second = [(t, 0.3 * (1 - math.exp(-t / tau))) for t in (100e-9, 300e-9)]
    assert modelling.settling_tau(0.3, first, second) == pytest.approx(tau, rel=1e-9)
    assert modelling.settling_tau(-0.3, (first[0], -first[1]), (second[0], -second[1])) == pytest.approx(tau)


def test_settling_tau_fails_when_not_decaying_or_out_of_order():
    with pytest.raises(ValueError):
        modelling.settling_tau(0.3, (100e-9, 0.29), (50e-9, 0.295))
    with pytest.raises(ValueError):
        modelling.settling_tau(0.3, (100e-9, 0.29), (200e-9, 0.31))
    with pytest.raises(ValueError):
        modelling.settling_tau(0.3, (100e-9, 0.299), (200e-9, 0.29))


def test_tail_tau_skips_pairs_under_the_floor():
    tau = 80e-9
    samples = [(t, 1 - math.exp(-t / tau)) for t in (50e-9, 100e-9, 150e-9)]
    samples.append((400e-9, 1.0001))
    assert modelling.tail_tau(1.0, samples, 1e-3) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(ValueError):
        modelling.tail_tau(1.0, samples, 0.9)


# NOISE
def test_kt_over_c_noise_known_value():
    assert modelling.kt_over_c_noise(27, 1e-12, 0.5) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12))
    with pytest.raises(ValueError):
        modelling.kt_over_c_noise(27, 1e-12, 0)


# NONLINEARITY
def test_nonlinearity_of_a_parabola():
    pairs = [(x, x * x) for x in range(-10, 11)]
    assert modelling.nonlinearity_pct(pairs) == pytest.approx(100 * (100 - 770 / 21) / 50)
    assert modelling.nonlinearity_pct([(x, 3 * x + 1) for x in range(-10, 11)]) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_picks_the_worst_bump_at_either_end():
    line = [(x, float(x)) for x in range(-10, 11)]
    first = [(x, y + (0.5 if x == -10 else 0.2 if x == 10 else 0)) for x, y in line]
    last = [(-x, -y) for x, y in first]
    assert modelling.nonlinearity_pct(first) == pytest.approx(modelling.nonlinearity_pct(last))
    assert modelling.nonlinearity_pct(first) > modelling.nonlinearity_pct(
        [(x, y + (0.2 if abs(x) == 10 else 0)) for x, y in line])


def test_nonlinearity_needs_21_points_that_vary():
    with pytest.raises(ValueError):
        modelling.nonlinearity_pct([(x, x) for x in range(20)])
    with pytest.raises(ValueError):
        modelling.nonlinearity_pct([(x, 1.0) for x in range(21)])


# MODEL RUN OUTPUT
def sweep_text(count=3):
    return "".join(f"point {k} {k - 1}.0 {k}e-13 {k}e-2\n" for k in range(count)) + "noise_rms_v = 1e-4\n"


def test_read_points():
    assert modelling.read_points(sweep_text(), 3) == [(-1.0, 0.0, 0.0), (0.0, 1e-13, 1e-2), (1.0, 2e-13, 2e-2)]


def test_read_points_fails_on_missing_repeated_or_garbled():
    with pytest.raises(ValueError):
        modelling.read_points(sweep_text(2), 3)
    with pytest.raises(ValueError):
        modelling.read_points(sweep_text() + "point 1 0.0 1e-13 1e-2\n", 3)
    with pytest.raises(ValueError):
        modelling.read_points(sweep_text().replace("point 1 0.0", "point 1 zero"), 3)
    with pytest.raises(ValueError):
        modelling.read_points(sweep_text().replace("point 2 1.0 2e-13 2e-2", "point 2 1.0 2e-13"), 3)
    with pytest.raises(ValueError):
        modelling.read_points(sweep_text().replace("2e-2", "nan"), 3)


def test_parameter_list():
    assert modelling.parameter_list({"VDD": 1.08, "C_REF": 2e-12}) == ".C_REF(2e-12), .VDD(1.08),"
    with pytest.raises(ValueError):
        modelling.parameter_list({"vdd": 1.0})
    with pytest.raises(ValueError):
        modelling.parameter_list({"VDD": float("inf")})


# MODEL AGAINST ITS CHARGE EQUATIONS
def test_model_sweep_matches_charge_equations(tmp_path):
    image = tmp_path / "run.vvp"
    overrides = ".GAIN_DB_000(200), .GAIN_DB_025(200), .GAIN_DB_050(200), .GAIN_DB_075(200), .GAIN_DB_100(200), " \
                ".GAIN_DB_110(200), .GAIN_DB_125(200), .SETTLE_TAU_NS(1),"
    subprocess.run(["iverilog", "-g2012", "-s", "sense_model_run", "-o", str(image), f"-DMODEL_PARAMETERS={overrides}",
                    "-Psense_model_run.POINTS=21", "-Psense_model_run.NOISE_CYCLES=200",
                    str(ROOT / "rtl/sense_model.sv"), str(ROOT / "rtl/sense_model_run.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    points = modelling.read_points(text, 21)
    caps = modelling.summing_node_caps(cells_text(), 1.5e-15, 27)
    feedback = caps["C_FIXED"] + 16 * caps["C_GAIN_UNIT"]
    rest = (0.5e-12 + caps["C_WIRE"] + caps["C_REF"] + caps["C_FIXED"] + 31 * caps["C_GAIN_UNIT"]
            + caps["C_DS"] * 0.4e-12 / (caps["C_DS"] + 0.4e-12) + 191 * caps["C_TRIM_UNIT"]
            + caps["C_CORRECTION"] + caps["C_SENSE"])
    correction = caps["C_CORRECTION"] + 15 * caps["C_GAIN_UNIT"]
    sense_share = 2 * caps["C_SENSE"] / (2 * caps["C_SENSE"] + 10e-15)
    for accel, difference, vout in points:
        c1, c2 = measure.plate_caps(accel)
        assert difference == pytest.approx(c1 - c2, rel=1e-6, abs=1e-20)
        # the ICMFB leaves 1/(1 + loop) of the summing nodes' common-mode step, which shortens the plates' step
        total = (c1 + c2) / 2 + rest
        common = 1.2 * ((c1 + c2) / 2 - caps["C_REF"]) / total
        residual = common / (1 + 300 * sense_share * correction / total)
        assert vout == pytest.approx((c1 - c2) * (1.2 - residual) / feedback, rel=2e-3, abs=1e-6)
    assert measure.read_values(text, ["noise_rms_v"])["noise_rms_v"] == pytest.approx(0.36e-3, rel=0.15)
