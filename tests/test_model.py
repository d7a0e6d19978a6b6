"""Hartley model against the closed-form IRR"""

import cmath
import math

import pytest

from cerqmix.irr import irr_formula_db
from cerqmix.model import irr_db


def test_matches_formula_for_gain_and_phase_error():
    ratio, error = 0.95, math.radians(2.0)
    gain_q = -1j * ratio * cmath.exp(1j * error)
    assert irr_db(1.0, gain_q) == pytest.approx(irr_formula_db(ratio, error), abs=1e-9)


def test_quadrature_error_of_the_lo_counts_like_path_phase():
    gain_q = -1j * 0.98
    shifted = irr_db(1.0, gain_q, lo_phase_q=-math.pi / 2 + math.radians(3))
    assert shifted == pytest.approx(irr_formula_db(0.98, math.radians(3)), abs=1e-9)


def test_flipped_lo_sign_flips_the_sideband():
    gain_q = -1j * 0.97
    right = irr_db(1.0, gain_q)
    wrong = irr_db(1.0, gain_q, lo_phase_q=math.pi / 2)
    assert right > 30
    assert wrong == pytest.approx(-right, abs=1e-9)


def test_lone_path_has_no_rejection():
    assert irr_db(1.0, 0j) == pytest.approx(0.0, abs=1e-12)
