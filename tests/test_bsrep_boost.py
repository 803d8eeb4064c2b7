import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

import bsrep_boost as boost  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bsrep_boost"


def write(path, text):
    path.write_text(text)
    return path


# CHARGE BALANCE
def test_prediction_by_hand():
    start = {"va": 0.0, "vbp": 0.5, "g": -0.2}
    capacitances = {("vbp", "cb"): 100e-15, ("vbp", "rest"): 20e-15, ("g", "rest"): 30e-15}
    # (100 (0.5 - 0 + 0.5) + 20 0.5 + 30 (-0.2)) / 150
    assert boost.predict(start, 0.5, capacitances) == pytest.approx(104 / 150, rel=1e-12)


def test_prediction_of_a_falling_plate_by_hand():
    start = {"va": 0.5, "vbn": 0.0, "g": 0.75}
    capacitances = {("vbn", "cb"): 100e-15, ("vbn", "rest"): 40e-15, ("g", "rest"): 20e-15}
    # (100 (0 - 0.5 + 0) + 40 0 + 20 0.75) / 160
    assert boost.predict(start, 0.0, capacitances) == pytest.approx(-35 / 160, rel=1e-12)


def test_prediction_needs_capacitance():
    with pytest.raises(boost.BoostError, match="no capacitance"):
        boost.predict({"va": 0, "vbp": 0.5, "g": 0}, 0.5, {})


def test_steady_levels_meet_the_plan_formula():
    # With all of Cp on G, s = (2 eta - 1) / (2 - eta): eta = 0.75 gives s = 0.4.
    side = {"cb": 75e-15, "rail": 0.0, "g": 25e-15}
    high, low = boost.steady_levels(side, side, 0.5)
    assert high == pytest.approx(1.4 * 0.5, rel=1e-9)
    assert low == pytest.approx(-0.4 * 0.5, rel=1e-9)


def test_steady_levels_with_rail_capacitance_by_hand():
    upper = {"cb": 100e-15, "rail": 20e-15, "g": 30e-15}
    lower = {"cb": 100e-15, "rail": 40e-15, "g": 30e-15}
    high, low = boost.steady_levels(upper, lower, 0.5)
    # Both balances hold at the solution.
    assert high * 150 == pytest.approx((2 * 100 + 20) * 0.5 + 30 * low, rel=1e-9)
    assert low * 170 == pytest.approx(-100 * 0.5 + 30 * high, rel=1e-9)


def test_error_is_a_share_of_the_boost():
    assert boost.error_pct(0.74, 0.76, 0.5) == pytest.approx(100 * 0.02 / 0.26)
    assert boost.error_pct(-0.19, -0.2, 0.0) == pytest.approx(5.0)


def test_error_just_past_five_percent():
    assert boost.error_pct(-0.18999, -0.2, 0.0) > 5


def test_error_without_boost_fails():
    with pytest.raises(boost.BoostError, match="no boost"):
        boost.error_pct(0.5, 0.5, 0.5)


def test_worst_side_in_both_orders():
    assert boost.worst_error({"upper": {"error": 3.0}, "lower": {"error": 7.0}}) == 7.0
    assert boost.worst_error({"upper": {"error": 7.0}, "lower": {"error": 3.0}}) == 7.0
    with pytest.raises(boost.BoostError):
        boost.worst_error({})


# IDEAL CAPACITORS
# The figures of the upper edge at tt, 25 C, 0.5 V: CB 104.27 fF, 16.24 fF more on VBP and
# 23.98 fF on G, with G entering at -0.2106 V (signoff sim signoff/ursa_sc.toml bsrep_boost).
MEASURED = dict(cb=104.27e-15, rail=16.24e-15, g=23.98e-15, g_start=-0.2106, vdd=0.5)

IDEAL = """ideal charge sharing of the upper boost
.option reltol=1e-6 abstol=1e-18
Va va 0 pwl(0 0 10n 0 20n {vdd})
Cb va vbp {cb}
Crail vbp 0 {rail}
Cg g 0 {g}
Vjoin join 0 pwl(0 0 5n 0 6n 1)
S1 vbp g join 0 switch
.model switch sw vt=0.5 ron=1 roff=1e18
.ic v(vbp)={vdd} v(g)={g_start} v(va)=0
.control
tran 0.1n 40n uic
meas tran g_end find v(g) at=40n
.endc
.end
"""


def ideal_level(tmp_path, **values):
    deck = write(tmp_path / "ideal.sp", IDEAL.format(**values))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return boost.parse_figures(result.stdout, ["g_end"])["g_end"]


