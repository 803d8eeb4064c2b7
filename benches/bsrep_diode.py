#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from spice_files import BenchError, subcircuit

# Figure prefix, cell and waveform file of each half of the deck
HALVES = (("bsrep1", "bsrep_1", "diode_bsrep1.txt"), ("bsrep4", "bsrep_4", "diode_bsrep4.txt"))
INPUT = "source"
NODE = "vbn"
NET = "vbn"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"

SKIPPED_BITS = 2
ALTERNATING_BITS = 8
RUN_BITS = 64
BIT_TOLERANCE = 0.01


# WAVEFORMS

def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise BenchError(f"{path}: the first line must name the columns, starting with time")
    for name in names:
        if name not in header:
            raise BenchError(f"{path} has no column {name} (it has {' '.join(header)})")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value is not finite")
        if columns["time"] and values[0] < columns["time"][-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path} holds no waveform")
    return columns


# PATTERN

def transitions(time, values):
    """Times at which the ideal input crosses the middle of its swing, after checking that it starts low."""
    low, high = min(values), max(values)
    if high - low <= 0:
        raise BenchError("the input never switches")
    middle = (low + high) / 2
    if values[0] > middle:
        raise BenchError("the input does not start low")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before > middle) != (after > middle):
            fraction = (middle - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def check_pattern(edges):
    """Bit time of the input, once the alternating bits and both runs of equal bits are found."""
    if len(edges) < ALTERNATING_BITS + 2:
        raise BenchError(f"the input has {len(edges)} transitions, too few for {ALTERNATING_BITS} "
                         f"alternating bits and two runs")
    ui = edges[1] - edges[0]
    intervals = [after - before for before, after in zip(edges, edges[1:])]
    for index, interval in enumerate(intervals[:ALTERNATING_BITS]):
        if abs(interval - ui) > BIT_TOLERANCE * ui:
            raise BenchError(f"bit {index + 1} of the input lasts {interval / ui:.3f} UI, "
                             f"so it does not start with {ALTERNATING_BITS} alternating bits")

    # The input starts low, so it is high after every even-numbered transition.
    longest = {"high": 0.0, "low": 0.0}
    for index, interval in enumerate(intervals):
        level = "high" if index % 2 == 0 else "low"
        longest[level] = max(longest[level], interval / ui)
    for level, bits in longest.items():
        if bits < RUN_BITS - 0.5:
            raise BenchError(f"the longest run of {level} bits is {bits:.2f} UI, "
                             f"short of {RUN_BITS} equal bits")
    return ui


def most_negative(time, values, start):
    """Least value and its time, from the start time on."""
    picked = None
    for moment, value in zip(time, values):
        if moment >= start and (picked is None or value < picked[0]):
            picked = (value, moment)
    if picked is None:
        raise BenchError(f"the waveform ends at {time[-1]:g} s, before the window starts at {start:g} s")
    return picked


# NETLIST

def parameters(words, where):
    values = {}
    for word in words:
        key, _, text = word.partition("=")
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise BenchError(f"{where}: {word!r} is not a number") from None
    return values


def devices(text, cell):
    """Name, model, nodes and parameters of every MOS device of a cell."""
    found = []
    for line in subcircuit(text, cell):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0][0].lower() not in "xm":
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model = words[first - 1]
        if not re.search(r"__[np]fet", model, re.I):
            continue
        nodes = [node.lower() for node in words[1:first - 1]]
        if len(nodes) != 4:
            raise BenchError(f"{words[0]} of {cell} has {len(nodes)} nodes, expected drain, gate, source, body")
        found.append((words[0], model, nodes, parameters(words[first:], f"{words[0]} of {cell}")))
    if not found:
        raise BenchError(f"subcircuit {cell} holds no MOS device")
    return found


def junction(text, cell, net=NET):
    """Drawn area (um2) and perimeter (um) of every nfet source and drain on a net."""
    area = perimeter = 0.0
    count = 0
    for name, model, nodes, values in devices(text, cell):
        if not re.search(r"__nfet", model, re.I):
            continue
        for node, area_key, perimeter_key in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            if node != net:
                continue
            if area_key not in values or perimeter_key not in values:
                raise BenchError(f"{name} of {cell} has a terminal on {net} but no {area_key} and {perimeter_key}")
            multiplier = values.get("m", 1.0)
            area += multiplier * values[area_key]
            perimeter += multiplier * values[perimeter_key]
            count += 1
    if count == 0:
        raise BenchError(f"no nfet source or drain of {cell} lies on net {net}")
    if area <= 0 or perimeter <= 0:
        raise BenchError(f"the nfet junctions on {net} have no drawn area or perimeter")
    return area, perimeter, count


