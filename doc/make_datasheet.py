"""cerqmix datasheet writer"""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS_CONFIG = "signoff/cerqmix.toml"
CORE_CONFIG = "signoff/cerqmix_core.toml"
MODELS_VALUES = "build/signoff/cerqmix/spec/values.csv"
CORE_VALUES = "build/signoff/cerqmix_core/spec/values.csv"
OUTPUT = "doc/datasheet.md"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)(?P<at>(?: [a-z]+=[-+0-9.eE]+)*)(?: sample (?P<sample>[0-9]+))?")

# plots that doc/plots.py writes, then the drawn core
PLOTS = ["irr_band.png", "irr_trim.png", "irr_lo_error.png", "compression.png", "irr_mismatch.png", "wake_up.png"]
MODES = [
    ("905 MHz", "low", "895 MHz", "885 MHz", "as for 915 MHz", "irr_edge_905"),
    ("915 MHz", "low", "905 MHz", "895 MHz", "LOQ lags LOI", "irr_10mhz"),
    ("915 MHz", "high", "925 MHz", "935 MHz", "LOQP and LOQN swapped, LOQ leads LOI", "irr_high_side"),
    ("925 MHz", "low", "915 MHz", "905 MHz", "as for 915 MHz", "irr_edge_925"),
]
SECOND_LOAD = "5 kohm in parallel with 5 pF"
LAYOUT_PICTURE = "ifcore_layout.png"


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool
    locked: bool
    at: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    rows: list
    benches: dict
    drawn: list
    cells: list
    extracted: list = field(default_factory=list)

    @property
    def typical(self):
        for corner in self.corners:
            if corner["process"] == "tt":
                return corner["name"]
        raise DatasheetError(f"{self.path}: no corner with process tt")


@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str


@dataclass
class Summary:
    row: Row
    config: Config
    source: str
    status: str
    by_corner: dict = field(default_factory=dict)
    count: int = 0
    least: tuple = None
    typical: float | None = None
    greatest: tuple = None


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def make_row(spec, locked, path):
    try:
        name, figure = spec["name"], spec["figure"]
    except KeyError as error:
        raise DatasheetError(f"{path}: a [[spec]] has no {error.args[0]}") from None
    if "." not in figure:
        raise DatasheetError(f"{path}: row {name} has figure {figure!r}, not BENCH.NAME")
    return Row(
        name=name,
        figure=figure,
        minimum=spec.get("min"),
        maximum=spec.get("max"),
        unit=spec.get("unit", ""),
        about=spec.get("about", name),
        corners=list(spec.get("corners", [])),
        samples=int(spec.get("samples", 0)),
        stretch=bool(spec.get("stretch", False)),
        locked=locked,
        at=at_suffix(spec, name, path),
    )


def at_suffix(spec, name, path):
    """The label that signoff adds to a corner for a row run at other conditions, such as ' vdd=1.98'."""
    at = spec.get("at", {})
    if any(isinstance(value, list) for value in at.values()):
        raise DatasheetError(f"{path}: row {name} sweeps its at conditions, which the datasheet does not lay out")
    return "".join(f" {key}={value}" for key, value in sorted(at.items()))


def load_config(path, root=ROOT):
    """A configuration with its included limits files, whose rows count as locked."""
    path = Path(root) / path
    data = read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    # gather the included limits first, then the configuration's own parts
    parts = [(read_toml(Path(root) / include), True, Path(root) / include) for include in includes]
    parts.append((data, False, path))
    config = Config(path.stem, path, [], [], {}, [], [])
    for part, locked, where in parts:
        config.corners += part.get("corner", [])
        config.rows += [make_row(spec, locked, where) for spec in part.get("spec", [])]
        config.benches.update({bench["name"]: bench for bench in part.get("bench", [])})
        config.cells += part.get("library", {}).get("cells", [])
        for cell in part.get("cell", []):
            config.cells.append(cell["name"])
            if "layout" in cell:
                config.drawn.append(cell["name"])
    if not config.corners:
        raise DatasheetError(f"{path}: no [[corner]]")

    # give each row its corners, the typical one alone for a mismatch row
    names = [corner["name"] for corner in config.corners]
    for row in config.rows:
        unknown = sorted(set(row.corners) - set(names))
        if unknown:
            raise DatasheetError(f"{path}: row {row.name} names unknown corners {unknown}")
        if not row.corners:
            row.corners = [config.typical] if row.samples else list(names)
        row.corners = [corner + row.at for corner in row.corners]
    return config


