"""trim_bank steps over all 16 codes in .ac"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
C0_FF = 1421.0  # 1/(2 pi 10 MHz 11.2 kohm), R of ifgm_r at tt
LSB_SHARE = 0.058
TOLERANCE = 0.25


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"kit models not found at {kit}"
    bench = (ROOT / "benches" / "trim_bank.sp").read_text().splitlines()
    deck = [bench[0], f".lib {kit} tt", ".param vdd=1.8", f".include {ROOT / 'circuits' / 'trim_bank.sp'}"] + bench[1:]
    folder = tmp_path_factory.mktemp("trim_bank")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "trim_bank.sp").write_text("\n".join(deck) + "\n")
    print("running ngspice on the trim bank, 16 codes")
    result = subprocess.run(["ngspice", "-b", "trim_bank.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^cdiff_code(\d+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, flags=re.M))
    assert sorted(int(code) for code in found) == list(range(16)), f"codes printed: {sorted(found)}"
    return [float(found[str(code)]) for code in range(16)]


def test_codes_are_monotonic(capacitances):
    steps = [later - earlier for earlier, later in zip(capacitances, capacitances[1:])]
    print("steps in fF:", " ".join(f"{step:.1f}" for step in steps))
    assert all(step > 0 for step in steps), "trim step: code order is not monotonic"


def test_each_step_is_one_lsb(capacitances):
    lsb = LSB_SHARE * C0_FF
    for code in range(15):
        step = capacitances[code + 1] - capacitances[code]
        assert abs(step - lsb) <= TOLERANCE * lsb, f"trim step: code {code} to {code + 1} is {step:.1f} fF, LSB {lsb:.1f} fF"


def test_span_covers_the_rc_spread(capacitances):
    # fixed part 0.64 C0 sits in ifgm_c; the bank adds 15 LSB above it
    assert capacitances[15] - capacitances[0] >= 0.70 * C0_FF
