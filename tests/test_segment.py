import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import segment_model
from spice_files import BenchError, subcircuit

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "segment"
BUILT = REPOSITORY / "build" / "segment"
NAMES = ("segment_500um", "segment_1000um")

TECH = """tech
  sky130A
end

drc
 width allm3,m3fill 300 "Metal3 width < %d (met3.1)"
 spacing allm3 allm3,obsm3,m3fill  300 touching_ok "Metal3 spacing < %d (met3.2)"
 width allm4,m4fill 300 "Metal4 width < %d (met4.1)"
end

extract
 style ngspice variants (),(hrhc)
 units microns
variants ()
 defaultsidewall    allm3 metal3     74.0	0.40
 defaultareacap     allm3 metal3 12.37
 defaultperimeter   allm3 metal3 40.99
 defaultoverlap     allm3 metal3 nwell,pwell well 12.37
variants (hrhc)
 defaultsidewall    allm3 metal3     60.6	0.30
 defaultareacap     allm3 metal3 16.3
 defaultperimeter   allm3 metal3 47.38
variants *
end
"""

RESISTORS = (".param sw_sky130_fd_pr__res_generic_m2_rs = {0.124+corner_factor*0.0}\n"
             ".param sw_sky130_fd_pr__res_generic_m3_rs = {0.046+corner_factor*0.0} + process_mc_factor\n")

KIT = {"width": 0.3, "space": 0.3, "sidewall": 74.0, "sidewall_offset": 0.4, "area": 12.37,
       "perimeter": 40.99, "sheet": 0.046}

HAND = {"resistance": 100.0, "shield": 1e-13, "substrate": 4e-15}


def built(name, suffix):
    path = BUILT / f"{name}{suffix}"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make segments")
    return path


def with_line(tmp_path, old, new, name="segment_100um.ext"):
    text = (CASES / "segment_100um_ext.txt").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# KIT VALUES

def test_tech_values_come_from_the_default_variant():
    assert segment_model.read_tech(TECH) == {
        "width": 0.3, "space": 0.3, "sidewall": 74.0, "sidewall_offset": 0.4, "area": 12.37,
        "perimeter": 40.99}


def test_tech_without_spacing_rule_fails():
    text = TECH.replace("(met3.2)", "(met3.9)")
    with pytest.raises(BenchError, match="lacks met3 space"):
        segment_model.read_tech(text)


def test_tech_with_two_nominal_sidewall_values_fails():
    text = TECH.replace("variants (hrhc)", "variants (),(hrhc)")
    with pytest.raises(BenchError, match="sidewall twice"):
        segment_model.read_tech(text)


def test_tech_with_garbled_value_fails():
    text = TECH.replace("metal3 12.37\n", "metal3 12.3x\n", 1)
    with pytest.raises(BenchError, match="not a number"):
        segment_model.read_tech(text)


def test_sheet_resistance_read():
    assert segment_model.read_sheet_resistance(RESISTORS) == 0.046


def test_sheet_resistance_missing_fails():
    with pytest.raises(BenchError, match="no sw_sky130_fd_pr__res_generic_m3_rs"):
        segment_model.read_sheet_resistance(RESISTORS.splitlines()[0])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        segment_model.read_kit(tmp_path / "nokit")


# EXTRACTION READING

def test_extraction_case_read():
    figures = segment_model.read_extraction(CASES / "segment_100um_ext.txt")
    assert figures["resistance"] == pytest.approx(16.0)
    assert figures["shields"] == {"SN": pytest.approx(10.6e-15), "SS": pytest.approx(10.5e-15)}
    assert figures["shield"] == pytest.approx(21.1e-15)
    assert figures["substrate"] == pytest.approx(0.8e-15)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        segment_model.read_extraction(tmp_path / "segment_500um.ext")


def test_garbled_extraction_fails():
    with pytest.raises(BenchError, match="unreadable cap record"):
        segment_model.read_extraction(CASES / "garbled_ext.txt")


def test_unexpected_record_fails(tmp_path):
    path = with_line(tmp_path, 'equiv "A" "B"', 'equiv "A" "B"\nfet nfet 0 0 1 1 1 4 "w_0_n120#" "A" 2 0')
    with pytest.raises(BenchError, match="unexpected record 'fet'"):
        segment_model.read_extraction(path)


def test_missing_shield_coupling_fails(tmp_path):
    path = with_line(tmp_path, 'cap "SS" "A" 10500.0\n', "")
    with pytest.raises(BenchError, match="no capacitance from the line to shield SS"):
        segment_model.read_extraction(path)


def test_coupling_to_a_stranger_fails(tmp_path):
    path = with_line(tmp_path, 'cap "A" "w_0_n120#" 30.0', 'cap "A" "X" 30.0')
    with pytest.raises(BenchError, match="couples to X"):
        segment_model.read_extraction(path)


