#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice_files import BenchError
from rep_compare import BALANCED_FILE, ROOT, SEGMENT_FILE

# CONDITIONS
# Process, temperature and supply of the four conditions that the skew is balanced over; the
# input capacitance is matched at the first.
CONDITIONS = (("tt", 25, 0.5), ("tt", 25, 0.35), ("ss", -40, 0.5), ("ss", -40, 0.35))
OPTIONS = "gmin=1e-15 abstol=1e-15"
MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

# INVERTER
LENGTH_UM = 0.35
FINGER_MAX_UM = 4.0
FINGER_MIN_UM = 0.42
# The lvt p device is about a hundred times stronger per um than the n device at 0.35 V, so the
# search runs over the p width from the narrowest device up, and the n width follows from the input
# capacitance. Per-um capacitances come from two mixes of n and p.
P_WIDTHS = tuple(round(FINGER_MIN_UM * 1.25 ** step, 4) for step in range(20))
UNIT_MIXES = ((10.0, 100.0), (50.0, 100.0))
REFINE_STEPS = 8
SEGMENT_UM = 500
STAGES = 5
PARALLEL = 2

# Each run's window starts at 200 ns per stage and widens eightfold until every chain settles
FIRST_WINDOW = 2e-7
WIDEN = 8
TRIES = 7

MEASURED_PATTERN = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


# NETLIST PIECES

def header(process, temperature, vdd):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        path = library / name.format(process=process)
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    lines += [f".option seed=1 {OPTIONS}", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines)


def segment():
    path = ROOT / SEGMENT_FILE.format(length=SEGMENT_UM)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return f".include {path}", SEGMENT_FILE.format(length=SEGMENT_UM)


def fingers(width):
    if width < FINGER_MIN_UM:
        raise BenchError(f"a device of {width:.3f} um is narrower than the kit's {FINGER_MIN_UM} um")
    count = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    return count, width / count


def inverter(name, p_width, n_width):
    p_count, p_finger = fingers(p_width)
    n_count, n_finger = fingers(n_width)
    return "\n".join([
        f".subckt {name} A VGND VPWR Y",
        f"XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W={p_finger:.4f} L={LENGTH_UM} m={p_count}",
        f"XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W={n_finger:.4f} L={LENGTH_UM} m={n_count}",
        ".ends"])


