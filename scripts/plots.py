import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch
import numpy as np

import post
import trim
from sense import held, measure, runs

# FIGURES
WIDTH_IN = 4.8
HEIGHT_IN = 3.0
TALL_IN = 3.4               # two panels
DPI = 100
BLUE = "#1f60b4"
ORANGE = "#e66e0a"
GREEN = "#28963c"
RED = "#c82828"
SHADE = "#ffecd2"

plt.rcParams.update({
    "font.size": 7,
    "axes.grid": True,
    "grid.color": "#e1e1e1",
    "grid.linewidth": 0.6,
    "lines.linewidth": 1.4,
    "legend.fontsize": 6.5,
    "legend.frameon": False,
})

NOTE = "Drawn by scripts/plots.py (make plots) from typical-corner runs of the quick, noise and loop benches"


def figure(rows=1, height=HEIGHT_IN, ratios=None):
    return plt.subplots(rows, 1, sharex=True, figsize=(WIDTH_IN, height), dpi=DPI, layout="constrained",
                        gridspec_kw={"height_ratios": ratios} if ratios else None)


def save(fig, path, source):
    fig.savefig(path, dpi=DPI, metadata={"Comment": f"{NOTE}, {source}."})
    plt.close(fig)


def source_commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    return f"commit {result.stdout.strip()}"


# RUNS
def run_folder(runs_root, bench):
    folder = runs_root / bench / "spec" / bench / "tt"
    if not folder.is_dir():
        raise FileNotFoundError(f"no typical-corner run of {bench} in {folder}")
    return folder


def deck_with_control(body, control):
    """A bench deck whose control section is replaced."""
    if body.count(".control") != 1:
        raise ValueError("deck has no single control section")
    return body[:body.index(".control")] + control


CYCLE_CONTROL = """.control
set num_threads=1
save outp outn xdut.p1 xdut.p2 xdut.drv xdut.clk_cmp
alterparam accel=5
reset
tran 50n 18.75u
set filetype=binary
write cycle.raw v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(xdut.drv) v(xdut.clk_cmp)
.endc
.end
"""


def run_cycle(header, cells, work):
    deck = runs.compose(deck_with_control(Path("benches/quick.spice").read_text(), CYCLE_CONTROL), header, cells)
    runs.run(deck, work, "cycle")
    raw = work / "cycle" / "cycle.raw"
    names, rows = measure.read_binary_raw(raw.read_bytes())
    raw.unlink()
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in names]
    return {name: np.array([row[k] for row in rows]) for k, name in enumerate(names)}


def run_noise_spectrum(noise_folder, phase, work):
    """The bench's held .noise deck of one phase, writing the output spectrum in place of the summary.

    A held deck that failed was repeated in a folder of its own, so the last folder is the one that ran through."""
    tried = [noise_folder / f"noise_{phase}{suffix}" for suffix in ["", *(f"_{label}" for label, _ in held.REPEATS)]]
    finished = [folder for folder in tried if (folder / "run.log").exists()]
    if not finished:
        raise FileNotFoundError(f"noise run of {phase} has no log")
    deck = (finished[-1] / "run.sp").read_text()
    write = "write $out_dir/noise_{$phase}.raw"
    if deck.count(write) != 1:
        raise ValueError(f"noise deck of {phase} lacks its summary write")
    spectrum = (work / f"spectrum_{phase}" / "spectrum.txt").resolve()
    deck = deck.replace(write, f"setplot noise1\nwrdata {spectrum} onoise_spectrum")
    runs.run(deck, work, f"spectrum_{phase}")
    rows = np.loadtxt(spectrum)
    spectrum.unlink()
    return rows[:, 0], rows[:, 1]


def run_trim(header, cells, work):
    body = Path("benches/trim.spice").read_text().replace("$ROOT", str(Path.cwd()))
    if trim.IMBALANCE_LINE not in body:
        raise ValueError("trim deck has no imbalance line")
    log = runs.run(runs.compose(body, header, cells), work, "trim")
    names = [f"{kind}_c{cycle}" for kind in ("code", "swap", "vout") for cycle in range(trim.CYCLES)]
    return measure.read_values(log, names)


def run_model(work):
    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sense_model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sense_model_run", "-o", str(image), "-Psense_model_run.POINTS=41",
                    "-Psense_model_run.NOISE_CYCLES=10", "rtl/sense_model.sv", "rtl/sense_model_run.sv"], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    points = re.findall(r"^point \d+ (\S+) (\S+) (\S+)$", result.stdout, re.M)
    if len(points) != 41:
        raise ValueError(f"model printed {len(points)} points, expected 41")
    return np.array([[float(accel), float(vout)] for accel, _, vout in points])


