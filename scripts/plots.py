"""Datasheet plots at the typical corner: plots.py RUNS DOC.

RUNS holds the signoff sim folders of the quick, noise and loop benches (RUNS/quick, RUNS/noise, RUNS/loop).
The transient over one cycle, the noise spectra and the trim search come from copies of the benches' decks,
run here under the noise run's header and cells."""

import math
import re
import struct
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import post
from sense import measure, runs

# FONT
# 5 by 7 glyphs, rows top to bottom; rows 8 and 9 hold descenders.
GLYPHS = {
    " ": ".....|.....|.....|.....|.....|.....|.....",
    "0": ".###.|#...#|#...#|#...#|#...#|#...#|.###.",
    "1": "..#..|.##..|..#..|..#..|..#..|..#..|.###.",
    "2": ".###.|#...#|....#|...#.|..#..|.#...|#####",
    "3": "####.|....#|....#|.###.|....#|....#|####.",
    "4": "...#.|..##.|.#.#.|#..#.|#####|...#.|...#.",
    "5": "#####|#....|####.|....#|....#|#...#|.###.",
    "6": ".###.|#....|#....|####.|#...#|#...#|.###.",
    "7": "#####|....#|...#.|..#..|.#...|.#...|.#...",
    "8": ".###.|#...#|#...#|.###.|#...#|#...#|.###.",
    "9": ".###.|#...#|#...#|.####|....#|....#|.###.",
    ".": ".....|.....|.....|.....|.....|.##..|.##..",
    ",": ".....|.....|.....|.....|.##..|..#..|.#...",
    "-": ".....|.....|.....|.###.|.....|.....|.....",
    "+": ".....|..#..|..#..|#####|..#..|..#..|.....",
    "=": ".....|.....|#####|.....|#####|.....|.....",
    "(": "...#.|..#..|.#...|.#...|.#...|..#..|...#.",
    ")": ".#...|..#..|...#.|...#.|...#.|..#..|.#...",
    "/": "....#|....#|...#.|..#..|.#...|#....|#....",
    "|": "..#..|..#..|..#..|..#..|..#..|..#..|..#..",
    "%": "##..#|##..#|...#.|..#..|.#...|#..##|#..##",
    ":": ".....|.##..|.##..|.....|.##..|.##..|.....",
    "_": ".....|.....|.....|.....|.....|.....|#####",
    "A": ".###.|#...#|#...#|#####|#...#|#...#|#...#",
    "B": "####.|#...#|#...#|####.|#...#|#...#|####.",
    "C": ".###.|#...#|#....|#....|#....|#...#|.###.",
    "D": "####.|#...#|#...#|#...#|#...#|#...#|####.",
    "E": "#####|#....|#....|####.|#....|#....|#####",
    "F": "#####|#....|#....|####.|#....|#....|#....",
    "G": ".###.|#...#|#....|#.###|#...#|#...#|.####",
    "H": "#...#|#...#|#...#|#####|#...#|#...#|#...#",
    "I": ".###.|..#..|..#..|..#..|..#..|..#..|.###.",
    "J": "..###|...#.|...#.|...#.|...#.|#..#.|.##..",
    "K": "#...#|#..#.|#.#..|##...|#.#..|#..#.|#...#",
    "L": "#....|#....|#....|#....|#....|#....|#####",
    "M": "#...#|##.##|#.#.#|#.#.#|#...#|#...#|#...#",
    "N": "#...#|##..#|#.#.#|#..##|#...#|#...#|#...#",
    "O": ".###.|#...#|#...#|#...#|#...#|#...#|.###.",
    "P": "####.|#...#|#...#|####.|#....|#....|#....",
    "Q": ".###.|#...#|#...#|#...#|#.#.#|#..#.|.##.#",
    "R": "####.|#...#|#...#|####.|#.#..|#..#.|#...#",
    "S": ".####|#....|#....|.###.|....#|....#|####.",
    "T": "#####|..#..|..#..|..#..|..#..|..#..|..#..",
    "U": "#...#|#...#|#...#|#...#|#...#|#...#|.###.",
    "V": "#...#|#...#|#...#|#...#|#...#|.#.#.|..#..",
    "W": "#...#|#...#|#...#|#.#.#|#.#.#|#.#.#|.#.#.",
    "X": "#...#|#...#|.#.#.|..#..|.#.#.|#...#|#...#",
    "Y": "#...#|#...#|.#.#.|..#..|..#..|..#..|..#..",
    "Z": "#####|....#|...#.|..#..|.#...|#....|#####",
    "a": ".....|.....|.###.|....#|.####|#...#|.####",
    "b": "#....|#....|####.|#...#|#...#|#...#|####.",
    "c": ".....|.....|.###.|#....|#....|#...#|.###.",
    "d": "....#|....#|.####|#...#|#...#|#...#|.####",
    "e": ".....|.....|.###.|#...#|#####|#....|.###.",
    "f": "..##.|.#..#|.#...|###..|.#...|.#...|.#...",
    "g": ".....|.....|.####|#...#|#...#|#...#|.####|....#|.###.",
    "h": "#....|#....|####.|#...#|#...#|#...#|#...#",
    "i": "..#..|.....|.##..|..#..|..#..|..#..|.###.",
    "j": "...#.|.....|..##.|...#.|...#.|...#.|...#.|#..#.|.##..",
    "k": "#....|#....|#..#.|#.#..|##...|#.#..|#..#.",
    "l": ".##..|..#..|..#..|..#..|..#..|..#..|.###.",
    "m": ".....|.....|##.#.|#.#.#|#.#.#|#.#.#|#.#.#",
    "n": ".....|.....|####.|#...#|#...#|#...#|#...#",
    "o": ".....|.....|.###.|#...#|#...#|#...#|.###.",
    "p": ".....|.....|####.|#...#|#...#|#...#|####.|#....|#....",
    "q": ".....|.....|.####|#...#|#...#|#...#|.####|....#|....#",
    "r": ".....|.....|#.##.|##..#|#....|#....|#....",
    "s": ".....|.....|.####|#....|.###.|....#|####.",
    "t": ".#...|.#...|###..|.#...|.#...|.#..#|..##.",
    "u": ".....|.....|#...#|#...#|#...#|#..##|.##.#",
    "v": ".....|.....|#...#|#...#|#...#|.#.#.|..#..",
    "w": ".....|.....|#...#|#...#|#.#.#|#.#.#|.#.#.",
    "x": ".....|.....|#...#|.#.#.|..#..|.#.#.|#...#",
    "y": ".....|.....|#...#|#...#|#...#|#...#|.####|....#|.###.",
    "z": ".....|.....|#####|...#.|..#..|.#...|#####",
}
GLYPH_ROWS = 9


