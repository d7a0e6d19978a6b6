"""Deck pieces shared by the command benches"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import ROOT
from .trim import code_pins

LO_HZ = 905e6
WANTED_HZ = 915e6
IMAGE_HZ = 895e6
IF_HZ = 10e6
EDGE_10_90_S = 50e-12
EDGE_S = EDGE_10_90_S / 0.8  # linear ramp
SOURCE_OHM = 50.0

# Each path's gain is half the change of the IF as its own quad is reversed, with the
# other quad at +HOLD_V in both runs. The other path's output then cancels, and so does
# the leak of a mismatched quad, which a balanced hold at 0 V would leave in each gain
# 90 degrees away from it, as a false phase error that switching does not have.
HOLD_V = 0.4
PATH_HOLDS = (("pp", (HOLD_V, HOLD_V)), ("np", (-HOLD_V, HOLD_V)), ("pn", (HOLD_V, -HOLD_V)))

# differential outputs
IF_OUT = "v(ifp) - v(ifn)"
MIXER_OUT = {"i": "v(xdut.mip) - v(xdut.min)", "q": "v(xdut.mqp) - v(xdut.mqn)"}
RF_GATES = {"i": "v(xdut.xgi.grfp) - v(xdut.xgi.grfn)", "q": "v(xdut.xgq.grfp) - v(xdut.xgq.grfn)"}
RF_PORT = "v(rfp) - v(rfn)"

# LO pins in .ac: Q lags I by 90 degrees
LO_PHASES = {"loip": 0, "loin": 180, "loqp": -90, "loqn": 90}


@dataclass(frozen=True)
class Mode:
    """One channel with its LO frequency and side.

    On the high side the LOQP and LOQN pins are swapped, so LOQ leads LOI
    and the wanted tone is the lower sideband.
    """

    name: str
    lo_hz: float
    high_side: bool = False

    def wanted_rf(self, if_hz=IF_HZ):
        return self.lo_hz - if_hz if self.high_side else self.lo_hz + if_hz

    def image_rf(self, if_hz=IF_HZ):
        return self.lo_hz + if_hz if self.high_side else self.lo_hz - if_hz

    @property
    def wanted_hz(self):
        return self.wanted_rf()

    @property
    def image_hz(self):
        return self.image_rf()


LOW_SIDE = Mode("low915", LO_HZ)


def lo_pin_phases(swap_q=False):
    """Phase (deg) of each LO pin in .ac; with swap_q, Q leads I."""
    if not swap_q:
        return dict(LO_PHASES)
    return {**LO_PHASES, "loqp": LO_PHASES["loqn"], "loqn": LO_PHASES["loqp"]}


def rf_emf_peak(dbm, source_ohm=SOURCE_OHM):
    """Differential open-circuit peak voltage for a power available from two source_ohm pins."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(8 * 2 * source_ohm * watts)


# blocks whose schematic a bench includes when signoff's netlist lacks them
BLOCKS = ["gilbert", "ifsink", "ifgm_r", "ifgm_c", "trim_bank", "ifload", "ifcore", "cmfb", "bias", "cerqmix"]


def defined_subcircuits(netlist):
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.I | re.M)}


def core_drawn(netlist):
    """True when signoff's netlist holds ifcore extracted from its layout, not its schematic."""
    defined = defined_subcircuits(netlist)
    return "ifcore" in defined and "ifgm_r" not in defined


def cells(netlist):
    """The cells from signoff, the schematics of the blocks it left out and the wire-load estimates."""
    defined = defined_subcircuits(netlist)
    drawn = core_drawn(netlist)
    lines = [f".include {netlist}"]
    for block in BLOCKS:
        # the drawn core brings its sub-blocks flattened; only the sink is reused alone
        if block in defined or (drawn and block in ("ifgm_r", "ifgm_c", "trim_bank", "ifload")):
            continue
        lines.append(f".include {ROOT}/circuits/{block}.sp")
    lines.append(f".include {ROOT}/circuits/wires.sp")
    return "\n".join(lines)


