import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "bsrep_skew.sp"

# An ideal non-inverting cell with its own rising and falling delay: two delayed copies of A
# joined by AND where the rising edge is the later one, by OR where it is the earlier one.
IDEAL_CELL = """.subckt {name} A VGND VPWR X
Ein ain 0 A 0 1
Tearly ain 0 dearly 0 z0=50 td={early}
Rearly dearly 0 50
Tlate ain 0 dlate 0 z0=50 td={late}
Rlate dlate 0 50
Bx X 0 v = {vdd} * {join}
.ends
"""
OTHERS = """.subckt bsrep_1_wells VGND VA VBP
Rva VA VGND 1g
Rvbp VBP VGND 1g
.ends
.subckt bsrep_4_wells VGND VA VBP
Rva VA VGND 1g
Rvbp VBP VGND 1g
.ends
.subckt segment_500um A B VGND
Ra A B 78
Ca A VGND 62.5f
Cb B VGND 62.5f
.ends
"""
STEP = "0.5 * (1 + tanh(400 * (v({node}) - {half}) / {vdd}))"
NEVER = ".subckt {name} A VGND VPWR X\nRx X VGND 1k\n.ends\n"


def ideal_cell(name, rise, fall, vdd):
    if rise is None:
        return NEVER.format(name=name)
    early, late = sorted((rise, fall))
    first = STEP.format(node="dearly", half=vdd / 2, vdd=vdd)
    second = STEP.format(node="dlate", half=vdd / 2, vdd=vdd)
    if rise >= fall:
        join = f"({first}) * ({second})"
    else:
        join = f"(1 - (1 - {first}) * (1 - {second}))"
    return IDEAL_CELL.format(name=name, early=early, late=late, vdd=vdd, join=join)


def run_deck(tmp_path, first, second=(20e-6, 20e-6), vdd=0.5):
    """first and second: rising and falling delay of the ideal bsrep_1 and bsrep_4, or None for a
    cell that never switches."""
    cells = tmp_path / "cells.spice"
    cells.write_text(ideal_cell("bsrep_1", *first, vdd) + ideal_cell("bsrep_4", *second, vdd) + OTHERS)
    lines = []
    for line in DECK.read_text().splitlines():
        if re.match(r"^\.include \$ROOT/", line):
            if not any(line.startswith(".include") for line in lines):
                lines.append(f".include {cells}")
            continue
        lines.append(line)
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([lines[0], f".param vdd={vdd}"] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result


@pytest.mark.parametrize("rise, fall", [(30e-6, 20e-6), (20e-6, 30e-6)])
def test_delays_and_skew_in_both_orders(tmp_path, rise, fall):
    # bsrep_4 gets the opposite order, so that a swapped half shows.
    figures, result = run_deck(tmp_path, (rise, fall), (fall, rise))
    assert "bsrep1_skew_pct" in figures and "bsrep4_skew_pct" in figures, result.stdout + result.stderr
    mean = (rise + fall) / 2
    for prefix, (up, down) in (("bsrep1", (rise, fall)), ("bsrep4", (fall, rise))):
        assert figures[f"{prefix}_delay_rise_ns"] == pytest.approx(up * 1e9, rel=1e-2)
        assert figures[f"{prefix}_delay_fall_ns"] == pytest.approx(down * 1e9, rel=1e-2)
        assert figures[f"{prefix}_skew_pct"] == pytest.approx(100 * (up - mean) / mean, abs=0.5)


def test_bit_time_follows_the_slower_edge_of_each_cell(tmp_path):
    # The calibration run steps 1 us at a time, so its delay is good to a few percent.
    figures, result = run_deck(tmp_path, (10e-6, 40e-6), (25e-6, 15e-6))
    assert figures["bsrep1_ui_ns"] == pytest.approx(20 * 40e-6 * 1e9, rel=0.05), result.stdout
    assert figures["bsrep4_ui_ns"] == pytest.approx(20 * 25e-6 * 1e9, rel=0.05), result.stdout


def test_skew_just_past_the_bound(tmp_path):
    # 25% of the mean: rise = 1.25 mean, fall = 0.75 mean, so rise / fall = 5 / 3
    figures, result = run_deck(tmp_path, (51e-6, 30e-6), (30e-6, 51e-6))
    assert figures["bsrep1_skew_pct"] > 25, result.stdout
    assert figures["bsrep4_skew_pct"] < -25, result.stdout


@pytest.mark.parametrize("first, second", [((None, None), (20e-6, 20e-6)), ((20e-6, 20e-6), (None, None))])
def test_a_cell_that_never_switches_gives_an_error(tmp_path, first, second):
    figures, result = run_deck(tmp_path, first, second)
    assert re.search(r"^Error", result.stdout + result.stderr, re.M)
    silent = "bsrep1_skew_pct" if first[0] is None else "bsrep4_skew_pct"
    assert silent not in figures