def cell_pieces(cell):
    """Netlist includes and the junction instance of one stage of a bsrep cell."""
    netlist = ROOT / "build" / "extracted" / f"{cell}_merged.spice"
    wells = ROOT / "build" / "gds" / f"{cell}_wells.spice"
    for path in (netlist, wells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    ports = re.search(rf"^\.subckt\s+{cell}_wells\s+([^\n]*)", wells.read_text(), re.MULTILINE | re.IGNORECASE)
    if not ports:
        raise BenchError(f"{wells} has no subcircuit {cell}_wells")
    return [f".include {netlist}", f".include {wells}"], ports.group(1).split()


# RUNS

def run(text, label):
    with tempfile.TemporaryDirectory(prefix="rep_balance_") as folder:
        (Path(folder) / "deck.sp").write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {label}: {errors[0] if errors else done.returncode}")
    values = {}
    for name, value in MEASURED_PATTERN.findall(log):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def input_capacitance(chains, header_text, segment_text, extra):
    """Charge into A of each chain's first cell over a rising and a falling full swing, over VDD.

    chains maps a label to (cell, list of instance lines for one stage given input, output, supply).
    The first cell drives the segment into a second cell of its own kind, which drives a segment."""
    window = 2e-5
    lines = ["rep_balance input capacitance", header_text, segment_text] + extra
    control = [".control", "set num_threads=1", f"tran {window / 4000:g} {3 * window:g} 0 {window / 4000:g}"]
    for label, stage in chains.items():
        lines.append(f"Vin_{label} {label}_a 0 pwl(0 0 {window:g} 0 {window + 1e-9:g} {{vdd}} "
                     f"{2 * window:g} {{vdd}} {2 * window + 1e-9:g} 0)")
        for index, (node_in, node_out) in enumerate(((f"{label}_a", f"{label}_y"), (f"{label}_b", f"{label}_z"))):
            lines.append(f"Vdd_{label}_{index} {label}_vdd{index} 0 {{vdd}}")
            lines += stage(f"X{label}_{index}", node_in, node_out, f"{label}_vdd{index}")
        lines.append(f"Xwire_{label}_0 {label}_y {label}_b 0 segment_{SEGMENT_UM}um")
        lines.append(f"Xwire_{label}_1 {label}_z {label}_c 0 segment_{SEGMENT_UM}um")
        control += [f"meas tran {label}_qrise integ i(vin_{label}) from={window * 0.99:g} to={2 * window * 0.99:g}",
                    f"meas tran {label}_qfall integ i(vin_{label}) from={2 * window * 0.99:g} to={3 * window * 0.99:g}",
                    f"meas tran {label}_vhigh find v({label}_c) at={2 * window * 0.99:g}",
                    f"meas tran {label}_vlow find v({label}_c) at={3 * window * 0.99:g}"]
    text = "\n".join(lines + control + [".endc", ".end", ""])
    values = run(text, "input capacitance")
    vdd = float(re.search(r"\.param vdd=(\S+)", header_text).group(1))
    found = {}
    for label in chains:
        if values.get(f"{label}_vhigh", 0) < 0.9 * vdd or values.get(f"{label}_vlow", vdd) > 0.1 * vdd:
            raise BenchError(f"{label} does not settle within {window:g} s of an input edge")
        # The source current is negative while it charges A
        rise = -values[f"{label}_qrise"] / vdd
        fall = values[f"{label}_qfall"] / vdd
        found[label] = (rise, fall)
    return found


def skews(candidates, condition, segment_text):
    """Rising and falling stage 3 delays of a chain of each candidate inverter, widening the window."""
    process, temperature, vdd = condition
    window = FIRST_WINDOW
    for _ in range(TRIES):
        lines = ["rep_balance skew", header(process, temperature, vdd), segment_text]
        control = [".control", "set num_threads=1",
                   f"tran {window / 1000:g} {2.1 * window:g} 0 {window / 1000:g}"]
        for label, subcircuit in candidates.items():
            lines.append(subcircuit)
            lines.append(f"Vin_{label} {label}_a1 0 pulse(0 {{vdd}} {window / 20:g} 1n 1n {window:g} {4 * window:g})")
            for stage in range(1, STAGES + 1):
                lines.append(f"Vdd_{label}_{stage} {label}_vdd{stage} 0 {{vdd}}")
                lines.append(f"X{label}_{stage} {label}_a{stage} 0 {label}_vdd{stage} {label}_y{stage} {label}")
                lines.append(f"Xwire_{label}_{stage} {label}_y{stage} {label}_a{stage + 1} 0 segment_{SEGMENT_UM}um")
            control += [f"meas tran {label}_high find v({label}_a{STAGES}) at={1.04 * window:g}",
                        f"meas tran {label}_low find v({label}_a{STAGES}) at={2.09 * window:g}"]
        text = "\n".join(lines + control + [".endc", ".end", ""])
        values = run(text, f"settling at {condition}")
        if all(values.get(f"{label}_high", 0) > 0.9 * vdd and values.get(f"{label}_low", vdd) < 0.1 * vdd
               for label in candidates):
            break
        window *= WIDEN
    else:
        raise BenchError(f"the candidate chains do not settle at {condition}")

    control = [".control", "set num_threads=1", f"tran {window / 2000:g} {2.1 * window:g} 0 {window / 2000:g}",
               "let half = {:g}".format(vdd / 2)]
    for label in candidates:
        # Two inversions before stage 3, so A of stage 4 falls first
        control += [f"meas tran {label}_in1 when v({label}_a3)=half cross=1",
                    f"meas tran {label}_out1 when v({label}_a4)=half cross=1",
                    f"meas tran {label}_in2 when v({label}_a3)=half cross=2",
                    f"meas tran {label}_out2 when v({label}_a4)=half cross=2"]
    text = "\n".join(lines + control + [".endc", ".end", ""])
    values = run(text, f"delays at {condition}")
    found = {}
    for label in candidates:
        fall = values[f"{label}_out1"] - values[f"{label}_in1"]
        rise = values[f"{label}_out2"] - values[f"{label}_in2"]
        mean = (rise + fall) / 2
        found[label] = (rise, fall, 100 * (rise - mean) / mean)
    return found


# SEARCH

def evaluate(sizes, segment_text):
    candidates = {f"cand{index}": inverter(f"cand{index}", *size) for index, size in enumerate(sizes)}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda condition: skews(candidates, condition, segment_text), CONDITIONS))
    return {size: [result[f"cand{index}"] for result in results] for index, size in enumerate(sizes)}


def per_um(segment_text):
    """Input capacitance per um of p and of n width, at the first condition."""
    process, temperature, vdd = CONDITIONS[0]
    chains, extra = {}, []
    for index, (p_width, n_width) in enumerate(UNIT_MIXES):
        name = f"unit{index}"
        extra.append(inverter(name, p_width, n_width))
        chains[name] = (lambda cell: lambda instance, a, y, supply: [f"{instance} {a} 0 {supply} {y} {cell}"])(name)
    found = input_capacitance(chains, header(process, temperature, vdd), segment_text, extra)
    (p_first, n_first), (p_second, _) = UNIT_MIXES
    first, second = (sum(found[f"unit{index}"]) / 2 for index in range(2))
    p_capacitance = (second - first) / (p_second - p_first)
    n_capacitance = (first - p_capacitance * p_first) / n_first
    if p_capacitance <= 0 or n_capacitance <= 0:
        raise BenchError(f"per-um input capacitance is not positive (p {p_capacitance:g}, n {n_capacitance:g} F/um)")
    return p_capacitance, n_capacitance


