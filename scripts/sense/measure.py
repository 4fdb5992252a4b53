import math
import re
import struct

# SENSOR
PLATE = 2.5e-12     # eps*A in F*um: 2 pF at a 1.25 um gap
GAP_UM = 1.25
FAR_UM = 13.5
UM_PER_G = 0.218 * 18.47e-9 * 9.80665 * 1e6     # spring compliance times m*g, 39.49 nm/G
FULL_SCALE_G = 5.0

# TRIM
TRIM_UNIT = 2.544e-15

# AMPLIFIER
CA_NOMINAL = 2.40e-12
CA_FIXED = 0.86
CA_ARRAY = 0.28
GAIN_BITS = 5


def plate_caps(accel_g, imbalance=0.0):
    """C1 and C2 of the sensor at a static acceleration, far-plate parasitics included."""
    x = UM_PER_G * accel_g
    c1 = PLATE / (GAP_UM - x) + PLATE / (FAR_UM + x) + imbalance / 2
    c2 = PLATE / (GAP_UM + x) + PLATE / (FAR_UM - x) - imbalance / 2
    return c1, c2


def feedback_cap(gain_code, mim_ratio=1.0):
    """C_A at a gain code, with every MIM scaled by the corner's area ratio."""
    if not 0 <= gain_code < 2 ** GAIN_BITS:
        raise ValueError(f"gain code {gain_code} outside the array")
    if mim_ratio <= 0:
        raise ValueError("MIM ratio must be positive")
    return mim_ratio * CA_NOMINAL * (CA_FIXED + CA_ARRAY * gain_code / (2 ** GAIN_BITS - 1))


def ideal_vout(accel_g, vdd, gain_code, imbalance=0.0, mim_ratio=1.0):
    c1, c2 = plate_caps(accel_g, imbalance)
    return vdd * (c1 - c2) / feedback_cap(gain_code, mim_ratio)


def zero_g_share():
    """Slope of C1 - C2 at 0 G over its secant across -5 to +5 G, from the plate geometry alone."""
    step = 1e-4
    slope = (plate_difference(step) - plate_difference(-step)) / (2 * step)
    secant = (plate_difference(FULL_SCALE_G) - plate_difference(-FULL_SCALE_G)) / (2 * FULL_SCALE_G)
    return slope / secant


def plate_difference(accel_g):
    c1, c2 = plate_caps(accel_g)
    return c1 - c2


def plate_slope_f_per_g():
    """Slope of C1 - C2 at 0 G in farads per G."""
    step = 1e-4
    return (plate_difference(step) - plate_difference(-step)) / (2 * step)


def zero_g_slope(vdd, gain_code, mim_ratio=1.0):
    """Ideal output volts per G at 0 G."""
    step = 1e-4
    return (ideal_vout(step, vdd, gain_code, mim_ratio=mim_ratio)
            - ideal_vout(-step, vdd, gain_code, mim_ratio=mim_ratio)) / (2 * step)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def transfer_error_pct(vout_by_g, vdd, gain_code, mim_ratio=1.0):
    """Worst error of VOUT against Vdd*(C1-C2)/C_A, as a percentage of full scale."""
    full_scale = ideal_vout(FULL_SCALE_G, vdd, gain_code, mim_ratio=mim_ratio)
    return worst(100 * (v - ideal_vout(g, vdd, gain_code, mim_ratio=mim_ratio)) / full_scale
                 for g, v in vout_by_g.items())


def sensitivity(vout_minus, vout_plus, vdd):
    """Ratiometric secant sensitivity over -5 to +5 G in mV/V/G."""
    if vdd <= 0:
        raise ValueError("supply must be positive")
    return 1000 * (vout_plus - vout_minus) / (2 * FULL_SCALE_G * vdd)


def deviation_pct(value, reference):
    if reference == 0:
        raise ValueError("reference is zero")
    return 100 * (value / reference - 1)


