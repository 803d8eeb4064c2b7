#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

from spice_files import BenchError, subcircuit

GROUND = "vgnd"
TERMINALS = ("drain", "gate", "source", "body")

# Figure prefix, cell, waveform file, instance of the DUT and the top-level nodes of its ports
HALVES = (
    ("bsrep1", "bsrep_1", "stress_bsrep1.txt", "xdut1", {"a": "a1", "x": "x1", "vpwr": "vpwr", GROUND: "0"}),
    ("bsrep4", "bsrep_4", "stress_bsrep4.txt", "xdut4", {"a": "a4", "x": "x4", "vpwr": "vpwr", GROUND: "0"}),
)


# WAVEFORMS

def read_waves(path):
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
    if len(set(header)) != len(header):
        raise BenchError(f"{path} names a column twice")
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


def column(net, instance, ports):
    """Waveform column of a net of the DUT, or None for ground."""
    node = ports.get(net, f"{instance}.{net}")
    return None if node == "0" else f"v({node})"


# NETLIST

def devices(text, cell):
    """Name, model and drain, gate, source and body nets of every MOS device of a cell."""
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
        found.append((words[0], model, dict(zip(TERMINALS, nodes))))
    if not found:
        raise BenchError(f"subcircuit {cell} holds no MOS device")
    return found


# STRESS

def largest_difference(time, first, second):
    """Largest |first - second| and its time. None stands for ground."""
    zeros = [0.0] * len(time)
    first, second = first or zeros, second or zeros
    worst, moment = -1.0, time[0]
    for when, one, other in zip(time, first, second):
        if abs(one - other) > worst:
            worst, moment = abs(one - other), when
    return worst, moment


def worst_oxide(waves, found, instance, ports):
    """Largest gate-to-terminal voltage over all devices, its time, and every device terminal that sees it."""
    time = waves["time"]

    def trace(name, net):
        key = column(net, instance, ports)
        if key is None:
            return None
        if key not in waves:
            raise BenchError(f"net {net} of {name} has no waveform ({key})")
        return waves[key]

    # Many devices share a gate and terminal net pair, so each pair is scanned once.
    stress = {}
    places = {}
    for name, model, nets in found:
        gate = trace(name, nets["gate"])
        for terminal in ("drain", "source", "body"):
            pair = (nets["gate"], nets[terminal])
            if pair not in stress:
                stress[pair] = largest_difference(time, gate, trace(name, nets[terminal]))
                places[pair] = []
            places[pair].append(f"{name} gate to {terminal}")
    pair = max(stress, key=lambda key: stress[key][0])
    voltage, moment = stress[pair]
    return voltage, moment, pair[0], pair[1], places[pair]


def worst_of(halves):
    """Prefix of the half with the largest oxide voltage."""
    if not halves:
        raise BenchError("no cell to compare")
    return max(halves, key=lambda prefix: halves[prefix][0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    text = netlist.read_text(errors="replace")

    # Both halves are read before anything is printed, so a missing half leaves no figure.
    halves = {}
    for prefix, cell, waves, instance, ports in HALVES:
        try:
            found = devices(text, cell)
            voltage, moment, gate, other, places = worst_oxide(read_waves(folder / waves), found, instance, ports)
        except BenchError as error:
            raise BenchError(f"{cell}: {error}") from None
        halves[prefix] = (voltage, moment, gate, other, places, cell, len(found))

    for prefix, (voltage, moment, gate, other, places, cell, count) in halves.items():
        shown = ", ".join(places[:6]) + (f" and {len(places) - 6} more" if len(places) > 6 else "")
        print(f"# {cell}: largest oxide voltage between nets {gate} and {other}, {1e6 * moment:.5g} us into "
              f"its run: {shown}")
        print(f"# {cell}: {count} devices checked")
    for prefix, values in halves.items():
        print(f"{prefix}_max_oxide_v = {values[0]:.6g}")
    print(f"max_oxide_v = {halves[worst_of(halves)][0]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bsrep_stress: {error}", file=sys.stderr)
        sys.exit(2)
