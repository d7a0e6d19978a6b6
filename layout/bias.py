"""Bias layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import passives  # noqa: E402
from block import Block, series_units  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "bias.gds")
PORTS = ["VDD", "VSS", "EN", "VBN", "VBC", "VBT", "VBRF", "VBLO", "VCMREF"]

# device sizes, as in circuits/bias.sp
CORE_FINGER = 10.0
MIRROR_FINGER = 40.0
MIRROR_LENGTH = 4.0
SMALL_MIRROR_FINGER = 32.0
RESISTOR_WIDTH = passives.RESISTOR_WIDTH
MIXER_LOAD_WIDTH = 2.85
MIXER_LOAD_LENGTH = 7.46
CORE_RESISTOR_LENGTH = passives.DEGENERATION_LENGTH
START_UP_CLEARANCE = 8.0

# resistors other than the core's: name, top net, bottom net, length, bodies
RESISTORS = [
    ("rf_tail", "vt", "VSS", 45.04, 2),
    ("lo_tail", "vo", "VSS", 76.78, 4),
    ("replica_drain", "VDD", "dr", 55.68, 2),
    ("divider_top", "sr", "cs", 79.12, 4),
    ("divider_bottom", "cs", "csw", 48.73, 2),
    ("cm_reference", "VDD", "VCMREF", 240.0, 10),
]

# decoupling: net, side
DECOUPLING = [("VBN", 30.0), ("VBT", 30.0), ("VBC", 30.0), ("VBRF", 20.0), ("VBLO", 20.0)]


# Keep every mirror island within six fingers, so that no p-diffusion is more than 15 um from an n-tap.
UNITS_PER_ISLAND = 3


def mirror_units():
    """The pfet mirror outputs in units of two fingers round a drain, xmp1 and xmp2 ABBA in the middle."""
    return ["VBRF", "VBN", "VBT", "VBN", "VBT", "VBLO",
            "vn", "vp", "vp", "vn", "vn", "vp", "vp", "vn",
            "VBLO", "VBT", "VBN", "VBT", "VBN", "VBRF"]


def mirror_islands():
    """The mirror units split into islands of at most UNITS_PER_ISLAND, each starting and ending on VDD."""
    units = mirror_units()
    sizes = [3, 3, 2, 2, 2, 2, 3, 3]
    assert sum(sizes) == len(units) and max(sizes) <= UNITS_PER_ISLAND
    islands = []
    start = 0
    for size in sizes:
        island = ["VDD"]
        for drain in units[start:start + size]:
            island += ["vp", drain, "vp", "VDD"]
        islands.append(island)
        start += size
    return islands


def build():
    block = Block("bias", PORTS)
    layout = block.layout

    # beta-multiplier nfets: xmn2 units round xmn1, dummies outside, then the cascodes and R's five units beside
    print("bias: drawing the core row")
    row = block.row()
    row.tap("p", CORE_FINGER, "VSS")
    dummy = ["VSS", "VSS", "VSS"]
    pair_units = ["rs", "vn", "vpd", "vn", "rs", "vn", "vpd", "vn", "rs", "vn", "vpd", "vn", "rs"]
    diode_unit = ["VSS", "vn", "vnd", "vn", "VSS", "vn", "vnd"]
    row.mos("nfet_lvt", 0.15, CORE_FINGER, [dummy, pair_units, diode_unit, pair_units, dummy])
    row.mos("nfet_lvt", 0.5, CORE_FINGER, [["vn", "vc", "vnd", "vc", "vn", "vc", "vnd"],
                                           ["vp", "vc", "vpd", "vc", "vp", "vc", "vpd"]])
    row.mos("nfet_lvt", 1.0, 0.7, [["VSS", "vc", "vc"]])
    row.tap("p", CORE_FINGER, "VSS", gap=1.0)
    row.part(passives.resistor_array(layout, "bias_core_r", RESISTOR_WIDTH, CORE_RESISTOR_LENGTH, [("rs", "VSS")] * 5))
    row.tap("p", 2.2, "VSS")
    row.mos("nfet", 0.15, 1.0, [["vn", "ENB", "VSS"]])
    row.tap("p", 2.2, "VSS")

    # reference sinks and replicas
    print("bias: drawing the replica row")
    row = block.row()
    row.tap("p", 5.0, "VSS")
    row.mos("nfet", 4.0, 5.0, [["VSS", "VBN", "VBN", "VBN", "VSS", "VBN", "VBN", "VBN", "VSS", "VBN", "VBN"],
                               ["sr", "VBN", "VSS", "VBN", "sr"]])
    row.tap("p", 5.0, "VSS")
    row.mos("nfet", 4.0, 4.3, [["VCMREF", "VBN", "VSS"]])
    row.mos("nfet", 0.5, 5.0, [["VBT", "VBT", "VSS"]])
    row.mos("nfet", 0.5, 4.4, [["mr", "VBT", "VSS"]])
    row.mos("nfet", 0.5, 1.33, [["VBC", "VBC", "cs"]])
    row.tap("p", 5.0, "VSS")
    row.mos("nfet_lvt", 0.15, 5.9, [["dr", "mr", "sr", "mr", "dr", "mr", "sr"]], gap=1.0)
    row.mos("nfet", 0.15, 1.27, [["VBRF", "VBRF", "vt"]])
    row.mos("nfet", 0.15, 2.5, [["VBLO", "VBLO", "vo"]])
    row.mos("nfet", 0.15, 4.0, [["csw", "EN", "VSS"]])
    row.tap("p", 4.0, "VSS")

    # enable and the bias lines' pull-downs
    row.mos("nfet", 0.15, 0.42, [["VSS", "EN", "ENB"], ["VBN", "ENB", "VSS", "ENB", "VBT"], ["VBC", "ENB", "VSS"]])
    row.tap("p", 2.0, "VSS")

    # start-up, kept clear of the mirrors
    row.space(START_UP_CLEARANCE)
    row.tap("p", 2.0, "VSS")
    row.mos("nfet", 0.15, 0.42, [["kick", "ENB", "VSS"]])
    row.mos("nfet_lvt", 0.15, 2.0, [["kick", "vn", "VSS"]], gap=1.0)
    row.mos("nfet", 1.0, 1.0, [["vp", "kick", "VSS"]])
    row.tap("p", 2.0, "VSS")

    # pfets: enable, core switch, the mirror, then the start-up pull-up at the far end
    print("bias: drawing the pfet row")
    row = block.row()
    row.tap("n", 2.0, "VDD")
    row.mos("pfet", 0.15, 0.42, [["VDD", "EN", "ENB"]])
    row.mos("pfet", 0.15, 1.0, [["vp", "EN", "VDD"]])
    row.tap("n", MIRROR_FINGER, "VDD")
    for island in mirror_islands():
        row.mos("pfet_lvt", MIRROR_LENGTH, MIRROR_FINGER, [island])
        row.tap("n", MIRROR_FINGER, "VDD")
    row.mos("pfet_lvt", MIRROR_LENGTH, SMALL_MIRROR_FINGER, [["VBC", "vp", "VDD", "vp", "vc", "vp", "VDD"]])
    row.tap("n", SMALL_MIRROR_FINGER, "VDD")
    row.space(START_UP_CLEARANCE)
    row.tap("n", 2.0, "VDD")
    row.mos("pfet", 20.0, 0.42, [["kick", "ENB", "VDD"]])
    row.tap("n", 2.0, "VDD")

    # resistors
    print("bias: drawing the resistors")
    row = block.row()
    for name, top, bottom, length, bodies in RESISTORS:
        segment = round(length / bodies, 3)
        assert abs(segment * bodies - length) < 1e-6, f"{name} does not split into {bodies} bodies on the grid"
        units = series_units(top, bottom, bodies, f"{name}_")
        row.part(passives.resistor_array(layout, f"bias_{name}", RESISTOR_WIDTH, segment, units))
    chain = ["VDD"] + [f"m{index}" for index in range(1, 7)] + ["mr"]
    units = [(chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
             for index in range(7)]
    row.part(passives.resistor_array(layout, "bias_replica_load", MIXER_LOAD_WIDTH, MIXER_LOAD_LENGTH, units))

    for net, side in DECOUPLING:
        block.mim(net, side, "VSS")
    return block.build()


if __name__ == "__main__":
    build().write(GDS)
