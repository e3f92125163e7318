import math

import pytest

from measure.gain import gain_error_pct, stage_gain


def test_exact_gain_of_two():
    assert stage_gain(-0.1, -0.2, 0.1, 0.2) == pytest.approx(2.0)
    assert gain_error_pct(-0.1, -0.2, 0.1, 0.2) == pytest.approx(0.0, abs=1e-12)


def test_low_gain_is_negative_error():
    assert gain_error_pct(-0.1, -0.199, 0.1, 0.199) == pytest.approx(-0.5)


def test_high_gain_is_positive_error():
    assert gain_error_pct(-0.1, -0.2008, 0.1, 0.2008) == pytest.approx(0.4)


def test_point_order_does_not_matter():
    assert gain_error_pct(0.1, 0.199, -0.1, -0.199) == pytest.approx(-0.5)


def test_factor_of_two_and_sign_are_caught():
    assert gain_error_pct(-0.1, -0.1, 0.1, 0.1) == pytest.approx(-50.0)
    assert gain_error_pct(-0.1, 0.2, 0.1, -0.2) == pytest.approx(-200.0)


@pytest.mark.parametrize("points", [
    (0.1, 0.2, 0.1, 0.2),
    (math.nan, 0.2, 0.1, 0.2),
    (None, 0.2, 0.1, 0.2),
])
def test_garbled_points_fail(points):
    with pytest.raises(ValueError):
        gain_error_pct(*points)
