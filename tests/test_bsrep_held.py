import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "bsrep_held.sp"
NODES = tuple(f"{level}{cell}_{stage}" for level in ("high", "low") for cell in "14" for stage in range(1, 11))


def measure(tmp_path, levels, vdd=0.5, cell="1"):
    # The deck's own .control block, run on ideal sources in place of the chains
    control = re.search(r"^\.control$.*?^\.endc$", DECK.read_text(), re.M | re.S).group(0)
    lines = ["held level measurement on ideal sources", f"Vpwr vpwr 0 {vdd}"]
    lines += [f"V{node} {node} 0 {level}" for node, level in levels.items()]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines + [control, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(rf"^bsrep{cell}_held_x_error_pct\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def clean(vdd=0.5):
    return {node: vdd if node.startswith("high") else 0 for node in NODES}


def test_clean_chains_read_zero(tmp_path):
    assert measure(tmp_path, clean()) == pytest.approx(0, abs=1e-9)
    assert measure(tmp_path, clean(), cell="4") == pytest.approx(0, abs=1e-9)


def test_sag_of_a_held_one_in_percent_of_vdd(tmp_path):
    levels = dict(clean(), high1_3=0.45)
    assert measure(tmp_path, levels) == pytest.approx(10)


def test_worst_stage_is_picked_in_both_orders(tmp_path):
    first = dict(clean(), high1_1=0.44, low1_3=0.02)
    second = dict(clean(), high1_1=0.49, low1_3=0.06)
    assert measure(tmp_path, first) == pytest.approx(12)
    assert measure(tmp_path, second) == pytest.approx(12)


def test_worst_of_the_low_chain_in_both_orders(tmp_path):
    assert measure(tmp_path, dict(clean(), low1_1=0.03, low1_2=0.01)) == pytest.approx(6)
    assert measure(tmp_path, dict(clean(), low1_1=0.01, low1_2=0.03)) == pytest.approx(6)


def test_scales_with_the_supply(tmp_path):
    levels = dict(clean(0.35), low1_2=0.035)
    assert measure(tmp_path, levels, vdd=0.35) == pytest.approx(10)


def test_last_stage_of_the_chain_counts(tmp_path):
    assert measure(tmp_path, dict(clean(), high1_10=0.4499)) == pytest.approx(10.02)
    assert measure(tmp_path, dict(clean(), low1_10=0.0501)) == pytest.approx(10.02)


def test_a_level_that_flips_late_in_the_chain(tmp_path):
    # X of each stage in percent of VDD, with A held high, for a trial sizing of bsrep_1
    # (MNI 40, CB1 28, CB2 58, MPD 2 x 0.5/0.5, MND 2, MPC 0.42/2, MNC 0.42/1.6, MNO 0.42/1.2,
    # MPO 0.42/1.5) at tt, 25 C, 0.35 V. A chain of three read 9.7% and passed.
    percent = [95.53, 92.744, 90.29, 87.401, 82.497, 65.281, 8.6094, 0.025179, 0.010548, 0.010535]
    levels = dict(clean(0.35), **{f"high1_{stage}": 0.35 * value / 100 for stage, value in enumerate(percent, 1)})
    assert measure(tmp_path, levels, vdd=0.35) == pytest.approx(100 - 0.010535, rel=1e-6)


# BSREP_4 CHAIN
def test_bsrep4_worst_stage_in_both_orders(tmp_path):
    first = dict(clean(), high4_2=0.44, low4_9=0.03)
    second = dict(clean(), high4_2=0.48, low4_9=0.06)
    assert measure(tmp_path, first, cell="4") == pytest.approx(12)
    assert measure(tmp_path, second, cell="4") == pytest.approx(12)


def test_bsrep4_last_stage_just_past_the_bound(tmp_path):
    assert measure(tmp_path, dict(clean(), high4_10=0.4499), cell="4") == pytest.approx(10.02)
    assert measure(tmp_path, dict(clean(), low4_10=0.0501), cell="4") == pytest.approx(10.02)


def test_each_cell_reads_only_its_own_chain(tmp_path):
    levels = dict(clean(), high1_5=0.3, low4_5=0.01)
    assert measure(tmp_path, levels) == pytest.approx(40)
    assert measure(tmp_path, levels, cell="4") == pytest.approx(2)


def test_a_missing_stage_fails(tmp_path):
    levels = dict(clean())
    del levels["low4_7"]
    control = re.search(r"^\.control$.*?^\.endc$", DECK.read_text(), re.M | re.S).group(0)
    lines = ["held level measurement with a stage missing", "Vpwr vpwr 0 0.5"]
    lines += [f"V{node} {node} 0 {level}" for node, level in levels.items()]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines + [control, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert re.search(r"^Error.*low4_7", result.stdout + result.stderr, re.M)
