"""power bench: off current, wake-up from EN and power-up from a VDD ramp"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, power, spice  # noqa: E402

RAMP_S = 1e-6
EDGE_S = 10e-9
EN_RISE_S = 20e-6
OFF_WINDOW_S = (15e-6, 20e-6)
AFTER_S = 40e-6
MAX_STEP_S = 20e-9

# The trim code only switches MIM units on the C pair's sources, so the mid code serves every corner.
CODE = 7
COLUMNS = ["cm", "sink", "idd", "supply", "enable"]


def power_deck(env, vdd, title, supply, enable, stop, record):
    """Whole circuit from VDD at 0 V, LO pins static and the RF port terminated, one record of the IF."""
    sinks = power.sink_devices(env["netlist"])
    return "\n".join([
        f"* {title}",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        decks.top(vdd, CODE, env["netlist"], supply=supply, enable=enable),
        "rloip loip 0 50",
        "rloin loin vdd 50",
        "rloqp loqp 0 50",
        "rloqn loqn vdd 50",
        "rrfp rfp 0 50",
        "rrfn rfn 0 50",
        ".control",
        f"save v(ifp) v(ifn) v(vdd) v(en) i(vdd) {' '.join(sinks)}",
        f"tran {MAX_STEP_S / 2:.4e} {stop:.4e} 0 {MAX_STEP_S:.4e}",
        "let cm = (v(ifp) + v(ifn)) / 2",
        "let sink = " + " + ".join(f"abs({vector})" for vector in sinks),
        "let idd = -i(vdd)",
        "let supply = v(vdd)",
        "let enable = v(en)",
        *decks.record_settings(),
        f"wrdata {record} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
    ])


def run(env, vdd, folder, name, title, supply, enable, stop):
    deck = power_deck(env, vdd, title, supply, enable, stop, f"{name}.dat")
    spice.run(deck, folder / name, name)
    return power.read_record(folder / name / f"{name}.dat", COLUMNS)


def main():
    env, folder, vdd = spice.start("power")
    ramp = f"vdd vdd 0 pwl(0 0 {RAMP_S:.4e} {vdd})"

    # ramp VDD with EN low, then raise EN
    enable = f"ven en 0 pwl(0 0 {EN_RISE_S:.4e} 0 {EN_RISE_S + EDGE_S:.4e} {vdd})"
    data = run(env, vdd, folder, "wake", "wake-up from EN", ramp, enable, EN_RISE_S + AFTER_S)
    time, cm, sink, idd = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    early = power.mean_between(time, idd, OFF_WINDOW_S[0] - 5e-6, OFF_WINDOW_S[0])
    off = power.mean_between(time, idd, *OFF_WINDOW_S)
    print(f"idd_off_early_ua = {early * 1e6:.4g}")
    print(f"idd_off_ua = {off * 1e6:.4g}")
    start = EN_RISE_S + EDGE_S / 2
    wake = power.settling(time, cm, sink, start)
    power.write_trace(folder / "wake.txt", time, cm, sink, start)
    print(f"wake_cm_us = {wake['cm_s'] * 1e6:.3f}")
    print(f"wake_sink_us = {wake['sink_s'] * 1e6:.3f}")
    print(f"if_cm_v = {wake['cm_final_v']:.4f}")
    print(f"sink_ua = {wake['sink_final_a'] * 1e6:.2f}")
    print(f"wake_us = {wake['settle_s'] * 1e6:.3f}")

    # ramp VDD with EN tied to it, counted from 90 % of VDD
    data = run(env, vdd, folder, "powerup", "power-up from a VDD ramp", ramp, "ven en vdd 0", AFTER_S)
    time, cm, sink = data[:, 0], data[:, 1], data[:, 2]
    start = 0.9 * RAMP_S
    powerup = power.settling(time, cm, sink, start)
    power.write_trace(folder / "powerup.txt", time, cm, sink, start)
    print(f"powerup_cm_us = {powerup['cm_s'] * 1e6:.3f}")
    print(f"powerup_sink_us = {powerup['sink_s'] * 1e6:.3f}")
    print(f"powerup_us = {powerup['settle_s'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, power.PowerError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
