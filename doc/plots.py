"""cerqmix datasheet plots"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
ROOT = DOC.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(DOC))

import make_datasheet as sheet  # noqa: E402
from cerqmix.irr import irr_formula_db  # noqa: E402
from cerqmix.trim import CODES  # noqa: E402

SPEC = "build/signoff/cerqmix/spec"
SIZE = (7.0, 3.4)
DPI = 100

# lines that the benches print
BAND = ("IF ", re.compile(r"IF (\S+) MHz: model IRR (\S+) dB"))
TRIM = ("code ", re.compile(r"code +(\S+): Q over I (\S+), phase error (\S+) deg"))
LO_SWEEP = ("LO quadrature error ", re.compile(r"LO quadrature error (\S+) deg: model IRR (\S+) dB"))
POWER = ("RF ", re.compile(r"RF (\S+) dBm: gain (\S+) dB"))
LO_ERRORS_DEG = [1, 2, 3]


class PlotError(Exception):
    pass


def read_log(spec, bench, corner):
    path = Path(spec) / bench / corner / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such log (signoff run {sheet.MODELS_CONFIG} leaves it)")
    return path, path.read_text().splitlines()


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def matches(log, kind):
    """Numbers of every line of one kind; a line that starts like one and does not match fails."""
    path, lines = log
    prefix, pattern = kind
    found = []
    for index, line in enumerate(lines, start=1):
        if not line.startswith(prefix):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{index}: garbled line {line!r}")
        found.append(tuple(parse_number(text, f"{path}:{index}") for text in match.groups()))
    return found


def figure(log, name):
    """The last 'name = number' that a bench printed."""
    path, lines = log
    found = [line for line in lines if line.split("=")[0].strip() == name]
    if not found:
        raise PlotError(f"{path}: no {name} printed")
    return parse_number(found[-1].split("=", 1)[1].strip(), f"{path}: {name}")


def row_corners(config, name):
    for row in config.rows:
        if row.name == name:
            return row.corners
    raise PlotError(f"{config.path}: no row {name}")


def row_limit(config, name):
    for row in config.rows:
        if row.name == name:
            return row.minimum if row.minimum is not None else row.maximum
    raise PlotError(f"{config.path}: no row {name}")


def band(spec, corner):
    """IF frequency (MHz) and model IRR (dB) across the band."""
    log = read_log(spec, "model", corner)
    points = sorted(matches(log, BAND))
    if len(points) < 2:
        raise PlotError(f"{log[0]}: {len(points)} band points, need two or more")
    if len({freq for freq, _ in points}) != len(points):
        raise PlotError(f"{log[0]}: a band frequency is printed twice")
    return np.array(points)


def trim_sweep(spec, corner):
    """IRR of every trim code from the irr bench's search, and the code chosen."""
    log = read_log(spec, "irr", corner)
    points = matches(log, TRIM)
    codes = [code for code, _, _ in points]
    if sorted(codes) != list(range(CODES)):
        raise PlotError(f"{log[0]}: trim search printed codes {codes}, not 0 to {CODES - 1} once each")
    chosen = figure(log, "trim_code")
    if chosen not in codes:
        raise PlotError(f"{log[0]}: trim_code {chosen:g} is not a code of the search")
    irr = {int(code): irr_formula_db(ratio, math.radians(phase)) for code, ratio, phase in points}
    return [irr[code] for code in range(CODES)], int(chosen)


def chosen_codes(spec, corners):
    return {corner: trim_sweep(spec, corner)[1] for corner in corners}


def lo_error(spec, corner):
    """Model IRR against LO quadrature error: the printed sweep, else the three fixed points."""
    log = read_log(spec, "model", corner)
    points = sorted(matches(log, LO_SWEEP))
    if points:
        if len(points) < 2:
            raise PlotError(f"{log[0]}: the LO quadrature sweep has one point")
        return np.array(points), True
    points = [(0.0, figure(log, "irr_db"))]
    points += [(float(error), figure(log, f"irr_lo_error_{error}deg_db")) for error in LO_ERRORS_DEG]
    return np.array(points), False


def lo_sweep_printed(spec, corners):
    """True when the model bench printed its sweep at every corner; a mix fails."""
    printed = {corner: lo_error(spec, corner)[1] for corner in corners}
    if len(set(printed.values())) > 1:
        raise PlotError(f"{spec}: the model bench printed the LO quadrature sweep at some corners only: {printed}")
    return all(printed.values())


def compression(spec, corner):
    """RF power (dBm), gain (dB) and the 1 dB compression point."""
    log = read_log(spec, "p1db", corner)
    points = sorted(matches(log, POWER))
    if len(points) < 2:
        raise PlotError(f"{log[0]}: {len(points)} power points, need two or more")
    return np.array(points), figure(log, "p1db_dbm")


def mismatch(spec, config, name):
    """Values of a sampled row, one a sample."""
    row = next((row for row in config.rows if row.name == name), None)
    if row is None or not row.samples:
        raise PlotError(f"{config.path}: no sampled row {name}")
    values = [value for value in sheet.read_values(Path(spec) / "values.csv") if value.row == name]
    samples = sorted(value.sample for value in values if value.sample is not None)
    if samples != list(range(1, row.samples + 1)) or len(values) != row.samples:
        raise PlotError(f"{spec}/values.csv: row {name} has samples {samples}, not 1 to {row.samples}")
    return np.array([value.value for value in values])


def wake_trace(spec, corner):
    """Time after EN rises (us), IF common mode (V) and the IF sinks' current (uA), with the wake-up time."""
    path = Path(spec) / "power" / corner / "wake.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no such record (the power bench writes it)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: garbled record")
    return data, figure(read_log(spec, "power", corner), "wake_us")


