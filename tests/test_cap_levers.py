from pathlib import Path

import pytest

import cap_levers
from cap_levers import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "cap_levers"

LAYOUT = """namespace eval ursa {
    variable contact 0.17
    variable contact_diff 0.06
    variable contact_diff_end 0.06
    variable contact_gate 0.055
    variable li_end 0.08
}
"""

WELLS = """* drawn area: VA 130.911 um2, VBP 4.472 um2
Xsidewall_va VGND VA sky130_fd_pr__model__parasitic__diode_pd2nw area=0.001 perim=264.540
"""

DECK = """levers
xcap_island sd_island g_island sd_island b_island sky130_fd_pr__pfet_01v8_lvt w=0.64 l=2 as=0.001 ad=0.001
xcap_well sd_well g_well sd_well b_well sky130_fd_pr__pfet_01v8_lvt w=0.52 l=2 as=0.0728 ad=0.0728
"""

TECH = """
 defaultsidewall    allli locali 25.5	0.14
 defaultareacap     allli locali 36.99
 defaultoverlap     allli locali allpolynonres active 94.16
 defaultsidewall    allm1 metal1 44	0.25
 defaultareacap     allm1 metal1 25.78
 defaultoverlap     allm1 metal1 allpolynonres active 44.81
 defaultsidewall    allm2 metal2      50	0.3
 defaultareacap     allm2 metal2 17.5
 defaultoverlap     allm2 metal2 allpolynonres active 24.50
 defaultsidewall    allm2 metal2      37.61	0.14
"""


@pytest.fixture
def rules():
    return cap_levers.read_rules()


@pytest.fixture
def template(rules):
    return cap_levers.Template(rules, cap_levers.read_layout_constants(LAYOUT))


# ISLAND GEOMETRY

def test_island_band_from_rules(template):
    assert template.island_height == pytest.approx(1.005)
    assert template.finger_width == pytest.approx(0.645)
    assert template.well_top - template.well_bottom == pytest.approx(0.52)


def test_island_model_matches_drawn_bsrep_1(template):
    two = cap_levers.one_island(template, 27, 2.0, 10)["two"]
    drawn = cap_levers.read_drawn_wells(WELLS)
    assert two["area"] == pytest.approx(drawn["area"], abs=1e-3)
    assert two["perimeter"] == pytest.approx(drawn["perimeter"], abs=1e-3)


def test_one_island_saves_ends_and_one_tap(template):
    saving = cap_levers.one_island(template, 27, 2.0, 10)
    assert saving["width_saved"] == pytest.approx(0.54)
    assert saving["perimeter_saved"] == pytest.approx(2 * 1.005 + 2 * 0.54)


def test_one_island_saves_a_group_when_the_fingers_regroup(template):
    # 2 x 81 fingers need 18 groups apart and 17 together
    assert cap_levers.one_island(template, 81, 2.0, 10)["width_saved"] == pytest.approx(0.54 + 1.01)


def test_island_without_fingers_fails(template):
    with pytest.raises(BenchError, match="needs fingers"):
        template.island_width(0, 2.0, 10)


def test_island_band_too_short_fails(rules):
    rules["nwell"]["overhang"] = 1.2
    with pytest.raises(BenchError, match="holds no finger"):
        cap_levers.Template(rules, cap_levers.read_layout_constants(LAYOUT))


def test_layout_constant_missing_fails():
    with pytest.raises(BenchError, match="no contact_gate"):
        cap_levers.read_layout_constants(LAYOUT.replace("contact_gate", "gate_gap"))


def test_drawn_wells_without_sidewall_fail():
    with pytest.raises(BenchError, match="no VA area or VA sidewall"):
        cap_levers.read_drawn_wells(WELLS.splitlines()[0])


def test_devices_read_from_deck():
    assert cap_levers.read_devices(DECK) == {"island": (0.64, 2.0), "well": (0.52, 2.0)}


def test_devices_missing_well_form_fails():
    with pytest.raises(BenchError, match="no xcap_well"):
        cap_levers.read_devices(DECK.splitlines()[1])


# VA JUNCTION

def test_graded_charge_worked_example():
    # 1 x 1 / 0.5 x (sqrt(4) - 1) / 3
    assert cap_levers.graded_charge(1.0, 1.0, 0.5, 3.0) == pytest.approx(2.0 / 3.0)


