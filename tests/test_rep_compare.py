import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import rep_balance
import rep_compare
from spice_files import subcircuit

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rep_compare.py"
CASES = ROOT / "tests" / "cases" / "rep_compare"

VDD = 0.5
UI = 1e-6
RAMP = 0.02 * UI
TWO_STAGES = 0.2 * UI
DELAY = {1: 0.10, -1: 0.12}
CHARGE = {1: 200e-15 * VDD, -1: 20e-15 * VDD}


# SYNTHETIC WAVEFORMS

def ramps(edges, end, peaks=None):
    """Piecewise-linear points of a node that crosses mid-swing at each edge time."""
    peaks = peaks or {}
    level = 0.0
    points = [(0.0, level)]
    for index, moment in enumerate(edges):
        target = VDD - level if index not in peaks else peaks[index]
        points += [(moment - RAMP / 2, level), (moment + RAMP / 2, target)]
        level = target
    points.append((end, level))
    return points


def sample(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def write(folder, delays=None, inverting=False, source_edges=None, out_peaks=None, charge=None, ui_text=None,
          leakage_text="leak_low = 1e-12\nleak_high = 2e-12\n"):
    """Waveforms of a chain. delays maps a source edge index to the stage 3 delay in UI."""
    delays = delays or {}
    charge = charge or CHARGE
    count = rep_compare.EDGES if source_edges is None else source_edges
    start = UI / 2
    source = [start + index * UI for index in range(count)]
    end = start + 9 * UI
    stage_in = [moment + TWO_STAGES for moment in source]
    stage_out, pulses = [], []
    for index, moment in enumerate(stage_in):
        direction = (1 if index % 2 == 0 else -1) * (-1 if inverting else 1)
        arrival = moment + delays.get(index, DELAY[direction]) * UI
        stage_out.append(arrival)
        pulses.append((arrival, charge[direction]))
    times = sorted({0.0, end} | {moment + offset for moment in source + stage_in + stage_out
                                 for offset in (-RAMP / 2, RAMP / 2)})
    # Supply current of stage 3: a triangle of the given charge centred on each output edge
    width = 0.04 * UI
    for moment, _ in pulses:
        times += [moment - width / 2, moment, moment + width / 2]
    times = sorted(set(times))

    def current(moment):
        total = 0.0
        for centre, amount in pulses:
            distance = abs(moment - centre)
            if distance < width / 2:
                total -= 2 * amount / width * (1 - 2 * distance / width)
        return total

    source_points = ramps(source, end)
    in_points = ramps(stage_in, end)
    out_points = ramps(stage_out, end, out_peaks)
    if inverting:
        out_points = [(moment, VDD - level) for moment, level in out_points]
    lines = []
    for moment in times:
        values = (VDD, sample(source_points, moment), sample(in_points, moment), sample(out_points, moment),
                  current(moment))
        lines.append(" ".join(f"{moment:.12e} {value:.12e}" for value in values))
    (folder / "chain.txt").write_text("\n".join(lines) + "\n")
    (folder / "ui.txt").write_text(ui_text if ui_text is not None else f"ui = {UI:E}\n")
    (folder / "leakage.txt").write_text(leakage_text)
    return folder


def figures(folder, leakage=True):
    return rep_compare.chain_figures(folder, "bsrep4", 500, leakage)


# DELAYS AND ENERGY

def test_clean_chain(tmp_path):
    found = figures(write(tmp_path))
    assert found["bsrep4_500um_delay_rise_ns"] == pytest.approx(100, rel=1e-6)
    assert found["bsrep4_500um_delay_fall_ns"] == pytest.approx(120, rel=1e-6)
    assert found["bsrep4_500um_ui_ns"] == pytest.approx(1000)
    # 200 fF and 20 fF charged from the supply over one rising and one falling edge
    assert found["bsrep4_500um_energy_fj"] == pytest.approx(0.5 * 220e-15 * VDD ** 2 * 1e15, rel=1e-3)
    assert found["bsrep4_500um_edp_fj_ns"] == pytest.approx(found["bsrep4_500um_energy_fj"] * 120, rel=1e-6)
    assert found["bsrep4_leak_low_pa"] == pytest.approx(1)
    assert found["bsrep4_leak_high_pa"] == pytest.approx(2)


@pytest.mark.parametrize("rise, fall", [(0.30, 0.10), (0.10, 0.30)])
def test_slower_edge_in_both_orders(tmp_path, rise, fall):
    found = figures(write(tmp_path, {6: rise, 7: fall}))
    assert found["bsrep4_500um_delay_rise_ns"] == pytest.approx(1000 * rise, rel=1e-6)
    assert found["bsrep4_500um_delay_fall_ns"] == pytest.approx(1000 * fall, rel=1e-6)
    assert found["bsrep4_500um_delay_ns"] == pytest.approx(300, rel=1e-6)


def test_inverting_chain_names_edges_by_the_next_input(tmp_path):
    found = figures(write(tmp_path, inverting=True))
    # Source edge 6 rises, so A of stage 4 falls
    assert found["bsrep4_500um_delay_fall_ns"] == pytest.approx(120, rel=1e-6)
    assert found["bsrep4_500um_delay_rise_ns"] == pytest.approx(100, rel=1e-6)


def test_edges_outside_the_measured_bits_are_left_out(tmp_path):
    found = figures(write(tmp_path, {2: 0.5, 8: 0.4}))
    assert found["bsrep4_500um_delay_ns"] == pytest.approx(120, rel=1e-6)


def test_output_just_past_mid_swing_counts(tmp_path):
    found = figures(write(tmp_path, out_peaks={6: 0.501 * VDD}))
    assert found["bsrep4_500um_delay_rise_ns"] > 100


def test_output_just_short_of_mid_swing_fails(tmp_path):
    with pytest.raises(rep_compare.BenchError, match="source edge 6 does not pass stage 3"):
        figures(write(tmp_path, out_peaks={6: 0.499 * VDD}))


def test_edge_later_than_its_bit_fails(tmp_path):
    with pytest.raises(rep_compare.BenchError, match="source edge 7 does not pass stage 3"):
        figures(write(tmp_path, {7: 0.81}))


def test_edge_just_inside_its_bit_counts(tmp_path):
    found = figures(write(tmp_path, {7: 0.79}))
    assert found["bsrep4_500um_delay_fall_ns"] == pytest.approx(790, rel=1e-6)


def test_missing_source_edge_fails(tmp_path):
    with pytest.raises(rep_compare.BenchError, match="the source has 8 edges, expected 9"):
        figures(write(tmp_path, source_edges=8))


def test_bit_time_that_does_not_fit_the_source_fails(tmp_path):
    with pytest.raises(rep_compare.BenchError, match="not one bit"):
        figures(write(tmp_path, ui_text=f"ui = {0.97 * UI:E}\n"))


def test_bit_time_just_inside_the_tolerance(tmp_path):
    found = figures(write(tmp_path, ui_text=f"ui = {0.985 * UI:E}\n"))
    assert found["bsrep4_500um_ui_ns"] == pytest.approx(985)


# RATIOS

def chain(delay, energy):
    return {"delay_ns": delay, "energy_fj": energy}


def table(**chains):
    found = {}
    for name, values in chains.items():
        for key, value in values.items():
            found[f"{name}_{key}"] = value
    return found


@pytest.mark.parametrize("mine, theirs", [(300.0, 100.0), (100.0, 300.0)])
def test_ratios_in_both_orders(mine, theirs):
    found = rep_compare.ratios(table(bsrep4_500um=chain(mine, 2 * mine), bal4_500um=chain(theirs, 5.0)))
    assert found["bsrep4_500um_delay_ratio_bal4"] == pytest.approx(mine / theirs)
    assert found["bsrep4_500um_energy_ratio_bal4"] == pytest.approx(2 * mine / 5.0)
    assert "bsrep4_1000um_delay_ratio_bal4" not in found
    assert "bsrep4_500um_delay_ratio_inv4" not in found


def test_ratio_against_a_zero_delay_fails():
    with pytest.raises(rep_compare.BenchError, match="inv4_500um_delay_ns is not positive"):
        rep_compare.ratios(table(bsrep1_500um=chain(3.0, 1.0), inv4_500um=chain(0.0, 1.0)))


# RESULT FILES

def test_missing_bit_time_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "ui.txt").unlink()
    with pytest.raises(rep_compare.BenchError, match="ui.txt is missing"):
        figures(tmp_path)