def core_net(netlist, path):
    """Name of a net inside ifcore, such as xgmr.rm, which the extraction flattens to xgmr_rm."""
    return path.replace(".", "_") if core_drawn(netlist) else path


def core_wires(netlist, prefix):
    """Wire-load estimates on ifcore while it is not drawn; none on the extracted core."""
    if core_drawn(netlist):
        return []
    nets = [f"{prefix}xcore.{net}" for net in ("sar", "sbr", "sac", "sbc")] + ["ifp", "ifn"]
    nets += [f"{prefix}{net}" for net in ("mip", "min", "mqp", "mqn", "vctrl")]
    return [f"xwires_core {' '.join(nets)} ifcore_wires"]


def top(vdd, code, netlist, supply=None, enable=None):
    """Supply, the IP with its wire-load estimates, its IF load, the trim pins and EN.

    supply and enable replace the source lines of VDD and EN, which are
    otherwise static with EN at VDD.
    """
    pins = code_pins(code, vdd)
    lines = [
        supply or f"vdd vdd 0 {vdd}",
        enable or f"ven en 0 {vdd}",
        "xdut vdd 0 en rfp rfn loip loin loqp loqn ifp ifn t3 t2 t1 t0 cerqmix",
        "xwires_top xdut.mip xdut.min xdut.mqp xdut.mqn xdut.xgi.glop xdut.xgi.glon xdut.xgq.glop xdut.xgq.glon cerqmix_wires",
        *core_wires(netlist, "xdut."),
        "rifload ifp ifn 10k",
        "cifload ifp ifn 2p",
    ]
    lines += [f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), pins)]
    return "\n".join(lines)


def record_settings():
    """Control lines before a wrdata record: the time alone, named columns and every digit.

    ngspice prints about 11 significant digits by default, so two accepted
    steps cut back near an edge (10.2564160 us twice in a wake-up at
    ss_cold) would print as one time.
    """
    return ["set numdgt=15", "set wr_singlescale", "set wr_vecnames"]


def lo_sources(vdd, quadrature_error_deg=0.0, swap_q=False, lo_hz=LO_HZ, start=0.0, edge=EDGE_S):
    """Four rail-to-rail LO pins through 50 ohm, Q lagging I by 90 degrees, or leading with swap_q, static until start.

    edge is each linear ramp's whole length.
    """
    period = 1 / lo_hz
    width = period / 2 - edge
    lag = period / 4 * (1 + quadrature_error_deg / 90)
    lines = []
    for pin, delay, inverted in (("loip", start, False), ("loin", start, True), ("loqp", start + lag, swap_q), ("loqn", start + lag, not swap_q)):
        low, high = (vdd, 0) if inverted else (0, vdd)
        lines.append(f"v{pin} s{pin} 0 pulse({low} {high} {delay:.6e} {edge:.4e} {edge:.4e} {width:.6e} {period:.6e})")
        lines.append(f"r{pin} s{pin} {pin} {SOURCE_OHM}")
    return "\n".join(lines)


def lo_edge(env):
    """Ramp of the LO pins: the bench's 50 ps from 10 to 90 %, or lo_edge_ps of the run when it is set."""
    edge_ps = env.get("lo_edge_ps")
    if edge_ps is None:
        return EDGE_S
    if not 0 < float(edge_ps) < 0.4e12 / LO_HZ:
        raise ValueError(f"LO edge of {edge_ps} ps does not fit a {LO_HZ / 1e6:.0f} MHz half period")
    return float(edge_ps) * 1e-12 / 0.8


def lo_rises(quadrature_error_deg=0.0, swap_q=False):
    """Time at which each pin of lo_sources() starts its first rise to VDD."""
    period = 1 / LO_HZ
    lag = period / 4 * (1 + quadrature_error_deg / 90)
    return {
        "loip": 0.0,
        "loin": period / 2,
        "loqp": lag + (period / 2 if swap_q else 0.0),
        "loqn": lag + (0.0 if swap_q else period / 2),
    }


