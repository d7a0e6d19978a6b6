"""1 dB compression from gain sweeps"""

import math

import pytest

from cerqmix.compression import SweepError, compression_point, level_at, refinement

COARSE_DBM = [-40, -18, -14]
BELOW_DB = (1, 3, 6)
ABOVE_DB = (4, 8, 12)


def limiter_gain(dbm, p1db_dbm, small_db=9.0):
    """Gain of a soft limiter, small_db - 10 log10(1 + P / Pk), whose 1 dB point lies at p1db_dbm."""
    knee_mw = 10 ** (p1db_dbm / 10) / (10**0.1 - 1)
    return small_db - 10 * math.log10(1 + 10 ** (dbm / 10) / knee_mw)


def planned_sweep(p1db_dbm):
    """Coarse points, then three points inside the bracket, as the p1db bench runs them."""
    powers = list(COARSE_DBM)
    gains = [limiter_gain(dbm, p1db_dbm) for dbm in powers]
    powers += refinement(powers, gains, 3, BELOW_DB, ABOVE_DB)
    powers.sort()
    return powers, [limiter_gain(dbm, p1db_dbm) for dbm in powers]


def test_interpolates_between_the_straddling_points():
    powers = [-40, -30, -20, -10]
    gains = [10.0, 9.9, 9.5, 8.5]
    assert compression_point(powers, gains) == pytest.approx(-15.0)


def test_planned_sweep_finds_a_known_knee_within_0_05_db():
    for knee in (-17.3, -16.7, -15.8, -15.0):
        print(f"soft limiter with its 1 dB point at {knee} dBm")
        powers, gains = planned_sweep(knee)
        assert compression_point(powers, gains) == pytest.approx(knee, abs=0.05)


def test_planned_sweep_steps_above_a_linear_coarse_round():
    powers, gains = planned_sweep(-9.0)
    assert powers[-3:] == [-10, -6, -2]
    assert compression_point(powers, gains) == pytest.approx(-9.0, abs=0.3)


def test_planned_sweep_steps_down_to_a_knee_just_below_the_coarse_bracket():
    powers, gains = planned_sweep(-18.3)
    assert powers[1:4] == [-24, -21, -19]
    assert compression_point(powers, gains) == pytest.approx(-18.3, abs=0.05)


def test_planned_sweep_reads_a_low_knee_early():
    powers, gains = planned_sweep(-23.0)
    assert compression_point(powers, gains) == pytest.approx(-23.0, abs=0.3)
    powers, gains = planned_sweep(-26.0)
    assert -32.0 < compression_point(powers, gains) < -26.0


def test_refinement_splits_the_first_bracket_evenly():
    assert refinement([-40, -18, -14], [9.0, 8.3, 7.1], 3, BELOW_DB, ABOVE_DB) == pytest.approx([-17, -16, -15])
    assert refinement([-40, -24, -18, -14], [9.0, 8.6, 7.9, 7.1], 3, BELOW_DB, ABOVE_DB) == pytest.approx([-22.5, -21, -19.5])


def test_refinement_steps_down_when_the_first_coarse_point_has_compressed():
    assert refinement([-40, -18, -14], [9.0, 7.9, 7.1], 3, BELOW_DB, ABOVE_DB) == [-24, -21, -19]


def test_refinement_steps_up_when_nothing_compresses():
    assert refinement([-40, -18, -14], [9.0, 8.9, 8.5], 3, BELOW_DB, ABOVE_DB) == [-10, -6, -2]


def test_refinement_never_steps_down_to_the_reference():
    with pytest.raises(SweepError):
        refinement([-40, -36, -14], [9.0, 7.9, 7.1], 3, BELOW_DB, ABOVE_DB)


def test_first_crossing_wins_when_gain_recovers():
    powers = [-40, -30, -20, -10]
    assert compression_point(powers, [10.0, 8.8, 9.5, 8.0]) == pytest.approx(-40 + 10 / 1.2)
    assert compression_point(powers, [10.0, 9.5, 8.8, 8.0]) == pytest.approx(-30 + 10 * 0.5 / 0.7)


def test_expansion_before_compression_counts_from_the_first_point():
    assert compression_point([-40, -30, -20], [10.0, 10.6, 8.0]) == pytest.approx(-30 + 10 * 1.6 / 2.6)


def test_no_compression_returns_none():
    assert compression_point([-40, -30], [10.0, 9.5]) is None


def test_level_is_linear_in_db_between_neighbours():
    powers = [-40, -17, -16]
    levels = [-32.0, -10.0, -9.0]
    assert level_at(powers, levels, -16.25) == pytest.approx(-9.25)
    assert level_at(powers, levels, -40) == pytest.approx(-32.0)
    assert level_at(powers, [-32.0, -9.0, -10.0], -16.25) == pytest.approx(-9.75)


def test_level_outside_the_sweep_fails():
    with pytest.raises(SweepError):
        level_at([-40, -17, -16], [-32.0, -10.0, -9.0], -15.9)


def test_falling_short_or_garbled_sweeps_fail():
    with pytest.raises(SweepError):
        compression_point([-30, -40], [10.0, 8.0])
    with pytest.raises(SweepError):
        compression_point([-40], [10.0])
    with pytest.raises(SweepError):
        compression_point([-40, -30, -20], [10.0, 8.0])
    with pytest.raises(SweepError):
        compression_point([-40, -30], [10.0, float("nan")])
    with pytest.raises(SweepError):
        refinement([-40, -18, -18], [9.0, 8.3, 7.1], 3, BELOW_DB, ABOVE_DB)
    with pytest.raises(SweepError):
        refinement([-40, -18, -14], [9.0, 8.3, 7.1], 3, (1, 3), ABOVE_DB)
