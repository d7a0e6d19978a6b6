"""Gilbert cell layout"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
import passives  # noqa: E402
from ifcore import Core, first  # noqa: E402
from layers import MET2, MET3, MET4, VIA2, label, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "gilbert.gds")

# floorplan, um; the cell's axis is x = 0
TAIL_Y = 4.5
GAP = 3.0
QUAD_GAP = 2.0
SIDE_INNER = 35.0
SIDE_GAP = 3.0
LINE = 0.8
LINE_GAP = 0.4
RAIL = 1.4
DROP = 1.0
PAD = 0.6
BLEED_ROWS = 3
ROW_GAP = 1.5

# channel centres between each side column and the middle: the RF gate inside, the LO gate outside
RF_CHANNEL = 31.4
LO_CHANNEL = 32.8

# quad drain drops, x of each run's west edge
QUAD_DROPS = (("qp", "OUTP", -9.4), ("qp", "OUTN", -7.9), ("qn", "OUTP", 6.9), ("qn", "OUTN", 8.4))


class Cell(Core):
    """The Gilbert cell's top cell, with parts placed by their boxes and mirrored about the axis."""

    def put(self, part, left, bottom, mirror=False, flip=False):
        """Place a part with its box's lower-left corner at (left, bottom), mirrored about x or flipped about y if asked."""
        cell, _ = part
        angle = 180 if mirror else 0
        turned = db.DCplxTrans(1.0, angle, mirror != flip, db.DVector()) * cell.dbbox()
        pins = self.place(part, left - turned.left, bottom - turned.bottom, flip=mirror != flip, angle=angle)
        box = db.DBox(left, bottom, left + turned.width(), bottom + turned.height())
        return pins, box

    def drop(self, x, bottom, top, landings, width=DROP):
        """A met3 run from bottom to top at x with via2 where it crosses each met2 box given."""
        self.rect(MET3, x, bottom, x + width, top)
        for box in landings:
            self.cuts(VIA2, max(x, box[1]), box[2], min(x + width, box[3]), box[4])

    def stack(self, x, bottom, top, width=DROP):
        """Via3 between met3 and met4 over one rectangle."""
        self.up(x, bottom, x + width, top, to=MET4, start=MET3)


def head_pad(cell, head):
    """Widen a narrow resistor head's met2 so that a via2 fits, and return the pad as a met2 box."""
    centre = (head[1] + head[3]) / 2
    half = max((head[3] - head[1]) / 2, 0.3)
    box = cell.rect(MET2, centre - half, head[2], centre + half, head[4])
    return (MET2, *box)


def centre_y(box):
    return (box[2] + box[4]) / 2