def test_prediction_against_an_ideal_run(tmp_path):
    simulated = ideal_level(tmp_path, **MEASURED)
    start = {"va": 0.0, "vbp": MEASURED["vdd"], "g": MEASURED["g_start"]}
    capacitances = {("vbp", "cb"): MEASURED["cb"], ("vbp", "rest"): MEASURED["rail"],
                    ("g", "rest"): MEASURED["g"]}
    predicted = boost.predict(start, MEASURED["vdd"], capacitances)
    assert predicted == pytest.approx(simulated, rel=1e-3)
    # Twice the capacitance on G moves the level by far more than the tolerance.
    doubled = dict(capacitances)
    doubled[("g", "rest")] = 2 * MEASURED["g"]
    assert abs(boost.predict(start, MEASURED["vdd"], doubled) - simulated) > 30e-3 * abs(simulated)


# REPLAY
NETLIST = """* ideal elements in place of bsrep_1
.subckt bsrep_1 A VGND VPWR X
Cb va vbp 100f
Crail vbp VGND 20f
Rleak vbp VGND 1meg
Cg g VGND 30f
Cga g va 5f
Rjoin g vbp 1k
Cother vbn VGND 50f
.ends
"""


def ramp(t0, t1, v0, v1, points=200):
    times = [t0 + (t1 - t0) * index / (points - 1) for index in range(points)]
    return times, [v0 + (v1 - v0) * index / (points - 1) for index in range(points)]


def test_replay_separates_stored_and_conducted_charge(tmp_path):
    netlist = write(tmp_path / "cells.spice", NETLIST)
    ports, elements = boost.read_netlist(netlist, "bsrep_1")
    assert ports == ["A", "VGND", "VPWR", "X"]
    drives = {"VGND": (None, None), "va": ramp(0, 1e-6, 0.0, 0.5), "vbp": ramp(0, 1e-6, 0.5, 0.8),
              "g": ramp(0, 1e-6, -0.2, 0.8)}
    deck, meters = boost.replay_deck("* no models", elements, {"vbp", "g"}, drives, (0, 1e-6), "replay test")
    assert meters == [("g", "cb"), ("g", "rest"), ("vbp", "cb"), ("vbp", "rest")]
    output = boost.run_ngspice(deck, tmp_path, "replay")
    charge = boost.charges(output, meters)
    # stored charge is C times the swing across each element
    assert charge[("vbp", "cb")]["stored"] == pytest.approx(100e-15 * (0.3 - 0.5), rel=1e-3)
    assert charge[("g", "cb")]["stored"] == pytest.approx(5e-15 * (1.0 - 0.5), rel=1e-3)
    # Rjoin carries the same current out of one joined net and into the other
    rest = charge[("vbp", "rest")]["stored"] + charge[("g", "rest")]["stored"]
    assert rest == pytest.approx(20e-15 * 0.3 + 30e-15 * 1.0, rel=1e-3)
    # Rleak conducts the mean of the ramp for 1 us
    conducted = charge[("vbp", "rest")]["conducted"] + charge[("g", "rest")]["conducted"]
    assert conducted == pytest.approx(0.65 / 1e6 * 1e-6, rel=1e-3)


def test_replay_needs_every_net(tmp_path):
    ports, elements = boost.read_netlist(write(tmp_path / "cells.spice", NETLIST), "bsrep_1")
    drives = {"VGND": (None, None), "va": ramp(0, 1e-6, 0, 0.5), "vbp": ramp(0, 1e-6, 0.5, 0.8)}
    with pytest.raises(boost.BoostError, match="net g"):
        boost.replay_deck("* no models", elements, {"vbp", "g"}, drives, (0, 1e-6), "replay test")


def test_a_node_without_plate_coupling_fails():
    elements = [("C1", ["vbp", "VGND"], "1f", []), ("C2", ["g", "VGND"], "1f", [])]
    with pytest.raises(boost.BoostError, match="no element couples"):
        boost.group_elements(elements, {"vbp", "g"})


def test_ngspice_failure_is_an_error(tmp_path):
    with pytest.raises(boost.BoostError, match="ngspice"):
        boost.run_ngspice("broken deck\nX1 a 0 nosuch\n.control\ntran 1n 1u\n.endc\n.end\n", tmp_path, "broken")


def test_missing_charge_in_the_output_fails():
    with pytest.raises(boost.BoostError, match="lacks q_g_cb_fwd"):
        boost.charges("q_g_cb_bwd = 1e-15\n", [("g", "cb")])


# NETLIST
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(boost.BoostError, match="no netlist"):
        boost.read_netlist(tmp_path / "cells.spice", "bsrep_1")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(boost.BoostError, match="no subcircuit bsrep_1"):
        boost.read_netlist(write(tmp_path / "cells.spice", ".subckt other a b\nC1 a b 1f\n.ends\n"), "bsrep_1")


