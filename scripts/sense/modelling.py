import math
import re

# KIT MIM
# cap_cmim is CJ*w*l + CJSW*2*(w + l) with w and l in um; the corner sets CJ (cap_carea), not CJSW.
MIM_AREA_TYPICAL = 1.5e-15      # F/um2
MIM_SIDEWALL = 40e-18           # F/um
MIM_TC1 = 3.6e-6
MIM_TC2 = 2e-9

GAIN_BITS = 5
TRIM_BITS = 7
TRIM_UNITS_ON_SUM = 191     # code and balance on SUMP; centre, balance and dummy on SUMN
GAIN_SHARES = [("000", "z", "z"), ("025", "p25", "m25"), ("050", "p50", "m50"), ("075", "p75", "m75"),
               ("100", "p100", "m100"), ("110", "p110", "m110"), ("125", "p125", "m125")]
BOLTZMANN = 1.380649e-23


def mim_cap(width_um, length_um, area_per_um2=MIM_AREA_TYPICAL, temp_c=27.0):
    if width_um <= 0 or length_um <= 0:
        raise ValueError("MIM sides must be positive")
    delta = temp_c - 27.0
    plain = area_per_um2 * width_um * length_um + MIM_SIDEWALL * 2 * (width_um + length_um)
    return plain * (1 + MIM_TC1 * delta + MIM_TC2 * delta ** 2)