def parts(layout):
    print("gilbert: drawing parts")
    single = lambda drain, gate, source: [{"drain": drain, "gate": gate, "source": source}] * 2
    made = {
        # 28 fingers of 5 um, as the schematic gives them
        "tail": devices.pair(layout, "tail", *single("tail", "VBT", "VSS"), kind="nfet", width=70, fingers=14,
                             length=0.5, pattern="A" * 14, levels={"VSS": (0.4, 1.0), "tail": (3.4, 4.4)}),
        # one finger, as the schematic gives it: two fingers of 2.2 um carry less current and lower the outputs
        "nb": devices.pair(layout, "bleed_reference", *single("pb", "VBT", "VSS"), kind="nfet", width=4.4, fingers=1,
                           length=0.5, pattern="A", levels={"VSS": (0.4, 1.0), "pb": (3.2, 3.9)}),
        "rf": devices.pair(layout, "rf_pair", {"drain": "dp", "gate": "grfp", "source": "tail"},
                           {"drain": "dn", "gate": "grfn", "source": "tail"}, kind="nfet", width=32, fingers=8,
                           length=0.15, levels={"tail": (0.4, 1.0), "dp": (2.1, 2.6), "dn": (2.95, 3.45)},
                           reach=((0.0, 0.35), (0.5, 1.0))),
        "qp": devices.pair(layout, "quad_p", {"drain": "OUTP", "gate": "glop", "source": "dp"},
                           {"drain": "OUTN", "gate": "glon", "source": "dp"}, kind="nfet", width=32, fingers=4,
                           length=0.15),
        "qn": devices.pair(layout, "quad_n", {"drain": "OUTN", "gate": "glop", "source": "dn"},
                           {"drain": "OUTP", "gate": "glon", "source": "dn"}, kind="nfet", width=32, fingers=4,
                           length=0.15),
        # Draw the bleed pair as three rows of 12.5 um fingers: a p-diffusion must lie within 15 um of an n-tap.
        "bleed": devices.pair(layout, "bleed_pair", {"drain": "OUTP", "gate": "pb", "source": "VDD"},
                              {"drain": "OUTN", "gate": "pb", "source": "VDD"}, kind="pfet", width=200, fingers=16,
                              length=1.0, levels={"VDD": (0.4, 1.0), "OUTP": (9.5, 10.3), "OUTN": (10.7, 11.5)}),
        # 8 fingers of 12.125 um keep the diffusion on the 5 nm grid
        "diode": devices.pair(layout, "bleed_diode", *single("pb", "pb", "VDD"), kind="pfet", width=97, fingers=8,
                              length=1.0, pattern="AAAA"),
        "rload": passives.resistor_group(layout, "res_load", 7.46, [("OUTP", "VDD"), ("OUTN", "VDD")], joined="VDD",
                                         width=2.85),
        "cl_p": passives.mim(layout, "mim_load_p", 21, "OUTP", "VDD", tabs=("north",)),
        "cl_n": passives.mim(layout, "mim_load_n", 21, "OUTN", "VDD", tabs=("north",)),
    }

    # draw each entry's coupling, divider and bias
    for side, rf, lo in (("p", "grfp", "glop"), ("n", "grfn", "glon")):
        entry = side.upper()
        made[f"cc_{side}"] = passives.mim(layout, f"mim_rf_{side}", 22, rf, f"RF{entry}", tabs=("west",))
        made[f"cs_{side}"] = passives.mim(layout, f"mim_lo_series_{side}", 9, lo, f"LO{entry}", tabs=("west",))
        made[f"ch_{side}"] = passives.mim(layout, f"mim_lo_shunt_{side}", 15.1, lo, "VSS", tabs=("south",))

        # Fold each bias resistor into series bodies, the bias end outermost, so that the side column stays short.
        made[f"rrf_{side}"] = passives.resistor_group(layout, f"res_rf_bias_{side}", 20.0,
                                                      [("VBRF", "mid"), (rf, "mid")], joined="mid", width=0.35,
                                                      segments=4)
        made[f"rlo_{side}"] = passives.resistor_group(layout, f"res_lo_bias_{side}", 10.725,
                                                      [("VBLO", "mid"), (lo, "mid")], joined="mid", width=0.69,
                                                      segments=2)
    return made


