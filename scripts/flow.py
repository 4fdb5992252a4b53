import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "trim_ctrl"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
FLOW_CORES = 2

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
MARKER = re.compile(r"^violation type:", re.M)
SLACK_LINE = re.compile(r"^worst slack.*$", re.M)
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
WARNING = re.compile(r"^(?:\[(?:WARNING|ERROR)\b|Warning:|Error:).*$", re.M)


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def drc_errors(log_text, report_text):
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ValueError("detailed-route log has no violation count")
    count = int(counts[-1])
    listed = len(MARKER.findall(report_text))
    if listed != count:
        raise ValueError(f"detailed-route report lists {listed} violations, its log counts {count}")
    return count


def corner_slacks(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    # A constraint that matches nothing is only a warning in OpenSTA, and would leave its paths untimed.
    warning = WARNING.search(text)
    if warning:
        raise ValueError(f"timing run warned: {warning.group(0)}")
    slacks = {}
    for line in SLACK_LINE.findall(text):
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"unparsed slack line: {line!r}")
        kind, value = match.group(1), float(match.group(2))
        if kind in slacks:
            raise ValueError(f"second worst {kind} slack line: {line!r}")
        # OpenSTA reports an unconstrained path as a slack of about 1e30.
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ValueError(f"slack is not a timed figure: {line!r}")
        slacks[kind] = value
    if set(slacks) != {"max", "min"}:
        raise ValueError("report has no worst setup or hold slack")
    return slacks["max"], slacks["min"]


def worst_slacks(texts):
    """Worst setup and worst hold slack over every corner's report."""
    if not texts:
        raise ValueError("no corner was timed")
    pairs = [corner_slacks(text) for text in texts]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def read_drc(log, report):
    return drc_errors(Path(log).read_text(), Path(report).read_text())


def read_slacks(logs):
    return worst_slacks([Path(log).read_text() for log in logs])


# FLOW
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow")
    return Path(home)


def make_environment():
    # Options of an outer make call must not leak into the stock flow.
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def run(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_settings(make, names, environment):
    script = "show-%: ; @echo '$*=$($*)'"
    result = subprocess.run(make + ["-s", "--eval", script] + [f"show-{name}" for name in names],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise FlowError(f"flow settings not read: {result.stderr.strip()}")
    settings = dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)
    for name in names:
        value = settings.get(name, "").strip()
        if not value or len(value.split()) != 1 or not Path(value).is_file():
            raise FlowError(f"flow setting {name} is not one file: {value!r}")
        settings[name] = value
    return settings


def main():
    home = flow_home()
    environment = make_environment()
    make = ["make", "-C", str(home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={FLOW_CORES}"]

    # A fresh start, so that no result of an earlier run is timed.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(make + ["route"], WORK / "flow.log", environment)

    stage = Path("ihp-sg13g2") / "trim_ctrl" / "base"
    violations = read_drc(WORK / "logs" / stage / "5_2_route.log", WORK / "reports" / stage / "5_route_drc.rpt")

    settings = flow_settings(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"], environment)
    timing = WORK / "timing"
    timing.mkdir()
    logs = []
    for corner in CORNERS:
        environment.update(
            TIMING_LIBERTY=settings[f"{corner.upper()}_LIB_FILES"],
            TIMING_ODB=str(WORK / "results" / stage / "5_route.odb"),
            TIMING_SDC=str(DESIGN / "constraint.sdc"),
            TIMING_RCX_RULES=settings["RCX_RULES"],
            TIMING_SPEF=str(timing / f"{corner}.spef"),
        )
        log = timing / f"{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(DESIGN / "timing.tcl")],
            log, environment)
        logs.append(log)
    setup, hold = read_slacks(logs)

    print(f"drc_errors = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
