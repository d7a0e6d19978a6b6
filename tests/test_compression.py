"""1 dB compression from gain sweeps"""

import pytest

from cerqmix.compression import compression_point


def test_interpolates_between_the_straddling_points():
    powers = [-40, -30, -20, -10]
    gains = [10.0, 9.9, 9.5, 8.5]
    assert compression_point(powers, gains) == pytest.approx(-15.0)


def test_first_crossing_wins_when_gain_recovers():
    powers = [-40, -30, -20, -10]
    assert compression_point(powers, [10.0, 8.8, 9.5, 8.0]) == pytest.approx(-40 + 10 / 1.2)


def test_expansion_before_compression_counts_from_the_first_point():
    assert compression_point([-40, -30, -20], [10.0, 10.6, 8.0]) == pytest.approx(-30 + 10 * 1.6 / 2.6)


def test_no_compression_returns_none():
    assert compression_point([-40, -30], [10.0, 9.5]) is None


def test_falling_or_short_sweeps_fail():
    with pytest.raises(ValueError):
        compression_point([-30, -40], [10.0, 8.0])
    with pytest.raises(ValueError):
        compression_point([-40], [10.0])
