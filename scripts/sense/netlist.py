import re

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TWO_PINS = set("rclvibdw")
FOUR_PINS = set("egs")


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pins(tokens):
    """Positions of the node tokens of an element line, and those that are MOS drains and sources."""
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [k for k, token in enumerate(tokens) if "=" not in token]
        if len(plain) < 3:
            raise ValueError(f"{tokens[0]}: no nodes")
        nodes = plain[1:-1]
        model = tokens[plain[-1]].lower()
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ValueError(f"{tokens[0]}: a MOS with {len(nodes)} nodes")
            return nodes, {nodes[0], nodes[2]}
        return nodes, set()
    if kind == "m":
        return [1, 2, 3, 4], {1, 3}
    if kind in FOUR_PINS:
        return [1, 2, 3, 4], set()
    if kind in TWO_PINS:
        return [1, 2], set()
    raise ValueError(f"{tokens[0]}: element kind not known to the loop break")


def matches(node, net):
    node = node.lower()
    return node == net or any(node.endswith(mark + net) for mark in "_./")


def break_net(text, net, drive, load):
    """A copy in which the MOS drains and sources on one net move to node drive, and every other pin of it to load.

    The net is found by name, plain (gcn) or under a flattening prefix (xota_gcn), in exactly one subcircuit,
    and must be internal to it. drive and load are declared global, so that a deck reaches them."""
    lines = logical_lines(text)
    found = []
    subckt = None
    for number, line in enumerate(lines):
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            subckt = (number, tokens)
        elif head == ".ends":
            subckt = None
        elif subckt and not head.startswith("."):
            nodes, _ = pins(tokens)
            for k in nodes:
                if matches(tokens[k], net):
                    found.append((subckt, tokens[k]))
    names = {(start, name) for (start, _), name in found}
    if not names:
        raise ValueError(f"net {net} is in no subcircuit")
    if len(names) > 1:
        raise ValueError(f"net {net} is ambiguous: " + ", ".join(sorted(name for _, name in names)))
    (start, node), = names
    header = [token for token in lines[start].split() if "=" not in token and token.lower() != "params:"]
    if node in header[2:]:
        raise ValueError(f"net {node} is a port of {header[1]}")

    moved = {drive: 0, load: 0}
    for number in range(start + 1, len(lines)):
        line = lines[number]
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".ends":
            break
        if tokens[0].startswith("."):
            continue
        nodes, diffusions = pins(tokens)
        hit = False
        for k in nodes:
            if tokens[k] == node:
                target = drive if k in diffusions else load
                tokens[k] = target
                moved[target] += 1
                hit = True
        if hit:
            lines[number] = " ".join(tokens)
    for target, count in moved.items():
        if count == 0:
            raise ValueError(f"net {node}: no pin to move onto {target}")
    return f".global {drive} {load}\n" + "\n".join(lines) + "\n"
