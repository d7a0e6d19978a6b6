"""Trim search and transient runs shared by the benches"""

import math
from dataclasses import replace
from pathlib import Path

from . import decks, model, spice, trim

# Open the window 120 ns after the LO and RF start, because the image run's IF still rings
# near 100 ns (0.15 dB of IRR at 90 ns, irr bench records of 37212bf at tt, extracted core).
# The maximum step must stay under 1/(50 x 915 MHz), which the extractor requires.
WINDOW_S = 200e-9
SETTLE_S = 120e-9
STOP_S = SETTLE_S + WINDOW_S
RECORD_FROM_S = SETTLE_S - 10e-9
MAX_STEP_S = 20e-12

# RF pair drains and tail of each mixer
RF_VDS = [("xgi", "dp", "tail"), ("xgi", "dn", "tail"), ("xgq", "dp", "tail"), ("xgq", "dn", "tail")]


def held_circuit(title, env, vdd, code, control, temp=None):
    """Whole circuit with its switches held, around the given control lines."""
    return "\n".join([
        f"* {title}",
        spice.header_at(env["header"], temp=temp),
        decks.cells(env["netlist"]),
        decks.top(vdd, code, env["netlist"]),
        decks.held_switches(),
        ".control",
        *control,
        ".endc",
        ".end",
    ])


def block_control(code, vdd, freqs):
    """Control lines at one code: each held state, each core path and the RF input at both sidebands, over IF freqs."""
    return [
        decks.held_band_control(freqs),
        decks.core_control([code], vdd, freqs),
        decks.input_control([decks.LO_HZ + freq for freq in freqs], "wantedin"),
        decks.input_control([decks.LO_HZ - freq for freq in reversed(freqs)], "imagein"),
    ]


def block_names(code, points):
    names = decks.held_band_names(points) + decks.core_names([code], points)
    return names + decks.input_names("wantedin", points) + decks.input_names("imagein", points)


def block_paths(values, code, lo_phases, points):
    """At each IF point, the (I, Q) paths of the wanted and of the image, composed from blocks and held whole.

    The held-whole paths carry the whole circuit's held gain, RF pair gates
    to IF, in place of mixer and core, for the cross-check.
    """
    wholes, mixers = decks.held_band(values, points)
    wanted, image, held, held_image = [], [], [], []
    for index in range(points):
        pair = tuple(
            model.Path(
                decks.phasor(values, decks.indexed(f"wantedin{path}", index, points)),
                mixers[index][slot],
                decks.phasor(values, decks.indexed(f"t{code}{path}", index, points)),
                lo_phases[slot],
            )
            for slot, path in enumerate("iq")
        )
        wanted.append(pair)

        # the image's RF sweep rises, so its points run the other way
        mirror = points - 1 - index
        inputs = [decks.phasor(values, decks.indexed(f"imagein{path}", mirror, points)) for path in "iq"]
        image.append(tuple(replace(path, input=value) for path, value in zip(pair, inputs)))

        held.append(tuple(replace(path, mixer=whole, core=1.0) for path, whole in zip(wanted[-1], wholes[index])))
        held_image.append(tuple(replace(path, mixer=whole, core=1.0) for path, whole in zip(image[-1], wholes[index])))
    return wanted, image, held, held_image


def trim_output(env, folder, extra=()):
    """Output of the trim deck at 27 C and 1.8 V: every code's held states, then any extra control lines."""
    codes = list(range(trim.CODES))
    control = [decks.held_gains_control(codes, 1.8), *extra]
    deck = held_circuit("trim search, switches held", env, 1.8, codes[0], control, temp=27)
    return spice.run(deck, Path(folder), "trim")


def trim_choice(output):
    """Code with the best predicted IRR from the trim deck's output; prints the sweep and the choice."""
    codes = list(range(trim.CODES))
    return choose(decks.held_gains(spice.figures(output, decks.held_gain_names(codes)), codes))


def trim_search(env, folder):
    """Code chosen at 27 C and 1.8 V for the corner's process; prints it."""
    return trim_choice(trim_output(env, folder))


def choose(gains, label="Q over I"):
    """Pick the trim code from both paths' gains and print the sweep and the choice."""
    for code in sorted(gains):
        ratio, phase = trim.path_error(*gains[code])
        print(f"code {code:2d}: {label} {ratio:.4f}, phase error {math.degrees(phase):+.2f} deg")
    chosen = trim.search(gains)
    print(f"trim_code = {chosen.code}")
    print(f"trim_railed = {int(chosen.railed)}")
    return chosen


def transient_deck(env, vdd, code, freq, dbm, record, stop=STOP_S, record_from=RECORD_FROM_S, max_step=MAX_STEP_S,
                   enable=None, start=0.0):
    """Whole circuit with LO and one RF tone from start; writes the record for the extractor.

    enable replaces the EN source, which is otherwise static at VDD.
    """
    probes = [f"v(xdut.{mixer}.{drain}) - v(xdut.{mixer}.{tail})" for mixer, drain, tail in RF_VDS]
    saved = " ".join(f"v(xdut.{mixer}.{node})" for mixer, drain, tail in RF_VDS for node in (drain, tail))
    gates = " ".join(f"v(xdut.{mixer}.{gate})" for mixer in ("xgi", "xgq") for gate in ("glop", "glon"))
    return "\n".join([
        f"* transient, RF at {freq / 1e6:.0f} MHz and {dbm:g} dBm",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        decks.top(vdd, code, env["netlist"], enable=enable),
        decks.lo_sources(vdd, start=start),
        decks.rf_sources(freq, dbm, start=start),
        ".control",
        f"save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) {saved} {gates}",
        f"tran 5p {stop:.4e} {record_from:.4e} {max_step:.4e}",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "let idd = -i(vdd)",
        "let vlo_i = v(xdut.xgi.glop) - v(xdut.xgi.glon)",
        "let vlo_q = v(xdut.xgq.glop) - v(xdut.xgq.glon)",
        *[f"let vds_{index} = {probe}" for index, probe in enumerate(probes)],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record} vif vrf idd vlo_i vlo_q " + " ".join(f"vds_{index}" for index in range(len(probes))),
        ".endc",
        ".end",
    ])
