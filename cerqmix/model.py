"""Behavioural model of the Hartley combiner"""

# The held-switch gains are each path's 10 MHz transfer from the RF pair's
# gates to the differential IF with its LO quad held in the positive state.
# Switching multiplies a path by its LO's fundamental: for an RF tone above
# the LO the IF phasor turns by -theta, below the LO by +theta.

import cmath
import math


def sideband_phasors(gain_i, gain_q, lo_phase_i, lo_phase_q):
    """IF phasors of the wanted (upper) and image (lower) tones."""
    wanted = gain_i * cmath.exp(-1j * lo_phase_i) + gain_q * cmath.exp(-1j * lo_phase_q)
    image = gain_i * cmath.exp(1j * lo_phase_i) + gain_q * cmath.exp(1j * lo_phase_q)
    return wanted, image


def irr_db(gain_i, gain_q, lo_phase_i=0.0, lo_phase_q=-math.pi / 2):
    """Signed image rejection; negative when the image is the larger."""
    wanted, image = sideband_phasors(gain_i, gain_q, lo_phase_i, lo_phase_q)
    if abs(image) == 0:
        return math.inf
    if abs(wanted) == 0:
        return -math.inf
    return 20 * math.log10(abs(wanted) / abs(image))
