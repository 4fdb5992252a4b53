import sys
from pathlib import Path

import post
from sense import runs


def main(argv):
    if len(argv) != 2 or argv[1] not in post.BENCHES:
        raise ValueError(f"usage: deck.py {{{'|'.join(post.BENCHES)}}}")
    bench = argv[1]
    directory, header, netlist, vdd = runs.command_settings()
    deck = runs.compose(Path(f"benches/{bench}.spice").read_text(), header, netlist)
    runs.run(deck, directory, bench)
    for name, value in post.figures(bench, directory / bench / "run.log", vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"repeated_decks = {len(runs.repeated)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"deck: {error}")