def test_missing_leakage_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "leakage.txt").unlink()
    with pytest.raises(rep_compare.BenchError, match="leakage.txt is missing"):
        figures(tmp_path)


def test_leakage_reported_once_but_counted_in_every_chain(tmp_path):
    found = figures(write(tmp_path), leakage=False)
    assert not any("leak" in name for name in found)
    # 1.5 pA mean at 0.5 V over one bit of 1 us
    assert found["bsrep4_500um_static_fj"] == pytest.approx(0.75e-3)


@pytest.mark.parametrize("case, message", [
    ("ui_unexpanded.txt", "not a number"),
    ("ui_negative.txt", "not positive"),
    ("ui_empty.txt", "has no line 'ui = number'"),
    ("ui_unit.txt", "not a line 'name = number'"),
])
def test_garbled_bit_time_fails(tmp_path, case, message):
    write(tmp_path)
    shutil.copy(CASES / case, tmp_path / "ui.txt")
    with pytest.raises(rep_compare.BenchError, match=message):
        figures(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("leakage_one_line.txt", "has no line 'leak_high = number'"),
    ("leakage_repeated.txt", "is not finite or is repeated"),
    ("leakage_nan.txt", "is not finite or is repeated"),
])
def test_garbled_leakage_fails(tmp_path, case, message):
    write(tmp_path)
    shutil.copy(CASES / case, tmp_path / "leakage.txt")
    with pytest.raises(rep_compare.BenchError, match=message):
        figures(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "holds no waveform"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "8 columns, expected 10"),
])
def test_garbled_waves_fail(tmp_path, case, message):
    write(tmp_path)
    shutil.copy(CASES / case, tmp_path / "chain.txt")
    with pytest.raises(rep_compare.BenchError, match=message):
        figures(tmp_path)


