"""CMFB layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import passives  # noqa: E402
from block import Block  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "cmfb.gds")
PORTS = ["VDD", "VSS", "EN", "OUTP", "OUTN", "VCMREF", "VCTRL", "VBN"]

# device sizes, as in circuits/cmfb.sp
SENSE_WIDTH = 0.69
SENSE_LENGTH = 220.4
SENSE_SEGMENTS = 8
PAIR_FINGER = 2.0
COMPENSATION_SIDE = 45.0


def sense_units():
    """The two sense resistors in series segments, interleaved A B A B, both ending on cm at the top."""
    units = []
    for segment in range(SENSE_SEGMENTS):
        for side, start in (("a", "OUTP"), ("b", "OUTN")):
            lower = start if segment == 0 else f"{side}{segment}"
            upper = "cm" if segment == SENSE_SEGMENTS - 1 else f"{side}{segment + 1}"
            units.append((upper, lower) if segment % 2 == 0 else (lower, upper))
    return units


def build():
    block = Block("cmfb", PORTS)
    layout = block.layout

    # nfets: enable, preset, error pair, tails, output sink, start-up boost
    print("cmfb: drawing the nfet row")
    row = block.row()
    row.tap("p", 2.0, "VSS")
    row.mos("nfet", 0.15, 0.42, [["VSS", "EN", "ENB"]])
    row.mos("nfet", 0.15, 0.42, [["OUTP", "ENB", "VSS", "ENB", "OUTN"]])

    # error pair ABBA, one finger an island, dummies outside
    dummy = ["VSS", "VSS", "VSS"]
    row.mos("nfet", 0.5, PAIR_FINGER, [dummy, ["da", "cm", "tail"], ["tail", "VCMREF", "db"],
                                       ["db", "VCMREF", "tail"], ["tail", "cm", "da"], dummy])
    row.mos("nfet", 4.0, 4.0, [["tail", "VBN", "VSS", "VBN", "boost"]])
    row.mos("nfet", 1.0, 1.0, [["dn", "dn", "VSS", "dn", "VCTRL"], ["dead", "cm", "VSS"]])
    row.mos("nfet", 0.5, 1.0, [["VCTRL", "dead", "boost"]])
    row.tap("p", 2.0, "VSS")

    # pfets: enable and preset, boost inverter, then the lvt loads A B A about the centre
    print("cmfb: drawing the pfet row")
    row = block.row()
    row.tap("n", 2.0, "VDD")
    row.mos("pfet", 0.15, 0.42, [["ENB", "EN", "VDD", "EN", "VCTRL"]])
    row.mos("pfet", 4.0, 0.42, [["VDD", "cm", "dead"]])

    # Stand an n-tap between the groups, because no p-diffusion may lie 15 um from one.
    row.tap("n", 2.0, "VDD")
    half_a = ["VDD", "da", "da", "da", "VDD", "da", "da", "da", "VDD"]
    load_b = ["VDD"] + ["db", "db", "db", "VDD"] * 4
    row.mos("pfet_lvt", 1.0, 1.0, [half_a, load_b, half_a])
    row.tap("n", 2.0, "VDD")
    row.mos("pfet_lvt", 4.0, 1.0, [["VDD", "da", "VCTRL"], ["VDD", "db", "dn"]])
    row.tap("n", 2.0, "VDD")

    # sense resistors
    print("cmfb: drawing the sense resistors")
    row = block.row()
    segment = round(SENSE_LENGTH / SENSE_SEGMENTS, 3)
    row.part(passives.resistor_array(layout, "cmfb_sense", SENSE_WIDTH, segment, sense_units()))

    # compensation to VDD
    block.mim("VCTRL", COMPENSATION_SIDE, "VDD")
    return block.build()


if __name__ == "__main__":
    build().write(GDS)