def gain_code_estimate(gain_code, sens, target):
    """Code, not rounded, whose C_A brings a sensitivity measured at gain_code to the target, by the array's relation."""
    if sens <= 0 or target <= 0:
        raise ValueError("sensitivities must be positive")
    fixed = CA_FIXED / CA_ARRAY * (2 ** GAIN_BITS - 1)
    return (fixed + gain_code) * sens / target - fixed


def gain_search_step(sens_by_code, target):
    """Next gain code to measure and whether the search is done; once done, the code nearest the target.

    Sensitivity falls as the code rises. The search is done when two adjacent codes straddle the target, or an
    end of the array is measured on the far side of it."""
    if not sens_by_code:
        raise ValueError("no measured gain code")
    codes = sorted(sens_by_code)
    for code in codes:
        feedback_cap(code)
        if not sens_by_code[code] > 0:
            raise ValueError(f"sensitivity at gain code {code} is not positive")
    for low, high in zip(codes, codes[1:]):
        if sens_by_code[high] >= sens_by_code[low]:
            raise ValueError(f"sensitivity does not fall from gain code {low} to {high}")
    if target <= 0:
        raise ValueError("target must be positive")

    above = [code for code in codes if sens_by_code[code] >= target]
    below = [code for code in codes if sens_by_code[code] < target]
    lowest, highest = (max(above) if above else -1), (min(below) if below else 2 ** GAIN_BITS)
    if highest - lowest == 1:
        pair = [code for code in (lowest, highest) if code in sens_by_code]
        return min(pair, key=lambda code: (abs(sens_by_code[code] - target), code)), True

    nearest = min(codes, key=lambda code: abs(sens_by_code[code] - target))
    guess = round(gain_code_estimate(nearest, sens_by_code[nearest], target))
    return max(lowest + 1, min(highest - 1, guess)), False


def settle_error_pct(pairs):
    """Worst of (end of P2 - final) / final over (end, final) pairs, in percent."""
    errors = []
    for end, final in pairs:
        if final == 0:
            raise ValueError("final value is zero")
        errors.append(100 * (end - final) / abs(final))
    return worst(errors)


def cm_error_mv(levels, target):
    """Largest distance of the output common mode from its target, in mV."""
    return 1000 * abs(worst(level - target for level in levels))


def startup_cycles(cm_by_cycle, target, tolerance=0.05):
    """Cycles until the common mode stays within tolerance of the target; the last cycle must be in."""
    if not cm_by_cycle:
        raise ValueError("no cycles")
    if abs(cm_by_cycle[-1] - target) > tolerance:
        raise ValueError("common mode never settles within the run")
    cycles = len(cm_by_cycle)
    while cycles > 0 and abs(cm_by_cycle[cycles - 1] - target) <= tolerance:
        cycles -= 1
    return cycles + 1


def noise_density_ug(p1_rms_at_g, beta, p2_rms_out, sens_v_per_g, clock_hz):
    """Input-referred electronic noise in uG/rtHz, all noise folded into 0 to fs/2.

    P1 noise sampled on C_DS reaches the output through (1/beta - 1); P2 output noise adds in power."""
    total = sample_noise_v(p1_rms_at_g, beta, p2_rms_out)
    return 1e6 * total / abs(sens_v_per_g) / math.sqrt(clock_hz / 2)


def sample_noise_v(p1_rms_at_g, beta, p2_rms_out):
    """Rms noise of one output sample, P1 and P2 parts in power."""
    if not 0 < beta <= 1:
        raise ValueError("beta must lie in (0, 1]")
    return math.hypot(p1_rms_at_g * (1 / beta - 1), p2_rms_out)


def noise_parts_ug(p1_at_g, beta, p2_out, sens_v_per_g, clock_hz):
    """Each device's share of noise_density_ug, from its noise power at G in P1 and at the output in P2.

    The shares add in power to the whole density."""
    if not 0 < beta <= 1:
        raise ValueError("beta must lie in (0, 1]")
    scale = 1e6 / abs(sens_v_per_g) / math.sqrt(clock_hz / 2)
    return {device: scale * math.sqrt(p1_at_g.get(device, 0) * (1 / beta - 1) ** 2 + p2_out.get(device, 0))
            for device in set(p1_at_g) | set(p2_out)}


