"""gilbert_gain bench: held-switch conversion gain of one Gilbert cell at 10 MHz"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cerqmix import decks, spice, trim  # noqa: E402

# any code serves: the trim bank sits on the C path, which this bench leaves quiet
CODE = 8


def core_wires(netlist):
    """The core's wire-load estimates while it is not drawn, its C inputs on the common-mode node."""
    return [" ".join("incm" if net in ("mqp", "mqn") else net for net in line.split())
            for line in decks.core_wires(netlist, "")]


def gain_deck(env, vdd):
    """The cell under test on the R path of ifcore, with bias and CMFB, its quad held about VBLO.

    The RF comes through the bench's 50 ohm a pin and the cell's own coupling. The C path's
    inputs follow the cell's output common mode, so the core has its bias and only the R path
    carries signal.
    """
    control = []
    for state, hold in (("p", decks.HOLD_V), ("n", -decks.HOLD_V)):
        control += [f"alter vhold dc={hold}", decks.sweep([decks.IF_HZ])]
        control += decks.phasor_lines(f"out_{state}", "v(mip) - v(min)")
        control += decks.phasor_lines(f"port_{state}", decks.RF_PORT)
    return "\n".join([
        "* gilbert_gain bench",
        spice.header_at(env["header"]),
        decks.cells(env["netlist"]),
        f"vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd vbn vbc vbt vbrf vblo vcmref bias",
        "vrfp srfp 0 dc 0 ac 0.5",
        "vrfn srfn 0 dc 0 ac 0.5 180",
        f"rrfp srfp rfp {decks.SOURCE_OHM}",
        f"rrfn srfn rfn {decks.SOURCE_OHM}",
        "rlop lop 0 50",
        "rlon lon 0 50",
        "xdut vdd 0 rfp rfn lop lon mip min vbt vbrf vblo gilbert",
        "* hold the quad about VBLO as the held-switch runs do",
        "eglop fglop vblo hold 0 1",
        "rglop fglop xdut.glop 1m",
        "eglon fglon vblo hold 0 -1",
        "rglon fglon xdut.glon 1m",
        f"vhold hold 0 dc {decks.HOLD_V}",
        "* the IF core's inputs as the load, the C inputs at the cell's output common mode",
        "xcore vdd 0 mip min incm incm ifp ifn vbn vbc vctrl t3 t2 t1 t0 ifcore",
        "ecm incm 0 value={(v(mip) + v(min)) / 2}",
        "xcmfb vdd 0 vdd ifp ifn vcmref vctrl vbn cmfb",
        "rifload ifp ifn 10k",
        "cifload ifp ifn 2p",
        "cwmip mip 0 30f",
        "cwmin min 0 30f",
        *core_wires(env["netlist"]),
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), trim.code_pins(CODE, vdd))],
        ".control",
        "op",
        "let cm = (v(mip) + v(min)) / 2",
        'echo "output_cm_v = $&cm"',
        "let tail = v(xdut.tail)",
        'echo "tail_v = $&tail"',
        *control,
        ".endc",
        ".end",
    ])


def main():
    env, folder, vdd = spice.start("gilbert_gain")
    output = spice.run(gain_deck(env, vdd), folder / "held", "held")
    names = [f"{kind}_{state}_{part}" for kind in ("out", "port") for state in "pn" for part in ("re", "im")]
    values = spice.figures(output, names + ["output_cm_v", "tail_v"])

    # take half the change as the quad is reversed, over the RF port voltage
    out = {state: decks.phasor(values, f"out_{state}") for state in "pn"}
    port = (decks.phasor(values, "port_p") + decks.phasor(values, "port_n")) / 2
    gain = (out["p"] - out["n"]) / 2 / port
    print(f"output_cm_v = {values['output_cm_v']:.4f}")
    print(f"tail_v = {values['tail_v']:.4f}")
    print(f"port_over_emf = {abs(port):.4f}")
    print(f"gain_vv = {abs(gain):.4f}")
    print(f"gain_phase_deg = {math.degrees(math.atan2(gain.imag, gain.real)):.3f}")
    print(f"gain_db = {20 * math.log10(abs(gain)):.3f}")


if __name__ == "__main__":
    main()