def test_open_far_end_fails(tmp_path):
    path = with_line(tmp_path, 'equiv "A" "B"\n', "")
    with pytest.raises(BenchError, match="does not join B to A"):
        segment_model.read_extraction(path)


def test_segment_length_from_name():
    assert segment_model.segment_length("segment_500um") == 500.0
    with pytest.raises(BenchError, match="not a segment name"):
        segment_model.segment_length("segment_halfmm")


# HAND CALCULATION

def test_hand_figures_of_100um():
    hand = segment_model.hand_figures(100.0, KIT)
    assert hand["resistance"] == pytest.approx(0.046 * 100 / 0.3)
    assert hand["shield"] == pytest.approx(2 * 74.0 * 100 / 0.7 * 1e-18)
    reach = 0.6366 * math.atan(0.02 * 12.37 * 0.3)
    assert hand["substrate"] == pytest.approx((12.37 * 30 + 40.99 * 200 * reach + 40.99 * 0.6) * 1e-18)


@pytest.mark.parametrize("name", sorted(segment_model.TOLERANCES))
@pytest.mark.parametrize("sign", (1, -1))
def test_each_tolerance_holds_at_its_edge(name, sign):
    tolerance = segment_model.TOLERANCES[name]
    inside = dict(HAND, **{name: HAND[name] * (1 + sign * (tolerance - 0.001))})
    outside = dict(HAND, **{name: HAND[name] * (1 + sign * (tolerance + 0.001))})
    segment_model.compare(inside, HAND)
    with pytest.raises(BenchError, match=name):
        segment_model.compare(outside, HAND)


def test_every_figure_out_of_tolerance_is_named():
    extracted = {"resistance": 200.0, "shield": 0.5e-13, "substrate": 4e-15}
    with pytest.raises(BenchError, match="resistance.*shield"):
        segment_model.compare(extracted, HAND)


# MODEL

def test_model_sections_and_totals():
    figures = {"resistance": 80.0, "shield": 100e-15, "substrate": 10e-15}
    text = segment_model.model_text("segment_100um", figures, "segment_100um.ext")
    assert text.startswith("* segment_100um")
    assert "Generated by benches/segment_model.py" in text
    body = subcircuit(text, "segment_100um")
    resistors = [line.split() for line in body if line.startswith("R")]
    capacitors = [line.split() for line in body if line.startswith("C")]
    assert len(resistors) == 10
    assert len(capacitors) == 11
    assert sum(float(words[3]) for words in resistors) == pytest.approx(80.0)
    assert sum(float(words[3]) for words in capacitors) == pytest.approx(110e-15)
    assert all(words[2] == "VGND" for words in capacitors)


# BUILT SEGMENTS

@pytest.fixture(scope="module")
def kit():
    return segment_model.read_kit(segment_model.kit_root())


@pytest.mark.parametrize("name", NAMES)
def test_built_extraction_agrees_with_hand_calculation(name, kit):
    figures = segment_model.read_extraction(built(name, ".ext"))
    hand = segment_model.hand_figures(segment_model.segment_length(name), kit)
    segment_model.compare(figures, hand)


@pytest.mark.parametrize("name", NAMES)
def test_built_model_has_ten_sections_and_the_extracted_totals(name):
    figures = segment_model.read_extraction(built(name, ".ext"))
    text = built(name, ".spice").read_text()
    assert "Generated by benches/segment_model.py" in text.splitlines()[1]
    assert re.search(rf"^\.subckt {name} A B VGND$", text, re.M)
    body = subcircuit(text, name)
    resistors = [float(line.split()[3]) for line in body if line.startswith("R")]
    capacitors = [float(line.split()[3]) for line in body if line.startswith("C")]
    assert len(resistors) == segment_model.SECTIONS == 10
    assert len(capacitors) == 11
    assert sum(resistors) == pytest.approx(figures["resistance"], rel=1e-6)
    assert sum(capacitors) == pytest.approx(figures["shield"] + figures["substrate"], rel=1e-6)


@pytest.mark.parametrize("name", NAMES)
def test_built_model_simulates_to_its_totals(name, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    figures = segment_model.read_extraction(built(name, ".ext"))
    deck = tmp_path / "check.sp"
    deck.write_text(f"""segment model check
.include {built(name, '.spice')}
xdc a1 0 0 {name}
xac a2 b2 0 {name}
va1 a1 0 dc 1
va2 a2 0 dc 0 ac 1
.control
set num_threads=1
op
let resistance = -1 / i(va1)
print resistance
ac lin 1 1e3 1e3
let capacitance = -imag(i(va2)) / (2 * pi * 1e3)
print capacitance
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = dict(re.findall(r"^(resistance|capacitance) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and set(values) == {"resistance", "capacitance"}, run.stdout + run.stderr
    assert float(values["resistance"]) == pytest.approx(figures["resistance"], rel=1e-3)
    assert float(values["capacitance"]) == pytest.approx(figures["shield"] + figures["substrate"], rel=1e-3)
