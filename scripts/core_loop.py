import os
from pathlib import Path

import post
from sense import measure


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    names = [f"{node}_op_{phase}" for node in ("cm", "g") for phase in ("p1", "p2")]
    measure.read_values((directory / "run.log").read_text(), names)
    figures = {}
    for mode in ("dm", "cm"):
        for phase in ("p1", "p2"):
            margin, unity = post.injection_margin(directory, f"loop_{phase}_{mode}", 6, post.mode_combine(mode))
            figures[f"{mode}_pm_{phase}"] = margin
            figures[f"{mode}_ugf_mhz_{phase}"] = unity / 1e6
    figures["pm_deg"] = min(figures[f"{mode}_pm_{phase}"] for mode in ("dm", "cm") for phase in ("p1", "p2"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
