"""pair bench: C path against R path of ifcore at 10 MHz, after trim"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, runs, spice, trim  # noqa: E402


def subcircuit_lines(text, name):
    """Element lines of one subcircuit, continuations joined."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s.*?$(.*?)^\s*\.ends", text, flags=re.I | re.M | re.S)
    if not match:
        raise RuntimeError(f"no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def x_devices(netlist):
    """The R pair's device xm1 (each finger when drawn) and the halves of R, as ifcore's paths and lines.

    The halves come back with their nodes renamed onto a copy outside ifcore, which the deck
    measures, because R carries no DC in the circuit.
    """
    if decks.core_drawn(netlist):
        lines = subcircuit_lines(Path(netlist).read_text(), "ifcore")
        gate, source, middle, halves = "xgmr_gp", "sar", "xgmr_rm", ("sar", "sbr")
        prefix = "xcore."
    else:
        lines = subcircuit_lines((decks.ROOT / "circuits" / "ifgm_r.sp").read_text(), "ifgm_r")
        gate, source, middle, halves = "gp", "sa", "rm", ("sa", "sb")
        prefix = "xcore.xgmr."
    fingers, resistors = [], []
    for line in lines:
        words = line.split()
        name, nodes = words[0].lower(), [word.lower() for word in words[1:5]]
        model = next((word.lower() for word in words if word.lower().startswith("sky130_fd_pr__")), "")
        if model == "sky130_fd_pr__nfet_01v8_lvt" and nodes[1] == gate and source in (nodes[0], nodes[2]):
            fingers.append(f"{prefix}{name}.msky130_fd_pr__nfet_01v8_lvt")
        elif model.startswith("sky130_fd_pr__res_high_po") and middle in nodes[:2]:
            end = nodes[1] if nodes[0] == middle else nodes[0]
            if end in halves:
                top = "rcal_a" if end == halves[0] else "rcal_b"
                resistors.append(" ".join([f"xrcal_{name}", top, "rcal_m", "0"] + words[4:]))
    if not fingers or len(resistors) != 2:
        raise RuntimeError(f"xm1 or the halves of R not found in ifcore ({len(fingers)} fingers, {len(resistors)} halves)")
    return fingers, resistors


def pair_deck(env, vdd, codes, temp=None):
    """ifcore with cmfb and bias, each path driven alone through the mixers' output impedance.

    The mixers sit with their LO gates at VBLO, so they only load the
    inputs. A test current into each mixer output pair drives one path.
    """
    middle = decks.core_net(env["netlist"], "xgmr.rm")
    fingers, resistors = x_devices(env["netlist"])
    pair_gm = " + ".join(f"@m.{finger}[gm]" for finger in fingers)
    control = []
    for code in codes:
        control += decks.trim_pins(code, vdd)
        for path, (drive_r, drive_c) in (("i", (1, 0)), ("q", (0, 1))):
            control += [f"alter @iinr[acmag]={drive_r}", f"alter @iinc[acmag]={drive_c}"]
            control += decks.gain_point(f"{path}{code}", mixers=False)
    return "\n".join([
        "* pair bench",
        spice.header_at(env["header"], temp=temp),
        decks.cells(env["netlist"]),
        f"vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd vbn vbc vbt vbrf vblo vcmref bias",
        "xgi vdd 0 rfp rfn lo lo mip min vbt vbrf vblo gilbert",
        "xgq vdd 0 rfp rfn lo lo mqp mqn vbt vbrf vblo gilbert",
        "rrfp rfp 0 50",
        "rrfn rfn 0 50",
        "rlo lo 0 50",
        "xcore vdd 0 mip min mqp mqn ifp ifn vbn vbc vctrl t3 t2 t1 t0 ifcore",
        "xcmfb vdd 0 vdd ifp ifn vcmref vctrl vbn cmfb",
        "rifload ifp ifn 10k",
        "cifload ifp ifn 2p",
        "xwires_top mip min mqp mqn xgi.glop xgi.glon xgq.glop xgq.glon cerqmix_wires",
        *decks.core_wires(env["netlist"], ""),
        "iinr min mip dc 0 ac 1",
        "iinc mqn mqp dc 0 ac 1",
        *[f"vt{bit} t{bit} 0 0" for bit in (3, 2, 1, 0)],
        "* one sink alone, its drain held at the C pair's source voltage",
        "xsink 0 dsink vbn vbc ifsink",
        "vsink dsink 0 dc 0.7 ac 0",
        "* a copy of R, which carries no DC in ifcore",
        *resistors,
        "vrcal rcal_a rcal_b dc 0.1 ac 0",
        ".control",
        *control,
        "op",
        "let source_v = v(xcore.sac)",
        'echo "sink_drain_v = $&source_v"',
        f"let drop_a = v(xcore.sar) - v(xcore.{middle})",
        f"let drop_b = v(xcore.sbr) - v(xcore.{middle})",
        'echo "r_drop_a_v = $&drop_a"',
        'echo "r_drop_b_v = $&drop_b"',
        f"let pair_gm = {pair_gm}",
        "let r_whole = 0.1 / (-i(vrcal))",
        'echo "pair_gm_s = $&pair_gm"',
        'echo "r_whole_ohm = $&r_whole"',
        "alter vsink dc = source_v",
        "alter @iinr[acmag]=0",
        "alter @iinc[acmag]=0",
        "alter @vsink[acmag]=1",
        f"ac lin 1 {decks.IF_HZ:.6e} {decks.IF_HZ:.6e}",
        "let rout = 1 / real(-i(vsink))",
        'echo "sink_rout_ohm = $&rout"',
        ".endc",
        ".end",
    ])


def gains_from(output, codes):
    """(R path, C path) IF phasors for each code, each path driven alone."""
    names = [f"g{path}{code}_{part}" for code in codes for path in "iq" for part in ("re", "im")]
    values = spice.figures(output, names)
    return {code: tuple(decks.phasor(values, f"g{path}{code}") for path in "iq") for code in codes}


def main():
    env, folder, vdd = spice.start("pair")

    # trim by magnitude at 27 C and 1.8 V
    codes = list(range(trim.CODES))
    gains = gains_from(spice.run(pair_deck(env, 1.8, codes, temp=27), folder / "trim", "trim"), codes)
    chosen = runs.choose(gains, "C over R")

    # the pair at the corner
    output = spice.run(pair_deck(env, vdd, [chosen.code]), folder / "corner", "corner")
    gain_r, gain_c = gains_from(output, [chosen.code])[chosen.code]
    names = ["sink_rout_ohm", "sink_drain_v", "r_drop_a_v", "r_drop_b_v", "pair_gm_s", "r_whole_ohm"]
    rout = spice.figures(output, names)

    # the C path's outputs are crossed in ifcore; undo that to read its lead
    lead = math.degrees(math.atan2((-gain_c / gain_r).imag, (-gain_c / gain_r).real))
    print(f"transimpedance_r_kohm = {abs(gain_r) / 1e3:.4f}")
    print(f"transimpedance_c_kohm = {abs(gain_c) / 1e3:.4f}")
    print(f"magnitude_ratio = {abs(gain_c / gain_r):.4f}")
    print(f"phase_deg = {lead:.3f}")
    print(f"sink_rout_kohm = {rout['sink_rout_ohm'] / 1e3:.1f}")
    print(f"pair_gm_ms = {rout['pair_gm_s'] * 1e3:.4f}")
    print(f"pair_r_kohm = {rout['r_whole_ohm'] / 1e3:.4f}")
    # x = gm R/2 of one pair device, whose lag atan(1/x) the lag network at ifgm_r's inputs cancels
    print(f"pair_x = {rout['pair_gm_s'] * rout['r_whole_ohm'] / 2:.3f}")
    # no DC belongs in the degeneration resistor
    print(f"r_dc_drop_mv = {1e3 * max(abs(rout['r_drop_a_v']), abs(rout['r_drop_b_v'])):.3f}")


if __name__ == "__main__":
    main()
