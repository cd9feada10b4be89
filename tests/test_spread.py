import math

import pytest

from pulsemeas.spread import spread, within


def test_known_spread():
    result = spread([190.0, 200.0, 210.0, 220.0])
    assert result.count == 4
    assert result.mean == pytest.approx(205.0)
    assert result.sigma == pytest.approx(math.sqrt(500 / 3))
    assert (result.low, result.high) == (190.0, 220.0)
    assert result.minus_3sigma == pytest.approx(205.0 - 3 * math.sqrt(500 / 3))
    assert result.plus_3sigma == pytest.approx(205.0 + 3 * math.sqrt(500 / 3))


def test_extremes_either_order():
    assert spread([1.52, 1.50, 1.55]).high == 1.55
    assert spread([1.55, 1.50, 1.52]).high == 1.55
    assert spread([1.55, 1.50, 1.52]).low == 1.50
    assert spread([1.50, 1.55, 1.52]).low == 1.50


@pytest.mark.parametrize("values", [[], [200.0], [200.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_refuses_bad_samples(values):
    with pytest.raises(ValueError):
        spread(values)


def test_refuses_garbled_sample():
    with pytest.raises(ValueError):
        spread(["190.0", "2OO"])


def test_within_bounds():
    assert within(160.0, low=150.0)
    assert not within(140.0, low=150.0)
    assert within(1.55, high=1.6)
    assert not within(1.65, high=1.6)
    assert not within(float("nan"), low=0.0)
