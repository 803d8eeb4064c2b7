#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from spice_files import BenchError, crossings, read_paired_waves, supply, value_at

WAVES = "syncff_function.txt"
COLUMNS = ("vpwr", "clk", "d", "q1", "q2")

# Figure prefix, Q column and rising CLK edges from D to Q of each flop
FLOPS = (("syncff1", "q1", 1), ("sync2", "q2", 2))

# D and Q are read where CLK starts to rise, before the edge can reach Q. D has been steady there
# for half a clock period.
SAMPLE_LEVEL = 0.1

# The deck's pattern gives sync2_1 28 samples with an expectation. Fewer means that the run
# stopped early or that the pattern lost its runs.
MIN_SAMPLES = 20


# WAVEFORMS

def rising(time, values, level):
    return [moment for moment, direction in crossings(time, values, level) if direction > 0]


# FIGURES

def check(time, d, q, latency, vdd, samples):
    """Wrong samples of Q and its largest distance from the expected rail, in % of VDD."""
    bits = [value_at(time, d, moment) > vdd / 2 for moment in samples]
    expected = bits[:-latency]
    levels = [value_at(time, q, moment) for moment in samples[latency:]]
    if len(levels) < MIN_SAMPLES:
        raise BenchError(f"{len(levels)} samples with an expectation, at least {MIN_SAMPLES} needed")
    if all(expected) or not any(expected):
        raise BenchError("D holds one level at every sampled edge")

    errors = sum((level > vdd / 2) != high for level, high in zip(levels, expected))
    distance = max(abs(level - (vdd if high else 0.0)) for level, high in zip(levels, expected))
    return errors, 100 * distance / vdd


def clock_to_q(time, q, vdd, edges):
    """Longest delay from a rising CLK edge to the first Q crossing before the next one, or None."""
    output = [moment for moment, _ in crossings(time, q, vdd / 2)]
    delays = []
    for start, stop in zip(edges, edges[1:] + [time[-1]]):
        after = [moment for moment in output if start <= moment < stop]
        if after:
            delays.append(after[0] - start)
    return max(delays) if delays else None


def analyse(time, columns):
    vdd = supply(columns)
    samples = rising(time, columns["clk"], SAMPLE_LEVEL * vdd)
    edges = rising(time, columns["clk"], vdd / 2)
    if not samples or not edges:
        raise BenchError("CLK has no rising edge")

    figures = {}
    for prefix, name, latency in FLOPS:
        errors, level = check(time, columns["d"], columns[name], latency, vdd, samples)
        figures[f"{prefix}_function_errors"] = errors
        figures[f"{prefix}_q_level_pct"] = level
        delay = clock_to_q(time, columns[name], vdd, edges)
        if delay is not None:
            figures[f"{prefix}_clock_to_q_ns"] = 1e9 * delay
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    time, columns = read_paired_waves(Path(folder) / WAVES, COLUMNS)
    for name, value in analyse(time, columns).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"syncff_function: {error}", file=sys.stderr)
        sys.exit(2)
