#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

# Figure prefix, cell and waveform file of each half of the deck
HALVES = (("bsrep1", "bsrep_1", "boost_bsrep1.txt"), ("bsrep4", "bsrep_4", "boost_bsrep4.txt"))

# Waveform columns, which the deck names alike for both halves
PORTS = {"A": "a", "X": "x", "VPWR": "vpwr", "VGND": None}
SOURCE = "source"
INNER = {"va": "va", "vbp": "vbp", "vbn": "vbn", "g": "g"}
PLATE = "va"

# Bits of the deck's source: ten alternating, 64 zeros, 64 ones and a last zero
BITS = "0101010101" + "0" * 64 + "1" * 64 + "0"

# Edges of the alternating preamble that the figures use (input bit index)
RISE_BIT = 7
FALL_BIT = 8
PROBE_DELAYS = 10


class BoostError(RuntimeError):
    pass


class BalanceError(BoostError):
    """The charge balance of a side failed; figures holds what was measured without it."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# WAVEFORM
def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BoostError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise BoostError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BoostError(f"{path}: first line is not a header starting with 'time'")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BoostError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BoostError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 3:
        raise BoostError(f"{path}: fewer than three time points")
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BoostError(f"{path}: time does not increase")
    return columns


def value_at(wave, name, t):
    times, values = wave["time"], wave[name]
    if not times[0] <= t <= times[-1]:
        raise BoostError(f"{name} asked at {t:.4g} s, outside the run")
    return interpolate(times, values, t)


def interpolate(times, values, t):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (t - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(wave, name, level, direction):
    """Every time at which name crosses level in direction."""
    times, values = wave["time"], wave[name]
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if direction > 0 and before < level <= after or direction < 0 and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def crossing(wave, name, level, direction, start, stop):
    """First time after start and before stop at which name crosses level in direction."""
    times, values = wave["time"], wave[name]
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1], values[index]
        if direction > 0 and before < level <= after or direction < 0 and before > level >= after:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise BoostError(f"{name} does not cross {level:.4g} V {'up' if direction > 0 else 'down'} "
                     f"between {start:.4g} and {stop:.4g} s")


# NETLIST
def read_netlist(path, cell):
    """Elements of one subcircuit as (name, nets, model, parameters)."""
    path = Path(path)
    if not path.is_file():
        raise BoostError(f"{path}: no netlist")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, ports, elements = False, None, []
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, ports = True, fields[2:]
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        elements.append(parse_element(line))
    if ports is None:
        raise BoostError(f"{path}: no subcircuit {cell}")
    if not elements:
        raise BoostError(f"{path}: subcircuit {cell} is empty")
    return ports, elements


def parse_element(line):
    fields = line.split()
    name = fields[0]
    kind = name[0].upper()
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    if kind == "C" or kind == "R":
        if len(positional) != 3:
            raise BoostError(f"unparsed element: {line.strip()}")
        return name, positional[:2], positional[2], parameters
    if kind == "X":
        if len(positional) < 3:
            raise BoostError(f"unparsed element: {line.strip()}")
        return name, positional[:-1], positional[-1], parameters
    raise BoostError(f"element kind {kind} is not handled: {line.strip()}")


def element_line(element, rename):
    name, nets, model, parameters = element
    return " ".join([name] + [rename.get(net, net) for net in nets] + [model] + parameters)


# CAPACITANCE BY REPLAY
def group_elements(elements, joined, plate=PLATE):
    """Splits the elements on the joined nets into the plate coupling and the rest."""
    coupling, rest = [], []
    for element in elements:
        nets = set(element[1])
        if not nets & joined:
            continue
        if plate in nets and nets <= joined | {plate}:
            coupling.append(element)
        else:
            rest.append(element)
    if not coupling:
        raise BoostError(f"no element couples {plate} to {sorted(joined)}")
    return coupling, rest


def replay_deck(header, elements, joined, drives, window, title):
    """A deck that drives every net with its recorded waveform over the window, then plays
    it back in reverse. Capacitive charge returns on the way back and conducted charge does
    not, so their sum and difference separate the two."""
    coupling, rest = group_elements(elements, joined)
    t0, t1 = window
    meters = sorted({(net, group) for group, members in (("cb", coupling), ("rest", rest))
                     for element in members for net in element[1] if net in joined})
    lines = [f"* {title}", header.rstrip(), ".option reltol=1e-5"]
    for net, group in meters:
        lines.append(f"Vm_{net}_{group} {net} {net}_{group} 0")
    for group, members in (("cb", coupling), ("rest", rest)):
        rename = {net: f"{net}_{group}" for net in joined}
        lines += [element_line(element, rename) for element in members]
    nets = sorted({net for element in coupling + rest for net in element[1]})
    for net in nets:
        if net not in drives:
            raise BoostError(f"net {net} of the netlist has no recorded waveform")
        times, values = drives[net]
        if times is None:
            lines.append(f"Vd_{net} {net} 0 0")
            continue
        span = t1 - t0
        # Points closer than a billionth of the window to its ends would ask ngspice for a
        # step it cannot take.
        margin = span * 1e-9
        inside = [(t - t0, v) for t, v in zip(times, values) if t0 + margin < t < t1 - margin]
        points = [(0.0, interpolate(times, values, t0))] + inside + [(span, interpolate(times, values, t1))]
        back = [(2 * span - t, v) for t, v in reversed(points[:-1])]
        pairs = [f"{t:.12e} {v:.9e}" for t, v in points + back]
        lines.append(f"Vd_{net} {net} 0 pwl(")
        lines += ["+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
        lines.append("+ )")
    span = t1 - t0
    # The run goes a little past the mirrored end, where ngspice cannot land a last step.
    lines += [".control", "set num_threads=1", f"tran {span / 4000:.6e} {2.01 * span:.9e} 0 {span / 4000:.6e}"]
    for net, group in meters:
        for half, (start, stop) in (("fwd", (0, span)), ("bwd", (span, 2 * span))):
            lines.append(f"meas tran q_{net}_{group}_{half} integ i(vm_{net}_{group}) "
                         f"from={start:.9e} to={stop:.9e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), meters


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([a-z_0-9]+)\s*=\s*({NUMBER})(?:\s|$)", line, re.I)
        if match:
            found.setdefault(match[1].lower(), float(match[2]))
    missing = [name for name in names if name not in found]
    if missing:
        raise BoostError("ngspice output lacks " + ", ".join(missing))
    return {name: found[name] for name in names}


def run_ngspice(deck, folder, stem):
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BoostError(f"{stem}: ngspice exit {result.returncode}, see {folder}/{stem}.log")
    if re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise BoostError(f"{stem}: ngspice reported an error, see {folder}/{stem}.log")
    return result.stdout


def charges(output, meters):
    """Stored and conducted charge into each group of elements from each joined net."""
    names = [f"q_{net}_{group}_{half}" for net, group in meters for half in ("fwd", "bwd")]
    values = parse_figures(output, names)
    result = {}
    for net, group in meters:
        forward, backward = values[f"q_{net}_{group}_fwd"], values[f"q_{net}_{group}_bwd"]
        result[(net, group)] = dict(stored=(forward - backward) / 2, conducted=(forward + backward) / 2)
    return result


# CHARGE BALANCE
def predict(start, end_plate, capacitances):
    """Level of the joined node after the plate moves, from charge balance.

    start: levels before the edge, of the plate and of each joined net.
    capacitances: {(net, group): C}, where group "cb" couples the net to the plate and
    "rest" ties it to nodes that are treated as fixed.
    """
    numerator = denominator = 0.0
    for (net, group), value in capacitances.items():
        if group == "cb":
            numerator += value * (start[net] - start[PLATE] + end_plate)
        else:
            numerator += value * start[net]
        denominator += value
    if denominator <= 0:
        raise BoostError("the joined node has no capacitance")
    return numerator / denominator


def steady_levels(upper, lower, vdd):
    """Steady levels of G under alternating data from the two charge balances, with VA
    swinging a full VDD, VBP precharged to VDD and VBN to ground, and G entering each boost
    at the other side's level. Each side gives cb (plate to the joined node), rail (the rest
    on VBP or VBN) and g (the rest on G)."""
    a11 = upper["cb"] + upper["rail"] + upper["g"]
    a12 = -upper["g"]
    b1 = (2 * upper["cb"] + upper["rail"]) * vdd
    a21 = -lower["g"]
    a22 = lower["cb"] + lower["rail"] + lower["g"]
    b2 = -lower["cb"] * vdd
    determinant = a11 * a22 - a12 * a21
    if determinant <= 0:
        raise BoostError("the charge balance has no solution")
    return (b1 * a22 - a12 * b2) / determinant, (a11 * b2 - a21 * b1) / determinant


def error_pct(predicted, simulated, rail):
    boost = simulated - rail
    if abs(boost) <= 0:
        raise BoostError("the simulated level shows no boost past its rail")
    return 100 * abs(predicted - simulated) / abs(boost)


# EDGES
def check_source(wave, bits, ui, vdd):
    """Every edge of the source lies where the bits put it."""
    for direction in (1, -1):
        level = "1" if direction > 0 else "0"
        expected = [index * ui for index in range(1, len(bits)) if bits[index] == level and bits[index - 1] != level]
        found = crossings(wave, SOURCE, vdd / 2, direction)
        if len(found) != len(expected) or any(abs(t - e) > ui / 100 for t, e in zip(found, expected)):
            raise BoostError(f"{SOURCE} does not follow the bits of the pattern")


def edge_analysis(wave, bits, ui, vdd, bit):
    """Delays, the G level ten cell delays on, and the replay window of one input edge."""
    if bits[bit] == bits[bit - 1]:
        raise BoostError(f"bit {bit} is no edge of the pattern")
    direction = 1 if bits[bit] == "1" else -1
    start = bit * ui
    a_cross = crossing(wave, "a", vdd / 2, direction, start, start + ui)
    x_cross = crossing(wave, "x", vdd / 2, direction, start, start + ui)
    return dict(start=start, a=a_cross, delay=x_cross - a_cross, direction=direction)


def sides_rail(capacitances):
    """The rest of the joined node on VBP or VBN, which enters the edge at its rail."""
    return sum(value for (net, group), value in capacitances.items() if group == "rest" and net != "g")


def check_probe_fits(edges, delay, ui):
    """G is read ten cell delays after A's edge, which must still lie in the same bit."""
    for edge in edges:
        if edge["a"] + PROBE_DELAYS * delay > edge["start"] + ui:
            raise BoostError(f"ten cell delays ({PROBE_DELAYS * delay:.4g} s) after A do not fit "
                             f"in the bit of {ui:.4g} s that starts at {edge['start']:.4g} s")


