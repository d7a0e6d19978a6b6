"""model bench: block runs, then the Hartley model and its error budget"""

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, model, noise, runs, spice, trim  # noqa: E402

BAND_HZ = [9.5e6 + 0.1e6 * step for step in range(11)]
CENTRE = BAND_HZ.index(min(BAND_HZ, key=lambda freq: abs(freq - decks.IF_HZ)))
LO_ERRORS_DEG = [0.5 * step for step in range(11)]
LO_ERROR_FIGURES_DEG = [1, 2, 3]
LO_IMBALANCES_PCT = [1, 2, 5]
CODES = list(range(trim.CODES))


def trim_extra():
    """Control lines after the trim search at 27 C: each core path at every code, and the RF input."""
    return [decks.core_control(CODES, 1.8), decks.input_control([decks.WANTED_HZ], "trimin")]


def trimmed_paths(values):
    """Both paths at every code at 27 C and 1.8 V, at 10 MHz."""
    mixers = decks.mixer_gains(values, CODES)
    inputs = [decks.phasor(values, f"trimin{path}") for path in "iq"]
    return {
        code: tuple(
            model.Path(inputs[slot], mixers[code][slot], decks.phasor(values, f"t{code}{path}"), 0.0)
            for slot, path in enumerate("iq")
        )
        for code in CODES
    }


def print_budget(parts, irr):
    """Each part's share of A and t, the closed-form IRR of the totals and its distance from the model."""
    ratio, phase, formula = model.budget_totals(parts)
    print("budget part       A part %   t part deg")
    for part in parts:
        print(f"  {part.name:<15} {100 * (part.ratio - 1):+8.3f}   {math.degrees(part.phase):+8.3f}")
    print(f"  {'total':<15} {100 * (ratio - 1):+8.3f}   {math.degrees(phase):+8.3f}")
    print(f"budget_ratio_pct = {100 * (ratio - 1):.4f}")
    print(f"budget_phase_deg = {math.degrees(phase):.4f}")
    print(f"budget_irr_db = {formula:.3f}")
    print(f"budget_check_db = {formula - irr:.4f}")


def main():
    env, folder, vdd = spice.start("model")
    print(f"mismatch seed: {os.environ.get('SIGNOFF_SEED') or 'none, nominal devices'}")

    # trim code at 27 C and 1.8 V, and every block there for the budget
    trim_output = runs.trim_output(env, folder / "trim", trim_extra())
    chosen = runs.trim_choice(trim_output)
    code = chosen.code
    names = decks.mixer_gain_names(CODES) + decks.core_names(CODES) + decks.input_names("trimin")
    trimmed = trimmed_paths(spice.figures(trim_output, names))

    # blocks and the LO phase at the corner
    control = runs.block_control(code, vdd, BAND_HZ) + [decks.offset_control()]
    control += [decks.release_switches(), decks.lo_phase_control()]
    output = spice.run(runs.held_circuit("model bench, switches held", env, vdd, code, control), folder / "model", "model")
    points = len(BAND_HZ)
    lo_names = [f"lo_{path}_{part}" for path in "iq" for part in ("re", "im")]
    values = spice.figures(output, runs.block_names(code, points) + lo_names + decks.offset_names())
    lo_phases = [cmath.phase(decks.phasor(values, f"lo_{path}")) for path in "iq"]
    wanted, image, held, held_image = runs.block_paths(values, code, lo_phases, points)
    print(f"lo_quadrature_deg = {math.degrees(model.wrapped(lo_phases[1] - lo_phases[0])):.3f}")

    # IF output offset of this sample
    offset = decks.if_offset(values)
    print(f"if_offset_signed_mv = {1e3 * offset:.3f}")
    print(f"if_offset_mv = {1e3 * abs(offset):.3f}")

    # rejection across the band
    band = []
    for index, freq in enumerate(BAND_HZ):
        band.append(model.irr_db(*wanted[index], *image[index]))
        print(f"IF {freq / 1e6:.1f} MHz: model IRR {band[-1]:.2f} dB")
    irr = band[CENTRE]

    # whole-circuit held paths against the composed blocks
    held_irr = model.irr_db(*held[CENTRE], *held_image[CENTRE])
    print(f"irr_held_db = {held_irr:.3f}")
    print(f"model_block_error_db = {abs(irr - held_irr):.3f}")

    # conversion gain, from the EMF and from the RF pin voltage as the irr bench reads it
    conversion = abs(model.wanted_gain(*wanted[CENTRE]))
    port = abs(decks.phasor(values, decks.indexed("wantedinport", CENTRE, len(BAND_HZ))))
    print(f"gain_emf_db = {20 * math.log10(conversion):.3f}")
    print(f"gain_db = {20 * math.log10(conversion / port):.3f}")

    # against LO quadrature error of either sign
    path_i, path_q = wanted[CENTRE]
    image_i, image_q = image[CENTRE]
    for error in LO_ERRORS_DEG:
        worst = model.irr_with_lo_error(path_i, path_q, math.radians(error), image_i, image_q)
        print(f"LO quadrature error {error:.1f} deg: model IRR {worst:.2f} dB")
    for error in LO_ERROR_FIGURES_DEG:
        worst = model.irr_with_lo_error(path_i, path_q, math.radians(error), image_i, image_q)
        print(f"irr_lo_error_{error}deg_db = {worst:.3f}")

    # against LO amplitude imbalance of either sign
    for imbalance in LO_IMBALANCES_PCT:
        worst = model.irr_with_lo_imbalance(path_i, path_q, imbalance / 100, image_i, image_q)
        print(f"LO amplitude imbalance {imbalance} %: model IRR {worst:.2f} dB")

    # error budget at 10 MHz
    print_budget(model.budget(trimmed, wanted[CENTRE], code), irr)

    # noise figure from held-switch .noise of the blocks, left out of the mismatch samples
    if not os.environ.get("SIGNOFF_SEED"):
        noise.report(noise.estimate(env, folder / "noise", vdd, code, wanted[CENTRE], image[CENTRE]))

    print(f"irr_db = {irr:.3f}")
    print(f"irr_band_db = {min(band):.3f}")


if __name__ == "__main__":
    main()
