"""Write circuits/trim_bank.sp"""

# Each bit is 2^bit identical units, each its own instance, so that LVS and
# mismatch see every unit. The lag bank repeats the C bank at a small scale on
# the R pair's gates, so that the lag follows the trimmed RC product.
# Run: python3 circuits/make_trim_bank.py

from pathlib import Path

TARGET = Path(__file__).with_name("trim_bank.sp")

BANKS = [
    {
        "name": "trim_bank",
        "title": "C bank on the C pair's sources",
        "ports": ("SA", "SB"),
        "prefix": "",
        "unit_um": 8.13,
        "unit_note": "0.047 C0 differential with its SB twin, codes 2 to 13 over the RC corners",
        "switch": "sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24",
        "switch_note": "R_on about 150 ohm, w R_on C_unit = 1.2e-3",
        "off_note": "Each unit owns its switched nodes, so an off unit leaves only two switch junctions (1.7 fF differential).",
    },
    {
        "name": "lag_bank",
        "title": "Lag bank on the R pair's gates",
        "ports": ("GP", "GN"),
        "prefix": "L",
        "unit_um": 3.81,
        "unit_note": "15.3 fF differential with its GN twin, a C bank step in the lag's proportion",
        "switch": "sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24",
        "switch_note": "R_on about 750 ohm, w R_on C_unit = 1.3e-3, near the C bank's",
        "off_note": "Each unit owns its switched nodes and its switch is a fifth of the C bank's, so an off unit leaves 0.3 fF differential on the gates.",
    },
]


def unit_lines(bank, bit, unit):
    prefix = bank["prefix"].lower()
    top_a, top_b = bank["ports"]
    side_a, side_b = f"{bank['prefix']}A{bit}_{unit}", f"{bank['prefix']}B{bit}_{unit}"
    side = bank["unit_um"]
    first = bit == 0
    cap_note = bank["unit_note"] if first else "same unit"
    switch_note = bank["switch_note"] if first else "same switch"
    return [
        f"x{prefix}ca{bit}_{unit} {top_a} {side_a} sky130_fd_pr__cap_mim_m3_1 w={side} l={side} ; {cap_note}",
        f"x{prefix}cb{bit}_{unit} {top_b} {side_b} sky130_fd_pr__cap_mim_m3_1 w={side} l={side} ; mirror of the {top_a} unit",
        f"x{prefix}sa{bit}_{unit} {side_a} TRIM{bit} VSS VSS {bank['switch']} ; {switch_note}",
        f"x{prefix}sb{bit}_{unit} {side_b} TRIM{bit} VSS VSS {bank['switch']} ; mirror of the {top_a} switch",
    ]


def bank_lines(bank):
    lines = [
        f"* {bank['title']}",
        f".subckt {bank['name']} VSS {' '.join(bank['ports'])} TRIM3 TRIM2 TRIM1 TRIM0",
        "",
    ]
    for bit in range(4):
        count = 2**bit
        lines.append(f"* Bit {bit}, {count} unit{'s' if count > 1 else ''}")
        if bit == 0:
            lines.append(f"* {bank['off_note']}")
        for unit in range(count):
            lines += unit_lines(bank, bit, unit)
        lines.append("")
    lines[-1] = f".ends {bank['name']}"
    return lines


def main():
    lines = ["* Binary MIM trim banks", "* Written by circuits/make_trim_bank.py; edit the script, not this file."]
    for bank in BANKS:
        lines += [""] + bank_lines(bank)
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
