"""Hartley model of cerqmix"""

import cmath
import math
from dataclasses import dataclass, replace

from .irr import irr_formula_db

# A square LO passes its fundamental, 4/pi, and the mixing product takes half of it.
SWITCHING_GAIN = 2 / math.pi


@dataclass(frozen=True)
class Path:
    """One path of the Hartley combiner at one IF frequency (I on the R path, Q on the C path).

    Each field feeds one factor of the path's conversion gain
    G = (2/pi) * input * mixer * core and its turn by the LO:

    input     H_in, RF port (differential EMF of the two 50 ohm sources) to
              the path's RF pair gates, at the tone's RF frequency
    mixer     M, RF pair gates to the mixer's differential output with its
              quad held, half the change as the quad is reversed, loaded by
              the core's own input
    core      T, mixer output voltage to the differential IF through the
              drawn core into 10 kohm || 2 pF, including the C path's
              crossed outputs
    lo_phase  theta, phase (rad) of the LO fundamental at the quad's gates

    A tone above the LO reaches the IF as G exp(-j theta) and one below it
    as G exp(+j theta). With the LO low (905 MHz) the wanted 915 MHz tone is
    above it and theta_q lags theta_i by 90 deg. With the LO high (925 MHz)
    the LOQ pins are swapped, so theta_q leads, and the wanted tone is below.

    Strictly a tone below the LO takes the conjugate of H_in. The model
    keeps H_in as it is, because H_q / H_i turns by under 0.002 deg at every
    corner (modes_model bench, commit 59c4b5f), far below any phase error
    that moves the IRR.
    """

    input: complex
    mixer: complex
    core: complex
    lo_phase: float

    @property
    def gain(self):
        return SWITCHING_GAIN * self.input * self.mixer * self.core


def upper_sideband(path_i, path_q):
    """G_i exp(-j theta_i) + G_q exp(-j theta_q), RF port EMF to IF, for a tone above the LO."""
    return sum(path.gain * cmath.exp(-1j * path.lo_phase) for path in (path_i, path_q))


def lower_sideband(path_i, path_q):
    """G_i exp(+j theta_i) + G_q exp(+j theta_q), RF port EMF to IF, for a tone below the LO."""
    return sum(path.gain * cmath.exp(1j * path.lo_phase) for path in (path_i, path_q))


def wanted_gain(path_i, path_q, high_side=False):
    """W, the wanted tone's conversion gain: the upper sideband, or the lower with the LO high."""
    return lower_sideband(path_i, path_q) if high_side else upper_sideband(path_i, path_q)


def image_gain(path_i, path_q, high_side=False):
    """I, the image's conversion gain: the lower sideband, or the upper with the LO high."""
    return upper_sideband(path_i, path_q) if high_side else lower_sideband(path_i, path_q)


def sidebands(path_i, path_q, high_side=False):
    """Wanted and image conversion gains of a pair of paths, each with its own input."""
    return wanted_gain(path_i, path_q, high_side), image_gain(path_i, path_q, high_side)


def rejection_db(wanted, image):
    """Signed image rejection |W|^2 / |I|^2; negative when the image is the larger."""
    if abs(image) == 0:
        return math.inf
    if abs(wanted) == 0:
        return -math.inf
    return 20 * math.log10(abs(wanted) / abs(image))


def irr_db(path_i, path_q, image_i=None, image_q=None, high_side=False):
    """Signed IRR of a pair of paths, wanted over image.

    image_i and image_q, when given, are the same paths with the input at
    the image's RF frequency. A pair whose LO turns the wrong way for its
    side gives a negative figure.
    """
    image_i = path_i if image_i is None else image_i
    image_q = path_q if image_q is None else image_q
    return rejection_db(wanted_gain(path_i, path_q, high_side), image_gain(image_i, image_q, high_side))


def turned(path, lo_error):
    """The path with its LO phase moved by lo_error (rad)."""
    return replace(path, lo_phase=path.lo_phase + lo_error)


def scaled(path, factor):
    """The path with its LO fundamental scaled, in a quad that follows the LO amplitude linearly."""
    return replace(path, mixer=path.mixer * factor)


def worst_of_either_sign(rejection):
    """Lower of rejection(+1) and rejection(-1)."""
    return min(rejection(1), rejection(-1))


def irr_with_lo_error(path_i, path_q, error, image_i=None, image_q=None):
    """Worst IRR with the Q quad's LO phase moved by +error or -error (rad)."""
    image_i = path_i if image_i is None else image_i
    image_q = path_q if image_q is None else image_q
    return worst_of_either_sign(
        lambda sign: irr_db(path_i, turned(path_q, sign * error), image_i, turned(image_q, sign * error))
    )


