"""Crossing corners: the irr, pair and lo_gate benches outside CI beside the locked corners, tabulated in doc/crossings.rst"""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix.spice import FIGURE, ROOT  # noqa: E402

CONFIG = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"
TREE = ROOT / "build" / "crossings.tree"  # signoff sim refuses an --out folder that holds other files
TABLE = ROOT / "doc" / "crossings.rst"
MISMATCH = ROOT / "build" / "crossings_mismatch"
SAMPLES = 30
# (row of the model bench, what it holds)
MISMATCH_ROWS = [
    ("irr_model_mismatch", "image rejection of each sample, model of the held-switch .ac"),
    ("irr_lo_error_budget", "the same with 1 deg of LO quadrature error, nominal sample"),
]

# (bench, figure, heading, which value is the worst)
COLUMNS = [
    ("irr", "irr_db", "IRR (dB)", "lowest"),
    ("pair", "phase_deg", "phase (deg)", "farthest from 90"),
    ("irr", "trim_code", "trim code", None),
    ("pair", "trim_code", "pair trim code", None),
    ("pair", "sink_rout_kohm", "sink r_out (kohm)", "lowest"),
    ("lo_gate", "lo_gate_max_v", "LO gate max at 1.98 V (V)", "highest"),
    ("irr", "gain_db", "gain (dB)", "lowest"),
    ("irr", "rf_vds_min_v", "RF pair VDS min (V)", "lowest"),
    ("irr", "model_error_db", "model distance (dB)", "highest"),
]
RANKING = {
    "lowest": lambda value: -value,
    "highest": lambda value: value,
    "farthest from 90": lambda value: abs(value - 90),
}


def crossing_corners():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner for corner in config["corner"]]


def locked_corners(config=CONFIG):
    """Corners of the files that the crossings' configuration includes, in the order they are read."""
    corners = []
    included = tomllib.loads((ROOT / config).read_text()).get("include")
    for path in [included] if isinstance(included, str) else included or []:
        text = tomllib.loads((ROOT / path).read_text())
        corners += locked_corners(path) + text.get("corner", [])
    return corners


def bench_figures(bench, corner):
    """Figures that one bench printed at one corner, or the reason there are none."""
    # a command bench leaves command.log, a deck run.log; a row run at a set supply (lo_gate at
    # 1.98 V) leaves its folder under the corner's name with the supply appended
    folders = [folder for folder in [OUT / "spec" / bench / corner, *(OUT / "spec" / bench).glob(f"{corner}_vdd_*")]
               if folder.is_dir()]
    if len(folders) != 1:
        return None, f"{len(folders)} run folders for {bench} at {corner}, need one"
    folder = folders[0]
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if len(logs) != 1:
        return None, f"{len(logs)} logs for {bench} at {corner}, need one"
    log = logs[0]
    return {match.group(1): float(match.group(2)) for match in FIGURE.finditer(log.read_text())}, None


def netlist_kind():
    """How the benches took ifcore, from the header of the netlist that signoff handed them."""
    kinds = set()
    for cells in sorted((OUT / "spec").glob("*/*/cells.spice")):
        text = cells.read_text()
        kinds.add("extracted layout" if re.search(r"^\* ifcore, extracted", text, flags=re.M) else "schematic")
    return ", ".join(sorted(kinds)) or "unknown"


def tree_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def passives_of(corner):
    """res and cap of a corner; a corner that names neither has typical passives."""
    return corner.get("res", "typical"), corner.get("cap", "typical")


def apart(corner):
    res, cap = passives_of(corner)
    return res != cap


def describe(corner):
    res, cap = passives_of(corner)
    passives = f"res {res}, cap {cap}" if apart(corner) else f"res and cap {res}"
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives}"


def mismatch_figures(crossing):
    """Values of the model bench's mismatch rows at one crossing, or the reason there are none."""
    if crossing is None:
        return None, "no crossing has an image rejection figure"
    values_file = MISMATCH / "spec" / "values.csv"
    if not values_file.is_file():
        return None, f"no mismatch run at {crossing}: {values_file.relative_to(ROOT)} is missing"
    found = {row: [] for row, about in MISMATCH_ROWS}
    for line in values_file.read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if row in found and where.split()[0] == crossing:
            found[row].append(float(value))
    if len(found["irr_model_mismatch"]) != SAMPLES or not found["irr_lo_error_budget"]:
        counts = ", ".join(f"{row} {len(values)}" for row, values in found.items())
        return None, f"mismatch run at {crossing} incomplete ({counts})"
    return found, None