def test_graded_charge_tends_to_zero_bias_value():
    assert cap_levers.graded_charge(0.58, 0.53, 0.24, 1e-6) == pytest.approx(0.58, rel=1e-5)


def test_graded_charge_without_swing_fails():
    with pytest.raises(BenchError, match="positive reverse bias"):
        cap_levers.graded_charge(0.58, 0.53, 0.24, 0.0)


def junction_rows(area, edge, slow_factor=1.0):
    rows = {}
    for corner in cap_levers.CORNERS:
        for vdd in cap_levers.SUPPLIES:
            name = cap_levers.cap_density.key(corner, vdd, "cb2", cap_levers.BOOSTS[0])
            for edge_time, factor in ((cap_levers.EDGE, 1.0), (cap_levers.EDGE * cap_levers.SLOWDOWN, slow_factor)):
                # VA falls by vdd, so the charges read negative
                values = (-area * 100 * vdd * 1e-15 * factor, -(area * 100 + edge * 100) * vdd * 1e-15 * factor)
                rows[("junction", name, "charge", float(f"{edge_time:g}"), "nw")] = values
    return rows


def junction_hand(area, edge):
    return {(corner, vdd): {"area": area, "perimeter": edge}
            for corner in cap_levers.CORNERS for vdd in cap_levers.SUPPLIES}


def test_junction_matches_its_formula():
    result = cap_levers.analyse_junction(junction_rows(0.08, 0.59), {"area": 100.0, "perimeter": 100.0},
                                         junction_hand(0.08, 0.59))
    assert result["failures"] == []
    assert result["worst"]["perimeter"] == pytest.approx(0.59)


def test_junction_just_past_the_formula_fails():
    result = cap_levers.analyse_junction(junction_rows(0.08, 0.59), {"area": 100.0, "perimeter": 100.0},
                                         junction_hand(0.08, 0.59 * 1.032))
    assert any("against the graded formula" in failure for failure in result["failures"])


def test_junction_just_inside_the_formula_passes():
    result = cap_levers.analyse_junction(junction_rows(0.08, 0.59), {"area": 100.0, "perimeter": 100.0},
                                         junction_hand(0.08, 0.59 * 1.028))
    assert result["failures"] == []


def test_junction_slow_edge_disagreeing_fails():
    result = cap_levers.analyse_junction(junction_rows(0.08, 0.59, slow_factor=1.05),
                                         {"area": 100.0, "perimeter": 100.0}, junction_hand(0.08, 0.59))
    assert any("10x slower" in failure for failure in result["failures"])


def test_junction_missing_row_fails():
    rows = junction_rows(0.08, 0.59)
    rows.pop(next(iter(rows)))
    with pytest.raises(BenchError, match="missing result"):
        cap_levers.analyse_junction(rows, {"area": 100.0, "perimeter": 100.0}, junction_hand(0.08, 0.59))


# CB2 FORMS
# Ideal linear capacitors: couple between gate and S/D, gate_body from gate to body and
# plate_body from S/D to body. Terminal currents read positive when they leave the device.

def linear_rows(couple, gate_body, plate_body, slow_factor=1.0):
    rows = {}
    devices = {"island": (couple, 0.0, 0.0), "well": (couple, gate_body, plate_body)}
    for corner in cap_levers.CORNERS:
        for vdd in cap_levers.SUPPLIES:
            cases = [(cap_levers.cap_density.key(corner, vdd, "precharge", None), None)]
            cases += [(cap_levers.cap_density.key(corner, vdd, "cb2", boost), boost) for boost in cap_levers.BOOSTS]
            for name, boost in cases:
                tags = [("small", name)]
                if boost is not None:
                    tags += [("path", f"{name}#{point}") for point in range(cap_levers.PATH_POINTS)]
                for kind, tag in tags:
                    for device, (cc, cgb, csb) in devices.items():
                        rows[(kind, tag, "gate", cap_levers.FREQUENCY, device)] = (cc, cgb, -(cc + cgb))
                        rows[(kind, tag, "sd", cap_levers.FREQUENCY, device)] = (-(cc + csb), csb, cc)
                if boost is None:
                    continue
                start, end = cap_levers.states(vdd, None), cap_levers.states(vdd, boost)
                gate_step, plate_step = end[0] - start[0], end[1] - start[1]
                for device, (cc, cgb, csb) in devices.items():
                    charges = (-(cc * (plate_step - gate_step) + csb * plate_step),
                               cgb * gate_step + csb * plate_step,
                               -(cc * (gate_step - plate_step) + cgb * gate_step))
                    rows[("large", name, "charge", float(f"{cap_levers.EDGE:g}"), device)] = charges
                    rows[("large", name, "charge", float(f"{cap_levers.EDGE * cap_levers.SLOWDOWN:g}"), device)] = \
                        tuple(value * slow_factor for value in charges)
    return rows


