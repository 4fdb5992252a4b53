import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic  # noqa: E402

MODEL_LOG = """lsb_mv = 1.26628
model_noise_mv = 0
FAIL final code 25 from 13 and 36 (trim 24 swap 0 done 1 at 324900000)
runs = 410
checks = 8201
failures = 3
"""

RESET_LOG = """UNKNOWN done x power-up, reset asserted at 3051000
checks = 606
reset_unknowns = 2
"""


def row(first, second, final, failed=0, residue=0.25, noise=0.0):
    return {"part": "-1", "imbalance_ff": "0", "offset_mv": "0", "noise_mv": str(noise), "first": str(first),
            "second": str(second), "final": str(final), "residue_lsb": str(residue), "low_lsb": "-0.55",
            "high_lsb": "1.05", "failed_checks": str(failed)}


def test_known_logs_give_known_counts():
    assert logic.read_count(MODEL_LOG, "failures") == 3
    assert logic.read_count(MODEL_LOG, "checks") == 8201
    assert logic.read_count(RESET_LOG, "reset_unknowns") == 2


def test_missing_summary_raises():
    stopped = MODEL_LOG.split("failures")[0]
    with pytest.raises(ValueError, match="stopped early"):
        logic.read_count(stopped, "failures")
    with pytest.raises(ValueError):
        logic.read_count("", "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures = 3 4",
                                  "failures ="])
def test_garbled_summary_raises(line):
    with pytest.raises(ValueError):
        logic.read_count(MODEL_LOG.replace("failures = 3", line), "failures")


def test_repeated_summary_raises():
    with pytest.raises(ValueError, match="printed 2 times"):
        logic.read_count(MODEL_LOG + "failures = 0\n", "failures")


def test_summary_of_records():
    figures = logic.summary([row(40, 39, 40), row(13, 36, 25, residue=-0.4, noise=0.36)])
    assert figures["runs"] == 2 and figures["failed_runs"] == 0 and figures["converged"] == 1
    assert figures["residue_quiet_high_lsb"] == pytest.approx(0.25)
    assert figures["residue_noisy_low_lsb"] == pytest.approx(-0.4)
    assert figures["offset_after_noisy_mg"] == pytest.approx(8.12, rel=1e-2)


def test_passed_record_with_wrong_mean_raises():
    with pytest.raises(ValueError, match="rounded mean"):
        logic.summary([row(13, 36, 24)])
    assert logic.summary([row(13, 36, 24, failed=1)])["failed_runs"] == 1


def test_missing_source_raises(tmp_path):
    with pytest.raises(ValueError, match="missing source"):
        logic.simulate("trim_ctrl_model_tb", [tmp_path / "sense_model.sv"], tmp_path)
