import re
import sys
from pathlib import Path

from sense.netlist import logical_lines

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.lower())
    if not match:
        raise ValueError(f"value {text} not read")
    return float(match.group(1)) * SCALE[match.group(2)]


def subckt_ports(text, name):
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise ValueError(f"no .subckt {name}")


def join_fingers(text, name, ports):
    """The subcircuit with its fingers joined, named name, ports in the given order."""
    lines = [line for line in logical_lines(text) if line.strip() and not line.startswith("*")]
    heads = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} subcircuits in the extraction, one expected")
    found = [token for token in lines[heads[0]].split()[2:] if "=" not in token]
    if sorted(found) != sorted(ports):
        raise ValueError(f"extracted ports {' '.join(sorted(found))} are not the schematic's {' '.join(sorted(ports))}")

    devices = {}
    wiring = []
    others = []
    dropped = 0
    for line in lines[heads[0] + 1:]:
        tokens = line.split()
        if tokens[0].lower() == ".ends":
            break
        if tokens[0][0].lower() == "x" and len(tokens) > 5 and tokens[5] in MOS_MODELS:
            drain, gate, source, bulk = tokens[1:5]
            values = dict(token.split("=", 1) for token in tokens[6:])
            if len({drain, gate, source, bulk}) == 1:
                dropped += 1
                continue
            # The MOS is symmetric, so drain and source are put in name order, with their areas, to join
            # fingers that were extracted either way round.
            if source < drain:
                drain, source = source, drain
                values = {SWAPPED.get(key, key): value for key, value in values.items()}
            key = (drain, gate, source, bulk, tokens[5], values["w"], values["l"])
            devices.setdefault(key, []).append(values)
        elif tokens[0][0].lower() == "c" and len(tokens) == 4:
            wiring.append((*sorted(tokens[1:3]), tokens[3]))
        else:
            others.append(line)

    out = [f".subckt {name} {' '.join(ports)}"]
    names = set()
    for (drain, gate, source, bulk, model, width, length), fingers in devices.items():
        instance = f"x{drain}_{gate}_{source}"
        while instance in names:
            instance += "_"
        names.add(instance)
        # One instance with m fingers and the mean finger's junctions is the same circuit, and the kit's
        # mismatch scales with 1/sqrt(m w l) as it does for averaged fingers. pre_layout=0 stops the model from
        # adding its own wiring estimate to the extracted wiring.
        areas = " ".join(f"{key}={sum(number(finger[key]) for finger in fingers) / len(fingers):.6g}"
                         for key in ("ad", "pd", "as", "ps"))
        out.append(f"{instance} {drain} {gate} {source} {bulk} {model} {areas} w={width} l={length} "
                   f"m={len(fingers)} pre_layout=0")
    # Magic lists the wiring capacitors in an order that changes from one build to the next, and with it the
    # simulated outputs moved slightly (the model bench's settling time constant by 0.1 ns), so they are
    # written sorted by their nets.
    out += [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(sorted(wiring))]
    out += others
    out.append(".ends")
    fingers = sum(len(group) for group in devices.values())
    return "\n".join(out) + "\n", fingers, len(devices), dropped


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: extracted.py FINGERS SCHEMATIC OUT")
    fingers_file, schematic, out = (Path(arg) for arg in argv[1:])
    text = fingers_file.read_text()
    name = schematic.stem
    netlist, fingers, devices, dropped = join_fingers(text, name, subckt_ports(schematic.read_text(), name))
    head = (f"* {name}, extracted: written by scripts/extracted.py from Magic's extraction of its layout\n"
            f"* (layout/extract.tcl); {fingers} fingers joined into {devices} MOS, {dropped} shorted dummies left out\n")
    out.write_text(head + netlist)
    print(f"{out}: {fingers} fingers joined into {devices} MOS, {dropped} shorted dummies left out")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        sys.exit(f"extracted: {error}")
