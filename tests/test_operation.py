"""Held-switch paths against the circuit in operation"""

import cmath
import math

import numpy as np
import pytest

from cerqmix import decks, operation
from cerqmix.model import SWITCHING_GAIN

# held responses of the IF and of each mixer's output to each path alone, with cross terms;
# the Q path is 2 % and 0.6 deg away from +j times the I path
CORE_I = 0.40 - 0.29j
RESPONSES = {
    "if": (CORE_I, 1.02j * cmath.exp(0.01j) * CORE_I),
    "mi": (6.1 + 0.4j, 0.02 - 0.01j),
    "mq": (-0.015 + 0.02j, 6.2 + 0.3j),
}
WANTED_DRIVES = (0.003 - 0.004j, -0.004 - 0.003j)
IMAGE_DRIVES = (0.003 + 0.004j, -0.004 + 0.003j)


def run(drives, switching=(1.0, 1.0), core=(0.0, 0.0)):
    """A transient with each path's drive scaled by its switching factor and its core by 1 + c."""
    working = [drive * factor for drive, factor in zip(drives, switching)]
    mixers = tuple(sum(RESPONSES[node][slot] * working[slot] for slot in range(2)) for node in ("mi", "mq"))
    if_out = sum(RESPONSES["if"][slot] * working[slot] * (1 + core[slot]) for slot in range(2))
    return operation.Run(if_out, mixers, drives)


def test_held_drive_turns_each_sideband_its_own_way():
    print("quad at +90 deg, unit input")
    above = operation.held_drive(1.0, 1.0, 1.0, math.pi / 2, below_lo=False)
    below = operation.held_drive(1.0, 1.0, 1.0, math.pi / 2, below_lo=True)
    assert above == pytest.approx(-1j * SWITCHING_GAIN)
    assert below == pytest.approx(1j * SWITCHING_GAIN)
    assert operation.held_drive(0.5, 1.0, 1j, 0.0, below_lo=True) == pytest.approx(-0.5j * SWITCHING_GAIN)


@pytest.mark.parametrize("switching", [(0.95, 0.94 * cmath.exp(0.01j)), (0.94 * cmath.exp(0.01j), 0.95)])
def test_switching_factors_come_back_through_the_cross_terms(switching):
    factors = operation.switching_factors(RESPONSES, run(WANTED_DRIVES, switching))
    assert factors == pytest.approx(switching, rel=1e-9)


def test_held_runs_leave_the_model_where_it_is():
    wanted, image = run(WANTED_DRIVES), run(IMAGE_DRIVES)
    held = operation.irr_held_db(RESPONSES, wanted, image)
    assert operation.irr_switched_db(RESPONSES, wanted, image) == pytest.approx(held, abs=1e-9)


def test_common_switching_factor_does_not_move_the_rejection():
    wanted, image = run(WANTED_DRIVES, (0.5, 0.5)), run(IMAGE_DRIVES, (0.5, 0.5))
    assert operation.irr_switched_db(RESPONSES, wanted, image) == pytest.approx(
        operation.irr_held_db(RESPONSES, wanted, image), abs=1e-9)


def test_switching_difference_between_the_paths_moves_it():
    wanted, image = run(WANTED_DRIVES, (1.0, 1.01)), run(IMAGE_DRIVES, (1.0, 1.01))
    held = operation.irr_held_db(RESPONSES, wanted, image)
    assert abs(operation.irr_switched_db(RESPONSES, wanted, image) - held) > 0.01


def test_report_splits_the_distance(capsys):
    switching, core = (0.95, 0.9495), (0.004j, 0.0)
    wanted, image = run(WANTED_DRIVES, switching, core), run(IMAGE_DRIVES, switching, core)
    transistors = 20 * math.log10(abs(wanted.if_out) / abs(image.if_out))
    operation.report(RESPONSES, wanted, image, transistors)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    held = operation.irr_held_db(RESPONSES, wanted, image)
    parts = float(printed["model_switching_error_db"]) + float(printed["model_core_error_db"])
    assert parts == pytest.approx(transistors - held, abs=2e-3)
    assert float(printed["model_core_error_db"]) != pytest.approx(0, abs=0.01)
    assert float(printed["switching_wanted_q_over_i_pct"]) == pytest.approx(-0.0526, abs=1e-3)


def test_mixers_that_do_not_tell_the_paths_apart_fail():
    flat = {**RESPONSES, "mi": (1.0, 1.0), "mq": (2.0, 2.0)}
    with pytest.raises(np.linalg.LinAlgError):
        operation.switching_factors(flat, run(WANTED_DRIVES))


def test_held_responses_read_each_node_and_fail_on_a_missing_state():
    values = {}
    for state, (sign_i, sign_q) in {"pp": (1, 1), "np": (-1, 1), "pn": (1, -1)}.items():
        for name, (path_i, path_q) in (("bandg", RESPONSES["if"]), ("bandmi", RESPONSES["mi"]), ("bandmq", RESPONSES["mq"])):
            label = name[:5] + state + name[5:]
            value = sign_i * path_i + sign_q * path_q
            values[f"{label}_re"], values[f"{label}_im"] = value.real, value.imag
    responses = decks.held_responses(values)
    for node in RESPONSES:
        assert responses[node] == pytest.approx(RESPONSES[node])
    del values["bandmpnq_re"]
    with pytest.raises(KeyError):
        decks.held_responses(values)
