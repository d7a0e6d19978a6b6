"""LO pin drive from a transient record"""

import math
from dataclasses import dataclass

import numpy as np

from .irr import RecordError, last_window

LO_HZ = 905e6
PERIODS = 18

# The charge that a pin takes while its driver pulls up must come back while it pulls down.
# A larger residue means the gate bias is still moving or the record is not that of the pin.
BALANCE = 0.05


@dataclass
class PinDrive:
    rms_a: float
    supply_a: float
    capacitance_f: float
    power_w: float


def pin_drive(time, current, vdd, rise_s, freq=LO_HZ, periods=PERIODS):
    """Drive of one LO pin over the last `periods` LO periods of a record.

    `current` flows from the driver into the pin, and `rise_s` is a time at
    which the driver starts its rise to `vdd`. An ideal rail-to-rail driver
    draws from its supply the charge that enters the pin from that instant
    until its fall starts half a period later. That charge over vdd is the
    pin's equivalent capacitance.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or len(time) < 2:
        raise RecordError("time and current must be equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise RecordError("non-finite value in the pin record")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase")
    if vdd <= 0:
        raise RecordError(f"supply of {vdd} V")

    # last whole periods
    period = 1 / freq
    window = periods * period
    times, values = last_window(time, current, window)

    # steps must resolve the edges
    coarsest = np.max(np.diff(times))
    if coarsest > period / 50:
        raise RecordError(f"record steps of {coarsest:.3g} s are too coarse for the {freq:g} Hz LO")

    # charge of each step, sorted by the driver's half at the step's middle
    charge = (values[1:] + values[:-1]) / 2 * np.diff(times)
    middle = (times[1:] + times[:-1]) / 2
    pulling_up = np.mod(middle - rise_s, period) < period / 2
    high = float(np.sum(charge[pulling_up])) / periods
    low = float(np.sum(charge[~pulling_up])) / periods
    if high <= 0:
        raise RecordError(f"the pin takes {high:.3g} C while its driver pulls up; the edge times do not fit the record")
    if abs(high + low) > BALANCE * high:
        raise RecordError(f"the pin's charge does not balance: {high:.4g} C up, {low:.4g} C down")

    # rms from the trapezoid of the squared current
    squared = (values[1:] ** 2 + values[:-1] ** 2) / 2 * np.diff(times)
    rms = math.sqrt(float(np.sum(squared)) / window)

    supply = high * freq
    return PinDrive(rms_a=rms, supply_a=supply, capacitance_f=high / vdd, power_w=supply * vdd)


def heaviest(drives):
    """Name of the pin whose driver draws the most supply current."""
    if not drives:
        raise RecordError("no LO pins")
    return max(drives, key=lambda name: drives[name].supply_a)
