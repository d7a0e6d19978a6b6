"""p1db bench: trim, then the wanted tone at rising RF power"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice  # noqa: E402
from cerqmix.compression import compression_point  # noqa: E402
from cerqmix.irr import read_record, tone  # noqa: E402

POWERS_DBM = [-40, -30, -24, -20, -17, -14, -11, -8, -5, -2]
WORKERS = 4


def gain_at(env, folder, vdd, code, dbm):
    where = folder / f"p{abs(dbm):02d}"
    spice.run(runs.transient_deck(env, vdd, code, decks.WANTED_HZ, dbm, "record.txt"), where, "p1db")
    record = read_record(where / "record.txt")
    intermediate = tone(record["time"], record["vif"], decks.IF_HZ, runs.WINDOW_S)
    radio = tone(record["time"], record["vrf"], decks.WANTED_HZ, runs.WINDOW_S)
    return 20 * math.log10(abs(intermediate) / abs(radio))


def main():
    env, folder, vdd = spice.start("p1db")

    chosen = runs.trim_search(env, folder / "trim")
    with ThreadPoolExecutor(WORKERS) as pool:
        gains = list(pool.map(lambda dbm: gain_at(env, folder, vdd, chosen.code, dbm), POWERS_DBM))
    for dbm, gain in zip(POWERS_DBM, gains):
        print(f"RF {dbm:+d} dBm: gain {gain:.3f} dB")

    point = compression_point(POWERS_DBM, gains)
    if point is None:
        raise SystemExit(f"no 1 dB compression up to {POWERS_DBM[-1]} dBm; extend the sweep")
    print(f"gain_small_db = {gains[0]:.3f}")
    print(f"p1db_dbm = {point:.2f}")


if __name__ == "__main__":
    main()
