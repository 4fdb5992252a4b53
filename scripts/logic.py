import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from sense import measure

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl/trim_ctrl.sv"
MODEL = ROOT / "rtl/sense_model.sv"
MODEL_BENCH = ROOT / "tests/trim_ctrl_model_tb.sv"
RESET_BENCH = ROOT / "tests/trim_ctrl_reset_tb.sv"

SEED = 1
CALIBRATION_PARTS = 200
CALIBRATION_SEED = 1001


def read_count(text, name):
    """A count printed once as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise ValueError(f"no '{name}' line: the bench stopped early")
    if len(lines) > 1:
        raise ValueError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise ValueError(f"unreadable count: {lines[0]!r}")
    return int(match.group(1))


def simulate(top, sources, directory, plusargs=()):
    """Compile one testbench with iverilog -g2012 and run it in vvp; the log is returned and kept."""
    for source in sources:
        if not source.is_file():
            raise ValueError(f"missing source {source}")
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / f"{top}.vvp"
    log = directory / f"{top}.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    (directory / f"{top}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ValueError(f"{top} does not compile:\n{build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True, cwd=directory)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"{top} exited with {run.returncode}, see {log}")
    return run.stdout


def model_bench(directory, plusargs):
    text = simulate("trim_ctrl_model_tb", [CONTROLLER, MODEL, MODEL_BENCH], directory, plusargs)
    if read_count(text, "checks") == 0:
        raise ValueError("the model bench ran no check")
    return text


def reset_test(directory):
    text = simulate("trim_ctrl_reset_tb", [CONTROLLER, RESET_BENCH], directory, [f"+seed={SEED}"])
    if read_count(text, "checks") == 0:
        raise ValueError("the reset test ran no check")
    return read_count(text, "reset_unknowns")


def residue_mg(residue_lsb):
    """A residue in trim units referred to the input through the plates' slope at 0 G."""
    return 1000 * residue_lsb * measure.TRIM_UNIT / measure.plate_slope_f_per_g()


def read_records(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"no records in {path}")
    return rows


def summary(rows):
    """Figures of a set of trim runs, quiet and noisy runs apart."""
    for row in rows:
        wrong = int(row["final"]) != measure.rounded_mean(int(row["first"]), int(row["second"]))
        if wrong and int(row["failed_checks"]) == 0:
            raise ValueError(f"the bench passed a final code that is not the rounded mean: {row}")
    codes = [int(row[key]) for row in rows for key in ("first", "second")]
    figures = {
        "runs": len(rows),
        "failed_runs": sum(int(row["failed_checks"]) > 0 for row in rows),
        "converged": measure.converged(codes),
    }
    for kind, chosen in (("quiet", [row for row in rows if float(row["noise_mv"]) == 0]),
                         ("noisy", [row for row in rows if float(row["noise_mv"]) > 0])):
        residues = [float(row["residue_lsb"]) for row in chosen]
        if residues:
            figures[f"residue_{kind}_low_lsb"] = min(residues)
            figures[f"residue_{kind}_high_lsb"] = max(residues)
            figures[f"offset_after_{kind}_mg"] = abs(residue_mg(measure.worst(residues)))
    return figures


def bench():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    records = directory / "records.csv"
    text = model_bench(directory, [f"+seed={SEED}", f"+records={records}"])
    values = measure.read_values(text, ["lsb_mv", "model_noise_mv"])
    failures = read_count(text, "failures")
    figures = summary(read_records(records))
    if figures["runs"] != read_count(text, "runs"):
        raise ValueError("records and the bench's run count differ")
    unknowns = reset_test(directory / "reset")

    print(f"lsb_mv = {values['lsb_mv']:.6g}")
    print(f"model_noise_mv = {values['model_noise_mv']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


def calibration(directory):
    directory = directory.resolve()
    records = directory / "records.csv"
    text = model_bench(directory, [f"+seed={CALIBRATION_SEED}", f"+parts={CALIBRATION_PARTS}",
                                   f"+records={records}"])
    rows = read_records(records)
    figures = summary(rows)
    parts = {}
    for row in rows:
        parts.setdefault(row["part"], []).append(int(row["failed_checks"]))
    if len(parts) != CALIBRATION_PARTS:
        raise ValueError(f"{len(parts)} parts recorded, expected {CALIBRATION_PARTS}")
    figures = {"parts": len(parts), "failed_parts": sum(any(counts) for counts in parts.values()), **figures,
               "failures": read_count(text, "failures")}

    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in figures.items()]
    lines += [line for line in text.splitlines() if line.startswith("FAIL")]
    (directory / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return figures["failures"] == 0


def main():
    if sys.argv[1:2] == ["calibration"]:
        if len(sys.argv) != 3:
            raise ValueError("usage: logic.py calibration FOLDER")
        if not calibration(Path(sys.argv[2])):
            sys.exit(1)
    elif len(sys.argv) == 1:
        bench()
    else:
        raise ValueError("usage: logic.py [calibration FOLDER]")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"logic: {error}")
