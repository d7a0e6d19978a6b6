"""wake_tone bench: the wanted IF after EN rises, against the irr bench's own transient"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice  # noqa: E402
from cerqmix.irr import read_record, tone  # noqa: E402

RF_DBM = -40.0
EDGE_S = 10e-9
LO_START_S = 10e-6
WINDOW_S = 400e-9
STOP_S = LO_START_S + runs.SETTLE_S + WINDOW_S
LIMIT_DB = 1.0


def main():
    env, folder, vdd = spice.start("wake_tone")

    # trim code at 27 C and 1.8 V
    code = runs.trim_search(env, folder / "trim").code

    # raise EN at t = 0 with the LO static and start LO and RF at 10 us, beside the irr bench's transient
    enable = f"ven en 0 pwl(0 0 {EDGE_S:.4e} {vdd})"
    woken = runs.transient_deck(env, vdd, code, decks.WANTED_HZ, RF_DBM, "record.txt", stop=STOP_S,
                                record_from=STOP_S - WINDOW_S - 10e-9, enable=enable, start=LO_START_S)
    reference = runs.transient_deck(env, vdd, code, decks.WANTED_HZ, RF_DBM, "record.txt")
    jobs = {"woken": (woken, folder / "woken"), "reference": (reference, folder / "reference")}
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(spice.run, deck, where, name) for name, (deck, where) in jobs.items()}
        for future in futures.values():
            future.result()

    # compare the wanted IF amplitudes
    woken_record = read_record(folder / "woken" / "record.txt")
    reference_record = read_record(folder / "reference" / "record.txt")
    woken_if = abs(tone(woken_record["time"], woken_record["vif"], decks.IF_HZ, WINDOW_S))
    reference_if = abs(tone(reference_record["time"], reference_record["vif"], decks.IF_HZ, runs.WINDOW_S))
    difference = 20 * math.log10(woken_if / reference_if)
    print(f"if_wanted_after_en_mv = {1e3 * woken_if:.4f}")
    print(f"if_wanted_mv = {1e3 * reference_if:.4f}")
    print(f"if_difference_db = {difference:.3f}")
    if abs(difference) > LIMIT_DB:
        print(f"wake_tone: the IF after EN differs by more than {LIMIT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