def rf_sources(freq, dbm, start=0.0):
    """Differential RF through 50 ohm a pin, off until start."""
    amplitude = rf_emf_peak(dbm) / 2
    return "\n".join([
        f"vrfp srfp 0 dc 0 sin(0 {amplitude:.6e} {freq:.6e} {start:.6e})",
        f"vrfn srfn 0 dc 0 sin(0 {-amplitude:.6e} {freq:.6e} {start:.6e})",
        f"rrfp srfp rfp {SOURCE_OHM}",
        f"rrfn srfn rfn {SOURCE_OHM}",
    ])


def held_switches():
    """Hold each mixer's LO gates about VBLO and drive both RF pairs at their gates.

    vhi and vhq set the hold of each quad (+HOLD_V or -HOLD_V is a switch
    state). Each forcing source acts through a resistor that
    release_switches() opens, so that one netlist, and so one mismatch draw,
    also serves the LO and RF port .ac. itesti and itestq drive a test
    current into each mixer's outputs, as the pair bench does.
    """
    lines = [
        "vrfp srfp 0 dc 0 ac 0",
        "vrfn srfn 0 dc 0 ac 0 180",
        f"rrfp srfp rfp {SOURCE_OHM}",
        f"rrfn srfn rfn {SOURCE_OHM}",
    ]
    for pin, phase in LO_PHASES.items():
        lines += [f"v{pin} s{pin} 0 dc 0 ac 0 {phase}", f"r{pin} s{pin} {pin} 50"]
    for mixer, control in (("xgi", "hi"), ("xgq", "hq")):
        for gate, source, sign in (("glop", "xdut.vblo", 1), ("glon", "xdut.vblo", -1)):
            lines += [
                f"e{mixer}{gate} f{mixer}{gate} {source} {control} 0 {sign}",
                f"r{mixer}{gate} f{mixer}{gate} xdut.{mixer}.{gate} 1m",
            ]
        for gate, sign in (("grfp", 0.5), ("grfn", -0.5)):
            lines += [
                f"e{mixer}{gate} f{mixer}{gate} xdut.vbrf rfdrive 0 {sign}",
                f"r{mixer}{gate} f{mixer}{gate} xdut.{mixer}.{gate} 1m",
            ]
    lines += [f"vhi hi 0 dc {HOLD_V}", f"vhq hq 0 dc {HOLD_V}", "vrfdrive rfdrive 0 dc 0 ac 1"]
    lines += ["itesti xdut.min xdut.mip dc 0 ac 0", "itestq xdut.mqn xdut.mqp dc 0 ac 0"]
    return "\n".join(lines)


def release_switches():
    """Control lines: open every forcing resistor and drive the LO pins in .ac instead."""
    lines = []
    for mixer in ("xgi", "xgq"):
        for gate in ("glop", "glon", "grfp", "grfn"):
            lines.append(f"alter r{mixer}{gate} = 1e15")
    lines += ["alter @vrfdrive[acmag]=0", "alter @vrfp[acmag]=0", "alter @vrfn[acmag]=0"]
    lines += [f"alter @v{pin}[acmag]=1" for pin in LO_PHASES]
    return "\n".join(lines)


def lo_phase_control(freq=LO_HZ, swap_q=False, label="lo"):
    """Control lines: the LO's phase at each quad's gates, from the pins through the coupling.

    Prints <label>_i and <label>_q. With swap_q the Q pins are driven
    swapped for this run and set back afterwards.
    """
    swapped = [f"alter @v{pin}[acphase]={phase}" for pin, phase in lo_pin_phases(True).items()] if swap_q else []
    restored = [f"alter @v{pin}[acphase]={phase}" for pin, phase in LO_PHASES.items()] if swap_q else []
    lines = swapped + [f"ac lin 1 {freq:.6e} {freq:.6e}"]
    for mixer, name in (("xgi", "i"), ("xgq", "q")):
        lines += [
            f"let lo = v(xdut.{mixer}.glop) - v(xdut.{mixer}.glon)",
            "let lo_re = real(lo)",
            "let lo_im = imag(lo)",
            f'echo "{label}_{name}_re = $&lo_re"',
            f'echo "{label}_{name}_im = $&lo_im"',
        ]
    return "\n".join(lines + restored)


