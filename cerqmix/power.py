"""Off current and settling of the IF after EN or VDD rises"""

import re
from pathlib import Path

import numpy as np

from . import decks
from .irr import RecordError, rising_rows

# settling bands
CM_BAND_V = 10e-3
SINK_BAND = 0.01

# The final value is the mean of the record's last stretch, and that stretch must itself lie in the band.
FINAL_S = 2e-6


class PowerError(RuntimeError):
    pass


def sink_devices(netlist):
    """ngspice drain-current vectors of the IF sinks' bottom devices, the ones gated by VBN in ifcore."""
    text = Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+ifcore\b.*?^\s*\.ends", text, flags=re.I | re.M | re.S)
    if decks.core_drawn(netlist):
        if not match:
            raise PowerError(f"{netlist}: no ifcore subcircuit")
        names = []
        for line in match.group(0).splitlines():
            fields = line.split()
            if len(fields) > 5 and fields[0].lower().startswith("x") and fields[2].upper() == "VBN":
                if fields[5].lower() != "sky130_fd_pr__nfet_01v8":
                    raise PowerError(f"{netlist}: {fields[0]} on VBN is a {fields[5]}, not a sink nfet")
                names.append(f"xdut.xcore.{fields[0].lower()}")
    else:
        names = [f"xdut.xcore.{pair}.{sink}.xb" for pair in ("xgmr", "xgmc") for sink in ("xsa", "xsb")]
    if not names:
        raise PowerError(f"{netlist}: ifcore has no device on VBN")
    return [f"@m.{name}.msky130_fd_pr__nfet_01v8[id]" for name in names]


def read_record(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: no record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PowerError(f"{path}: {len(lines)} lines, no record")
    header = lines[0].split()
    if header[1:] != columns:
        raise PowerError(f"{path}: columns {header[1:]}, expected {columns}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PowerError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise PowerError(f"{path}: garbled record")
    try:
        return rising_rows(data, path)
    except RecordError as error:
        raise PowerError(str(error)) from None


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PowerError(f"window {start:.3e} to {stop:.3e} s lies outside the record ({time[0]:.3e} to {time[-1]:.3e} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def settle_time(time, value, band, start):
    """Time from start until value stays within band of its final value, with that final value.

    The final value is the mean of the last FINAL_S of the record, and the
    record fails if it is still outside the band there.
    """
    if time[-1] - FINAL_S <= start:
        raise PowerError(f"record ends at {time[-1]:.3e} s, too soon after {start:.3e} s")
    final = mean_between(time, value, time[-1] - FINAL_S, time[-1])
    outside = np.abs(value - final) > band
    if np.any(outside & (time >= time[-1] - FINAL_S)):
        raise PowerError(f"not settled by the end of the record at {time[-1]:.3e} s")
    after = outside & (time >= start)
    if not np.any(after):
        return 0.0, final
    last = np.nonzero(after)[0][-1]
    return float(time[last + 1] - start), final


def settling(time, cm, sink, start):
    """Settling time of the IF common mode and of the sinks' current, and the later of the two."""
    cm_s, cm_final = settle_time(time, cm, CM_BAND_V, start)
    sink_final = mean_between(time, sink, time[-1] - FINAL_S, time[-1])
    if sink_final <= 0:
        raise PowerError(f"final sink current {sink_final:.3e} A is not positive")
    sink_s, _ = settle_time(time, sink, SINK_BAND * sink_final, start)
    return {"cm_s": cm_s, "cm_final_v": cm_final, "sink_s": sink_s, "sink_final_a": sink_final, "settle_s": max(cm_s, sink_s)}


def write_trace(path, time, cm, sink, start, points=400):
    """Small text record of the IF common mode and the sinks' current against time after start."""
    keep = time >= start
    grid = np.linspace(start, time[-1], points)
    rows = np.column_stack([(grid - start) * 1e6, np.interp(grid, time[keep], cm[keep]), np.interp(grid, time[keep], sink[keep]) * 1e6])
    np.savetxt(path, rows, fmt="%.6g", header="time_us if_cm_v sink_ua")
    print(f"wrote {path}")
