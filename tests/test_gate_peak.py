"""LO gate peak measures of the lo_gate bench"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "lo_gate"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def control_block():
    text = (ROOT / "benches" / "lo_gate.sp").read_text()
    start = text.find("\n.control")
    assert start > 0, "benches/lo_gate.sp has no .control block"
    return text[start + 1:]


def run(folder, case, control=None):
    """The bench's control lines on a stand-in netlist; returns the exit code and the echoed figures."""
    deck = (CASES / case).read_text() + "\n" + (control or control_block())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "lo_gate.sp").write_text(deck)
    print(f"running ngspice on {case}")
    result = subprocess.run(["ngspice", "-b", "lo_gate.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("case", ["peak_on_q.sp", "peak_on_i.sp"])
def test_highest_gate_is_found_on_either_mixer(tmp_path, case):
    code, figures = run(tmp_path, case)
    assert code == 0
    print(f"lo_gate_max_v = {figures['lo_gate_max_v']}, settled {figures['lo_gate_settled_max_v']}")

    # 1.93 V on one gate; a deeper dip to 0.2 V on another must not count
    assert figures["lo_gate_max_v"] == pytest.approx(1.93, abs=1e-3)
    assert figures["lo_gate_settled_max_v"] == pytest.approx(1.52, abs=1e-3)
    assert figures["lo_gate_lift_v"] == pytest.approx(0.65, abs=1e-3)


def test_missing_gate_net_voids_the_run(tmp_path):
    code, figures = run(tmp_path, "no_q_glon.sp")
    assert code != 0
    assert "lo_gate_max_v" not in figures


def test_run_shorter_than_the_windows_voids_it(tmp_path):
    control, count = re.subn(r"^tran (\S+) 50n ", r"tran \1 30n ", control_block(), flags=re.M)
    assert count == 1, "the bench's tran line has changed"
    code, figures = run(tmp_path, "peak_on_q.sp", control)
    assert code != 0
    assert "lo_gate_max_v" not in figures
