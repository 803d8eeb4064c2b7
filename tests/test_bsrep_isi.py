import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "bsrep_isi.py"
DECK = ROOT / "benches" / "bsrep_isi.sp"
CASES = ROOT / "tests" / "cases" / "bsrep_isi"
specification = importlib.util.spec_from_file_location("bsrep_isi", SOURCE)
bsrep_isi = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bsrep_isi)

VDD = 0.5
UI = 1e-6
BITS = 188
RAMP = 0.02 * UI
DRIVER = 0.1 * UI
DELAY = {True: 0.10, False: 0.12}


# PATTERN OF THE DECK

def deck_edges(cell="1"):
    """Bit index and new level of every source edge in the PWL of one half of the deck."""
    text = DECK.read_text()
    source = re.search(rf"(?ms)^Vin{cell} s{cell} 0 pwl\(.*?\)\s*$", text)
    assert source, f"no source Vin{cell} in the deck"
    found = re.findall(rf"\{{(\d+)\*ui\+edge\}}\s+(\{{vdd\*on{cell}\}}|0)(?=[\s)])", source.group(0))
    assert found, "no {k*ui+edge} points in the deck's PWL"
    return [(int(bit), level != "0") for bit, level in found]


def test_both_halves_carry_the_same_bits():
    assert deck_edges("4") == deck_edges("1")


def test_deck_pattern_holds_every_isolated_bit():
    edges = [(bit * UI, 1 if high else -1) for bit, high in deck_edges()]
    lengths = bsrep_isi.runs(edges, BITS * UI, UI)
    isolated = bsrep_isi.isolated_bits(edges, lengths)
    assert len(isolated) == 6
    assert [lengths[index - 1] for index in sorted(isolated.values())] == [4, 16, 64, 4, 16, 64]
    assert lengths[-1] >= 2


def test_deck_stops_after_the_pattern():
    stop = re.search(r"let stop = (\d+) \* ui_new", DECK.read_text())
    assert stop and int(stop.group(1)) == BITS
    assert deck_edges()[-1][0] <= BITS - 2


# SYNTHETIC WAVEFORMS

def ramps(crossings, end):
    level = 0.0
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


def write(folder, delays=None, drop_a=(), drop_x=(), extra_x=(), edges=None, ui_text=None):
    """Waveforms of the deck's pattern. delays sets the A-to-X delay in UI of the edge at a bit
    index, drop_a and drop_x list bit indices whose edge A or X ignores, extra_x adds X crossings."""
    delays = delays or {}
    edges = edges or deck_edges()
    end = BITS * UI
    source, a, x = [], [], []
    for bit, high in edges:
        moment = bit * UI
        source.append(moment)
        if bit in drop_a:
            continue
        a.append(moment + DRIVER)
        if bit in drop_x:
            continue
        x.append(moment + DRIVER + delays.get(bit, DELAY[high]) * UI)
    x = sorted(x + [moment * UI for moment in extra_x])
    signals = [[(0.0, VDD), (end, VDD)], ramps(source, end), ramps(a, end), ramps(x, end)]
    times = sorted({moment for points in signals for moment, _ in points})
    lines = [" ".join(f"{moment:.12e} {sample(points, moment):.12e}" for points in signals) for moment in times]
    (folder / "isi.txt").write_text("\n".join(lines) + "\n")
    (folder / "ui.txt").write_text(ui_text if ui_text is not None else f"ui = {UI:E}\n")
    return folder


def write_both(folder, first=None, second=None):
    """Files of both halves of the deck, each written by write with the given keywords."""
    for cell, options in (("bsrep1", first or {}), ("bsrep4", second or {})):
        write(folder, **options)
        (folder / "isi.txt").rename(folder / f"isi_{cell}.txt")
        (folder / "ui.txt").rename(folder / f"ui_{cell}.txt")
    return folder


def analyse(folder):
    ui = bsrep_isi.read_unit_interval(folder / "ui.txt")
    time, columns = bsrep_isi.read_paired_waves(folder / "isi.txt", bsrep_isi.COLUMNS)
    return bsrep_isi.analyse(time, columns, ui)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SOURCE)], capture_output=True, text=True, env=environment)