# NETLIST
def subcircuits(text):
    """Lines of every subcircuit by name, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line)
    return cells


def size_um(token, key):
    match = re.fullmatch(rf"{key}=([0-9.eE+-]+)(u?)", token)
    if not match:
        raise ValueError(f"unreadable {key} in {token!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def capacitors(lines, area_per_um2, temp_c):
    """(node, node, farads, kind) of every MIM and plain capacitor among a cell's lines."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and len(words) >= 6 and words[3] == "cap_cmim":
            sizes = {word.split("=")[0]: word for word in words[4:]}
            if "w" not in sizes or "l" not in sizes:
                raise ValueError(f"MIM without w and l: {line}")
            value = mim_cap(size_um(sizes["w"], "w"), size_um(sizes["l"], "l"), area_per_um2, temp_c)
            found.append((words[1], words[2], value, "mim"))
        elif words[0][0] in "cC" and len(words) >= 4:
            found.append((words[1], words[2], spice_number(words[3]), "wire"))
    return found


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(token):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", token.lower())
    if not match:
        raise ValueError(f"unreadable value {token!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def between(caps, first, second, kind="mim"):
    return [value for a, b, value, own in caps if {a, b} == {first, second} and own == kind]


def on_node(caps, node):
    return [value for a, b, value, kind in caps if node in (a, b) and kind == "mim"]


def single(caps, first, second, cell):
    values = between(caps, first, second)
    if len(values) != 1:
        raise ValueError(f"{cell}: {len(values)} capacitors between {first} and {second}, expected one")
    return values[0]


def binary_unit(caps, node, plate, bits, cell):
    """The one unit value of a binary array whose bit k has 2**k equal units from node to plate+k."""
    units = []
    for bit in range(bits):
        values = between(caps, node, f"{plate}{bit}")
        if len(values) != 2 ** bit:
            raise ValueError(f"{cell}: bit {bit} has {len(values)} units on {node}, expected {2 ** bit}")
        units += values
    if max(units) - min(units) > 1e-6 * max(units):
        raise ValueError(f"{cell}: units on {node} differ in size")
    return units[0]


def side_caps(cells, side, area_per_um2, temp_c):
    other = {"n": "p", "p": "n"}[side]
    summing = f"sum{side}"
    stator = f"s{other}"      # SP reaches SUMN and SN reaches SUMP
    for cell in ("frontend", "gain_array", "trim_array", "icmfb"):
        if cell not in cells:
            raise ValueError(f"netlist has no {cell}")
    front = capacitors(cells["frontend"], area_per_um2, temp_c)
    gain = capacitors(cells["gain_array"], area_per_um2, temp_c)
    trim = capacitors(cells["trim_array"], area_per_um2, temp_c)
    icm = capacitors(cells["icmfb"], area_per_um2, temp_c)
    wires = (between(front, stator, "vss", "wire") + between(front, summing, "vss", "wire")
             + between(gain, summing, "vss", "wire") + between(trim, summing, "vss", "wire"))
    if not wires:
        raise ValueError(f"no wire load on {summing}")
    values = {
        "C_DS": single(front, f"g{side}", summing, "frontend"),
        "C_REF": single(front, summing, f"cr_drive_{side}", "frontend"),
        "C_FIXED": single(gain, summing, f"out{side}", "gain_array"),
        "C_GAIN_UNIT": binary_unit(gain, summing, f"plate_{side}", GAIN_BITS, "gain_array"),
        "C_WIRE": sum(wires),
        "C_CORRECTION": single(icm, summing, "drive", "icmfb"),
        "C_SENSE": single(icm, "sense", summing, "icmfb"),
    }
    return values, trim


def summing_node_caps(netlist_text, area_per_um2, temp_c):
    """Capacitances on each summing node that the model takes, read from the cells at the corner's MIM."""
    cells = subcircuits(netlist_text)
    sump, trim = side_caps(cells, "p", area_per_um2, temp_c)
    sumn, _ = side_caps(cells, "n", area_per_um2, temp_c)
    for name in sump:
        if not math.isclose(sump[name], sumn[name], rel_tol=1e-6):
            raise ValueError(f"{name} differs between SUMP ({sump[name]:.4g}) and SUMN ({sumn[name]:.4g})")
    unit = binary_unit(trim, "sump", "trim_drive", TRIM_BITS, "trim_array")
    for node in ("sump", "sumn"):
        units = sum(on_node(trim, node)) / unit
        if abs(units - TRIM_UNITS_ON_SUM) > 1e-3:
            raise ValueError(f"trim_array puts {units:.2f} units on {node}, expected {TRIM_UNITS_ON_SUM}")
    sump["C_TRIM_UNIT"] = unit
    return sump


# OPEN-LOOP GAIN
def gain_table(values):
    """Gain in dB at each share of full scale, the mean of both signs; the signs must agree within 0.2 dB."""
    table = {}
    for key, plus, minus in GAIN_SHARES:
        high, low = values[f"gain_db_{plus}"], values[f"gain_db_{minus}"]
        if abs(high - low) > 0.2:
            raise ValueError(f"gain at +-{key} differs by {abs(high - low):.3f} dB between signs")
        table[f"GAIN_DB_{key}"] = (high + low) / 2
    return table


# SETTLING
def settling_tau(final, first, second):
    """Time constant of an exponential tail from two (time, value) samples and the final value."""
    (time1, value1), (time2, value2) = first, second
    error1, error2 = final - value1, final - value2
    if time2 <= time1:
        raise ValueError("samples out of order")
    if error1 == 0 or error2 == 0 or (error1 > 0) != (error2 > 0) or abs(error2) >= abs(error1):
        raise ValueError(f"tail does not decay: errors {error1:.3g} then {error2:.3g}")
    return (time2 - time1) / math.log(error1 / error2)


def tail_tau(final, samples, floor):
    """settling_tau() from the first pair of samples in time order whose errors both exceed floor."""
    for first, second in zip(samples, samples[1:]):
        if abs(final - second[1]) > floor:
            try:
                return settling_tau(final, first, second)
            except ValueError:
                continue
    raise ValueError("no pair of tail samples decays above the floor")


def kt_over_c_noise(temp_c, c_sample, beta):
    """Differential output noise per sample from both G switches' kT/C, referred by (1/beta - 1)."""
    if not 0 < beta <= 1 or c_sample <= 0:
        raise ValueError("beta must lie in (0, 1] and the capacitance be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / c_sample) * (1 / beta - 1)


# MODEL RUN
POINT = re.compile(r"^point (\d+) (\S+) (\S+) (\S+)$")


def read_points(text, count):
    """(accel, C1 - C2, vout) of the sweep's points; every index from 0 to count - 1 exactly once."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ValueError(f"unparsed sweep line {line!r}")
        index = int(match.group(1))
        if index in points:
            raise ValueError(f"sweep point {index} printed twice")
        try:
            values = tuple(float(field) for field in match.groups()[1:])
        except ValueError:
            raise ValueError(f"unparsed sweep line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"sweep point {index} is not a number")
        points[index] = values
    if sorted(points) != list(range(count)):
        raise ValueError(f"sweep has {len(points)} of {count} points")
    return [points[index] for index in range(count)]


def nonlinearity_pct(pairs):
    """Largest distance of y from its least-squares line in x, as a percentage of half the y span."""
    if len(pairs) < 21:
        raise ValueError(f"{len(pairs)} points, at least 21 needed")
    xs, ys = [x for x, _ in pairs], [y for _, y in pairs]
    count = len(pairs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("x does not vary")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread
    full_scale = (max(ys) - min(ys)) / 2
    if full_scale == 0:
        raise ValueError("y does not vary")
    return 100 * max(abs(y - mean_y - slope * (x - mean_x)) for x, y in pairs) / full_scale


def parameter_list(parameters):
    """The override list that rtl/sense_model_run.sv takes as MODEL_PARAMETERS."""
    parts = []
    for name, value in sorted(parameters.items()):
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise ValueError(f"not a model parameter name: {name}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number")
        parts.append(f".{name}({value:.9g}),")
    return " ".join(parts)
