#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

from spice_files import BenchError, crossings, read_paired_waves, supply

# Figure prefix, cell, waveform and bit time files of each half of the deck, whose columns come
# in the same order
HALVES = (("bsrep1", "bsrep_1", "isi_bsrep1.txt", "ui_bsrep1.txt"),
          ("bsrep4", "bsrep_4", "isi_bsrep4.txt", "ui_bsrep4.txt"))
COLUMNS = ("vpwr", "a0", "a", "x")
RUNS = (4, 16, 64)

# Source edges sit on whole bits. A bit count further than this from a whole number means the
# pattern and the UI do not belong together.
BIT_TOLERANCE = 0.02


# WAVEFORMS

def read_unit_interval(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    match = re.fullmatch(r"\s*ui\s*=\s*(\S+)\s*", path.read_text(errors="replace"))
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{path} does not hold a line 'ui = <positive seconds>'")
    return value


# PATTERN

def runs(edges, end, ui):
    """Length in bits of the run that each source edge starts, the last one up to the end of the record."""
    lengths = []
    for index, (start, _) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else end
        bits = (stop - start) / ui
        if index + 1 < len(edges):
            if abs(bits - round(bits)) > BIT_TOLERANCE or round(bits) < 1:
                raise BenchError(f"source edges at {start:.6g} s and {stop:.6g} s are {bits:.3f} UI apart, "
                                 f"not a whole number of bits")
            lengths.append(round(bits))
        else:
            lengths.append(math.floor(bits + BIT_TOLERANCE))
    return lengths


def isolated_bits(edges, lengths):
    """Index of the source edge that starts each isolated bit, keyed by polarity and preceding run."""
    found = {}
    for index in range(1, len(edges)):
        if lengths[index] == 1 and lengths[index - 1] in RUNS and index + 1 < len(edges):
            polarity = "high" if edges[index][1] > 0 else "low"
            key = (polarity, lengths[index - 1])
            if key in found:
                raise BenchError(f"the pattern holds two isolated {polarity} bits after {key[1]} bits")
            found[key] = index
    for polarity in ("high", "low"):
        for run in RUNS:
            if (polarity, run) not in found:
                raise BenchError(f"the pattern holds no isolated {polarity} bit after {run} opposite bits")
    return found


# PAIRING

def pair(inputs, outputs, window):
    """Output crossing time for each input edge, or None, and the number of output crossings left over.

    Each input edge takes the first unused output crossing of its own direction no more than one window
    after it. Crossings are used in order, so one crossing never serves two edges."""
    matched = []
    used = 0
    position = 0
    for start, direction in inputs:
        found = None
        for index in range(position, len(outputs)):
            moment, sense = outputs[index]
            if moment > start + window:
                break
            if moment >= start and sense == direction:
                found = index
                break
        if found is None:
            matched.append(None)
        else:
            matched.append(outputs[found][0])
            used += 1
            position = found + 1
    return matched, len(outputs) - used


def lost_bits(passed, isolated):
    """Bits that lose an edge. An edge on either side of an isolated bit counts against that bit only."""
    starts = set(isolated.values())
    lost = set()
    for index, ok in enumerate(passed):
        if ok:
            continue
        if index - 1 in starts and index not in starts:
            lost.add(index - 1)
        else:
            lost.add(index)
    return len(lost)


# FIGURES

def analyse(time, columns, ui):
    vdd = supply(columns)
    half = vdd / 2
    source = crossings(time, columns["a0"], half)
    a = crossings(time, columns["a"], half)
    x = crossings(time, columns["x"], half)
    if not source:
        raise BenchError("a0 has no edges")

    lengths = runs(source, time[-1], ui)
    isolated = isolated_bits(source, lengths)
    first_run = next(index for index, length in enumerate(lengths) if length in RUNS)

    at_a, extra_a = pair(source, a, ui)
    a_edges = [(moment, direction) for moment, (_, direction) in zip(at_a, source) if moment is not None]
    at_x_of_a, extra_x = pair(a_edges, x, ui)
    at_x = iter(at_x_of_a)
    delays = []
    for moment in at_a:
        output = next(at_x) if moment is not None else None
        delays.append(None if output is None else output - moment)

    figures = {"ui_ns": 1e9 * ui}
    measured = [delay for delay in delays[first_run:] if delay is not None]
    if len(measured) >= 2:
        figures["isi_spread_ui"] = (max(measured) - min(measured)) / ui
        figures["delay_min_ns"] = 1e9 * min(measured)
        figures["delay_max_ns"] = 1e9 * max(measured)

    # Each direction alone, which leaves out the rising against falling skew
    for direction, name in ((1, "rise"), (-1, "fall")):
        alone = [delay for delay, (_, sense) in zip(delays[first_run:], source[first_run:])
                 if delay is not None and sense == direction]
        if len(alone) >= 2:
            figures[f"{name}_spread_ui"] = (max(alone) - min(alone)) / ui
    figures["lost_bits"] = lost_bits([delay is not None for delay in delays], isolated)
    figures["extra_crossings"] = extra_a + extra_x

    for (polarity, run), index in sorted(isolated.items(), key=lambda item: (item[0][0], item[0][1])):
        lead, trail = ("rise", "fall") if polarity == "high" else ("fall", "rise")
        for name, edge in ((lead, index), (trail, index + 1)):
            if delays[edge] is not None:
                figures[f"isolated_{polarity}_after_{run}_{name}_ns"] = 1e9 * delays[edge]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")

    # Both halves are read before anything is printed, so a missing half leaves no figure.
    results = []
    for prefix, cell, waves, unit_interval in HALVES:
        try:
            ui = read_unit_interval(Path(folder) / unit_interval)
            time, columns = read_paired_waves(Path(folder) / waves, COLUMNS)
            results.append((prefix, cell, analyse(time, columns, ui)))
        except BenchError as error:
            raise BenchError(f"{cell}: {error}") from None

    for prefix, cell, figures in results:
        for name, value in figures.items():
            print(f"{prefix}_{name} = {value:.6g}")
        if "isi_spread_ui" not in figures:
            print(f"bsrep_isi: {cell}: fewer than two edges reach X, so there is no spread", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bsrep_isi: {error}", file=sys.stderr)
        sys.exit(2)
