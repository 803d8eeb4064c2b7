import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import syncff_function as bench

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "syncff_function.py"
DECK = ROOT / "benches" / "syncff_function.sp"
CASES = ROOT / "tests" / "cases" / "syncff_function"

VDD = 0.5
PERIOD = 2e-6
EDGE = 2e-9
CLOCK_TO_Q = 0.1e-6
LATENCY = {"q1": 1, "q2": 2}


# PATTERN OF THE DECK

def deck_bits():
    """D at each rising CLK edge of the deck, from its PWL and its stop time."""
    text = DECK.read_text()
    source = re.search(r"(?ms)^Vd d 0 pwl\(.*?\)\s*$", text)
    assert source, "no source Vd in the deck"
    steps = re.findall(r"\{(\d+)\*period\+edge\}\s+(\{vdd\}|0)(?=[\s)])", source.group(0))
    stop = re.search(r"^\.tran \S+ \{(\d+)\*period\}", text, re.M)
    assert steps and stop
    changes = {int(bit): level != "0" for bit, level in steps}
    bits, level = [], False
    for bit in range(int(stop.group(1))):
        level = changes.get(bit, level)
        bits.append(level)
    return bits


def run_lengths(bits):
    lengths = []
    for bit in bits:
        if lengths and lengths[-1][0] == bit:
            lengths[-1][1] += 1
        else:
            lengths.append([bit, 1])
    return lengths


def test_deck_pattern_holds_single_bits_and_runs():
    bits = deck_bits()
    inner = run_lengths(bits)[1:-1]
    for level in (False, True):
        assert any(length == 1 for bit, length in inner if bit == level)
        assert any(length >= 4 for bit, length in inner if bit == level)
    assert 20 <= len(bits) - 2 <= 30
    assert len(bits) - max(LATENCY.values()) >= bench.MIN_SAMPLES


# SYNTHETIC WAVEFORMS

def ramps(start, changes, end):
    """Points of a waveform that starts at a level and ramps over EDGE to each (moment, level)."""
    points = [(0.0, start)]
    level = start
    for moment, new in changes:
        points += [(moment, level), (moment + EDGE, new)]
        level = new
    points.append((end, level))
    return points


def sample(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def flop_levels(bits, latency, held):
    """Q just before each rising edge, the correct rail once defined, with held[k] in its place."""
    levels = [VDD * bits[k - latency] if k >= latency else 0.0 for k in range(len(bits))]
    for edge, level in held.items():
        levels[edge] = level
    return levels


def write(folder, bits=None, q1=None, q2=None, latency=None, delays=None):
    """Waveforms as the deck writes them. q1 and q2 map an edge index to the level Q holds just
    before it, latency overrides the edges from D to Q of a column, and delays maps an edge index
    to the clock-to-Q of both flops after it."""
    bits = deck_bits() if bits is None else bits
    latency = dict(LATENCY, **(latency or {}))
    delays = delays or {}
    end = (len(bits) + 0.5) * PERIOD
    rises = [(k + 0.5) * PERIOD for k in range(len(bits))]
    clock = ramps(0.0, [change for rise in rises for change in ((rise, VDD), (rise + PERIOD / 2, 0.0))], end)
    data = ramps(VDD * bits[0], [(k * PERIOD, VDD * bits[k]) for k in range(1, len(bits))], end)
    signals = [[(0.0, VDD), (end, VDD)], clock, data]
    for name, held in (("q1", q1 or {}), ("q2", q2 or {})):
        levels = flop_levels(bits, latency[name], held)
        changes = [(rises[k] + delays.get(k, CLOCK_TO_Q), levels[k + 1]) for k in range(len(bits) - 1)]
        signals.append(ramps(levels[0], changes, end))
    times = sorted({moment for points in signals for moment, _ in points})
    lines = [" ".join(f"{moment:.12e} {sample(points, moment):.12e}" for points in signals) for moment in times]
    (folder / bench.WAVES).write_text("\n".join(lines) + "\n")
    return folder


def analyse(folder):
    time, columns = bench.read_paired_waves(folder / bench.WAVES, bench.COLUMNS)
    return bench.analyse(time, columns)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SOURCE)], capture_output=True, text=True, env=environment)


def edge_expecting(level, latency, skip=0):
    """Index of a rising edge whose sample should sit at the given level."""
    bits = deck_bits()
    found = [k for k in range(latency, len(bits)) if bits[k - latency] == level]
    return found[skip]


# FIGURES

