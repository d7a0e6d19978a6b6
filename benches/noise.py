"""noise bench: DSB noise figure estimated from .noise with the switches held"""

import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, model, noise, runs, spice  # noqa: E402

STATES = list(itertools.product(noise.STATES, noise.STATES))


def noise_deck(env, vdd, code):
    """Held gains, the RF input at both sidebands, then .noise at the IF in each of the four held states."""
    control = [
        decks.held_gains_control([code], vdd),
        decks.input_control([decks.WANTED_HZ], "wantedin"),
        decks.input_control([decks.IMAGE_HZ], "imagein"),
        "set sqrnoise",
    ]
    for index, holds in enumerate(STATES):
        control += decks.hold(*holds) + noise.noise_lines("v(ifp,ifn)", f"onoise_state{index}")
    return runs.held_circuit("noise bench, switches held", env, vdd, code, control)


def main():
    env, folder, vdd = spice.start("noise")
    celsius = float(env["temp"])

    chosen = runs.trim_search(env, folder / "trim")
    code = chosen.code
    output = spice.run(noise_deck(env, vdd, code), folder / "noise", "noise")
    labels = [f"onoise_state{index}" for index in range(len(STATES))]
    names = decks.held_gain_names([code]) + decks.input_names("wantedin") + decks.input_names("imagein") + labels
    values = spice.figures(output, names)

    # output noise density averaged over the held states
    for label in labels:
        print(f"{label}: {math.sqrt(values[label]) * 1e9:.2f} nV/rtHz at the IF")
    circuit = sum(values[label] for label in labels) / len(labels)

    # conversion gain of each sideband from the RF port's EMF, square LO in quadrature
    gain_i, gain_q = decks.held_gains(values, [code])[code]

    def paths(label):
        inputs = [decks.phasor(values, f"{label}{path}") for path in "iq"]
        return model.Path(inputs[0], gain_i, 1.0, 0.0), model.Path(inputs[1], gain_q, 1.0, -math.pi / 2)

    wanted = model.wanted_gain(*paths("wantedin"))
    image = model.image_gain(*paths("imagein"))
    figure = noise.dsb_figure_db(circuit, wanted, image, celsius)

    # largest contributors, grouped by block and device
    netlist = env["netlist"]
    core_groups = noise.core_devices(netlist) if decks.core_drawn(netlist) else None
    sums = noise.mean_listing(folder / "noise", labels)
    groups = {}
    for name, value in sums.items():
        label = noise.group_of(name, core_groups)[1]
        groups[label] = groups.get(label, 0.0) + value
    for label, value in noise.largest(groups):
        print(f"contributor {label}: {100 * value / circuit:.1f} % of the output noise")

    print("nf_dsb_db is an estimate: held-switch .noise, averaged over the four switch states, no switching noise")
    print(f"conversion_gain_db = {20 * math.log10(abs(wanted)):.3f}")
    print(f"output_noise_nv = {math.sqrt(circuit) * 1e9:.3f}")
    print(f"nf_dsb_db = {figure:.3f}")


if __name__ == "__main__":
    main()