def test_unknown_element_fails(tmp_path):
    text = ".subckt bsrep_1 A VGND VPWR X\nL1 A X 1n\n.ends\n"
    with pytest.raises(boost.BoostError, match="not handled"):
        boost.read_netlist(write(tmp_path / "cells.spice", text), "bsrep_1")


def test_continuation_lines_are_joined(tmp_path):
    text = ".subckt bsrep_1 A VGND VPWR X\nX1 va vbp va va\n+ sky130_fd_pr__pfet_01v8_lvt w=0.64 l=2\n.ends\n"
    ports, elements = boost.read_netlist(write(tmp_path / "cells.spice", text), "bsrep_1")
    assert elements == [("X1", ["va", "vbp", "va", "va"], "sky130_fd_pr__pfet_01v8_lvt", ["w=0.64", "l=2"])]


# WAVEFORM
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(boost.BoostError, match="no waveform"):
        boost.read_wave(tmp_path / "wave.txt")


def test_garbled_waveform_fails():
    with pytest.raises(boost.BoostError, match="unparsed line"):
        boost.read_wave(CASES / "garbled_wave.txt")


def test_short_row_fails():
    with pytest.raises(boost.BoostError, match="fields"):
        boost.read_wave(CASES / "short_row_wave.txt")


def test_waveform_without_header_fails(tmp_path):
    with pytest.raises(boost.BoostError, match="header"):
        boost.read_wave(write(tmp_path / "wave.txt", "0 0 0\n1 1 1\n2 2 2\n"))


def test_time_must_increase(tmp_path):
    with pytest.raises(boost.BoostError, match="does not increase"):
        boost.read_wave(write(tmp_path / "wave.txt", "time v(a)\n0 0\n2 1\n1 0\n"))


def test_crossing_and_its_absence(tmp_path):
    wave = boost.read_wave(write(tmp_path / "wave.txt", "time v(a)\n0 0\n1 1\n2 1\n3 0\n"))
    assert boost.crossing(wave, "v(a)", 0.25, 1, 0, 3) == pytest.approx(0.25)
    assert boost.crossing(wave, "v(a)", 0.25, -1, 0, 3) == pytest.approx(2.75)
    with pytest.raises(boost.BoostError, match="does not cross"):
        boost.crossing(wave, "v(a)", 0.25, 1, 1, 3)
    with pytest.raises(boost.BoostError, match="outside the run"):
        boost.value_at(wave, "v(a)", 4)


# PATTERN AND PROBE
def source_wave(ui, shift=0.0):
    """The source's waveform of the deck's bits, with every edge shifted by shift."""
    times, values = [0.0], [0.0]
    for index in range(1, len(boost.BITS)):
        if boost.BITS[index] != boost.BITS[index - 1]:
            level = 0.5 if boost.BITS[index] == "1" else 0.0
            times += [index * ui + shift, index * ui + shift + 1e-9]
            values += [values[-1], level]
    times.append(len(boost.BITS) * ui)
    values.append(values[-1])
    return {"time": times, "source": values}


def test_bit_time_and_source_check():
    wave = source_wave(1e-6)
    assert boost.bit_time(wave, boost.BITS, 0.5) == pytest.approx(1e-6, rel=1e-6)
    boost.check_source(wave, boost.BITS, 1e-6, 0.5)


def test_source_off_the_bits_fails():
    wave = source_wave(1e-6, shift=0.05e-6)
    with pytest.raises(boost.BoostError, match="does not follow"):
        boost.check_source(wave, boost.BITS, 1e-6, 0.5)


def test_source_with_an_edge_missing_fails():
    wave = source_wave(1e-6)
    with pytest.raises(boost.BoostError, match="rises"):
        boost.bit_time(wave, boost.BITS.replace("0101010101", "0001010101", 1), 0.5)


def test_probe_just_inside_and_just_past_the_bit():
    edge = {"start": 0.0, "a": 0.1e-6}
    boost.check_probe_fits([edge], 0.0899e-6, 1e-6)
    with pytest.raises(boost.BoostError, match="do not fit"):
        boost.check_probe_fits([edge], 0.0901e-6, 1e-6)


def test_held_levels_read_the_end_of_each_run():
    ui = 1e-6
    times = [0.0, 74 * ui, 138 * ui, 139 * ui]
    wave = {"time": times, "g": [0.75, 0.75, -0.2, -0.2]}
    levels = boost.held_levels(wave, boost.BITS, ui, 0.5)
    assert levels["g_after_64_zeros_vdd"] == pytest.approx(1.5)
    assert levels["g_after_64_ones_vdd"] == pytest.approx(-0.4)


def test_main_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert boost.main() == 2


def test_main_on_an_empty_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert boost.main() == 1
    assert "no deck" in capsys.readouterr().err


# HALVES
def fake_half(folder, header, deck, cell, waves, prefix):
    boost.read_wave(folder / waves)
    return {"eq2_error_pct": 1.0 if cell == "bsrep_1" else 2.0}


