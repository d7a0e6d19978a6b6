"""lo_load bench: capacitance and drive current of each LO pin"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, lo_drive, spice  # noqa: E402
from cerqmix.irr import read_record  # noqa: E402

PINS = list(decks.LO_PHASES)

# The bias of the gates settles with about 15 ns, so the last 18 LO periods of a 50 ns run
# start near two time constants in. The 5 ps steps hold the charge of each edge to 0.1 %.
STOP_S = 50e-9
MAX_STEP_S = 5e-12

# The trim code cannot reach the LO pins; hold the middle code
CODE = 7


def lo_deck(env, vdd):
    """The IP with its LO running and RF off; .ac of the pins, then a transient of their currents."""
    currents = " ".join(f"i(v{pin})" for pin in PINS)
    return "\n".join([
        "* LO pin load",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        decks.top(vdd, CODE, env["netlist"]),
        decks.lo_sources(vdd),
        "rrfp rfp 0 50",
        "rrfn rfn 0 50",
        ".control",
        f"save {currents} " + " ".join(f"v({pin})" for pin in PINS),

        "* admittance of each pin at rest, driven in quadrature as in use",
        *[f"alter @v{pin}[acmag]=1" for pin in PINS],
        *[f"alter @v{pin}[acphase]={phase}" for pin, phase in decks.LO_PHASES.items()],
        decks.sweep([decks.LO_HZ]),
        *[line for pin in PINS for line in decks.phasor_lines(f"y{pin}", f"-i(v{pin}) / v({pin})")],
        *[f"alter @v{pin}[acmag]=0" for pin in PINS],

        "* pin currents with the LO running",
        f"tran 5p {STOP_S:.4e} 0 {MAX_STEP_S:.4e}",
        *[f"let i{pin} = -i(v{pin})" for pin in PINS],
        *decks.record_settings(),
        "wrdata record.txt " + " ".join(f"i{pin}" for pin in PINS),
        ".endc",
        ".end",
    ])


def main():
    env, folder, vdd = spice.start("lo_load")
    output = spice.run(lo_deck(env, vdd), folder, "lo_load")

    # small-signal capacitance at the operating point
    names = [name for pin in PINS for name in decks.phasor_names(f"y{pin}")]
    values = spice.figures(output, names)
    for pin in PINS:
        admittance = decks.phasor(values, f"y{pin}")
        print(f"{pin}_ac_cap_ff = {1e15 * admittance.imag / (2 * math.pi * decks.LO_HZ):.2f}")
        print(f"{pin}_ac_conductance_us = {1e6 * admittance.real:.2f}")

    # each pin's drive with the LO running
    record = read_record(folder / "record.txt")
    rises = decks.lo_rises()
    drives = {pin: lo_drive.pin_drive(record["time"], record[f"i{pin}"], vdd, rises[pin]) for pin in PINS}
    for pin, drive in drives.items():
        print(f"{pin}_cap_ff = {1e15 * drive.capacitance_f:.2f}")
        print(f"{pin}_rms_ma = {1e3 * drive.rms_a:.4f}")
        print(f"{pin}_supply_ma = {1e3 * drive.supply_a:.4f}")

    # worst pin and all four together
    heaviest = lo_drive.heaviest(drives)
    print(f"heaviest pin: {heaviest}")
    print(f"lo_pin_cap_ff = {max(1e15 * drive.capacitance_f for drive in drives.values()):.2f}")
    print(f"lo_pin_rms_ma = {max(1e3 * drive.rms_a for drive in drives.values()):.4f}")
    print(f"lo_pin_supply_ma = {1e3 * drives[heaviest].supply_a:.4f}")
    print(f"lo_supply_total_ma = {sum(1e3 * drive.supply_a for drive in drives.values()):.4f}")
    print(f"lo_power_total_uw = {sum(1e6 * drive.power_w for drive in drives.values()):.1f}")


if __name__ == "__main__":
    main()
