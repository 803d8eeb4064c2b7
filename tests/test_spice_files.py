import pytest

from spice_files import value_at

TIME = [0.0, 1.0, 2.0, 2.0, 4.0]
VALUES = [0.0, 0.5, 0.5, 0.0, 1.0]


@pytest.mark.parametrize("moment, wanted", [(0.5, 0.25), (3.0, 0.5), (1.0, 0.5), (0.0, 0.0)])
def test_value_between_points_is_interpolated(moment, wanted):
    assert value_at(TIME, VALUES, moment) == pytest.approx(wanted)


@pytest.mark.parametrize("moment, wanted", [(-1.0, 0.0), (5.0, 1.0)])
def test_value_outside_the_run_is_held(moment, wanted):
    assert value_at(TIME, VALUES, moment) == wanted


def test_a_step_at_one_moment_gives_the_first_of_its_values():
    assert value_at(TIME, VALUES, 2.0) == 0.5
