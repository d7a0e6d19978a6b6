"""trim_bank and lag_bank steps over all 16 codes in .ac"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
C0_FF = 1421.0  # 1/(2 pi 10 MHz 11.2 kohm), R of ifgm_r at tt
LSB_SHARE = 0.0487
LAG_LSB_FF = 15.3
TOLERANCE = 0.25
# The passives' RC runs from -25 % to +28 %, which needs 1/0.75 - 1/1.28 of C0 with one step kept from each rail
RC_SPREAD_SHARE = 1 / 0.75 - 1 / 1.28


def bank_capacitances(folder, bank):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"kit models not found at {kit}"
    bench = (ROOT / "benches" / "trim_bank.sp").read_text().replace(" trim_bank\n", f" {bank}\n").splitlines()
    deck = [bench[0], f".lib {kit} tt", ".param vdd=1.8", f".include {ROOT / 'circuits' / 'trim_bank.sp'}"] + bench[1:]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{bank}.sp").write_text("\n".join(deck) + "\n")
    print(f"running ngspice on {bank}, 16 codes")
    result = subprocess.run(["ngspice", "-b", f"{bank}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^cdiff_code(\d+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, flags=re.M))
    assert sorted(int(code) for code in found) == list(range(16)), f"codes printed: {sorted(found)}"
    return [float(found[str(code)]) for code in range(16)]


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    return bank_capacitances(tmp_path_factory.mktemp("trim_bank"), "trim_bank")


@pytest.fixture(scope="module")
def lag_capacitances(tmp_path_factory):
    return bank_capacitances(tmp_path_factory.mktemp("lag_bank"), "lag_bank")


def check_steps(capacitances, lsb, name):
    steps = [later - earlier for earlier, later in zip(capacitances, capacitances[1:])]
    print(f"{name} steps in fF:", " ".join(f"{step:.1f}" for step in steps))
    assert all(step > 0 for step in steps), f"{name} step: code order is not monotonic"
    for code, step in enumerate(steps):
        assert abs(step - lsb) <= TOLERANCE * lsb, f"{name} step: code {code} to {code + 1} is {step:.1f} fF, LSB {lsb:.1f} fF"


def test_each_step_is_one_lsb(capacitances):
    check_steps(capacitances, LSB_SHARE * C0_FF, "trim")


def test_span_covers_the_rc_spread(capacitances):
    # fixed part sits in ifgm_c; the bank adds 15 LSB above it
    span = capacitances[15] - capacitances[0]
    print(f"span {span:.1f} fF")
    assert span >= 0.70 * C0_FF
    assert span >= RC_SPREAD_SHARE * C0_FF + 2 * (capacitances[1] - capacitances[0])


def test_lag_steps_are_one_lsb(lag_capacitances):
    check_steps(lag_capacitances, LAG_LSB_FF, "lag")


def test_lag_follows_the_trim_bank(capacitances, lag_capacitances):
    # each lag code moves by the same share of its bank as the C code does
    ratios = [(lag - lag_capacitances[0]) / (c - capacitances[0]) for c, lag in zip(capacitances[1:], lag_capacitances[1:])]
    print("lag to C step ratios:", " ".join(f"{ratio:.4f}" for ratio in ratios))
    assert max(ratios) - min(ratios) <= 0.02 * min(ratios)
