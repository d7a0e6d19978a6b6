"""MOS finger arrays and taps"""

from dataclasses import dataclass, field

import klayout.db as db

from layers import (DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LVTN, NWELL, LI, MCON, MET1, VIA, MET2,
                    VIA2, MET3, CUTS, draw, cut_array, snap, um)

# device sizes, as in circuits/ifgm_r.sp, ifgm_c.sp, ifsink.sp, trim_bank.sp and ifload.sp
PAIR_WIDTH = 60.0
PAIR_LENGTH = 0.15
PAIR_FINGERS = 6
SINK_CASCODE_WIDTH = 40.0
SINK_CASCODE_LENGTH = 0.5
SINK_CASCODE_FINGERS = 4
SINK_BOTTOM_WIDTH = 50.0
SINK_BOTTOM_LENGTH = 4.0
SINK_BOTTOM_FINGERS = 5
SINK_ROWS = 2
SWITCH_WIDTH = 5.0
SWITCH_LENGTH = 0.15
SWITCH_FINGERS = 2
LAG_SWITCH_WIDTH = 1.0
LOAD_WIDTH = 100.0
LOAD_LENGTH = 2.0
LOAD_ROWS = 2

# Draw the load as 4 fingers of 25 um, as the schematic gives it, so that each of its two rows
# holds one two-finger unit of each device.
LOAD_FINGERS = 4

# buses and taps inside the parts
TAP_GAP = 0.5
BUS_PITCH = 1.2
BUS_WIDTH = 0.6
JOIN_WIDTH = 0.8

# sink buses over the finger, from the VSS side
SINK_VSS_BUS = (0.3, 1.7)
SINK_INNER_START = 2.1
SINK_INNER_PITCH = 0.8
SINK_INNER_WIDTH = 0.4
SINK_DRAIN_PITCH = 1.25

# Keep the pair's source met1 low and its drain met1 high, as fractions of the finger, so the
# two nodes run side by side only on li; li carries the far part of each finger.
SOURCE_REACH = (0.0, 0.35)
DRAIN_REACH = (0.6, 1.0)


# diffusion strips and gates
END_STRIP = 0.31
INNER_STRIP = 0.33
DIFF_SPACE = 0.27
POLY_CAP = 0.13
LICON_SIZE = 0.17
LICON_DIFF_INSET = 0.06

# gate contact bar, outside the diffusion
BAR_GAP = 0.20
BAR_HEIGHT = 0.33
BAR_LICON_INSET = 0.08
NPC_MARGIN = 0.10

# implants and wells
IMPLANT_MARGIN = 0.125
IMPLANT_SPACE = 0.38
LVTN_MARGIN = 0.18
NWELL_MARGIN = 0.18
NWELL_SPACE = 1.27

# metal over a strip
STRIP_MET1 = 0.32
TAP_WIDTH = 0.41

KINDS = {
    "nfet": {"implant": NSDM, "lvtn": False, "nwell": False},
    "nfet_lvt": {"implant": NSDM, "lvtn": True, "nwell": False},
    "pfet": {"implant": PSDM, "lvtn": False, "nwell": True},
    "pfet_lvt": {"implant": PSDM, "lvtn": True, "nwell": True},
}


@dataclass
class Strip:
    net: str
    left: float
    right: float

    @property
    def centre(self):
        return (self.left + self.right) / 2


@dataclass
class Bar:
    net: str
    side: str
    box: tuple


@dataclass
class Row:
    bottom: float
    top: float
    left: float = 0.0
    right: float = 0.0
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    bars: list = field(default_factory=list)

    def strips_of(self, net):
        return [strip for strip in self.strips if strip.net == net]

    def bars_of(self, net):
        return [bar for bar in self.bars if bar.net == net]


def cut_column(cell, layout, cut, centre, bottom, top):
    """One column of cuts, centred on x, filling bottom to top with no further inset."""
    size = CUTS[cut][0]
    return cut_array(cell, layout, cut, centre - size / 2, bottom, centre + size / 2, top, margin=0)


