"""IF record reader and image rejection extractor"""

import math
from pathlib import Path

import numpy as np

IF_HZ = 10e6
WINDOW_S = 200e-9


class RecordError(ValueError):
    pass


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, "time" first.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: empty record")

    # header row
    names = lines[0]
    if names[0].lower() != "time":
        raise RecordError(f"{path}: first column is {names[0]!r}, not time")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    data = rising_rows(data, path)
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_rows(data, path):
    """Rows of a record whose first column is time, each repeated time after its first row dropped.

    Two accepted steps closer than the printed precision print as one time,
    so a repeat is dropped, but a time that goes back fails the record.
    """
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise RecordError(f"{path}:{row}: time goes back")
    return data[np.concatenate(([True], steps > 0))]


def tone(time, signal, freq, window=WINDOW_S):
    """Complex amplitude of one DFT bin over the last `window` seconds.

    The window must hold a whole number of periods of `freq`; the record is
    resampled uniformly, because ngspice steps are not.
    """
    periods = window * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise RecordError(f"window of {window:g} s is not a whole number of periods at {freq:g} Hz")
    stop = time[-1]
    start = stop - window
    if start < time[0] - 1e-15:
        raise RecordError(f"record of {stop - time[0]:.3g} s is shorter than the {window:.3g} s window")

    # steps fine enough that linear interpolation costs under 0.2 %
    inside = time[time >= start - 1e-15]
    coarsest = np.max(np.diff(inside)) if len(inside) > 1 else window
    if coarsest > 1 / (freq * 50):
        raise RecordError(f"record steps of {coarsest:.3g} s are too coarse for {freq:g} Hz")

    # uniform resample, at least 64 points a period
    points = max(4096, int(64 * round(periods)))
    grid = start + window * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    phasor = np.exp(-2j * math.pi * freq * (grid - start))
    return 2.0 * np.mean(samples * phasor)


def last_window(time, signal, window):
    """Times and values of the last `window` seconds, starting exactly at its edge."""
    stop = time[-1]
    start = stop - window
    if start < time[0] - 1e-15:
        raise RecordError(f"record of {stop - time[0]:.3g} s is shorter than the {window:.3g} s window")
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return times, values


def window_mean(time, signal, window=WINDOW_S):
    """Time average over the last `window` seconds.

    The steps are weighted by their length, because ngspice crowds its
    points around the LO edges, where the supply current peaks.
    """
    times, values = last_window(time, signal, window)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / window)


def irr_db(wanted, image, freq=IF_HZ, window=WINDOW_S):
    """Signed image rejection: the wanted run's IF tone over the image run's.

    `wanted` and `image` are (time, signal) pairs of the differential IF.
    A flipped sideband gives a negative figure.
    """
    wanted_amplitude = abs(tone(*wanted, freq, window))
    image_amplitude = abs(tone(*image, freq, window))
    if wanted_amplitude == 0 or image_amplitude == 0:
        raise RecordError("a run has no IF tone at all")
    return 20 * math.log10(wanted_amplitude / image_amplitude)


def irr_formula_db(gain_ratio, phase_error_rad):
    """IRR from gain ratio A and phase error t of a Hartley combiner."""
    cosine = math.cos(phase_error_rad)
    upper = 1 + 2 * gain_ratio * cosine + gain_ratio**2
    lower = 1 - 2 * gain_ratio * cosine + gain_ratio**2
    if lower <= 0:
        return math.inf
    return 10 * math.log10(upper / lower)

