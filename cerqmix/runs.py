"""Trim search and transient runs shared by the benches"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import decks, model, operation, spice, trim
from .irr import read_record, tone

# Open the window 120 ns after the LO and RF start, because the image run's IF still rings
# near 100 ns (0.15 dB of IRR at 90 ns, irr bench records of 37212bf at tt, extracted core).
# The maximum step must stay under 1/(50 x 915 MHz), which the extractor requires.
WINDOW_S = 200e-9
SETTLE_S = 120e-9
STOP_S = SETTLE_S + WINDOW_S
RECORD_FROM_S = SETTLE_S - 10e-9
MAX_STEP_S = 20e-12

# available power of the sideband transients
RF_DBM = -40.0

# RF pair drains and tail of each mixer
RF_VDS = [("xgi", "dp", "tail"), ("xgi", "dn", "tail"), ("xgq", "dp", "tail"), ("xgq", "dn", "tail")]


def held_circuit(title, env, vdd, code, control, temp=None, elements=()):
    """Whole circuit with its switches held and any further elements, around the given control lines."""
    return "\n".join([
        f"* {title}",
        spice.header_at(env["header"], temp=temp),
        decks.cells(env["netlist"]),
        decks.top(vdd, code, env["netlist"]),
        decks.held_switches(),
        *elements,
        ".control",
        *control,
        ".endc",
        ".end",
    ])


def block_control(code, vdd, freqs, mode=decks.LOW_SIDE):
    """Control lines at one code: each held state, each core path and the RF input at both sidebands, over IF freqs."""
    return [decks.held_band_control(freqs), decks.core_control([code], vdd, freqs), *input_control(freqs, mode)]


def input_control(freqs, mode, prefix=""):
    """Control lines: the RF input at the mode's wanted and image frequencies over IF freqs.

    Prints <prefix>wantedin and <prefix>imagein. Each sweep must rise, so
    the one below the LO runs over the IF points in reverse.
    """
    return [
        decks.input_control(sorted(mode.wanted_rf(freq) for freq in freqs), f"{prefix}wantedin"),
        decks.input_control(sorted(mode.image_rf(freq) for freq in freqs), f"{prefix}imagein"),
    ]


def input_names(points, prefix=""):
    return decks.input_names(f"{prefix}wantedin", points) + decks.input_names(f"{prefix}imagein", points)


def block_names(code, points):
    return decks.held_band_names(points) + decks.core_names([code], points) + input_names(points)


def block_paths(values, code, lo_phases, points, mode=decks.LOW_SIDE, prefix=""):
    """At each IF point, the (I, Q) paths of the wanted and of the image, composed from blocks and held whole.

    The held-whole paths carry the whole circuit's held gain, RF pair gates
    to IF, in place of mixer and core, for the cross-check.
    """
    wholes, mixers = decks.held_band(values, points)

    def inputs(label, index, below_lo):
        at = points - 1 - index if below_lo else index
        return [decks.phasor(values, decks.indexed(f"{prefix}{label}{path}", at, points)) for path in "iq"]

    wanted, image, held, held_image = [], [], [], []
    for index in range(points):
        wanted_inputs = inputs("wantedin", index, mode.high_side)
        pair = tuple(
            model.Path(
                wanted_inputs[slot],
                mixers[index][slot],
                decks.phasor(values, decks.indexed(f"t{code}{path}", index, points)),
                lo_phases[slot],
            )
            for slot, path in enumerate("iq")
        )
        wanted.append(pair)

        image_inputs = inputs("imagein", index, not mode.high_side)
        image.append(tuple(replace(path, input=value) for path, value in zip(pair, image_inputs)))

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
                   mode=decks.LOW_SIDE, enable=None, start=0.0):
    """Whole circuit with the mode's LO and one RF tone from start; writes the record for the extractor.

    enable replaces the EN source, which is otherwise static at VDD.
    """
    probes = [f"v(xdut.{mixer}.{drain}) - v(xdut.{mixer}.{tail})" for mixer, drain, tail in RF_VDS]
    saved = " ".join(f"v(xdut.{mixer}.{node})" for mixer, drain, tail in RF_VDS for node in (drain, tail))
    gates = " ".join(f"v(xdut.{mixer}.{gate})" for mixer in ("xgi", "xgq") for gate in ("glop", "glon"))
    return "\n".join([
        f"* transient, RF at {freq / 1e6:.0f} MHz and {dbm:g} dBm, LO at {mode.lo_hz / 1e6:.0f} MHz",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        decks.top(vdd, code, env["netlist"], enable=enable),
        decks.lo_sources(vdd, swap_q=mode.high_side, lo_hz=mode.lo_hz, start=start, edge=decks.lo_edge(env)),
        decks.rf_sources(freq, dbm, start=start),
        ".control",
        f"save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) {saved} {gates} " + " ".join(f"v(xdut.{net})" for net in ("mip", "min", "mqp", "mqn")),
        f"tran 5p {stop:.4e} {record_from:.4e} {max_step:.4e}",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "let idd = -i(vdd)",
        "let vlo_i = v(xdut.xgi.glop) - v(xdut.xgi.glon)",
        "let vlo_q = v(xdut.xgq.glop) - v(xdut.xgq.glon)",
        f"let vmix_i = {decks.MIXER_OUT['i']}",
        f"let vmix_q = {decks.MIXER_OUT['q']}",
        *[f"let vds_{index} = {probe}" for index, probe in enumerate(probes)],
        *decks.record_settings(),
        f"wrdata {record} vif vrf idd vlo_i vlo_q vmix_i vmix_q " + " ".join(f"vds_{index}" for index in range(len(probes))),
        ".endc",
        ".end",
    ])


def sideband_jobs(env, folder, vdd, code, mode, prefix=""):
    """Decks and folders of the mode's wanted and image transients, keyed <prefix>wanted and <prefix>image."""
    return {
        f"{prefix}{side}": (transient_deck(env, vdd, code, freq, RF_DBM, "record.txt", mode=mode), Path(folder) / f"{prefix}{side}")
        for side, freq in (("wanted", mode.wanted_hz), ("image", mode.image_hz))
    }


