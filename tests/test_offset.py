"""IF output offset from the held states"""

import pytest

from cerqmix import decks


def test_offset_is_the_mean_of_the_four_states():
    print("RF pair offset of +-8 mV cancels over the quad's states, 3 mV of core offset stays")
    values = {"offset0": 0.011, "offset1": 0.011, "offset2": -0.005, "offset3": -0.005}
    assert decks.if_offset(values) == pytest.approx(0.003)


def test_offset_keeps_its_sign():
    print("a negative offset stays negative")
    values = {"offset0": -0.020, "offset1": -0.010, "offset2": -0.030, "offset3": -0.020}
    assert decks.if_offset(values) == pytest.approx(-0.020)


def test_offset_deck_holds_each_state_once():
    print("the four held states are distinct and each is printed")
    lines = decks.offset_control().splitlines()
    assert sorted(set(decks.OFFSET_HOLDS)) == sorted(decks.OFFSET_HOLDS) and len(decks.OFFSET_HOLDS) == 4
    for name in decks.offset_names():
        assert any(line.startswith(f'echo "{name} = ') for line in lines)
    assert lines.count("op") == 4


def test_missing_state_fails():
    print("a state that ngspice did not print fails")
    with pytest.raises(KeyError):
        decks.if_offset({"offset0": 0.0, "offset1": 0.0, "offset2": 0.0})
