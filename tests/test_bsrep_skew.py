import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "bsrep_skew.sp"

# An ideal non-inverting cell with its own rising and falling delay: two delayed copies of A
# joined by AND where the rising edge is the later one, by OR where it is the earlier one.
IDEAL_CELL = """.subckt bsrep_1 A VGND VPWR X
Ein ain 0 A 0 1
Tearly ain 0 dearly 0 z0=50 td={early}
Rearly dearly 0 50
Tlate ain 0 dlate 0 z0=50 td={late}
Rlate dlate 0 50
Bx X 0 v = {vdd} * {join}
.ends
.subckt bsrep_1_wells VGND VA VBP
Rva VA VGND 1g
Rvbp VBP VGND 1g
.ends
"""
STEP = "0.5 * (1 + tanh(400 * (v({node}) - {half}) / {vdd}))"


def ideal_cell(rise, fall, vdd):
    early, late = sorted((rise, fall))
    first = STEP.format(node="dearly", half=vdd / 2, vdd=vdd)
    second = STEP.format(node="dlate", half=vdd / 2, vdd=vdd)
    if rise >= fall:
        join = f"({first}) * ({second})"
    else:
        join = f"(1 - (1 - {first}) * (1 - {second}))"
    return IDEAL_CELL.format(early=early, late=late, vdd=vdd, join=join)


def run_deck(tmp_path, rise, fall, vdd=0.5):
    cells = tmp_path / "cells.spice"
    cells.write_text(ideal_cell(rise, fall, vdd))
    text = DECK.read_text()
    text = re.sub(r"^\.include \$ROOT/\S+$", f".include {cells}", text, flags=re.M)
    title, rest = text.split("\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd={vdd}\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result


@pytest.mark.parametrize("rise, fall", [(30e-6, 20e-6), (20e-6, 30e-6)])
def test_delays_and_skew_in_both_orders(tmp_path, rise, fall):
    figures, result = run_deck(tmp_path, rise, fall)
    assert "skew_pct" in figures, result.stdout + result.stderr
    assert figures["delay_rise_ns"] == pytest.approx(rise * 1e9, rel=1e-2)
    assert figures["delay_fall_ns"] == pytest.approx(fall * 1e9, rel=1e-2)
    mean = (rise + fall) / 2
    assert figures["skew_pct"] == pytest.approx(100 * (rise - mean) / mean, abs=0.5)


def test_bit_time_follows_the_slower_edge(tmp_path):
    # The calibration run steps 1 us at a time, so its delay is good to a few percent.
    figures, result = run_deck(tmp_path, 10e-6, 40e-6)
    assert figures["ui_ns"] == pytest.approx(20 * 40e-6 * 1e9, rel=0.05), result.stdout


def test_skew_just_past_the_bound(tmp_path):
    # 25% of the mean: rise = 1.25 mean, fall = 0.75 mean, so rise / fall = 5 / 3
    figures, result = run_deck(tmp_path, 51e-6, 30e-6)
    assert figures["skew_pct"] > 25, result.stdout


def test_a_cell_that_never_switches_gives_no_figure(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bsrep_1 A VGND VPWR X\nRx X VGND 1k\n.ends\n"
                     ".subckt bsrep_1_wells VGND VA VBP\nRva VA VGND 1g\nRvbp VBP VGND 1g\n.ends\n")
    text = re.sub(r"^\.include \$ROOT/\S+$", f".include {cells}", DECK.read_text(), flags=re.M)
    title, rest = text.split("\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd=0.5\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert not re.search(r"^skew_pct\s*=", result.stdout, re.M)
    assert re.search(r"^Error", result.stdout + result.stderr, re.M)