# KIT DIODE

def model_lines(run_text, process):
    """Model parameters, includes and options of a run's deck, without its temperature and supply."""
    kept = []
    for line in run_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and words[-1].strip("\"'") == "cells.spice":
            break
        keyword = words[0].lower()
        if keyword in (".include", ".lib", ".option", ".options"):
            kept.append(line)
        elif keyword == ".param" and not re.match(r"\.param\s+vdd\s*=", line, re.I):
            kept.append(line)
    else:
        raise BenchError("the run's deck has no .include cells.spice line")
    if not any("models_diodes" in line or line.lower().startswith(".lib") for line in kept):
        raise BenchError("the run's deck includes no diode models ahead of its cells")
    if not any(re.search(rf"(parameters_fet_|corners/){process}\b|^\.lib\s.*\s{process}\s*$", line)
               for line in kept):
        raise BenchError(f"the run's deck includes no models of process {process}")
    return kept


def run_temperature(run_text):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", run_text)
    if len(found) != 1:
        raise BenchError(f"the run's deck sets .temp {len(found)} times, expected once")
    return float(found[0])


def diode_deck(models, temperature, voltage, area, perimeter):
    return "\n".join([
        f"{DIODE} alone at the most negative VBN, generated by benches/bsrep_diode.py",
        *models,
        f".temp {temperature:g}",
        f"vcathode cathode 0 {voltage:.9g}",
        f"xjunction 0 cathode {DIODE} area={area:.9g} perim={perimeter:.9g}",
        ".control",
        "set num_threads=1",
        "op",
        "let diode_current = i(vcathode)",
        "print diode_current",
        ".endc",
        ".end",
    ]) + "\n"


def diode_current(folder, models, temperature, voltage, area, perimeter, stem="diode_junction"):
    """Current (A) into the cathode source of the kit diode, from p-substrate at 0 V to the cathode."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    deck.write_text(diode_deck(models, temperature, voltage, area, perimeter))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    problems = [line.strip() for line in (done.stdout + done.stderr).splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or problems:
        raise BenchError(f"the diode run failed ({problems[0] if problems else f'exit {done.returncode}'}), "
                         f"see {log}")
    used = re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)
    if not used or abs(float(used[0]) - temperature) > 0.01:
        raise BenchError(f"the diode run did not report an analysis at {temperature:g} C, see {log}")
    found = re.findall(r"(?m)^diode_current\s*=\s*(\S+)", done.stdout)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"the diode run printed no current, see {log}") from None


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def half(folder, models, temperature, text, cell, waves):
    """Most negative VBN of one cell, its time, and the kit diode's current there."""
    waves = read_waves(folder / waves, (INPUT, NODE))
    time = waves["time"]
    edges = transitions(time, waves[INPUT])
    ui = check_pattern(edges)
    voltage, moment = most_negative(time, waves[NODE], edges[SKIPPED_BITS])
    area, perimeter, count = junction(text, cell)
    current = diode_current(folder, models, temperature, voltage, area, perimeter, f"diode_junction_{cell}")
    print(f"# {cell}: VBN is least {1e6 * moment:.4g} us into its run ({(moment - edges[0]) / ui:.2f} UI "
          f"after the first bit starts), from {count} nfet junctions")
    return {"vbn_min_v": voltage, "vbn_junction_area_um2": area, "vbn_junction_perimeter_um": perimeter,
            "diode_current_fa": 1e15 * current}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    process = environment("SIGNOFF_PROCESS")
    temperature = float(environment("SIGNOFF_TEMP"))

    run_text = read(folder / "run.sp")
    used = run_temperature(run_text)
    if abs(used - temperature) > 0.01:
        raise BenchError(f"run.sp runs at {used:g} C, SIGNOFF_TEMP is {temperature:g} C")
    models = model_lines(run_text, process)
    text = read(folder / "cells.spice")

    # Every half is measured before anything is printed, so a missing half leaves no figure.
    figures = {}
    for prefix, cell, waves in HALVES:
        try:
            found = half(folder, models, temperature, text, cell, waves)
        except BenchError as error:
            raise BenchError(f"{cell}: {error}") from None
        figures.update({f"{prefix}_{name}": value for name, value in found.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bsrep_diode: {error}", file=sys.stderr)
        sys.exit(2)
