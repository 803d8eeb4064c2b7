import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "sizing_run", Path(__file__).resolve().parents[1] / "benches" / "sizing" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def edge_figures(rise, fall):
    return dict(delay_rise=rise, delay_fall=fall, input_slew=1e-9, g_low=-0.1, g_high=0.6,
                g_min=-0.1, g_max=0.6)


# OUTPUT PARSING
def test_parse_reads_meas_and_print_lines():
    text = "g_low               =  -1.2e-01 at=  3e-06\ndelay_rise = 2.5e-08\n"
    assert run.parse(text, ["g_low", "delay_rise"]) == {"g_low": -0.12, "delay_rise": 2.5e-08}


def test_parse_missing_figure_fails_with_name():
    with pytest.raises(run.BenchError, match="lacks delay_fall"):
        run.parse("delay_rise = 2.5e-08\n", ["delay_rise", "delay_fall"])


def test_parse_garbled_value_fails():
    with pytest.raises(run.BenchError, match="lacks g_high"):
        run.parse("g_high = nan(ind)\n", ["g_high"])


# DELAY WINDOW
def test_delay_just_inside_a_tenth_of_the_bit_passes():
    tbit = run.CONDITIONS["tt_025C_0v50"]["tbit"]
    figures = run.check_edges("tt_025C_0v50", edge_figures(tbit / 10 * 0.99, tbit / 20))
    assert figures["skew_pct"] > 0


def test_delay_just_past_a_tenth_of_the_bit_fails():
    tbit = run.CONDITIONS["tt_025C_0v50"]["tbit"]
    with pytest.raises(run.BenchError, match="delay_rise"):
        run.check_edges("tt_025C_0v50", edge_figures(tbit / 10 * 1.01, tbit / 20))


def test_negative_delay_fails():
    with pytest.raises(run.BenchError, match="delay_fall"):
        run.check_edges("tt_025C_0v50", edge_figures(2e-8, -1e-9))


def test_skew_sign_follows_the_slower_edge():
    rise_slow = run.check_edges("tt_025C_0v50", edge_figures(3e-8, 1e-8))["skew_pct"]
    fall_slow = run.check_edges("tt_025C_0v50", edge_figures(1e-8, 3e-8))["skew_pct"]
    assert rise_slow == pytest.approx(50)
    assert fall_slow == pytest.approx(-50)


# CHARGE BALANCE
def test_eta_inverts_the_boost():
    assert run.eta_of_boost(0.4) == pytest.approx(0.75)
    for eta in (0.6, 0.75, 0.9):
        s = (2 * eta - 1) / (2 - eta)
        assert run.eta_of_boost(s) == pytest.approx(eta)


def test_boosts_read_both_sides_of_g():
    sides = run.boosts("tt_025C_0v50", dict(g_high=0.7, g_low=-0.2))
    assert sides["high"]["s"] == pytest.approx(0.4)
    assert sides["low"]["s"] == pytest.approx(0.4)
    assert sides["low"]["eta"] == pytest.approx(0.75)


def test_worst_boost_in_both_orders():
    weak = {"high": dict(s=0.5, eta=0.8), "low": dict(s=0.3, eta=0.7)}
    strong = {"high": dict(s=0.6, eta=0.85), "low": dict(s=0.45, eta=0.77)}
    assert run.worst_boost({"a": weak, "b": strong})[:2] == ("a", "low")
    assert run.worst_boost({"b": strong, "a": weak})[:2] == ("a", "low")


def test_worst_boost_of_nothing_fails():
    with pytest.raises(run.BenchError):
        run.worst_boost({})


def test_steady_levels_match_closed_form_with_cp_on_g():
    high, low = run.steady_levels(3e-15, 3e-15, 1e-15, 0, 0, 0.5)
    assert high == pytest.approx(1.4 * 0.5)
    assert low == pytest.approx(-0.4 * 0.5)


def test_steady_levels_without_capacitance_fail():
    with pytest.raises(run.BenchError):
        run.steady_levels(0, 0, 0, 0, 0, 0.5)


# TEMPLATES
def test_render_reports_missing_value():
    with pytest.raises(run.BenchError, match=r"no value for \$cb1"):
        run.render("ideal.sp", dict(vdd=0.5, vth=0.25))