def strip_contacts(cell, layout, centre, bottom, top, reach=(0.0, 1.0)):
    """Contact a diffusion or tap strip with li over its length and met1 over the reach given as fractions."""
    licon_bottom = bottom + LICON_DIFF_INSET
    licon_top = top - LICON_DIFF_INSET
    cut_column(cell, layout, LICON, centre, licon_bottom, licon_top)
    half = LICON_SIZE / 2
    draw(cell, layout, LI, centre - half, licon_bottom - 0.08, centre + half, licon_top + 0.08)
    met1_bottom = snap(bottom + reach[0] * (top - bottom))
    met1_top = snap(bottom + reach[1] * (top - bottom))
    cut_column(cell, layout, MCON, centre, max(licon_bottom, met1_bottom + 0.06), min(licon_top, met1_top - 0.06))
    draw(cell, layout, MET1, centre - STRIP_MET1 / 2, met1_bottom, centre + STRIP_MET1 / 2, met1_top)


def gate_bar(cell, layout, left, right, edge, side):
    """Poly bar joining gates beyond one diffusion edge, contacted up to met1."""
    width = max(right - left, LICON_SIZE + 2 * BAR_LICON_INSET)
    centre = (left + right) / 2
    left, right = centre - width / 2, centre + width / 2
    if side == "bottom":
        top = edge - BAR_GAP
        bottom = top - BAR_HEIGHT
    else:
        bottom = edge + BAR_GAP
        top = bottom + BAR_HEIGHT
    draw(cell, layout, POLY, left, bottom, right, top)
    licon = (left + BAR_LICON_INSET, bottom + BAR_LICON_INSET, right - BAR_LICON_INSET, top - BAR_LICON_INSET)
    cut_array(cell, layout, LICON, *licon, margin=0)
    draw(cell, layout, NPC, licon[0] - NPC_MARGIN, licon[1] - NPC_MARGIN, licon[2] + NPC_MARGIN, licon[3] + NPC_MARGIN)
    draw(cell, layout, LI, left, bottom, right, top)
    cut_array(cell, layout, MCON, *licon, margin=0)
    draw(cell, layout, MET1, left, bottom, right, top)
    return (left, bottom, right, top)


