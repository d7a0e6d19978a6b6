"""wake_tone bench: the wanted IF after EN rises, against a transient from the operating point"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice  # noqa: E402
from cerqmix.irr import read_record, tone  # noqa: E402

RF_DBM = -40.0
EDGE_S = 10e-9
WINDOW_S = 400e-9

# The LO and the tone start at 10 us, twice the slowest wake-up of the power bench (4.50 us at
# ss_cold), so the IF is judged once the IP is awake.
LO_START_S = 10e-6
STOP_S = LO_START_S + runs.SETTLE_S + WINDOW_S

# Steps of up to 1 ns keep the static wake-up cheap (20 ps steps over 10 us would take about 25
# CPU minutes at tt, scaled from the irr bench's transients); once the LO runs, its edges hold
# the steps under 100 ps. The reference takes the same bound, so that the two runs differ by
# the wake-up alone.
MAX_STEP_S = 1e-9


def main():
    env, folder, vdd = spice.start("wake_tone")

    # trim code at 27 C and 1.8 V
    code = runs.trim_search(env, folder / "trim").code

    # raise EN at t = 0 with the LO static, and beside it a run from the operating point with EN high
    enable = f"ven en 0 pwl(0 0 {EDGE_S:.4e} {vdd})"
    woken = runs.transient_deck(env, vdd, code, decks.WANTED_HZ, RF_DBM, "record.txt", stop=STOP_S,
                                record_from=STOP_S - WINDOW_S - 10e-9, max_step=MAX_STEP_S, enable=enable,
                                start=LO_START_S)
    reference = runs.transient_deck(env, vdd, code, decks.WANTED_HZ, RF_DBM, "record.txt", max_step=MAX_STEP_S)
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
    print(f"if_wanted_after_en_mv = {1e3 * woken_if:.4f}")
    print(f"if_wanted_mv = {1e3 * reference_if:.4f}")
    print(f"if_difference_db = {20 * math.log10(woken_if / reference_if):.3f}")


if __name__ == "__main__":
    main()
