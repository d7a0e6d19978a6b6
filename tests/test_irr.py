"""IRR extractor on synthetic records"""

import math
from pathlib import Path

import numpy as np
import pytest

from cerqmix.irr import RecordError, irr_db, irr_formula_db, read_record, tone, window_mean

CASES = Path(__file__).parent / "cases" / "irr"


def load(name):
    record = read_record(CASES / name)
    return record["time"], record["vif"]


def test_known_image_reads_30_db():
    print("wanted over image, 30 dB expected")
    assert irr_db(load("wanted.txt"), load("image.txt")) == pytest.approx(30.0, abs=0.1)


def test_runs_in_the_other_order_read_minus_30_db():
    assert irr_db(load("image.txt"), load("wanted.txt")) == pytest.approx(-30.0, abs=0.1)


def test_swapped_quadrature_sign_reads_minus_30_db():
    assert irr_db(load("wanted_swapped.txt"), load("image_swapped.txt")) == pytest.approx(-30.0, abs=0.1)


def test_halved_image_reads_6_db_more():
    time, image = load("image.txt")
    halved = (time, 0.9 + (image - 0.9) / 2)
    assert irr_db(load("wanted.txt"), halved) == pytest.approx(36.0, abs=0.15)


def fine_time(stop=220e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(5e-12, 20e-12, size=int(stop / 10e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_tone_amplitudes_and_gain():
    time = fine_time()
    intermediate = tone(time, 25e-3 * np.cos(2 * math.pi * 10e6 * time - 1.0), 10e6)
    radio = tone(time, 8.944e-3 * np.cos(2 * math.pi * 915e6 * time + 0.3) + 0.02, 915e6)
    assert abs(intermediate) == pytest.approx(25e-3, rel=2e-3)
    assert abs(radio) == pytest.approx(8.944e-3, rel=5e-3)
    assert 20 * math.log10(abs(intermediate) / abs(radio)) == pytest.approx(8.93, abs=0.05)


def crowded_crests(stop=220e-9, period=1 / 905e6):
    """1 mA plus a 2 mA LO-rate cosine, sampled ten times as densely near its crests."""
    fine = period / 400
    coarse = period / 40
    time, now = [], 0.0
    while now <= stop:
        time.append(now)
        phase = (now / period) % 1
        now += fine if phase < 1 / 8 or phase > 7 / 8 else coarse
    time = np.array(time)
    return time, 1e-3 + 2e-3 * np.cos(2 * math.pi * time / period)


def test_window_mean_weighs_each_step_by_its_length():
    time, current = crowded_crests()
    print(f"sample mean {1e3 * current[time >= time[-1] - 200e-9].mean():.3f} mA, 1 mA expected")
    assert window_mean(time, current) == pytest.approx(1e-3, rel=0.01)
    assert window_mean(time, -current) == pytest.approx(-1e-3, rel=0.01)


def test_window_mean_of_a_truncated_record_fails():
    time, current = crowded_crests(stop=150e-9)
    with pytest.raises(RecordError, match="shorter"):
        window_mean(time, current)


def test_coarse_record_fails_at_915_mhz():
    time, signal = load("wanted.txt")
    with pytest.raises(RecordError, match="coarse"):
        tone(time, signal, 915e6)


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="shorter"):
        irr_db(load("truncated.txt"), load("image.txt"))


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        read_record(CASES / "garbled.txt")


def test_repeated_time_is_read_once():
    print("two steps printed at one time: the repeat is dropped, the IRR stays 30 dB")
    record = read_record(CASES / "repeated_time.txt")
    plain = read_record(CASES / "wanted.txt")
    assert np.array_equal(record["time"], plain["time"])
    assert np.array_equal(record["vif"], plain["vif"])
    assert irr_db((record["time"], record["vif"]), load("image.txt")) == pytest.approx(30.0, abs=0.1)


def test_time_going_back_fails():
    with pytest.raises(RecordError, match="time goes back"):
        read_record(CASES / "time_back.txt")


def test_truncated_last_row_fails(tmp_path):
    cut = (CASES / "wanted.txt").read_text().rstrip("\n").rsplit(" ", 1)[0] + "\n"
    (tmp_path / "cut.txt").write_text(cut)
    with pytest.raises(RecordError, match="fields"):
        read_record(tmp_path / "cut.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("time vif\n")
    with pytest.raises(RecordError):
        read_record(empty)


def test_window_off_the_period_grid_fails():
    time, signal = load("wanted.txt")
    with pytest.raises(RecordError, match="whole number"):
        tone(time, signal, 10e6, window=150e-9)


def test_formula_matches_the_budget_line():
    # small-error form 4 / ((1 - A)^2 + t^2) within 0.2 dB
    ratio, phase = 0.94, math.radians(3)
    small_error = 10 * math.log10(4 / ((1 - ratio) ** 2 + phase**2))
    assert irr_formula_db(ratio, phase) == pytest.approx(small_error, abs=0.2)
    assert irr_formula_db(ratio, phase) == pytest.approx(27.85, abs=0.02)
    assert irr_formula_db(1.0, 0.0) == math.inf
