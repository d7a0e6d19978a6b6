"""noise bench: DSB noise figure estimated from .noise with the switches held"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0  # differential, 50 ohm a pin
HOLD_V = 0.4
STATES = [(HOLD_V, HOLD_V), (HOLD_V, -HOLD_V), (-HOLD_V, HOLD_V), (-HOLD_V, -HOLD_V)]
TOP_CONTRIBUTORS = 8
DEVICE_ENDINGS = ("_01v8", "_01v8_lvt", "rbody", "rhead", "rifload")


def noise_deck(env, vdd, code):
    control = ["set sqrnoise"]
    for path, holds in decks.PATH_HOLDS:
        control += decks.hold(*holds) + decks.gain_point(f"{path}{code}")
    for index, holds in enumerate(STATES):
        control += decks.hold(*holds) + [
            f"noise v(ifp,ifn) vrfdrive lin 1 {decks.IF_HZ:.6e} {decks.IF_HZ:.6e} 1",
            "let density = onoise_spectrum",
            f'echo "onoise_state{index} = $&density"',
        ]
        if index == 0:
            control += ["print all > contributors.txt"]
    return runs.held_circuit("noise bench, switches held", env, vdd, code, control)


def main():
    env, folder, vdd = spice.start("noise")
    kelvin = float(env["temp"]) + 273.15

    chosen = runs.trim_search(env, folder / "trim")
    code = chosen.code
    output = spice.run(noise_deck(env, vdd, code), folder / "noise", "noise")
    gain_i, gain_q = decks.held_gains(spice.figures(output, decks.held_gain_names([code])), [code])[code]
    states = spice.figures(output, [f"onoise_state{index}" for index in range(len(STATES))])

    # output noise power density averaged over the held states
    circuit = sum(states.values()) / len(states)
    for name, value in states.items():
        print(f"{name}: {math.sqrt(value) * 1e9:.2f} nV/rtHz at the IF")

    # conversion gain of each sideband with a square LO in quadrature
    wanted = 2 / math.pi * abs(gain_i + 1j * gain_q)
    image = 2 / math.pi * abs(gain_i - 1j * gain_q)
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM * (wanted**2 + image**2)
    factor = 1 + circuit / source

    contributors = folder / "noise" / "contributors.txt"
    if contributors.is_file():
        print_contributors(contributors.read_text())

    print("nf_dsb_db is an estimate: held-switch .noise, averaged over the four switch states, no switching noise")
    print(f"conversion_gain_db = {20 * math.log10(wanted):.3f}")
    print(f"output_noise_nv = {math.sqrt(circuit) * 1e9:.3f}")
    print(f"nf_dsb_db = {10 * math.log10(factor):.3f}")


def print_contributors(text):
    """Largest device contributions to the output noise density in the first state."""
    rows = []
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.startswith("onoise") or "spectrum" in name or "total" in name:
            continue
        device = name[len("onoise") + 1:]

        # a device's sum, not one of its generators
        if not device.endswith(DEVICE_ENDINGS):
            continue
        try:
            rows.append((float(value.split()[0]), device))
        except (ValueError, IndexError):
            continue
    total = sum(value for value, device in rows)
    for value, device in sorted(rows, reverse=True)[:TOP_CONTRIBUTORS]:
        print(f"contributor {device}: {100 * value / total:.1f} % of the output noise")


if __name__ == "__main__":
    main()