def read_values(path):
    """Every line of a values.csv that signoff run left; anything odd fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file (signoff run of its configuration leaves it)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path}: empty values file")

    # check the header
    header = [name.strip() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}:1: no column {', '.join(missing)} in the header {header}")

    # read one value a line
    values, seen = [], set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: garbled line, {len(fields)} fields against {len(header)} in the header")
        record = dict(zip(header, (text.strip() for text in fields)))
        where = WHERE.fullmatch(record["where"])
        if not record["row"] or not where:
            raise DatasheetError(f"{path}:{number}: garbled line, row {record['row']!r} where {record['where']!r}")
        try:
            value = float(record["value"])
        except ValueError:
            message = f"value {record['value']!r} of {record['row']} is not a number"
            raise DatasheetError(f"{path}:{number}: {message}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {record['value']!r} of {record['row']} is not finite")
        sample = int(where["sample"]) if where["sample"] else None
        corner = where["corner"] + where["at"]
        key = (record["row"], corner, sample)
        if key in seen:
            raise DatasheetError(f"{path}:{number}: second value for {record['row']} at {record['where']}")
        seen.add(key)
        values.append(Value(record["row"], corner, sample, value, record["unit"], record["netlist"]))
    return values


def read_status(path):
    """Status words of each row in the table that signoff run left beside values.csv, keyed by its Row text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such table (signoff run of its configuration leaves it)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}:1: the table has no Row or Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: garbled table line {line!r}")
        words = cells[header.index("Status")].replace("(stretch)", "").strip()
        status[cells[header.index("Row")]] = words.split(" on the ")[0]
    return status


def summarize(points, typical_corner):
    """Least, typical and greatest of (corner, sample, value) points, the first and last with where they were taken.

    The typical value is the one at the typical corner, or the mean of the mismatch samples there.
    """
    if not points:
        raise DatasheetError("no values to summarize")
    least = min(points, key=lambda point: point[2])
    greatest = max(points, key=lambda point: point[2])
    at_typical = [value for corner, _, value in points if corner == typical_corner]
    typical = statistics.fmean(at_typical) if at_typical else None
    return (where_text(*least[:2]), least[2]), typical, (where_text(*greatest[:2]), greatest[2])


def where_text(corner, sample):
    return corner if sample is None else f"{corner} sample {sample}"


def bench_cells(config, bench):
    """Cells that a bench simulates: its cell list, or the cells that its deck instantiates."""
    if "command" in bench:
        cells = bench.get("cell", [])
        return {cells} if isinstance(cells, str) else set(cells)
    deck = ROOT / bench.get("deck", "")
    if not deck.is_file():
        raise DatasheetError(f"{config.path}: bench {bench['name']} has no deck {deck}")

    # follow the project's own includes, such as circuits/cerqmix.sp, down to the cells
    used, pending, seen = set(), [deck], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        for line in path.read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
                pending.append(ROOT / words[1])
            elif len(words) > 1 and words[0][0] in "xX":
                used.add(words[-1])
    return used & set(config.cells)


def find_extracted(config, run):
    """Drawn cells that the run simulated from their extracted netlists, as its netlists folder shows."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder (signoff run of {config.path.name} leaves it)")
    config.extracted = [cell for cell in config.drawn if (folder / f"{cell}.spice").is_file()]
    return config.extracted


def row_source(config, row):
    """Where a row's figure comes from: model, extracted or schematic."""
    if row.bench not in config.benches:
        raise DatasheetError(f"{config.path}: row {row.name} reads bench {row.bench}, which is not listed")
    if row.bench == "model":
        return "model"
    extracted = bench_cells(config, config.benches[row.bench]) & set(config.extracted)
    transistors = "extracted" if extracted else "schematic"
    if row.figure.split(".")[1].startswith("model_"):
        return f"model and {transistors}"
    return transistors


