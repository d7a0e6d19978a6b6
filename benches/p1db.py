"""p1db bench: trim, then the wanted tone at rising RF power"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice  # noqa: E402
from cerqmix.compression import compression_point, level_at, refinement  # noqa: E402
from cerqmix.irr import RecordError, read_record, tone  # noqa: E402

# small-signal reference and a coarse bracket, then a fixed count of points in or beside it
COARSE_DBM = [-40, -18, -14]
REFINED_POINTS = 3
BELOW_DB = (1, 3, 6)
ABOVE_DB = (4, 8, 12)
WORKERS = 3

# Only the settling ahead of the last WINDOW_S is cut. After 60 ns the gain still reads up to
# 0.03 dB high, and from 100 ns on it is within 0.01 dB of its value after 200 ns (ff_hot,
# extracted core, 400 ns runs from t = 0 at -40 and -17 dBm on the circuits of 37212bf).
SETTLE_S = 100e-9

# Use 20 ps, the coarsest step that the 915 MHz bin accepts. It reads at most 0.014 dB above
# 10 ps in the same runs.
MAX_STEP_S = 20e-12


def run_point(env, folder, vdd, code, dbm):
    """Peak differential IF amplitude (V) and gain (dB) from the RF port at one power."""
    where = folder / f"rf{dbm:+.2f}dbm"
    deck = runs.transient_deck(
        env, vdd, code, decks.WANTED_HZ, dbm, "record.txt",
        stop=SETTLE_S + runs.WINDOW_S, record_from=SETTLE_S - 10e-9, max_step=MAX_STEP_S,
    )
    spice.run(deck, where, "p1db")
    record = read_record(where / "record.txt")
    intermediate = abs(tone(record["time"], record["vif"], decks.IF_HZ, runs.WINDOW_S))
    radio = abs(tone(record["time"], record["vrf"], decks.WANTED_HZ, runs.WINDOW_S))
    if intermediate == 0 or radio == 0:
        raise RecordError(f"{where}: no IF or RF tone in the record")
    return intermediate, 20 * math.log10(intermediate / radio)


def main():
    env, folder, vdd = spice.start("p1db")
    chosen = runs.trim_search(env, folder / "trim")
    results = {}

    def sweep(pool, powers):
        print("powers " + ", ".join(f"{dbm:g}" for dbm in powers) + " dBm", flush=True)
        points = pool.map(lambda dbm: run_point(env, folder, vdd, chosen.code, dbm), powers)
        results.update(zip(powers, points))
        ordered = sorted(results)
        return ordered, [results[dbm][1] for dbm in ordered]

    # run the coarse bracket, then the refinement round
    with ThreadPoolExecutor(WORKERS) as pool:
        powers, gains = sweep(pool, COARSE_DBM)
        powers, gains = sweep(pool, refinement(powers, gains, REFINED_POINTS, BELOW_DB, ABOVE_DB))

    for dbm, gain in zip(powers, gains):
        print(f"RF {dbm:g} dBm: gain {gain:.3f} dB")
        print(f"output at {dbm:g} dBm: {1e3 * results[dbm][0]:.3f} mV peak")

    point = compression_point(powers, gains)
    if point is None:
        raise SystemExit(f"p1db: gain never fell 1 dB below {gains[0]:.3f} dB up to {powers[-1]:g} dBm, so no bracket")

    # interpolate the IF amplitude at the 1 dB point in dB between the bracketing powers
    levels_db = [20 * math.log10(results[dbm][0]) for dbm in powers]
    if_p1db_mv = 1e3 * 10 ** (level_at(powers, levels_db, point) / 20)

    print(f"gain_small_db = {gains[0]:.3f}")
    print(f"p1db_dbm = {point:.2f}")
    print(f"if_p1db_mv = {if_p1db_mv:.2f}")


if __name__ == "__main__":
    main()
