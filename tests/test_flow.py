import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

# The cases are the flow's own logs and reports from scripts/flow.py. The stopped case ended detailed routing
# after its second iteration (DETAILED_ROUTE_END_ITERATION=1), so that its report lists violations.
CLEAN_LOG = CASES / "flow_route_clean.log"
CLEAN_REPORT = CASES / "flow_route_clean_drc.rpt"
STOPPED_LOG = CASES / "flow_route_stopped.log"
STOPPED_REPORT = CASES / "flow_route_stopped_drc.rpt"
SLOW = CASES / "flow_timing_slow.log"
FAST = CASES / "flow_timing_fast.log"


def corner(setup, hold):
    return f"tns max 0.00\nworst slack max {setup}\nworst slack min {hold}\n"


# ROUTING VIOLATIONS
def test_known_route_reports():
    assert flow.read_drc(CLEAN_LOG, CLEAN_REPORT) == 0
    assert flow.read_drc(STOPPED_LOG, STOPPED_REPORT) == 19


def test_last_iteration_counts():
    log = STOPPED_LOG.read_text()
    assert "Number of violations = 70." in log
    assert flow.drc_errors(log, STOPPED_REPORT.read_text()) == 19


def test_report_and_log_disagree():
    with pytest.raises(ValueError):
        flow.read_drc(CLEAN_LOG, STOPPED_REPORT)
    with pytest.raises(ValueError):
        flow.read_drc(STOPPED_LOG, CLEAN_REPORT)


def test_garbled_route_log():
    garbled = CLEAN_LOG.read_text().replace("Number of violations", "Number of violatoins")
    with pytest.raises(ValueError):
        flow.drc_errors(garbled, "")
    with pytest.raises(ValueError):
        flow.drc_errors("", "")


def test_missing_route_report(tmp_path):
    with pytest.raises(OSError):
        flow.read_drc(CLEAN_LOG, tmp_path / "5_route_drc.rpt")
    with pytest.raises(OSError):
        flow.read_drc(tmp_path / "5_2_route.log", CLEAN_REPORT)


# SLACK
def test_known_timing_reports():
    assert flow.corner_slacks(SLOW.read_text()) == (48.7427, 0.4055)
    assert flow.corner_slacks(FAST.read_text()) == (49.3597, 0.0504)
    assert flow.read_slacks([SLOW, FAST]) == (48.7427, 0.0504)


def test_worst_in_both_orders():
    first, second = corner(12.5, -0.02), corner(-3.25, 0.4)
    assert flow.worst_slacks([first, second]) == (-3.25, -0.02)
    assert flow.worst_slacks([second, first]) == (-3.25, -0.02)
    assert flow.read_slacks([FAST, SLOW]) == flow.read_slacks([SLOW, FAST])


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max INF\nworst slack min 1.0\n",
    "worst slack max 1e+30\nworst slack min 1.0\n",
    "worst slack max 1.0 ns\nworst slack min 1.0\n",
    "worst slack max 1.0\nworst slack min 1.0\nworst slack min 2.0\n",
    "worst slack max nan\nworst slack min 1.0\n",
    "",
])
def test_garbled_timing_report(text):
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


def test_truncated_timing_report():
    text = FAST.read_text()
    with pytest.raises(ValueError):
        flow.corner_slacks(text[:text.index("worst slack min")])


def test_no_corner_or_missing_report(tmp_path):
    with pytest.raises(ValueError):
        flow.worst_slacks([])
    with pytest.raises(OSError):
        flow.read_slacks([SLOW, tmp_path / "fast.log"])


def test_timing_warning_fails():
    text = "[WARNING STA-0366] port 'nokit_port' not found.\n" + SLOW.read_text()
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


# A FLOW THAT CAN'T RUN
def test_without_flow_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    environment["FLOW_HOME"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