def collect(config, values, status, path):
    """Each row's values at its corners or samples; a row without them fails."""
    rows = {row.name: row for row in config.rows}
    corners = {corner["name"] for corner in config.corners}
    for value in values:
        if value.row not in rows:
            raise DatasheetError(f"{path}: row {value.row} is not in {config.path.name}")
        if value.corner.split(" ")[0] not in corners:
            raise DatasheetError(f"{path}: row {value.row} has a value at unknown corner {value.corner}")
        if value.unit != rows[value.row].unit:
            expected = rows[value.row].unit
            raise DatasheetError(f"{path}: row {value.row} is in {value.unit!r}, its configuration says {expected!r}")

    summaries = []
    for row in config.rows:
        if row.samples:
            expected = {(corner, sample) for corner in row.corners for sample in range(1, row.samples + 1)}
        else:
            expected = {(corner, None) for corner in row.corners}
        found = {(value.corner, value.sample): value.value for value in values if value.row == row.name}
        # match the values to the row's corners or samples
        kind = "locked row" if row.locked else "row"
        missing = sorted(expected - set(found), key=str)
        if missing:
            places = ", ".join(where_text(*place) for place in missing[:4])
            raise DatasheetError(f"{path}: {kind} {row.name} has no value at {places}")
        extra = sorted(set(found) - expected, key=str)
        if extra:
            raise DatasheetError(f"{path}: row {row.name} has a value at {where_text(*extra[0])}, not one of its own")
        if row.about not in status:
            raise DatasheetError(f"{path.parent / 'table.md'}: no line for row {row.name}")

        # summarize over corners and samples
        summary = Summary(row, config, row_source(config, row), status[row.about])
        for corner in row.corners:
            summary.by_corner[corner] = sorted(value for (place, _), value in found.items() if place == corner)
        points = [(corner, sample, value) for (corner, sample), value in found.items()]
        summary.least, summary.typical, summary.greatest = summarize(points, config.typical)
        summary.count = len(points)
        summaries.append(summary)
    return summaries


