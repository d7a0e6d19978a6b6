"""Datasheet writer and plots on small cases"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import make_datasheet as sheet  # noqa: E402
import plots  # noqa: E402
from cerqmix.irr import irr_formula_db  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/small.toml"


def summaries(values_path=CASES / "values.csv", extracted=("ifcore",)):
    config = sheet.load_config(CONFIG)
    config.extracted = list(extracted)
    values = sheet.read_values(values_path)
    status = sheet.read_status(CASES / "table.md")
    return sheet.collect(config, values, status, values_path)


def garble(tmp_path, old, new):
    # copy the valid case with one line changed
    text = (CASES / "values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    return path


# values files

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(sheet.DatasheetError, match="no such values file"):
        sheet.read_values(tmp_path / "values.csv")


def test_missing_values_file_exits_non_zero(tmp_path):
    result = subprocess.run(
        [sys.executable, "doc/make_datasheet.py", str(tmp_path / "values.csv"), "--output", str(tmp_path / "out.md")],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stderr)
    assert result.returncode != 0
    assert "no such values file" in result.stderr
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("old, new, message", [
    ("irr_10mhz,tt,38.541,dB,schematic", "irr_10mhz,tt,38.541,dB", "garbled line"),
    ("irr_10mhz,tt,38.541,dB,schematic", "irr_10mhz,tt,38.541,dB,schematic,extra", "garbled line"),
    ("irr_10mhz,tt,38.541,dB,schematic", "irr_10mhz,tt,38.5.41,dB,schematic", "not a number"),
    ("irr_10mhz,tt,38.541,dB,schematic", "irr_10mhz,tt,nan,dB,schematic", "not finite"),
    ("irr_10mhz,tt,38.541,dB,schematic", "irr_10mhz,tt sample x,38.541,dB,schematic", "garbled line"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "no column unit"),
])
def test_garbled_values_file_fails(tmp_path, old, new, message):
    with pytest.raises(sheet.DatasheetError, match=message):
        sheet.read_values(garble(tmp_path, old, new))


def test_garbled_values_file_exits_non_zero(tmp_path, capsys):
    path = garble(tmp_path, "supply_current,tt,3.9315,mA,schematic", "supply_current,tt,3.9315 mA,schematic")
    assert sheet.main([str(path), "--output", str(tmp_path / "out.md")]) == 1
    assert "garbled line" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_duplicate_value_fails(tmp_path):
    path = garble(tmp_path, "supply_current,tt,3.9315,mA,schematic",
                  "supply_current,tt,3.9315,mA,schematic\nsupply_current,tt,3.9,mA,schematic")
    with pytest.raises(sheet.DatasheetError, match="second value"):
        sheet.read_values(path)


def test_locked_row_without_value_fails(tmp_path):
    path = garble(tmp_path, "supply_current,tt,3.9315,mA,schematic\n", "")
    with pytest.raises(sheet.DatasheetError, match="locked row supply_current has no value at tt"):
        summaries(path)


def test_missing_mismatch_sample_fails(tmp_path):
    path = garble(tmp_path, "irr_model_mismatch,tt sample 3,44.262,dB,schematic\n", "")
    with pytest.raises(sheet.DatasheetError, match="irr_model_mismatch has no value at tt sample 3"):
        summaries(path)


def test_unknown_row_and_wrong_unit_fail(tmp_path):
    with pytest.raises(sheet.DatasheetError, match="row gain is not in"):
        summaries(garble(tmp_path, "noise_figure,tt,28.05,dB", "gain,tt,28.05,dB"))
    with pytest.raises(sheet.DatasheetError, match="is in 'A'"):
        summaries(garble(tmp_path, "supply_current,tt,3.9315,mA", "supply_current,tt,3.9315,A"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(sheet.DatasheetError, match="no such table"):
        sheet.read_status(tmp_path / "table.md")


# table rows

def test_valid_case_gives_expected_rows():
    found = summaries()
    specification, own, stretch = sheet.group(found)
    assert [summary.row.name for summary in specification] == [
        "irr_10mhz", "irr_model_mismatch", "supply_current", "model_agreement"]
    assert [summary.row.name for summary in own] == ["bias_current"]
    assert [summary.row.name for summary in stretch] == ["noise_figure"]

    lines = sheet.results_rows(specification) + sheet.results_rows(own) + sheet.results_rows(stretch)
    for line in lines:
        print(line)
    expected = [
        "| `irr_10mhz` | image rejection at a 10 MHz IF | >= 28 | 31.9 (ss_cold) | 38.5 | 38.5 (tt) | dB "
        "| extracted, small run | met |",
        "| `irr_model_mismatch` | image rejection at 10 MHz from the model, per mismatch sample | >= 28 "
        "| 32.0 (tt sample 2) | 37.7 (mean of 3) | 44.3 (tt sample 3) | dB | model, small run | met |",
        "| `supply_current` | mean current from VDD | <= 6.5 |  | 3.93 |  | mA | extracted, small run | met |",
        "| `model_agreement` | model against transistors at 10 MHz | <= 2 | 0.909 (tt) | 0.909 | 1.40 (ss_cold) | dB "
        "| model and extracted, small run | met |",
        "| `bias_current` | reference current after start-up | >= 10 | 34.1 (tt) | 34.1 | 49.7 (ss_cold) | uA "
        "| schematic, small run | met |",
        "| `noise_figure` | double-sideband noise figure, an estimate | <= 14 |  | 28.1 |  | dB "
        "| extracted, small run | missed |",
    ]
    for line in expected:
        assert line in lines


def test_sources_follow_what_the_run_extracted(tmp_path):
    config = sheet.load_config(CONFIG)
    with pytest.raises(sheet.DatasheetError, match="no such folder"):
        sheet.find_extracted(config, tmp_path)

    # a schematic netlist of the drawn cell is not an extraction
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ifcore.schematic.spice").write_text("")
    assert sheet.find_extracted(config, tmp_path) == []
    (tmp_path / "netlists" / "ifcore.spice").write_text("")
    assert sheet.find_extracted(config, tmp_path) == ["ifcore"]

    found = {summary.row.name: summary.source for summary in summaries(extracted=[])}
    assert found["irr_10mhz"] == "schematic"
    assert found["model_agreement"] == "model and schematic"
    assert found["irr_model_mismatch"] == "model"


def test_corner_table_rows():
    lines = sheet.corner_rows(summaries(), ["tt", "ss_cold"])
    assert "| `irr_10mhz` | >= 28 | 38.5 | 31.9 | dB |" in lines
    assert "| `irr_model_mismatch` | >= 28 | 32.0 to 44.3, 3 samples |  | dB |" in lines
    assert "| `noise_figure` (stretch) | <= 14 | 28.1 |  | dB |" in lines


def test_least_and_greatest_in_both_orders():
    rising = [("tt", None, 31.0), ("ss_cold", None, 38.0), ("ff_hot", None, 35.0)]
    falling = list(reversed(rising))
    for points in (rising, falling):
        assert sheet.summarize(points, "tt") == (("tt", 31.0), 31.0, ("ss_cold", 38.0))
        assert sheet.summarize(points, "ff_hot") == (("tt", 31.0), 35.0, ("ss_cold", 38.0))

    # samples: least and greatest name the sample, typical is their mean
    samples = [("tt", 1, 36.0), ("tt", 2, 32.0), ("tt", 3, 40.0)]
    for points in (samples, list(reversed(samples))):
        assert sheet.summarize(points, "tt") == (("tt sample 2", 32.0), 36.0, ("tt sample 3", 40.0))

    # least at the typical corner in one case, at the other corner in the other
    found = {summary.row.name: summary for summary in summaries()}
    assert found["irr_10mhz"].least == ("ss_cold", 31.886)
    assert found["irr_10mhz"].greatest == ("tt", 38.541)
    assert found["bias_current"].least == ("tt", 34.078)
    assert found["bias_current"].greatest == ("ss_cold", 49.696)
    assert found["irr_model_mismatch"].typical == pytest.approx((36.694 + 32.016 + 44.262) / 3)


def test_limits_and_numbers():
    rows = {row.name: row for row in sheet.load_config(CONFIG).rows}
    assert sheet.limit_text(rows["irr_10mhz"]) == ">= 28"
    assert sheet.limit_text(rows["supply_current"]) == "<= 6.5"
    printed = [sheet.number(value) for value in (-15.9, 0.0, 0.016, 3.9315, 49.696)]
    assert printed == ["-15.9", "0.0", "0.016", "3.93", "49.7"]


# plots

def test_trim_sweep_gives_irr_of_every_code():
    irr, chosen = plots.trim_sweep(CASES / "spec", "tt")
    assert chosen == 7
    assert len(irr) == 16
    assert irr[7] == pytest.approx(irr_formula_db(1.0163, math.radians(-1.12)))
    assert max(range(16), key=lambda code: irr[code]) == 7


def test_lo_error_falls_back_to_fixed_points():
    points, swept = plots.lo_error(CASES / "spec", "tt")
    assert not swept
    assert points[:, 0].tolist() == [0.0, 1.0, 2.0, 3.0]
    assert points[:, 1].tolist() == [37.632, 33.705, 30.799, 28.570]


def test_lo_error_takes_the_sweep(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    log = (CASES / "spec" / "model" / "tt" / "command.log").read_text()
    sweep = [f"LO quadrature error {error:.1f} deg: model IRR {37.6 - 2 * error:.2f} dB" for error in (0, 2.5, 5)]
    (folder / "command.log").write_text(log + "\n".join(sweep) + "\n")
    points, swept = plots.lo_error(tmp_path, "tt")
    assert swept
    assert points[:, 0].tolist() == [0.0, 2.5, 5.0]
    assert points[-1, 1] == pytest.approx(27.6)


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such log"):
        plots.band(tmp_path, "tt")


@pytest.mark.parametrize("bench, old, new", [
    ("model", "IF 10.0 MHz: model IRR 37.63 dB", "IF 10.0 MHz: model IRR 37.63"),
    ("model", "IF 10.0 MHz: model IRR 37.63 dB", "IF 10.0 MHz: model IRR x dB"),
    ("irr", "code  7: Q over I 1.0163", "code  7: Q over I 1.01.63"),
    ("irr", "code  7: Q over I 1.0163, phase error -1.12 deg\n", ""),
    ("irr", "trim_code = 7", "trim_code = seven"),
])
def test_garbled_log_fails(tmp_path, bench, old, new):
    folder = tmp_path / bench / "tt"
    folder.mkdir(parents=True)
    text = (CASES / "spec" / bench / "tt" / "command.log").read_text()
    assert old in text
    (folder / "command.log").write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.band(tmp_path, "tt") if bench == "model" else plots.trim_sweep(tmp_path, "tt")


# rows run at other conditions than the corner's

def test_value_at_other_supply_keeps_its_condition(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlo_gate_rating,ss_hot_low vdd=1.98,1.8952,V,schematic\n")
    print("a value taken at 1.98 V keeps the condition in its corner label")
    [value] = sheet.read_values(path)
    assert value.corner == "ss_hot_low vdd=1.98"
    assert value.value == pytest.approx(1.8952)


def test_at_suffix_matches_signoff_label():
    print("a row run at 1.98 V expects values at 'CORNER vdd=1.98'")
    assert sheet.at_suffix({"at": {"vdd": 1.98}}, "lo_gate_rating", "x.toml") == " vdd=1.98"
    assert sheet.at_suffix({}, "gain", "x.toml") == ""


def test_swept_at_conditions_fail():
    with pytest.raises(sheet.DatasheetError, match="sweeps"):
        sheet.at_suffix({"at": {"vdd": [1.62, 1.98]}}, "lo_gate_rating", "x.toml")


def test_corner_table_keeps_a_row_run_at_other_supply():
    print("a row run at 1.98 V fills its corners' cells in the per-corner table")
    row = sheet.Row("lo_gate_rating", "gate.lo_gate_max_v", None, 1.95, "V", "gate peak", ["tt vdd=1.98", "ss_cold vdd=1.98"],
                    0, False, False, at=" vdd=1.98")
    summary = sheet.Summary(row, None, "extracted", "met", by_corner={"tt vdd=1.98": [1.74], "ss_cold vdd=1.98": [1.69]})
    lines = sheet.corner_rows([summary], ["tt", "ss_cold"])
    assert "| `lo_gate_rating` (at vdd=1.98) | <= 1.95 | 1.74 | 1.69 | V |" in lines


def test_deck_cells_follow_the_project_includes():
    print("a deck that instantiates the top level reaches the cells inside it")
    config = sheet.load_config("signoff/cerqmix.toml")
    cells = sheet.bench_cells(config, {"name": "lo_gate", "deck": "benches/lo_gate.sp"})
    assert cells == {"gilbert", "ifcore", "cmfb", "bias"}
