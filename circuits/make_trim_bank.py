"""Write circuits/trim_bank.sp"""

# Each bit is 2^bit identical units, each its own instance, so that LVS and
# mismatch see every unit. Run: python3 circuits/make_trim_bank.py

from pathlib import Path

UNIT_UM = 9.03  # 0.058 C0 differential from two units in series
SWITCH = "sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24"
TARGET = Path(__file__).with_name("trim_bank.sp")


def unit_lines(bit, unit):
    side_a, side_b = f"A{bit}_{unit}", f"B{bit}_{unit}"
    first = bit == 0
    cap_note = "0.058 C0 differential with its SB twin" if first else "same unit"
    switch_note = "R_on about 150 ohm, w R_on C_unit = 1.3e-3" if first else "same switch"
    return [
        f"xca{bit}_{unit} SA {side_a} sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM} l={UNIT_UM} ; {cap_note}",
        f"xcb{bit}_{unit} SB {side_b} sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM} l={UNIT_UM} ; mirror of the SA unit",
        f"xsa{bit}_{unit} {side_a} TRIM{bit} VSS VSS {SWITCH} ; {switch_note}",
        f"xsb{bit}_{unit} {side_b} TRIM{bit} VSS VSS {SWITCH} ; mirror of the SA switch",
    ]


def main():
    lines = [
        "* Binary MIM trim bank",
        "* Written by circuits/make_trim_bank.py; edit the script, not this file.",
        ".subckt trim_bank VSS SA SB TRIM3 TRIM2 TRIM1 TRIM0",
        "",
    ]
    for bit in range(4):
        count = 2**bit
        lines.append(f"* Bit {bit}, {count} unit{'s' if count > 1 else ''}")
        if bit == 0:
            lines.append("* Each unit owns its switched nodes, so an off unit leaves only two switch junctions (1.7 fF differential).")
        for unit in range(count):
            lines += unit_lines(bit, unit)
        lines.append("")
    lines[-1] = ".ends trim_bank"
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
