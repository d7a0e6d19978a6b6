"""irr bench: trim search, held-switch .ac and the two sideband transients"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, model, operation, runs, spice  # noqa: E402
from cerqmix.irr import window_mean  # noqa: E402


def held_deck(env, vdd, code):
    """Every block of the model at the corner and 10 MHz, switches held."""
    return runs.held_circuit("held switches", env, vdd, code, runs.block_control(code, vdd, [decks.IF_HZ]))


def main():
    env, folder, vdd = spice.start("irr")
    mode = decks.LOW_SIDE

    # trim code at 27 C and 1.8 V
    chosen = runs.trim_search(env, folder / "trim")
    code = chosen.code

    # held gains and the two sidebands at the corner
    jobs = {"held": (held_deck(env, vdd, code), folder / "held"), **runs.sideband_jobs(env, folder, vdd, code, mode)}
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(spice.run, deck, where, name) for name, (deck, where) in jobs.items()}
        outputs = {name: future.result() for name, future in futures.items()}

    # sideband tones and gain
    wanted, sides = runs.read_sidebands(folder, mode)

    # supply current and RF pair headroom over the window
    window = runs.WINDOW_S
    inside = wanted["time"] >= wanted["time"][-1] - window
    idd_ma = 1e3 * window_mean(wanted["time"], wanted["idd"], window)
    vds_min = min(float(wanted[f"vds_{index}"][inside].min()) for index in range(len(runs.RF_VDS)))

    # model from the blocks and the LO phase at each quad's gates in the wanted run
    values = spice.figures(outputs["held"], runs.block_names(code, 1))
    paths, image_paths, held, held_image = runs.block_paths(values, code, sides.lo_phases, 1)
    irr_model = model.irr_db(*paths[0], *image_paths[0])
    irr_held = model.irr_db(*held[0], *held_image[0])

    print(f"lo_edge_ps = {0.8e12 * decks.lo_edge(env):.1f}")
    print(f"if_wanted_mv = {1e3 * abs(sides.if_wanted):.4f}")
    print(f"if_image_mv = {1e3 * abs(sides.if_image):.5f}")
    print(f"lo_quadrature_deg = {sides.lo_quadrature_deg:.3f}")
    print(f"irr_model_db = {irr_model:.3f}")
    print(f"irr_held_db = {irr_held:.3f}")
    print(f"irr_db = {sides.irr_db:.3f}")
    print(f"gain_db = {sides.gain_db:.3f}")
    print(f"idd_ma = {idd_ma:.4f}")
    print(f"rf_vds_min_v = {vds_min:.4f}")
    print(f"model_error_db = {abs(irr_model - sides.irr_db):.3f}")

    # the paths in operation against the held-switch paths
    wanted_run, image_run = runs.operation_runs(folder, mode, values, sides.lo_phases)
    operation.report(decks.held_responses(values), wanted_run, image_run, sides.irr_db)


if __name__ == "__main__":
    main()