def build():
    cell = Cell("gilbert")
    made = parts(cell.layout)
    size = lambda name: made[name][0].dbbox()

    # stack the middle column up from VSS
    print("gilbert: placing")
    middle = {}
    tail_box = size("tail")
    middle["tail"] = cell.put(made["tail"], -tail_box.width() / 2, TAIL_Y)
    rf_bottom = middle["tail"][1].top + GAP
    middle["rf"] = cell.put(made["rf"], -size("rf").width() / 2, rf_bottom)
    glop_line = middle["rf"][1].top + LINE
    glon_line = glop_line + LINE + LINE_GAP
    quad_bottom = glon_line + LINE + LINE
    middle["qp"] = cell.put(made["qp"], -QUAD_GAP / 2 - size("qp").width(), quad_bottom)
    middle["qn"] = cell.put(made["qn"], QUAD_GAP / 2, quad_bottom)
    diode_bottom = middle["qp"][1].top + GAP
    middle["diode"] = cell.put(made["diode"], -size("diode").width() / 2 - 4.0, diode_bottom)
    middle["nb"] = cell.put(made["nb"], middle["diode"][1].right + 2.5, diode_bottom)
    bleed_bottom = max(middle["diode"][1].top, middle["nb"][1].top) + GAP
    rows = []
    for row in range(BLEED_ROWS):
        rows.append(cell.put(made["bleed"], -size("bleed").width() / 2, bleed_bottom))
        bleed_bottom = rows[-1][1].top + ROW_GAP
    bleed_pins = {net: [box for pins, _ in rows for box in pins.get(net, [])] for net in ("OUTP", "OUTN", "pb", "VDD")}
    middle["bleed"] = (bleed_pins, db.DBox(rows[0][1].left, rows[0][1].bottom, rows[-1][1].right, rows[-1][1].top))
    middle["bleed_top"] = rows[-1]
    band = middle["bleed"][1].top + GAP
    middle["rload"] = cell.put(made["rload"], -size("rload").width() / 2, band, flip=True)
    load_left = middle["rload"][1].left - GAP
    middle["cl_p"] = cell.put(made["cl_p"], load_left - size("cl_p").width(), band)
    middle["cl_n"] = cell.put(made["cl_n"], -load_left, band, mirror=True)

    # stack the side columns, the east one mirrored
    side = {}
    edge = SIDE_INNER + size("cc_p").width()
    lines_mid = (glop_line + glon_line + LINE) / 2
    for name, sign in (("p", -1), ("n", 1)):
        mirror = sign > 0
        place = lambda part, left, bottom, width: cell.put(made[part], left if not mirror else -left - width, bottom,
                                                           mirror=mirror)
        column = {}
        column["ch"] = place(f"ch_{name}", -edge + 2.0, 0.0, size(f"ch_{name}").width())
        cs_height = size(f"cs_{name}").height()
        column["cs"] = place(f"cs_{name}", -edge, lines_mid - cs_height / 2, size(f"cs_{name}").width())
        column["cc"] = place(f"cc_{name}", -edge, column["cs"][1].top + GAP, size(f"cc_{name}").width())
        width = size(f"rlo_{name}").width()
        column["rlo"] = place(f"rlo_{name}", -SIDE_INNER - width, column["cc"][1].top + GAP, width)
        width = size(f"rrf_{name}").width()
        column["rrf"] = place(f"rrf_{name}", -SIDE_INNER - width, column["rlo"][1].top + GAP, width)
        side[name] = column
    gap = side["p"]["cs"][1].bottom + 0.14 - (side["p"]["ch"][1].top - 0.14)
    assert gap >= 1.6, f"shunt and series MIMs {gap:.2f} um apart"

    top_parts = max(box.top for _, box in list(middle.values()) + [v for column in side.values() for v in column.values()])
    lines = {"VBLO": top_parts + 1.0, "VBRF": top_parts + 1.0 + LINE + LINE_GAP}
    rail_bottom = lines["VBRF"] + LINE + 1.0
    height = rail_bottom + RAIL
    west, east = -edge, edge

    print("gilbert: routing")
    pins = {key: value[0] for key, value in middle.items()}
    route_core(cell, pins)
    lane = (middle["tail"][1].top + middle["rf"][1].bottom) / 2
    route_entries(cell, pins, side, lane, glop_line, glon_line)
    route_supplies(cell, pins, side, west, east, rail_bottom, height)
    route_bias(cell, pins, side, lines, west, east)
    route_outputs(cell, pins, height)
    return cell


def route_core(cell, pins):
    tail, rf, qp, qn = pins["tail"], pins["rf"], pins["qp"], pins["qn"]

    # lift the tail drain to the RF pair's common source
    for x in (-2.5, 1.5):
        cell.drop(x, first(tail, "tail")[2], first(rf, "tail")[4], [first(tail, "tail"), first(rf, "tail")])

    # lift the RF pair drains to each half of the quad
    for net, quad, x in (("dp", qp, -4.9), ("dn", qn, 3.8)):
        cell.drop(x, first(rf, net)[2], first(quad, net)[4], [first(rf, net), first(quad, net)])

    # lift the quad drains to every row of the bleed pair
    bleed = pins["bleed"]
    for quad, net, x in QUAD_DROPS:
        cell.drop(x, first(pins[quad], net)[2], bleed[net][-1][4], [first(pins[quad], net), *bleed[net]])

    # tie the diode's drain to its gate and to the bleed gates
    diode = pins["diode"]
    gate, drain = sorted((box for box in diode["pb"] if box[0] == MET2), key=lambda box: box[2])
    cell.drop(-5.5, gate[2], bleed["pb"][-1][4], [gate, drain, *bleed["pb"]])
    vdd = max(diode["VDD"], key=lambda box: box[3] - box[1])
    bleed_vdd = max(bleed["VDD"], key=lambda box: box[3] - box[1])
    cell.drop(-3.5, vdd[2], bleed_vdd[4], [vdd, bleed_vdd])

    # tie the bleed reference drain to the bleed gates
    nb = pins["nb"]
    drain = first(nb, "pb")
    cell.drop(drain[1] + 0.5, drain[2], bleed["pb"][-1][4], [drain, *bleed["pb"]])


