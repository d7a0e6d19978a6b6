"""LO gate peak over a record from t = 0"""

import numpy as np
import pytest

from cerqmix.irr import RecordError, peak_from_start

GATES = ["gate_0", "gate_1"]


def record(start=0.0):
    time = np.linspace(start, start + 10e-9, 101)
    return {
        "time": time,
        "gate_0": 1.5 + 0.2 * np.sin(2 * np.pi * 905e6 * time),
        "gate_1": np.where(time < 1e-9, 1.93, 1.5),
    }


def test_first_edge_peak_is_found():
    print("peak on the first edge of gate_1")
    assert peak_from_start(record(), GATES) == pytest.approx(1.93)


def test_peak_taken_over_every_column_in_either_order():
    print("same peak with the columns in both orders")
    assert peak_from_start(record(), GATES[::-1]) == peak_from_start(record(), GATES)


def test_record_starting_late_fails():
    print("a record from 190 ns has lost its first edges")
    with pytest.raises(RecordError, match="first edges"):
        peak_from_start(record(start=190e-9), GATES)


def test_missing_gate_column_fails():
    print("a record without gate_1 fails")
    short = record()
    del short["gate_1"]
    with pytest.raises(RecordError, match="gate_1"):
        peak_from_start(short, GATES)