def worst_error(sides):
    """The larger eq. 2 error of the two sides."""
    if not sides:
        raise BoostError("no side to compare")
    return max(side["error"] for side in sides.values())


def analyse(folder):
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BoostError(f"{deck}: no deck")
    deck_text = deck.read_text()
    header = deck_text.split(".include cells.spice")[0]
    if header == deck_text:
        raise BoostError("run.sp does not include cells.spice")
    figures = {}
    unbalanced = []
    for prefix, cell, waves in HALVES:
        try:
            half = analyse_half(folder, header, deck, cell, waves, prefix)
        except BalanceError as error:
            half = error.figures
            unbalanced.append(f"{cell}: {error}")
        except BoostError as error:
            raise BoostError(f"{cell}: {error}") from None
        figures.update({f"{prefix}_{name}": value for name, value in half.items()})
    if unbalanced:
        raise BalanceError("; ".join(unbalanced), figures)
    return figures


def analyse_half(folder, header, deck, cell, waves, prefix):
    wave = read_wave(folder / waves)
    for column in list(INNER.values()) + [probe for probe in PORTS.values() if probe] + [SOURCE]:
        if column not in wave:
            raise BoostError(f"{waves} lacks {column}")
    bits = BITS
    vdd = wave["vpwr"][0]
    ui = bit_time(wave, bits, vdd)
    check_source(wave, bits, ui, vdd)
    if len(bits) * ui > wave["time"][-1] * (1 + 1e-6):
        raise BoostError("the waveform ends before the pattern")

    rise = edge_analysis(wave, bits, ui, vdd, RISE_BIT)
    fall = edge_analysis(wave, bits, ui, vdd, FALL_BIT)
    delay = (rise["delay"] + fall["delay"]) / 2
    check_probe_fits((rise, fall), delay, ui)

    ports, elements = read_netlist(folder / "cells.spice", cell)
    elements += well_elements(deck, cell)
    drives = {}
    for net, probe in list(PORTS.items()) + list(INNER.items()):
        drives[net] = (None, None) if probe is None else (wave["time"], wave[probe])

    figures = {"ui_ns": ui * 1e9, "cell_delay_ns": delay * 1e9}
    figures["g_high_vdd"] = value_at(wave, "g", fall["a"] + PROBE_DELAYS * delay) / vdd
    figures["g_depth_vdd"] = -value_at(wave, "g", rise["a"] + PROBE_DELAYS * delay) / vdd
    figures.update(held_levels(wave, bits, ui, vdd))

    # CHARGE BALANCE OF EACH SIDE
    # A side whose balance fails loses its own figures only; the G levels above stand.
    sides = {}
    unbalanced = []
    # A falling input joins G to VBP, a rising one joins G to VBN.
    for side, edge, lower, rail in (("upper", fall, "vbp", vdd), ("lower", rise, "vbn", 0.0)):
        try:
            sides[side], side_figures = balance_side(side, edge, lower, rail, header, elements, drives,
                                                     wave, delay, vdd, folder, prefix, cell)
            figures.update(side_figures)
        except BoostError as error:
            unbalanced.append(f"{side}: {error}")
    if unbalanced:
        raise BalanceError("; ".join(unbalanced), figures)

    high, low = steady_levels(sides["upper"], sides["lower"], vdd)
    figures["g_high_balance_vdd"] = high / vdd
    figures["g_depth_balance_vdd"] = -low / vdd
    figures["eq2_error_pct"] = worst_error(sides)
    return figures