def route_entries(cell, pins, side, lane, glop_line, glon_line):
    rf, qp, qn = pins["rf"], pins["qp"], pins["qn"]
    lanes = {"glop": (glop_line, glop_line + LINE), "glon": (glon_line, glon_line + LINE)}

    for name, sign, rf_net, lo_net in (("p", -1, "grfp", "glop"), ("n", 1, "grfn", "glon")):
        column = {key: value[0] for key, value in side[name].items()}
        rf_x = sign * RF_CHANNEL - DROP / 2
        lo_x = sign * LO_CHANNEL - DROP / 2

        # label the entries on the coupling tabs at the edge
        for part, net in (("cc", f"RF{name.upper()}"), ("cs", f"LO{name.upper()}")):
            tab = first(column[part], net, MET3)
            edge = tab[1] if sign < 0 else tab[3] - 1.0
            label(cell.cell, cell.layout, MET3, net, edge + 0.5, centre_y(tab))

        # take the coupling top plate into the channel on met4, down it and under the RF pair on met2
        plate = first(column["cc"], rf_net, MET4)
        neck = (centre_y(plate) - 1.0, centre_y(plate) + 1.0)
        inner = plate[3] - 1.0 if sign < 0 else plate[1] + 1.0
        cell.rect(MET4, inner, neck[0], rf_x + (DROP if sign < 0 else 0), neck[1])
        cell.stack(rf_x, *neck)
        bus = first(rf, rf_net)
        pad_x = bus[1] + 0.1 if sign < 0 else bus[3] - 0.1 - PAD
        run = (lane - 0.3, lane + 0.3)
        cell.rect(MET2, min(rf_x, pad_x), run[0], max(rf_x + DROP, pad_x + PAD), run[1])
        cell.drop(pad_x, run[0], bus[4], [(MET2, pad_x, run[0], pad_x + PAD, run[1]), bus], width=PAD)

        # bring the RF bias head into the channel on met3
        head = head_pad(cell, first(column["rrf"], rf_net))
        cell.rect(MET3, min(head[1], rf_x), head[2], max(head[3], rf_x + DROP), head[4])
        cell.cuts(VIA2, head[1], head[2], head[3], head[4])
        cell.drop(rf_x, run[0], head[4], [(MET2, rf_x, run[0], rf_x + DROP, run[1])])

        # stack onto both quads' LO gate buses, glop outermost
        low, high = lanes[lo_net]
        stacks = []
        for quad in (qp, qn):
            bus = first(quad, lo_net)
            inset = 0.2 if lo_net == "glop" else 1.4
            x = bus[1] + inset if quad is qp else bus[3] - inset - PAD
            stacks.append(x)
            cell.up(x, low, x + PAD, high, to=MET4, start=MET3)
            cell.drop(x, low, bus[4], [bus], width=PAD)

        # run the LO line on met4 from the series plate to the far stack and join the shunt plate
        series, shunt = first(column["cs"], lo_net, MET4), first(column["ch"], lo_net, MET4)
        far = max(stacks) + PAD if sign < 0 else min(stacks)
        near = series[1] if sign < 0 else series[3]
        cell.rect(MET4, near, low, far, high)
        centre = (series[1] + series[3]) / 2
        cell.rect(MET4, centre - 1.0, shunt[4] - 1.0, centre + 1.0, series[2] + 1.0)

        # bring the LO bias head into the channel on met3 and down to the line
        head = head_pad(cell, first(column["rlo"], lo_net))
        cell.rect(MET3, min(head[1], lo_x), head[2], max(head[3], lo_x + DROP), head[4])
        cell.cuts(VIA2, head[1], head[2], head[3], head[4])
        cell.drop(lo_x, low, head[4], [])
        cell.stack(lo_x, low, high)


