import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rep_inv_share"
SPEC = importlib.util.spec_from_file_location("rep_inv_share", ROOT / "benches" / "rep_inv_share.py")
share = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(share)

TT = "tt_025C_0v50"
UI = share.CONDITIONS[TT]["ui"]


# SCHEMATIC SIZES
def test_committed_schematic_gives_both_devices():
    sizes = share.device_sizes((ROOT / "cells" / "rep_inv_4" / "rep_inv_4.spice").read_text())
    assert sizes["n"]["l"] == sizes["p"]["l"] == 0.35
    assert sizes["n"]["m"] > sizes["p"]["m"] >= 1


@pytest.mark.parametrize("case, message", [
    ("no_pfet.spice", "no p-channel"),
    ("fractional_m.spice", "m = 630.5"),
    ("no_width.spice", "lacks w"),
    ("other_model.spice", "unexpected model"),
    ("unfinished.spice", "no complete subcircuit"),
])
def test_bad_schematic_fails(case, message):
    with pytest.raises(share.BenchError, match=message):
        share.device_sizes((CASES / case).read_text())


# OUTPUT PARSING
def test_parse_reads_print_lines():
    text = "delay_rise_p6 = 6.1833e-08\ndelay_fall_p6 = 5.3726e-08\n"
    assert share.parse(text, ["delay_rise_p6", "delay_fall_p6"]) == {
        "delay_rise_p6": 6.1833e-08, "delay_fall_p6": 5.3726e-08}


def test_parse_missing_figure_fails():
    with pytest.raises(share.BenchError, match="lacks delay_fall_p6"):
        share.parse("delay_rise_p6 = 6.1833e-08\n", ["delay_rise_p6", "delay_fall_p6"])


def test_parse_garbled_value_fails():
    with pytest.raises(share.BenchError, match="lacks delay_rise_p6"):
        share.parse("delay_rise_p6 = 6.18x3e-08\n", ["delay_rise_p6"])


# SKEW AND DELAY WINDOW
def test_skew_sign_follows_the_slower_edge():
    assert share.skew(TT, dict(delay_rise=3e-8, delay_fall=1e-8), UI) == pytest.approx(50)
    assert share.skew(TT, dict(delay_rise=1e-8, delay_fall=3e-8), UI) == pytest.approx(-50)


def test_delay_just_inside_a_tenth_of_the_bit_passes():
    share.skew(TT, dict(delay_rise=UI / 10 * 0.99, delay_fall=1e-8), UI)


def test_delay_just_past_a_tenth_of_the_bit_fails():
    with pytest.raises(share.BenchError, match="delay_fall"):
        share.skew(TT, dict(delay_rise=1e-8, delay_fall=UI / 10 * 1.01), UI)


def test_negative_delay_fails():
    with pytest.raises(share.BenchError, match="delay_rise"):
        share.skew(TT, dict(delay_rise=-1e-9, delay_fall=1e-8), UI)


def test_small_counts_get_a_longer_bit():
    assert share.bit_time(TT, 3) > share.bit_time(TT, 4) > share.bit_time(TT, share.FINE_FROM)


# CHOICE OF SHARE
def test_least_worst_takes_the_smaller_largest_skew_in_both_orders():
    low = {"a": 5.0, "b": -9.0}
    high = {"a": 8.0, "b": -2.0}
    assert share.least_worst({4: low, 6: high}) == 6
    assert share.least_worst({4: high, 6: low}) == 4


def test_least_worst_takes_fewer_fingers_on_a_tie():
    assert share.least_worst({7: {"a": 3.0}, 5: {"a": -3.0}}) == 5


def test_least_worst_of_nothing_fails():
    with pytest.raises(share.BenchError, match="no share"):
        share.least_worst({})


def test_zero_crossing_interpolates():
    table = {4: {"a": 4.0}, 8: {"a": -4.0}, 12: {"a": -8.0}}
    assert share.zero_crossing(table, "a") == pytest.approx(6.0)
    assert share.zero_crossing({4: {"a": 1.0}, 8: {"a": 2.0}}, "a") is None


def test_equal_current_count():
    assert share.equal_current_count(630, 1e-9, 2e-9) == pytest.approx(315)
    with pytest.raises(share.BenchError, match="positive"):
        share.equal_current_count(630, 0.0, 2e-9)


# SECOND SIMULATION
def test_waveform_delays_label_each_edge_by_direction():
    delays = share.waveform_delays(CASES / "inverting.txt")
    assert delays["delay_fall"] == pytest.approx(0.2e-6, rel=1e-3)
    assert delays["delay_rise"] == pytest.approx(0.3e-6, rel=1e-3)


def test_waveform_that_does_not_invert_fails():
    with pytest.raises(share.BenchError, match="does not invert"):
        share.waveform_delays(CASES / "following.txt")


def test_waveform_without_a_rising_output_fails():
    with pytest.raises(share.BenchError, match="no delay_rise"):
        share.waveform_delays(CASES / "no_rise.txt")


def test_garbled_waveform_fails():
    with pytest.raises(share.BenchError, match="not a number"):
        share.waveform_delays(CASES / "garbled.txt")


def test_missing_waveform_fails():
    with pytest.raises(share.BenchError, match="missing"):
        share.waveform_delays(CASES / "absent.txt")


def test_agreement_bound_just_inside_and_past():
    assert share.agrees(8.0, 8.0 + 0.25 * 8.0 + 0.99)
    assert not share.agrees(8.0, 8.0 + 0.25 * 8.0 + 1.01)
    assert not share.agrees(-8.9, 8.9)


# DECKS
def test_chain_deck_holds_one_chain_per_count(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    sizes = share.device_sizes((ROOT / "cells" / "rep_inv_4" / "rep_inv_4.spice").read_text())
    deck = share.chain_deck(TT, sizes, [5, 6], dict(kind="standin", farad=125e-15), UI)
    assert deck.count(".subckt rep_inv_4_p") == 2
    assert "m=5" in deck and "m=6" in deck
    assert deck.count(" rep_inv_4_p6\n") == share.STAGES


def test_deck_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(share.BenchError, match="PDK_ROOT"):
        share.header(TT)