def lo_phase_names(label="lo"):
    return [f"{label}_{path}_{part}" for path in "iq" for part in ("re", "im")]


def hold(hold_i, hold_q):
    """Control lines: set the hold of each quad."""
    return [f"alter vhi dc={hold_i}", f"alter vhq dc={hold_q}"]


def trim_pins(code, vdd):
    """Control lines: set the TRIM pins to a code."""
    return [f"alter vt{bit} dc={level}" for bit, level in zip((3, 2, 1, 0), code_pins(code, vdd))]


def sweep(freqs):
    """Control line: .ac at one frequency or evenly over several, which must rise."""
    if any(high <= low for low, high in zip(freqs, freqs[1:])):
        raise ValueError(f"an .ac sweep must rise: {freqs}")
    return f"ac lin {len(freqs)} {freqs[0]:.6e} {freqs[-1]:.6e}"


def indexed(name, index, points):
    """Name of one point's phasor in a sweep of points; a one-point sweep prints it bare."""
    return name if points == 1 else f"{name}{index}"


def phasor_names(name, points=1):
    return [f"{indexed(name, index, points)}_{part}" for index in range(points) for part in ("re", "im")]


def phasor_lines(name, expression, points=1):
    """Control lines: print a complex expression as name_re and name_im, or name<index>_re and _im at each point.

    ngspice refuses to index the scalar that a one-point sweep leaves, so
    that point is printed whole.
    """
    lines = [f"let value = {expression}"]
    for index in range(points):
        element = "value" if points == 1 else f"value[{index}]"
        label = indexed(name, index, points)
        lines += [
            f"let point_re = real({element})",
            f"let point_im = imag({element})",
            f'echo "{label}_re = $&point_re"',
            f'echo "{label}_im = $&point_im"',
        ]
    return lines


def gain_point(label, freq=IF_HZ, mixers=True):
    """Control lines: one-point .ac; prints the IF phasor as g<label> and, in the whole circuit, each mixer's output as m<label>i and m<label>q."""
    lines = [sweep([freq])]
    lines += phasor_lines(f"g{label}", IF_OUT)
    if mixers:
        for path, expression in MIXER_OUT.items():
            lines += phasor_lines(f"m{label}{path}", expression)
    return lines


def held_gains_control(codes, vdd, freq=IF_HZ, holds=PATH_HOLDS, prefix=""):
    """Control lines: for each code, the 10 MHz gains in each held state of holds, labelled <prefix><state><code>."""
    lines = []
    for code in codes:
        lines += trim_pins(code, vdd)
        for state, levels in holds:
            lines += hold(*levels) + gain_point(f"{prefix}{state}{code}", freq)
    return "\n".join(lines)


# The four held states average the way switching does, so the RF pairs' own offset, which the
# quads chop up to the LO, cancels and what stays is the offset that reaches the IF as DC.
OFFSET_HOLDS = [(hold_i, hold_q) for hold_i in (HOLD_V, -HOLD_V) for hold_q in (HOLD_V, -HOLD_V)]


def offset_control():
    """Control lines: the IF's differential DC at the operating point of each of the four held states."""
    lines = []
    for index, holds in enumerate(OFFSET_HOLDS):
        lines += hold(*holds) + ["op", f"let offset = {IF_OUT}", f'echo "offset{index} = $&offset"']
    return "\n".join(lines)