# DECKS

def sources(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bsrep_1 A VGND VPWR X\n.ends\n")
    return rep_compare.Sources(ROOT, netlist)


def test_bsrep_deck_adds_the_junctions_of_every_stage(tmp_path):
    if not (ROOT / "build" / "gds" / "bsrep_1_wells.spice").is_file():
        pytest.fail("build/gds/bsrep_1_wells.spice is missing: make test builds it")
    text = rep_compare.deck("bsrep_1", 500, "header.spice", sources(tmp_path))
    assert len(re.findall(r"^Xstage\d_wells 0 xstage\d\.va xstage\d\.vbp bsrep_1_wells$", text, re.MULTILINE)) == 5
    assert "echo leak_high" in text
    assert ".include " + str(ROOT / "build" / "segment" / "segment_500um.spice") in text
    assert "build/extracted/bsrep_1.spice" not in text


def test_kit_inverter_bodies_go_to_the_rails(tmp_path):
    extracted = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_4.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing: make test builds it")
    text = rep_compare.deck("sky130_fd_sc_hd__inv_4", 1000, "header.spice", sources(tmp_path))
    assert "Xstage3 a3 0 0 vdd3 vdd3 y3 sky130_fd_sc_hd__inv_4" in text
    assert f".include {extracted}" in text
    assert "_wells" not in text


def test_missing_segment_model_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rep_bal_1 A VGND VPWR Y\n.ends\n")
    with pytest.raises(rep_compare.BenchError, match="segment_500um.spice is missing"):
        rep_compare.deck("rep_bal_1", 500, "header.spice", rep_compare.Sources(tmp_path, netlist))


def test_unknown_port_fails():
    with pytest.raises(rep_compare.BenchError, match="port SLEEP has no place"):
        rep_compare.connection("SLEEP", "a", "y", "vdd")


# SCRIPT

def run(folder, *cells, netlist=None, header=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist or folder / "cells.spice"),
                       SIGNOFF_HEADER=str(header or folder / "header.spice"))
    return subprocess.run([sys.executable, str(SCRIPT), *cells],
                          capture_output=True, text=True, env=environment)


def test_unknown_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    result = run(tmp_path, "nokit_inv_4")
    assert result.returncode != 0
    assert "no short name for nokit_inv_4" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path, "bsrep_1")
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr


def test_ngspice_error_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt rep_bal_1 A VGND VPWR Y\nR1 A Y 1k\n.ends\n")
    (tmp_path / "header.spice").write_text(".include nokit_models.spice\n.param vdd=0.5\n")
    result = run(tmp_path, "rep_bal_1")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


# ENERGY AGAINST C VDD SQUARED
# The kit inverter's supply charges the segment and the next input, and little else, so its energy
# per transition comes to half of C VDD squared from the extracted segment and the measured input
# capacitance. Its own drain junctions and the crowbar current add a few percent.

def capacitors(text, name):
    total = 0.0
    for line in subcircuit(text, name):
        words = line.split()
        if words[0][0] in "cC":
            total += float(words[3])
    return total


def test_energy_against_capacitance(tmp_path):
    kit = "sky130_fd_sc_hd__inv_4"
    extracted = ROOT / "build" / "extracted" / f"{kit}.spice"
    segment = ROOT / "build" / "segment" / "segment_500um.spice"
    for needed in (extracted, segment):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing: make test builds it")
    header = tmp_path / "header.spice"
    header.write_text(rep_balance.header("tt", 25, VDD) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells of our own\n")
    sources = rep_compare.Sources(ROOT, netlist)
    folder = tmp_path / "chain"
    rep_compare.simulate(folder, rep_compare.deck(kit, 500, header, sources))
    energy = rep_compare.chain_figures(folder, "inv4", 500, False)["inv4_500um_energy_fj"] * 1e-15

    def stage(instance, a, y, supply):
        return [f"{instance} {a} 0 0 {supply} {supply} {y} {kit}"]
    rise, fall = rep_balance.input_capacitance({"kit": stage}, header.read_text(), f".include {segment}",
                                               [f".include {extracted}"])["kit"]
    wire = capacitors(segment.read_text(), "segment_500um")
    expected = 0.5 * (wire + (rise + fall) / 2) * VDD ** 2
    assert 100e-15 < wire < 300e-15
    assert 1.0 <= energy / expected <= 1.25, (energy, expected, wire, rise, fall)