DEVICES = {"island": (0.5, 2.0), "well": (0.5, 2.0)}


def test_linear_capacitors_split_into_coupling_body_and_load():
    result = cap_levers.analyse_well(linear_rows(2e-15, 1e-15, 0.5e-15), DEVICES)
    assert result["failures"] == []
    for record in result["large_signal"]:
        if record["device"] == "well":
            assert record["couple"] == pytest.approx(2.0)
            assert record["gate_body"] == pytest.approx(1.0)
            assert record["plate_load"] == pytest.approx(0.5)
        else:
            assert record["couple"] == pytest.approx(2.0)
            assert record["gate_body"] == pytest.approx(0.0, abs=1e-9)


def test_linear_capacitors_small_signal():
    result = cap_levers.analyse_well(linear_rows(2e-15, 1e-15, 0.5e-15), DEVICES)
    well = [record for record in result["small_signal"] if record["device"] == "well"][0]
    assert (well["couple"], well["gate_body"], well["plate_body"]) == pytest.approx((2.0, 1.0, 0.5))


def test_slow_edge_disagreeing_fails():
    result = cap_levers.analyse_well(linear_rows(2e-15, 1e-15, 0.5e-15, slow_factor=1.04), DEVICES)
    assert any("10x slower" in failure for failure in result["failures"])


def test_missing_path_point_fails():
    rows = linear_rows(2e-15, 1e-15, 0.5e-15)
    rows = {index: value for index, value in rows.items() if not index[1].endswith("#7")}
    with pytest.raises(BenchError, match="missing result"):
        cap_levers.analyse_well(rows, DEVICES)


def test_worst_eta_is_the_least_in_either_order():
    weak = {"device": "well", "couple": 0.03, "gate_body": 1.9}
    strong = {"device": "well", "couple": 0.8, "gate_body": 1.4}
    assert cap_levers.worst_eta([weak, strong], "well") is weak
    assert cap_levers.worst_eta([strong, weak], "well") is weak


def test_worst_eta_without_records_fails():
    with pytest.raises(BenchError, match="no large-signal results for well"):
        cap_levers.worst_eta([{"device": "island", "couple": 2.0, "gate_body": 0.0}], "well")


# FINGER CAPACITORS

def test_extracted_comb_read_and_nets_joined():
    pairs = cap_levers.read_extracted(CASES / "comb.spice")
    assert pairs[("A", "B")] == pytest.approx(10.4136 + 1.01311 + 500.0)
    assert pairs[("A", "P")] == pytest.approx(0.41133)
    assert pairs[("B", "substrate")] == pytest.approx(0.31834)
    assert ("A", "A") not in pairs


def test_extracted_unknown_node_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C0 A0 X 1f\n")
    with pytest.raises(BenchError, match="unexpected node 'X'"):
        cap_levers.read_extracted(path)


def test_extracted_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C0 A0 B0 1.2q\n")
    with pytest.raises(BenchError, match="unreadable value"):
        cap_levers.read_extracted(path)


def test_extracted_device_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("M0 A0 B0 VSUBS VSUBS nfet\n")
    with pytest.raises(BenchError, match="not a two-node capacitor"):
        cap_levers.read_extracted(path)


def test_extracted_without_coupling_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C0 A0 VSUBS 1f\n")
    with pytest.raises(BenchError, match="no capacitance between A and B"):
        cap_levers.read_extracted(path)


def test_extracted_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        cap_levers.read_extracted(tmp_path / "none.spice")


def test_mixed_difference_keeps_the_inner_part():
    # 0.1 fF per pair and um, plus spine, end and outer-finger terms that cancel
    values = {(pairs, length): {("A", "B"): 0.1 * pairs * length + 0.3 * pairs + 0.2 * length + 1.0}
              for pairs in cap_levers.PAIRS for length in cap_levers.FINGER_LENGTHS}
    assert cap_levers.mixed_difference(values, ("A", "B")) == pytest.approx(0.1)


