"""Held-switch paths against the circuit in operation"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from .model import SWITCHING_GAIN, rejection_db

@dataclass(frozen=True)
class Run:
    """IF-band phasors of one sideband transient and the held-switch drive of each path in it.

    if_out    differential IF
    mixers    (v_mi, v_mq), each mixer's differential output
    drives    (d_i, d_q), each path's drive as the held-switch model has it,
              (2/pi) (H_p / H_port) V_rf exp(-j theta_p) above the LO and its
              conjugate turned by +theta_p below it
    """

    if_out: complex
    mixers: tuple
    drives: tuple


def held_drive(gate, port, rf, lo_phase, below_lo):
    """d_p: the RF port voltage rf times the input's H_p / H_port, switched by the quad at lo_phase (rad)."""
    arriving = gate / port * rf
    if below_lo:
        return SWITCHING_GAIN * arriving.conjugate() * cmath.exp(1j * lo_phase)
    return SWITCHING_GAIN * arriving * cmath.exp(-1j * lo_phase)


def responses_matrix(responses, nodes):
    """Rows R_node,p of the given nodes, the held response of each node to each path alone."""
    return np.array([[responses[node][0], responses[node][1]] for node in nodes])


def drives_in_operation(responses, run):
    """(d_i, d_q) in operation: the drives that give both mixers' measured outputs through the held responses.

    v_mi = R_mi,i d_i + R_mi,q d_q and v_mq = R_mq,i d_i + R_mq,q d_q, so the
    cross terms, each mixer's output as the other path drives the core, are
    taken out before the paths are compared.
    """
    return tuple(np.linalg.solve(responses_matrix(responses, ("mi", "mq")), np.array(run.mixers)))


def switching_factors(responses, run):
    """(s_i, s_q), each path's drive in operation over its held-switch drive."""
    return tuple(each / held for each, held in zip(drives_in_operation(responses, run), run.drives))


def if_through_held_core(responses, run):
    """v_if = R_if,i d_i + R_if,q d_q with the drives in operation."""
    return complex((responses_matrix(responses, ("if",)) @ np.array(drives_in_operation(responses, run)))[0])


def irr_held_db(responses, wanted, image):
    """IRR of the held-switch model from the runs' own RF and LO: the held response to each held drive."""
    def held(run):
        return sum(responses["if"][slot] * run.drives[slot] for slot in range(2))
    return rejection_db(held(wanted), held(image))


def irr_switched_db(responses, wanted, image):
    """IRR of the held core driven by the drives in operation, so that only the core differs from the transient."""
    return rejection_db(if_through_held_core(responses, wanted), if_through_held_core(responses, image))


def report(responses, wanted, image, irr_db):
    """Print each path's switching factor and the shares of the model's distance that the switching and the core take."""
    for label, run in (("wanted", wanted), ("image", image)):
        factor_i, factor_q = switching_factors(responses, run)
        ratio = factor_q / factor_i
        print(f"switching_{label}_i = {abs(factor_i):.5f}")
        print(f"switching_{label}_i_deg = {math.degrees(cmath.phase(factor_i)):.3f}")
        print(f"switching_{label}_q_over_i_pct = {100 * (abs(ratio) - 1):.4f}")
        print(f"switching_{label}_q_over_i_deg = {math.degrees(cmath.phase(ratio)):.4f}")
    held = irr_held_db(responses, wanted, image)
    switched = irr_switched_db(responses, wanted, image)
    print(f"irr_switched_db = {switched:.3f}")
    print(f"model_switching_error_db = {switched - held:.3f}")
    print(f"model_core_error_db = {irr_db - switched:.3f}")