WAVE = "time source\n0 0\n1 0\n2 0\n"


def test_both_halves_are_reported_under_their_prefixes(tmp_path, monkeypatch):
    monkeypatch.setattr(boost, "analyse_half", fake_half)
    write(tmp_path / "run.sp", "title\n.include cells.spice\n")
    write(tmp_path / "boost_bsrep1.txt", WAVE)
    write(tmp_path / "boost_bsrep4.txt", WAVE)
    assert boost.analyse(tmp_path) == {"bsrep1_eq2_error_pct": 1.0, "bsrep4_eq2_error_pct": 2.0}


@pytest.mark.parametrize("present, missing", [("bsrep1", "bsrep_4"), ("bsrep4", "bsrep_1")])
def test_a_missing_half_fails(tmp_path, monkeypatch, present, missing):
    monkeypatch.setattr(boost, "analyse_half", fake_half)
    write(tmp_path / "run.sp", "title\n.include cells.spice\n")
    write(tmp_path / f"boost_{present}.txt", WAVE)
    with pytest.raises(boost.BoostError, match=f"{missing}: .*no waveform"):
        boost.analyse(tmp_path)


def unbalanced_half(folder, header, deck, cell, waves, prefix):
    if cell == "bsrep_1":
        raise boost.BalanceError("upper: the joined node has no capacitance", {"g_high_vdd": 1.1})
    return {"g_high_vdd": 1.5, "eq2_error_pct": 2.0}


def test_a_failed_balance_keeps_the_g_levels_of_both_halves(tmp_path, monkeypatch):
    monkeypatch.setattr(boost, "analyse_half", unbalanced_half)
    write(tmp_path / "run.sp", "title\n.include cells.spice\n")
    with pytest.raises(boost.BalanceError, match="bsrep_1: upper: the joined node") as caught:
        boost.analyse(tmp_path)
    assert caught.value.figures == {"bsrep1_g_high_vdd": 1.1, "bsrep4_g_high_vdd": 1.5,
                                    "bsrep4_eq2_error_pct": 2.0}


def test_main_prints_the_g_levels_without_the_balance(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(boost, "analyse_half", unbalanced_half)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "run.sp", "title\n.include cells.spice\n")
    assert boost.main() == 0
    captured = capsys.readouterr()
    assert "bsrep1_g_high_vdd = 1.1" in captured.out
    assert "bsrep1_eq2_error_pct" not in captured.out
    assert "no charge balance" in captured.err


def test_main_fails_on_any_other_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert boost.main() == 1
    assert capsys.readouterr().out == ""


def test_wells_of_each_cell_are_read_by_name(tmp_path):
    deck = write(tmp_path / "run.sp", ".subckt bsrep_1_wells VGND VA VBP\nC1 VA VGND 1f\n.ends\n"
                 ".subckt bsrep_4_wells VGND VA VBP\nC4 VBP VGND 4f\n.ends\n")
    assert boost.well_elements(deck, "bsrep_1") == [("C1", ["va", "VGND"], "1f", [])]
    assert boost.well_elements(deck, "bsrep_4") == [("C4", ["vbp", "VGND"], "4f", [])]


def test_wells_with_other_ports_fail(tmp_path):
    deck = write(tmp_path / "run.sp", ".subckt bsrep_4_wells VGND VA VBN\nC4 VBN VGND 4f\n.ends\n")
    with pytest.raises(boost.BoostError, match="ports"):
        boost.well_elements(deck, "bsrep_4")


def test_replay_drops_points_at_the_window_ends():
    # A point recorded a hair after the window opens ended an extracted replay with a time
    # step too small at its first point (tt, 25 C, 0.35 V), so such points are left out.
    elements = [("Cb", ["va", "vbp"], "100f", []), ("Cg", ["g", "VGND"], "30f", [])]
    times, values = ramp(0, 1e-6, 0.5, 0.8)
    times = [times[0], times[0] + 1e-20] + times[1:-1] + [times[-1] - 1e-20, times[-1]]
    values = [values[0], values[0]] + values[1:-1] + [values[-1], values[-1]]
    drives = {"VGND": (None, None), "va": ramp(0, 1e-6, 0.0, 0.5), "vbp": (times, values),
              "g": ramp(0, 1e-6, -0.2, 0.8)}
    deck, meters = boost.replay_deck("* no models", elements, {"vbp", "g"}, drives, (0, 1e-6), "replay test")
    pwl = deck.split("Vd_vbp vbp 0 pwl(")[1].split("+ )")[0]
    fields = [field for line in pwl.splitlines() for field in line.lstrip("+ ").split()]
    points = [float(field) for field in fields[::2]]
    assert all(later - earlier > 1e-15 for earlier, later in zip(points, points[1:]))