def save(axes, path, title, note):
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(True, alpha=0.3)
    axes.figure.tight_layout()
    metadata = {"Title": title, "Software": "doc/plots.py", "Description": note}
    axes.figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(axes.figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_band(spec, config, output, note):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in row_corners(config, "irr_band"):
        points = band(spec, corner)
        axes.plot(points[:, 0], points[:, 1], marker="o", markersize=3, label=corner)
    axes.axhline(row_limit(config, "irr_band"), color="black", linestyle="--", linewidth=1, label="irr_band limit")
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("IRR (dB)")
    save(axes, output / "irr_band.png", "Model IRR across the IF band", note)


def plot_trim(spec, config, output, note):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in row_corners(config, "irr_10mhz"):
        irr, chosen = trim_sweep(spec, corner)
        line, = axes.plot(range(CODES), irr, marker="o", markersize=3, label=f"{corner} process")
        axes.plot(chosen, irr[chosen], marker="o", markersize=10, fillstyle="none", color=line.get_color())
    axes.set_xticks(range(CODES))
    axes.set_xlabel("trim code (TRIM3..TRIM0)")
    axes.set_ylabel("predicted IRR (dB)")
    save(axes, output / "irr_trim.png", "Trim search at 27 C and 1.8 V, held switches", note)


def plot_lo_error(spec, config, output, note):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in row_corners(config, "irr_band"):
        points, _ = lo_error(spec, corner)
        axes.plot(points[:, 0], points[:, 1], marker="o", markersize=3, label=corner)
    limit = row_limit(config, "irr_10mhz")
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label="irr_10mhz limit")
    axes.set_xlabel("LO quadrature error (deg)")
    axes.set_ylabel("model IRR at 10 MHz (dB)")
    save(axes, output / "irr_lo_error.png", "Model IRR against LO quadrature error", note)


def plot_compression(spec, config, output, note):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in row_corners(config, "p1db_corners"):
        points, point = compression(spec, corner)
        power, gain = points[:, 0], points[:, 1]
        line, = axes.plot(power, power + gain, marker="o", markersize=3, label=f"{corner}, 1 dB at {point:.1f} dBm")
        axes.plot(power, power + gain[0], color=line.get_color(), linestyle="--", linewidth=0.8)
        axes.plot(point, point + gain[0] - 1, marker="x", markersize=9, color=line.get_color())
    axes.axvline(row_limit(config, "p1db"), color="black", linestyle=":", linewidth=1, label="p1db limit")
    axes.set_xlabel("available RF power (dBm)")
    axes.set_ylabel("RF power + gain (dB)")
    save(axes, output / "compression.png", "IF output against RF input power", note)


def plot_mismatch(spec, config, output, note):
    values = mismatch(spec, config, "irr_model_mismatch")
    _, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(math.floor(values.min()), math.ceil(values.max()) + 1.0, 1.0)
    axes.hist(values, bins=bins, color="tab:blue", edgecolor="white")
    limit = row_limit(config, "irr_model_mismatch")
    axes.axvline(limit, color="black", linestyle="--", linewidth=1, label="irr_model_mismatch\nlimit")
    axes.set_xlabel("model IRR at 10 MHz (dB)")
    axes.set_ylabel("samples")
    corner = row_corners(config, "irr_model_mismatch")[0]
    save(axes, output / "irr_mismatch.png", f"Model IRR over {len(values)} mismatch samples at {corner}", note)


def plot_wake(spec, config, output, note):
    corners = row_corners(config, "wake_us")
    traces = {corner: wake_trace(spec, corner) for corner in corners}
    slowest = max(corners, key=lambda corner: traces[corner][1])
    shown = ["tt"] if slowest == "tt" else ["tt", slowest]
    _, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 1.6 * SIZE[1]), sharex=True)
    for corner in shown:
        data, wake = traces[corner]
        line, = upper.plot(data[:, 0], data[:, 1], label=f"{corner}, settled at {wake:.2f} us")
        lower.plot(data[:, 0], data[:, 2], color=line.get_color(), label=corner)
        for axes in (upper, lower):
            axes.axvline(wake, color=line.get_color(), linestyle=":", linewidth=1)
    limit = row_limit(config, "wake_us")
    upper.axvline(limit, color="black", linestyle="--", linewidth=1, label="wake_us limit")
    lower.set_xlim(0, 2 * limit)
    upper.set_ylabel("IF common mode (V)")
    lower.set_ylabel("IF sinks' current (uA)")
    lower.set_xlabel("time after EN rises (us)")
    lower.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    lower.grid(True, alpha=0.3)
    save(upper, output / "wake_up.png", "IF wake-up after EN rises, transistors", note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from the run folders of signoff run.")
    parser.add_argument("spec", nargs="?", default=ROOT / SPEC, type=Path,
                        help=f"spec folder of signoff run {sheet.MODELS_CONFIG} (default {SPEC})")
    parser.add_argument("--commit", help="commit of the tree that ran signoff run (default: HEAD, from git)")
    parser.add_argument("--output", default=DOC, type=Path, help="folder for the plots (default doc)")
    arguments = parser.parse_args(argv)

    spec, output = arguments.spec.resolve(), arguments.output.resolve()
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such run folder (signoff run {sheet.MODELS_CONFIG} leaves it)")
        config = sheet.load_config(sheet.MODELS_CONFIG)
        commit, _ = sheet.run_name(arguments.commit)
        note = f"written by doc/plots.py from signoff run {sheet.MODELS_CONFIG} of commit {commit}"
        print(f"reading {spec}")
        for plot in (plot_band, plot_trim, plot_lo_error, plot_compression, plot_mismatch, plot_wake):
            plot(spec, config, output, note)
    except (PlotError, sheet.DatasheetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