def glyph(char):
    rows = GLYPHS[char].split("|")
    rows += ["....."] * (GLYPH_ROWS - len(rows))
    return np.array([[cell == "#" for cell in row] for row in rows], dtype=bool)


def text_mask(text):
    """Bitmap of a line of text, one blank column between glyphs."""
    mask = np.zeros((GLYPH_ROWS, 6 * len(text)), dtype=bool)
    for k, char in enumerate(text):
        mask[:, 6 * k:6 * k + 5] = glyph(char)
    return mask


# COLOURS
BLACK = (0, 0, 0)
GRID = (225, 225, 225)
GREY = (150, 150, 150)
BLUE = (31, 96, 180)
ORANGE = (230, 110, 10)
GREEN = (40, 150, 60)
RED = (200, 40, 40)


# CANVAS
class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, xs, ys, colour, width=1):
        xs = np.round(np.asarray(xs, dtype=float)).astype(int)
        ys = np.round(np.asarray(ys, dtype=float)).astype(int)
        height, full = self.pixels.shape[:2]
        for dx in range(width):
            for dy in range(width):
                x, y = xs + dx - width // 2, ys + dy - width // 2
                inside = (x >= 0) & (x < full) & (y >= 0) & (y < height)
                self.pixels[y[inside], x[inside]] = colour

    def line(self, x0, y0, x1, y1, colour, width=1, dash=0):
        steps = int(2 * max(abs(x1 - x0), abs(y1 - y0))) + 1
        share = np.linspace(0.0, 1.0, steps + 1)
        if dash:
            length = np.hypot(x1 - x0, y1 - y0) * share
            share = share[(length // dash) % 2 == 0]
        self.dot(x0 + share * (x1 - x0), y0 + share * (y1 - y0), colour, width)

    def polyline(self, xs, ys, colour, width=1, dash=0):
        for k in range(len(xs) - 1):
            if all(math.isfinite(value) for value in (xs[k], ys[k], xs[k + 1], ys[k + 1])):
                self.line(xs[k], ys[k], xs[k + 1], ys[k + 1], colour, width, dash)

    def text(self, x, y, text, colour=BLACK, anchor="left", vertical=False):
        """Text with its top left at (x, y); anchor centre or right moves it along its own line."""
        mask = text_mask(text)
        if vertical:
            mask = np.rot90(mask)
        height, width = mask.shape
        if anchor == "centre":
            x, y = (x - width // 2, y) if not vertical else (x, y - height // 2)
        elif anchor == "right":
            x = x - width
        rows, columns = np.nonzero(mask)
        self.dot(columns + x, rows + y, colour)

    def save(self, path, note):
        height, width = self.pixels.shape[:2]
        raw = b"".join(b"\0" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, body):
            return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

        png = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0))
        png += chunk(b"tEXt", b"Comment\0" + note.encode("latin-1"))
        png += chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
        Path(path).write_bytes(png)


# AXES
def linear_ticks(low, high, count=6):
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw)
    first = math.ceil(low / step - 1e-9) * step
    ticks = []
    value = first
    while value <= high + 1e-9 * step:
        ticks.append(0.0 if abs(value) < 1e-12 * step else value)
        value += step
    return ticks