def balance_side(side, edge, lower, rail, header, elements, drives, wave, delay, vdd, folder, prefix, cell):
    """The charge balance of one side and its figures, from a replay of the extracted cell over its edge."""
    joined = {lower, "g"}
    probe_time = edge["a"] + PROBE_DELAYS * delay
    window = (edge["start"], probe_time)
    replay, meters = replay_deck(header, elements, joined, drives, window,
                                 f"{side} edge replay of the extracted {cell}")
    output = run_ngspice(replay, folder, f"replay_{prefix}_{side}")
    charge = charges(output, meters)
    start = {net: value_at(wave, INNER[net], window[0]) for net in joined | {PLATE}}
    end = {net: value_at(wave, INNER[net], window[1]) for net in joined | {PLATE}}
    capacitances = {}
    for (net, group), part in charge.items():
        swing = (end[net] - end[PLATE]) - (start[net] - start[PLATE]) if group == "cb" else end[net] - start[net]
        if abs(swing) < 1e-3 * vdd:
            raise BoostError(f"{net} barely moves, so its capacitance is undefined")
        capacitances[(net, group)] = part["stored"] / swing
    predicted = predict(start, end[PLATE], capacitances)
    simulated = end["g"]
    cb = sum(value for (net, group), value in capacitances.items() if group == "cb")
    total = sum(capacitances.values())
    # Stored charge is a function of the end voltages alone, so it is exact however the
    # replay follows the path. Whatever the joined node does not store was conducted away.
    # The replay's own conducted charge is not used: a strongly conducting device between
    # two forced nets turns interpolation error into current.
    lost = -sum(part["stored"] for part in charge.values())
    balance = dict(eta=cb / total, error=error_pct(predicted, simulated, rail), cb=cb,
                   rail=sides_rail(capacitances), g=capacitances.get(("g", "rest"), 0.0))
    return balance, {
        f"{side}_cb_ff": cb * 1e15,
        f"{side}_cp_ff": (total - cb) * 1e15,
        f"{side}_c_rail_ff": sides_rail(capacitances) * 1e15,
        f"{side}_c_g_ff": capacitances.get(("g", "rest"), 0.0) * 1e15,
        f"{side}_eta": cb / total,
        f"{side}_g_start_v": start["g"],
        f"{side}_predicted_v": predicted,
        f"{side}_simulated_v": simulated,
        f"{side}_eq2_error_pct": balance["error"],
        f"{side}_charge_lost_fc": lost * 1e15,
    }


