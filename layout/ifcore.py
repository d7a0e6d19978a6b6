"""IF core layout"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
import passives  # noqa: E402
from layers import DBU, MET2, MET3, MET4, VIA2, VIA3, draw, cut_array, label, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ifcore.gds")

# part nets
R_PAIR = ({"drain": "OUTN", "gate": "GP", "source": "SAR"}, {"drain": "OUTP", "gate": "GN", "source": "SBR"})
C_PAIR = ({"drain": "OUTP", "gate": "INCP", "source": "SAC"}, {"drain": "OUTN", "gate": "INCN", "source": "SBC"})
SINK_DRAINS = ["SAR", "SBR", "SAC", "SBC"]
TRIM_GATES = ["TRIM0", "TRIM1", "TRIM2", "TRIM3"]

# floorplan, um
LEFT_WIDTH = 30.0
PAIR_GAP = 1.5
MIM_GAP = 6.0
SWITCH_Y = 9.5
SINK_PAIR_GAP = 2.0
PAIR_LOAD_GAP = 2.0
LAG_X = 6.0
DEGENERATION_X = 18.0
LAG_ARRAY_GAP = 2.0
EDGE = 0.0

# wires, um
DROP = 1.0
RAIL = 1.2
SBC_ROUTE_Y = 3.0
GP_ROUTE_Y = 1.0
PORT = 1.0


class Core:
    """The top cell, its placed parts and its wiring in um."""

    def __init__(self, name="ifcore"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def place(self, part, x, y, flip=False, angle=0):
        """Place a part at (x, y), flipped top to bottom about its own x axis if asked and turned by angle, and move its pins."""
        cell, pins = part
        trans = db.DCplxTrans(1.0, angle, flip, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        moved = {}
        for net, boxes in pins.items():
            for layer, left, bottom, right, top in boxes:
                box = trans * db.DBox(left, bottom, right, top)
                moved.setdefault(net, []).append((layer, box.left, box.bottom, box.right, box.top))
        return moved

    def rect(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        draw(self.cell, self.layout, layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        return (min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def cuts(self, cut, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        cut_array(self.cell, self.layout, cut, left, bottom, right, top)

    def up(self, left, bottom, right, top, to=MET3, start=MET2):
        """Stack vias over one rectangle from start to to, drawing each metal."""
        order = [MET2, MET3, MET4]
        cuts = {MET2: VIA2, MET3: VIA3}
        for below in order[order.index(start):order.index(to)]:
            above = order[order.index(below) + 1]
            self.rect(below, left, bottom, right, top)
            self.cuts(cuts[below], left, bottom, right, top)
            self.rect(above, left, bottom, right, top)

    def vertical(self, x, box_from, box_to, width=DROP, layer=MET3, through=()):
        """A met3 run at x between two met2 boxes with via2 where it lands on each and on any box passed."""
        bottom = min(box_from[2], box_to[2])
        top = max(box_from[4], box_to[4])
        self.rect(layer, x, bottom, x + width, top)
        for box in (box_from, box_to, *through):
            if box[0] == MET2:
                self.cuts(VIA2, x, box[2], x + width, box[4])
        return (x, bottom, x + width, top)

    def clear(self, layer, left, bottom, right, top):
        """True when no shape of the layer, in any cell, touches the rectangle."""
        probe = db.Region(db.Box(*[round(value / DBU) for value in (left, bottom, right, top)]))
        shapes = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer)))
        return shapes.interacting(probe).is_empty()

    def port(self, layer, net, left, bottom, right, top):
        self.rect(layer, left, bottom, right, top)
        label(self.cell, self.layout, layer, net, (left + right) / 2, (bottom + top) / 2)


def first(pins, net, layer=MET2):
    """The first pin of a net on one layer."""
    for box in pins[net]:
        if box[0] == layer:
            return box
    raise KeyError(f"{net} has no pin on {layer}")


def switch_units(pins, prefix=""):
    """(drain net, trim bit, x) of every switched bottom plate of an array, west to east."""
    units = []
    for net in pins:
        letter = net[len(prefix):len(prefix) + 1]
        if net.startswith(prefix) and letter in ("A", "B") and "_" in net:
            box = first(pins, net)
            units.append((net, f"TRIM{net[len(prefix) + 1]}", (box[1] + box[3]) / 2))
    return sorted(units, key=lambda unit: unit[2])


def build():
    core = Core()
    layout = core.layout

    # draw the parts
    print("ifcore: drawing parts")
    r_pair = devices.pair(layout, "pair_r", *R_PAIR)
    c_pair = devices.pair(layout, "pair_c", *C_PAIR)
    sink_array = devices.sinks(layout, "sinks", SINK_DRAINS)
    load = devices.load(layout, "load", "OUTP", "OUTN")
    mim = passives.mim_array(layout)
    lag_mim = passives.lag_array(layout)
    degeneration = passives.degeneration_resistors(layout)
    lag = passives.lag_resistors(layout)

    # trim switches under each array's bottom-plate pins
    switch_row = devices.switches(layout, "trim_switches", switch_units(mim[1]), TRIM_GATES)
    lag_row = devices.switches(layout, "lag_switches", switch_units(lag_mim[1], "L"), TRIM_GATES,
                               width=devices.LAG_SWITCH_WIDTH)

    # place the transistor parts, the sinks' lower VSS bus level with the switches' tap row and
    # their west end on the core's edge, under the left column and the pairs
    print("ifcore: placing")
    switch_vss = switch_row[1]["VSS"][0]
    tap_row = SWITCH_Y + (switch_vss[2] + switch_vss[4]) / 2
    sink_vss = min((box for box in sink_array[1]["VSS"] if box[3] - box[1] > 5.0), key=lambda box: box[2])
    sink_y = tap_row - (sink_vss[2] + sink_vss[4]) / 2
    sink_box = sink_array[0].dbbox()
    sink_x = EDGE - sink_box.left
    pair_box = r_pair[0].dbbox()
    pair_y = sink_y + sink_box.top + SINK_PAIR_GAP - pair_box.bottom
    r_x = LEFT_WIDTH
    c_x = r_x + pair_box.right + PAIR_GAP
    pairs_right = c_x + pair_box.right
    centre = (r_x + pairs_right) / 2
    load_box = load[0].dbbox()
    load_y = pair_y + pair_box.top + PAIR_LOAD_GAP - load_box.bottom
    load_x = centre - load_box.center().x
    r = core.place(r_pair, r_x, pair_y)
    c = core.place(c_pair, c_x, pair_y)
    s = core.place(sink_array, sink_x, sink_y)
    ld = core.place(load, load_x, load_y)
    mim_x = max(pairs_right, sink_x + sink_box.right) + MIM_GAP
    mim_y = SWITCH_Y + max(box[4] for net, boxes in switch_row[1].items() if net[0] in "AB" for box in boxes)
    m = core.place(mim, mim_x, mim_y)
    sw = core.place(switch_row, mim_x, SWITCH_Y)

    # place the lag array west of the sinks, its switches in line with the C bank's
    lag_x = EDGE - LAG_ARRAY_GAP - lag_mim[0].dbbox().right
    lag_y = SWITCH_Y + max(box[4] for net, boxes in lag_row[1].items() if net[0] == "L" for box in boxes)
    lm = core.place(lag_mim, lag_x, lag_y)
    lsw = core.place(lag_row, lag_x, SWITCH_Y)

    # place the R halves upside down with their heads beside the source buses, and the lag
    # resistors with their gate heads beside the gate buses, both reaching up the left column
    head = first(degeneration[1], "SAR")
    d = core.place(degeneration, DEGENERATION_X, first(r, "SAR")[2] - 0.1 + head[4], flip=True)
    gp_bus = first(r, "GP")
    lag_head = first(lag[1], "GP")
    g = core.place(lag, LAG_X, gp_bus[2] - 0.1 - lag_head[2])
    rm = first(d, "RM")
    label(core.cell, layout, MET2, "xgmr/RM", (rm[1] + rm[3]) / 2, (rm[2] + rm[4]) / 2)
    spine, bus = first(lm, "GN", MET4), first(r, "GN")
    assert spine[2] + 1.0 < bus[2] and bus[4] < spine[4] - 1.0, "GN run misses the lag array's spine"

    print("ifcore: routing")
    route_sources(core, r, c, s, d, m)
    route_drains(core, r, c, ld)
    route_gates(core, r, c, s, g, lm, sw, lsw)
    route_load_ports(core, ld)
    route_supplies(core, r, c, s, ld, d, g, sw, lsw, lm)
    return core


def route_sources(core, r, c, s, d, m):
    # drop each pair source to its sink
    drops = {}
    for pair, nets, toward_centre in ((r, ("SAR", "SBR"), -1), (c, ("SAC", "SBC"), 1)):
        for index, net in enumerate(nets):
            bus = first(pair, net)
            rows = sorted(s[net], key=lambda box: box[4])
            low, high = max(bus[1], rows[0][1]), min(bus[3], rows[0][3])
            if toward_centre < 0:
                x = high - 2.0 - index * 2.5 - DROP
            else:
                x = low + 2.0 + index * 2.5
            core.vertical(x, rows[0], bus, through=rows[1:])
            drops[net] = x

    # join the R halves' outer heads to the R pair's source buses
    for net in ("SAR", "SBR"):
        head, bus = first(d, net), first(r, net)
        core.rect(MET3, head[1], bus[2], bus[1] + DROP, bus[4])
        core.cuts(VIA2, head[1], bus[2], head[3], bus[4])
        core.cuts(VIA2, bus[1], bus[2], bus[1] + DROP, bus[4])

    # run SAC east on met4 to the array's west spine
    bus, spine = first(c, "SAC"), first(m, "SAC", MET4)
    core.up(bus[3] - DROP, bus[2], bus[3], bus[4], to=MET4)
    core.rect(MET4, bus[3] - DROP, bus[2], spine[3], bus[4])

    # carry the SBC drop on down, under the switches on met4 and up to the array's east pad
    bus, pad = first(c, "SBC"), first(m, "SBC", MET3)
    x = drops["SBC"]
    core.rect(MET3, x, SBC_ROUTE_Y, x + DROP, bus[4])
    core.up(x, SBC_ROUTE_Y, x + DROP, SBC_ROUTE_Y + RAIL, to=MET4, start=MET3)
    east = pad[1]
    core.rect(MET4, x, SBC_ROUTE_Y, east + RAIL, SBC_ROUTE_Y + RAIL)
    core.up(east, SBC_ROUTE_Y, east + RAIL, SBC_ROUTE_Y + RAIL, to=MET4, start=MET3)
    core.rect(MET3, east, SBC_ROUTE_Y, east + RAIL, pad[4])


def free_x(core, x, bottom, top, low, high, width=DROP, margin=0.3):
    """The nearest x to the one given, within low and high, where a met3 run of the width fits clear."""
    for step in range(int((high - low) / 0.05) + 1):
        for candidate in (x + step * 0.05, x - step * 0.05):
            inside = low <= candidate <= high - width
            if inside and core.clear(MET3, candidate - margin, bottom, candidate + width + margin, top):
                return snap(candidate)
    raise ValueError(f"no room for a met3 run near x {x:.2f}")


def route_drains(core, r, c, ld):
    # climb from each pair drain bus to the load's lower row, two runs a net, the nets taking turns
    runs = {}
    for pair in (r, c):
        nets = ("OUTN", "OUTP") if pair is r else ("OUTP", "OUTN")
        for index in range(4):
            net = nets[index % 2]
            bus, target = first(pair, net), ld[net][0]
            pitch = (bus[3] - bus[1]) / 4
            x = free_x(core, bus[1] + (index + 0.5) * pitch - DROP / 2, bus[2], target[4], bus[1], bus[3])
            core.rect(MET3, x, bus[2], x + DROP, target[4])
            core.cuts(VIA2, x, bus[2], x + DROP, bus[4])
            runs.setdefault(net, []).append(x)

    # stretch the load's lower drain buses over the runs and land them
    for net, xs in runs.items():
        target = ld[net][0]
        core.rect(MET2, min(xs + [target[1]]), target[2], max([x + DROP for x in xs] + [target[3]]), target[4])
        for x in xs:
            core.cuts(VIA2, x, target[2], x + DROP, target[4])


def route_gates(core, r, c, s, g, lm, sw, lsw):
    bottom = EDGE

    # feed GP and GN from the lag resistors along the R pair's gate buses
    for net in ("GP", "GN"):
        head, bus = first(g, net), first(r, net)
        core.rect(MET3, head[1], bus[2], bus[1] + DROP, bus[4])
        core.cuts(VIA2, head[1], bus[2], head[3], bus[4])
        core.cuts(VIA2, bus[1], bus[2], bus[1] + DROP, bus[4])

    # take GN from the lag array's east spine straight east on met4 and down onto the GN run
    spine, bus, head = first(lm, "GN", MET4), first(r, "GN"), first(g, "GN")
    core.rect(MET4, spine[1], bus[2], head[3], bus[4])
    core.up(head[1], bus[2], head[3], bus[4], to=MET4, start=MET3)

    # take GP from the west spine's pad down, east under the lag switches on met4, and up
    # past the array's east edge onto the GP run
    pad, bus, head = first(lm, "GP", MET3), first(r, "GP"), first(g, "GP")
    x = EDGE - LAG_ARRAY_GAP + 0.5
    core.rect(MET3, pad[1], GP_ROUTE_Y, pad[3], pad[4])
    core.up(pad[1], GP_ROUTE_Y, pad[3], GP_ROUTE_Y + RAIL, to=MET4, start=MET3)
    core.rect(MET4, pad[1], GP_ROUTE_Y, x + DROP, GP_ROUTE_Y + RAIL)
    core.up(x, GP_ROUTE_Y, x + DROP, GP_ROUTE_Y + RAIL, to=MET4, start=MET3)
    core.rect(MET3, x, GP_ROUTE_Y, x + DROP, bus[4])
    core.rect(MET3, x, bus[2], head[3], bus[4])

    # join the lag switches' trim buses to the C bank's along the row
    for net in TRIM_GATES:
        west, east = first(lsw, net), first(sw, net)
        core.rect(MET2, west[3] - 0.1, west[2], east[1] + 0.1, west[4])

    # bring the inputs out on the west edge
    for index, net in enumerate(("INRP", "INRN")):
        head = first(g, net)
        low = head[2] + 0.1 + index * 1.2
        core.rect(MET3, EDGE, low, head[3], low + 0.8)
        core.cuts(VIA2, head[1], low, head[3], low + 0.8)
        core.port(MET3, net, EDGE, low, EDGE + PORT, low + 0.8)

    # take the C pair gates east past the sinks and down to the south edge, the lower bus nearer
    sink_right = max(box[3] for box in s["VSS"])
    for index, net in enumerate(("INCP", "INCN")):
        bus = first(c, net)
        x = sink_right + 1.0 + index * (DROP + 0.6)
        core.rect(MET3, bus[3] - DROP, bus[2], x + DROP, bus[4])
        core.cuts(VIA2, bus[3] - DROP, bus[2], bus[3], bus[4])
        core.rect(MET3, x, bottom, x + DROP, bus[4])
        core.port(MET3, net, x, bottom, x + DROP, bottom + PORT)

    # drop the sink biases to the south edge at the array's east end
    for index, net in enumerate(("VBN", "VBC")):
        bus = min(s[net], key=lambda box: box[2])
        x = bus[3] - 0.5 - DROP - index * 2.0
        core.vertical(x, (MET3, x, bottom, x + DROP, bottom + PORT), bus)
        core.port(MET3, net, x, bottom, x + DROP, bottom + PORT)

    # drop the trim bits to the south edge at the row's west end
    for index, net in enumerate(TRIM_GATES):
        bus = first(sw, net)
        x = bus[1] + 0.3 + (3 - index) * 1.6
        core.vertical(x, (MET3, x, bottom, x + DROP, bottom + PORT), bus)
        core.port(MET3, net, x, bottom, x + DROP, bottom + PORT)


def route_load_ports(core, ld):
    # bring VCTRL up from the middle of its plate
    port_bottom = ld["VDD"][-1][4] + 1.0
    plate = first(ld, "VCTRL")
    x = (plate[1] + plate[3]) / 2 - DROP / 2
    core.vertical(x, plate, (MET3, x, port_bottom, x + DROP, port_bottom + PORT))
    core.port(MET3, "VCTRL", x, port_bottom, x + DROP, port_bottom + PORT)

    # carry OUTP's west join and OUTN's east join on up to the ports
    joins = {net: [box for box in ld[net] if box[0] == MET3] for net in ("OUTP", "OUTN")}
    for net, join in (("OUTP", joins["OUTP"][0]), ("OUTN", joins["OUTN"][-1])):
        core.rect(MET3, join[1], join[4], join[3], port_bottom)
        core.port(MET3, net, join[1], port_bottom, join[3], port_bottom + PORT)


def stacks(core, box, width=DROP, pitch=6.0, margin=0.4):
    """Via stacks from a met2 pin up to met4 wherever a met3 pad fits clear of other met3."""
    left, bottom, right, top = box[1:5] if len(box) == 5 else box
    placed = 0
    x = left
    while x + width <= right + 1e-6:
        if core.clear(MET3, x - margin, bottom - margin, x + width + margin, top + margin):
            core.up(x, bottom, x + width, top, to=MET4)
            placed += 1
            x += pitch
        else:
            x += 0.25
    return placed


def route_supplies(core, r, c, s, ld, d, g, sw, lsw, lm):
    # VDD rails over both load tap rows, joined at the ends
    low, high = ld["VDD"][0], ld["VDD"][-1]
    for pin in (low, high):
        core.rect(MET4, pin[1], pin[2], pin[3], pin[4])
        count = stacks(core, pin, pitch=8.0)
        print(f"ifcore: {count} VDD stacks at y {pin[2]:.1f}")
    for x in (low[1], low[3] - RAIL):
        core.rect(MET4, x, low[2], x + RAIL, high[4])
    core.port(MET4, "VDD", high[1], high[2], high[1] + 2.0, high[4])

    # main VSS rail over the switches' tap row and the sinks' VSS bus
    pad = sw["VSS"][0]
    centre = (pad[2] + pad[4]) / 2
    rail = (EDGE, centre - RAIL / 2, max(box[3] for box in sw["VSS"]) + 0.5, centre + RAIL / 2)
    core.rect(MET4, *rail)
    for box in sw["VSS"]:
        core.up(*box[1:5], to=MET4)
    sink_bus = min((box for box in s["VSS"] if box[3] - box[1] > 5.0), key=lambda box: box[2])
    print(f"ifcore: {stacks(core, (sink_bus[1], rail[1], sink_bus[3], rail[3]))} VSS stacks on the sinks")
    core.port(MET4, "VSS", rail[0], rail[1], rail[0] + 2.0, rail[3])

    # VSS rail over the lag switches' tap row, joined to the main rail east of the lag array
    pad = lsw["VSS"][0]
    centre = (pad[2] + pad[4]) / 2
    lag_rail = (min(box[1] for box in lsw["VSS"]) - 0.5, centre - RAIL / 2, EDGE - LAG_ARRAY_GAP + 0.5 + DROP + 0.3 + RAIL,
                centre + RAIL / 2)
    core.rect(MET4, *lag_rail)
    for box in lsw["VSS"]:
        core.up(*box[1:5], to=MET4)
    core.rect(MET4, lag_rail[2] - RAIL, lag_rail[1], lag_rail[2], rail[3])
    core.rect(MET4, lag_rail[2] - RAIL, rail[1], rail[0] + RAIL, rail[3])

    # VSS rail across the pairs' tap columns
    columns = r["VSS"] + c["VSS"]
    pair_rail = (columns[0][1] - 0.3, columns[0][2] + 4.5, columns[-1][3], columns[0][2] + 4.5 + RAIL)
    core.rect(MET4, *pair_rail)
    for box in columns:
        core.up(box[1], pair_rail[1], box[3], pair_rail[3], to=MET4)

    # join the pair rail to the main rail on the west side of the R pair
    core.rect(MET4, pair_rail[0], rail[1], pair_rail[0] + RAIL, pair_rail[3])

    # Strap the resistor body taps to the R pair's west tap column on met3, because the lag
    # MIM's met4 drops cross the left column.
    column = min(r["VSS"], key=lambda box: box[1])
    taps = d["VSS"] + g["VSS"] + [column]
    west = min(box[1] for box in taps)
    low = max(box[2] for box in taps)
    high = min(box[4] for box in taps)
    y = low + 1.0
    while not core.clear(MET3, west - 0.4, y - 0.4, column[3] + 0.4, y + RAIL + 0.4):
        y += 0.25
        assert y + RAIL < high, "no room for the resistor VSS strap"
    core.rect(MET3, west, y, column[3], y + RAIL)
    for box in taps:
        core.cuts(VIA2, box[1], y, box[3], y + RAIL)


def main():
    core = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    core.layout.write(GDS)
    box = core.cell.dbbox()
    print(f"ifcore: wrote {GDS}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
