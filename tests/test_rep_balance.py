import re

import pytest

import rep_balance
from spice_files import BenchError


def widths(text, device):
    match = re.search(rf"^XM{device} .* W=(\S+) L=(\S+) m=(\d+)$", text, re.MULTILINE)
    return float(match.group(1)), float(match.group(2)), int(match.group(3))


@pytest.mark.parametrize("p, n", [(0.42, 70.0), (9.0, 3.0)])
def test_inverter_keeps_both_widths(p, n):
    text = rep_balance.inverter("rep_bal_1", p, n)
    p_width, p_length, p_count = widths(text, "P")
    n_width, n_length, n_count = widths(text, "N")
    assert p_length == n_length == 0.35
    assert p_width * p_count == pytest.approx(p, abs=1e-3)
    assert n_width * n_count == pytest.approx(n, abs=1e-3)
    assert max(p_width, n_width) <= rep_balance.FINGER_MAX_UM


def test_device_just_below_the_narrowest_fails():
    assert rep_balance.fingers(0.42) == (1, 0.42)
    with pytest.raises(BenchError, match="narrower than"):
        rep_balance.fingers(0.419)


def test_finger_split_just_past_the_limit():
    assert rep_balance.fingers(4.0) == (1, 4.0)
    count, width = rep_balance.fingers(4.01)
    assert count == 2 and width == pytest.approx(2.005)


def test_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        rep_balance.header("tt", 25, 0.5)


def test_header_of_a_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(BenchError, match="is missing"):
        rep_balance.header("tt", 25, 0.5)


def rows(*skews):
    return [(1.0, 1.0, skew) for skew in skews]


@pytest.mark.parametrize("first, second", [((-30, 10), (5, -12)), ((5, -12), (-30, 10))])
def test_least_worst_skew_in_both_orders(first, second):
    table = {0.5: rows(*first), 0.6: rows(*second)}
    best = 0.6 if max(map(abs, second)) < max(map(abs, first)) else 0.5
    assert rep_balance.least_worst(table) == (best, 12)


def test_least_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no candidate"):
        rep_balance.least_worst({})
