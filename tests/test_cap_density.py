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
xcap_p2 sd_p2 g_p2 sd_p2 b_p2 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2 as=0.001 ad=0.001
xnw_area sub_area wp sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=0
xnw_edge sub_edge wp sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=100
"""

DIODE = """
.subckt  sky130_fd_pr__model__parasitic__diode_pd2nw a c mult=1
.model diodeint d
+ cj = {sw_nw_pw_cj*1e-12}
+ cjsw = {5.822e-010*1e-6*sw_func_nw_pw_cj}
+ cta = 0.00165
+ ctp = 0.0008
+ tref = 30
.ends sky130_fd_pr__model__parasitic__diode_pd2nw
"""

GLOBAL = "+ sw_func_nw_pw_cj = {sw_nw_pw_cj/9.000e-5}\n"

LIBRARY = """.lib tt
.param corner_factor=1
.endl tt
.lib ss
.param corner_factor=1
.endl ss
"""


# DECK AND MODEL READING

def test_geometry_read_from_deck():
    assert cap_density.read_geometry(DECK) == {
        "l1": ("nfet", 1.3, 1.0), "l2": ("nfet", 1.3, 2.0), "p2": ("pfet", 0.85, 2.0)}


def test_geometry_without_sizing_length_fails():
    with pytest.raises(cap_density.BenchError, match="no nfet capacitor with l=2"):
        cap_density.read_geometry(DECK.splitlines()[1])


def test_geometry_without_pfet_sizing_length_fails():
    deck = DECK.replace("w=0.85 l=2", "w=0.85 l=4")
    with pytest.raises(cap_density.BenchError, match="no pfet capacitor with l=2"):
        cap_density.read_geometry(deck)


def test_geometry_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no xcap_\\* nfet or pfet"):
        cap_density.read_geometry("title only\n.end\n")


def test_oxide_thickness_read():
    text = "\n.model nlowvt_model.1 nmos\n+ toxe = 4.148E-9\n.model nlowvt_model.2 nmos\n+ toxe = 4.148E-9\n"
    assert cap_density.read_oxide_thickness(text) == pytest.approx(4.148e-9)


def test_oxide_thickness_disagreeing_bins_fail():
    text = "\n.model nlowvt_model.1 nmos\n+ toxe = 4.148E-9\n.model nlowvt_model.2 nmos\n+ toxe = 4.2E-9\n"
    with pytest.raises(cap_density.BenchError, match="disagree"):
        cap_density.read_oxide_thickness(text)


def test_pfet_oxide_thickness_read_from_shared_line():
    text = "\n.model plowvt_model.1 pmos\n+ rgatemod = 0 epsrox = 3.9 toxe = 4.23E-9\n"
    assert cap_density.read_oxide_thickness(text, "plowvt_model") == pytest.approx(4.23e-9)


def test_oxide_thickness_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no nlowvt_model"):
        cap_density.read_oxide_thickness("\n.model other.1 nmos\n+ toxe = 4E-9\n")


def test_junction_read_from_deck():
    assert cap_density.read_junction(DECK) == {"area": 100.0, "perimeter": 100.0}


def test_junction_missing_edge_diode_fails():
    deck = "\n".join(line for line in DECK.splitlines() if not line.startswith("xnw_edge"))
    with pytest.raises(cap_density.BenchError, match="no xnw_edge"):
        cap_density.read_junction(deck)


def test_junction_unequal_areas_fail():
    with pytest.raises(cap_density.BenchError, match="the same area"):
        cap_density.read_junction(DECK.replace("area=100 perim=100", "area=101 perim=100"))


def test_junction_area_diode_with_perimeter_fails():
    with pytest.raises(cap_density.BenchError, match="perim=0"):
        cap_density.read_junction(DECK.replace("area=100 perim=0", "area=100 perim=1"))


def test_junction_model_read():
    model = cap_density.read_junction_model(DIODE, GLOBAL)
    assert model == {"cjsw": pytest.approx(5.822e-10), "cta": 0.00165, "ctp": 0.0008,
                     "norm": pytest.approx(9e-5)}


def test_junction_model_with_fixed_cj_fails():
    with pytest.raises(cap_density.BenchError, match="does not take cj"):
        cap_density.read_junction_model(DIODE.replace("{sw_nw_pw_cj*1e-12}", "{9e-5*1e-12}"), GLOBAL)


def test_junction_model_without_cjsw_fails():
    diode = "\n".join(line for line in DIODE.splitlines() if "cjsw" not in line)
    with pytest.raises(cap_density.BenchError, match="no cjsw"):
        cap_density.read_junction_model(diode, GLOBAL)


def test_junction_model_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no sky130_fd_pr__model__parasitic__diode_pd2nw"):
        cap_density.read_junction_model("* empty\n", GLOBAL)


def test_junction_norm_missing_fails():
    with pytest.raises(cap_density.BenchError, match="sw_func_nw_pw_cj"):
        cap_density.read_junction_model(DIODE, "+ other = 1\n")


def test_corner_factor_read():
    assert cap_density.read_corner_factor(LIBRARY, "ss") == 1.0


def test_corner_factor_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no .lib ff section"):
        cap_density.read_corner_factor(LIBRARY, "ff")


def test_well_cj_read():
    text = ".param sw_nw_pw_cj = {9e-05+corner_factor*1.2e-05} + process_mc_factor*MC_PR_SWITCH\n"
    assert cap_density.read_well_cj(text, 1.0) == pytest.approx(1.02e-4)


def test_well_cj_missing_fails():
    with pytest.raises(cap_density.BenchError, match="sw_nw_pw_cj"):
        cap_density.read_well_cj(".param sw_nw_pw_cj = 9e-5\n", 1.0)


def test_hand_junction_at_nominal_and_cold():
    model = cap_density.read_junction_model(DIODE, GLOBAL)
    nominal = cap_density.hand_junction(model, 1.02e-4, 27.0)
    assert nominal["area"] == pytest.approx(0.102)
    assert nominal["perimeter"] == pytest.approx(0.5822 * 1.02e-4 / 9e-5)
    cold = cap_density.hand_junction(model, 1.02e-4, -40.0)
    assert cold["area"] == pytest.approx(0.102 * (1 - 0.00165 * 67))
    assert cold["perimeter"] == pytest.approx(0.5822 * 1.02e-4 / 9e-5 * (1 - 0.0008 * 67))


def test_magic_well_read():
    text = "defaultareacap     nwell well dnwell dwell 120\n defaultareacap *poly active 106.13\n"
    assert cap_density.read_magic_well(text) == {"area": 120.0, "perimeter": 0.0}


def test_magic_well_missing_fails():
    with pytest.raises(cap_density.BenchError, match="no defaultareacap"):
        cap_density.read_magic_well("defaultareacap dnwell dwell 120\n")


def test_magic_well_variants_disagreeing_fail():
    text = "defaultareacap nwell well dnwell dwell 120\ndefaultareacap nwell well dnwell dwell 130\n"
    with pytest.raises(cap_density.BenchError, match="disagree"):
        cap_density.read_magic_well(text)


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


def test_junction_row_parsed():
    rows = cap_density.parse_rows("ROW junction ss/0.3 sd 1000 nw 7.7E-15 6.4E-14\n")
    assert rows[("junction", "ss/0.3", "sd", 1000.0, "nw")] == (7.7e-15, 6.4e-14)


def test_junction_row_with_three_values_fails():
    with pytest.raises(cap_density.BenchError, match="garbled"):
        cap_density.parse_rows("ROW junction ss/0.3 sd 1000 nw 7.7E-15 6.4E-14 1E-15\n")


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


def test_pfet_large_signal_divides_body_by_plate_swing():
    start, end = (0.0, 0.35), (0.35, 0.49)
    area = 1.7
    across = (0.35 - 0.49) - (0.0 - 0.35)
    charges = (0.5e-15 * across * area, 1.5e-15 * across * area, -2e-15 * across * area)
    result = cap_density.large_signal(charges, start, end, area, "pfet")
    assert result["plate"] == pytest.approx(0.5)
    assert result["body"] == pytest.approx(1.5)
    assert result["total"] == pytest.approx(2.0)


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


def test_largest_in_both_orders():
    low = {"island": 0.9, "name": "low"}
    high = {"island": 1.0, "name": "high"}
    assert cap_density.largest([low, high], "island")["name"] == "high"
    assert cap_density.largest([high, low], "island")["name"] == "high"


def test_largest_of_nothing_fails():
    with pytest.raises(cap_density.BenchError, match="largest island"):
        cap_density.largest([], "island")


def test_pfet_bias_states():
    assert cap_density.bias("pfet", "precharge", 0.35, None) == (0.0, 0.35)
    assert cap_density.bias("pfet", "cb1", 0.35, 0.4) == pytest.approx((0.35, 0.49))
    assert cap_density.bias("pfet", "cb2", 0.35, 0.4) == pytest.approx((-0.14, 0.0))


def test_unknown_kind_fails():
    with pytest.raises(cap_density.BenchError, match="unknown capacitor kind"):
        cap_density.bias("varactor", "precharge", 0.35, None)


def test_worst_case_of_nothing_fails():
    with pytest.raises(cap_density.BenchError, match="no large-signal results"):
        cap_density.worst_case([])


def linear_capacitor_rows(name, plate, gate_body, channel_body, device="l2"):
    rows = {}
    for point in range(cap_density.PATH_POINTS):
        tag = f"{name}#{point}"
        rows[("path", tag, "gate", 1000.0, device)] = (plate, gate_body, -(plate + gate_body))
        rows[("path", tag, "sd", 1000.0, device)] = (-(plate + channel_body), channel_body, plate)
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


@pytest.mark.parametrize("case, start, end", [
    ("cb1", (0.0, 0.35), (0.35, 0.49)),
    ("cb2", (0.0, 0.35), (-0.14, 0.0)),
])
def test_coupling_of_pfet_counts_channel_and_well(case, start, end):
    # A pfet with its well on the S/D plate is a two-terminal capacitor, so
    # the S/D and well parts together couple and nothing is left to body.
    channel, well = 0.5e-15, 1.5e-15
    rows = {}
    for point in range(cap_density.PATH_POINTS):
        rows[("path", f"x#{point}", "gate", 1000.0, "p2")] = (channel, well, -(channel + well))
        rows[("path", f"x#{point}", "sd", 1000.0, "p2")] = (-channel, -well, channel + well)
    across = (end[0] - end[1]) - (start[0] - start[1])
    charges = (channel * across, well * across, -(channel + well) * across)
    result = cap_density.coupling(rows, "x", "p2", case, charges, start, end, 1.0, "pfet")
    assert result["couple"] == pytest.approx(2.0)
    assert result["floating_body"] == pytest.approx(0.0, abs=1e-9)


def test_coupling_of_unknown_case_fails():
    with pytest.raises(cap_density.BenchError, match="no floating plate"):
        cap_density.coupling({}, "x", "p2", "precharge", (0.0, 0.0, 0.0), (0.0, 0.35), (0.35, 0.49), 1.0,
                             "pfet")


# WELL JUNCTION

def test_junction_split():
    junction = {"area": 100.0, "perimeter": 100.0}
    split = cap_density.junction_split((9e-15, 9e-15 + 58e-15), junction)
    assert split["area"] == pytest.approx(0.09)
    assert split["perimeter"] == pytest.approx(0.58)


def junction_rows(area_density, perimeter_density):
    """Rows of a linear junction, in fF/um2 and fF/um, for a 100 um2 and 100 um pair of diodes."""
    area = area_density * 1e-13
    edge = area + perimeter_density * 1e-13
    rows = {}
    for corner in cap_density.CORNERS:
        for well in cap_density.JUNCTION_BIASES:
            rows[("junction", f"{corner}/{well:g}", "sd", 1000.0, "nw")] = (area, edge)
        for vdd in cap_density.SUPPLIES:
            for boost in cap_density.BOOSTS:
                swing = boost * vdd
                for edge_time in (cap_density.EDGE, cap_density.EDGE * cap_density.SLOWDOWN):
                    rows[("junction", cap_density.key(corner, vdd, "cb1", boost), "charge",
                          cap_density.setting(edge_time), "nw")] = (area * swing, edge * swing)
    return rows


def test_junction_matching_hand_calculation_passes():
    model = {"cjsw": 5.822e-10, "cta": 0.0, "ctp": 0.0, "norm": 9e-5}
    well_cj = {"tt": 9e-5, "ss": 9e-5}
    result = cap_density.analyse_junction(junction_rows(0.09, 0.5822), {"area": 100.0, "perimeter": 100.0},
                                          model, well_cj)
    assert result["failures"] == []
    assert result["allowance"]["island"] == pytest.approx(0.09 + 2 * 0.5822 / cap_density.ISLAND_HEIGHT)


def test_junction_just_past_hand_calculation_fails():
    model = {"cjsw": 5.822e-10, "cta": 0.0, "ctp": 0.0, "norm": 9e-5}
    well_cj = {"tt": 9e-5, "ss": 9e-5}
    result = cap_density.analyse_junction(junction_rows(0.09 * 1.031, 0.5822),
                                          {"area": 100.0, "perimeter": 100.0}, model, well_cj)
    assert any("area at zero bias, tt" in failure for failure in result["failures"])
    assert not any("perimeter at zero bias" in failure for failure in result["failures"])


def test_junction_missing_bias_fails():
    rows = junction_rows(0.09, 0.5822)
    del rows[("junction", "ss/0.5", "sd", 1000.0, "nw")]
    model = {"cjsw": 5.822e-10, "cta": 0.0, "ctp": 0.0, "norm": 9e-5}
    with pytest.raises(cap_density.BenchError, match="missing result junction ss/0.5"):
        cap_density.analyse_junction(rows, {"area": 100.0, "perimeter": 100.0}, model,
                                     {"tt": 9e-5, "ss": 9e-5})