def words(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def number(value):
    if value == 0:
        return "0.0"
    magnitude = abs(value)
    if magnitude < 0.01:
        return f"{value:.2g}"
    digits = 1 if magnitude >= 10 else 2 if magnitude >= 1 else 3
    return f"{value:.{digits}f}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    if row.maximum is not None:
        return f"<= {row.maximum:g}"
    return ""


def source_text(summary):
    return f"{summary.source}, {summary.config.name} run"


def results_rows(summaries):
    """Markdown lines of the results table: limit, least, typical and greatest."""
    lines = [
        "| Row | Measures | Limit | Min | Typ | Max | Unit | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for summary in summaries:
        row = summary.row
        least = f"{number(summary.least[1])} ({summary.least[0]})" if summary.count > 1 else ""
        greatest = f"{number(summary.greatest[1])} ({summary.greatest[0]})" if summary.count > 1 else ""
        typical = "" if summary.typical is None else number(summary.typical)
        if row.samples and summary.typical is not None:
            typical += f" (mean of {row.samples})"
        lines.append(
            f"| `{row.name}` | {row.about} | {limit_text(row)} | {least} | {typical} | {greatest} | {row.unit} "
            f"| {source_text(summary)} | {summary.status} |"
        )
    return lines


def corner_rows(summaries, corners):
    """Markdown lines of every row at every corner."""
    lines = [
        "| Row | Limit | " + " | ".join(corners) + " | Unit |",
        "|---|---|" + "---|" * len(corners) + "---|",
    ]
    for summary in summaries:
        cells = []
        for corner in corners:
            # a row run at other conditions keeps them in its corner's label
            found = summary.by_corner.get(corner + summary.row.at, [])
            if len(found) == 1:
                cells.append(number(found[0]))
            elif found:
                cells.append(f"{number(found[0])} to {number(found[-1])}, {len(found)} samples")
            else:
                cells.append("")
        name = f"`{summary.row.name}`" + (" (stretch)" if summary.row.stretch else "")
        if summary.row.at:
            name += f" (at{summary.row.at})"
        lines.append(f"| {name} | {limit_text(summary.row)} | " + " | ".join(cells) + f" | {summary.row.unit} |")
    return lines


def group(summaries):
    """Specification rows, the project's own rows, then stretch rows."""
    specification = [summary for summary in summaries if summary.row.locked and not summary.row.stretch]
    own = [summary for summary in summaries if not summary.row.locked and not summary.row.stretch]
    stretch = [summary for summary in summaries if summary.row.stretch]
    return specification, own, stretch


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def run_name(commit=None):
    """The commit of the run and a note on the tree, from the argument or from git."""
    if commit:
        return commit, ""
    commit = git("rev-parse", "--short", "HEAD").strip()

    # Leave doc/ out of the note, because nothing under it feeds signoff run.
    changed = sorted({line[3:].strip() for line in git("status", "--porcelain").splitlines() if line[3:].strip()})
    changed = [path for path in changed if not path.startswith("doc/")]
    if not changed:
        return commit, ""
    note = (
        f"The commit was taken from git when the datasheet was written, and the tree then had uncommitted "
        f"changes in {words(changed)}, so the run may differ from commit {commit}."
    )
    return commit, note


def plots_ready(folder, spec, models):
    """Every plot file, and whether the model bench printed its LO quadrature sweep."""
    missing = [name for name in PLOTS + [LAYOUT_PICTURE] if not (folder / name).is_file()]
    if missing:
        raise DatasheetError(f"{folder}: no {words(missing)} (doc/plots.py writes the plots)")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import plots

    try:
        swept = plots.lo_sweep_printed(spec, plots.row_corners(models, "irr_band"))
        chosen = plots.chosen_codes(spec, plots.row_corners(models, "irr_10mhz"))
    except plots.PlotError as error:
        raise DatasheetError(str(error)) from None
    return swept, chosen


def bench_figures(spec, corners):
    """Figures that the LO load and IF port benches print beside their rows, at each corner."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import plots

    found = {}
    try:
        for corner in corners:
            drive = plots.read_log(spec, "lo_load", f"{corner}_vdd_1.8")
            port = plots.read_log(spec, "if_port", corner)
            found[corner] = {
                "lo_rms_ma": plots.figure(drive, "lo_pin_rms_ma"),
                "lo_total_ma": plots.figure(drive, "lo_supply_total_ma"),
                "gain_second_db": plots.figure(port, "gain_second_load_db"),
                "load_change_db": plots.figure(port, "load_change_db"),
            }
    except plots.PlotError as error:
        raise DatasheetError(str(error)) from None
    return found


def bench_lines(headings, corners, cells):
    """Lines in the layout of corner_rows() for figures that benches print beside their rows."""
    lines = []
    for heading, key, unit in headings:
        values = " | ".join(number(cells[corner][key]) for corner in corners)
        lines.append(f"| {heading} | | {values} | {unit} |")
    return lines


def corner_table(config):
    lines = [
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and MIM |",
        "|---|---|---|---|---|",
    ]
    for corner in config.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return lines


def source_legend(summaries, models, core):
    """One line for each source and run that the tables use, saying what was simulated."""
    others = words([cell for cell in models.cells if cell not in models.extracted])
    whole = f"the whole IP with the extracted {words(models.extracted)}" if models.extracted else "the whole IP"
    comparison = "the model's figure against the transistor figure of the same bench and corner"
    meaning = {
        ("extracted", models.name): f"the whole IP, with {words(models.extracted or ['nothing'])} extracted from its "
        f"layout and {others} as schematic with junction areas and estimated wire loads",
        ("schematic", models.name): "the whole IP, or the blocks that the bench drives, simulated from their "
        "schematics with junction areas and estimated wire loads",
        ("model", models.name): f"the behavioural model, fed by held-switch .ac runs of {whole} at the same corner or "
        "mismatch sample",
        ("model and extracted", models.name): comparison,
        ("model and schematic", models.name): comparison,
        ("extracted", core.name): f"the extracted {words(core.extracted or ['nothing'])} alone, with schematic "
        "blocks around it",
        ("schematic", core.name): f"the schematic of {words(core.drawn)}, with schematic blocks around it",
    }
    lines = []
    for key in dict.fromkeys((summary.source, summary.config.name) for summary in summaries):
        if key not in meaning:
            raise DatasheetError(f"no words for source {key[0]} of the {key[1]} run")
        lines.append(f"- {key[0]}, {key[1]} run: {meaning[key]}.")
    return lines


def write_datasheet(models, core, summaries, commit, note, swept, chosen, extras):
    """The datasheet text."""
    specification, own, stretch = group(summaries)
    corners = [corner["name"] for corner in models.corners]
    schematic_cells = [cell for cell in models.cells if cell not in models.drawn]
    run = f"commit {commit}"
    if models.extracted:
        whole = f"the whole IP with the extracted {words(models.extracted)}"
        blocks = f"the extracted {words(models.extracted)} with schematic mixers, bias and CMFB"
        labels = (
            "The sign-off table of the cerqmix run calls its figures schematic, because part of each netlist is "
            f"schematic. The {words(models.extracted)} in those netlists is the extracted one. "
        )
    else:
        whole = "the whole IP on the schematic"
        blocks = "the whole IP on the schematic"
        labels = ""
    by_name = {summary.row.name: summary for summary in summaries}

    def value(row, place="least"):
        return number(getattr(by_name[row], place)[1])

    codes = words(f"{code} at {corner}" for corner, code in chosen.items())
    if swept:
        lo_caption = (
            "Image rejection at 10 MHz against the LO quadrature error, from the model bench's sweep from "
            f"0 to 5 degrees, worst of either sign, at each corner. Source is the model, in the cerqmix run of {run}."
        )
    else:
        lo_caption = (
            "Image rejection at 10 MHz against the LO quadrature error, from the model at 0, 1, 2 and 3 degrees "
            "(irr_db and the irr_lo_error figures, worst of either sign) at each corner, because the model bench of "
            f"this run printed no finer sweep. Source is the model, in the cerqmix run of {run}."
        )

    lines = [
        "# cerqmix datasheet",
        "",
        "This datasheet was written by doc/make_datasheet.py from the values that `signoff run` left in "
        "spec/values.csv. "
        f"The run is `signoff run {MODELS_CONFIG}` and `signoff run {CORE_CONFIG}` on the tree of {run}. "
        "Do not edit it by hand, because it is written again from every run." + (f" {note}" if note else ""),
        "",
        "## Design",
        "",
        "cerqmix is an image-reject downconverter IP on SKY130 for a 915 MHz low-IF receiver. It mixes the RF input "
        "down with a 905 MHz quadrature LO to a 10 MHz IF and rejects the image at 895 MHz, with no polyphase filter "
        "after the mixers. It is a Hartley combiner whose 90 degree shift sits inside two degenerated IF "
        "transconductors. The I path's pair is degenerated by a poly resistor R and the Q path's pair by a MIM "
        "capacitor C, with R = 1/(2 pi 10 MHz C), so the C path's current leads the R path's by 90 degrees at the IF. "
        "The C path's outputs are crossed onto the shared load, so the 915 MHz tone adds and the 895 MHz image "
        "cancels. A 4-bit MIM trim bank across C takes out the spread of the RC product, and a second bank on the same "
        "bits trims the lag network at the R pair's inputs with it.",
        "",
        "```",
        "              LOIP/LOIN (0 deg)                      TRIM3..TRIM0",
        "                    |                                     |",
        " RFP/RFN --+--[gilbert xgi]--mip/min--[ifgm_r : R]--+  [trim_bank on SA/SB of ifgm_c]",
        "           |                                        +--IFP/IFN--> 10 kohm || 2 pF",
        "           +--[gilbert xgq]--mqp/mqn--[ifgm_c : C]--X   |",
        "                    |                         crossed  [ifload] <--VCTRL-- [cmfb]",
        "              LOQP/LOQN (lags 90 deg)",
        " [bias: constant-gm with start-up, res_high_po like R] --> VBN VBC VBT VBRF VBLO VCMREF",
        "```",
        "",
        f"Of the blocks, {words(models.drawn)} (the two transconductors, the trim banks and the load) is drawn and "
        f"simulated from its extraction. {words(schematic_cells).capitalize()} are drawn and checked alone, and the "
        "benches below simulate them from their schematics.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        "| VDD, VSS | supply | 1.62 to 1.98 V |",
        "| RFP, RFN | input | differential RF, AC-coupled on chip, for a 50 ohm source on each pin |",
        "| LOIP, LOIN | input | in-phase LO, rail-to-rail 905 MHz square wave, AC-coupled on chip |",
        "| EN | input | static enable, 0 V or VDD, active high; never leave it floating |",
        "| LOQP, LOQN | input | quadrature LO, lagging LOIP by 90 degrees with the LO below the channel |",
        "| IFP, IFN | output | differential IF at 10 MHz, common mode about VDD - 0.48 V at tt, 0 V with EN low |",
        "| TRIM3..TRIM0 | input | static trim code, 0 V or VDD, TRIM3 the MSB |",
        "",
        "## Operating conditions",
        "",
        "The IP works from 1.62 to 1.98 V and from -40 to 85 C. Every row below is taken at the corners in this "
        "table. The resistor and MIM corners move together.",
        "",
        *corner_table(models),
        "",
        "## Performance",
        "",
        "The benches that simulate the IF path take their figures after the trim code has been chosen at 27 C and "
        "1.8 V for the corner's process and then held at the corner's supply and temperature. The CMFB loop is "
        "measured at the middle code (0111), and the bias start-up on the bias block alone. The Source column says "
        "what was simulated:",
        "",
        *source_legend(summaries, models, core),
        "",
        f"{labels}The Status column is the sign-off's own word for each row. "
        "Min and Max name the corner or mismatch sample where they occur, and are left blank for a row taken at one "
        "corner alone.",
        "",
        "### Rows of the specification",
        "",
        *results_rows(specification),
        "",
        "### The project's own rows",
        "",
        "These rows hold the design to limits of its own, beyond the specification.",
        "",
        *results_rows(own),
        "",
        "### Stretch rows",
        "",
        "Stretch rows are printed and gate nothing. The noise figure is an estimate, because ngspice has no periodic "
        "noise analysis and its devices are silent in a transient. It averages held-switch .noise runs over the four "
        "switch states and leaves out the noise of the switching instants.",
        "",
        *results_rows(stretch),
        "",
        "### Every row at each corner",
        "",
        "A blank cell is a corner at which the row is not run.",
        "",
        *corner_rows(specification + own + stretch, corners),
        "",
        "## Modes",
        "",
        "You choose the LO side for each channel. With the LO below the channel, drive the LO pins as for the "
        "915 MHz channel, with LOQ lagging LOI by 90 degrees. With the LO above the channel, swap LOQP and LOQN "
        "at the pins, so that LOQ leads LOI. The IF is 10 MHz in every mode, and the trim code comes from the same "
        "27 C search.",
        "",
        "| Channel | LO side | LO | Image | LO pins | IRR row, transistors at tt |",
        "|---|---|---|---|---|---|",
        *(f"| {channel} | {side} | {lo} | {image} | {pins} | `{row}` |" for channel, side, lo, image, pins, row in MODES),
        "",
        "The image rejection of each mode is below, signed as wanted over image. The model rows take the model fed "
        "by each corner's held-switch .ac runs, and the other rows whole-circuit transients at -40 dBm.",
        "",
        *corner_rows([by_name[name] for name in ("irr_10mhz", "irr_high_side_model", "irr_high_side",
                                                 "irr_edge_905_model", "irr_edge_905", "irr_edge_925_model",
                                                 "irr_edge_925")], corners),
        "",
        "## Integration",
        "",
        "### LO drive",
        "",
        "The IP expects four LO pins of 905 MHz square wave, rail to rail from 0 V to VDD, each driven through 50 ohm "
        "with 50 ps edges (10 to 90 %), as an on-chip divider gives them. LOIN is the complement of LOIP, and LOQP "
        "lags LOIP by 90 degrees with LOQN its complement. The pins are AC-coupled on chip and biased inside the "
        "Gilbert cells. Row `lo_gate_rating` holds the highest switch gate voltage under this drive to the "
        "1.95 V rating of the devices, so do not drive the LO pins beyond the rails.",
        "",
        "Each LO pin drives an on-chip MIM divider onto the switch gates. Row `lo_pin_capacitance` gives the "
        "capacitance that the most loaded pin presents at 905 MHz, and row `lo_pin_drive` the supply current that "
        "an ideal rail-to-rail driver draws to drive it at 1.8 V (the charge of each rising edge times 905 MHz). "
        "The rms current is that of the benches' drive, 50 ohm with 50 ps edges. Keep your LO buffer's output "
        "resistance low enough for those edges, because every row was taken with them.",
        "",
        *corner_rows([by_name["lo_pin_capacitance"], by_name["lo_pin_drive"]], corners),
        *bench_lines([("rms current into the most loaded LO pin at 1.8 V", "lo_rms_ma", "mA"),
                      ("ideal driver supply current, all four pins at 1.8 V", "lo_total_ma", "mA")], corners, extras),
        "",
        "If LOQ leads LOI with the LO at 905 MHz, the sideband flips and the IP passes 895 MHz and rejects 915 MHz. "
        "That is the high-side mode of the Modes section, used with the LO at 925 MHz. Every IRR figure "
        "here is signed, so a flipped sideband reads negative. Quadrature error of the LO costs image rejection, as "
        "Figure 3 shows.",
        "",
        "### RF input",
        "",
        "Drive RFP and RFN differentially from 50 ohm on each pin. The pins are AC-coupled on chip. The gain row is "
        "taken at -40 dBm available. The input 1 dB compression point is in row `p1db` at tt and in row `p1db_corners` at "
        "every corner, and the lowest is at ss_cold, where the constant-gm bias gives the RF pairs the least current.",
        "",
        "### Trim code",
        "",
        "The IP has no trim logic, so you pick the code at test and hold it on TRIM3..TRIM0. The sign-off picks, at "
        "27 C and 1.8 V, the code with the best image rejection predicted from held-switch .ac runs of both paths. "
        "Make the same search on the part at 27 C and 1.8 V: apply each of the 16 codes, measure the image rejection "
        "(the IF amplitude with the 915 MHz tone over that with the 895 MHz image) and keep the code with the highest "
        "figure. Then hold that code at every supply and temperature. The rows above were taken that way, with the "
        f"code never chosen again at the corner's supply and temperature. In this run the search chose code {codes} "
        "(Figure 2). A chosen code of 0 or 15 means that the part's RC product lies at or beyond the edge of the trim "
        "range.",
        "",
        "Drive the trim pins statically to 0 V or VDD. The code has been simulated only as a static setting, so change "
        "it only while the receiver is not in use.",
        "",
        "### Enable, power-down and wake-up",
        "",
        "EN is a static pin, 0 V or VDD, and drives gates only. With EN low every bias current is off (the "
        "constant-gm reference and its start-up, every mirror, the Gilbert tails and bleeds, the IF sinks and the "
        "CMFB), VCTRL is held at VDD so that the pfet loads are off, and IFP and IFN are pulled to VSS at no "
        "current. A DC-coupled next stage therefore sees 0 V on both IF pins while the IP is off. The trim pins draw "
        "no current in either state, so the code can stay applied.",
        "",
        "After EN rises, or after VDD rises with EN tied to VDD, the reference starts, and a start-up boost in the "
        "CMFB pulls VCTRL down fast while the sensed common mode is below about 0.5 V. The loop then settles on its "
        "own, after an overshoot of the common mode of a few hundred mV. Rows `wake_us` and `powerup_us` run from "
        "a whole-circuit transient that starts from VDD at 0 V, with the LO pins static and the RF off, until the IF "
        "common mode is within 10 mV and the IF sinks' current within 1 % of their final values. `powerup_us` "
        "counts from VDD at 90 % of a 1 us ramp. Start the LO and RF at the wake time or later. Figure 7 shows the "
        "wake-up.",
        "",
        *corner_rows([by_name[name] for name in ("idd_off", "wake_us", "powerup_us", "bias_startup")], corners),
        "",
        "Row `bias_startup` runs the bias block alone on supply ramps of 1 us and 100 us. Set the trim code before "
        "EN rises or with it, because the benches apply it from the start.",
        "",
        "### IF load",
        "",
        "The IF rows were taken with a differential load of 10 kohm in parallel with 2 pF between IFP and IFN. The "
        "IF is the two transconductors' current into that load beside the IP's own output impedance, which rows "
        "`if_output_resistance` and `if_output_capacitance` give as a parallel R and C at 10 MHz with the LO "
        "switching. The gain into another load Z_L is the gain row's figure plus 20 log(|Z_out || Z_L| / "
        f"|Z_out || (10 kohm || 2 pF)|). The if_port bench checks it with {SECOND_LOAD} in place of the bench load. "
        "Into that load the gain falls by the amount below, so a next stage that must see the 6 dB of the gain row "
        "has to leave at least about 4.4 kohm across the IF at 10 MHz, together with the IP's own output.",
        "",
        *corner_rows([by_name["gain"], by_name["if_output_resistance"], by_name["if_output_capacitance"]], corners),
        *bench_lines([(f"gain into {SECOND_LOAD}", "gain_second_db", "dB"),
                      ("fall from the bench load that the impedance predicts", "load_change_db", "dB")], corners,
                     extras),
        "",
        "The common-mode feedback sets the output common mode to about VDD - 0.48 V at tt, which follows "
        "the supply, so a DC-coupled next stage must accept that level. Connect no load from IFP or IFN to ground, "
        "because the common-mode loop (row `cmfb_stability`) was measured with the differential load alone. Each IF "
        "sink's mismatch current reaches the output as DC, so expect a differential offset at IFP and IFN. Row "
        "`if_offset` holds it, over the mismatch samples at tt, to a tenth of the IF amplitude at the 1 dB point, and "
        "a DC-coupled next stage must take it.",
        "",
        "## Plots",
        "",
        "Figures 1 to 5 and 7 were written by doc/plots.py from the run folders of the cerqmix run.",
        "",
        "![Image rejection against IF frequency](irr_band.png)",
        "",
        "Figure 1. Image rejection against IF frequency from 9.5 to 10.5 MHz at each corner. Source is the model, "
        f"fed by held-switch .ac runs of {blocks}, in the cerqmix run of {run}. "
        f"The dashed line is the limit of row `irr_band`, and its worst figure is {value('irr_band')} dB.",
        "",
        "![Image rejection against trim code](irr_trim.png)",
        "",
        "Figure 2. Image rejection against trim code, predicted by the IRR formula from the gain ratio and phase "
        "error of the irr bench's held-switch trim search (27 C, 1.8 V, each corner's process and passives). Source "
        f"is {blocks}, in the cerqmix run of {run}. The ringed point "
        "is the code chosen.",
        "",
        "![Image rejection against LO quadrature error](irr_lo_error.png)",
        "",
        f"Figure 3. {lo_caption}",
        "",
        "![IF output against RF input power](compression.png)",
        "",
        f"Figure 4. IF output against available RF power at {words(by_name['p1db_corners'].row.corners)}, plotted "
        "as the RF power plus the p1db bench's voltage gain from the RF port to the differential IF, so the gap to "
        "each dashed small-signal line is the compression. "
        f"Source is transients of {whole}, in the cerqmix run of {run}. The input 1 dB compression point is "
        f"{value('p1db')} dBm at {by_name['p1db'].least[0]} and {value('p1db_corners')} dBm at worst "
        f"({by_name['p1db_corners'].least[0]}).",
        "",
        "![Image rejection over mismatch samples](irr_mismatch.png)",
        "",
        f"Figure 5. Image rejection at 10 MHz over the {by_name['irr_model_mismatch'].row.samples} mismatch samples "
        f"of row `irr_model_mismatch` at {words(by_name['irr_model_mismatch'].row.corners)}, each trimmed on its own. "
        "Source is the model, fed by held-switch .ac runs "
        f"of each sample, in the cerqmix run of {run}. The worst sample gives {value('irr_model_mismatch')} dB.",
        "",
        "![Drawn IF core](ifcore_layout.png)",
        "",
        "Figure 6. The drawn ifcore: the four sinks in two rows at the bottom left, the R and C pairs above them, "
        "the pfet load on top of the pairs, R with the lag resistors in the left column, the lag MIM array with its "
        "switches at the far left, and the MIM array with its trim switches on the right. The picture is written by doc/plot_layout.py from the GDS that layout/ifcore.py draws, "
        f"which is the layout that the {core.name} run of {run} extracted.",
        "",
        "![IF wake-up after EN rises](wake_up.png)",
        "",
        "Figure 7. IF common mode and the IF sinks' current against time after EN rises, at tt and the slowest "
        f"corner, from the power bench's transients of {whole}, in the cerqmix run of {run}. The dotted lines "
        "mark each corner's wake-up time and the dashed line the limit of row `wake_us`.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the values that signoff run left.")
    parser.add_argument("models_values", nargs="?", default=ROOT / MODELS_VALUES, type=Path,
                        help=f"values.csv of signoff run {MODELS_CONFIG} (default {MODELS_VALUES})")
    parser.add_argument("core_values", nargs="?", default=ROOT / CORE_VALUES, type=Path,
                        help=f"values.csv of signoff run {CORE_CONFIG} (default {CORE_VALUES})")
    parser.add_argument("--commit", help="commit of the tree that ran signoff run (default: HEAD, from git)")
    parser.add_argument("--output", default=ROOT / OUTPUT, type=Path, help=f"default {OUTPUT}")
    arguments = parser.parse_args(argv)

    try:
        # read the configurations and their values
        models, core = load_config(MODELS_CONFIG), load_config(CORE_CONFIG)
        summaries = []
        for config, path in ((models, arguments.models_values), (core, arguments.core_values)):
            path = path.resolve()
            print(f"reading {path}")
            values = read_values(path)
            status = read_status(path.parent / "table.md")
            extracted = find_extracted(config, path.parent.parent)
            print(f"  extracted in this run: {words(extracted) if extracted else 'none'}")
            summaries += collect(config, values, status, path)
            print(f"  {len(values)} values for {len(config.rows)} rows of {config.path.name}")

        # check the plots, name the run and write the text
        output = arguments.output.resolve()
        swept, chosen = plots_ready(output.parent, arguments.models_values.resolve().parent, models)
        print(f"plots present, LO quadrature sweep {'printed' if swept else 'not printed, fixed points used'}")
        extras = bench_figures(arguments.models_values.resolve().parent, [corner["name"] for corner in models.corners])
        commit, note = run_name(arguments.commit)
        output.write_text(write_datasheet(models, core, summaries, commit, note, swept, chosen, extras))
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}: {len(summaries)} rows, run of commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
