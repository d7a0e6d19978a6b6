"""LO pin drive on synthetic pin currents"""

import math

import numpy as np
import pytest

from cerqmix import decks
from cerqmix.irr import RecordError
from cerqmix.lo_drive import PinDrive, heaviest, pin_drive

PERIOD = 1 / 905e6
EDGE = 62.5e-12
VDD = 1.8
CAP = 130e-15


def edge_steps(stop, rise):
    """Steps of 10 ps, with 0.5 ps ones on each edge and the decay after it, as ngspice crowds them."""
    points = [np.arange(0.0, stop, 10e-12)]
    for edge in np.arange(rise % (PERIOD / 2), stop, PERIOD / 2):
        points += [np.linspace(edge, edge + EDGE, 126), edge + EDGE + np.geomspace(1e-15, 100e-12, 80)]
    time = np.unique(np.concatenate(points))
    return time[time <= stop]


def ramp_current(time, rise, cap=CAP, ohms=5.0):
    """Current into C through a resistor from a pin that ramps to VDD from `rise` and back half a period later."""
    tau = ohms * cap
    slope_current = cap * VDD / EDGE
    phase = np.mod(time - rise, PERIOD / 2)
    sign = np.where(np.mod(time - rise, PERIOD) < PERIOD / 2, 1.0, -1.0)
    during = slope_current * (1 - np.exp(-phase / tau))
    after = slope_current * (1 - np.exp(-EDGE / tau)) * np.exp(-(phase - EDGE) / tau)
    current = sign * np.where(phase < EDGE, during, after)
    return np.where(time < rise, 0.0, current)


def test_capacitance_and_currents_of_a_ramped_capacitor():
    print("130 fF driven in 62.5 ps ramps at 1.8 V")
    time = edge_steps(30e-9, 0.0)
    drive = pin_drive(time, ramp_current(time, 0.0), VDD, 0.0)
    assert drive.capacitance_f == pytest.approx(CAP, rel=1e-3)
    assert drive.supply_a == pytest.approx(CAP * VDD / PERIOD, rel=1e-3)
    assert drive.power_w == pytest.approx(CAP * VDD**2 / PERIOD, rel=1e-3)
    assert drive.rms_a == pytest.approx(CAP * VDD / EDGE * math.sqrt(2 * EDGE / PERIOD), rel=2e-2)


def test_an_inverted_pin_reads_the_same_from_its_own_rise():
    rise = decks.lo_rises()["loin"]
    time = edge_steps(30e-9, rise)
    drive = pin_drive(time, ramp_current(time, rise), VDD, rise)
    assert drive.capacitance_f == pytest.approx(CAP, rel=5e-3)


def test_a_slow_50_ohm_edge_gives_c():
    time = edge_steps(30e-9, 0.0)
    drive = pin_drive(time, ramp_current(time, 0.0, ohms=50.0), VDD, 0.0)
    assert drive.capacitance_f == pytest.approx(CAP, rel=1e-3)


def test_the_other_pins_rise_fails():
    time = edge_steps(30e-9, 0.0)
    with pytest.raises(RecordError, match="edge times"):
        pin_drive(time, ramp_current(time, 0.0), VDD, decks.lo_rises()["loin"])


def test_a_doubled_load_reads_double():
    time = edge_steps(30e-9, 0.0)
    single = pin_drive(time, ramp_current(time, 0.0), VDD, 0.0)
    double = pin_drive(time, ramp_current(time, 0.0, 2 * CAP), VDD, 0.0)
    assert double.capacitance_f / single.capacitance_f == pytest.approx(2.0, rel=1e-3)


def test_unbalanced_charge_fails():
    time = edge_steps(30e-9, 0.0)
    current = ramp_current(time, 0.0) + 0.2e-3
    with pytest.raises(RecordError, match="balance"):
        pin_drive(time, current, VDD, 0.0)


def test_short_record_fails():
    time = edge_steps(10e-9, 0.0)
    with pytest.raises(RecordError, match="shorter"):
        pin_drive(time, ramp_current(time, 0.0), VDD, 0.0)


def test_coarse_record_fails():
    time = np.arange(0, 30e-9, 50e-12)
    with pytest.raises(RecordError, match="coarse"):
        pin_drive(time, ramp_current(time, 0.0), VDD, 0.0)


def test_garbled_record_fails():
    time = edge_steps(30e-9, 0.0)
    current = ramp_current(time, 0.0)
    current[len(current) // 2] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        pin_drive(time, current, VDD, 0.0)
    with pytest.raises(RecordError, match="equal"):
        pin_drive(time, current[:-3], VDD, 0.0)


def test_heaviest_pin_in_both_orders():
    light = PinDrive(rms_a=1e-3, supply_a=0.20e-3, capacitance_f=125e-15, power_w=0.36e-3)
    heavy = PinDrive(rms_a=1e-3, supply_a=0.21e-3, capacitance_f=130e-15, power_w=0.38e-3)
    assert heaviest({"loip": light, "loqn": heavy}) == "loqn"
    assert heaviest({"loip": heavy, "loqn": light}) == "loip"
    with pytest.raises(RecordError):
        heaviest({})
