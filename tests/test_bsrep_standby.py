import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "bsrep_standby.py"
CASES = ROOT / "tests" / "cases" / "bsrep_standby"
specification = importlib.util.spec_from_file_location("bsrep_standby", SOURCE)
bsrep_standby = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bsrep_standby)

VDD = 0.5
UI = 1e-6
EDGES = 11
RAMP = 0.02 * UI
STEADY = {True: 0.05 * UI, False: 0.08 * UI}


# SYNTHETIC WAVEFORMS

def ramps(start_high, crossings, end):
    """Breakpoints of a waveform that ramps through VDD/2 at each given time."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for moment in crossings:
        points += [(moment - RAMP / 2, level), (moment + RAMP / 2, VDD - level)]
        level = VDD - level
    points.append((end, level))
    return points


def sample(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def chain(start_high, first=1.0, second=1.0, drop=(), extra=()):
    """Input and output breakpoints of one chain. first and second scale the steady-state delays of
    edges 1 and 2, drop lists edges that X ignores, extra adds output crossings."""
    inputs = [k * UI for k in range(1, EDGES + 1)]
    outputs = []
    for k, moment in enumerate(inputs, 1):
        if k in drop:
            continue
        rising = (k % 2 == 1) != start_high
        scale = first if k == 1 else second if k == 2 else 1.0
        outputs.append(moment + scale * STEADY[rising])
    outputs = sorted(outputs + list(extra))
    end = (EDGES + 1) * UI
    return ramps(start_high, inputs, end), ramps(start_high, outputs, end)


def write(path, low=None, high=None):
    low = low or chain(False)
    high = high or chain(True)
    signals = [[(0.0, VDD), (low[0][-1][0], VDD)], *low, *high]
    times = sorted({moment for points in signals for moment, _ in points})
    lines = []
    for moment in times:
        lines.append(" ".join(f"{moment:.12e} {sample(points, moment):.12e}" for points in signals))
    path.write_text("\n".join(lines) + "\n")
    return path


def analyse(path):
    time, columns = bsrep_standby.read_paired_waves(path, bsrep_standby.COLUMNS)
    return bsrep_standby.analyse(time, columns)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SOURCE)], capture_output=True, text=True, env=environment)


# FIGURES

def test_steady_chains_pass(tmp_path):
    figures, failures = analyse(write(tmp_path / "waves.txt"))
    assert failures == []
    assert figures["second_edge_ok"] == 1
    assert figures["steady_rise_ns_from_low"] == pytest.approx(50)
    assert figures["steady_fall_ns_from_high"] == pytest.approx(80)
    assert figures["second_edge_delay_ns_from_low"] == pytest.approx(80)
    assert figures["second_edge_ratio_from_high"] == pytest.approx(1.0)
    assert figures["first_edge_reached_from_low"] == 1


def test_first_edge_is_reported_and_does_not_gate(tmp_path):
    figures, failures = analyse(write(tmp_path / "waves.txt", low=chain(False, first=3.0)))
    assert figures["first_edge_ratio_from_low"] == pytest.approx(3.0)
    assert figures["first_edge_delay_ns_from_low"] == pytest.approx(150)
    assert figures["second_edge_ok"] == 1


def test_second_edge_just_inside_the_limit_passes(tmp_path):
    figures, _ = analyse(write(tmp_path / "waves.txt", high=chain(True, second=1.499)))
    assert figures["second_edge_ratio_from_high"] == pytest.approx(1.499)
    assert figures["second_edge_ok"] == 1


def test_second_edge_just_past_the_limit_fails(tmp_path):
    figures, failures = analyse(write(tmp_path / "waves.txt", high=chain(True, second=1.501)))
    assert figures["second_edge_ratio_from_high"] == pytest.approx(1.501)
    assert figures["second_edge_ok"] == 0
    assert "held high" in failures[0]


def test_missing_second_edge_fails(tmp_path):
    figures, failures = analyse(write(tmp_path / "waves.txt", low=chain(False, drop=(2, 3))))
    assert "second_edge_delay_ns_from_low" not in figures
    assert figures["second_edge_ok"] == 0
    assert any("does not reach X" in failure for failure in failures)


def test_second_edge_that_falls_back_fails(tmp_path):
    # X crosses in time but returns to its old level within the bit
    low = chain(False, drop=(3,), extra=(2.5 * UI,))
    figures, failures = analyse(write(tmp_path / "waves.txt", low=low))
    assert figures["second_edge_ratio_from_low"] == pytest.approx(1.0)
    assert figures["second_edge_ok"] == 0
    assert any("not at its new level" in failure for failure in failures)


def test_missing_first_edge_is_reported(tmp_path):
    figures, _ = analyse(write(tmp_path / "waves.txt", high=chain(True, drop=(1, 2))))
    assert figures["first_edge_reached_from_high"] == 0
    assert figures["second_edge_ok"] == 0


def test_missing_steady_state_edge_fails(tmp_path):
    figures, failures = analyse(write(tmp_path / "waves.txt", high=chain(True, drop=(10, 11))))
    assert figures["second_edge_ok"] == 0
    assert any("steady-state" in failure for failure in failures)


@pytest.mark.parametrize("low, high", [(1.2, 1.6), (1.6, 1.2)])
def test_worst_level_decides_in_both_orders(tmp_path, low, high):
    path = write(tmp_path / "waves.txt", low=chain(False, second=low), high=chain(True, second=high))
    figures, _ = analyse(path)
    assert figures["second_edge_ratio_worst"] == pytest.approx(1.6)
    assert figures["second_edge_ok"] == 0


@pytest.mark.parametrize("low, high", [(1.1, 1.4), (1.4, 1.1)])
def test_both_levels_inside_pass_in_both_orders(tmp_path, low, high):
    path = write(tmp_path / "waves.txt", low=chain(False, second=low), high=chain(True, second=high))
    figures, _ = analyse(path)
    assert figures["second_edge_ratio_worst"] == pytest.approx(1.4)
    assert figures["second_edge_ok"] == 1


def test_chains_swapped_fail(tmp_path):
    path = write(tmp_path / "waves.txt", low=chain(True), high=chain(False))
    with pytest.raises(bsrep_standby.BenchError, match="does not start held low"):
        analyse(path)


def test_too_few_edges_fail(tmp_path):
    path = write(tmp_path / "waves.txt")
    lines = path.read_text().splitlines()
    cut = [line for line in lines if float(line.split()[0]) < 5.5 * UI]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(bsrep_standby.BenchError, match="at least 8"):
        analyse(path)


# SCRIPT

def both(folder, first=None, second=None):
    """Waveform files of both halves, each given as {"low": ..., "high": ...} chains."""
    write(folder / "standby_bsrep1.txt", **(first or {}))
    write(folder / "standby_bsrep4.txt", **(second or {}))


def test_script_prints_figures(tmp_path):
    both(tmp_path, {"high": chain(True, second=1.6)})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "bsrep1_second_edge_ok = 0" in result.stdout
    assert "bsrep1_second_edge_ratio_from_high = 1.6" in result.stdout
    assert "bsrep4_second_edge_ok = 1" in result.stdout
    assert "bsrep_1: held high" in result.stderr


@pytest.mark.parametrize("first, second", [(1.6, 1.2), (1.2, 1.6)])
def test_each_half_judged_on_its_own_in_both_orders(tmp_path, first, second):
    both(tmp_path, {"low": chain(False, second=first)}, {"low": chain(False, second=second)})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"bsrep1_second_edge_ok = {int(first <= 1.5)}" in result.stdout
    assert f"bsrep4_second_edge_ok = {int(second <= 1.5)}" in result.stdout
    assert f"bsrep1_second_edge_ratio_worst = {first:g}" in result.stdout
    assert f"bsrep4_second_edge_ratio_worst = {second:g}" in result.stdout


def test_bsrep4_second_edge_just_past_the_limit(tmp_path):
    both(tmp_path, None, {"high": chain(True, second=1.501)})
    result = run(tmp_path)
    assert "bsrep4_second_edge_ok = 0" in result.stdout
    assert "bsrep1_second_edge_ok = 1" in result.stdout
    assert "bsrep_4: held high" in result.stderr


@pytest.mark.parametrize("missing, cell", [("standby_bsrep1.txt", "bsrep_1"), ("standby_bsrep4.txt", "bsrep_4")])
def test_missing_file_fails(tmp_path, missing, cell):
    both(tmp_path)
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{cell}: " in result.stderr and f"{missing} is missing" in result.stderr
    assert "second_edge_ok" not in result.stdout


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SOURCE)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "holds no waveform"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "8 columns, expected 10"),
    ("nan.txt", "non-finite"),
    ("time_backwards.txt", "time runs backwards"),
    ("time_columns.txt", "time columns disagree"),
    ("supply_off.txt", "not a constant positive supply"),
])
@pytest.mark.parametrize("half", ["standby_bsrep1.txt", "standby_bsrep4.txt"])
def test_bad_file_fails(tmp_path, case, message, half):
    both(tmp_path)
    shutil.copy(CASES / case, tmp_path / half)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