# PLOTS
def plot_transfer(model, quick_log, vdd, path, source):
    values = measure.read_values(quick_log, ["vout_m5", "vout_z", "vout_p5"])
    circuit = np.array([values["vout_m5"], values["vout_z"], values["vout_p5"]])
    full_scale = measure.ideal_vout(5.0, vdd, 16)
    accels = model[:, 0]
    ideal = np.array([measure.ideal_vout(accel, vdd, 16) for accel in accels])
    ideal_points = np.array([measure.ideal_vout(accel, vdd, 16) for accel in (-5.0, 0.0, 5.0)])
    fig, (transfer, error) = figure(2, TALL_IN, [3, 2])

    transfer.plot(accels, model[:, 1], color=BLUE, label="model")
    transfer.plot([-5, 0, 5], circuit, "s", color=ORANGE, fillstyle="none", label="quick deck, transistors")
    transfer.set(ylabel="VOUT (V)", ylim=(-0.4, 0.4), yticks=[-0.4, -0.2, 0, 0.2, 0.4])
    transfer.legend(loc="upper left")

    # error against Vdd(C1 - C2)/C_A
    error.plot(accels, 100 * (model[:, 1] - ideal) / full_scale, color=BLUE)
    error.plot([-5, 0, 5], 100 * (circuit - ideal_points) / full_scale, "s", color=ORANGE, fillstyle="none")
    error.set(xlabel="acceleration (G)", ylabel="error (% FS)", xlim=(-5.5, 5.5), ylim=(-1.5, 1.5),
              xticks=[-5, -2.5, 0, 2.5, 5])
    error.xaxis.set_major_formatter("{x:g}")
    save(fig, path, source)


def plot_cycle(waves, path, source):
    time = waves["time"]
    keep = (time >= 12.5e-6) & (time <= 18.75e-6)
    micro = (time[keep] - 12.5e-6) * 1e6
    fig, (top, lanes) = figure(2, TALL_IN, [3, 2])

    top.plot(micro, waves["outp"][keep] - waves["outn"][keep], color=BLUE)
    top.set(ylabel="VOUT (V)", ylim=(-0.05, 0.35), yticks=[0, 0.1, 0.2, 0.3])

    # one lane per clock, scaled to Vdd
    labels = ["P1", "P2", "DRV", "CLK"]
    for k, (node, colour) in enumerate(zip(("p1", "p2", "drv", "clk_cmp"), ("black", "black", GREEN, RED))):
        lanes.plot(micro, (3 - k) * 1.6 + 0.3 + waves[f"xdut.{node}"][keep] / 1.2, color=colour, linewidth=1)
    lanes.set(xlabel="time in the third cycle (us)", xlim=(0, 6.25), ylim=(0, 4 * 1.6),
              yticks=[(3 - k) * 1.6 + 0.8 for k in range(4)], yticklabels=labels, xticks=range(7))
    lanes.grid(axis="y", visible=False)
    save(fig, path, source)


def plot_loop(loop_folder, path, source):
    folder = loop_folder / "z"
    curves = []
    for phase in ("p1", "p2"):
        rows = {injection: measure.read_wrdata((folder / f"loop_{phase}_dm_{injection}.txt").read_text(), 6)
                for injection in ("v", "i")}
        tv, ti = [], []
        for (_, v), (_, i) in zip(rows["v"], rows["i"]):
            drive, load, _ = post.mode_combine("dm")(v)
            _, _, probe = post.mode_combine("dm")(i)
            tv.append(-drive / load)
            ti.append(-probe / (probe + 1))
        gain = measure.middlebrook(tv, ti)
        freqs = np.array([row[0] for row in rows["v"]])
        margin, unity = measure.phase_margin(list(freqs), gain)
        phase_deg = np.degrees(np.unwrap(np.angle(np.array(gain))))
        curves.append((phase, freqs, 20 * np.log10(np.abs(gain)), phase_deg, margin, unity))

    fig, (magnitude, phase_axes) = figure(2, TALL_IN)
    colours = {"p1": ORANGE, "p2": BLUE}
    for phase, freqs, db, degrees, margin, unity in curves:
        label = f"{phase.upper()}, 0 G: PM {margin:.1f} deg at {unity / 1e6:.2f} MHz"
        magnitude.semilogx(freqs, db, color=colours[phase], label=label)
        phase_axes.semilogx(freqs, degrees, color=colours[phase])
    magnitude.set(ylabel="|T| (dB)", ylim=(-60, 100), yticks=[-60, -20, 0, 20, 60, 100])
    magnitude.legend(loc="upper right")
    phase_axes.set(xlabel="frequency (Hz)", ylabel="phase (deg)", xlim=(1e2, 1e9), ylim=(-200, 20),
                   yticks=[-180, -135, -90, -45, 0])
    save(fig, path, source)
    return {phase: (margin, unity) for phase, _, _, _, margin, unity in curves}


