"""modes bench: high-side LO and the band edges"""

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, model, runs, spice  # noqa: E402

# Every tone is a multiple of 5 MHz, so the 200 ns record stays coherent.
MODES = [
    decks.Mode("high915", 925e6, high_side=True),
    decks.Mode("low905", 895e6),
    decks.Mode("low925", 915e6),
]
WORKERS = 3


def held_deck(env, vdd, code):
    """Every block of the model at 10 MHz with each mode's RF inputs, then each mode's LO phase at the gates."""
    control = [decks.held_band_control([decks.IF_HZ]), decks.core_control([code], vdd, [decks.IF_HZ])]
    for mode in MODES:
        control += runs.input_control([decks.IF_HZ], mode, mode.name)
    control.append(decks.release_switches())
    control += [decks.lo_phase_control(mode.lo_hz, mode.high_side, f"{mode.name}lo") for mode in MODES]
    return runs.held_circuit("modes bench, switches held", env, vdd, code, control)


def held_names(code):
    names = decks.held_band_names(1) + decks.core_names([code])
    for mode in MODES:
        names += runs.input_names(1, mode.name) + decks.lo_phase_names(f"{mode.name}lo")
    return names


def report_model(values, code, mode):
    """Model IRR and gain of a mode with the LO phase from the .ac of the pins."""
    lo_phases = [cmath.phase(decks.phasor(values, f"{mode.name}lo_{path}")) for path in "iq"]
    paths, image_paths, held, held_image = runs.block_paths(values, code, lo_phases, 1, mode, mode.name)
    irr = model.irr_db(*paths[0], *image_paths[0], high_side=mode.high_side)
    held_irr = model.irr_db(*held[0], *held_image[0], high_side=mode.high_side)
    port = abs(decks.phasor(values, f"{mode.name}wantedinport"))
    gain = abs(model.wanted_gain(*paths[0], high_side=mode.high_side)) / port
    quadrature = model.wrapped(lo_phases[1] - lo_phases[0])
    print(f"{mode.name}: LO {mode.lo_hz / 1e6:.0f} MHz, wanted {mode.wanted_hz / 1e6:.0f} MHz, image {mode.image_hz / 1e6:.0f} MHz")
    print(f"{mode.name}_lo_quadrature_deg = {math.degrees(quadrature):.3f}")
    print(f"{mode.name}_rf_input_phase_deg = {math.degrees(cmath.phase(paths[0][1].input / paths[0][0].input)):.4f}")
    print(f"{mode.name}_irr_held_db = {held_irr:.3f}")
    print(f"{mode.name}_gain_db = {20 * math.log10(gain):.3f}")
    print(f"{mode.name}_irr_db = {irr:.3f}")


def report_transients(folder, values, code, mode):
    """Transistor IRR and gain of a mode, and the model with the LO phase of its wanted run."""
    _, sides = runs.read_sidebands(folder, mode, f"{mode.name}_")
    paths, image_paths, _, _ = runs.block_paths(values, code, sides.lo_phases, 1, mode, mode.name)
    irr_model = model.irr_db(*paths[0], *image_paths[0], high_side=mode.high_side)
    print(f"{mode.name}: LO {mode.lo_hz / 1e6:.0f} MHz, wanted {mode.wanted_hz / 1e6:.0f} MHz, image {mode.image_hz / 1e6:.0f} MHz")
    print(f"{mode.name}_if_wanted_mv = {1e3 * abs(sides.if_wanted):.4f}")
    print(f"{mode.name}_if_image_mv = {1e3 * abs(sides.if_image):.5f}")
    print(f"{mode.name}_lo_quadrature_deg = {sides.lo_quadrature_deg:.3f}")
    print(f"{mode.name}_gain_db = {sides.gain_db:.3f}")
    print(f"{mode.name}_irr_model_db = {irr_model:.3f}")
    print(f"{mode.name}_model_error_db = {abs(irr_model - sides.irr_db):.3f}")
    print(f"{mode.name}_irr_db = {sides.irr_db:.3f}")
    return abs(irr_model - sides.irr_db)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=["model", "transients"])
    run = parser.parse_args().run
    env, folder, vdd = spice.start(f"modes {run}")

    # trim code at 27 C and 1.8 V
    code = runs.trim_search(env, folder / "trim").code

    # held blocks at the corner, and each mode's two sidebands for the transistor figures
    jobs = {"held": (held_deck(env, vdd, code), folder / "held")}
    if run == "transients":
        for mode in MODES:
            jobs.update(runs.sideband_jobs(env, folder, vdd, code, mode, f"{mode.name}_"))
    with ThreadPoolExecutor(min(WORKERS, len(jobs))) as pool:
        futures = {name: pool.submit(spice.run, deck, where, name) for name, (deck, where) in jobs.items()}
        outputs = {name: future.result() for name, future in futures.items()}
    values = spice.figures(outputs["held"], held_names(code))

    # each mode
    if run == "model":
        for mode in MODES:
            report_model(values, code, mode)
        return
    errors = [report_transients(folder, values, code, mode) for mode in MODES]
    print(f"model_error_db = {max(errors):.3f}")


if __name__ == "__main__":
    main()
