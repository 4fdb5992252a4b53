import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import robustness  # noqa: E402


def test_stops_are_placed_after_their_edge():
    assert robustness.nearest_edge("trim", 46.9026e-6) == "0.6 ns after the start of the P2 rise of cycle 7"
    assert robustness.nearest_edge("quick", 31.1569e-6) == "10.9 ns after the start of the P2 fall of cycle 4"
    assert robustness.nearest_edge("quick", 6.2495e-6) == "1.5 ns after the start of the P1 rise of cycle 1"
    assert robustness.nearest_edge("quick", 1e-6) == "before the first edge"


def test_the_settle_deck_has_its_long_p2():
    assert robustness.nearest_edge("settle", 45.6145e-6) == "0.5 ns after the start of the P2 fall of cycle 2"
    assert robustness.nearest_edge("settle", 30e-6).endswith("P2 rise of cycle 2")
    assert robustness.nearest_edge("quick", 30e-6).endswith("P2 rise of cycle 4")


def deck(root, path, transient, log):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("title\n.control\n" + ("tran 50n 10u\n" if transient else "op\n") + ".endc\n")
    (folder / "run.log").write_text(log)


def test_survey_counts_transients_and_their_stops(tmp_path):
    stop = 'doAnalyses: TRAN:  Timestep too small; time = 3.1526e-06, timestep = 6.25e-20: trouble with node "vdd"\n'
    deck(tmp_path, "trim/spec/trim_carry/slow_sample_1/trim_pos", True, stop)
    deck(tmp_path, "trim/spec/trim_carry/slow_sample_1/trim_neg", True, "vout_c0 = -0.1\n")
    deck(tmp_path, "trim/spec/trim_carry/slow_sample_1/noise_p1", False, "error\n")
    deck(tmp_path, "trim/spec/trim_carry/slow_sample_1/noise_p2_bare", False, "p2_rms_out = 1\n")
    decks = robustness.survey(tmp_path)
    assert len(decks) == 2
    stopped = [entry for entry in decks if entry[2]]
    assert [(entry[1], entry[2]) for entry in stopped] == [("trim_carry", [3.1526e-06])]
    assert robustness.held_repeats(tmp_path) == ["trim/spec/trim_carry/slow_sample_1/noise_p2_bare"]
    assert robustness.report(tmp_path, []) == (2, 1)
    assert "P2 rise of cycle 0" in (tmp_path / "report.txt").read_text()


def test_a_log_without_its_deck_fails(tmp_path):
    folder = tmp_path / "corners" / "spec" / "quick" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    with pytest.raises(FileNotFoundError):
        robustness.survey(tmp_path)
