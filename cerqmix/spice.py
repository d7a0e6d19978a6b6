"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice prints these and still exits 0
FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no such vector|could not find a valid modelname|unknown subckt|cannot compute",
    re.I | re.M,
)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


PARAMETERS = ["LO_EDGE_PS"]


class SpiceError(RuntimeError):
    pass


def environment():
    """Corner and files that signoff hands a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in needed}

    # parameters that signoff sim --at may set
    env.update({name.lower(): os.environ[f"SIGNOFF_{name}"] for name in PARAMETERS if os.environ.get(f"SIGNOFF_{name}")})
    return env


def start(bench):
    """Corner of a command bench, its run folder and supply; prints where it runs."""
    env = environment()
    print(f"{bench} bench at {env['corner']}: {env['vdd']} V, {env['temp']} C", flush=True)
    return env, Path(env["dir"]), float(env["vdd"])


def header_at(header_path, temp=None):
    """The corner's model header, optionally moved to another temperature."""
    text = Path(header_path).read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
        if count != 1:
            raise SpiceError(f"{header_path}: expected one .temp line, found {count}")
    return text


def run(deck, folder, name):
    """Run one ngspice deck in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"ngspice {path}", flush=True)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
        env=os.environ | {"OMP_NUM_THREADS": "1"},
    )
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit {result.returncode}\n{output[-2000:]}")
    fatal = FATAL.search(output)
    if fatal:
        raise SpiceError(f"{path}: {fatal.group(0).strip()}\n{output[-2000:]}")
    return output


def figures(output, names):
    """Values printed as 'name = number'; every name must be there and finite."""
    found = {match.group(1).lower(): match.group(2) for match in FIGURE.finditer(output)}
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SpiceError(f"ngspice printed no value for {name}")
        value = float(found[name.lower()])
        if value != value or value in (float("inf"), float("-inf")):
            raise SpiceError(f"{name} is {value}")
        values[name] = value
    return values
