import re
import sys
from collections import defaultdict
from pathlib import Path

# A line of the accounting log: user and system seconds, then the timed command
LINE = re.compile(r"^(\d+\.\d+) (\d+\.\d+) \S*ngspice -b (\S+)$")
PART = re.compile(r"/(?:signoff/(\w+)/(?:spec/(\w+)|(faults))|(tmp|pytest)[^/]*)/")


def part_of(deck):
    """Configuration and bench of a deck's path: build/signoff/NAME/spec/BENCH/... or .../faults/..."""
    match = PART.search(deck)
    if not match:
        return "other"
    name, bench, faults, scratch = match.groups()
    if scratch:
        return "tests"
    return f"{name} {bench or faults}"


def table(text):
    minutes, runs = defaultdict(float), defaultdict(int)
    for line in text.splitlines():
        if not line.strip() or line.startswith("Command exited"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable accounting line: {line}")
        user, system, deck = match.groups()
        part = part_of(deck)
        minutes[part] += (float(user) + float(system)) / 60
        runs[part] += 1
    if not runs:
        raise ValueError("no ngspice process was timed")
    return sorted(((part, minutes[part], runs[part]) for part in runs), key=lambda row: -row[1])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: cpu_table.py LOG")
    rows = table(Path(argv[1]).read_text())
    print("| Configuration and bench | ngspice CPU minutes | Runs |")
    print("|---|---|---|")
    for part, minutes, runs in rows:
        print(f"| {part} | {minutes:.1f} | {runs} |")
    print(f"| all ngspice processes | {sum(row[1] for row in rows):.1f} | {sum(row[2] for row in rows)} |")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        sys.exit(f"cpu_table: {error}")