def route_supplies(cell, pins, side, west, east, rail_bottom, height):
    # draw the rails
    cell.port(MET4, "VSS", west, 0.0, east, RAIL)
    cell.port(MET4, "VDD", west, rail_bottom, east, height)

    # drop the tail's west column, the RF pair's columns and the quads' and reference's outer columns to VSS
    columns = lambda name: sorted((box for box in pins[name]["VSS"] if box[3] - box[1] < 0.5), key=lambda box: box[1])
    for column in [columns("tail")[0], *columns("rf"), columns("qp")[0], columns("qn")[-1], columns("nb")[-1]]:
        x = (column[1] + column[3]) / 2 - 0.45
        cell.drop(x, 0.0, column[4], [column], width=0.9)
        cell.stack(x, 0.0, RAIL, width=0.9)

    # drop the shunt MIM bottom plates to VSS
    for name in ("p", "n"):
        tab = first(side[name]["ch"][0], "VSS", MET3)
        cell.rect(MET3, tab[1], 0.0, tab[3], tab[4])
        cell.stack(tab[1], 0.0, RAIL, width=tab[3] - tab[1])

    # lift the bleed columns, the load resistors' head and the load MIM bottom plates to VDD
    for column in pins["bleed"]["VDD"]:
        if column[3] - column[1] > 0.5:
            continue
        x = (column[1] + column[3]) / 2 - 0.45
        cell.drop(x, column[2], height, [column], width=0.9)
        cell.stack(x, rail_bottom, height, width=0.9)
    head = first(pins["rload"], "VDD")
    cell.drop(-0.5, head[2], height, [head])
    cell.stack(-0.5, rail_bottom, height)
    for name in ("cl_p", "cl_n"):
        tab = first(pins[name], "VDD", MET3)
        cell.rect(MET3, tab[1], tab[2], tab[3], height)
        cell.stack(tab[1], rail_bottom, height, width=tab[3] - tab[1])


def route_bias(cell, pins, side, lines, west, east):
    # run VBLO and VBRF across the top and drop each to both bias heads
    for net, bottom in lines.items():
        cell.port(MET4, net, west, bottom, east, bottom + LINE)
        part = "rlo" if net == "VBLO" else "rrf"
        for name in ("p", "n"):
            head = head_pad(cell, first(side[name][part][0], net))
            x = (head[1] + head[3]) / 2 - 0.5
            cell.drop(x, head[2], bottom + LINE, [head])
            cell.stack(x, bottom, bottom + LINE)

    # bring VBT up from the south edge through the tail's gate to the bleed reference
    tail, nb = first(pins["tail"], "VBT"), first(pins["nb"], "VBT")
    x = tail[3] - DROP
    cell.drop(x, 0.0, nb[4], [tail, (MET2, x, nb[2], x + DROP, nb[4])])
    cell.rect(MET2, nb[1] + 0.5, nb[2], x + DROP, nb[4])
    cell.port(MET3, "VBT", x, 0.0, x + DROP, 1.0)


def route_outputs(cell, pins, height):
    # take OUTP and OUTN from the bleed drains through the load heads to the north edge
    bleed, rload = pins["bleed_top"], pins["rload"]
    for net, x in (("OUTP", -2.6), ("OUTN", 1.6)):
        cell.drop(x, first(bleed, net)[2], height, [first(bleed, net), first(rload, net)])
        cell.port(MET3, net, x, height - 1.0, x + DROP, height)

    # drop the load MIM top plates onto the bleed drains
    for name, net in (("cl_p", "OUTP"), ("cl_n", "OUTN")):
        plate = first(pins[name], net, MET4)
        x = (plate[1] + plate[3]) / 2 - 1.0
        bus = first(bleed, net)
        cell.rect(MET4, x, bus[2], x + 2.0, plate[2] + 1.0)
        cell.drop(x, bus[2], bus[4] + 0.5, [bus], width=2.0)
        cell.stack(x, bus[2], bus[4] + 0.5, width=2.0)


def main():
    cell = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    cell.layout.write(GDS)
    box = cell.cell.dbbox()
    print(f"gilbert: wrote {GDS}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