def worst_of(rows, chosen):
    """(value, crossing) of the worst entry of each column over the chosen crossings, or None."""
    worst = []
    for index, (bench, figure, heading, kind) in enumerate(COLUMNS):
        present = [(cells[index], corner["name"]) for corner, cells in rows if cells[index] is not None and chosen(corner)]
        worst.append(max(present, key=lambda item: RANKING[kind](item[0])) if kind and present else None)
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=6, help="cores for signoff sim")
    parser.add_argument("--table-only", action="store_true", help="tabulate the last run again")
    arguments = parser.parse_args()
    corners = crossing_corners()
    locked = locked_corners()
    locked_names = {corner["name"] for corner in locked}
    names = [corner["name"] for corner in locked + corners]

    def crossing(corner):
        return corner["name"] not in locked_names

    # run the benches at the locked corners and every crossing, noting the tree they ran on
    if not arguments.table_only:
        TREE.parent.mkdir(parents=True, exist_ok=True)
        TREE.write_text(tree_state() + "\n")
        command = ["signoff", "sim", CONFIG, "irr", "pair", "lo_gate", "--corner", ",".join(names),
                   "-j", str(arguments.j), "--out", str(OUT.relative_to(ROOT))]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)

    # collect the figures
    rows = []
    failures = []
    for corner in locked + corners:
        cells = []
        for bench, figure, heading, kind in COLUMNS:
            figures, reason = bench_figures(bench, corner["name"])
            if figures is None or figure not in figures:
                cells.append(None)
                failure = f"{corner['name']}: {reason or f'{bench} printed no {figure}'}"
                if failure not in failures:
                    failures.append(failure)
            else:
                cells.append(figures[figure])
        rows.append((corner, cells))

    # name the worst of each column
    worst = worst_of(rows, crossing)

    # run the model's mismatch samples at the crossing with the lowest image rejection
    worst_crossing = worst[0][1] if worst[0] else None
    if worst_crossing and not arguments.table_only:
        command = ["signoff", "sim", CONFIG, "model", "--corner", worst_crossing, "--samples", str(SAMPLES),
                   "-j", str(arguments.j), "--out", str(MISMATCH.relative_to(ROOT))]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)
    mismatch, mismatch_failure = mismatch_figures(worst_crossing)
    if mismatch_failure:
        failures.append(mismatch_failure)

    tree = TREE.read_text().strip() if TREE.is_file() else "an unrecorded tree"
    lines = [
        "Crossing corners",
        "================",
        "",
        f"Written by ``benches/crossings.py`` (``make crossings``) from ``signoff sim {CONFIG} irr pair lo_gate`` on the"
        f" tree of {tree}, {datetime.date.today().isoformat()}. Netlist of ifcore: {netlist_kind()}."
        " CI does not run these corners.",
        "",
        "Each crossing is run with the trim code chosen by the bench's own search at 27 C and 1.8 V for the"
        " crossing's process and passives, as at the locked corners."
        f" Of the {len(corners)} crossings, {sum(apart(corner) for corner in corners)} move res and cap apart."
        f" The {len(locked)} locked corners head the table for comparison.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Conditions",
    ]
    lines += [f"     - {heading}" for bench, figure, heading, kind in COLUMNS]
    for corner, cells in rows:
        lines += [f"   * - {corner['name']}", f"     - {describe(corner)}"]
        lines += [f"     - {'failed' if value is None else f'{value:g}'}" for value in cells]
    lines += ["", "Worst of each column:", ""]
    for (bench, figure, heading, kind), item in zip(COLUMNS, worst):
        if item is not None:
            lines.append(f"- {heading}, {kind}: {item[0]:g} at {item[1]}")
    apart_worst = worst_of(rows, lambda corner: crossing(corner) and apart(corner))
    if any(item is not None for item in apart_worst):
        lines += ["", "Worst of each column with res and cap apart:", ""]
        for (bench, figure, heading, kind), item in zip(COLUMNS, apart_worst):
            if item is not None:
                lines.append(f"- {heading}, {kind}: {item[0]:g} at {item[1]}")
    locked_worst = worst_of(rows, lambda corner: not crossing(corner))
    if any(item is not None for item in locked_worst):
        lines += ["", "Worst of each column at the locked corners:", ""]
        for (bench, figure, heading, kind), item in zip(COLUMNS, locked_worst):
            if item is not None:
                lines.append(f"- {heading}, {kind}: {item[0]:g} at {item[1]}")
    if mismatch:
        lines += ["", f"Mismatch at {worst_crossing}, the crossing with the lowest image rejection, from"
                  f" ``signoff sim {CONFIG} model --corner {worst_crossing} --samples {SAMPLES}``:", ""]
        for row, about in MISMATCH_ROWS:
            values = mismatch[row]
            lines.append(f"- {row} ({about}): lowest {min(values):g} dB of {len(values)} value{'s' if len(values) > 1 else ''}")
    railed = [corner["name"] for corner, cells in rows
              for value in (cells[2], cells[3]) if value is not None and value in (0, 15)]
    lines += ["", f"Railed trim codes: {', '.join(sorted(set(railed))) or 'none'}."]
    if failures:
        lines += ["", "Runs that printed no figure:", ""] + [f"- {failure}" for failure in failures]
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}: {len(corners)} crossings and {len(locked)} locked corners,"
          f" {len(failures)} missing figures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