# FIGURES

def test_clean_pattern(tmp_path):
    figures = analyse(write(tmp_path))
    assert figures["isi_spread_ui"] == pytest.approx(0.02)
    assert figures["lost_bits"] == 0
    assert figures["extra_crossings"] == 0
    assert figures["ui_ns"] == pytest.approx(1000)
    assert figures["isolated_high_after_16_rise_ns"] == pytest.approx(100)
    assert figures["isolated_low_after_64_rise_ns"] == pytest.approx(100)
    assert figures["isolated_low_after_4_fall_ns"] == pytest.approx(120)
    assert len([name for name in figures if name.startswith("isolated_")]) == 12


@pytest.mark.parametrize("delays", [{31: 0.35, 104: 0.05}, {31: 0.05, 104: 0.35}])
def test_spread_picked_in_both_orders(tmp_path, delays):
    figures = analyse(write(tmp_path, delays))
    assert figures["isi_spread_ui"] == pytest.approx(0.30)
    assert figures["delay_max_ns"] == pytest.approx(350)
    assert figures["delay_min_ns"] == pytest.approx(50)


@pytest.mark.parametrize("delays", [{31: 0.13, 99: 0.07}, {31: 0.07, 99: 0.13}])
def test_spread_of_each_direction_in_both_orders(tmp_path, delays):
    figures = analyse(write(tmp_path, delays))
    assert figures["rise_spread_ui"] == pytest.approx(0.06)
    assert figures["fall_spread_ui"] == pytest.approx(0.0, abs=1e-9)
    assert figures["isi_spread_ui"] == pytest.approx(0.06)


def test_spread_just_past_limit(tmp_path):
    figures = analyse(write(tmp_path, {96: 0.401, 120: 0.10}))
    assert figures["isi_spread_ui"] == pytest.approx(0.301)
    assert figures["isi_spread_ui"] > 0.3


def test_spread_just_inside_limit(tmp_path):
    figures = analyse(write(tmp_path, {96: 0.399, 120: 0.10}))
    assert figures["isi_spread_ui"] == pytest.approx(0.299)


def test_preamble_is_left_out_of_the_spread(tmp_path):
    figures = analyse(write(tmp_path, {2: 0.5}))
    assert figures["isi_spread_ui"] == pytest.approx(0.02)


def test_lost_isolated_bit_counts_once(tmp_path):
    figures = analyse(write(tmp_path, drop_x=(31, 32)))
    assert figures["lost_bits"] == 1
    assert "isolated_high_after_16_rise_ns" not in figures
    assert "isolated_high_after_16_fall_ns" not in figures


def test_isolated_bit_lost_at_the_driver(tmp_path):
    figures = analyse(write(tmp_path, drop_a=(120, 121)))
    assert figures["lost_bits"] == 1


def test_edge_later_than_one_ui_is_lost(tmp_path):
    figures = analyse(write(tmp_path, {10: 1.05}))
    assert figures["lost_bits"] == 1
    assert figures["extra_crossings"] == 1


def test_edge_just_inside_one_ui_is_kept(tmp_path):
    figures = analyse(write(tmp_path, {10: 0.95}))
    assert figures["lost_bits"] == 0
    assert figures["isi_spread_ui"] == pytest.approx(0.85)


def test_isolated_bit_not_completed(tmp_path):
    # X follows the isolated bit up but comes down only 1.2 UI after its trailing edge
    figures = analyse(write(tmp_path, {15: 1.2}))
    assert figures["lost_bits"] == 1
    assert figures["isolated_high_after_4_rise_ns"] == pytest.approx(100)
    assert "isolated_high_after_4_fall_ns" not in figures


def test_glitch_is_counted_as_extra(tmp_path):
    figures = analyse(write(tmp_path, extra_x=(60.0, 60.3)))
    assert figures["lost_bits"] == 0
    assert figures["extra_crossings"] == 2


