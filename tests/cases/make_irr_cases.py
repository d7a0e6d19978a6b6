"""Synthetic IF records for the IRR extractor tests"""

# Writes the records in tests/cases/irr/, which are committed with this
# generator. Rerun it (python3 tests/cases/make_irr_cases.py) after a change.

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

HERE = Path(__file__).parent / "irr"
IF_HZ = 10e6
LO_HZ = 905e6
STOP_S = 400e-9
PHASE_ERROR_RAD = math.radians(2.0)
TARGET_IRR_DB = 30.0


def gain_ratio_for(irr_db, phase):
    """Gain ratio A below 1 that gives irr_db with phase error `phase`."""
    def excess(ratio):
        upper = 1 + 2 * ratio * math.cos(phase) + ratio**2
        lower = 1 - 2 * ratio * math.cos(phase) + ratio**2
        return 10 * math.log10(upper / lower) - irr_db
    return brentq(excess, 0.5, 0.9999)


def time_axis(stop, seed):
    # uneven steps, as ngspice writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1e-9, 0.3e-9, size=int(stop / 0.2e-9) + 50)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def hartley_output(time, sign, ratio, phase, amplitude=0.05):
    # I path plus the Q path, which adds for the wanted run (sign +1)
    omega = 2 * math.pi * IF_HZ
    wanted = amplitude * (np.cos(omega * time) + sign * ratio * np.cos(omega * time + phase))
    settling = 0.02 * np.exp(-time / 30e-9)
    feedthrough = 0.01 * np.cos(2 * math.pi * LO_HZ * time) + 0.003 * np.cos(2 * math.pi * 2 * LO_HZ * time)
    return 0.9 + wanted + settling + feedthrough


def write(name, time, columns):
    lines = [" ".join(["time"] + list(columns))]
    for index, instant in enumerate(time):
        lines.append(" ".join([f"{instant:.9e}"] + [f"{values[index]:.9e}" for values in columns.values()]))
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(time)} points")


def main():
    HERE.mkdir(exist_ok=True)
    ratio = gain_ratio_for(TARGET_IRR_DB, PHASE_ERROR_RAD)
    time = time_axis(STOP_S, seed=5)

    # the Q sign of a correct combiner, then swapped
    for suffix, q_sign in (("", +1), ("_swapped", -1)):
        write(f"wanted{suffix}.txt", time, {"vif": hartley_output(time, +q_sign, ratio, PHASE_ERROR_RAD)})
        write(f"image{suffix}.txt", time, {"vif": hartley_output(time, -q_sign, ratio, PHASE_ERROR_RAD)})

    short = time[time <= 150e-9]
    write("truncated.txt", short, {"vif": hartley_output(short, +1, ratio, PHASE_ERROR_RAD)})

    garbled = (HERE / "wanted.txt").read_text().splitlines()
    garbled[400] = garbled[400].split()[0] + " 9.1e-01x"
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    print("wrote garbled.txt")

    # two steps that print as one time, as ngspice's default precision leaves them
    repeated = (HERE / "wanted.txt").read_text().splitlines()
    instant, value = repeated[400].split()
    repeated.insert(401, f"{instant} {float(value) + 1e-7:.9e}")
    (HERE / "repeated_time.txt").write_text("\n".join(repeated) + "\n")
    print("wrote repeated_time.txt")

    # one step back in time
    back = (HERE / "wanted.txt").read_text().splitlines()
    back[400], back[401] = back[401], back[400]
    (HERE / "time_back.txt").write_text("\n".join(back) + "\n")
    print("wrote time_back.txt")


if __name__ == "__main__":
    main()
