"""noise bench: DSB noise figure estimated from .noise with the switches held"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, model, noise, runs, spice  # noqa: E402


def noise_deck(env, vdd, code):
    """Held gains at HOLD_V and at the LO level, the RF input at both sidebands, then .noise at the IF in each held state."""
    control = [
        decks.held_gains_control([code], vdd),
        decks.input_control([decks.WANTED_HZ], "wantedin"),
        decks.input_control([decks.IMAGE_HZ], "imagein"),
        decks.lo_level_control(vdd),
        decks.held_gains_control([code], vdd, holds=decks.lo_path_holds(), prefix=decks.LO_LEVEL),
        "set sqrnoise",
    ]
    for index, holds in enumerate(noise.held_states()):
        control += decks.hold(*holds) + noise.noise_lines("v(ifp,ifn)", f"onoise_state{index}")
    return runs.held_circuit("noise bench, switches held", env, vdd, code, control)


def main():
    env, folder, vdd = spice.start("noise")
    celsius = float(env["temp"])

    chosen = runs.trim_search(env, folder / "trim")
    code = chosen.code
    output = spice.run(noise_deck(env, vdd, code), folder / "noise", "noise")
    labels = [f"onoise_state{index}" for index in range(len(noise.held_states()))]
    names = decks.held_gain_names([code]) + decks.held_gain_names([code], decks.LO_LEVEL)
    names += decks.input_names("wantedin") + decks.input_names("imagein") + labels
    values = spice.figures(output, names)

    # switch gates at the LO's own level
    for path, level in noise.lo_levels(output, vdd).items():
        print(f"lo_hold_{path}_v = {level:.4f}")
    for label in labels:
        print(f"{label}: {math.sqrt(values[label]) * 1e9:.2f} nV/rtHz at the IF")

    # conversion gain of each sideband from the RF port's EMF, square LO in quadrature, with the
    # gates held as for the noise; the gain at HOLD_V is printed beside it
    def sidebands(prefix):
        gain_i, gain_q = decks.held_gains(values, [code], prefix)[code]

        def paths(label):
            inputs = [decks.phasor(values, f"{label}{path}") for path in "iq"]
            return model.Path(inputs[0], gain_i, 1.0, 0.0), model.Path(inputs[1], gain_q, 1.0, -math.pi / 2)

        return model.wanted_gain(*paths("wantedin")), model.image_gain(*paths("imagein"))

    wanted, image = sidebands(decks.LO_LEVEL)
    wanted_full_hold = sidebands("")[0]

    # device sums averaged over the held states, the moved 1/f left out
    netlist = env["netlist"]
    core_groups = noise.core_devices(netlist) if decks.core_drawn(netlist) else None
    listing = noise.mean_listing(folder / "noise", labels)
    result = noise.circuit_figures(listing, wanted, image, celsius, core_groups)
    moved = 1 - result.output / result.output_with_flicker
    print(f"RF pair and tail 1/f left out: {100 * moved:.1f} % of the output noise with it")
    for label, value, share in result.contributors:
        print(f"contributor {label}: {100 * share:.1f} % of the output noise")

    print("nf_dsb_db is an estimate: held-switch .noise, averaged over the four switch states, no switching noise")
    print(f"conversion gain from the EMF with the gates held at +-{decks.HOLD_V:g} V, then at the LO's level,"
          " then at the LO's level from the RF pin voltage as the irr bench's gain_db")
    print(f"conversion_gain_full_hold_db = {20 * math.log10(abs(wanted_full_hold)):.3f}")
    print(f"conversion_gain_db = {20 * math.log10(abs(wanted)):.3f}")
    port = abs(decks.phasor(values, "wantedinport"))
    print(f"conversion_gain_port_db = {20 * math.log10(abs(wanted) / port):.3f}")
    print(f"output_noise_nv = {math.sqrt(result.output) * 1e9:.3f}")
    print(f"output_noise_with_rf_flicker_nv = {math.sqrt(result.output_with_flicker) * 1e9:.3f}")
    print(f"nf_dsb_mixers_only_db = {result.nf_mixers_db:.3f}")
    print(f"nf_dsb_with_rf_flicker_db = {result.nf_with_flicker_db:.3f}")
    print(f"nf_dsb_db = {result.nf_db:.3f}")


if __name__ == "__main__":
    main()
