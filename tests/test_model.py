"""Hartley model against the closed-form IRR"""

import cmath
import math

import pytest

from cerqmix.irr import irr_formula_db
from cerqmix.model import (
    Path,
    budget,
    budget_totals,
    continuous_ideal,
    image_gain,
    irr_db,
    irr_with_lo_error,
    irr_with_lo_imbalance,
    lower_sideband,
    sidebands,
    upper_sideband,
    wanted_gain,
    worst_of_either_sign,
)

QUADRATURE = -math.pi / 2


def pair(ratio=1.0, core_error=0.0, lo_error=0.0, lo_i=0.0):
    """I path of unit blocks and a Q path whose core is ratio and core_error (rad) away from -j."""
    path_i = Path(1.0, 1.0, 1.0, lo_i)
    path_q = Path(1.0, 1.0, -1j * ratio * cmath.exp(1j * core_error), lo_i + QUADRATURE + lo_error)
    return path_i, path_q


def test_composition_matches_formula_for_gain_and_core_phase():
    print("A = 0.95 and 2 deg in the core")
    ratio, error = 0.95, math.radians(2.0)
    assert irr_db(*pair(ratio, core_error=error)) == pytest.approx(irr_formula_db(ratio, error), abs=1e-9)


def test_composition_matches_formula_for_lo_quadrature_error():
    ratio, error = 0.98, math.radians(3.0)
    assert irr_db(*pair(ratio, lo_error=error)) == pytest.approx(irr_formula_db(ratio, error), abs=1e-9)


def test_core_and_lo_errors_add_in_t():
    # with t = core + lo, 2 + 1 deg reads like 3 deg and 2 - 1 deg like 1 deg
    core, lo = math.radians(2.0), math.radians(1.0)
    assert irr_db(*pair(0.99, core, lo)) == pytest.approx(irr_formula_db(0.99, core + lo), abs=0.01)
    assert irr_db(*pair(0.99, core, -lo)) == pytest.approx(irr_formula_db(0.99, core - lo), abs=0.01)
    assert irr_db(*pair(0.99, core, lo)) < irr_db(*pair(0.99, core, -lo)) - 5


def test_common_lo_phase_does_not_move_the_rejection():
    assert irr_db(*pair(0.97, 0.02, lo_i=1.1)) == pytest.approx(irr_db(*pair(0.97, 0.02)), abs=1e-9)


def test_ideal_pair_gives_twice_a_path_with_the_switching_gain():
    wanted, image = sidebands(*pair())
    assert abs(wanted) == pytest.approx(4 / math.pi, rel=1e-12)
    assert abs(image) == pytest.approx(0.0, abs=1e-12)


def test_each_block_scales_the_gain():
    path_i, path_q = pair()
    for field in ("input", "mixer", "core"):
        doubled = [Path(**{**vars(path), field: 2 * getattr(path, field)}) for path in (path_i, path_q)]
        assert abs(wanted_gain(*doubled)) == pytest.approx(8 / math.pi, rel=1e-12)


def test_upper_sideband_turns_by_minus_theta():
    path = Path(1.0, 1.0, 1.0, 0.3)
    assert wanted_gain(path, Path(0, 0, 0, 0)) == pytest.approx(2 / math.pi * cmath.exp(-0.3j), abs=1e-12)
    assert image_gain(path, Path(0, 0, 0, 0)) == pytest.approx(2 / math.pi * cmath.exp(0.3j), abs=1e-12)


def test_flipped_lo_sign_flips_the_sideband():
    path_i, path_q = pair(0.97)
    right = irr_db(path_i, path_q)
    wrong = irr_db(path_i, Path(1.0, 1.0, path_q.core, -QUADRATURE))
    assert right > 30
    assert wrong == pytest.approx(-right, abs=1e-9)


def test_lone_path_has_no_rejection():
    assert irr_db(Path(1.0, 1.0, 1.0, 0.0), Path(1.0, 1.0, 0.0, QUADRATURE)) == pytest.approx(0.0, abs=1e-12)


def test_image_input_sets_the_image_alone():
    path_i, path_q = pair(0.98, 0.01)
    halved = [Path(0.5, path.mixer, path.core, path.lo_phase) for path in (path_i, path_q)]
    same = irr_db(path_i, path_q)
    assert irr_db(path_i, path_q, *halved) == pytest.approx(same + 20 * math.log10(2), abs=1e-9)
    assert irr_db(*halved, path_i, path_q) == pytest.approx(same - 20 * math.log10(2), abs=1e-9)


def test_worst_of_either_sign_in_both_orders():
    assert worst_of_either_sign(lambda sign: {1: 30.0, -1: 25.0}[sign]) == 25.0
    assert worst_of_either_sign(lambda sign: {1: 25.0, -1: 30.0}[sign]) == 25.0


