import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bsrep_diode.py"
DECK = ROOT / "benches" / "bsrep_diode.sp"
CASES = ROOT / "tests" / "cases" / "bsrep_diode"
# made by make test from the drawn layout
EXTRACTED = ROOT / "build" / "extracted" / "bsrep_1.spice"
FIXTURES = ROOT / "tests" / "fixtures" / "bsrep_diode"
BSREP_4 = CASES / "bsrep_4.spice"
# junctions on VBN of the bsrep_4 case: 4 x 0.25 + 0.4 um2 and 4 x 2.2 + 3.0 um
BSREP_4_AREA = 1.4
BSREP_4_PERIMETER = 11.8
DIODE_MODELS = "sky130A/libs.tech/combined/continuous/models_diodes.spice"

specification = importlib.util.spec_from_file_location("bsrep_diode", SCRIPT)
bsrep_diode = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bsrep_diode)

UI = 1e-6
EDGE = 1e-9
VDD = 0.35
HELD = -0.1

# Bit starts of the deck's pattern, in UI: eight alternating bits, 64 ones, 64 zeros, one and zero
PATTERN = (1, 2, 3, 4, 5, 6, 7, 8, 9, 73, 137, 138)
STOP = 140

# Physical constants as ngspice takes them
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15


def write_waves(path, dips, pattern=PATTERN, stop=STOP):
    """Ideal input switching at the given bit starts, and VBN at HELD apart from the dips {time: volts}."""
    times = {index * UI / 2 for index in range(2 * stop + 1)} | set(dips)
    times |= {bit * UI for bit in pattern} | {bit * UI + EDGE for bit in pattern}
    lines = ["time source vbn"]
    for time in sorted(times):
        switched = sum(1 for bit in pattern if time >= bit * UI + EDGE)
        lines.append(f"{time:.10e} {VDD if switched % 2 else 0.0:.10e} {dips.get(time, HELD):.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def pick(path):
    waves = bsrep_diode.read_waves(path, (bsrep_diode.INPUT, bsrep_diode.NODE))
    edges = bsrep_diode.transitions(waves["time"], waves[bsrep_diode.INPUT])
    bsrep_diode.check_pattern(edges)
    return bsrep_diode.most_negative(waves["time"], waves[bsrep_diode.NODE], edges[bsrep_diode.SKIPPED_BITS])


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set to run the diode tests"
    return root


def run_deck(temperature="25.0"):
    text = (FIXTURES / "run.sp").read_text().replace("$PDK_ROOT", pdk_root())
    return text.replace(".temp 25.0", f".temp {temperature}")


def run(folder, cells=EXTRACTED, process="tt", temperature="25", second=BSREP_4):
    if cells is not None:
        text = Path(cells).read_text() + (Path(second).read_text() if second else "")
        (folder / "cells.spice").write_text(text)
    if not (folder / "run.sp").exists():
        (folder / "run.sp").write_text(run_deck())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_PROCESS=process, SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


# MINIMUM OF VBN

def test_minimum_picked_in_both_orders(tmp_path):
    early, late = 5.3 * UI, 80.3 * UI
    assert pick(write_waves(tmp_path / "waves.txt", {early: -0.2, late: -0.3})) == pytest.approx((-0.3, late))
    assert pick(write_waves(tmp_path / "waves.txt", {early: -0.3, late: -0.2})) == pytest.approx((-0.3, early))


def test_first_two_bits_left_out(tmp_path):
    first, third = 2.3 * UI, 3.3 * UI
    assert pick(write_waves(tmp_path / "waves.txt", {first: -0.5, third: -0.2})) == pytest.approx((-0.2, third))


def test_deck_pattern_passes_the_check(tmp_path):
    deck = DECK.read_text()
    bits = sorted({int(bit) for bit in re.findall(r"\{(\d+)\*ui\}", deck)})
    stop = int(re.search(r"let stop = (\d+) \* ui_new", deck).group(1))
    assert bits == list(PATTERN) and stop == STOP
    waves = bsrep_diode.read_waves(write_waves(tmp_path / "waves.txt", {}, bits, stop),
                                   (bsrep_diode.INPUT, bsrep_diode.NODE))
    edges = bsrep_diode.transitions(waves["time"], waves[bsrep_diode.INPUT])
    assert bsrep_diode.check_pattern(edges) == pytest.approx(UI)


# PATTERN BOUNDS

def test_runs_of_64_bits_pass(tmp_path):
    assert pick(write_waves(tmp_path / "waves.txt", {}))[0] == HELD


def test_run_of_63_ones_fails(tmp_path):
    pattern = (1, 2, 3, 4, 5, 6, 7, 8, 9, 72, 136, 137)
    with pytest.raises(bsrep_diode.BenchError, match="longest run of high bits is 63.00 UI"):
        pick(write_waves(tmp_path / "waves.txt", {}, pattern))


def test_run_of_63_zeros_fails(tmp_path):
    pattern = (1, 2, 3, 4, 5, 6, 7, 8, 9, 73, 136, 137)
    with pytest.raises(bsrep_diode.BenchError, match="longest run of low bits is 63.00 UI"):
        pick(write_waves(tmp_path / "waves.txt", {}, pattern))


def test_seven_alternating_bits_fail(tmp_path):
    pattern = (1, 2, 3, 4, 5, 6, 7, 8, 72, 136, 137)
    with pytest.raises(bsrep_diode.BenchError, match="bit 8 of the input lasts 64.000 UI"):
        pick(write_waves(tmp_path / "waves.txt", {}, pattern))


# JUNCTIONS ON VBN

def test_junctions_of_the_extracted_cell():
    area, perimeter, count = bsrep_diode.junction(EXTRACTED.read_text(), "bsrep_1")
    assert count == 7
    assert area == pytest.approx(6 * 0.182 + 0.3705)
    assert perimeter == pytest.approx(6 * 1.58 + 3.17)


def test_junctions_over_continuation_lines_and_multiplier():
    area, perimeter, count = bsrep_diode.junction((CASES / "continued.spice").read_text(), "bsrep_1")
    assert (count, area, perimeter) == (2, pytest.approx(0.2 + 2 * 0.3), pytest.approx(1.6 + 2 * 2.0))


# KIT DIODE

def card():
    """Saturation currents, emission coefficient and temperature terms of the kit diode's model card."""
    text = (Path(pdk_root()) / DIODE_MODELS).read_text()
    block = re.search(rf"(?ms)^\.subckt\s+{bsrep_diode.DIODE}\s.*?^\.ends", text).group(0)
    assert re.search(r"(?m)^D\S*\s+a\s+c\s+\w+\s+area\s*=\s*\{area\}\s+pj\s*=\s*\{perim\}\s*$", block)
    assert not re.search(r"(?m)^\+\s*(ns|isr|ibeq)\s*=", block)
    values = {}
    for name in ("js", "jsw", "n", "eg", "xti", "tref"):
        values[name] = float(re.search(rf"(?m)^\+\s*{name}\s*=\s*([0-9.eE+-]+)\s*$", block).group(1))
    return values


def hand_current(values, temperature, forward, area, perimeter):
    """Is (exp(V / (n Vt)) - 1) with Is = js area + jsw perim, both taken from tref to the temperature.

    ngspice scales the sidewall part to temperature with the sidewall emission coefficient, which
    is 1 where the card gives none, while the forward slope of both parts uses n.
    """
    kelvin, nominal = temperature + KELVIN, values["tref"] + KELVIN
    thermal = BOLTZMANN * kelvin / CHARGE

    def scale(emission):
        return math.exp((kelvin / nominal - 1) * values["eg"] / (emission * thermal)
                        + values["xti"] / emission * math.log(kelvin / nominal))

    saturation = values["js"] * area * scale(values["n"]) + values["jsw"] * perimeter * scale(1.0)
    return saturation * (math.exp(forward / (values["n"] * thermal)) - 1)


def test_hand_check_of_the_diode_current(tmp_path):
    """The post script's ngspice run of sky130_fd_pr__diode_pw2nd_05v5 at tt, 25 C and 0.3 V forward,
    with the drawn area and perimeter of VBN, against the hand formula from the kit's model card.
    Leaving out the temperature scaling from tref = 30 C alone would miss by a factor of 1.8."""
    area, perimeter, _ = bsrep_diode.junction(EXTRACTED.read_text(), "bsrep_1")
    models = bsrep_diode.model_lines(run_deck(), "tt")
    simulated = bsrep_diode.diode_current(tmp_path, models, 25.0, -0.3, area, perimeter)
    expected = hand_current(card(), 25.0, 0.3, area, perimeter)
    assert simulated == pytest.approx(expected, rel=0.01)


def test_reverse_bias_reads_negative(tmp_path):
    models = bsrep_diode.model_lines(run_deck(), "tt")
    assert bsrep_diode.diode_current(tmp_path, models, 25.0, 0.2, 1.4625, 12.65) < 0


def test_model_lines_keep_models_only():
    models = bsrep_diode.model_lines(run_deck(), "tt")
    assert not any(re.match(r"\.(temp|param vdd)", line) for line in models)
    assert any("models_diodes.spice" in line for line in models)
    assert models[-1].startswith(".option")


def test_model_lines_of_another_process_fail():
    with pytest.raises(bsrep_diode.BenchError, match="no models of process ss"):
        bsrep_diode.model_lines(run_deck(), "ss")


def test_run_deck_without_cells_fails():
    with pytest.raises(bsrep_diode.BenchError, match="no .include cells.spice"):
        bsrep_diode.model_lines(run_deck().replace(".include cells.spice", ""), "tt")


# WHOLE SCRIPT

def both(folder, first=None, second=None):
    """Waveforms of both halves, with dips {time: volts} on VBN of each."""
    write_waves(folder / "diode_bsrep1.txt", first or {})
    write_waves(folder / "diode_bsrep4.txt", second or {})


def test_figures_of_a_run_folder(tmp_path):
    both(tmp_path, {5.3 * UI: -0.3}, {80.3 * UI: -0.25})
    values = figures(run(tmp_path))
    assert values["bsrep1_vbn_min_v"] == pytest.approx(-0.3)
    assert values["bsrep1_vbn_junction_area_um2"] == pytest.approx(1.4625)
    assert values["bsrep1_vbn_junction_perimeter_um"] == pytest.approx(12.65)
    expected = hand_current(card(), 25.0, 0.3, 1.4625, 12.65)
    assert values["bsrep1_diode_current_fa"] == pytest.approx(1e15 * expected, rel=0.01)
    assert values["bsrep4_vbn_min_v"] == pytest.approx(-0.25)
    assert values["bsrep4_vbn_junction_area_um2"] == pytest.approx(BSREP_4_AREA)
    assert values["bsrep4_vbn_junction_perimeter_um"] == pytest.approx(BSREP_4_PERIMETER)
    expected = hand_current(card(), 25.0, 0.25, BSREP_4_AREA, BSREP_4_PERIMETER)
    assert values["bsrep4_diode_current_fa"] == pytest.approx(1e15 * expected, rel=0.01)


def test_each_half_keeps_its_own_minimum(tmp_path):
    both(tmp_path, {5.3 * UI: -0.2}, {5.3 * UI: -0.4})
    values = figures(run(tmp_path))
    assert (values["bsrep1_vbn_min_v"], values["bsrep4_vbn_min_v"]) == pytest.approx((-0.2, -0.4))
    both(tmp_path, {5.3 * UI: -0.4}, {5.3 * UI: -0.2})
    values = figures(run(tmp_path))
    assert (values["bsrep1_vbn_min_v"], values["bsrep4_vbn_min_v"]) == pytest.approx((-0.4, -0.2))


@pytest.mark.parametrize("missing, cell", [("diode_bsrep1.txt", "bsrep_1"), ("diode_bsrep4.txt", "bsrep_4")])
def test_missing_waveform_fails(tmp_path, missing, cell):
    both(tmp_path)
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{cell}: " in result.stderr and f"{missing} is missing" in result.stderr
    assert "vbn_min_v" not in result.stdout


def test_missing_bsrep4_netlist_fails(tmp_path):
    both(tmp_path)
    result = run(tmp_path, second=None)
    assert result.returncode != 0
    assert "no complete subcircuit bsrep_4" in result.stderr


@pytest.mark.parametrize("case, message", [("garbled.txt", "not a number"), ("short_row.txt", "2 columns, expected 3")])
@pytest.mark.parametrize("half", ["diode_bsrep1.txt", "diode_bsrep4.txt"])
def test_garbled_waveform_fails(tmp_path, case, message, half):
    both(tmp_path)
    shutil.copy(CASES / case, tmp_path / half)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_waveform_without_vbn_fails(tmp_path):
    both(tmp_path)
    path = tmp_path / "diode_bsrep4.txt"
    path.write_text(path.read_text().replace("vbn", "vbp", 1))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no column vbn" in result.stderr


def test_missing_cells_fails(tmp_path):
    both(tmp_path)
    result = run(tmp_path, cells=None)
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr


@pytest.mark.parametrize("case, message", [("cells_no_vbn.spice", "no nfet source or drain of bsrep_1 lies on net vbn"),
                                           ("no_geometry.spice", "no as and ps")])
def test_netlist_without_junction_on_vbn_fails(tmp_path, case, message):
    both(tmp_path)
    result = run(tmp_path, cells=CASES / case)
    assert result.returncode != 0
    assert message in result.stderr


def test_temperature_unlike_the_run_fails(tmp_path):
    both(tmp_path)
    result = run(tmp_path, temperature="125")
    assert result.returncode != 0
    assert "run.sp runs at 25 C, SIGNOFF_TEMP is 125 C" in result.stderr