def mos_row(cell, layout, kind, length, width, islands, x=0.0, y=0.0, gate_side=None, gap=DIFF_SPACE, reach=None,
            lengths=None):
    """Draw a row of diffusion islands, each a list alternating strip nets and gate nets.

    Consecutive gates of one net on one island share a contact bar on their net's side
    (gate_side maps a net to "top" or "bottom"; the default is bottom). reach maps a strip
    net to the part of the finger, as fractions from the bottom, that its met1 covers;
    lengths maps a gate net to its own gate length.
    """
    gate_side = gate_side or {}
    reach = reach or {}
    lengths = lengths or {}
    row = Row(bottom=y, top=y + width, left=x)
    cursor = x
    for island in islands:
        if len(island) % 2 == 0:
            raise ValueError("an island starts and ends with a strip")
        start = cursor
        strips = []
        for index, net in enumerate(island):
            if index % 2 == 0:
                size = END_STRIP if index in (0, len(island) - 1) else INNER_STRIP
                strips.append(Strip(net, cursor, cursor + size))
                cursor += size
            else:
                gate_length = lengths.get(net, length)
                row.gates.append(Strip(net, cursor, cursor + gate_length))
                cursor += gate_length
        draw(cell, layout, DIFF, start, y, cursor, y + width)

        # contact each strip, keeping the licon 0.06 inside the island's outer ends
        for index, strip in enumerate(strips):
            centre = strip.centre
            if index == 0:
                centre = strip.left + LICON_DIFF_INSET + LICON_SIZE / 2
            elif index == len(strips) - 1:
                centre = strip.right - LICON_DIFF_INSET - LICON_SIZE / 2
            strip_contacts(cell, layout, centre, y, y + width, reach.get(strip.net, (0.0, 1.0)))
            row.strips.append(Strip(strip.net, centre - STRIP_MET1 / 2, centre + STRIP_MET1 / 2))

        # join and contact the gates
        island_gates = row.gates[len(row.gates) - len(island) // 2:]
        groups = []
        for gate in island_gates:
            if groups and groups[-1][-1].net == gate.net:
                groups[-1].append(gate)
            else:
                groups.append([gate])
        for group in groups:
            side = gate_side.get(group[0].net, "bottom")
            for gate in group:
                if side == "bottom":
                    draw(cell, layout, POLY, gate.left, y - BAR_GAP, gate.right, y + width + POLY_CAP)
                else:
                    draw(cell, layout, POLY, gate.left, y - POLY_CAP, gate.right, y + width + BAR_GAP)
            edge = y if side == "bottom" else y + width
            box = gate_bar(cell, layout, group[0].left, group[-1].right, edge, side)
            row.bars.append(Bar(group[0].net, side, box))
        cursor += gap
    row.right = cursor - gap

    # implant, threshold and well around the diffusion
    spec = KINDS[kind]
    draw(cell, layout, spec["implant"], row.left - IMPLANT_MARGIN, y - IMPLANT_MARGIN,
         row.right + IMPLANT_MARGIN, y + width + IMPLANT_MARGIN)
    if spec["lvtn"]:
        draw(cell, layout, LVTN, row.left - LVTN_MARGIN, y - LVTN_MARGIN, row.right + LVTN_MARGIN,
             y + width + LVTN_MARGIN)
    if spec["nwell"]:
        draw(cell, layout, NWELL, row.left - NWELL_MARGIN, y - NWELL_MARGIN, row.right + NWELL_MARGIN,
             y + width + NWELL_MARGIN)
    return row


def tap(cell, layout, kind, left, bottom, right, top):
    """A tap rectangle, 0.41 um across, with one contact line up to met1 along its length."""
    draw(cell, layout, TAP, left, bottom, right, top)
    implant = PSDM if kind == "p" else NSDM
    draw(cell, layout, implant, left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN, right + IMPLANT_MARGIN,
         top + IMPLANT_MARGIN)
    if kind == "n":
        draw(cell, layout, NWELL, left - NWELL_MARGIN, bottom - NWELL_MARGIN, right + NWELL_MARGIN,
             top + NWELL_MARGIN)
    if top - bottom >= right - left:
        strip_contacts(cell, layout, (left + right) / 2, bottom, top)
    else:
        centre = (bottom + top) / 2
        half = LICON_SIZE / 2
        licon_left, licon_right = left + LICON_DIFF_INSET, right - LICON_DIFF_INSET
        cut_array(cell, layout, LICON, licon_left, centre - half, licon_right, centre + half, margin=0)
        draw(cell, layout, LI, licon_left - 0.08, centre - half, licon_right + 0.08, centre + half)
        cut_array(cell, layout, MCON, licon_left, centre - half, licon_right, centre + half, margin=0)
        draw(cell, layout, MET1, left, centre - STRIP_MET1 / 2, right, centre + STRIP_MET1 / 2)
    return (left, bottom, right, top)


def vias(cell, layout, cut, left, bottom, right, top):
    """Cuts filling the overlap of two metals, each inset by the larger enclosure."""
    return cut_array(cell, layout, cut, left, bottom, right, top)


STACK = [(MET1, VIA, MET2), (MET2, VIA2, MET3)]


def via_stack(cell, layout, lower, upper, left, bottom, right, top):
    """Connect met1, met2 or met3 pads over one rectangle, drawing each metal in between."""
    order = [MET1, MET2, MET3]
    first, last = order.index(lower), order.index(upper)
    for below, cut, above in STACK[first:last]:
        draw(cell, layout, below, left, bottom, right, top)
        vias(cell, layout, cut, left, bottom, right, top)
        draw(cell, layout, above, left, bottom, right, top)


def bus_vias(cell, layout, row, net, bottom, top, cut=VIA, span=None):
    """Drop vias from every met1 strip of a net, or those that overlap span (left, right), into a met2 bus spanning bottom to top."""
    for strip in row.strips_of(net):
        if span is None or (strip.right > span[0] and strip.left < span[1]):
            vias(cell, layout, cut, strip.left, bottom, strip.right, top)


def merge_layers(cell, layout, layers=(NSDM, PSDM, LVTN), space=IMPLANT_SPACE):
    """Merge boxes of each layer in the cell and close gaps narrower than the layer's spacing."""
    for layer in layers:
        index = layout.layer(*layer)
        region = db.Region(cell.shapes(index))
        if region.is_empty():
            continue
        gap = NWELL_SPACE if layer == NWELL else space
        half = um(gap / 2) + 1
        merged = region.merged().sized(half).sized(-half)
        cell.shapes(index).clear()
        cell.shapes(index).insert(merged)


def add_pin(pins, net, layer, box):
    """Record a pin rectangle in the part's own coordinates."""
    pins.setdefault(net, []).append((layer, *[round(value, 3) for value in box]))


def bus(cell, layout, row, net, left, right, bottom, top):
    """A met2 bus across the row with a via on each strip of its net."""
    draw(cell, layout, MET2, left, bottom, right, top)
    bus_vias(cell, layout, row, net, bottom, top, span=(left, right))
    return (left, bottom, right, top)


def gate_stubs(cell, layout, row, net, bottom, top):
    """Run a met1 stub from each contact bar of a net to a met2 bus and drop a via there."""
    for bar in row.bars_of(net):
        left, bar_bottom, right, bar_top = bar.box
        centre = (left + right) / 2
        stub_left, stub_right = centre - STRIP_MET1 / 2, centre + STRIP_MET1 / 2
        draw(cell, layout, MET1, stub_left, min(bottom, bar_bottom), stub_right, max(top, bar_top))
        vias(cell, layout, VIA, stub_left, bottom, stub_right, top)


def tap_column(cell, layout, left, bottom, top, met1_bottom, met1_top, pins, net="VSS", kind="p"):
    """A tap column with its met1 stretched to met1_bottom and met1_top, and a met2 pin over it."""
    box = tap(cell, layout, kind, left, bottom, left + TAP_WIDTH, top)
    centre = left + TAP_WIDTH / 2
    draw(cell, layout, MET1, centre - STRIP_MET1 / 2, met1_bottom, centre + STRIP_MET1 / 2, met1_top)
    draw(cell, layout, MET2, left, bottom, left + TAP_WIDTH, top)
    vias(cell, layout, VIA, centre - STRIP_MET1 / 2, bottom, centre + STRIP_MET1 / 2, top)
    add_pin(pins, net, MET2, (left, bottom, left + TAP_WIDTH, top))
    return box


def tie_dummy(cell, layout, row, tap_box, island_left, island_right, net="VSS"):
    """Tie a dummy island's strips and contact bar to the tap column beside it with met1."""
    tap_centre = (tap_box[0] + tap_box[2]) / 2
    strap_left = min(tap_centre - STRIP_MET1 / 2, island_left)
    strap_right = max(tap_centre + STRIP_MET1 / 2, island_right)
    draw(cell, layout, MET1, strap_left, row.top - STRIP_MET1, strap_right, row.top)
    for bar in row.bars_of(net):
        if bar.box[2] >= island_left and bar.box[0] <= island_right:
            draw(cell, layout, MET1, min(strap_left, bar.box[0]), bar.box[1], max(strap_right, bar.box[2]),
                 bar.box[3])


def finish(cell, layout):
    merge_layers(cell, layout, layers=(NSDM, PSDM, LVTN, NWELL))


def pair(layout, name, first, second, kind="nfet_lvt", width=PAIR_WIDTH, fingers=PAIR_FINGERS, length=PAIR_LENGTH,
         pattern=None, levels=None, reach=None):
    """Two matched devices, units of two fingers round a source, dummies at both ends.

    The units follow ABBA repeated and cut at the device count. With three units a device
    (ABBAAB) no order in one row shares the centroid, and the two centroids sit a third of a
    unit pitch apart. first and second map "drain", "gate" and "source" to nets; width and
    fingers are each device's, and a device of one finger is drawn alone. pattern replaces the unit order ("A" units alone draw one
    device), levels maps a net to its met2 bus (bottom, top) over the finger, and reach
    replaces the met1 reach of the source and drain strips. A pfet pair sits in one nwell
    with n-taps on VDD and its dummies on VDD.
    """
    cell = layout.create_cell(name)
    pins = {}
    finger = width / fingers
    units = fingers // 2
    body, tap_kind = ("VDD", "n") if kind == "pfet" else ("VSS", "p")

    # lay out the islands
    dummy = [body] * 5
    order = pattern or [("ABBA"[index % 4]) for index in range(2 * units)]
    device = {"A": first, "B": second}
    islands = [dummy]
    for letter in order:
        nets = device[letter]
        if fingers == 1:
            islands.append([nets["drain"], nets["gate"], nets["source"]])
        else:
            islands.append([nets["drain"], nets["gate"], nets["source"], nets["gate"], nets["drain"]])
    islands.append(dummy)
    x0 = TAP_WIDTH + TAP_GAP
    source_reach, drain_reach = reach or (SOURCE_REACH, DRAIN_REACH)
    strip_reach = {first["source"]: source_reach, second["source"]: source_reach,
                   first["drain"]: drain_reach, second["drain"]: drain_reach}
    row = mos_row(cell, layout, kind, length, finger, islands, x=x0, y=0.0, reach=strip_reach)

    # tap columns and dummies
    met1_bottom = row.bars[0].box[1]
    left_tap = tap_column(cell, layout, 0.0, 0.0, finger, met1_bottom, finger, pins, net=body, kind=tap_kind)
    right_x = row.right + TAP_GAP
    right_tap = tap_column(cell, layout, right_x, 0.0, finger, met1_bottom, finger, pins, net=body, kind=tap_kind)
    island = 2 * END_STRIP + INNER_STRIP + 2 * length
    tie_dummy(cell, layout, row, left_tap, x0, x0 + island, net=body)
    tie_dummy(cell, layout, row, right_tap, row.right - island, row.right, net=body)
    tap_bottom = finger + TAP_GAP
    tap(cell, layout, tap_kind, 0.0, tap_bottom, right_tap[2], tap_bottom + TAP_WIDTH)
    for box in (left_tap, right_tap):
        centre = (box[0] + box[2]) / 2
        draw(cell, layout, MET1, centre - STRIP_MET1 / 2, finger, centre + STRIP_MET1 / 2,
             tap_bottom + TAP_WIDTH)

    # source and drain buses over the diffusion
    left = x0 + island + DIFF_SPACE
    right = row.right - island - DIFF_SPACE
    levels = levels or {
        first["source"]: (0.4, 0.4 + BUS_WIDTH),
        second["source"]: (0.4 + BUS_PITCH, 0.4 + BUS_PITCH + BUS_WIDTH),
        first["drain"]: (finger - 3.0, finger - 2.0),
        second["drain"]: (finger - 1.6, finger - 0.6),
    }
    for net, (bottom, top) in levels.items():
        # run a source on the body net over the tap columns as well
        span = (0.0, right_tap[2]) if net == body else (left, right)
        add_pin(pins, net, MET2, bus(cell, layout, row, net, *span, bottom, top))

    # gate buses below
    for index, net in enumerate(dict.fromkeys((second["gate"], first["gate"]))):
        top = met1_bottom - 0.4 - index * 0.8
        bottom = top - 0.4
        draw(cell, layout, MET2, left, bottom, right, top)
        gate_stubs(cell, layout, row, net, bottom, top)
        add_pin(pins, net, MET2, (left, bottom, right, top))
    if kind == "pfet":
        draw(cell, layout, NWELL, -NWELL_MARGIN, -NWELL_MARGIN, right_tap[2] + NWELL_MARGIN,
             tap_bottom + TAP_WIDTH + NWELL_MARGIN)
    finish(cell, layout)
    return cell, pins


def sink_row(cell, layout, y, drains, order, lone, flip, pins):
    """One row of sink units; flip puts VBN on top and VBC below.

    lone names the two sinks whose odd bottom finger this row carries, in the row's order.
    Those fingers meet back to back at the middle of the row, where the row splits into two
    islands, because an N strip can only end an island.
    """
    finger = SINK_CASCODE_WIDTH / SINK_CASCODE_FINGERS
    units = SINK_CASCODE_FINGERS // 2
    extra = (SINK_BOTTOM_FINGERS // units - 2) // 2
    west, east = ["VSS", "VSS", "VSS"], []
    for position, sink in enumerate(order):
        inner = f"N{sink}"
        stack = ["VBN", inner, "VBC", drains[sink], "VBC", inner, "VBN", "VSS"]
        bottom_only = ["VBN", inner, "VBN", "VSS"] * extra
        if position < len(order) / 2:
            west += stack + bottom_only
        else:
            east += bottom_only + stack
    east += ["VSS", "VSS"]
    if lone:
        islands = [west + ["VBN", f"N{lone[0]}"], [f"N{lone[1]}", "VBN", "VSS"] + east]
    else:
        islands = [west + east]
    x0 = TAP_WIDTH + TAP_GAP
    outer, inner_side = ("top", "bottom") if flip else ("bottom", "top")
    sides = {"VBN": outer, "VBC": inner_side, "VSS": outer}
    lengths = {"VBN": SINK_BOTTOM_LENGTH, "VBC": SINK_CASCODE_LENGTH, "VSS": SINK_BOTTOM_LENGTH}
    row = mos_row(cell, layout, "nfet", SINK_CASCODE_LENGTH, finger, islands, x=x0, y=y, gate_side=sides,
                  lengths=lengths)

    # tap columns and end dummies
    left_tap = tap_column(cell, layout, 0.0, y, y + finger, y, y + finger, pins)
    right_tap = tap_column(cell, layout, row.right + TAP_GAP, y, y + finger, y, y + finger, pins)
    tie_dummy(cell, layout, row, left_tap, x0, x0 + END_STRIP)
    tie_dummy(cell, layout, row, right_tap, row.right - END_STRIP, row.right)

    # buses over the diffusion: VSS by the VBN side, inner nodes, drains by the VBC side
    level = (lambda low, high: (y + finger - high, y + finger - low)) if flip else (lambda low, high: (y + low, y + high))
    buses = {"VSS": level(*SINK_VSS_BUS)}
    for sink in range(len(drains)):
        low = SINK_INNER_START + sink * SINK_INNER_PITCH
        buses[f"N{sink}"] = level(low, low + SINK_INNER_WIDTH)
        top = finger - 0.4 - (len(drains) - 1 - sink) * SINK_DRAIN_PITCH
        buses[drains[sink]] = level(top - BUS_WIDTH, top)
    boxes = {"VSS": bus(cell, layout, row, "VSS", 0.0, right_tap[2], *buses["VSS"])}
    add_pin(pins, "VSS", MET2, boxes["VSS"])
    for net, (low, high) in buses.items():
        if net != "VSS":
            boxes[net] = bus(cell, layout, row, net, row.left, row.right, low, high)
    for net in drains:
        add_pin(pins, net, MET2, boxes[net])

    # gate buses outside the bars
    for net in ("VBN", "VBC"):
        bar = row.bars_of(net)[0].box
        if bar[1] > y:
            low, high = bar[3] + 0.4, bar[3] + 0.8
        else:
            low, high = bar[1] - 0.8, bar[1] - 0.4
        draw(cell, layout, MET2, row.left, low, row.right, high)
        gate_stubs(cell, layout, row, net, low, high)
        boxes[net] = (row.left, low, row.right, high)
        add_pin(pins, net, MET2, boxes[net])
    return row, boxes, (left_tap, right_tap)


def sinks(layout, name, drains):
    """Four cascoded sinks in two mirrored rows, each sink split in units placed about the centre.

    A unit is VBN, N, VBC, D, VBC, N, VBN, VSS with the rest of the bottom device's fingers
    beside it round their own N strips, so the cascode drain sits inside. Units share their VSS
    strips and one dummy gate closes each row end. An odd bottom finger count leaves each sink
    one finger over, and these stand at the middle of the rows, the first half of the sinks in
    the first row. p-tap rows run below, between and above the rows. Each drain has a pin in
    each row, and the rows meet only where a drain is fed.
    """
    cell = layout.create_cell(name)
    pins = {}
    finger = SINK_CASCODE_WIDTH / SINK_CASCODE_FINGERS
    assert abs(SINK_BOTTOM_WIDTH / SINK_BOTTOM_FINGERS - finger) < 1e-9, "sink fingers differ in width"
    count = len(drains)
    units = SINK_CASCODE_FINGERS // 2

    # split each sink's units over the rows, mirrored about the centre of each row
    per_row = units // SINK_ROWS
    orders = []
    for index in range(SINK_ROWS):
        run = list(range(count)) if index % 2 == 0 else list(range(count))[::-1]
        order = []
        for half in range(per_row):
            order += run if half % 2 == 0 else run[::-1]
        orders.append(order)

    # give each row the odd fingers of its share of the sinks
    spare = SINK_BOTTOM_FINGERS - 2 * units * (1 + (SINK_BOTTOM_FINGERS // units - 2) // 2)
    assert spare in (0, 1), "sink bottom fingers do not split into units"
    lones = [[] for _ in orders]
    if spare:
        share = count // SINK_ROWS
        assert share == 2, "odd fingers need two sinks a row"
        for index, order in enumerate(orders):
            mine = range(index * share, (index + 1) * share)
            lones[index] = [sink for sink in dict.fromkeys(order) if sink in mine]

    # draw the rows with a tap row below, between and above
    margin = BAR_GAP + BAR_HEIGHT + 0.8
    tap_rows = [0.0]
    y = TAP_WIDTH + TAP_GAP + margin
    rows, boxes, columns = [], [], []
    for index, order in enumerate(orders):
        row, row_boxes, row_columns = sink_row(cell, layout, y, drains, order, lones[index], index % 2 == 1, pins)
        rows.append(row)
        boxes.append(row_boxes)
        columns += row_columns
        tap_rows.append(y + finger + margin + TAP_GAP)
        y = tap_rows[-1] + TAP_WIDTH + TAP_GAP + margin
    right = columns[1][2]
    for bottom in tap_rows:
        tap(cell, layout, "p", 0.0, bottom, right, bottom + TAP_WIDTH)

    # run the tap columns' met1 the full height so the tap rows reach VSS
    for box in columns[:2]:
        centre = (box[0] + box[2]) / 2
        draw(cell, layout, MET1, centre - STRIP_MET1 / 2, tap_rows[0], centre + STRIP_MET1 / 2,
             tap_rows[-1] + TAP_WIDTH)

    # join the rows' gate buses and inner nodes on met3 at the west end; the drains are joined where they are fed
    nets = ["VBN", "VBC"] + [f"N{sink}" for sink in range(count)]
    x = rows[0].left + 0.3
    for net in nets:
        low = min(row_boxes[net][1] for row_boxes in boxes)
        high = max(row_boxes[net][3] for row_boxes in boxes)
        draw(cell, layout, MET3, x, low, x + JOIN_WIDTH, high)
        for row_boxes in boxes:
            vias(cell, layout, VIA2, x, row_boxes[net][1], x + JOIN_WIDTH, row_boxes[net][3])
        x += JOIN_WIDTH + 0.6
    finish(cell, layout)
    return cell, pins


def switches(layout, name, units, gates, width=SWITCH_WIDTH):
    """A row of trim switches, each an island VSS, gate, drain, gate, VSS centred on its x.

    units lists (drain net, gate net, x centre); gates orders the gate buses from the row down.
    The drains leave upwards on met2 over a p-tap row that carries VSS. The gate buses keep
    their height whatever the width, so rows of different switches line up.
    """
    cell = layout.create_cell(name)
    pins = {}
    finger = width / SWITCH_FINGERS
    island_width = 2 * END_STRIP + INNER_STRIP + 2 * SWITCH_LENGTH
    rows = []
    for drain, gate, centre in units:
        island = ["VSS", gate, drain, gate, "VSS"]
        rows.append(mos_row(cell, layout, "nfet", SWITCH_LENGTH, finger, [island], x=centre - island_width / 2))
    left = min(row.left for row in rows) - TAP_GAP - TAP_WIDTH
    right = max(row.right for row in rows) + TAP_GAP + TAP_WIDTH

    # p-tap row on top carries VSS
    tap_bottom = finger + TAP_GAP
    tap(cell, layout, "p", left, tap_bottom, right, tap_bottom + TAP_WIDTH)
    strap_bottom = tap_bottom + TAP_WIDTH / 2 - STRIP_MET1 / 2
    for row in rows:
        for strip in row.strips_of("VSS"):
            draw(cell, layout, MET1, strip.left, finger, strip.right, strap_bottom + STRIP_MET1)

    # drains up on met2
    top = tap_bottom + TAP_WIDTH + 0.8
    for row, (drain, gate, centre) in zip(rows, units):
        strip = row.strips_of(drain)[0]
        # Keep the via on the drain strip, clear of the gate bar below a short finger
        low = max(finger - 0.8, 0.0)
        box = (strip.left, low, strip.right, top)
        draw(cell, layout, MET2, *box)
        vias(cell, layout, VIA, strip.left, low, strip.right, max(finger - 0.2, low + 0.32))
        add_pin(pins, drain, MET2, box)

    # VSS pads between the drains and at the ends
    centres = [units[0][2] - 1.0] + [(a[2] + b[2]) / 2 for a, b in zip(units, units[1:])] + [units[-1][2] + 1.0]
    for centre in centres:
        box = (centre - 0.25, strap_bottom - 0.09, centre + 0.25, strap_bottom + STRIP_MET1 + 0.09)
        draw(cell, layout, MET2, *box)
        vias(cell, layout, VIA, centre - 0.25, strap_bottom, centre + 0.25, strap_bottom + STRIP_MET1)
        add_pin(pins, "VSS", MET2, box)

    # gate buses below
    bar_bottom = rows[0].bars[0].box[1]
    for index, net in enumerate(gates):
        top = bar_bottom - 0.4 - index * 0.8
        bottom = top - 0.4
        draw(cell, layout, MET2, left, bottom, right, top)
        for row in rows:
            gate_stubs(cell, layout, row, net, bottom, top)
        add_pin(pins, net, MET2, (left, bottom, right, top))
    finish(cell, layout)
    return cell, pins


def load(layout, name, first, second, gate="VCTRL", supply="VDD"):
    """Two matched pfets in one nwell, units of two fingers round a drain, sources shared.

    Two rows, the units in ABBA order in the lower and BAAB in the upper, so that at two units
    a row the devices cross (AB under BA). The gate bars face each other across a middle n-tap
    row, with n-tap rows outside; first and second are the drain nets. The met3 joins of each
    drain between the rows are pins as well.
    """
    cell = layout.create_cell(name)
    pins = {}
    finger = LOAD_WIDTH / LOAD_FINGERS
    units = LOAD_FINGERS // LOAD_ROWS
    x0 = TAP_WIDTH + TAP_GAP

    # draw the two rows about the middle tap
    rows = []
    y = 0.0
    for index in range(LOAD_ROWS):
        pattern = "ABBA" if index % 2 == 0 else "BAAB"
        island = [supply]
        for unit in range(units):
            drain = first if pattern[unit % 4] == "A" else second
            island += [gate, drain, gate, supply]
        side = "top" if index % 2 == 0 else "bottom"
        rows.append(mos_row(cell, layout, "pfet", LOAD_LENGTH, finger, [island], x=x0, y=y,
                            gate_side={gate: side}))
        y += finger + 2 * (BAR_GAP + BAR_HEIGHT + TAP_GAP) + TAP_WIDTH
    lower, upper = rows[0], rows[-1]
    right = lower.right + TAP_GAP + TAP_WIDTH

    # n-tap rows below, between and above
    tap_rows = [lower.bottom - TAP_GAP - TAP_WIDTH, lower.top + BAR_GAP + BAR_HEIGHT + TAP_GAP,
                upper.top + TAP_GAP]
    met1_rows = []
    for bottom in tap_rows:
        tap(cell, layout, "n", 0.0, bottom, right, bottom + TAP_WIDTH)
        centre = bottom + TAP_WIDTH / 2
        met1_rows.append((centre - STRIP_MET1 / 2, centre + STRIP_MET1 / 2))
    for strip in lower.strips_of(supply):
        draw(cell, layout, MET1, strip.left, met1_rows[0][0], strip.right, lower.bottom)
    for strip in upper.strips_of(supply):
        draw(cell, layout, MET1, strip.left, upper.top, strip.right, met1_rows[-1][1])
    for left in (0.0, right - STRIP_MET1):
        draw(cell, layout, MET1, left, met1_rows[0][0], left + STRIP_MET1, met1_rows[-1][1])

    # supply pins over the outer tap rows
    for (bottom, top), (low, high) in ((met1_rows[0], (-0.5, 0.0)), (met1_rows[-1], (0.0, 0.5))):
        draw(cell, layout, MET2, 0.0, bottom + low, right, top + high)
        vias(cell, layout, VIA, 0.0, bottom, right, top)
        add_pin(pins, supply, MET2, (0.0, bottom + low, right, top + high))

    # gate plate across both bars
    low_bar = lower.bars[0].box
    high_bar = upper.bars[0].box
    plate = (low_bar[0], low_bar[1], low_bar[2], high_bar[3])
    draw(cell, layout, MET2, *plate)
    vias(cell, layout, VIA, *low_bar)
    vias(cell, layout, VIA, *high_bar)
    add_pin(pins, gate, MET2, plate)

    # drain buses, joined between the rows on met3 at both ends
    for index, net in enumerate((first, second)):
        boxes = []
        for row in rows:
            bottom = row.bottom + 0.6 + index * 2.8
            boxes.append(bus(cell, layout, row, net, row.left, row.right, bottom, bottom + 2.0))
        for box in boxes:
            add_pin(pins, net, MET2, box)
        for end in (0, 1):
            offset = 1.0 + index * 1.6
            left = boxes[0][0] + offset if end == 0 else boxes[0][2] - offset - 1.0
            for box in boxes:
                via_stack(cell, layout, MET2, MET3, left, box[1], left + 1.0, box[3])
            draw(cell, layout, MET3, left, boxes[0][1], left + 1.0, boxes[-1][3])
            add_pin(pins, net, MET3, (left, boxes[0][1], left + 1.0, boxes[-1][3]))

    # one well over everything
    draw(cell, layout, NWELL, -NWELL_MARGIN, tap_rows[0] - NWELL_MARGIN, right + NWELL_MARGIN,
         tap_rows[-1] + TAP_WIDTH + NWELL_MARGIN)
    finish(cell, layout)
    return cell, pins
