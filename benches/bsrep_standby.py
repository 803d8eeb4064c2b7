#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from spice_files import BenchError, crossings, read_paired_waves, supply, value_at

# Figure prefix, cell and waveform file of each half of the deck, whose columns come in the same order
HALVES = (("bsrep1", "bsrep_1", "standby_bsrep1.txt"), ("bsrep4", "bsrep_4", "standby_bsrep4.txt"))
COLUMNS = ("vpwr", "a_low", "x_low", "a_high", "x_high")
LEVELS = ("low", "high")
SECOND_EDGE_LIMIT = 1.5
LEVEL_TOLERANCE = 0.1

# Two edges after the stand-by and at least six more of alternating data, so that the last
# rising and falling edges stand for the steady state.
MINIMUM_EDGES = 8


# EDGES

def edges(time, a, x, vdd):
    """Every input edge with its output crossing, and whether X holds the new level at the next edge."""
    half = vdd / 2
    inputs = crossings(time, a, half)
    outputs = crossings(time, x, half)
    found = []
    for index, (start, direction) in enumerate(inputs):
        end = inputs[index + 1][0] if index + 1 < len(inputs) else time[-1]
        delay = None
        for moment, sense in outputs:
            if start <= moment <= end and sense == direction:
                delay = moment - start
                break
        target = vdd if direction > 0 else 0.0
        settled = abs(value_at(time, x, end) - target) <= LEVEL_TOLERANCE * vdd
        found.append({"time": start, "rising": direction > 0, "delay": delay, "settled": settled})
    return found


def steady_delays(found):
    """Delays of the last rising and the last falling edge."""
    delays = {}
    for rising in (True, False):
        last = [edge for edge in found if edge["rising"] == rising][-1]
        delays[rising] = last["delay"]
    return delays


# FIGURES

def analyse(time, columns):
    vdd = supply(columns)
    figures = {}
    failures = []
    ratios = {}
    for level in LEVELS:
        found = edges(time, columns[f"a_{level}"], columns[f"x_{level}"], vdd)
        if len(found) < MINIMUM_EDGES:
            raise BenchError(f"a_{level} has {len(found)} edges, at least {MINIMUM_EDGES} are needed")
        first_rising = level == "low"
        if found[0]["rising"] != first_rising:
            raise BenchError(f"a_{level} does not start held {level}")

        steady = steady_delays(found)
        for rising, name in ((True, "rise"), (False, "fall")):
            if steady[rising] is None:
                failures.append(f"held {level}: no steady-state {name} edge at X")
            else:
                figures[f"steady_{name}_ns_from_{level}"] = 1e9 * steady[rising]

        for order, edge in (("first", found[0]), ("second", found[1])):
            reference = steady[edge["rising"]]
            if edge["delay"] is not None:
                figures[f"{order}_edge_delay_ns_from_{level}"] = 1e9 * edge["delay"]
                if reference:
                    figures[f"{order}_edge_ratio_from_{level}"] = edge["delay"] / reference
        figures[f"first_edge_reached_from_{level}"] = int(found[0]["delay"] is not None)

        second = found[1]
        if second["delay"] is None:
            failures.append(f"held {level}: the second edge does not reach X within its bit")
        elif not second["settled"]:
            failures.append(f"held {level}: X is not at its new level at the end of the second bit")
        if f"second_edge_ratio_from_{level}" in figures:
            ratio = figures[f"second_edge_ratio_from_{level}"]
            ratios[level] = ratio
            if ratio > SECOND_EDGE_LIMIT:
                failures.append(f"held {level}: the second edge takes {ratio:.3f} times its steady-state delay")

    if len(ratios) == len(LEVELS):
        figures["second_edge_ratio_worst"] = max(ratios.values())
    figures["second_edge_ok"] = int(not failures)
    return figures, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")

    # Both halves are read before anything is printed, so a missing half leaves no figure.
    results = []
    for prefix, cell, waves in HALVES:
        try:
            time, columns = read_paired_waves(Path(folder) / waves, COLUMNS)
            figures, failures = analyse(time, columns)
        except BenchError as error:
            raise BenchError(f"{cell}: {error}") from None
        results.append((prefix, cell, figures, failures))

    for prefix, cell, figures, failures in results:
        for name, value in figures.items():
            print(f"{prefix}_{name} = {value:.6g}")
        for failure in failures:
            print(f"bsrep_standby: {cell}: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bsrep_standby: {error}", file=sys.stderr)
        sys.exit(2)