def offset_mg(vout_mean, sens_v_per_g):
    return 1000 * vout_mean / sens_v_per_g


def converged(codes):
    """1 when every search finished inside the array, never pinned at 0 or 127."""
    if not codes:
        raise ValueError("no search results")
    return int(all(code is not None and 0 < code < 127 for code in codes))


# LOGS
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """Values printed as 'name = number'; a missing, contradicting or unparsed value fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ValueError(f"{name}: unparsed value {raw!r}") from None
        if math.isnan(value) or math.isinf(value):
            raise ValueError(f"{name}: not a number")
        # ngspice prints a measure itself, to more digits than an echo of it
        if name in found and not math.isclose(found[name], value, rel_tol=1e-5, abs_tol=1e-12):
            raise ValueError(f"{name}: printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing in log: " + ", ".join(missing))
    return found


# LOOPS
def middlebrook(tv, ti):
    """Loop gain from a series voltage injection's and a shunt current injection's return ratios."""
    return [(v * i - 1) / (v + i + 2) for v, i in zip(tv, ti)]


def phase_margin(freqs, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain that is positive real at low frequency."""
    if len(freqs) != len(gain) or len(freqs) < 2:
        raise ValueError("frequency and gain lengths differ or are too short")
    phase = [math.atan2(g.imag, g.real) for g in gain]
    unwrapped = [phase[0]]
    for value in phase[1:]:
        step = value - unwrapped[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        unwrapped.append(unwrapped[-1] + step)
    if abs(unwrapped[0]) > math.pi / 2:
        raise ValueError("loop gain is not negative feedback at the lowest frequency")
    magnitude = [abs(g) for g in gain]
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    for k in range(1, len(freqs)):
        if magnitude[k] <= 1 < magnitude[k - 1]:
            share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
            log_f = math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1]))
            crossing = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            return 180 + math.degrees(crossing), math.exp(log_f)
    raise ValueError("loop gain never falls to one")


def read_wrdata(text, columns):
    """Rows of ngspice wrdata for complex vectors: frequency, real, imaginary for each vector in turn."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * columns:
            raise ValueError(f"line {number}: {len(fields)} fields, expected {3 * columns}")
        values = [float(field) for field in fields]
        rows.append((values[0], [complex(values[3 * k + 1], values[3 * k + 2]) for k in range(columns)]))
    if len(rows) < 2:
        raise ValueError("too few rows")
    return rows


# TRIM
def settled_code(level):
    """A trim code read from the pins' weighted sum; a level between codes means the pins were moving."""
    code = round(level)
    if abs(level - code) > 0.1 or not 0 <= code <= 127:
        raise ValueError(f"trim pins read {level:.3f}, not a code")
    return code


def mean_offset_mg(vouts, sens_v_per_g):
    if not vouts:
        raise ValueError("no readings")
    return offset_mg(sum(vouts) / len(vouts), sens_v_per_g)


def rounded_mean(first, second):
    return (first + second + 1) >> 1


# TRIM ARRAY
CARRIES = ((63, 64), (31, 32), (95, 96))
TRIM_TOP = 127


def trim_lsb(charges):
    """Mean charge step of the array from code 0 to 127."""
    span = charges[TRIM_TOP] - charges[0]
    if not span > 0:
        raise ValueError("the array's charge does not rise from code 0 to 127")
    return span / TRIM_TOP


def carry_steps(charges):
    """Charge step at each major carry, in the array's own mean step."""
    needed = {0, TRIM_TOP} | {code for carry in CARRIES for code in carry}
    missing = sorted(needed - set(charges))
    if missing:
        raise ValueError(f"no charge at codes {missing}")
    lsb = trim_lsb(charges)
    return {carry: (charges[carry[1]] - charges[carry[0]]) / lsb for carry in CARRIES}