def tick_label(value):
    text = f"{value:.6g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def si_label(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if value >= scale:
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


class Panel:
    def __init__(self, canvas, box, xrange, yrange, xlog=False, ylog=False):
        self.canvas = canvas
        self.ylog = ylog    # values given as log10
        self.left, self.top, self.right, self.bottom = box
        self.xlow, self.xhigh = xrange
        self.ylow, self.yhigh = yrange
        self.xlog = xlog

    def x(self, values):
        values = np.asarray(values, dtype=float)
        if self.xlog:
            share = (np.log10(values) - math.log10(self.xlow)) / (math.log10(self.xhigh) - math.log10(self.xlow))
        else:
            share = (values - self.xlow) / (self.xhigh - self.xlow)
        return self.left + share * (self.right - self.left)

    def y(self, values):
        share = (np.asarray(values, dtype=float) - self.ylow) / (self.yhigh - self.ylow)
        return self.bottom - share * (self.bottom - self.top)

    def frame(self, xlabel, ylabel, xticks=None, yticks=None, xtick_labels=True):
        canvas = self.canvas
        if xticks is None:
            if self.xlog:
                xticks = [10.0 ** power for power in range(math.ceil(math.log10(self.xlow)),
                                                           math.floor(math.log10(self.xhigh)) + 1)]
            else:
                xticks = linear_ticks(self.xlow, self.xhigh)
        yticks = yticks if yticks is not None else linear_ticks(self.ylow, self.yhigh, 5)
        for tick in xticks:
            at = float(self.x(tick))
            canvas.line(at, self.top, at, self.bottom, GRID)
            canvas.line(at, self.bottom, at, self.bottom + 3, BLACK)
            if xtick_labels:
                canvas.text(at, self.bottom + 6, si_label(tick) if self.xlog else tick_label(tick), anchor="centre")
        for tick in yticks:
            at = float(self.y(tick))
            canvas.line(self.left, at, self.right, at, GRID)
            canvas.line(self.left - 3, at, self.left, at, BLACK)
            canvas.text(self.left - 6, at - 3, si_label(10.0 ** tick) if self.ylog else tick_label(tick), anchor="right")
        for x0, y0, x1, y1 in ((self.left, self.top, self.right, self.top), (self.left, self.bottom, self.right, self.bottom),
                               (self.left, self.top, self.left, self.bottom), (self.right, self.top, self.right, self.bottom)):
            canvas.line(x0, y0, x1, y1, BLACK)
        if xlabel:
            canvas.text((self.left + self.right) // 2, self.bottom + 20, xlabel, anchor="centre")
        if ylabel:
            canvas.text(4, (self.top + self.bottom) // 2, ylabel, anchor="centre", vertical=True)

    def curve(self, xs, ys, colour, width=2, dash=0):
        ys = np.clip(np.asarray(ys, dtype=float), self.ylow, self.yhigh)
        self.canvas.polyline(list(self.x(xs)), list(self.y(ys)), colour, width, dash)

    def markers(self, xs, ys, colour, size=7):
        for x, y in zip(self.x(xs), self.y(ys)):
            for offset in range(-(size // 2), size // 2 + 1):
                self.canvas.dot([x + offset, x + offset], [y - size // 2, y + size // 2], colour)
                self.canvas.dot([x - size // 2, x + size // 2], [y + offset, y + offset], colour)

    def legend(self, entries, corner="left"):
        """Entries of label and colour, stacked inside the top left or top right corner."""
        width = max(6 * len(label) for label, _ in entries) + 26
        x = self.left + 8 if corner == "left" else self.right - width - 4
        for k, (label, colour) in enumerate(entries):
            y = self.top + 8 + 13 * k
            self.canvas.line(x, y + 3, x + 16, y + 3, colour, 2)
            self.canvas.text(x + 22, y, label)


NOTE = "Generated by scripts/plots.py (make plots) from typical-corner runs of the quick, noise and loop benches."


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

TRIM_IMBALANCE = ".param accel=0 imbalance=100f noise_level=0"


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
    tried = [noise_folder / f"noise_{phase}{suffix}" for suffix in ("", "_shunt", "_guess")]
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
    if TRIM_IMBALANCE not in body:
        raise ValueError("trim deck has no imbalance line")
    log = runs.run(runs.compose(body, header, cells), work, "trim")
    names = [f"{kind}_c{cycle}" for kind in ("code", "swap", "vout") for cycle in range(20)]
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
def plot_transfer(model, quick_log, vdd, path):
    values = measure.read_values(quick_log, ["vout_m5", "vout_z", "vout_p5"])
    circuit = np.array([values["vout_m5"], values["vout_z"], values["vout_p5"]])
    full_scale = measure.ideal_vout(5.0, vdd, 16)
    accels = model[:, 0]
    ideal = np.array([measure.ideal_vout(accel, vdd, 16) for accel in accels])
    canvas = Canvas(480, 360)
    transfer = Panel(canvas, (62, 12, 468, 190), (-5.5, 5.5), (-0.4, 0.4))
    transfer.frame("", "VOUT (V)", xticks=[-5, -2.5, 0, 2.5, 5], xtick_labels=False)
    transfer.curve(accels, model[:, 1], BLUE)
    transfer.markers([-5, 0, 5], circuit, ORANGE)
    transfer.legend([("model", BLUE), ("quick deck, transistors", ORANGE)])

    # error against Vdd(C1 - C2)/C_A, in percent of full scale
    error = Panel(canvas, (62, 202, 468, 320), (-5.5, 5.5), (-1.5, 1.5))
    error.frame("acceleration (G)", "error (% FS)", xticks=[-5, -2.5, 0, 2.5, 5], yticks=[-1.5, -1, -0.5, 0, 0.5, 1, 1.5])
    error.curve(accels, 100 * (model[:, 1] - ideal) / full_scale, BLUE)
    ideal_points = np.array([measure.ideal_vout(accel, vdd, 16) for accel in (-5.0, 0.0, 5.0)])
    error.markers([-5, 0, 5], 100 * (circuit - ideal_points) / full_scale, ORANGE)
    canvas.save(path, NOTE)


def plot_cycle(waves, path):
    time = waves["time"]
    keep = (time >= 12.5e-6) & (time <= 18.75e-6)
    micro = (time[keep] - 12.5e-6) * 1e6
    vout = waves["outp"][keep] - waves["outn"][keep]
    canvas = Canvas(480, 340)
    top = Panel(canvas, (62, 12, 468, 184), (0, 6.25), (-0.05, 0.35))
    top.frame("", "VOUT (V)", xticks=[0, 1, 2, 3, 4, 5, 6], xtick_labels=False)
    top.curve(micro, vout, BLUE)
    lanes = [("P1", "p1"), ("P2", "p2"), ("DRV", "drv"), ("CLK", "clk_cmp")]
    bottom = Panel(canvas, (62, 196, 468, 300), (0, 6.25), (0, 4 * 1.6))
    bottom.frame("time in the third cycle (us)", "", xticks=[0, 1, 2, 3, 4, 5, 6], yticks=[])
    for k, (label, node) in enumerate(lanes):
        level = (3 - k) * 1.6 + 0.3 + waves[f"xdut.{node}"][keep] / 1.2
        bottom.curve(micro, level, [BLACK, BLACK, GREEN, RED][k], 1)
        canvas.text(30, int(bottom.y((3 - k) * 1.6 + 0.8)) - 3, label)
    canvas.save(path, NOTE)


def plot_loop(loop_folder, path):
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
    canvas = Canvas(480, 360)
    magnitude = Panel(canvas, (62, 12, 468, 170), (1e2, 1e9), (-60, 100), xlog=True)
    magnitude.frame("", "|T| (dB)", xtick_labels=False, yticks=[-60, -20, 0, 20, 60, 100])
    phase_panel = Panel(canvas, (62, 182, 468, 320), (1e2, 1e9), (-200, 20), xlog=True)
    phase_panel.frame("frequency (Hz)", "phase (deg)", yticks=[-180, -135, -90, -45, 0])
    colours = {"p1": ORANGE, "p2": BLUE}
    for phase, freqs, db, degrees, margin, unity in curves:
        magnitude.curve(freqs, db, colours[phase])
        phase_panel.curve(freqs, degrees, colours[phase])
    magnitude.legend([(f"{phase.upper()}, 0 G: PM {margin:.1f} deg at {unity / 1e6:.2f} MHz", colours[phase])
                      for phase, _, _, _, margin, unity in curves], corner="right")
    canvas.save(path, NOTE)
    return {phase: (margin, unity) for phase, _, _, _, margin, unity in curves}


def plot_noise(spectra, path):
    logs = {phase: np.log10(density * 1e9) for phase, (_, density) in spectra.items()}
    low = math.floor(min(values.min() for values in logs.values()))
    high = math.ceil(max(values.max() for values in logs.values()))
    canvas = Canvas(480, 300)
    panel = Panel(canvas, (62, 12, 468, 254), (1e2, 1e9), (low, high), xlog=True, ylog=True)
    panel.frame("frequency (Hz)", "noise (nV/rtHz)", yticks=list(range(low, high + 1)))
    colours = {"p1": ORANGE, "p2": BLUE}
    for phase, (freqs, _) in spectra.items():
        panel.curve(freqs, logs[phase], colours[phase])
    panel.legend([("P1, at G", ORANGE), ("P2, at the output", BLUE)], corner="right")
    canvas.save(path, NOTE)


def plot_trim(values, path):
    cycles = np.arange(20)
    codes = np.array([measure.settled_code(values[f"code_c{cycle}"]) for cycle in cycles])
    swaps = np.array([values[f"swap_c{cycle}"] > 0.6 for cycle in cycles])
    canvas = Canvas(480, 300)
    panel = Panel(canvas, (62, 12, 468, 254), (-0.5, 19.5), (0, 128))
    panel.frame("cycle", "trim code", xticks=list(range(0, 20, 2)), yticks=[0, 32, 64, 96, 128])
    for cycle in cycles[swaps]:
        left, right = float(panel.x(cycle - 0.5)), float(panel.x(cycle + 0.5))
        canvas.pixels[panel.top + 1:panel.bottom, int(left) + 1:int(right)] = (255, 236, 210)
    steps_x = np.repeat(np.arange(21) - 0.5, 2)[1:-1]
    steps_y = np.repeat(codes, 2)
    panel.curve(steps_x, steps_y, BLUE)
    panel.markers(cycles, codes, BLUE, 5)
    panel.legend([("code at the end of P2", BLUE), ("SWAP high", (255, 200, 140))])
    canvas.save(path, NOTE)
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
    work = runs_root / "work"
    work.mkdir(parents=True, exist_ok=True)

    # TWO SIMULATIONS AT A TIME
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim = pool.submit(run_trim, header, cells, work)
        cycle = pool.submit(run_cycle, header, cells, work)
        noise = {phase: pool.submit(run_noise_spectrum, noise_folder, phase, work) for phase in ("p1", "p2")}
        waves, trim_values = cycle.result(), trim.result()
        spectra = {phase: future.result() for phase, future in noise.items()}

    plot_transfer(run_model(work), (quick_folder / "run.log").read_text(), vdd, doc / "transfer.png")
    plot_cycle(waves, doc / "cycle.png")
    margins = plot_loop(loop_folder, doc / "loop_gain.png")
    plot_noise(spectra, doc / "noise.png")
    codes, swaps = plot_trim(trim_values, doc / "trim_search.png")

    for phase, (margin, unity) in margins.items():
        print(f"loop {phase}: {margin:.2f} deg at {unity / 1e6:.3f} MHz")
    for phase, (freqs, density) in spectra.items():
        print(f"noise {phase}: {1e9 * density[0]:.1f} nV/rtHz at {freqs[0]:g} Hz, {1e9 * density[-1]:.2f} at {freqs[-1]:g} Hz")
    print("trim codes: " + " ".join(f"{code}{'s' if swap else ''}" for code, swap in zip(codes, swaps)))


if __name__ == "__main__":
    main(sys.argv)
