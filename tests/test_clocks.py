import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clocks  # noqa: E402

TOLERANCE = 1e-14       # seconds between a corner and the time point that lands on it
value = clocks.value
timing = clocks.timing


def longest_deck(include):
    """Stop time of the longest transient among the decks that include the clock file."""
    stops = [value(match) for deck in (ROOT / "benches").glob("*.spice")
             if f".include benches/{include}\n" in deck.read_text()
             for match in re.findall(r"^\s*tran 50n (\S+)", deck.read_text(), re.M)]
    if not stops:
        raise ValueError(f"no deck includes {include}")
    return max(stops)


def ordinary_edges(times, cycles, segments, decision_ns=0):
    """Corner times of the ordinary clock edges, each edge in segments, and of the decision window after P2."""
    period, edge = times["period"], times["edge"]
    starts, falls = [], []
    for cycle in range(cycles):
        base = cycle * period
        starts += [base + times["p1_end"], base + period - edge, base + times["p2_start"], base + times["p2_end"]]
        falls.append(base + times["p2_end"])
    corners = [start + step * edge / segments for start in starts for step in range(segments + 1)]
    return corners + decision_window(falls, edge, decision_ns)


def decision_window(falls, edge, decision_ns):
    return [fall + edge + nanosecond * 1e-9 for fall in falls for nanosecond in range(1, decision_ns + 1)]


def time_points(include, stop, tmp_path):
    param_line, _ = timing()
    deck = tmp_path / "clocks.sp"
    deck.write_text(f"clocks alone\n{param_line}\n.param long_p2=29.96u\n.include {include}\n"
                    "rload_p1 p1_unit 0 1k\nrload_p2 p2_unit 0 1k\n"
                    f".control\ntran 50n {stop:.12g}\nwrdata {tmp_path / 'points.txt'} v(p1_unit)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return [float(line.split()[0]) for line in (tmp_path / "points.txt").read_text().splitlines() if line.strip()]


def missing(points, corners, stop):
    return [corner for corner in corners if corner <= stop and min(abs(point - corner) for point in points) > TOLERANCE]


def test_every_ordinary_corner_is_a_time_point(tmp_path):
    stop = longest_deck("clocks.spice")
    _, times = timing()
    assert stop <= clocks.CYCLES * times["period"]
    points = time_points(ROOT / "benches" / "clocks.spice", stop, tmp_path)
    corners = ordinary_edges(times, clocks.CYCLES, clocks.SEGMENTS, clocks.DECISION_NS)
    assert len([corner for corner in corners if corner <= stop]) > 1800
    assert missing(points, corners, stop) == []


def test_every_corner_of_the_long_p2_is_a_time_point(tmp_path):
    stop = longest_deck("clocks_long_p2.spice")
    _, times = timing()
    long_p2, edge = 29.96e-6, times["edge"]
    third_fall = 2 * times["period"] + times["p2_start"] + edge + long_p2
    corners = [corner for corner in ordinary_edges(times, 3, clocks.SEGMENTS, clocks.DECISION_NS)
               if corner < 2 * times["period"] + times["p2_end"]]
    corners += [third_fall + step * edge / clocks.SEGMENTS for step in range(clocks.SEGMENTS + 1)]
    corners += decision_window([third_fall], edge, clocks.DECISION_NS)
    points = time_points(ROOT / "benches" / "clocks_long_p2.spice", stop, tmp_path)
    assert missing(points, corners, stop) == []


def test_repeating_pulse_sources_are_caught(tmp_path):
    _, times = timing()
    stop = 125e-6
    points = time_points(ROOT / "tests" / "cases" / "clocks_pulse.spice", stop, tmp_path)
    found = missing(points, ordinary_edges(times, 20, 1), stop)
    assert found
    assert any(abs(corner - 46.904e-6) < 1e-12 for corner in found)


def test_a_missing_harness_line_fails(tmp_path):
    with pytest.raises(ValueError):
        longest_deck("no_such_clocks.spice")
    with pytest.raises(ValueError):
        clocks.value("3.152q")