def least_worst(table):
    """The size whose largest |skew| over the conditions is least, and that |skew|."""
    if not table:
        raise BenchError("no candidate was simulated")
    worst = {size: max(abs(skew) for _, _, skew in rows) for size, rows in table.items()}
    best = min(worst, key=worst.get)
    return best, worst[best]


def balance(target, segment_text):
    """p and n widths of least worst skew at the target input capacitance, and whether p is the narrowest."""
    p_capacitance, n_capacitance = per_um(segment_text)

    def sizes(p_widths):
        found = []
        for p_width in p_widths:
            n_width = (target - p_capacitance * p_width) / n_capacitance
            if n_width >= FINGER_MIN_UM and p_width <= 2 * n_width:
                found.append((p_width, round(n_width, 4)))
        return found

    coarse = sizes(P_WIDTHS)
    if len(coarse) < 3:
        raise BenchError(f"fewer than three p widths fit an input capacitance of {target:g} F")
    table = evaluate(coarse, segment_text)
    best, _ = least_worst(table)
    position = coarse.index(best)
    if position == len(coarse) - 1:
        raise BenchError(f"the least worst skew lies at p {best[0]} um, the widest searched")
    low = coarse[max(position - 1, 0)][0]
    high = coarse[position + 1][0]
    finer = sizes(round(low * (high / low) ** (step / REFINE_STEPS), 4) for step in range(1, REFINE_STEPS))
    table.update(evaluate(finer, segment_text))
    best, worst = least_worst(table)
    return best, table[best], worst, best[0] == FINGER_MIN_UM


def main(arguments=None):
    parser = argparse.ArgumentParser(description="size the balanced lvt reference inverters of rep_compare")
    parser.add_argument("cells", nargs="+", help="bsrep cells whose input capacitance the inverters take")
    parser.add_argument("--output", default=str(ROOT / BALANCED_FILE))
    options = parser.parse_args(arguments)
    segment_text, segment_name = segment()
    process, temperature, vdd = CONDITIONS[0]

    chains, extra = {}, []
    for cell in options.cells:
        includes, well_ports = cell_pieces(cell)
        extra += includes

        def stage(instance, a, y, supply, cell=cell, well_ports=well_ports):
            inner = ["0" if port.upper() == "VGND" else f"{instance.lower()}.{port.lower()}" for port in well_ports]
            return [f"{instance} {a} 0 {supply} {y} {cell}", f"{instance}_wells {' '.join(inner)} {cell}_wells"]
        chains[cell.replace("_", "")] = stage
    targets = input_capacitance(chains, header(process, temperature, vdd), segment_text, extra)

    blocks = []
    notes = []
    for cell in options.cells:
        rise, fall = targets[cell.replace("_", "")]
        target = (rise + fall) / 2
        (p_width, n_width), rows, worst, narrowest = balance(target, segment_text)
        name = "rep_bal_" + cell.split("_")[-1]
        check = input_capacitance({"check": lambda instance, a, y, supply: [f"{instance} {a} 0 {supply} {y} {name}"]},
                                  header(process, temperature, vdd), segment_text, [inverter(name, p_width, n_width)])
        matched = sum(check["check"]) / 2
        notes.append(f"* {name}: {cell} takes {1e15 * target:.1f} fF at A ({1e15 * rise:.1f} fF rising, "
                     f"{1e15 * fall:.1f} fF falling), the inverter {1e15 * matched:.1f} fF; p {p_width:.3f} um, "
                     f"n {n_width:.3f} um, p:n {p_width / n_width:.4f}")
        if narrowest:
            notes.append(f"*   p is the narrowest device of the kit ({FINGER_MIN_UM} um), so the skew is not balanced")
        for (process_name, temperature_value, supply_value), (rise_delay, fall_delay, skew) in zip(CONDITIONS, rows):
            notes.append(f"*   {process_name} {temperature_value} C {supply_value} V: rise {1e9 * rise_delay:.3f} ns, "
                         f"fall {1e9 * fall_delay:.3f} ns, skew {skew:+.2f}%")
        notes.append(f"*   worst |skew| {worst:.2f}%")
        blocks.append(inverter(name, p_width, n_width))

    text = "\n".join([
        "* Balanced lvt reference inverters of rep_compare. Generated by benches/rep_balance.py. Do not edit.",
        f"* Command: python3 benches/rep_balance.py {' '.join(arguments if arguments is not None else sys.argv[1:])}",
        "* Input capacitance is the charge into A over a full input swing divided by VDD, at tt, 25 C, 0.5 V,",
        "* as the mean of the rising and the falling swing, with a second cell of the same kind behind the",
        f"* segment as load ({segment_name}). p:n is the one of least worst |skew| of the stage 3 delay of",
        "* a chain of four into the same segment, at tt 25 C and ss -40 C, 0.5 V and 0.35 V.",
        *notes, "", *blocks, ""])
    Path(options.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"rep_balance: {error}", file=sys.stderr)
        sys.exit(2)
