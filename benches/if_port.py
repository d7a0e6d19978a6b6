"""if_port bench: IF output impedance and the gain into a second load"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice  # noqa: E402
from cerqmix.irr import read_record, tone  # noqa: E402

RF_DBM = -40.0

# 5 uA gives about 25 mV across the IF, the size of the IF at -40 dBm
TEST_A = 5e-6

# second load in place of the bench's own
SECOND_OHM = 5e3
SECOND_F = 5e-12


def load_lines():
    """Control lines: print the bench load's element values, which the impedance is taken without."""
    return [
        "let load_r = @rifload[resistance]",
        "let load_c = @cifload[capacitance]",
        'echo "load_r_ohm = $&load_r"',
        'echo "load_c_f = $&load_c"',
    ]


def held_deck(env, vdd, code):
    """Switches held at +HOLD_V in both quads, RF drive off, a test current into the IF in .ac."""
    control = [
        "alter @vrfdrive[acmag]=0",
        *decks.hold(decks.HOLD_V, decks.HOLD_V),
        decks.sweep([decks.IF_HZ]),
        *decks.phasor_lines("zheld", decks.IF_OUT),
        *load_lines(),
    ]
    return runs.held_circuit("IF port impedance, switches held", env, vdd, code, control,
                             elements=["iport ifn ifp dc 0 ac 1"])


def running_deck(env, vdd, code, title, sources, control=(), stop=runs.STOP_S):
    """The IP with its LO running, the given sources and control lines; records the IF and the RF port."""
    return "\n".join([
        f"* {title}",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        decks.top(vdd, code, env["netlist"]),
        decks.lo_sources(vdd),
        *sources,
        ".control",
        *control,
        "save v(ifp) v(ifn) v(rfp) v(rfn)",
        f"tran 5p {stop:.4e} {runs.RECORD_FROM_S:.4e} {runs.MAX_STEP_S:.4e}",
        *load_lines(),
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        *decks.record_settings(),
        "wrdata record.txt vif vrf",
        ".endc",
        ".end",
    ])


def port_deck(env, vdd, code):
    """RF off, a 10 MHz test current into the IF with the LO switching."""
    source = f"iport ifn ifp dc 0 sin(0 {TEST_A:.4e} {decks.IF_HZ:.6e})"
    return running_deck(env, vdd, code, "IF port impedance, LO running", ["rrfp rfp 0 50", "rrfn rfn 0 50", source])


def gain_deck(env, vdd, code):
    """915 MHz at -40 dBm into the second load, which takes the bench load's place."""
    control = [f"alter rifload = {SECOND_OHM:g}", f"alter cifload = {SECOND_F:g}"]
    return running_deck(env, vdd, code, "gain into the second load", [decks.rf_sources(decks.WANTED_HZ, RF_DBM)], control)


def admittance(resistance, capacitance, freq=decks.IF_HZ):
    return 1 / resistance + 2j * math.pi * freq * capacitance


def own_load(own, load):
    """Impedance of the IP's output with a load across it."""
    return 1 / (1 / own + admittance(*load))


def port_figures(name, impedance_with_load, load):
    """Print the IP's own output impedance, the bench load taken off, as magnitude, phase and a parallel R and C."""
    own = 1 / (1 / impedance_with_load - admittance(*load))
    parallel = 1 / own
    print(f"{name}_zout_kohm = {abs(own) / 1e3:.3f}")
    print(f"{name}_zout_deg = {math.degrees(math.atan2(own.imag, own.real)):.2f}")
    print(f"{name}_rout_kohm = {1 / parallel.real / 1e3:.3f}")
    print(f"{name}_cout_ff = {1e15 * parallel.imag / (2 * math.pi * decks.IF_HZ):.1f}")
    return own


def main():
    env, folder, vdd = spice.start("if_port")

    # trim code at 27 C and 1.8 V
    code = runs.trim_search(env, folder / "trim").code

    # held and running port, and the second load
    jobs = {
        "port": (port_deck(env, vdd, code), folder / "port"),
        "held": (held_deck(env, vdd, code), folder / "held"),
        "gain": (gain_deck(env, vdd, code), folder / "gain"),
    }
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(spice.run, deck, where, name) for name, (deck, where) in jobs.items()}
        outputs = {name: future.result() for name, future in futures.items()}
    loads = {name: spice.figures(output, ["load_r_ohm", "load_c_f"]) for name, output in outputs.items()}
    bench_load = (loads["port"]["load_r_ohm"], loads["port"]["load_c_f"])

    # impedance with the switches held
    held = spice.figures(outputs["held"], decks.phasor_names("zheld"))
    port_figures("if_held", decks.phasor(held, "zheld"), bench_load)

    # impedance with the LO switching, from the test tone
    record = read_record(folder / "port" / "record.txt")
    voltage = tone(record["time"], record["vif"], decks.IF_HZ, runs.WINDOW_S)
    current = tone(record["time"], TEST_A * np.sin(2 * math.pi * decks.IF_HZ * record["time"]), decks.IF_HZ, runs.WINDOW_S)
    print(f"if_test_tone_mv = {1e3 * abs(voltage):.3f}")
    own = port_figures("if", voltage / current, bench_load)

    # gain into the second load, and the change from the bench load that the impedance predicts
    record = read_record(folder / "gain" / "record.txt")
    intermediate = tone(record["time"], record["vif"], decks.IF_HZ, runs.WINDOW_S)
    radio = tone(record["time"], record["vrf"], decks.WANTED_HZ, runs.WINDOW_S)
    second_load = (loads["gain"]["load_r_ohm"], loads["gain"]["load_c_f"])
    if not (math.isclose(second_load[0], SECOND_OHM, rel_tol=1e-6) and math.isclose(second_load[1], SECOND_F, rel_tol=1e-6)):
        raise spice.SpiceError(f"the gain run's load is {second_load}, not the second load")
    change = 20 * math.log10(abs(own_load(own, bench_load)) / abs(own_load(own, second_load)))
    print(f"if_second_load_mv = {1e3 * abs(intermediate):.3f}")
    print(f"load_change_db = {change:.3f}")
    print(f"gain_second_load_db = {20 * math.log10(abs(intermediate) / abs(radio)):.3f}")


if __name__ == "__main__":
    main()
