"""Crossing corners and their table"""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_res_and_cap_apart_meet_every_supply_and_temperature():
    corners = crossings.crossing_corners()
    apart = [corner for corner in corners if crossings.apart(corner)]
    print(f"{len(apart)} of {len(corners)} crossings move res and cap apart")
    assert len(apart) >= 8
    assert len({corner["name"] for corner in corners}) == len(corners)
    for process in ("ss", "ff"):
        points = [(corner["vdd"], corner["temp"], corner["res"]) for corner in apart if corner["process"] == process]
        for first, second in itertools.combinations(range(3), 2):
            met = {(point[first], point[second]) for point in points}
            assert len(met) == 4, (process, first, second, met)
    assert {corner["process"] for corner in apart} == {"ss", "ff", "sf", "fs"}


def test_apart_crossing_described_with_each_passive():
    corner = {"process": "ff", "vdd": 1.62, "temp": 85, "res": "high", "cap": "low"}
    assert crossings.describe(corner) == "ff, 1.62 V, 85 C, res high, cap low"
    assert crossings.describe({**corner, "cap": "high"}) == "ff, 1.62 V, 85 C, res and cap high"


def test_worst_of_the_apart_crossings_alone():
    together = {"name": "x_a", "res": "low", "cap": "low"}
    apart = {"name": "x_b", "res": "high", "cap": "low"}
    rows = [(together, [29.0] + [None] * (len(crossings.COLUMNS) - 1)), (apart, [31.0] + [None] * (len(crossings.COLUMNS) - 1))]
    assert crossings.worst_of(rows, lambda corner: True)[0] == (29.0, "x_a")
    assert crossings.worst_of(rows, crossings.apart)[0] == (31.0, "x_b")
    assert crossings.worst_of(rows, crossings.apart)[1] is None


def test_locked_corners_hold_the_fifth_and_meet_no_crossing():
    locked = [corner["name"] for corner in crossings.locked_corners()]
    print(f"locked corners: {', '.join(locked)}")
    assert locked == ["tt", "ss_cold", "ff_hot", "ss_hot_low", "sf_cold_high"]
    assert not set(locked) & {corner["name"] for corner in crossings.crossing_corners()}


def test_model_distance_is_a_column_whose_highest_is_the_worst():
    column = next(index for index, (bench, figure, heading, kind) in enumerate(crossings.COLUMNS)
                  if (bench, figure) == ("irr", "model_error_db"))
    assert crossings.COLUMNS[column][3] == "highest"
    blank = [None] * len(crossings.COLUMNS)
    rows = [({"name": "x_a"}, blank[:column] + [1.2] + blank[column + 1:]),
            ({"name": "x_b"}, blank[:column] + [0.4] + blank[column + 1:])]
    assert crossings.worst_of(rows, lambda corner: True)[column] == (1.2, "x_a")
    assert crossings.worst_of(list(reversed(rows)), lambda corner: True)[column] == (1.2, "x_a")