def test_sidewall_rule_worked_example():
    # 44 / (0.14 + 0.25) aF/um for each gap, one gap per 0.28 um
    assert cap_levers.hand_sidewall((44.0, 0.25), 0.14, 0.14) == pytest.approx(0.40293, rel=1e-4)


def test_sidewall_rules_keep_the_nominal_first():
    rules = cap_levers.read_sidewall_rules(TECH)
    assert rules["met2"] == [(50.0, 0.3), (37.61, 0.14)]


def test_sidewall_rule_missing_fails():
    with pytest.raises(BenchError, match="metal1 no sidewall"):
        cap_levers.read_sidewall_rules(TECH.replace("allm1 metal1 44", "allm1 metal1"))


def test_area_rule_missing_fails():
    with pytest.raises(BenchError, match="metal2 no area capacitance"):
        cap_levers.read_area_rules(TECH.replace("allm2 metal2 allpolynonres", "allm2 metal2 other"))


def comb_values(rules, scale, below):
    extracted = {}
    for case, layers in cap_levers.FINGER_CASES.items():
        width, space = cap_levers.finger_rules(rules, layers)
        pitch = width + space
        coupling = scale * cap_levers.hand_sidewall({"li1": (25.5, 0.14), "met1": (44.0, 0.25),
                                                     "met2": (50.0, 0.3)}[layers[0]], width, space)
        area = {"li1": 36.99, "met1": 25.78, "met2": 17.5}[layers[0]] * width / pitch * 1e-3
        for plate in cap_levers.PLATES:
            for pairs in cap_levers.PAIRS:
                for length in cap_levers.FINGER_LENGTHS:
                    inner = 2 * pitch * pairs * length
                    values = {("A", "B"): coupling * inner + 1.0, ("A", "substrate"): below * area * inner,
                              ("B", "substrate"): below * area * inner}
                    if plate == "poly":
                        values[("A", "P")] = values[("B", "P")] = values[("A", "substrate")]
                    extracted[cap_levers.structure_name(case, plate, pairs, length)] = values
    return extracted


def test_fingers_at_their_rules_pass(rules):
    area = {layer: {"field": value, "poly": value} for layer, value in
            (("li1", 36.99), ("met1", 25.78), ("met2", 17.5))}
    result = cap_levers.analyse_fingers(comb_values(rules, 1.0, 1.1), rules, cap_levers.read_sidewall_rules(TECH),
                                        area)
    assert result["failures"] == []
    met2 = [record for record in result["table"] if record["case"] == "met2" and record["plate"] == "field"][0]
    assert met2["couple"] == pytest.approx(0.4058, rel=1e-3)
    assert met2["variants"] == pytest.approx((0.4058, 37.61 / 0.28 / 0.28 * 1e-3), rel=1e-3)


def test_fingers_just_past_the_sidewall_rule_fail(rules):
    area = {layer: {"field": value, "poly": value} for layer, value in
            (("li1", 36.99), ("met1", 25.78), ("met2", 17.5))}
    result = cap_levers.analyse_fingers(comb_values(rules, 1.12, 1.1), rules, cap_levers.read_sidewall_rules(TECH),
                                        area)
    assert any("against the sidewall rule" in failure for failure in result["failures"])


def test_plate_twice_its_area_part_fails(rules):
    area = {layer: {"field": value, "poly": value} for layer, value in
            (("li1", 36.99), ("met1", 25.78), ("met2", 17.5))}
    result = cap_levers.analyse_fingers(comb_values(rules, 1.0, 2.0), rules, cap_levers.read_sidewall_rules(TECH),
                                        area)
    assert any("against its area part" in failure for failure in result["failures"])


def test_structure_list_for_magic(rules):
    text = cap_levers.tcl_list(cap_levers.finger_structures(rules))
    assert "{met1_met2_poly_20_10 {metal1 metal2} 0.14 0.14 20 10 {poly}}" in text
    assert "{li1_field_10_5 {locali} 0.17 0.17 10 5 {}}" in text


def test_rule_table_without_a_rule_fails(rules):
    del rules["kit"]["diff_space"]
    with pytest.raises(BenchError, match="gives no diff_space"):
        cap_levers.Template(rules, cap_levers.read_layout_constants(LAYOUT))
