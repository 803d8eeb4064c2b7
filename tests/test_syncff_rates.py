import math

import pytest

import syncff_rates
from syncff_rates import RateError, TEN_YEARS, highest_rate, mtbf


def test_rate_meets_ten_years_and_just_past_it_does_not():
    rate = highest_rate(1.6e-6, 3.2e-6, 2)
    assert mtbf(rate, 1.6e-6, 3.2e-6, 2) >= TEN_YEARS
    assert mtbf(rate * 1.001, 1.6e-6, 3.2e-6, 2) < TEN_YEARS


def test_rate_against_a_hand_figure():
    # At 11.85 kb/s the clock period is 42.19 us, 26.37 tau: exp(26.37) / (3.2 us x 23.7 kHz x
    # 11.85 kHz) is 3.16e8 s, ten years.
    assert highest_rate(1.6e-6, 3.2e-6, 2) == pytest.approx(11.85e3, rel=2e-3)


def test_third_stage_is_faster_and_tau_matters_more_than_the_window():
    two = highest_rate(1.6e-6, 3.2e-6, 2)
    three = highest_rate(1.6e-6, 3.2e-6, 3)
    assert 1.5 * two < three < 2.5 * two
    assert highest_rate(3.2e-6, 3.2e-6, 2) < 0.6 * two
    assert highest_rate(1.6e-6, 6.4e-6, 2) > 0.9 * two


def test_either_argument_order_of_taus_gives_the_slower_rate_to_the_larger_tau():
    taus = (2e-6, 1e-6)
    rates = [highest_rate(tau, 3e-6, 2) for tau in taus]
    assert rates[0] < rates[1]
    rates = [highest_rate(tau, 3e-6, 2) for tau in reversed(taus)]
    assert rates[0] > rates[1]


@pytest.mark.parametrize("tau, window", [(0.0, 1e-6), (-1e-6, 1e-6), (1e-6, 0.0), (math.nan, 1e-6),
                                         (1e-6, math.inf)])
def test_bad_figures_fail(tau, window):
    with pytest.raises(RateError):
        highest_rate(tau, window, 2)


def test_one_stage_fails():
    with pytest.raises(RateError, match="at least two stages"):
        highest_rate(1e-6, 1e-6, 1)


def test_rate_beyond_the_bracket_fails():
    with pytest.raises(RateError, match="bracket"):
        highest_rate(1e-15, 1e-15, 2)
    with pytest.raises(RateError, match="falls short"):
        highest_rate(1.0, 1.0, 2)


def test_command_prints_figures_and_fails_on_bad_input(capsys):
    assert syncff_rates.main(["--tau-ns", "1600", "--window-ns", "3200"]) == 0
    assert "rate_2_stages_kbps = 11.8" in capsys.readouterr().out
    assert syncff_rates.main(["--tau-ns", "-1", "--window-ns", "3200"]) == 1
