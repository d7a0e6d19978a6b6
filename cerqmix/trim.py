"""Trim code search from held-switch .ac runs"""

import cmath
import math
from dataclasses import dataclass

from .irr import irr_formula_db

CODES = 16


@dataclass
class TrimResult:
    code: int
    railed: bool
    gain_ratio: float
    phase_error_deg: float
    irr_db: float


def path_error(gain_i, gain_q):
    """Gain ratio and phase error (rad) of the Q path against the I path.

    Either quadrature sign counts as zero phase error: the sideband is
    judged by the transient runs, not here.
    """
    if gain_i == 0:
        raise ValueError("I path gain is zero")
    ratio = gain_q / gain_i
    phase = abs(cmath.phase(ratio))
    return abs(ratio), phase - math.pi / 2


def search(gains):
    """Pick the code with the best predicted IRR.

    `gains` maps every code 0..15 to (gain_i, gain_q), the complex 10 MHz
    gains of each path alone with the switches held.
    """
    missing = sorted(set(range(CODES)) - set(gains))
    if missing:
        raise ValueError(f"trim search is missing codes {missing}")
    extra = sorted(set(gains) - set(range(CODES)))
    if extra:
        raise ValueError(f"trim search has unknown codes {extra}")

    best = None
    for code in range(CODES):
        ratio, phase = path_error(*gains[code])
        irr = irr_formula_db(ratio, phase)
        if best is None or irr > best.irr_db:
            best = TrimResult(code, code in (0, CODES - 1), ratio, math.degrees(phase), irr)
    return best


def code_pins(code, vdd):
    """TRIM3..TRIM0 levels for a code, MSB first."""
    return [vdd if code >> bit & 1 else 0.0 for bit in (3, 2, 1, 0)]