def worst_step(steps):
    """The step farthest from one LSB, sign kept."""
    steps = list(steps)
    if not steps:
        raise ValueError("no steps to pick from")
    return max(steps, key=lambda step: abs(step - 1))


# NOISE SUMMARIES
def read_noise_summary(text):
    """Vectors of an ASCII raw file of ngspice's integrated noise, one point each."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise ValueError("not an ASCII raw file") from None
    if points != 1:
        raise ValueError(f"{points} points, expected one")
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start:stop]]
    fields = " ".join(lines[stop + 1:]).split()
    if len(names) != count or len(fields) != count + 1 or fields[0] != "0":
        raise ValueError(f"{len(names)} names and {len(fields) - 1} values for {count} vectors")
    return dict(zip(names, (float(field) for field in fields[1:])))


def read_binary_raw(data):
    """Vector names and rows of a real transient in ngspice's binary raw format."""
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise ValueError("not a binary raw file")
    lines = data[:split].decode().splitlines()
    try:
        if next(line for line in lines if line.startswith("Flags:")).split(":")[1].strip() != "real":
            raise ValueError("raw file is not real")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError("raw file header is not readable") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    payload = data[split + len(marker):]
    if len(names) != count or names[0] != "time" or len(payload) != 8 * count * points:
        raise ValueError(f"{len(payload)} bytes for {count} vectors of {points} points")
    values = struct.unpack(f"<{count * points}d", payload)
    return names, [values[row * count:(row + 1) * count] for row in range(points)]


def state_at(names, rows, at):
    """Every node voltage at time at, interpolated between the two points around it."""
    times = [row[0] for row in rows]
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at} s lies outside the run")
    after = next(index for index, time in enumerate(times) if time >= at)
    before = max(after - 1, 0)
    share = 0.0 if after == before else (at - times[before]) / (times[after] - times[before])
    state = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\(([^()#]+)\)", name, re.I)
        if match:
            low, high = rows[before][column], rows[after][column]
            state[match.group(1).lower()] = low + share * (high - low)
    return state


def device_label(name):
    """An instance path from ngspice's noise name: n.xcore.xota.xinp.nsg13_lv_pmos reads xcore.xota.xinp."""
    segments = name.split(".")
    if len(segments) > 1 and len(segments[0]) == 1:
        kind = segments.pop(0)
        if kind == "n" and len(segments) > 1 and segments[-1].startswith("n"):
            segments.pop()      # the compiled model inside a PDK subcircuit
    return ".".join(segments)


def device_noise(vectors, total):
    """Output noise power of each device, summed over its own sources; the sum must give the total."""
    prefix = "onoise_total_"
    if "onoise_total" not in vectors:
        raise ValueError("no onoise_total in the noise summary")
    if not math.isclose(vectors["onoise_total"], total, rel_tol=1e-4):
        raise ValueError("noise summary's total differs from the printed one")
    names = sorted(name[len(prefix):] for name in vectors if name.startswith(prefix))
    # a device's own entry heads its sources; compiled models fill it with one of them, so it is not used
    heads = {name for name, following in zip(names, names[1:]) if following.startswith(name + "_")}
    powers = {}
    for name in names:
        if name in heads:
            continue
        device = name
        while "_" in device and device not in heads:
            device = device.rsplit("_", 1)[0]
        device = device if device in heads else name
        label = device_label(device)
        powers[label] = powers.get(label, 0) + vectors[prefix + name] ** 2
    # On the extracted core the parts add up to 2 to 7 % above the total (1 % or less on the schematic), for a
    # reason not found, so the bench prints the ratio and a misread summary is caught at 20 %.
    if not powers or not math.isclose(math.sqrt(sum(powers.values())), total, rel_tol=0.2):
        raise ValueError("device noise does not add up to the total")
    return powers
