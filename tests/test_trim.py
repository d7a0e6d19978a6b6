"""Trim code search on known data"""

import cmath
import math

import pytest

from cerqmix.trim import CODES, code_pins, search


def gains_for(ratios, phase_deg=90.0):
    # I path 1, Q path at the given ratio and angle
    angle = math.radians(phase_deg)
    return {code: (1.0 + 0j, ratio * cmath.exp(1j * angle)) for code, ratio in enumerate(ratios)}


def rising():
    return [0.71 + 0.04 * code for code in range(CODES)]


def test_best_code_on_a_rising_sweep():
    result = search(gains_for(rising()))
    print("rising sweep picks", result.code)
    assert result.code == 7
    assert not result.railed
    assert result.gain_ratio == pytest.approx(0.99)


def test_best_code_on_a_falling_sweep():
    result = search(gains_for(list(reversed(rising()))))
    assert result.code == 8
    assert result.gain_ratio == pytest.approx(0.99)


def test_overshoot_and_undershoot_weigh_alike():
    # 1.03 and 0.96: 1.03 is nearer 1
    ratios = [0.5] * CODES
    ratios[4], ratios[11] = 1.03, 0.96
    assert search(gains_for(ratios)).code == 4
    ratios[4], ratios[11] = 0.96, 1.03
    assert search(gains_for(ratios)).code == 11


def test_either_quadrature_sign_and_phase_error():
    result = search(gains_for(rising(), phase_deg=-87.0))
    assert result.code == 7
    assert result.phase_error_deg == pytest.approx(-3.0, abs=1e-9)
    assert search(gains_for(rising(), phase_deg=93.0)).phase_error_deg == pytest.approx(3.0, abs=1e-9)


def test_railed_low_and_high():
    high = search(gains_for([1.10 + 0.02 * code for code in range(CODES)]))
    assert (high.code, high.railed) == (0, True)
    low = search(gains_for([0.60 + 0.02 * code for code in range(CODES)]))
    assert (low.code, low.railed) == (15, True)


def test_missing_code_fails():
    gains = gains_for(rising())
    del gains[9]
    with pytest.raises(ValueError, match="missing"):
        search(gains)


def test_zero_i_gain_fails():
    gains = gains_for(rising())
    gains[3] = (0j, 1j)
    with pytest.raises(ValueError):
        search(gains)


def test_code_pins_msb_first():
    assert code_pins(9, 1.8) == [1.8, 0.0, 0.0, 1.8]
    assert code_pins(6, 1.8) == [0.0, 1.8, 1.8, 0.0]
