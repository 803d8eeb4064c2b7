import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "cap_density.py"
specification = importlib.util.spec_from_file_location("cap_density", SOURCE)
cap_density = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cap_density)

DECK = """capacitor density
xcap_l1 sd_l1 g_l1 sd_l1 b_l1 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 as=0.001 ad=0.001
xcap_l2 sd_l2 g_l2 sd_l2 b_l2 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 as=0.001 ad=0.001
"""


# DECK AND MODEL READING

def test_geometry_read_from_deck():
    assert cap_density.read_geometry(DECK) == {"l1": (1.3, 1.0), "l2": (1.3, 2.0)}


def test_geometry_without_sizing_length_fails():
    with pytest.raises(cap_density.BenchError, match="no capacitor with l=2"):
        cap_density.read_geometry(DECK.splitlines()[1])


def test_geometry_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no xcap_l"):
        cap_density.read_geometry("title only\n.end\n")


def test_oxide_thickness_read():
    text = "\n.model nlowvt_model.1 nmos\n+ toxe = 4.148E-9\n.model nlowvt_model.2 nmos\n+ toxe = 4.148E-9\n"
    assert cap_density.read_oxide_thickness(text) == pytest.approx(4.148e-9)


def test_oxide_thickness_disagreeing_bins_fail():
    text = "\n.model nlowvt_model.1 nmos\n+ toxe = 4.148E-9\n.model nlowvt_model.2 nmos\n+ toxe = 4.2E-9\n"
    with pytest.raises(cap_density.BenchError, match="disagree"):
        cap_density.read_oxide_thickness(text)


def test_oxide_thickness_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no nlowvt_model"):
        cap_density.read_oxide_thickness("\n.model other.1 nmos\n+ toxe = 4E-9\n")


# RESULT PARSING

def test_rows_parsed():
    rows = cap_density.parse_rows("noise\nROW small tt/0.5/precharge/- gate 1000 l2 1E-14 2E-15 -1.2E-14\n")
    assert rows[("small", "tt/0.5/precharge/-", "gate", 1000.0, "l2")] == (1e-14, 2e-15, -1.2e-14)


def test_garbled_row_fails():
    with pytest.raises(cap_density.BenchError, match="garbled"):
        cap_density.parse_rows("ROW small tt/0.5/precharge/- gate 1000 l2 1E-14 $&c_b_l2 -1E-14\n")


def test_short_row_fails():
    with pytest.raises(cap_density.BenchError, match="garbled"):
        cap_density.parse_rows("ROW small tt/0.5/precharge/- gate 1000 l2 1E-14\n")


def test_non_finite_row_fails():
    with pytest.raises(cap_density.BenchError, match="non-finite"):
        cap_density.parse_rows("ROW small tt/0.5/precharge/- gate 1000 l2 nan 1E-15 1E-15\n")


def test_missing_result_fails():
    with pytest.raises(cap_density.BenchError, match="missing result"):
        cap_density.lookup({}, "large", "ss/0.35/cb1/0.4", "charge", 1e-5, "l2")


def test_lookup_matches_computed_setting():
    rows = cap_density.parse_rows("ROW large x charge 1e-05 l2 1 2 3\n")
    assert cap_density.lookup(rows, "large", "x", "charge", 1e-6 * 10, "l2") == (1.0, 2.0, 3.0)


# FIGURES

def test_large_signal_signs():
    start, end = (0.5, 0.0), (0.7, 0.5)
    area = 2.6
    result = cap_density.large_signal((-0.3e-15 * area, 0.2e-15 * area, 0.1e-15 * area), start, end, area)
    assert result["plate"] == pytest.approx(1.0)
    assert result["body"] == pytest.approx(1.0)
    assert result["closure"] == pytest.approx(0.0)


def test_zero_swing_fails():
    with pytest.raises(cap_density.BenchError, match="zero swing"):
        cap_density.large_signal((1e-15, 1e-15, -2e-15), (0.5, 0.0), (0.5, 0.0), 1.0)


# CHECKS

def test_agreement_just_inside_passes():
    assert cap_density.check_agreement("x", 1.0, 0.971) == []


def test_agreement_just_past_fails_in_both_orders():
    assert cap_density.check_agreement("x", 1.0, 0.969)
    assert cap_density.check_agreement("x", 0.969, 1.0)


def test_agreement_of_zeros_fails():
    with pytest.raises(cap_density.BenchError, match="both values are zero"):
        cap_density.check_agreement("x", 0.0, 0.0)


def test_oxide_ratio_limits():
    assert cap_density.check_oxide(0.71, 1.0) == []
    assert cap_density.check_oxide(1.39, 1.0) == []
    assert cap_density.check_oxide(0.69, 1.0)
    assert cap_density.check_oxide(1.41, 1.0)


def test_oxide_check_catches_factor_two():
    assert cap_density.check_oxide(2 * 7.66, 8.32)
    assert cap_density.check_oxide(7.66 / 2, 8.32)


def test_worst_case_in_both_orders():
    low = {"couple": 1.2, "name": "low"}
    high = {"couple": 1.3, "name": "high"}
    assert cap_density.worst_case([low, high])["name"] == "low"
    assert cap_density.worst_case([high, low])["name"] == "low"


def test_worst_case_of_nothing_fails():
    with pytest.raises(cap_density.BenchError, match="no large-signal results"):
        cap_density.worst_case([])


def linear_capacitor_rows(name, plate, gate_body, channel_body):
    rows = {}
    for point in range(cap_density.PATH_POINTS):
        tag = f"{name}#{point}"
        rows[("path", tag, "gate", 1000.0, "l2")] = (plate, gate_body, -(plate + gate_body))
        rows[("path", tag, "sd", 1000.0, "l2")] = (-(plate + channel_body), channel_body, plate)
    return rows


@pytest.mark.parametrize("case, start, end, floating_body", [
    ("cb1", (0.5, 0.0), (0.7, 0.5), 1e-15),
    ("cb2", (0.5, 0.0), (0.0, -0.2), 0.5e-15),
])
def test_coupling_of_linear_capacitors(case, start, end, floating_body):
    plate, gate_body, channel_body = 2e-15, 1e-15, 0.5e-15
    rows = linear_capacitor_rows("x", plate, gate_body, channel_body)
    gate_step, plate_step = end[0] - start[0], end[1] - start[1]
    plate_charge = plate * (gate_step - plate_step) - channel_body * plate_step
    body_charge = gate_body * gate_step + channel_body * plate_step
    charges = (plate_charge, body_charge, -(plate_charge + body_charge))
    result = cap_density.coupling(rows, "x", "l2", case, charges, start, end, 1.0)
    assert result["couple"] == pytest.approx(2.0)
    assert result["floating_body"] == pytest.approx(floating_body * 1e15)


def test_coupling_with_missing_path_point_fails():
    rows = linear_capacitor_rows("x", 2e-15, 1e-15, 0.5e-15)
    del rows[("path", "x#7", "sd", 1000.0, "l2")]
    with pytest.raises(cap_density.BenchError, match="missing result path x#7"):
        cap_density.coupling(rows, "x", "l2", "cb1", (0.0, 0.0, 0.0), (0.5, 0.0), (0.7, 0.5), 1.0)