def offset_names():
    return [f"offset{index}" for index in range(len(OFFSET_HOLDS))]


def if_offset(values):
    """Differential IF output offset (V), the mean of the four held states."""
    return sum(values[name] for name in offset_names()) / len(OFFSET_HOLDS)


def phasor(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def path_gains(values, name):
    """(I, Q) from the phasors printed as name(state): half the change as each quad alone is reversed."""
    states = {state: phasor(values, name(state)) for state, _ in PATH_HOLDS}
    return (states["pp"] - states["np"]) / 2, (states["pp"] - states["pn"]) / 2


def mixer_pair(values, name):
    """(M_i, M_q) from each mixer's output printed as name(state, path), each reversed by its own quad."""
    return path_gains(values, lambda state: name(state, "i"))[0], path_gains(values, lambda state: name(state, "q"))[1]


def held_gain_names(codes, prefix=""):
    return [f"g{prefix}{state}{code}_{part}" for code in codes for state, _ in PATH_HOLDS for part in ("re", "im")]


def held_gains(values, codes, prefix=""):
    """(gain_i, gain_q) for each code, RF pair gates to IF."""
    return {code: path_gains(values, lambda state: f"g{prefix}{state}{code}") for code in codes}


def mixer_gain_names(codes, prefix=""):
    return [f"m{prefix}{state}{code}{path}_{part}"
            for code in codes for state, _ in PATH_HOLDS for path in "iq" for part in ("re", "im")]


def mixer_gains(values, codes, prefix=""):
    """(M_i, M_q) for each code, RF pair gates to each mixer's differential output."""
    return {code: mixer_pair(values, lambda state, path: f"m{prefix}{state}{code}{path}") for code in codes}


def held_band_control(freqs, label="band"):
    """Control lines: .ac over freqs in each held state.

    Prints the IF as <label>g<state> and each mixer's output as
    <label>m<state><path>, with the point's index after it over a sweep.
    """
    lines = []
    for state, holds in PATH_HOLDS:
        lines += hold(*holds) + [sweep(freqs)]
        lines += phasor_lines(f"{label}g{state}", IF_OUT, len(freqs))
        for path, expression in MIXER_OUT.items():
            lines += phasor_lines(f"{label}m{state}{path}", expression, len(freqs))
    return "\n".join(lines)


def held_band_names(points, label="band"):
    names = [f"{label}g{state}" for state, _ in PATH_HOLDS]
    names += [f"{label}m{state}{path}" for state, _ in PATH_HOLDS for path in "iq"]
    return [each for name in names for each in phasor_names(name, points)]


def held_band(values, points, label="band"):
    """At each point, both paths' gains (RF pair gates to IF) and both mixers' gains (gates to mixer output)."""
    wholes = [path_gains(values, lambda state: indexed(f"{label}g{state}", index, points)) for index in range(points)]
    mixers = [
        mixer_pair(values, lambda state, path: indexed(f"{label}m{state}{path}", index, points))
        for index in range(points)
    ]
    return wholes, mixers


def held_responses(values, index=0, points=1, label="band"):
    """Response of the IF and of each mixer's output to each path alone, keyed if, mi and mq, at one point."""
    names = {"if": f"{label}g{{}}", "mi": f"{label}m{{}}i", "mq": f"{label}m{{}}q"}
    return {
        node: path_gains(values, lambda state, name=name: indexed(name.format(state), index, points))
        for node, name in names.items()
    }


def core_control(codes, vdd, freqs=(IF_HZ,), label="t"):
    """Control lines: each path of the core driven alone by a test current into its mixer's outputs.

    The RF drive is off and both quads sit at +HOLD_V, so the mixers only
    load the core's inputs. Prints the IF over the mixer output voltage as
    <label><code><path>, with the point's index after it over a sweep.
    """
    lines = hold(HOLD_V, HOLD_V) + ["alter @vrfdrive[acmag]=0"]
    for code in codes:
        lines += trim_pins(code, vdd)
        for path, source in (("i", "itesti"), ("q", "itestq")):
            lines += [f"alter @{source}[acmag]=1", sweep(freqs)]
            lines += phasor_lines(f"{label}{code}{path}", f"({IF_OUT}) / ({MIXER_OUT[path]})", len(freqs))
            lines.append(f"alter @{source}[acmag]=0")
    lines.append("alter @vrfdrive[acmag]=1")
    return "\n".join(lines)


def core_names(codes, points=1, label="t"):
    return [each for code in codes for path in "iq" for each in phasor_names(f"{label}{code}{path}", points)]


def input_control(freqs, label):
    """Control lines: a 1 V differential EMF at the RF port to each mixer's RF pair gates and to the RF pins.

    Opens the RF gates' forcing for the run and closes it again. Prints
    <label>i, <label>q and <label>port, with the point's index after each
    over a sweep.
    """
    forcing = [f"r{mixer}{gate}" for mixer in ("xgi", "xgq") for gate in ("grfp", "grfn")]
    lines = [f"alter {name} = 1e15" for name in forcing]
    lines += ["alter @vrfdrive[acmag]=0", "alter @vrfp[acmag]=0.5", "alter @vrfn[acmag]=0.5", sweep(freqs)]
    for path, expression in RF_GATES.items():
        lines += phasor_lines(f"{label}{path}", expression, len(freqs))
    lines += phasor_lines(f"{label}port", RF_PORT, len(freqs))
    lines += [f"alter {name} = 1e-3" for name in forcing]
    lines += ["alter @vrfp[acmag]=0", "alter @vrfn[acmag]=0", "alter @vrfdrive[acmag]=1"]
    return "\n".join(lines)


def input_names(label, points=1):
    return [each for what in ("i", "q", "port") for each in phasor_names(f"{label}{what}", points)]


def close_switches():
    """Control lines: undo release_switches(), so that the holds act again."""
    lines = []
    for mixer in ("xgi", "xgq"):
        for gate in ("glop", "glon", "grfp", "grfn"):
            lines.append(f"alter r{mixer}{gate} = 1e-3")
    lines += [f"alter @v{pin}[acmag]=0" for pin in LO_PHASES]
    lines.append("alter @vrfdrive[acmag]=1")
    return "\n".join(lines)


def lo_level_control(vdd, freq=LO_HZ):
    """Control lines: the hold of each quad at the level its LO really gives the gates.

    The LO pins swing 0 to vdd, so each gate swings about VBLO by the
    divider's ratio, taken from an .ac of the pins with the switches
    released, times vdd/2. Sets the variables hold_i and hold_q, which
    lo_holds() refers to, prints them as lo_hold_i_v and lo_hold_q_v and
    holds the switches again.
    """
    lines = [release_switches(), sweep([freq])]
    for mixer, name in (("xgi", "i"), ("xgq", "q")):
        lines += [
            f"let level = {vdd / 4:.9e} * mag(v(xdut.{mixer}.glop) - v(xdut.{mixer}.glon))",
            f'set hold_{name} = "$&level"',
            f'echo "lo_hold_{name}_v = $hold_{name}"',
        ]
    lines.append(close_switches())
    return "\n".join(lines)


def lo_level_names():
    return ["lo_hold_i_v", "lo_hold_q_v"]


def lo_holds(path):
    """Both holds of one quad at its LO level, as values for hold(), after lo_level_control()."""
    return (f"$hold_{path}", f"-$hold_{path}")


def lo_path_holds():
    """PATH_HOLDS with each quad at its LO level instead of HOLD_V, after lo_level_control()."""
    (plus_i, minus_i), (plus_q, minus_q) = lo_holds("i"), lo_holds("q")
    return (("pp", (plus_i, plus_q)), ("np", (minus_i, plus_q)), ("pn", (plus_i, minus_q)))


# label of the gains taken at the LO level
LO_LEVEL = "lo"