def test_lo_error_sweep_takes_the_sign_that_adds():
    # a core 1 deg off: +1 deg of LO error makes 2 deg with one sign of core error, and the other sign with the other
    ratio, error = 0.99, math.radians(1.0)
    for core in (error, -error):
        worst = irr_with_lo_error(*pair(ratio, core), error)
        assert worst == pytest.approx(irr_formula_db(ratio, 2 * error), abs=0.01)
        assert worst < irr_formula_db(ratio, 0) - 5


def test_lo_imbalance_takes_the_sign_that_moves_a_away_from_one():
    for ratio in (1.01, 0.99):
        worst = irr_with_lo_imbalance(*pair(ratio), 0.02)
        expected = min(irr_formula_db(ratio * 1.02, 0), irr_formula_db(ratio * 0.98, 0))
        assert worst == pytest.approx(expected, abs=1e-9)
    assert irr_with_lo_imbalance(*pair(1.0), 0.02) == pytest.approx(20 * math.log10(1.98 / 0.02), abs=1e-9)


def test_continuous_ideal_rising_and_falling():
    ratios, phases = [0.9, 0.95, 1.05, 1.1], [0.0, 0.1, 0.3, 0.4]
    assert continuous_ideal(ratios, phases) == pytest.approx(0.2, abs=1e-12)
    assert continuous_ideal(ratios[::-1], phases[::-1]) == pytest.approx(0.2, abs=1e-12)
    assert continuous_ideal([1.1, 1.2, 1.3], [0.5, 0.6, 0.7]) == 0.5
    assert continuous_ideal([0.7, 0.8, 0.9], [0.5, 0.6, 0.7]) == 0.7


def budget_case():
    """Known parts: each code adds 4 % to the core ratio and 0.1 deg to its phase; code 6 sits 2 % above 1."""
    degree = math.radians(1)
    trimmed = {}
    for code in range(16):
        core = -1j * (0.78 + 0.04 * code) * cmath.exp(1j * (-0.5 + 0.1 * code) * degree)
        trimmed[code] = (Path(1.0, 1.0, 1.0, 0.0), Path(1.01, 1.0 / 1.01, core, QUADRATURE))
    core_27 = trimmed[6][1].core
    corner_i = Path(1.0, 1.0, 1.0, 0.2)
    corner_q = Path(1.01, 1.03 * cmath.exp(0.5j * degree) / 1.01, core_27 * 0.98 * cmath.exp(-0.4j * degree), 0.2 + QUADRATURE + 0.7 * degree)
    return trimmed, (corner_i, corner_q)


def test_budget_parts_are_the_known_ones():
    trimmed, corner = budget_case()
    parts = {part.name: part for part in budget(trimmed, corner, 6)}
    degree = math.radians(1)
    assert parts["trim step"].ratio == pytest.approx(1.02, abs=1e-12)
    assert parts["trim step"].phase == pytest.approx(0.05 * degree, abs=1e-9)
    assert parts["RC drift"].ratio == pytest.approx(0.98, abs=1e-12)
    assert parts["RC drift"].phase == pytest.approx(-0.4 * degree, abs=1e-12)
    assert parts["RF input"].ratio == pytest.approx(1.0, abs=1e-12)
    assert parts["mixer"].ratio == pytest.approx(1.03, abs=1e-12)
    assert parts["mixer"].phase == pytest.approx(0.5 * degree, abs=1e-12)
    assert parts["LO quadrature"].phase == pytest.approx(0.7 * degree, abs=1e-12)
    assert parts["fixed lag"].phase == pytest.approx(0.05 * degree, abs=1e-9)


def test_budget_totals_reproduce_the_model():
    trimmed, corner = budget_case()
    ratio, phase, formula = budget_totals(budget(trimmed, corner, 6))
    path_i, path_q = corner
    assert ratio == pytest.approx(abs(path_q.gain / path_i.gain), abs=1e-12)
    assert ratio == pytest.approx(1.02 * 0.98 * 1.03, abs=1e-12)
    assert math.degrees(phase) == pytest.approx(0.05 + 0.05 - 0.4 + 0.5 + 0.7, abs=1e-9)
    assert formula == pytest.approx(irr_formula_db(ratio, phase), abs=1e-12)
    assert formula == pytest.approx(irr_db(*corner), abs=0.01)


def test_high_side_with_q_leading_rejects_the_upper_sideband():
    path_i, path_q = pair(0.97)
    leading = Path(1.0, 1.0, path_q.core, -QUADRATURE)
    low = irr_db(path_i, path_q)
    assert irr_db(path_i, leading, high_side=True) == pytest.approx(low, abs=1e-9)
    assert irr_db(path_i, path_q, high_side=True) == pytest.approx(-low, abs=1e-9)


def test_high_side_wanted_is_the_lower_sideband():
    path_i, path_q = pair(0.97)
    assert sidebands(path_i, path_q, high_side=True) == (lower_sideband(path_i, path_q), upper_sideband(path_i, path_q))
    assert sidebands(path_i, path_q) == (upper_sideband(path_i, path_q), lower_sideband(path_i, path_q))
