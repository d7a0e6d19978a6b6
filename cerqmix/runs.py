"""Trim search and transient runs shared by the benches"""

import math
from pathlib import Path

from . import decks, spice, trim

STOP_S = 400e-9
WINDOW_S = 200e-9
RECORD_FROM_S = 190e-9
MAX_STEP_S = 10e-12

# RF pair drains and tail of each mixer
RF_VDS = [("xgi", "dp", "tail"), ("xgi", "dn", "tail"), ("xgq", "dp", "tail"), ("xgq", "dn", "tail")]

# LO switch gates of each mixer
LO_GATES = [("xgi", "glop"), ("xgi", "glon"), ("xgq", "glop"), ("xgq", "glon")]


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


def held_deck(env, vdd, codes, temp=None):
    return held_circuit("held switches", env, vdd, codes[0], [decks.held_gains_control(codes, vdd)], temp)


def trim_search(env, folder):
    """Code chosen at 27 C and 1.8 V for the corner's process; prints it."""
    codes = list(range(trim.CODES))
    output = spice.run(held_deck(env, 1.8, codes, temp=27), Path(folder), "trim")
    return choose(decks.held_gains(spice.figures(output, decks.held_gain_names(codes)), codes))


def choose(gains, label="Q over I"):
    """Pick the trim code from both paths' gains and print the sweep and the choice."""
    for code in sorted(gains):
        ratio, phase = trim.path_error(*gains[code])
        print(f"code {code:2d}: {label} {ratio:.4f}, phase error {math.degrees(phase):+.2f} deg")
    chosen = trim.search(gains)
    print(f"trim_code = {chosen.code}")
    print(f"trim_railed = {int(chosen.railed)}")
    return chosen


def transient_deck(env, vdd, code, freq, dbm, record, stop=STOP_S, record_from=RECORD_FROM_S):
    """Whole circuit with LO and one RF tone; writes the record for the extractor."""
    probes = [f"v(xdut.{mixer}.{drain}) - v(xdut.{mixer}.{tail})" for mixer, drain, tail in RF_VDS]
    saved = " ".join(f"v(xdut.{mixer}.{node})" for mixer, drain, tail in RF_VDS for node in (drain, tail))
    gates = [f"v(xdut.{mixer}.{gate})" for mixer, gate in LO_GATES]
    return "\n".join([
        f"* transient, RF at {freq / 1e6:.0f} MHz and {dbm:g} dBm",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        decks.top(vdd, code, env["netlist"]),
        decks.lo_sources(vdd),
        decks.rf_sources(freq, dbm),
        ".control",
        f"save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) {saved} " + " ".join(gates),
        f"tran 5p {stop:.4e} {record_from:.4e} {MAX_STEP_S:.4e}",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "let idd = -i(vdd)",
        "let vlo_i = v(xdut.xgi.glop) - v(xdut.xgi.glon)",
        "let vlo_q = v(xdut.xgq.glop) - v(xdut.xgq.glon)",
        *[f"let vds_{index} = {probe}" for index, probe in enumerate(probes)],
        *[f"let gate_{index} = {gate}" for index, gate in enumerate(gates)],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record} vif vrf idd vlo_i vlo_q "
        + " ".join(f"vds_{index}" for index in range(len(probes))) + " "
        + " ".join(f"gate_{index}" for index in range(len(gates))),
        ".endc",
        ".end",
    ])