def held_levels(wave, bits, ui, vdd):
    """G at the end of the runs of 64 equal bits."""
    figures = {}
    for level, name in (("0", "g_after_64_zeros_vdd"), ("1", "g_after_64_ones_vdd")):
        run = level * 64
        index = bits.find(run)
        if index < 0:
            raise BoostError(f"the pattern has no run of 64 {level}s")
        figures[name] = value_at(wave, "g", (index + 64) * ui) / vdd
    return figures


def bit_time(wave, bits, vdd):
    """The bit time, from the source's first and last rising edges."""
    rising = [index for index in range(1, len(bits)) if bits[index] == "1" and bits[index - 1] == "0"]
    if len(rising) < 2:
        raise BoostError("the pattern has fewer than two rising edges")
    times = crossings(wave, SOURCE, vdd / 2, 1)
    if len(times) != len(rising):
        raise BoostError(f"{SOURCE} rises {len(times)} times, the pattern {len(rising)} times")
    return (times[-1] - times[0]) / (rising[-1] - rising[0])


def well_elements(deck, cell):
    """Sidewall junctions that the deck hangs on the DUT's nets, as elements of its nets.
    signoff writes the included subcircuit into run.sp itself."""
    ports, elements = read_netlist(deck, f"{cell}_wells")
    nets = {"VGND": "VGND", "VA": "va", "VBP": "vbp"}
    if ports != list(nets):
        raise BoostError(f"{deck}: {cell}_wells has ports {ports}, expected {list(nets)}")
    return [(name, [nets[net] for net in element_nets], model, parameters)
            for name, element_nets, model, parameters in elements]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bsrep_boost.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    # Without its charge balance a run still prints the G levels, and the rows of the balance
    # then fail for want of a figure.
    try:
        figures = analyse(folder)
    except BalanceError as error:
        figures = error.figures
        print(f"bsrep_boost.py: no charge balance, {error}", file=sys.stderr)
    except BoostError as error:
        print(f"bsrep_boost.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