def irr_with_lo_imbalance(path_i, path_q, imbalance, image_i=None, image_q=None):
    """Worst IRR with the Q quad's LO fundamental scaled by 1 + imbalance or 1 - imbalance.

    The quad is taken as a linear multiplier, whose conversion gain follows
    its LO's fundamental. A hard-switched quad passes little of an LO
    amplitude error, so this bounds the effect from above.
    """
    image_i = path_i if image_i is None else image_i
    image_q = path_q if image_q is None else image_q
    return worst_of_either_sign(
        lambda sign: irr_db(path_i, scaled(path_q, 1 + sign * imbalance), image_i, scaled(image_q, 1 + sign * imbalance))
    )


def wrapped(angle):
    """Angle in (-pi, pi]."""
    return math.remainder(angle, 2 * math.pi)


@dataclass(frozen=True)
class Part:
    """One part of the error budget: its factor on the gain ratio A and its share of the phase error t (rad)."""

    name: str
    ratio: float
    phase: float


def continuous_ideal(ratios, core_phases):
    """Core phase (rad) at the fractional code where the gain ratio at 27 C crosses 1.

    ratios and core_phases list every code from 0 in order. Outside the
    trim range the nearest end code stands for the ideal.
    """
    for code in range(len(ratios) - 1):
        low, high = ratios[code], ratios[code + 1]
        if (low - 1) * (high - 1) <= 0 and low != high:
            fraction = (1 - low) / (high - low)
            step = wrapped(core_phases[code + 1] - core_phases[code])
            return core_phases[code] + fraction * step
    end = min(range(len(ratios)), key=lambda code: abs(ratios[code] - 1))
    return core_phases[end]


def quadrature_error(ratio):
    """Phase (rad) of a Q over I ratio against its ideal of -j, which the crossed C path gives."""
    return cmath.phase(1j * ratio)


def budget(trimmed, corner, code):
    """Error budget of the gain ratio A = |G_q / G_i| and the phase error t.

    trimmed maps every code to its (path_i, path_q) at 27 C and 1.8 V, whose
    LO phases are not used, and corner is the (path_i, path_q) at the corner
    with the chosen code. The parts multiply to A and add to t at the corner:

    trim step        A at 27 C and the code against the continuous ideal
                     (A = 1), and the core phase that the code step moves
    RC drift         the core's ratio from 27 C to the corner, same code
    RF input         H_q / H_i, its phase, and its amplitude since 27 C
    mixer            M_q / M_i, its phase, and its amplitude since 27 C
    LO quadrature    theta_q - theta_i + 90 deg
    fixed lag        the core's phase against 90 deg at the continuous ideal

    The trim takes out the amplitude mismatch of the RF input and the
    mixers at 27 C, so their rows carry only its change to the corner. Each
    mixer is measured into its own path's input, so the mixer row also holds
    the difference between the two core inputs as loads (the R pair's lag
    network), which is there with nominal devices too.
    """
    codes = sorted(trimmed)

    def ratio(path_i, path_q, field):
        return getattr(path_q, field) / getattr(path_i, field)

    def total(path_i, path_q):
        return path_q.gain / path_i.gain

    core_27 = ratio(*trimmed[code], "core")
    core = ratio(*corner, "core")
    ideal = continuous_ideal(
        [abs(total(*trimmed[each])) for each in codes],
        [quadrature_error(ratio(*trimmed[each], "core")) for each in codes],
    )
    lo_i, lo_q = corner[0].lo_phase, corner[1].lo_phase
    return [
        Part("trim step", abs(total(*trimmed[code])), wrapped(quadrature_error(core_27) - ideal)),
        Part("RC drift", abs(core / core_27), cmath.phase(core / core_27)),
        Part("RF input", abs(ratio(*corner, "input") / ratio(*trimmed[code], "input")), cmath.phase(ratio(*corner, "input"))),
        Part("mixer", abs(ratio(*corner, "mixer") / ratio(*trimmed[code], "mixer")), cmath.phase(ratio(*corner, "mixer"))),
        Part("LO quadrature", 1.0, wrapped(lo_q - lo_i + math.pi / 2)),
        Part("fixed lag", 1.0, ideal),
    ]


def budget_totals(parts):
    """Gain ratio A, phase error t (rad), and the IRR that they give.

    The IRR is the closed form of Section II.1 of "A Monolithic 5 GHz Image
    Reject Mixer for Wireless LAN Applications".
    """
    ratio = math.prod(part.ratio for part in parts)
    phase = wrapped(sum(part.phase for part in parts))
    return ratio, phase, irr_formula_db(ratio, phase)
