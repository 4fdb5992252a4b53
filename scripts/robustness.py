import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import clocks
from sense import held

CONFIG = "signoff/robustness/robustness.toml"
CORNERS = "tt,slow,fast,slow_mim_bcs,fast_low_supply,fast_mim_wcs"
SAMPLES = 32

# Each run is one signoff sim call (benches, corners, mismatch samples, cores), and the three run at once.
CAMPAIGN = {
    "corners": (["quick", "cm", "power", "settle", "startup", "chain", "loop", "noise"], CORNERS, 0, 3),
    "quick": (["quick"], "slow", SAMPLES, 2),
    "trim": (["trim_carry"], "slow", SAMPLES, 4),
}

LONG_P2 = 29.96e-6      # the settle deck's third P2
STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
TRAN = re.compile(r"^\s*tran\s", re.M)


def edges(bench, until):
    """(time, name) of every clock edge's start up to a time; the settle deck's third P2 lasts long_p2."""
    times = clocks.timing()[1]
    period, edge = times["period"], times["edge"]
    found = []
    cycle = 0
    while cycle * period <= until:
        base = cycle * period
        found += [(base + times["p1_end"], f"P1 fall of cycle {cycle}"),
                  (base + times["p2_start"], f"P2 rise of cycle {cycle}")]
        if bench == "settle" and cycle == 2:
            found.append((base + times["p2_start"] + edge + LONG_P2, f"P2 fall of cycle {cycle}"))
            break
        found += [(base + times["p2_end"], f"P2 fall of cycle {cycle}"),
                  (base + period - edge, f"P1 rise of cycle {cycle + 1}")]
        cycle += 1
    return sorted(found)


def nearest_edge(bench, time):
    """The last clock edge that starts at or before a time, and how long before."""
    before = [(start, name) for start, name in edges(bench, time) if start <= time + 1e-15]
    if not before:
        return "before the first edge"
    start, name = before[-1]
    return f"{1e9 * (time - start):.4g} ns after the start of the {name}"


def deck_bench(log, root):
    """Bench of a run folder: spec/BENCH/CORNER[/RUN]/run.log below a run's folder."""
    parts = log.relative_to(root).parts
    return parts[parts.index("spec") + 1]


def survey(root):
    """Every transient deck below root, with the instants at which it stopped."""
    decks = []
    for log in sorted(root.rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            raise FileNotFoundError(f"{log} has no deck beside it")
        if not TRAN.search(deck.read_text()):
            continue
        stops = [float(match) for match in STOP.findall(log.read_text())]
        decks.append((log.parent.relative_to(root), deck_bench(log, root), stops))
    return decks


def held_repeats(root):
    """Held decks whose .op failed and that were run again under other numerics."""
    suffixes = tuple(f"_{label}" for label, _ in held.REPEATS)
    return sorted(str(log.parent.relative_to(root)) for log in root.rglob("run.log")
                  if log.parent.name.endswith(suffixes))


def carry_offsets(root):
    """Offsets after trim of the carry decks, from each trim sample's command log."""
    rows = []
    for log in sorted(root.rglob("command.log")):
        text = log.read_text()
        carry = re.search(r"^carry = (\S+)$", text, re.M)
        offset = re.search(r"^offset_after_carry_mg = (\S+)$", text, re.M)
        if carry and offset:
            rows.append((log.parent.name, carry.group(1), float(offset.group(1))))
    return rows


def report(root, failures):
    decks = survey(root)
    stopped = [deck for deck in decks if deck[2]]
    repeats = held_repeats(root)
    lines = [f"transient decks: {len(decks)}",
             f"decks that stopped: {len(stopped)}",
             f"held decks repeated after a failed .op: {len(repeats)} {' '.join(repeats)}",
             f"signoff runs with a missed row or a failure: {' '.join(failures) or 'none'}", ""]
    for folder, bench, stops in stopped:
        for time in stops:
            lines.append(f"{folder}: stopped at {1e6 * time:.7g} us, {nearest_edge(bench, time)}")
    carries = carry_offsets(root)
    if carries:
        lines += ["", "offset after trim of the carry decks (mG):"]
        lines += [f"{sample} {carry}: {offset:.4g}" for sample, carry, offset in carries]
    text = "\n".join(lines) + "\n"
    (root / "report.txt").write_text(text)
    print(text, end="")
    return len(decks), len(stopped)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: robustness.py OUT")
    root = Path(argv[1])
    root.mkdir(parents=True, exist_ok=True)

    def sim(name):
        benches, corners, samples, cores = CAMPAIGN[name]
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corners, "--samples", str(samples),
                   "-j", str(cores), "--out", str(root / name)]
        with open(root / f"{name}.log", "w") as out:
            return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode

    # A signoff sim that misses a row at a crossing still ran its decks, so its status is listed, not judged.
    with ThreadPoolExecutor(max_workers=len(CAMPAIGN)) as pool:
        codes = dict(zip(CAMPAIGN, pool.map(sim, CAMPAIGN)))
    count, stopped = report(root, [name for name, code in codes.items() if code != 0])
    if count < 200:
        sys.exit(f"robustness: {count} transient decks, fewer than the campaign's 200")
    if stopped:
        sys.exit(f"robustness: {stopped} decks stopped")


if __name__ == "__main__":
    main(sys.argv)
