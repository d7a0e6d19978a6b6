"""Deck pieces shared by the command benches"""

import math
import re
from pathlib import Path

from .spice import ROOT
from .trim import code_pins

LO_HZ = 905e6
WANTED_HZ = 915e6
IMAGE_HZ = 895e6
IF_HZ = 10e6
EDGE_S = 62.5e-12  # linear ramp with 50 ps from 10 to 90 %
SOURCE_OHM = 50.0

# hold of each quad while its own path is measured
PATH_HOLDS = (("i", (0.4, 0)), ("q", (0, 0.4)))

# LO pins in .ac: Q lags I by 90 degrees
LO_PHASES = {"loip": 0, "loin": 180, "loqp": -90, "loqn": 90}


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


def top(vdd, code, netlist):
    """Supply, the IP with its wire-load estimates, its IF load and the trim pins."""
    pins = code_pins(code, vdd)
    lines = [
        f"vdd vdd 0 {vdd}",
        "xdut vdd 0 rfp rfn loip loin loqp loqn ifp ifn t3 t2 t1 t0 cerqmix",
        "xwires_top xdut.mip xdut.min xdut.mqp xdut.mqn xdut.xgi.glop xdut.xgi.glon xdut.xgq.glop xdut.xgq.glon cerqmix_wires",
        *core_wires(netlist, "xdut."),
        "rifload ifp ifn 10k",
        "cifload ifp ifn 2p",
    ]
    lines += [f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), pins)]
    return "\n".join(lines)


def lo_sources(vdd, quadrature_error_deg=0.0, swap_q=False):
    """Four rail-to-rail LO pins through 50 ohm, Q lagging I by 90 degrees."""
    period = 1 / LO_HZ
    width = period / 2 - EDGE_S
    lag = period / 4 * (1 + quadrature_error_deg / 90)
    lines = []
    for pin, delay, inverted in (("loip", 0, False), ("loin", 0, True), ("loqp", lag, swap_q), ("loqn", lag, not swap_q)):
        low, high = (vdd, 0) if inverted else (0, vdd)
        lines.append(f"v{pin} s{pin} 0 pulse({low} {high} {delay:.6e} {EDGE_S:.4e} {EDGE_S:.4e} {width:.6e} {period:.6e})")
        lines.append(f"r{pin} s{pin} {pin} {SOURCE_OHM}")
    return "\n".join(lines)


def rf_sources(freq, dbm):
    """Differential RF through 50 ohm a pin."""
    amplitude = rf_emf_peak(dbm) / 2
    return "\n".join([
        f"vrfp srfp 0 dc 0 sin(0 {amplitude:.6e} {freq:.6e})",
        f"vrfn srfn 0 dc 0 sin(0 {-amplitude:.6e} {freq:.6e})",
        f"rrfp srfp rfp {SOURCE_OHM}",
        f"rrfn srfn rfn {SOURCE_OHM}",
    ])


def held_switches():
    """Hold each mixer's LO gates about VBLO and drive both RF pairs at their gates.

    vhi and vhq set the hold: +0.4 V is one switch state, 0 balances the quad
    and so mutes that mixer's differential output. Each forcing source acts
    through a resistor that release_switches() opens, so that one netlist
    (and so one mismatch draw) also serves the LO .ac.
    """
    lines = ["vrfpin srfq 0 0", "rrfp srfq rfp 50", "rrfn srfq rfn 50"]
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
    lines += ["vhi hi 0 dc 0.4", "vhq hq 0 dc 0", "vrfdrive rfdrive 0 dc 0 ac 1"]
    return "\n".join(lines)


def release_switches():
    """Control lines: open every forcing resistor and drive the LO pins in .ac instead."""
    lines = []
    for mixer in ("xgi", "xgq"):
        for gate in ("glop", "glon", "grfp", "grfn"):
            lines.append(f"alter r{mixer}{gate} = 1e15")
    lines.append("alter @vrfdrive[acmag]=0")
    lines += [f"alter @v{pin}[acmag]=1" for pin in LO_PHASES]
    return "\n".join(lines)


def lo_phase_control(freq=LO_HZ):
    """Control lines: the LO's phase at each quad's gates, from the pins through the coupling."""
    lines = [f"ac lin 1 {freq:.6e} {freq:.6e}"]
    for mixer, name in (("xgi", "i"), ("xgq", "q")):
        lines += [
            f"let lo = v(xdut.{mixer}.glop) - v(xdut.{mixer}.glon)",
            "let lo_re = real(lo)",
            "let lo_im = imag(lo)",
            f'echo "lo_{name}_re = $&lo_re"',
            f'echo "lo_{name}_im = $&lo_im"',
        ]
    return "\n".join(lines)


def hold(hold_i, hold_q):
    """Control lines: set the hold of each quad."""
    return [f"alter vhi dc={hold_i}", f"alter vhq dc={hold_q}"]


def trim_pins(code, vdd):
    """Control lines: set the TRIM pins to a code."""
    return [f"alter vt{bit} dc={level}" for bit, level in zip((3, 2, 1, 0), code_pins(code, vdd))]


def gain_point(label, freq=IF_HZ):
    """Control lines: one-point .ac and the IF phasor printed as g<label>_re and _im."""
    return [
        f"ac lin 1 {freq:.6e} {freq:.6e}",
        "let gain = v(ifp) - v(ifn)",
        "let gain_re = real(gain)",
        "let gain_im = imag(gain)",
        f'echo "g{label}_re = $&gain_re"',
        f'echo "g{label}_im = $&gain_im"',
    ]


def held_gains_control(codes, vdd, freq=IF_HZ):
    """Control lines: for each code, the 10 MHz gain of the I path alone, then the Q path alone."""
    lines = []
    for code in codes:
        lines += trim_pins(code, vdd)
        for path, holds in PATH_HOLDS:
            lines += hold(*holds) + gain_point(f"{path}{code}", freq)
    return "\n".join(lines)


def held_gain_names(codes):
    return [f"g{path}{code}_{part}" for code in codes for path in "iq" for part in ("re", "im")]


def held_gains(values, codes):
    """(gain_i, gain_q) for each code from the printed figures."""
    return {
        code: tuple(complex(values[f"g{path}{code}_re"], values[f"g{path}{code}_im"]) for path in "iq")
        for code in codes
    }