def angle(phasor):
    return math.atan2(phasor.imag, phasor.real)


@dataclass(frozen=True)
class Sidebands:
    """IF tones of the wanted and the image run, the wanted RF tone and the LO phase at each quad's gates."""

    if_wanted: complex
    if_image: complex
    rf_wanted: complex
    lo_phases: tuple

    @property
    def irr_db(self):
        """Signed: wanted over image, negative when the sideband is flipped."""
        return model.rejection_db(self.if_wanted, self.if_image)

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.if_wanted) / abs(self.rf_wanted))

    @property
    def lo_quadrature_deg(self):
        return math.degrees(math.remainder(self.lo_phases[1] - self.lo_phases[0], 2 * math.pi))


def sidebands(wanted, image, mode, window=WINDOW_S):
    """Sidebands from the wanted and image records of a mode."""
    lo_phases = tuple(angle(tone(wanted["time"], wanted[name], mode.lo_hz, window)) for name in ("vlo_i", "vlo_q"))
    return Sidebands(
        tone(wanted["time"], wanted["vif"], decks.IF_HZ, window),
        tone(image["time"], image["vif"], decks.IF_HZ, window),
        tone(wanted["time"], wanted["vrf"], mode.wanted_hz, window),
        lo_phases,
    )


def read_sidebands(folder, mode, prefix=""):
    """Records of sideband_jobs() and the sidebands that they give."""
    wanted = read_record(Path(folder) / f"{prefix}wanted" / "record.txt")
    image = read_record(Path(folder) / f"{prefix}image" / "record.txt")
    return wanted, sidebands(wanted, image, mode)


def operation_runs(folder, mode, values, lo_phases, window=WINDOW_S, prefix=""):
    """Wanted and image runs for operation.py, from the mode's records and the held input phasors in values."""
    made = []
    for side, freq, below_lo in (("wanted", mode.wanted_hz, mode.high_side), ("image", mode.image_hz, not mode.high_side)):
        record = read_record(Path(folder) / f"{prefix}{side}" / "record.txt")
        phasors = {name: tone(record["time"], record[name], decks.IF_HZ, window) for name in ("vif", "vmix_i", "vmix_q")}
        rf = tone(record["time"], record["vrf"], freq, window)
        port = decks.phasor(values, f"{side}inport")
        drives = tuple(
            operation.held_drive(decks.phasor(values, f"{side}in{path}"), port, rf, lo_phases[slot], below_lo)
            for slot, path in enumerate("iq")
        )
        made.append(operation.Run(phasors["vif"], (phasors["vmix_i"], phasors["vmix_q"]), drives))
    return tuple(made)