def test_correct_flops(tmp_path):
    figures = analyse(write(tmp_path))
    for prefix in ("syncff1", "sync2"):
        assert figures[f"{prefix}_function_errors"] == 0
        assert figures[f"{prefix}_q_level_pct"] == pytest.approx(0.0, abs=1e-9)
        assert figures[f"{prefix}_clock_to_q_ns"] == pytest.approx(1e9 * CLOCK_TO_Q)


@pytest.mark.parametrize("name, prefix, other", [("q1", "syncff1", "sync2"), ("q2", "sync2", "syncff1")])
def test_one_wrong_sample(tmp_path, name, prefix, other):
    edge = edge_expecting(True, LATENCY[name])
    figures = analyse(write(tmp_path, **{name: {edge: 0.45 * VDD}}))
    assert figures[f"{prefix}_function_errors"] == 1
    assert figures[f"{prefix}_q_level_pct"] == pytest.approx(55)
    assert figures[f"{other}_function_errors"] == 0


def test_sync2_is_held_to_two_edges(tmp_path):
    bits = deck_bits()
    changes = sum(bits[k - 1] != bits[k - 2] for k in range(2, len(bits)))
    figures = analyse(write(tmp_path, latency={"q2": 1}))
    assert figures["sync2_function_errors"] == changes > 0
    assert figures["syncff1_function_errors"] == 0


def test_syncff1_is_held_to_one_edge(tmp_path):
    figures = analyse(write(tmp_path, latency={"q1": 2}))
    assert figures["syncff1_function_errors"] > 0
    assert figures["sync2_function_errors"] == 0


@pytest.mark.parametrize("name, prefix", [("q1", "syncff1"), ("q2", "sync2")])
@pytest.mark.parametrize("share, past", [(0.101, True), (0.099, False)])
def test_level_at_the_limit(tmp_path, name, prefix, share, past):
    edge = edge_expecting(True, LATENCY[name])
    figures = analyse(write(tmp_path, **{name: {edge: (1 - share) * VDD}}))
    assert figures[f"{prefix}_q_level_pct"] == pytest.approx(100 * share)
    assert (figures[f"{prefix}_q_level_pct"] > 10) == past
    assert figures[f"{prefix}_function_errors"] == 0


@pytest.mark.parametrize("first, second", [(0.08, 0.05), (0.05, 0.08)])
def test_largest_distance_in_both_orders(tmp_path, first, second):
    low = edge_expecting(False, 2)
    high = edge_expecting(True, 2, skip=1)
    held = {min(low, high): first, max(low, high): second}
    levels = {edge: share * VDD if edge == low else (1 - share) * VDD for edge, share in held.items()}
    figures = analyse(write(tmp_path, q2=levels))
    assert figures["sync2_q_level_pct"] == pytest.approx(8)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.2e-6), (0.2e-6, 0.3e-6)])
def test_longest_clock_to_q_in_both_orders(tmp_path, first, second):
    bits = deck_bits()
    both = [k for k in range(2, len(bits)) if bits[k] != bits[k - 1] != bits[k - 2]]
    figures = analyse(write(tmp_path, delays={both[0]: first, both[-1]: second}))
    for prefix in ("syncff1", "sync2"):
        assert figures[f"{prefix}_clock_to_q_ns"] == pytest.approx(300)
        assert figures[f"{prefix}_function_errors"] == 0


# SCRIPT

def test_script_prints_figures(tmp_path):
    result = run(write(tmp_path, q1={edge_expecting(False, 1): 0.6 * VDD}))
    assert result.returncode == 0, result.stderr
    assert "syncff1_function_errors = 1\n" in result.stdout
    assert "syncff1_q_level_pct = 60\n" in result.stdout
    assert "sync2_function_errors = 0\n" in result.stdout
    assert "sync2_q_level_pct = 0\n" in result.stdout


def test_missing_waves_fail(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "syncff_function.txt is missing" in result.stderr
    assert "errors" not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "holds no waveform"),
    ("garbled.txt", "not a number"),
    ("no_clock_edge.txt", "CLK has no rising edge"),
])
def test_bad_waves_fail(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / bench.WAVES)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "errors" not in result.stdout


def test_short_pattern_fails(tmp_path):
    result = run(write(tmp_path, bits=deck_bits()[:bench.MIN_SAMPLES + 1]))
    assert result.returncode != 0
    assert "at least 20 needed" in result.stderr


def test_pattern_of_one_level_fails(tmp_path):
    result = run(write(tmp_path, bits=[False] * 30))
    assert result.returncode != 0
    assert "D holds one level" in result.stderr