def plot_noise(spectra, path, source):
    fig, axes = figure()
    labels = {"p1": "P1, at G", "p2": "P2, at the output"}
    colours = {"p1": ORANGE, "p2": BLUE}
    for phase, (freqs, density) in spectra.items():
        axes.loglog(freqs, density * 1e9, color=colours[phase], label=labels[phase])
    axes.set(xlabel="frequency (Hz)", ylabel="noise (nV/rtHz)", xlim=(1e2, 1e9))
    axes.legend(loc="upper right")
    save(fig, path, source)


def plot_trim(values, vdd, path, source):
    cycles = np.arange(trim.CYCLES)
    codes = np.array([measure.settled_code(values[f"code_c{cycle}"]) for cycle in cycles])
    swaps = np.array([values[f"swap_c{cycle}"] > vdd / 2 for cycle in cycles])
    fig, axes = figure()

    line = axes.stairs(codes, np.arange(trim.CYCLES + 1) - 0.5, baseline=None, color=BLUE, linewidth=1.4,
                       label="code at the end of P2")
    axes.plot(cycles, codes, "s", color=BLUE, markersize=3, fillstyle="none")
    for cycle in cycles[swaps]:
        axes.axvspan(cycle - 0.5, cycle + 0.5, color=SHADE, linewidth=0, zorder=0)
    axes.set(xlabel="cycle", ylabel="trim code", xlim=(-0.5, trim.CYCLES - 0.5), ylim=(0, 128),
             xticks=range(0, trim.CYCLES, 2), yticks=[0, 32, 64, 96, 128])
    axes.legend([line, Patch(color=SHADE)], ["code at the end of P2", "SWAP high"], loc="lower left")
    save(fig, path, source)
    return codes, swaps


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plots.py RUNS DOC")
    runs_root, doc = Path(argv[1]), Path(argv[2])
    quick_folder = run_folder(runs_root, "quick")
    noise_folder = run_folder(runs_root, "noise")
    loop_folder = run_folder(runs_root, "loop")
    header = (noise_folder / "header.spice").read_text()
    cells = str((noise_folder / "cells.spice").resolve())
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    source = source_commit()
    work = runs_root / "work"
    work.mkdir(parents=True, exist_ok=True)

    # TWO SIMULATIONS AT A TIME
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_run = pool.submit(run_trim, header, cells, work)
        cycle_run = pool.submit(run_cycle, header, cells, work)
        noise_runs = {phase: pool.submit(run_noise_spectrum, noise_folder, phase, work) for phase in ("p1", "p2")}
        waves, trim_values = cycle_run.result(), trim_run.result()
        spectra = {phase: future.result() for phase, future in noise_runs.items()}

    # PLOTS
    plot_transfer(run_model(work), (quick_folder / "run.log").read_text(), vdd, doc / "transfer.png", source)
    plot_cycle(waves, doc / "cycle.png", source)
    margins = plot_loop(loop_folder, doc / "loop_gain.png", source)
    plot_noise(spectra, doc / "noise.png", source)
    codes, swaps = plot_trim(trim_values, vdd, doc / "trim_search.png", source)

    # SUMMARY
    for phase, (margin, unity) in margins.items():
        print(f"loop {phase}: {margin:.2f} deg at {unity / 1e6:.3f} MHz")
    for phase, (freqs, density) in spectra.items():
        print(f"noise {phase}: {1e9 * density[0]:.1f} nV/rtHz at {freqs[0]:g} Hz, {1e9 * density[-1]:.2f} at {freqs[-1]:g} Hz")
    print("trim codes: " + " ".join(f"{code}{'s' if swap else ''}" for code, swap in zip(codes, swaps)))


if __name__ == "__main__":
    main(sys.argv)
