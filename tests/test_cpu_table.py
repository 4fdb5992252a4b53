import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_table  # noqa: E402

LOG = """\
118.50 1.50 /usr/local/bin/ngspice -b /ci/build/signoff/sense/spec/trim/slow_sample_1/trim_pos/run.sp
Command exited with non-zero status 1
60.00 0.00 /usr/local/bin/ngspice -b /ci/build/signoff/sense/spec/trim/slow_sample_2/trim_neg_repeat/run.sp
30.00 0.00 /usr/local/bin/ngspice -b /ci/build/signoff/sense/spec/quick/tt/run.sp
6.00 0.00 /usr/local/bin/ngspice -b /ci/build/signoff/sense/faults/fixed_cap_full_ca/build/signoff/x/run.sp
3.00 0.00 /usr/local/bin/ngspice -b /ci/build/signoff/ota_core/spec/core_loop/fast/run.sp
0.60 0.00 /usr/local/bin/ngspice -b /tmp/pytest-of-root/pytest-1/test_x0/clocks.sp
"""


def test_minutes_add_up_by_bench():
    rows = {part: (minutes, runs) for part, minutes, runs in cpu_table.table(LOG)}
    assert rows["sense trim"] == (pytest.approx(3.0), 2)
    assert rows["sense quick"] == (pytest.approx(0.5), 1)
    assert rows["ota_core core_loop"] == (pytest.approx(0.05), 1)
    assert rows["tests"] == (pytest.approx(0.01), 1)
    assert list(rows)[0] == "sense trim"


def test_fault_runs_count_as_faults():
    assert cpu_table.part_of("/ci/build/signoff/sense/faults/gain_bits_reversed/spec/model/tt/p2_step/run.sp") == "sense faults"


def test_a_garbled_or_empty_log_fails():
    with pytest.raises(ValueError):
        cpu_table.table("12.0 ngspice run.sp\n")
    with pytest.raises(ValueError):
        cpu_table.table("\n")