def test_pattern_without_isolated_bits_fails(tmp_path):
    edges = [(bit, bit % 2 == 1) for bit in range(1, 40)]
    with pytest.raises(bsrep_isi.BenchError, match="no isolated high bit after 4"):
        analyse(write(tmp_path, edges=edges))


def test_unit_interval_that_does_not_fit_the_pattern_fails(tmp_path):
    with pytest.raises(bsrep_isi.BenchError, match="not a whole number of bits"):
        analyse(write(tmp_path, ui_text=f"ui = {0.9 * UI:E}\n"))


# SCRIPT

def test_script_prints_figures(tmp_path):
    result = run(write_both(tmp_path, {"delays": {31: 0.35, 104: 0.05}}))
    assert result.returncode == 0, result.stderr
    assert "bsrep1_isi_spread_ui = 0.3\n" in result.stdout
    assert "bsrep1_lost_bits = 0\n" in result.stdout
    assert "bsrep4_isi_spread_ui = 0.02\n" in result.stdout
    assert "bsrep4_lost_bits = 0\n" in result.stdout


@pytest.mark.parametrize("first, second", [({31: 0.35, 104: 0.05}, {31: 0.4, 104: 0.05}),
                                           ({31: 0.4, 104: 0.05}, {31: 0.35, 104: 0.05})])
def test_each_half_keeps_its_own_spread_in_both_orders(tmp_path, first, second):
    result = run(write_both(tmp_path, {"delays": first}, {"delays": second}))
    assert result.returncode == 0, result.stderr
    assert f"bsrep1_isi_spread_ui = {first[31] - 0.05:g}\n" in result.stdout
    assert f"bsrep4_isi_spread_ui = {second[31] - 0.05:g}\n" in result.stdout


def test_bsrep4_lost_bit_is_counted_on_its_own(tmp_path):
    result = run(write_both(tmp_path, None, {"drop_x": (31, 32)}))
    assert result.returncode == 0, result.stderr
    assert "bsrep1_lost_bits = 0\n" in result.stdout
    assert "bsrep4_lost_bits = 1\n" in result.stdout


def test_script_without_any_output_edge_gives_no_spread(tmp_path):
    result = run(write_both(tmp_path, None, {"drop_x": tuple(range(BITS))}))
    assert result.returncode == 0, result.stderr
    assert "bsrep4_isi_spread_ui" not in result.stdout
    assert "bsrep1_isi_spread_ui" in result.stdout
    assert "bsrep4_lost_bits = " in result.stdout
    assert "bsrep_4: fewer than two edges" in result.stderr


@pytest.mark.parametrize("cell", ["bsrep1", "bsrep4"])
def test_missing_waves_fail(tmp_path, cell):
    write_both(tmp_path)
    (tmp_path / f"isi_{cell}.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"isi_{cell}.txt is missing" in result.stderr
    assert "lost_bits" not in result.stdout


@pytest.mark.parametrize("cell", ["bsrep1", "bsrep4"])
def test_missing_unit_interval_fails(tmp_path, cell):
    write_both(tmp_path)
    (tmp_path / f"ui_{cell}.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"ui_{cell}.txt is missing" in result.stderr


@pytest.mark.parametrize("case", ["ui_unexpanded.txt", "ui_negative.txt", "ui_empty.txt"])
@pytest.mark.parametrize("cell", ["bsrep1", "bsrep4"])
def test_garbled_unit_interval_fails(tmp_path, case, cell):
    write_both(tmp_path)
    shutil.copy(CASES / case, tmp_path / f"ui_{cell}.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "does not hold a line 'ui = <positive seconds>'" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "holds no waveform"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "6 columns, expected 8"),
    ("time_backwards.txt", "time runs backwards"),
    ("no_source_edge.txt", "a0 has no edges"),
])
@pytest.mark.parametrize("cell", ["bsrep1", "bsrep4"])
def test_bad_waves_fail(tmp_path, case, message, cell):
    write_both(tmp_path)
    shutil.copy(CASES / case, tmp_path / f"isi_{cell}.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
